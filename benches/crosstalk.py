#!/usr/bin/env python3
"""Shift of a 90 MHz pixel when the 110 MHz pixel on its column steps by 25 fF either way; on request also the floor and a near case."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import (Environment, SimulationError, column, electrodes, frequency_measure,  # noqa: E402
                             ratio_for, row, stepped, supply)

VICTIM_MHZ = 90.0
NEIGHBOUR_MHZ = 110.0
FIRST_CODES = (40, 50)
TRIMS = 3
RAMP = 0.1e-6
SETTLE = 0.5e-6
TRIM_PERIODS = 12
# The first trim step runs before any frequency is known, so its windows are sized for 60% of
# the target (ss_cold runs 30 to 40% below tt at the same code).
SLOWEST = 0.6
# Starting codes for the specification's corners, from an earlier trim, so that one or two steps
# settle the codes there; at other corners the trim starts from FIRST_CODES.
CORNER_CODES = {"tt": (40, 52), "ss_cold": (53, 69), "ff_hot": (30, 40)}
KNOWN = 0.75
SKIP = 100e-9
CYCLES = 100
WINDOW = SKIP + 1.08 * CYCLES / (VICTIM_MHZ * 1e6)

# Each case is its own transient: a 25 fF reference window, then the neighbour's capacitance
# for the second window. The near case runs the neighbour at its near code. CI runs the two
# steps that the row takes; the floor and the near case are a recorded run.
CASES = {"floor": (25, 25), "up": (25, 50), "down": (25, 0), "near": (25, 50)}
ROW_CASES = ("up", "down")


def deck(codes, neighbour_ff, periods, window, coarse=False):
    """Both rows on one column; the neighbour's capacitance steps at each window's start."""
    stop = SETTLE + len(neighbour_ff) * window
    lines = supply(RAMP) + row(0, codes[0]) + row(1, codes[1], select=1) + column()
    lines += electrodes(["electrode0", "electrode1"], [25e-15, stepped(neighbour_ff, SETTLE, window)])
    lines += [".control", "save v(xpixel0.ring_out) v(xpixel1.ring_out) v(vdd)"] + ["option reltol=1e-3"] * coarse
    lines += [f"tran 100p {stop:.6g} 0 100p",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    names = []
    for index in range(len(neighbour_ff)):
        start = SETTLE + index * window + SKIP
        for pixel, role in ((0, "victim"), (1, "neighbour")):
            names.append(f"{role}{index}")
            lines += frequency_measure(names[-1], f"xpixel{pixel}.ring_out", start, periods)
    return "\n".join(lines + [".endc"]), [f"{name}_mhz" for name in names]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="+", choices=list(CASES), default=list(ROW_CASES))
    chosen = parser.parse_args().cases
    env = Environment()

    # trim both rows at once, by proportion; the neighbour also takes its 50 fF step, for the near case
    codes = list(CORNER_CODES.get(env.corner, FIRST_CODES))
    expected = (KNOWN if env.corner in CORNER_CODES else SLOWEST) * VICTIM_MHZ
    for attempt in range(TRIMS):
        window = SKIP + 1.3 * TRIM_PERIODS / (expected * 1e6)
        body, names = deck(codes, [25, 50], TRIM_PERIODS, window, coarse=True)
        trim = env.simulate(f"trim{attempt}", body, names)
        better = [ratio_for(VICTIM_MHZ, trim["victim0_mhz"], codes[0]),
                  ratio_for(NEIGHBOUR_MHZ, trim["neighbour0_mhz"], codes[1])]
        if better == codes or attempt == TRIMS - 1:
            break
        expected = 0.9 * trim["victim0_mhz"] * better[0] / codes[0]
        codes = better
    near_code = ratio_for(trim["victim0_mhz"], trim["neighbour1_mhz"], codes[1])
    print(f"victim_code = {codes[0]}")
    print(f"neighbour_code = {codes[1]}")
    if "near" in chosen:
        print(f"near_code = {near_code}")

    # One transient a case, each from its own supply ramp, side by side. Every shift is taken
    # against the 25 fF window just before the step in the same transient, so that the bias
    # settling after the ramp does not enter it.
    runs = []
    for case in chosen:
        pair = [codes[0], near_code] if case == "near" else codes
        runs.append((case, *deck(pair, list(CASES[case]), CYCLES, WINDOW)))
    results = dict(zip(chosen, env.simulate_together(runs)))

    shifts = {}
    for case in chosen:
        neighbour_ff = CASES[case]
        found = results[case]
        labels = [f"{case}_{neighbour_ff[0]}ff", f"{case}_{neighbour_ff[1]}ff"]
        if neighbour_ff[0] == neighbour_ff[1]:
            labels[1] += "_again"
        for index, label in enumerate(labels):
            print(f"victim_mhz_{label} = {found[f'victim{index}_mhz']:.4f}")
            print(f"neighbour_mhz_{label} = {found[f'neighbour{index}_mhz']:.4f}")
        shifts[case] = abs(found["victim1_mhz"] - found["victim0_mhz"]) * 1e3

    if "near" in chosen:
        near = results["near"]
        print(f"near_gap_mhz = {abs(near['neighbour1_mhz'] - near['victim1_mhz']):.4f}")
        print(f"near_shift_khz = {shifts['near']:.2f}")
    if "floor" in chosen:
        print(f"floor_khz = {shifts['floor']:.2f}")
    for case in ("up", "down"):
        if case in chosen:
            found = results[case]
            print(f"gap_{case}_mhz = {abs(found['neighbour1_mhz'] - found['victim0_mhz']):.4f}")
            print(f"shift_{case}_khz = {shifts[case]:.2f}")

    print(f"transients = {env.runs}")
    if set(ROW_CASES) <= set(chosen):
        print(f"shift_khz = {max(shifts[case] for case in ROW_CASES):.2f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"crosstalk: {error}")
