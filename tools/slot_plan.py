#!/usr/bin/env python3
"""The eight-row column's slot plan, from each row's measured range (runs/slot_ranges.txt).

With no option it judges the plan in wicapring/slots.py and prints its tables; --search looks for the
eight codes that clear the analysis's rule by the most at every corner."""

import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from wicapring.slots import COUNTED_ERROR, PATTERN_FF, RECORD_US, ROW_CODES, SEPARATION_BINS  # noqa: E402

RANGES = ROOT / "runs" / "slot_ranges.txt"
CORNERS = ("tt", "ss_cold", "ff_hot")
LOWEST_CODE = 16
HIGHEST_CODE = 127
BASELINE_FF = 25.0
HARMONICS = 6
GRID_FF = numpy.linspace(0, 50, 201)


class PlanError(RuntimeError):
    pass


def read_ranges(path=RANGES):
    """{corner: {(code, C_sen in fF): frequency in Hz}} from the recorded run."""
    ranges, corner = {}, None
    for line in Path(path).read_text().splitlines():
        header = re.match(r"#.*--corner (\S+)", line)
        if header:
            corner = header[1].rstrip(",")
            ranges[corner] = {}
            continue
        match = re.match(r"f_code(\d+)_c(\d+)_mhz = (\S+)", line)
        if match:
            if corner is None:
                raise PlanError(f"{path}: a figure before any corner's header")
            ranges[corner][(int(match[1]), float(match[2]))] = float(match[3]) * 1e6
    missing = [corner for corner in CORNERS if corner not in ranges]
    if missing:
        raise PlanError(f"{path} has no runs at {', '.join(missing)}")
    return ranges


class Row:
    """A row's frequency against code and C_sen at one corner.

    The period is quadratic in C_sen through the three measured points (nearly linear, with the
    electrode's series-resistance bend), and log f is interpolated in log code between the grid's
    codes, where f goes about as code^0.78."""

    def __init__(self, points):
        self.codes = sorted({code for code, _ in points})
        self.coefficients = []
        for code in self.codes:
            capacitances = sorted(c for k, c in points if k == code)
            periods = [1 / points[(code, c)] for c in capacitances]
            self.coefficients.append(numpy.polyfit(capacitances, periods, len(capacitances) - 1))
        self.known = {}

    def frequency(self, code, capacitance):
        if (code, capacitance) not in self.known:
            self.known[code, capacitance] = self.interpolate(code, capacitance)
        return self.known[code, capacitance]

    def interpolate(self, code, capacitance):
        if not self.codes[0] <= code <= self.codes[-1]:
            raise PlanError(f"code {code} lies outside the measured codes {self.codes[0]} to {self.codes[-1]}")
        logs = [math.log(1 / numpy.polyval(fit, capacitance)) for fit in self.coefficients]
        return math.exp(numpy.interp(math.log(code), numpy.log(self.codes), logs))

    def half_step(self, code, capacitance):
        """Half a code step in Hz: how far a trimmed row may sit from its slot."""
        here = self.frequency(code, capacitance)
        up = self.frequency(min(code + 0.5, self.codes[-1]), capacitance)
        down = self.frequency(max(code - 0.5, self.codes[0]), capacitance)
        return max(up - here, here - down)


def clearances(rows, codes, resolution, capacitances=None):
    """Every tone's clearance at a corner, in Hz, less its margins: from each other row's counted band
    and from each lower row's harmonics. Returns (clearance, description) pairs."""
    capacitances = capacitances or [BASELINE_FF] * len(codes)
    tones = [rows.frequency(code, c) for code, c in zip(codes, capacitances)]
    margins = [rows.half_step(code, c) for code, c in zip(codes, capacitances)]
    found = []
    for victim, (tone, margin) in enumerate(zip(tones, margins)):
        for other, (other_tone, other_margin) in enumerate(zip(tones, margins)):
            if other == victim:
                continue
            # counted bands: each row's band is its count within COUNTED_ERROR
            if other_tone < tone:
                gap = tone * (1 - COUNTED_ERROR) - other_tone * (1 + COUNTED_ERROR)
            else:
                gap = other_tone * (1 - COUNTED_ERROR) - tone * (1 + COUNTED_ERROR)
            found.append((gap - margin - other_margin - resolution, f"row {victim}'s tone against row {other}'s band"))
            if other_tone < tone:
                for order in range(2, HARMONICS + 1):
                    distance = abs(order * other_tone - tone) - margin - order * other_margin
                    found.append((distance - resolution, f"row {victim}'s tone against row {other}'s harmonic {order}"))
    return found


