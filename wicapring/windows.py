"""A ring's frequency in sliding windows of whole cycles, from its waveform, and the slowest beat of two rings."""

from pathlib import Path

import numpy


class WindowError(ValueError):
    """A waveform or a request that gives no window."""


def read_waveform(path):
    """Time and value columns written by ngspice's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"waveform {path} does not exist")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WindowError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not numpy.all(numpy.isfinite(data)):
        raise WindowError(f"{path}: expected two finite columns, got {data.shape}")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise WindowError(f"{path}: time is not strictly increasing")
    return data[:, 0], data[:, 1]


def rising_edges(times, values, level, start=0.0):
    """Times at which the waveform rises through a level, interpolated between samples."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float) - level
    below, above = values[:-1] < 0, values[1:] >= 0
    index = numpy.flatnonzero(below & above)
    fraction = -values[index] / (values[index + 1] - values[index])
    edges = times[index] + fraction * (times[index + 1] - times[index])
    return edges[edges >= start]


def window_frequencies(edges, cycles):
    """The mean frequency over every run of `cycles` whole periods, one for each starting edge."""
    edges = numpy.asarray(edges, dtype=float)
    if cycles < 1 or len(edges) < cycles + 1:
        raise WindowError(f"{len(edges)} edges hold no window of {cycles} cycles")
    return cycles / (edges[cycles:] - edges[:-cycles])


def slowest_beat(first, second, orders=30):
    """The slowest beat |p f_high - (p + 1) f_low| for p from 1 to orders, with its p."""
    low, high = sorted((first, second))
    if low <= 0:
        raise WindowError(f"frequencies {first} and {second} must be positive")
    beats = [(abs(order * high - (order + 1) * low), order) for order in range(1, orders + 1)]
    return min(beats)


def worst_shift(case, reference):
    """The largest difference between any window of one case and any window of the reference."""
    case, reference = numpy.asarray(case), numpy.asarray(reference)
    if not len(case) or not len(reference):
        raise WindowError("a case with no window")
    return float(max(case.max() - reference.min(), reference.max() - case.min()))
