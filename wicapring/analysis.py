"""Rows on the column output: each row's tone, and its C_sen through the pixel model."""

import functools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# 4-term Blackman-Harris: sidelobes near -92 dB, main lobe +-4 bins
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4

# Separation rule: each row's tone is fitted in one windowed least-squares fit with every other
# part of the record (every found row's harmonic series, and DC), which tells them apart well
# inside the main lobe. Sines 2 bins apart correlate by 0.20 under the window, so each is read
# nearly as if alone. Closer, the correlation climbs (0.41 at 1.5 bins, 0.68 at 1 bin), and with
# it the share of a neighbour's jitter and drift that leaks into the tone, because a fixed sine
# can't follow them. Parts closer than SEPARATION_BINS / T (1 MHz in 2 us) stop the analysis, and
# every row's band must clear its neighbours' bands, DC and the Nyquist frequency by as much.
SEPARATION_BINS = 2

# A peak counts as a tone only this far above the median of its neighbourhood.
SIGNIFICANCE = 10.0
NEIGHBOURHOOD_BINS = 40

# A tone is refined within SEARCH_BINS of its peak, on a grid of GRID_STEPS a bin and then by
# golden-section steps to below 1e-6 bin. Once every row is found, each tone is refined again, at
# most PASSES times, until none moves by SETTLED_BINS.
SEARCH_BINS = 2
GRID_STEPS = 8
REFINE_STEPS = 28
PASSES = 20
SETTLED_BINS = 1e-5

# relative error of a counted frequency, unless the caller gives its own
COUNTED_ERROR = 0.01

# fewest points of a model table
TABLE_POINTS = 3


class AnalysisError(ValueError):
    """A record or a request that the analysis cannot answer."""


@dataclass(frozen=True)
class Tone:
    frequency: float
    amplitude: float


@dataclass(frozen=True)
class Row:
    frequency: float
    amplitude: float
    capacitance: float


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

    @property
    def resolution(self):
        return SEPARATION_BINS / self.duration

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


@functools.lru_cache(maxsize=4)
def window(count):
    phase = 2 * math.pi * np.arange(count) / count
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    weights = a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)
    weights.flags.writeable = False
    return weights


def spectrum(record, values=None):
    """Frequencies and peak amplitudes, scaled so that a sine of amplitude A reads A at its bin."""
    values = record.values if values is None else values
    weights = window(len(values))
    magnitude = np.abs(np.fft.rfft((values - np.mean(values)) * weights))
    frequencies = np.fft.rfftfreq(len(values), record.step)
    return frequencies, 2 * magnitude / np.sum(weights)


def _mhz(frequency):
    return f"{frequency / 1e6:.6g} MHz"


# bands

