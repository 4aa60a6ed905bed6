#!/usr/bin/env python3
"""One row's frequency at 0, 25 and 50 fF over a grid of ratio codes, for the eight-row slot plan."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import VREF_NOMINAL, Environment, SimulationError, column, electrodes, row, supply  # noqa: E402
from wicapring.calibration import measured  # noqa: E402

CODES = (16, 21, 27, 35, 46, 60, 78, 100, 127)
POINTS_FF = (0, 25, 50)
WORKERS = 3
# a low first guess of the ring's frequency, which only sets the record's length
GUESS_HZ_PER_CODE = 1.2e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", default=CODES)
    arguments = parser.parse_args()
    env = Environment()

    runs = []
    for code in arguments.codes:
        for capacitance in POINTS_FF:
            expected = GUESS_HZ_PER_CODE * code
            lines = supply(vref=VREF_NOMINAL) + row(0, code) + column() + electrodes(["electrode0"], [capacitance * 1e-15])
            runs.append((f"code{code}_c{capacitance}", *measured(lines, "xpixel0.ring_out", expected)))

    results = iter(env.simulate_together(runs, WORKERS))
    for code in arguments.codes:
        for capacitance in POINTS_FF:
            print(f"f_code{code}_c{capacitance}_mhz = {next(results)['ring_mhz']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"slot_ranges: {error}")
