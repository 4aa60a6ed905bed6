#!/usr/bin/env python3
"""Least |df/dC| of the drawn pixel alone from 0 to 50 fF, its row current set for 100 MHz at each point."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import wicapring.bench as bench  # noqa: E402
from wicapring.bench import (SETTLE, Environment, SimulationError, electrodes, frequency_measure,  # noqa: E402
                             pixel_on_current, supply)

TARGET_MHZ = 100.0
TOLERANCE = 0.003
POINTS_FF = (0, 10, 20, 30, 40, 50)
STEP_FF = 2.5
WINDOW = 0.17e-6
RUNS_A_POINT = 3
FULL_RUNS_A_POINT = 2

# Starting estimate of f = k I / (C0 + C): the ring runs at 100 MHz on about 8 uA at 0 fF and 13 uA at 50 fF
C0_FF = 80.0
K_START = 100e6 * C0_FF / 8e-6
CURRENT_RANGE = (2e-6, 80e-6)
MAX_STEP = 1.5

# signoff's netlist holds the extracted pixel on its own, so the project's upper levels stay out
bench.LEVELS = ()


def deck(current, capacitance_ff, coarse=False):
    """One transient at one sensed capacitance while the row current stays put."""
    stop = SETTLE + WINDOW
    lines = supply() + pixel_on_current(current)
    lines += electrodes(["electrode"], [capacitance_ff * 1e-15])
    lines += [".control", "save v(xpixel.ring_out) v(vdd)"] + ["option reltol=1e-3"] * coarse
    lines += [f"tran 100p {stop:.6g} 0 100p",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    return lines


def measure(env, name, current, windows_ff, predicted_mhz, coarse=False):
    """Frequencies in MHz at each capacitance, one transient each, side by side.

    A capacitance stepped by an expression in time, from the operating point, held the step
    near 2 ps from the start, so each capacitance has its own run."""
    periods = max(10, int(0.7 * predicted_mhz * 1e6 * WINDOW))
    if coarse:
        # a few periods only, so a first guess far from the target still measures
        periods = 4
    runs = []
    for index, capacitance in enumerate(windows_ff):
        lines = deck(current, capacitance, coarse)
        lines += frequency_measure("window", "xpixel.ring_out", SETTLE, periods) + [".endc"]
        runs.append((f"{name}_{index}", "\n".join(lines), ["window_mhz"]))
    return [found["window_mhz"] for found in env.simulate_together(runs)]


def main():
    env = Environment()
    slopes = {}
    current = TARGET_MHZ * 1e6 * C0_FF / K_START
    exponent = 1.0
    for point in POINTS_FF:
        windows = [point] + [point + STEP_FF] * (point < POINTS_FF[-1]) + [point - STEP_FF] * (point > POINTS_FF[0])

        # Coarse runs of the centre alone trim the current, then a full run measures. The frequency
        # rises more slowly than the current, so each step follows the exponent that the last two runs show.
        previous = None
        for attempt in range(RUNS_A_POINT):
            found = measure(env, f"point{point}_run{attempt}", current, [point], TARGET_MHZ, coarse=True)
            if abs(found[0] / TARGET_MHZ - 1) <= TOLERANCE:
                break
            if previous and previous[0] != current and found[0] != previous[1]:
                exponent = min(max(math.log(found[0] / previous[1]) / math.log(current / previous[0]), 0.3), 1.5)
            previous = (current, found[0])
            # at most 1.5 times a step, so that a ring near its top speed is not driven far past it
            current *= min(max((TARGET_MHZ / found[0]) ** (1 / exponent), 1 / MAX_STEP), MAX_STEP)
            current = min(max(current, CURRENT_RANGE[0]), CURRENT_RANGE[1])
        # The coarse runs read about 1% apart from a full one, so a full run that misses is trimmed once more.
        for attempt in range(FULL_RUNS_A_POINT):
            found = measure(env, f"point{point}_full{attempt}", current, windows, TARGET_MHZ)
            if abs(found[0] / TARGET_MHZ - 1) <= 2 * TOLERANCE:
                break
            current *= min(max((TARGET_MHZ / found[0]) ** (1 / exponent), 1 / MAX_STEP), MAX_STEP)
        else:
            raise SimulationError(f"{point} fF: {found[0]:.3f} MHz, not within {2 * TOLERANCE:.1%} of {TARGET_MHZ} MHz")
        centre = found[0]
        if point == POINTS_FF[0]:
            slope = (centre - found[1]) / STEP_FF
        elif point == POINTS_FF[-1]:
            slope = (found[1] - centre) / STEP_FF
        else:
            slope = (found[2] - found[1]) / (2 * STEP_FF)
        slopes[point] = slope * 1e3
        print(f"f_mhz_c{point} = {centre:.4f}")
        print(f"current_ua_c{point} = {current * 1e6:.3f}")
        print(f"slope_khz_per_ff_c{point} = {slopes[point]:.2f}")
        current *= (TARGET_MHZ / centre) ** (1 / exponent)
    print(f"transients = {env.runs}")
    print(f"min_slope_khz_per_ff = {min(abs(value) for value in slopes.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"pixel_slope: {error}")