def _bands(record, slots, counted, counted_error):
    """Each row's search band, checked against the separation rule."""
    if slots is None and counted is None:
        raise AnalysisError("give each row's slot or its counted frequency")
    rows = len(slots) if slots is not None else len(counted)
    if rows < 1:
        raise AnalysisError("no rows asked for")
    if slots is not None:
        for row, slot in enumerate(slots):
            if len(slot) != 2 or not 0 < slot[0] < slot[1]:
                raise AnalysisError(f"row {row}'s slot {slot} is not a range of positive frequencies")
    if counted is None:
        bands = [(float(low), float(high)) for low, high in slots]
    else:
        if len(counted) != rows:
            raise AnalysisError(f"{len(counted)} counted frequencies for {rows} rows")
        if not 0 < counted_error < 1:
            raise AnalysisError(f"counted error {counted_error:g} must lie between 0 and 1")
        if any(not frequency > 0 for frequency in counted):
            raise AnalysisError(f"counted frequencies {list(counted)} Hz are not all positive")
        bands = [(frequency * (1 - counted_error), frequency * (1 + counted_error)) for frequency in counted]
        for row, slot in enumerate([] if slots is None else slots):
            if not slot[0] <= counted[row] <= slot[1]:
                raise AnalysisError(
                    f"row {row} counted at {_mhz(counted[row])} lies outside its slot "
                    f"({_mhz(slot[0])} to {_mhz(slot[1])})")

    separation = record.resolution
    needed = f"the record of {record.duration * 1e9:.4g} ns separates parts {_mhz(separation)} apart"
    order = sorted(range(rows), key=lambda row: bands[row][0])
    lowest, highest = bands[order[0]][0], bands[order[-1]][1]
    if lowest < separation:
        raise AnalysisError(f"too short: {needed}, and row {order[0]}'s band starts at {_mhz(lowest)}")
    if highest + separation > record.sample_rate / 2:
        raise AnalysisError(
            f"row {order[-1]}'s band ends at {_mhz(highest)}, within {_mhz(separation)} of the record's "
            f"Nyquist frequency ({_mhz(record.sample_rate / 2)})")

    for below, above in zip(order, order[1:]):
        gap = bands[above][0] - bands[below][1]
        if gap >= separation:
            continue
        if gap > 0:
            raise AnalysisError(
                f"too short: rows {below} and {above} may lie {_mhz(gap)} apart and {needed}; "
                f"a record of {SEPARATION_BINS / gap * 1e9:.4g} ns or more is needed")
        if counted is None:
            raise AnalysisError(
                f"rows {below} and {above} overlap ({_mhz(bands[below][0])} to {_mhz(bands[below][1])} and "
                f"{_mhz(bands[above][0])} to {_mhz(bands[above][1])}), so their tones can cross: "
                f"give each row's counted frequency")
        raise AnalysisError(
            f"rows {below} and {above} counted at {_mhz(counted[below])} and {_mhz(counted[above])} "
            f"lie within {counted_error:g} of each other and cannot be told apart")
    return bands, order


# tones

def _peak(record, values, low, high):
    """The strongest significant peak within a bin of low to high: its frequency and amplitude."""
    frequencies, amplitudes = spectrum(record, values)
    width = 1 / record.duration
    band = np.flatnonzero((frequencies >= low - width) & (frequencies <= high + width))
    best = None
    for index in band:
        if not 0 < index < len(amplitudes) - 1:
            continue
        if amplitudes[index] < amplitudes[index - 1] or amplitudes[index] < amplitudes[index + 1]:
            continue
        floor = np.median(amplitudes[max(0, index - NEIGHBOURHOOD_BINS):index + NEIGHBOURHOOD_BINS + 1])
        if amplitudes[index] > SIGNIFICANCE * floor and (best is None or amplitudes[index] > amplitudes[best]):
            best = index
    if best is None:
        return None

    # quadratic fit to the log magnitude around the peak bin
    left, middle, right = np.log(np.maximum(amplitudes[best - 1:best + 2], 1e-300))
    curvature = left - 2 * middle + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return (best + offset) * width, float(amplitudes[best])