def worst(rows_by_corner, codes, resolution, capacitances=None):
    return min(clearance for rows in rows_by_corner.values()
               for clearance, _ in clearances(rows, codes, resolution, capacitances))


def search(rows_by_corner, resolution, count=8):
    """The codes from LOWEST_CODE up whose least clearance over every pair and corner is largest.

    Every clearance is a pair's, so the pairs' table is made once; then the least clearance that a
    set must keep is raised by bisection while a depth-first search still finds eight codes."""
    codes = list(range(LOWEST_CODE, HIGHEST_CODE + 1))
    pair = {}
    for low, high in itertools.combinations(codes, 2):
        pair[low, high] = worst(rows_by_corner, [low, high], resolution)

    def extend(chosen, floor):
        if len(chosen) == count:
            return list(chosen)
        start = chosen[-1] + 1 if chosen else LOWEST_CODE
        for code in range(start, HIGHEST_CODE + 1):
            if all(pair[earlier, code] >= floor for earlier in chosen):
                found = extend(chosen + [code], floor)
                if found:
                    return found
        return None

    low, high, best = -resolution, 10 * resolution, None
    for _ in range(14):
        floor = (low + high) / 2
        found = extend([], floor)
        if found:
            low, best = floor, found
        else:
            high = floor
    return best


def pattern_search(rows_by_corner, codes, resolution, trials=20000, seed=1):
    """Electrode values on a 5 fF grid, drawn with a fixed seed and spanning 0 to 50 fF, that clear the
    rule by the most at every corner."""
    generator = numpy.random.default_rng(seed)
    best, best_pattern = None, None
    for _ in range(trials):
        pattern = list(generator.integers(0, 11, len(codes)) * 5.0)
        if min(pattern) > 0 or max(pattern) < 50:
            continue
        clearance = worst(rows_by_corner, codes, resolution, pattern)
        if best is None or clearance > best:
            best, best_pattern = clearance, pattern
    return best_pattern, best


def neighbour_order(count=8):
    """Rows in an order whose neighbours on the column are never neighbours in frequency: the slots
    from low to high go to rows 0, 2, 4, 6, 1, 3, 5, 7 and so on."""
    order = list(range(0, count, 2)) + list(range(1, count, 2))
    slots = [0] * count
    for slot, row in enumerate(order):
        slots[row] = slot
    return slots


def dead_zones(rows, codes, resolution):
    """Where some C_sen puts a row's tone within the resolution (and, for two fundamentals, within
    their counted bands) of another row's tone or of a lower row's harmonic: for each such pair, the
    range of the lower row's C_sen and of the other row's C_sen over which it happens."""
    zones = []
    curves = [numpy.array([rows.frequency(code, c) for c in GRID_FF]) for code in codes]
    for victim, other in itertools.permutations(range(len(codes)), 2):
        for order in range(1, HARMONICS + 1):
            if order == 1 and codes[other] > codes[victim]:
                continue
            if order > 1 and curves[other].min() >= curves[victim].max():
                continue
            lower = order * curves[other][:, None]
            upper = curves[victim][None, :]
            reach = resolution + (COUNTED_ERROR * (lower + upper) if order == 1 else 0)
            hit = numpy.abs(lower - upper) < reach
            if hit.any():
                other_ff = GRID_FF[hit.any(axis=1)]
                victim_ff = GRID_FF[hit.any(axis=0)]
                zones.append((other, order, victim, other_ff.min(), other_ff.max(), victim_ff.min(), victim_ff.max()))
    return zones


def dead_share(rows, codes, resolution, draws=20000, seed=1):
    """The share of electrode patterns, each row's C_sen drawn evenly over 0 to 50 fF with a fixed
    seed, in which the analysis stops on some pair."""
    generator = numpy.random.default_rng(seed)
    curves = numpy.array([[rows.frequency(code, c) for c in GRID_FF] for code in codes])
    picks = generator.integers(0, len(GRID_FF), (draws, len(codes)))
    tones = curves[numpy.arange(len(codes)), picks]
    stopped = numpy.zeros(draws, dtype=bool)
    for victim, other in itertools.permutations(range(len(codes)), 2):
        if codes[other] > codes[victim]:
            continue
        reach = resolution + COUNTED_ERROR * (tones[:, other] + tones[:, victim])
        stopped |= numpy.abs(tones[:, other] - tones[:, victim]) < reach
        for order in range(2, HARMONICS + 1):
            stopped |= numpy.abs(order * tones[:, other] - tones[:, victim]) < resolution
    return stopped.mean()


