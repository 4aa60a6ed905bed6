#!/usr/bin/env python3
"""Drift of a pixel trimmed to 80 MHz at 27 C and 1.20 V, from -20 to 85 C at the run's supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import (SETTLE, Environment, SimulationError, column, electrodes, frequency_measure,  # noqa: E402
                             ratio_for, row, supply)

TARGET_MHZ = 80.0
TRIM_SUPPLY = 1.20
TRIM_TEMP = 27
TEMPS = (-20, 0, 27, 45, 65, 85)
FIRST_CODE = 35
TRIMS = 3
PERIODS = 10
# The first trim step runs before any frequency is known, so its window holds 10 periods at 60% of
# the target (ss_cold runs 30 to 40% below tt at the same code).
SLOWEST = 0.6
# Starting codes for the specification's corners, from an earlier trim, so that one or two steps
# settle the code there; at other corners the trim starts from FIRST_CODE.
CORNER_CODES = {"tt": 34, "ss_cold": 45, "ff_hot": 25}
KNOWN = 0.75


def deck(code, level, temps, expected_mhz, coarse=False):
    """One transient a temperature, each from the supply ramp; a coarse one is only a trim step."""
    stop = SETTLE + 1.25 * PERIODS / (expected_mhz * 1e6)
    lines = supply(level=level) + row(0, code) + column() + electrodes(["electrode0"], [25e-15])
    lines += [".control", "save v(xpixel0.ring_out) v(vdd)"] + ["option reltol=1e-3"] * coarse
    for temp in temps:
        label = f"t{temp}".replace("-", "m")
        lines += [f"option temp={temp}", f"tran 100p {stop:.6g} 0 100p",
                  f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
        lines += frequency_measure(label, "xpixel0.ring_out", SETTLE, PERIODS)
        lines += ["destroy all"]
    return lines + [".endc"]


def labels(temps):
    return [f"t{temp}_mhz".replace("-", "m") for temp in temps]


def main():
    env = Environment()

    # trim by proportion at 27 C, 1.20 V
    code = CORNER_CODES.get(env.corner, FIRST_CODE)
    expected = (KNOWN if env.corner in CORNER_CODES else SLOWEST) * TARGET_MHZ
    for attempt in range(TRIMS):
        body = "\n".join(deck(code, TRIM_SUPPLY, [TRIM_TEMP], expected, coarse=True))
        found = env.simulate(f"trim{attempt}", body, labels([TRIM_TEMP]))
        trimmed = found[labels([TRIM_TEMP])[0]]
        better = ratio_for(TARGET_MHZ, trimmed, code)
        if better == code or attempt == TRIMS - 1:
            break
        expected = 0.85 * trimmed * better / code
        code = better
    print(f"trim_code = {code}")
    print(f"trim_mhz = {trimmed:.4f}")

    # temperatures at the run's supply
    body = "\n".join(deck(code, f"{env.vdd:.6g}", TEMPS, 0.85 * trimmed))
    found = env.simulate("temperatures", body, labels(TEMPS))
    reference = found[labels([TRIM_TEMP])[0]]
    worst = 0.0
    for temp, label in zip(TEMPS, labels(TEMPS)):
        print(f"f_mhz_{label[:-4]} = {found[label]:.4f}")
        worst = max(worst, abs(found[label] / reference - 1) * 100)
    print(f"transients = {env.runs - 1 + len(TEMPS)}")
    print(f"drift_pct = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(f"drift: {error}")
