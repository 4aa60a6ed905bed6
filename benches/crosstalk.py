#!/usr/bin/env python3
"""Shift of a 90 MHz pixel when the 110 MHz pixel on its column steps by 25 fF either way; on request a near and an alone case."""

import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import (SETTLE, Environment, SimulationError, column, electrodes, frequency_measure,  # noqa: E402
                             ratio_for, row, supply)
from wicapring.windows import (WindowError, read_waveform, rising_edges, slowest_beat, window_frequencies,  # noqa: E402
                               worst_shift)

VICTIM_MHZ = 90.0
NEIGHBOUR_MHZ = 110.0
FIRST_CODES = (40, 50)
TRIMS = 3
TRIM_PERIODS = 12
# The first trim step runs before any frequency is known, so its windows are sized for 60% of
# the target (ss_cold runs 30 to 40% below tt at the same code).
SLOWEST = 0.6
# Starting codes for the specification's corners, from an earlier trim, so that one or two steps
# settle the codes there; at other corners the trim starts from FIRST_CODES.
CORNER_CODES = {"tt": (40, 52), "ss_cold": (53, 69), "ff_hot": (30, 40)}
KNOWN = 0.75
CYCLES = 100
# Two rings a few MHz apart beat, and a 100-cycle mean moves with where it falls against the beat,
# so each case's record runs one beat period past its first window and the bench takes the worst
# window against the reference's windows. The beat is the slowest p f_n - (p+1) f_v from a coarse
# run of the case. A coarse run's frequencies can be 0.5% off, which moves a high order's beat by
# several MHz, so a beat that could be slower than EXTRA_CYCLES gets EXTRA_CYCLES, the slowest
# beat that a review run found to move the mean (near p = 22). Records of up to 200 extra cycles
# (make crosstalk-beat) moved the worst window by at most 3 kHz.
EXTRA_CYCLES = 60
COARSE_ERROR = 0.005
RECORD = 1.08 * CYCLES / (VICTIM_MHZ * 1e6)


def extra_cycles(victim_mhz, neighbour_mhz, cap=EXTRA_CYCLES):
    """Cycles past the first window that hold one period of the slowest beat, at most cap."""
    beat, order = slowest_beat(victim_mhz, neighbour_mhz)
    low, high = sorted((victim_mhz, neighbour_mhz))
    fastest_sure = beat - COARSE_ERROR * (order * high + (order + 1) * low)
    if fastest_sure <= victim_mhz / cap:
        return cap
    return math.ceil(victim_mhz / fastest_sure)

# Each case is its own transient from the operating point, the neighbour's capacitance fixed
# throughout; every shift is the victim's against the reference case, which holds the neighbour
# at 25 fF. The near case runs the neighbour at its near code, and the alone case stops it. CI
# runs the two steps that the row takes; the alone and near cases are a recorded run.
CASES = {"reference": 25, "up": 50, "down": 0, "near": 50, "alone": 25}
ROW_CASES = ("up", "down")


