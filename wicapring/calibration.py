"""Block runs that give the pixel model its parameters at a corner: the bank, and the pixel on ideal currents."""

from dataclasses import replace

from wicapring.bench import MIX_BITS, MIX_NOM, SETTLE, electrodes, frequency_measure, pins, pixel_on_current, supply
from wicapring.model import START, fit_bank, fit_ring, ring_frequency

PERIODS = 10
# Each window holds its periods at 70% of the frequency expected for the run.
MARGIN = 0.7

# Fit runs: the pixel on ideal row currents that bracket 100 MHz at 25 fF at every corner, at the
# corner's supply and temperature, and at one more supply and one more temperature.
FIT_CURRENTS = (6e-6, 9.5e-6, 14e-6)
FIT_FF = (0, 25, 50)
SIDE_CURRENT = 9.5e-6
SIDE_FF = (25,)
BANK_TEMPS = (-20, 27, 85)
# On ideal row currents the lines start at their operating point and no bias loop has to settle,
# so the fit runs measure sooner than the row's own benches. Measured after 60 ns, three fit runs
# read within 0.04% of the same runs measured after 0.15 us at tt and ss_cold.
FIT_SETTLE = 0.08e-6


def label(value):
    return f"{value:g}".replace("-", "m").replace(".", "p")


def bank_deck(temps=BANK_TEMPS):
    """The bank at the row's mix code forced from 0.20 V through 1 kOhm, at each temperature."""
    lines = ["vsupply vdd 0 {vdd}", "vforce force 0 0.2", "rforce force top 1k"]
    lines += pins("mix", MIX_NOM, MIX_BITS, high="vdd")
    mix_pins = " ".join(f"mix_{bit}" for bit in range(MIX_BITS))
    lines += [f"xbank top {mix_pins} vdd 0 bias_rbank", ".control"]
    for temp in temps:
        lines += [f"option temp={temp}", "op", "let bank_ohm = v(top)/(-i(vforce))",
                  f'echo "bank_ohm_{label(temp)} = $&bank_ohm"']
    return "\n".join(lines + [".endc"]), [f"bank_ohm_{label(temp)}" for temp in temps]


def measured(lines, node, expected, temp=None, settle=SETTLE):
    """A transient of the ring from the operating point, its frequency after the settle."""
    stop = settle + (PERIODS + 1) / (MARGIN * expected)
    lines = lines + [".control", f"save v({node}) v(vdd)"] + [f"option temp={temp}"] * (temp is not None)
    lines += [f"tran 100p {stop:.6g} 0 100p",
              f"meas tran supply_mean avg v(vdd) from={settle:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    lines += frequency_measure("ring", node, settle, PERIODS)
    return "\n".join(lines + [".endc"]), ["ring_mhz"]


def ring_deck(current, capacitance, vdd, temp, expected, settle=FIT_SETTLE):
    """The pixel alone on an ideal row current; temp None keeps the corner's."""
    lines = supply(level=f"{vdd:.6g}") + pixel_on_current(current) + electrodes(["electrode"], [capacitance * 1e-15])
    return measured(lines, "xpixel.ring_out", expected, temp, settle)


class Calibration:
    """The runs at one corner, and the parameters that they give."""

    def __init__(self, vdd, temp):
        side_vdd = 1.32 if vdd < 1.26 else 1.08
        side_temp = 85 if temp < 56 else -20
        self.fits = [(current, capacitance, vdd, temp) for current in FIT_CURRENTS for capacitance in FIT_FF]
        self.fits += [(SIDE_CURRENT, capacitance, side_vdd, temp) for capacitance in SIDE_FF]
        self.fits += [(SIDE_CURRENT, capacitance, vdd, side_temp) for capacitance in SIDE_FF]
        self.runs = [("bank", *bank_deck())]
        for current, capacitance, level, heat in self.fits:
            name = f"fit_{label(current * 1e6)}u_{label(capacitance)}f_{label(level)}v_{label(heat)}c"
            expected = ring_frequency(START, current, capacitance, level, heat)
            self.runs.append((name, *ring_deck(current, capacitance, level, heat if heat != temp else None, expected)))

    def parameters(self, results):
        """The fitted model and its largest relative error over the fit runs, from the runs' figures."""
        bank = fit_bank(BANK_TEMPS, [results[0][f"bank_ohm_{label(temp)}"] for temp in BANK_TEMPS])
        points = [(*fit, result["ring_mhz"] * 1e6) for fit, result in zip(self.fits, results[1:])]
        return fit_ring(points, start=replace(START, **bank))


def print_parameters(parameters, fit_error):
    for name, value in (("r0_ohm", parameters.r0), ("tc1_ppm", parameters.tc1 * 1e6),
                        ("tc2_ppm", parameters.tc2 * 1e6), ("vth_v", parameters.vth),
                        ("vth_tc_mv", parameters.vth_tc * 1e3), ("vov_v", parameters.vov),
                        ("c0_ff", parameters.c0 * 1e15), ("cp_ff", parameters.cp * 1e15),
                        ("cfall_ff", parameters.cfall * 1e15), ("lag", parameters.lag),
                        ("fit_error_pct", fit_error * 100)):
        print(f"{name} = {value:.6g}")
