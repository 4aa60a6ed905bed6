"""Tones on the column output: spectrum, peak interpolation and assignment of tones to rows."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# 4-term Blackman-Harris: sidelobes near -92 dB, main lobe +-4 bins
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4

# A record must hold this many periods of the lowest frequency asked for.
MIN_CYCLES = 20

# A peak counts as a tone only this far above the median of its neighbourhood.
SIGNIFICANCE = 10.0
NEIGHBOURHOOD_BINS = 40


class AnalysisError(ValueError):
    """A record or a request that the analysis cannot answer."""


@dataclass(frozen=True)
class Tone:
    frequency: float
    amplitude: float


@dataclass(frozen=True)
class Record:
    """A waveform on a uniform time grid."""

    start: float
    step: float
    values: np.ndarray

    @property
    def duration(self):
        return self.step * len(self.values)

    @property
    def sample_rate(self):
        return 1.0 / self.step

    @classmethod
    def from_samples(cls, times, values):
        """Check the samples and put them on a uniform grid at their median step."""
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
        if times.ndim != 1 or times.shape != values.shape:
            raise AnalysisError("time and value columns differ in length")
        if len(times) < 2:
            raise AnalysisError(f"record holds {len(times)} sample(s), too few for a spectrum")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
            raise AnalysisError("record holds a value that is not a finite number")
        steps = np.diff(times)
        if np.any(steps <= 0):
            where = int(np.argmax(steps <= 0)) + 1
            raise AnalysisError(f"time is not strictly increasing at sample {where} (t = {times[where]:g} s)")

        step = float(np.median(steps))
        if np.allclose(steps, step, rtol=1e-6, atol=0):
            return cls(float(times[0]), step, values)

        # ngspice's own time steps: resample linearly onto the median step
        count = int(math.floor((times[-1] - times[0]) / step * (1 + 1e-12))) + 1
        grid = times[0] + step * np.arange(count)
        return cls(float(times[0]), step, np.interp(grid, times, values))


def read_record(path):
    """A record written by ngspice's `wrdata FILE v(out)`: one time and one value per line."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"record {path} does not exist")

    times, values = [], []
    with path.open(encoding="ascii", errors="replace") as lines:
        for number, line in enumerate(lines, start=1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 2:
                raise AnalysisError(f"{path}, line {number}: expected time and value, found {len(fields)} field(s)")
            try:
                time, value = float(fields[0]), float(fields[1])
            except ValueError:
                raise AnalysisError(f"{path}, line {number}: not a number: {line[:60]!r}") from None
            times.append(time)
            values.append(value)

    if not times:
        raise AnalysisError(f"record {path} is empty")
    try:
        return Record.from_samples(times, values)
    except AnalysisError as error:
        raise AnalysisError(f"{path}: {error}") from None


def window(count):
    phase = 2 * math.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def spectrum(record):
    """Frequencies and peak amplitudes, scaled so that a sine of amplitude A reads A at its bin."""
    weights = window(len(record.values))
    centred = record.values - np.mean(record.values)
    magnitude = np.abs(np.fft.rfft(centred * weights))
    frequencies = np.fft.rfftfreq(len(record.values), record.step)
    return frequencies, 2 * magnitude / np.sum(weights)


def _check_span(record, f_low, f_high):
    if f_high >= record.sample_rate / 2:
        raise AnalysisError(
            f"{f_high / 1e6:.4g} MHz is above the record's Nyquist frequency "
            f"({record.sample_rate / 2e6:.4g} MHz)")
    if f_low > 0 and record.duration * f_low < MIN_CYCLES:
        raise AnalysisError(
            f"record of {record.duration * 1e9:.4g} ns is too short for {f_low / 1e6:.4g} MHz: "
            f"it holds {record.duration * f_low:.3g} periods, at least {MIN_CYCLES} are needed")


def _is_peak(amplitudes, index):
    left = amplitudes[index - 1] if index > 0 else -np.inf
    right = amplitudes[index + 1] if index + 1 < len(amplitudes) else -np.inf
    return amplitudes[index] >= left and amplitudes[index] >= right


def _is_significant(amplitudes, index):
    low = max(0, index - NEIGHBOURHOOD_BINS)
    floor = np.median(amplitudes[low:index + NEIGHBOURHOOD_BINS + 1])
    return amplitudes[index] > SIGNIFICANCE * floor


def _interpolate(record, amplitudes, index):
    """Quadratic fit to the log magnitude around a peak bin, then the windowed DFT at that frequency."""
    bin_width = 1.0 / record.duration
    offset = 0.0
    if 0 < index < len(amplitudes) - 1:
        left, middle, right = np.log(np.maximum(amplitudes[index - 1:index + 2], 1e-300))
        curvature = left - 2 * middle + right
        if curvature < 0:
            offset = 0.5 * (left - right) / curvature
    frequency = (index + offset) * bin_width

    count = len(record.values)
    weights = window(count)
    centred = record.values - np.mean(record.values)
    phasor = np.exp(-2j * math.pi * frequency * record.step * np.arange(count))
    amplitude = 2 * abs(np.sum(centred * weights * phasor)) / np.sum(weights)
    return Tone(float(frequency), float(amplitude))


def tone_near(record, f_hz, tolerance):
    """The strongest tone within f_hz * (1 +- tolerance); tolerance is a fraction (0.01 for 1%)."""
    if f_hz <= 0 or tolerance <= 0:
        raise AnalysisError(f"frequency {f_hz:g} Hz and tolerance {tolerance:g} must be positive")
    f_low, f_high = f_hz * (1 - tolerance), f_hz * (1 + tolerance)
    _check_span(record, f_low, f_high)
    if f_hz * tolerance * record.duration < 1:
        raise AnalysisError(
            f"record of {record.duration * 1e9:.4g} ns is too short to resolve "
            f"{tolerance:.3g} of {f_hz / 1e6:.4g} MHz: it needs {1e9 / (f_hz * tolerance):.4g} ns")

    frequencies, amplitudes = spectrum(record)
    band = np.flatnonzero((frequencies >= f_low) & (frequencies <= f_high))
    index = int(band[np.argmax(amplitudes[band])])
    if _is_peak(amplitudes, index) and _is_significant(amplitudes, index):
        tone = _interpolate(record, amplitudes, index)
        if f_low <= tone.frequency <= f_high:
            return tone
    raise AnalysisError(f"no tone within {tolerance:.3g} of {f_hz / 1e6:.6g} MHz")


def find_tones(record, count, f_min, f_max):
    """The `count` strongest tones between f_min and f_max, sorted by frequency."""
    if count < 1 or not 0 <= f_min < f_max:
        raise AnalysisError(f"asked for {count} tone(s) between {f_min:g} and {f_max:g} Hz")
    _check_span(record, f_min, f_max)

    frequencies, amplitudes = spectrum(record)
    band = np.flatnonzero((frequencies >= f_min) & (frequencies <= f_max))
    candidates = [int(index) for index in band
                  if _is_peak(amplitudes, index) and _is_significant(amplitudes, index)]
    candidates.sort(key=lambda index: amplitudes[index], reverse=True)

    # Drop the skirts of a stronger tone, so a peak is at least one main lobe from the next
    chosen = []
    for index in candidates:
        if all(abs(index - other) > MAIN_LOBE_BINS for other in chosen):
            chosen.append(index)
        if len(chosen) == count:
            break
    if len(chosen) < count:
        raise AnalysisError(
            f"found {len(chosen)} tone(s) between {f_min / 1e6:.4g} and {f_max / 1e6:.4g} MHz, "
            f"{count} asked for")

    tones = [_interpolate(record, amplitudes, index) for index in chosen]
    return sorted(tones, key=lambda tone: tone.frequency)


def assign(tones, slots):
    """One tone for each row, taken from that row's slot (low, high) in Hz.

    Rows are matched by slot and never by order, because two rows' ranges may lie in either
    order on the frequency axis.
    """
    rows = [None] * len(slots)
    for tone in tones:
        holders = [row for row, (low, high) in enumerate(slots) if low <= tone.frequency <= high]
        if not holders:
            raise AnalysisError(f"tone at {tone.frequency / 1e6:.6g} MHz lies in no slot")
        if len(holders) > 1:
            raise AnalysisError(f"tone at {tone.frequency / 1e6:.6g} MHz lies in slots {holders}")
        row = holders[0]
        if rows[row] is not None:
            raise AnalysisError(
                f"slot {row} holds two tones ({rows[row].frequency / 1e6:.6g} and "
                f"{tone.frequency / 1e6:.6g} MHz)")
        rows[row] = tone

    empty = [row for row, tone in enumerate(rows) if tone is None]
    if empty:
        raise AnalysisError(f"slot(s) {empty} hold no tone")
    return rows
