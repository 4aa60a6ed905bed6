#!/usr/bin/env python3
"""Least |df/dC| from 0 to 50 fF, with the bias set for 100 MHz at each point."""

import concurrent.futures
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import (SETTLE, VREF_NOMINAL, VREF_RANGE, Environment, SimulationError, column,  # noqa: E402
                             electrodes, frequency_measure, row, supply)

TARGET_MHZ = 100.0
TOLERANCE = 0.003
POINTS_FF = (0, 10, 20, 30, 40, 50)
STEP_FF = 2.5
WINDOW = 0.17e-6
RUNS_A_POINT = 3

# Starting estimate of f = k code vref / (C0 + C): 80 MHz near code 36 at 25 fF at tt (drift
# bench), and C0 from the ring study's relative slope at 0 fF
C0_FF = 125.0
K_START = 80e6 * (C0_FF + 25) / (36 * 0.20)


def deck(code, vref, capacitance_ff, coarse=False):
    """One transient at one sensed capacitance, measured after the settle."""
    stop = SETTLE + WINDOW
    lines = supply(vref=vref) + row(0, code) + column()
    lines += electrodes(["electrode0"], [capacitance_ff * 1e-15])
    lines += [".control", "save v(xpixel0.ring_out) v(vdd)"] + ["option reltol=1e-3"] * coarse
    lines += [f"tran 100p {stop:.6g} 0 100p",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    return lines


def measure(env, name, code, vref, windows_ff, predicted_mhz, coarse=False):
    """Frequencies in MHz at each capacitance, one transient each, side by side.

    A capacitance stepped by an expression in time, from the operating point, held the step
    near 2 ps from the start, so each capacitance has its own run."""
    periods = max(10, int(0.7 * predicted_mhz * 1e6 * WINDOW))
    runs = []
    for index, capacitance in enumerate(windows_ff):
        lines = deck(code, vref, capacitance, coarse)
        lines += frequency_measure("window", "xpixel0.ring_out", SETTLE, periods) + [".endc"]
        runs.append((f"{name}_{index}", "\n".join(lines), ["window_mhz"]))
    return [found["window_mhz"] for found in env.simulate_together(runs)]


def exponent(runs, alpha):
    """f against the bias product p = code vref goes as p to the alpha; two runs at one capacitance tell it."""
    for index, (capacitance, product, frequency) in enumerate(runs):
        for other, other_product, other_frequency in runs[index + 1:]:
            if other == capacitance and abs(other_product / product - 1) > 0.005:
                alpha = math.log(other_frequency / frequency) / math.log(other_product / product)
    return min(max(alpha, 0.7), 1.3)


def predict(windows, alpha, capacitance):
    """The bias product for the target at a capacitance, from the last full run's windows (1/f linear in C)."""
    if not windows:
        return TARGET_MHZ * 1e6 * (C0_FF + capacitance) / K_START
    product = windows[0][1]
    slope, offset = numpy.polyfit([window[0] for window in windows], [1 / window[2] for window in windows], 1)
    frequency = 1 / (offset + slope * capacitance)
    return product * (TARGET_MHZ / frequency) ** (1 / alpha)


def split(product):
    """A ratio code and a vref within its range for a bias product."""
    code = max(1, min(127, round(product / VREF_NOMINAL)))
    return code, min(max(product / code, VREF_RANGE[0]), VREF_RANGE[1])


def point_slope(env, point):
    """Bias for 100 MHz at one capacitance, then df/dC from the windows either side; each point on its own."""
    windows = [point] + [point + STEP_FF] * (point < POINTS_FF[-1]) + [point - STEP_FF] * (point > POINTS_FF[0])

    # coarse runs of the centre alone set the bias, then one full run measures
    runs, alpha = [], 1.0
    product = predict([], alpha, point)
    for attempt in range(RUNS_A_POINT + 1):
        code, vref = split(product)
        final = attempt == RUNS_A_POINT
        found = measure(env, f"point{point}_run{attempt}", code, vref, windows if final else [point],
                        TARGET_MHZ, coarse=not final)
        runs.append((point, code * vref, found[0]))
        alpha = exponent(runs, alpha)
        if final:
            break
        if abs(found[0] / TARGET_MHZ - 1) <= TOLERANCE:
            product = code * vref
            break
        product = code * vref * (TARGET_MHZ / found[0]) ** (1 / alpha)
    if attempt < RUNS_A_POINT:
        found = measure(env, f"point{point}_full", code, vref, windows, found[0])
    if abs(found[0] / TARGET_MHZ - 1) > 2 * TOLERANCE:
        raise SimulationError(f"{point} fF: {found[0]:.3f} MHz, not within {2 * TOLERANCE:.1%} of {TARGET_MHZ} MHz")

    centre = found[0]
    if point == POINTS_FF[0]:
        slope = (centre - found[1]) / STEP_FF
    elif point == POINTS_FF[-1]:
        slope = (found[1] - centre) / STEP_FF
    else:
        slope = (found[2] - found[1]) / (2 * STEP_FF)
    return centre, code, vref, slope * 1e3


def main():
    env = Environment()
    env.start()

    # The points share nothing, so they run side by side; the longest one sets the wall time.
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(POINTS_FF)) as pool:
        results = list(pool.map(lambda point: point_slope(env, point), POINTS_FF))

    for point, (centre, code, vref, slope) in zip(POINTS_FF, results):
        print(f"f_mhz_c{point} = {centre:.4f}")
        print(f"code_c{point} = {code}")
        print(f"vref_mv_c{point} = {vref * 1e3:.2f}")
        print(f"slope_khz_per_ff_c{point} = {slope:.2f}")
    print(f"transients = {env.runs}")
    print(f"min_slope_khz_per_ff = {min(abs(result[3]) for result in results):.2f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"slope: {error}")