def report(rows_by_corner, codes, resolution):
    print(f"record {RECORD_US:g} us, resolution {SEPARATION_BINS:g}/T = {resolution / 1e6:.3g} MHz, "
          f"counted bands +-{COUNTED_ERROR:.0%}, margin half a code step on every tone")
    print(f"row codes {' '.join(str(code) for code in codes)}; electrodes of the record at "
          f"{' '.join(f'{c:g}' for c in PATTERN_FF)} fF")
    print()
    print("| Corner | Row | Code | Range (MHz, 50 to 0 fF) | Ratio | 2nd | 3rd | 4th |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, rows in rows_by_corner.items():
        for row in sorted(range(len(codes)), key=lambda index: codes[index]):
            low, high = rows.frequency(codes[row], 50), rows.frequency(codes[row], 0)
            harmonics = " | ".join(f"{order * low / 1e6:.1f} to {order * high / 1e6:.1f}" for order in (2, 3, 4))
            print(f"| {corner} | {row} | {codes[row]} | {low / 1e6:.1f} to {high / 1e6:.1f} | {high / low:.3f} | {harmonics} |")
    print()
    for label, capacitances in (("baseline, every electrode at 25 fF", None), ("the record's pattern", list(PATTERN_FF))):
        print(f"Least clearance at {label} (after the margins and the resolution):")
        for corner, rows in rows_by_corner.items():
            clearance, what = min(clearances(rows, codes, resolution, capacitances))
            print(f"  {corner}: {clearance / 1e6:.3f} MHz, {what}")
    print()
    for corner, rows in rows_by_corner.items():
        print(f"Share of electrode patterns (each C_sen even over 0 to 50 fF) in which the analysis stops, {corner}: "
              f"{dead_share(rows, codes, resolution):.1%}")
    print()
    zones = {corner: dead_zones(rows, codes, resolution) for corner, rows in rows_by_corner.items()}
    pairs = sorted({zone[:3] for found in zones.values() for zone in found},
                   key=lambda pair: (pair[1] == 1, codes[pair[0]], pair[1], codes[pair[2]]))

    def ranges(corner, pair):
        for zone in zones[corner]:
            if zone[:3] == pair:
                return f"{zone[3]:.1f} to {zone[4]:.1f} / {zone[5]:.1f} to {zone[6]:.1f}"
        return "none"

    print("Dead zones: the lower row's C_sen / the other row's C_sen (fF) over which the lower row's harmonic")
    print("(or, for the first harmonic, its counted band) comes within the resolution of the other row's tone.")
    print()
    print("| Lower row | Harmonic | Other row | " + " | ".join(rows_by_corner) + " |")
    print("|---|---|---|" + "---|" * len(rows_by_corner))
    for pair in pairs:
        print(f"| {pair[0]} | {pair[1]} | {pair[2]} | " + " | ".join(ranges(corner, pair) for corner in rows_by_corner) + " |")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true")
    parser.add_argument("--pattern", action="store_true", help="look for the record's electrode values")
    parser.add_argument("--ranges", default=RANGES)
    arguments = parser.parse_args()
    measured = read_ranges(arguments.ranges)
    rows_by_corner = {corner: Row(measured[corner]) for corner in CORNERS}
    resolution = SEPARATION_BINS / (RECORD_US * 1e-6)
    if arguments.search:
        codes = search(rows_by_corner, resolution)
        if not codes:
            raise PlanError("no eight codes clear the rule")
        order = neighbour_order(len(codes))
        print(f"slots from low to high: codes {' '.join(map(str, codes))}")
        print(f"row codes: {' '.join(str(codes[slot]) for slot in order)}")
        print(f"least clearance {worst(rows_by_corner, codes, resolution) / 1e6:.3f} MHz")
        return
    if arguments.pattern:
        pattern, clearance = pattern_search(rows_by_corner, ROW_CODES, resolution)
        print(f"pattern {' '.join(f'{value:g}' for value in pattern)} fF, least clearance {clearance / 1e6:.3f} MHz")
        return
    report(rows_by_corner, ROW_CODES, resolution)


if __name__ == "__main__":
    try:
        main()
    except PlanError as error:
        sys.exit(f"slot_plan: {error}")