class _JointFit:
    """Windowed least squares of a record by a constant and every found row's harmonic series."""

    def __init__(self, record, top):
        self.values = np.asarray(record.values, dtype=float)
        self.weights = window(len(self.values))
        self.times = record.step * np.arange(len(self.values))
        self.width = 1 / record.duration
        self.top = top

    def series(self, fundamental):
        """A row's fundamental and its harmonics up to the top of the fit."""
        return fundamental * np.arange(1, max(1, int(self.top // fundamental)) + 1)

    def parts(self, fundamentals):
        """(row, harmonic number, frequency) of every sine in the fit."""
        return [(row, number, float(frequency)) for row, fundamental in fundamentals.items()
                for number, frequency in enumerate(self.series(fundamental), start=1)]

    def fixed(self, frequencies):
        phase = 2 * math.pi * np.outer(frequencies, self.times)
        return np.concatenate([np.ones((1, len(self.times))), np.cos(phase), np.sin(phase)])

    def solve(self, fixed, frequencies=()):
        """The fitted waveform, the amplitude of each sine after the fixed columns and the weighted misfit."""
        phase = 2 * math.pi * np.outer(frequencies, self.times)
        design = np.concatenate([fixed, np.cos(phase), np.sin(phase)])
        weighted = design * self.weights
        coefficients = np.linalg.lstsq(weighted @ design.T, weighted @ self.values, rcond=None)[0]
        fitted = coefficients @ design
        misfit = float(np.sum(self.weights * (self.values - fitted) ** 2))
        free = coefficients[len(fixed):]
        return fitted, np.hypot(free[:len(frequencies)], free[len(frequencies):]), misfit

    def waveform(self, fundamentals):
        return self.solve(self.fixed([frequency for _, _, frequency in self.parts(fundamentals)]))[0]

    def amplitudes(self, fundamentals):
        """Each row's fundamental amplitude, all series fitted together."""
        parts = self.parts(fundamentals)
        _, amplitudes, _ = self.solve(self.fixed([]), [frequency for _, _, frequency in parts])
        return {row: float(amplitude) for (row, number, _), amplitude in zip(parts, amplitudes) if number == 1}

    def refine(self, fundamentals, row, estimate, low, high, search=True):
        """The frequency of row's fundamental, from low to high, at which the joint fit is best.

        Every other sine is held: the other rows' series and the row's own harmonics at multiples
        of the estimate.
        """
        held = [frequency for other, _, frequency in self.parts(fundamentals) if other != row]
        fixed = self.fixed(held + list(self.series(estimate)[1:]))
        weighted = fixed * self.weights
        gram = np.zeros((len(fixed) + 2, len(fixed) + 2))
        gram[:len(fixed), :len(fixed)] = weighted @ fixed.T
        projection = np.concatenate([weighted @ self.values, [0.0, 0.0]])

        # the held block of the normal equations is the same for every trial frequency
        def misfit(frequency):
            phase = 2 * math.pi * frequency * self.times
            free = np.stack([np.cos(phase), np.sin(phase)])
            cross = weighted @ free.T
            gram[:len(fixed), len(fixed):] = cross
            gram[len(fixed):, :len(fixed)] = cross.T
            gram[len(fixed):, len(fixed):] = (free * self.weights) @ free.T
            projection[len(fixed):] = (free * self.weights) @ self.values
            coefficients = np.linalg.lstsq(gram, projection, rcond=None)[0]
            fitted = coefficients[:len(fixed)] @ fixed + coefficients[len(fixed):] @ free
            return float(np.sum(self.weights * (self.values - fitted) ** 2))

        # from a peak, a coarse grid first, because a part held near the tone leaves the misfit
        # with two valleys
        step = self.width / GRID_STEPS
        best = estimate
        if search:
            grid = np.arange(max(low - self.width, estimate - SEARCH_BINS * self.width),
                             min(high + self.width, estimate + SEARCH_BINS * self.width) + step / 2, step)
            if len(grid) > 0:
                best = grid[int(np.argmin([misfit(frequency) for frequency in grid]))]

        golden = (math.sqrt(5) - 1) / 2
        lower, upper = best - step, best + step
        left, right = upper - golden * (upper - lower), lower + golden * (upper - lower)
        left_misfit, right_misfit = misfit(left), misfit(right)
        for _ in range(REFINE_STEPS):
            if left_misfit < right_misfit:
                upper, right, right_misfit = right, left, left_misfit
                left = upper - golden * (upper - lower)
                left_misfit = misfit(left)
            else:
                lower, left, left_misfit = left, right, right_misfit
                right = lower + golden * (upper - lower)
                right_misfit = misfit(right)
        return 0.5 * (lower + upper)


def _check_harmonics(fit, fundamentals, row, frequency, separation):
    for other, number, part in fit.parts(fundamentals):
        if other != row and number > 1 and abs(part - frequency) < separation:
            raise AnalysisError(
                f"harmonic {number} of row {other} ({_mhz(part)}) lies within {_mhz(separation)} "
                f"of row {row}'s tone at {_mhz(frequency)}, so the two cannot be told apart in this record")


def find_rows(record, slots=None, counted=None, counted_error=COUNTED_ERROR):
    """Each row's tone, in row order.

    slots: each row's (low, high) frequency range in Hz, as over 0 to 50 fF at its codes.
    counted: each row's frequency in Hz from the self-test counter, which tells rows apart where
    their slots overlap; each row's tone is then looked for within counted_error of it.

    A row is looked for once every row whose harmonics can reach its band has been found, and of
    such rows the one with the strongest peak goes first, so that a strong tone is off the record
    before its weaker neighbour is looked for. A row's tone is the strongest peak in its band
    after the rows found so far have been fitted and taken off the record, refined in one windowed
    least-squares fit with every found row's harmonic series (exact multiples of its fundamental,
    up to a main lobe above the highest band). Each tone is then refined again with all rows in
    the fit.
    """
    bands, order = _bands(record, slots, counted, counted_error)
    separation = record.resolution
    fit = _JointFit(record, max(high for low, high in bands) + LOBE_BINS / record.duration)
    fundamentals = {}
    pending = list(order)

    while pending:
        residual = fit.values - fit.waveform(fundamentals)
        lowest = bands[pending[0]][0]
        ready = [row for row in pending
                 if row == pending[0] or bands[row][1] + LOBE_BINS * fit.width < 2 * lowest]
        peaks = {row: _peak(record, residual, *bands[row]) for row in ready}
        found = [row for row in ready if peaks[row] is not None]
        if not found:
            row = pending[0]
            low, high = bands[row]
            for other, number, part in fit.parts(fundamentals):
                if number > 1 and low - separation < part < high + separation:
                    raise AnalysisError(
                        f"harmonic {number} of row {other} ({_mhz(part)}) lies in row {row}'s band, "
                        f"{_mhz(low)} to {_mhz(high)}, and no tone of row {row} stands apart from it")
            raise AnalysisError(f"no tone in row {row}'s band, {_mhz(low)} to {_mhz(high)}")

        row = max(found, key=lambda candidate: peaks[candidate][1])
        frequency = fit.refine(fundamentals, row, peaks[row][0], *bands[row])
        _check_harmonics(fit, fundamentals, row, frequency, separation)
        fundamentals[row] = frequency
        pending.remove(row)

    # every tone again, now with the rows found after it in the fit, until none moves
    for _ in range(PASSES):
        moved = 0.0
        for row in order:
            frequency = fit.refine(fundamentals, row, fundamentals[row], *bands[row], search=False)
            moved = max(moved, abs(frequency - fundamentals[row]))
            fundamentals[row] = frequency
        if moved < SETTLED_BINS * fit.width:
            break
    for row in order:
        _check_harmonics(fit, fundamentals, row, fundamentals[row], separation)
        low, high = bands[row]
        if not low <= fundamentals[row] <= high:
            raise AnalysisError(f"no tone in row {row}'s band, {_mhz(low)} to {_mhz(high)}")

    amplitudes = fit.amplitudes(fundamentals)
    return [Tone(float(fundamentals[row]), amplitudes[row]) for row in range(len(bands))]


# inversion through the pixel model

def _check_table(table):
    try:
        points = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise AnalysisError("model table is not a list of (C_sen in fF, frequency in Hz) points") from None
    if points.ndim != 2 or points.shape[1] != 2:
        raise AnalysisError("model table is not a list of (C_sen in fF, frequency in Hz) points")
    if len(points) < TABLE_POINTS:
        raise AnalysisError(f"model table holds {len(points)} point(s), at least {TABLE_POINTS} are needed")
    if not np.all(np.isfinite(points)):
        raise AnalysisError("model table holds a value that is not a finite number")
    capacitances, frequencies = points.T
    if np.any(frequencies <= 0):
        raise AnalysisError("model table holds a frequency that is not positive")
    if np.any(np.diff(capacitances) <= 0):
        raise AnalysisError("model table's C_sen does not rise strictly from point to point")
    if np.any(np.diff(frequencies) >= 0):
        where = int(np.argmax(np.diff(frequencies) >= 0))
        raise AnalysisError(
            f"model table is not monotonic: f does not fall from {capacitances[where]:g} to "
            f"{capacitances[where + 1]:g} fF")
    return capacitances, frequencies


def capacitance(frequency, table):
    """C_sen in fF for a row's frequency in Hz, through its model table of (C_sen in fF, f in Hz).

    C_sen is a monotone cubic (Fritsch-Carlson) in the period 1/f through the table's points.
    A ring whose f = k / (C0 + C) has a period linear in C, which this interpolation follows
    exactly, and a bend such as the electrode's series-resistance term is followed without
    overshoot.
    """
    capacitances, frequencies = _check_table(table)
    if not frequencies[-1] <= frequency <= frequencies[0]:
        raise AnalysisError(
            f"{_mhz(frequency)} lies outside the model table ({_mhz(frequencies[-1])} at "
            f"{capacitances[-1]:g} fF to {_mhz(frequencies[0])} at {capacitances[0]:g} fF)")

    # every secant is positive, so the weighted harmonic mean keeps each span monotonic
    periods = 1 / frequencies
    widths = np.diff(periods)
    secants = np.diff(capacitances) / widths
    slopes = np.empty_like(periods)
    before, after = widths[:-1], widths[1:]
    slopes[1:-1] = 3 * (before + after) / ((2 * after + before) / secants[:-1] + (after + 2 * before) / secants[1:])
    slopes[0] = max(0.0, ((2 * widths[0] + widths[1]) * secants[0] - widths[0] * secants[1]) / (widths[0] + widths[1]))
    slopes[-1] = max(0.0, ((2 * widths[-1] + widths[-2]) * secants[-1] - widths[-1] * secants[-2])
                     / (widths[-1] + widths[-2]))

    period = 1 / frequency
    span = min(int(np.searchsorted(periods, period, side="right")) - 1, len(periods) - 2)
    width = widths[span]
    position = (period - periods[span]) / width
    h00 = (1 + 2 * position) * (1 - position) ** 2
    h10 = position * (1 - position) ** 2
    h01 = position ** 2 * (3 - 2 * position)
    h11 = position ** 2 * (position - 1)
    return float(h00 * capacitances[span] + h10 * width * slopes[span]
                 + h01 * capacitances[span + 1] + h11 * width * slopes[span + 1])


def measure(record, tables, counted=None, counted_error=COUNTED_ERROR):
    """Each row's tone and C_sen. A row's slot is its model table's frequency range."""
    slots = []
    for row, table in enumerate(tables):
        try:
            _, frequencies = _check_table(table)
        except AnalysisError as error:
            raise AnalysisError(f"row {row}: {error}") from None
        slots.append((float(frequencies[-1]), float(frequencies[0])))

    rows = []
    for row, (tone, table) in enumerate(zip(find_rows(record, slots, counted, counted_error), tables)):
        try:
            rows.append(Row(tone.frequency, tone.amplitude, capacitance(tone.frequency, table)))
        except AnalysisError as error:
            raise AnalysisError(f"row {row}: {error}") from None
    return rows


def change(baseline, sample):
    """Each row's change of C_sen in fF from a baseline measurement to a later one."""
    if len(baseline) != len(sample):
        raise AnalysisError(f"baseline holds {len(baseline)} rows and the sample {len(sample)}")
    return [after.capacitance - before.capacitance for before, after in zip(baseline, sample)]