def deck(codes, neighbour_ff, periods, record, coarse=False, neighbour_on=True, waveform=None):
    """Both rows on one column, the neighbour's capacitance held; one measure window after the
    settle, and on request the victim's waveform for the sliding windows."""
    stop = SETTLE + record
    lines = supply() + row(0, codes[0]) + row(1, codes[1], enable=int(neighbour_on), select=1) + column()
    lines += electrodes(["electrode0", "electrode1"], [25e-15, neighbour_ff * 1e-15])
    lines += [".control", "save v(xpixel0.ring_out) v(xpixel1.ring_out) v(vdd)"] + ["option reltol=1e-3"] * coarse
    lines += [f"tran 100p {stop:.6g} 0 100p",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    names = ["victim"] + ["neighbour"] * neighbour_on
    for pixel, name in enumerate(names):
        lines += frequency_measure(name, f"xpixel{pixel}.ring_out", SETTLE, periods)
    figures = [f"{name}_mhz" for name in names]
    if waveform:
        lines += ['echo "half_v = $&half"', f"wrdata {waveform} v(xpixel0.ring_out)"]
        figures.append("half_v")
    return "\n".join(lines + [".endc"]), figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", nargs="+", choices=[case for case in CASES if case != "reference"],
                        default=list(ROW_CASES))
    parser.add_argument("--extra-cycles", type=int, default=EXTRA_CYCLES,
                        help="the most cycles that a record runs past its first window")
    args = parser.parse_args()
    chosen, cap = args.cases, args.extra_cycles
    env = Environment()

    # trim both rows at once, by proportion
    codes = list(CORNER_CODES.get(env.corner, FIRST_CODES))
    expected = (KNOWN if env.corner in CORNER_CODES else SLOWEST) * VICTIM_MHZ
    for attempt in range(TRIMS):
        record = 1.3 * TRIM_PERIODS / (expected * 1e6)
        trim = env.simulate(f"trim{attempt}", *deck(codes, 25, TRIM_PERIODS, record, coarse=True))
        better = [ratio_for(VICTIM_MHZ, trim["victim_mhz"], codes[0]),
                  ratio_for(NEIGHBOUR_MHZ, trim["neighbour_mhz"], codes[1])]
        if better == codes or attempt == TRIMS - 1:
            break
        expected = 0.9 * trim["victim_mhz"] * better[0] / codes[0]
        codes = better
    print(f"victim_code = {codes[0]}")
    print(f"neighbour_code = {codes[1]}")

    # the near code brings the stepped neighbour onto the victim
    near_code = codes[1]
    if "near" in chosen:
        record = 1.3 * TRIM_PERIODS / (0.9 * trim["victim_mhz"] * 1e6)
        stepped = env.simulate("near_trim", *deck(codes, CASES["near"], TRIM_PERIODS, record, coarse=True))
        near_code = ratio_for(trim["victim_mhz"], stepped["neighbour_mhz"], codes[1])
        print(f"near_code = {near_code}")

    # each stepped case's beat from a coarse run, side by side
    probes = [case for case in chosen if case in ("up", "down")]
    record = 1.3 * TRIM_PERIODS / (0.9 * trim["victim_mhz"] * 1e6)
    found = env.simulate_together([(f"{case}_probe", *deck(codes, CASES[case], TRIM_PERIODS, record, coarse=True))
                                   for case in probes]) if probes else []
    extra = {"reference": extra_cycles(trim["victim_mhz"], trim["neighbour_mhz"], cap), "near": cap, "alone": 0}
    extra.update({case: extra_cycles(probe["victim_mhz"], probe["neighbour_mhz"], cap)
                  for case, probe in zip(probes, found)})

    # every case and the reference side by side, one ngspice each
    runs = []
    for case in ("reference", *chosen):
        pair = [codes[0], near_code] if case == "near" else codes
        print(f"extra_cycles_{case} = {extra[case]}")
        record = RECORD * (CYCLES + extra[case]) / CYCLES
        runs.append((case, *deck(pair, CASES[case], CYCLES + extra[case], record, neighbour_on=case != "alone",
                                 waveform=f"victim_{case}.txt")))
    results = dict(zip(("reference", *chosen), env.simulate_together(runs)))

    # the victim's 100-cycle means, one for each starting edge over the record
    windows = {}
    for case, found in results.items():
        edges = rising_edges(*read_waveform(env.folder / f"victim_{case}.txt"), found["half_v"], start=SETTLE)
        windows[case] = window_frequencies(edges, CYCLES) / 1e6
        print(f"windows_{case} = {len(windows[case])}")

    reference = results["reference"]
    print(f"victim_mhz_reference = {reference['victim_mhz']:.4f}")
    print(f"neighbour_mhz_reference = {reference['neighbour_mhz']:.4f}")
    print(f"window_spread_reference_khz = {numpy.ptp(windows['reference']) * 1e3:.2f}")
    shifts = {}
    for case in chosen:
        found = results[case]
        print(f"victim_mhz_{case} = {found['victim_mhz']:.4f}")
        if "neighbour_mhz" in found:
            print(f"neighbour_mhz_{case} = {found['neighbour_mhz']:.4f}")
            print(f"gap_{case}_mhz = {abs(found['neighbour_mhz'] - found['victim_mhz']):.4f}")
            beat, order = slowest_beat(found["victim_mhz"], found["neighbour_mhz"])
            print(f"beat_{case}_cycles = {found['victim_mhz'] / max(beat, 1e-9):.1f}")
            print(f"beat_{case}_order = {order}")
        print(f"mean_shift_{case}_khz = {abs(found['victim_mhz'] - reference['victim_mhz']) * 1e3:.2f}")
        print(f"window_spread_{case}_khz = {numpy.ptp(windows[case]) * 1e3:.2f}")
        shifts[case] = worst_shift(windows[case], windows["reference"]) * 1e3
        print(f"shift_{case}_khz = {shifts[case]:.2f}")

    print(f"transients = {env.runs}")
    if set(ROW_CASES) <= set(chosen):
        print(f"shift_khz = {max(shifts[case] for case in ROW_CASES):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, WindowError) as error:
        sys.exit(f"crosstalk: {error}")
