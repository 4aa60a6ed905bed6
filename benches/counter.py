#!/usr/bin/env python3
"""Runs edge_counter's testbench and reset test in Icarus and prints their figures."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wicapring.bench import VREF_NOMINAL, Environment, SimulationError  # noqa: E402
from wicapring.calibration import Calibration, print_parameters  # noqa: E402
from wicapring.model import ModelError, run_compiled  # noqa: E402

SOURCES = ("rtl/synchroniser.sv", "rtl/edge_counter.sv", "benches/counter_tb.sv")

# The chip's bench clock. At 20 MHz the default window of 1000 cycles (50 us) gives about 56 counts
# for a code-1 ring at tt and 4562 at the ring-clock constraint, well inside 16 bits, and the
# slowest ring that edge_counter accepts (SLOWEST_RING_CYCLES = 10) is then 2 MHz, below code 1 at
# 25 fF at every corner (3.1 MHz at ss_cold).
CLOCK_HZ = 20e6
SLOWEST_RING_HZ = CLOCK_HZ / 10

# The ring's rates at codes 1 and 127 come from the pixel model at 25 fF, its parameters from
# the block runs at the typical corner.
RING_FF = 25.0
WORKERS = 6
# Ring-clock constraint of the flow, 20% above the highest ring rate (302.7 MHz at ff, 1.32 V, -20 C)
RING_CLOCK_CONSTRAINT_HZ = 365e6


class BenchError(RuntimeError):
    """Icarus did not run, or its output misses a case or a figure."""


def ring_cases(ratio_1_hz, ratio_127_hz):
    """Cases in the order that the bench runs them: name, kind, ring frequency in Hz, phase in ns."""
    return [
        ("power_up", "power_up", ratio_127_hz, 0.0),
        ("enable_low", "stopped", 0.0, 0.0),
        ("ratio_1", "count", ratio_1_hz, 0.0),
        ("ratio_127", "count", ratio_127_hz, 0.0),
        ("ring_clock_constraint", "count", RING_CLOCK_CONSTRAINT_HZ, 0.0),
        ("good_row", "count", ratio_127_hz, 0.0),
        ("dead_row", "stopped", 0.0, 0.0),
        ("odd_phase", "count", ratio_127_hz, 0.613 / ratio_127_hz * 1e9),
        ("stalled_row", "stalls", ratio_127_hz, 0.0),
        ("after_stall", "count", ratio_1_hz, 0.0),
        ("slowest_ring", "slowest", SLOWEST_RING_HZ, 0.0),
        ("reset_mid_window", "reset", ratio_127_hz, 0.0),
    ]


def model_rates(env):
    """The ring's frequency at codes 1 and 127 from the pixel model, calibrated at this corner."""
    calibration = Calibration(env.vdd, env.temp)
    parameters, fit_error = calibration.parameters(env.simulate_together(calibration.runs, WORKERS))
    print_parameters(parameters, fit_error)
    rows = [(code, VREF_NOMINAL, env.vdd, [RING_FF]) for code in (1, 127)]
    (ratio_1,), (ratio_127,) = run_compiled(parameters, rows, env.temp, folder=env.folder)
    return ratio_1, ratio_127


def case_file(cases):
    return "".join(f"{name} {kind} {hz:.9g} {phase:.9g}\n" for name, kind, hz, phase in cases)


def figures(output, cases):
    """failures and reset_unknowns from the bench's output; every case must have reported."""
    summary = re.search(r"(?m)^bench: (\d+) cases, (\d+) failures, (\d+) unknown bits$", output)
    if not summary:
        raise BenchError("the bench did not finish")
    if int(summary[1]) != len(cases):
        raise BenchError(f"the bench ran {summary[1]} of {len(cases)} cases")
    silent = [name for name, *_ in cases if not re.search(rf"(?m)^case {re.escape(name)}: ", output)]
    if silent:
        raise BenchError(f"no result from {', '.join(silent)}")
    failed = len(re.findall(r"(?m)^case \S+: FAIL ", output))
    if failed != int(summary[2]):
        raise BenchError(f"{failed} failure lines against {summary[2]} counted")
    return {"failures": failed, "reset_unknowns": int(summary[3])}


def run(folder, cases):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cases.txt").write_text(case_file(cases))
    compiled = folder / "counter_bench.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "counter_bench", "-o", str(compiled)]
                           + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    result = subprocess.run(["vvp", "-n", str(compiled), f"+clock_hz={CLOCK_HZ:.9g}",
                             f"+cases={folder / 'cases.txt'}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "counter_bench.log").write_text(output)
    if result.returncode != 0 or "bench error" in output:
        raise BenchError("vvp failed:\n" + output)
    return output


def main():
    try:
        env = Environment()
        rates = model_rates(env)
        print(f"ratio_1_mhz = {rates[0] / 1e6:.4f}")
        print(f"ratio_127_mhz = {rates[1] / 1e6:.4f}")
        cases = ring_cases(*rates)
        output = run(env.folder, cases)
        found = figures(output, cases)
    except (BenchError, SimulationError, ModelError, OSError) as error:
        print(f"counter bench: {error}", file=sys.stderr)
        return 1
    for line in output.splitlines():
        if line.startswith(("case ", "reset test: ")):
            print(line)
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
