#!/usr/bin/env python3
"""Eight rows at their slots on one column: the TIA output's record through the analysis, and the column's power."""

import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.analysis import AnalysisError, find_rows, read_record  # noqa: E402
from wicapring.bench import (LEVELS, MIX_BITS, RATIO_BITS, SETTLE, Environment, SimulationError,  # noqa: E402
                             row_pins, supply)
from wicapring.slots import COUNTED_ERROR, PATTERN_FF, RECORD_US, ROW_CODES  # noqa: E402
from wicapring.windows import rising_edges  # noqa: E402

IBIAS = 10e-6


def deck(codes, capacitances, stop):
    """The column with every row enabled at its code, one plate model a row."""
    lines = supply()
    for row, code in enumerate(codes):
        lines += row_pins(row, code)
        mix = " ".join(f"mix{row}_{bit}" for bit in range(MIX_BITS))
        ratio = " ".join(f"ratio{row}_{bit}" for bit in range(RATIO_BITS))
        lines += [f"xrow{row} vref ibias en{row}_0 sel{row}_0 electrode{row} {mix}",
                  f"+ {ratio} col tap vdd 0 column8_row"]
    lines += ["xcolumn col out tap ibias vdd 0 column8", "cout out 0 250f"]

    # Each plate has its own saline path. Pull between running neighbours is the crosstalk
    # bench's; here it would only move the rings, whose own frequencies the analysis is held to.
    for row, capacitance in enumerate(capacitances):
        lines += [f"csen{row} electrode{row} surface{row} {max(capacitance, 1e-3):.6g}f",
                  f"cdl{row} surface{row} layer{row} 160p",
                  f"rct{row} surface{row} layer{row} 1g",
                  f"rspread{row} layer{row} 0 7.75k"]

    rings = " ".join(f"v(xrow{row}.xpixel.ring_out)" for row in range(len(codes)))
    lines += [".control",
              f"save v(out) v(vdd) v(supply_s) i(vsupply) {rings}",
              # reltol 1e-3 as the two-row channel deck (make accuracy: its tones within 1.7%)
              "option reltol=1e-3",
              f"tran 100p {stop:.6g} {SETTLE:.6g} 100p",
              f"meas tran supply_current avg i(vsupply) from={SETTLE:.6g} to={stop:.6g}",
              f"meas tran source_mean avg v(supply_s) from={SETTLE:.6g} to={stop:.6g}",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}",
              # the ibias pin's current is counted as drawn from the same supply
              f"let power_value = (-supply_current + {IBIAS:g})*source_mean*1e3",
              'echo "power_mw = $&power_value"',
              'echo "supply_mean_v = $&supply_mean"',
              "linearize",
              "wrdata column8_out.txt v(out)",
              f"wrdata column8_rings.txt {rings}",
              ".endc"]
    return "\n".join(lines)


def ring_frequencies(path, count, half):
    """Each ring's mean frequency over the record, from its first to its last rising crossing of mid-supply."""
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SimulationError(f"{path}: expected {2 * count} columns, got {data.shape}")
    frequencies = []
    for row in range(count):
        edges = rising_edges(data[:, 2 * row], data[:, 2 * row + 1], half)
        if len(edges) < 3:
            raise SimulationError(f"ring {row} does not run in the record")
        frequencies.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return frequencies


def main():
    env = Environment()
    env.levels = LEVELS + ("spice/column8.spice",)

    codes = list(ROW_CODES)
    stop = SETTLE + RECORD_US * 1e-6
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = env.simulate("column8", deck(codes, PATTERN_FF, stop), ["power_mw", "supply_mean_v"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60

    rings = ring_frequencies(env.folder / "column8_rings.txt", len(codes), figures["supply_mean_v"] / 2)
    for row, frequency in enumerate(rings):
        print(f"f_ring{row}_mhz = {frequency / 1e6:.6g}")

    # the rings' own frequencies tell the rows apart, as the self-test counter's counts would
    record = read_record(env.folder / "column8_out.txt")
    tones = find_rows(record, counted=rings, counted_error=COUNTED_ERROR)
    errors = []
    for row, (tone, ring) in enumerate(zip(tones, rings)):
        errors.append(abs(tone.frequency / ring - 1) * 1e6)
        print(f"tone{row}_mhz = {tone.frequency / 1e6:.6g}")
        print(f"tone{row}_mv = {tone.amplitude * 1e3:.6g}")
        print(f"tone{row}_error_ppm = {errors[-1]:.4g}")
    print(f"rows_found = {len(tones)}")
    print(f"tone_min_mv = {min(tone.amplitude for tone in tones) * 1e3:.6g}")
    print(f"tone_error_ppm = {max(errors):.4g}")
    print(f"power_mw = {figures['power_mw']:.6g}")
    print(f"record_us = {RECORD_US:g}")
    print(f"transient_cpu_min = {cpu:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, AnalysisError) as error:
        sys.exit(f"column8: {error}")
