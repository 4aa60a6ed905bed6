#!/usr/bin/env python3
"""Self-test on the extracted pixel: one row's tap line counted by edge_counter through d_cosim."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import ROOT, Environment, SimulationError, column, electrodes, row, supply  # noqa: E402

SOURCES = ("rtl/synchroniser.sv", "rtl/edge_counter.sv", "benches/selftest_top.sv")
RATIO = 127
CAPACITANCE = 25e-15
PRESCALE = 4
COUNT_BITS = 16

# The chip's bench clock, as in the counter's own bench, with a window short enough for a row in
# ngspice. A slowest ring of two clock periods (10 MHz) lets the window be that short and stays
# far below the pixel at code 127.
CLOCK_HZ = 20e6
WINDOW_CYCLES = 16
SLOWEST_RING_CYCLES = 2
CLEAR_CYCLES = 2

# rst_n rises once the ring has started; start rises between two clock edges and is taken at the
# next one, and the window opens CLEAR_CYCLES + 1 clock periods later.
PERIOD = 1 / CLOCK_HZ
RESET_RELEASE = 30e-9
START = 0.11e-6
TAKEN = 3 * PERIOD
WINDOW_OPEN = TAKEN + (CLEAR_CYCLES + 1) * PERIOD
WINDOW = WINDOW_CYCLES * PERIOD
STOP = WINDOW_OPEN + WINDOW + 6 * PERIOD

# Ring periods averaged from the window's opening: 120 periods end within the window for a
# ring above 150 MHz, and the ring is settled over the whole window.
RING_PERIODS = 120
FIGURES = ["selftest_count", "selftest_expected", "selftest_error_counts", "selftest_ring_mhz",
           "selftest_done", "selftest_stopped"]


def compile_counter(folder):
    """The counter and its wrapper for Icarus, with the self-test's window and slowest ring."""
    compiled = folder / "selftest.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "selftest_top", "-o", str(compiled),
                            f"-Pselftest_top.WINDOW_CYCLES={WINDOW_CYCLES}",
                            f"-Pselftest_top.SLOWEST_RING_CYCLES={SLOWEST_RING_CYCLES}"]
                           + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise SimulationError("iverilog failed: " + build.stdout + build.stderr)
    return compiled


def pixel_row():
    """One row with its pixel selected onto tap."""
    return row(0, RATIO, select=1) + column() + electrodes(["electrode0"], [CAPACITANCE])


def deck(vdd, compiled, ring=None):
    """The ring on tap (one row unless given), and the counter reading tap over one window."""
    lines = supply() + (pixel_row() if ring is None else ring)

    # bench clock, rst_n and start
    lines += [f"vclock clock_s 0 pulse(0 {{vsupply}} 0 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
              "rclock clock_s clk 50",
              "cclock clk 0 5f",
              f"vreset reset_s 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 1e-9:.6g} {{vsupply}})",
              "rreset reset_s rst_n 1k",
              f"vstart start_s 0 pwl(0 0 {START:.6g} 0 {START + 1e-9:.6g} {{vsupply}} "
              f"{START + PERIOD:.6g} {{vsupply}} {START + PERIOD + 1e-9:.6g} 0)",
              "rstart start_s start 1k"]

    # counter through d_cosim; the bridges switch at mid-supply within 1 ps
    bits = " ".join(f"count{bit}" for bit in reversed(range(COUNT_BITS)))
    logic = " ".join(f"logic_count{bit}" for bit in reversed(range(COUNT_BITS)))
    lines += [f".model to_logic adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1p fall_delay=1p)",
              ".model to_level dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)",
              f'.model counter d_cosim simulation="ivlng" sim_args=["{compiled}"]',
              "ainputs [clk rst_n start tap] [logic_clk logic_rst_n logic_start logic_tap] to_logic",
              f"acounter [logic_clk logic_rst_n logic_start logic_tap] [{logic} logic_done logic_stopped] counter",
              f"aoutputs [{logic} logic_done logic_stopped] [{bits} done stopped] to_level"]

    # ring frequency on tap over the window, and the count at the end
    read = STOP - 1e-9
    lines += [".control",
              "save v(tap) v(vdd) v(done) v(stopped) " + " ".join(f"v(count{bit})" for bit in range(COUNT_BITS)),
              f"tran 100p {STOP:.6g} 0 100p",
              f"meas tran supply_mean avg v(vdd) from={WINDOW_OPEN:.6g} to={STOP:.6g}",
              "let half = supply_mean/2",
              f"meas tran ring_period trig v(tap) val=$&half rise=1 td={WINDOW_OPEN:.6g} "
              f"targ v(tap) val=$&half rise={RING_PERIODS + 1} td={WINDOW_OPEN:.6g}"]
    lines += [f"meas tran bit{bit} find v(count{bit}) at={read:.6g}" for bit in range(COUNT_BITS)]
    lines += [f"meas tran done_level find v(done) at={read:.6g}",
              f"meas tran stopped_level find v(stopped) at={read:.6g}",
              "let selftest_count = " + " + ".join(f"{2 ** bit}*(bit{bit} gt 0.5)" for bit in range(COUNT_BITS)),
              f"let selftest_ring_mhz = {RING_PERIODS}/ring_period/1e6",
              f"let selftest_expected = {WINDOW:.6g}*selftest_ring_mhz*1e6/{PRESCALE}",
              "let selftest_error_counts = abs(selftest_count - selftest_expected)",
              "let selftest_done = done_level gt 0.5",
              "let selftest_stopped = stopped_level gt 0.5"]
    lines += [f'echo "{name} = $&{name}"' for name in FIGURES]
    lines.append(".endc")
    return "\n".join(lines)


def main():
    try:
        env = Environment()
        compiled = compile_counter(env.folder)
        found = env.simulate("selftest", deck(env.vdd, compiled), FIGURES)
    except SimulationError as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
