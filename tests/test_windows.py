import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wicapring.windows import (WindowError, read_waveform, rising_edges, slowest_beat, window_frequencies,  # noqa: E402
                               worst_shift)


def square(frequency, duration, step=20e-12, duty=0.3, phase=0.0):
    """A ring-like output with linear edges 2% of a period long, high for about `duty` of each period."""
    times = np.arange(0, duration, step)
    position = (frequency * times + phase) % 1.0
    return times, 1.2 * np.clip(np.minimum(position, duty - position) / 0.02, 0, 1)


def test_edges_of_a_known_square_wave():
    times, values = square(90e6, 0.3e-6)
    edges = rising_edges(times, values, 0.6)
    periods = np.diff(edges)
    assert periods == pytest.approx(1 / 90e6, rel=1e-6)
    # rising edges, not falling: half way up the ramp at the start of each period
    assert ((edges[0] * 90e6) % 1.0) == pytest.approx(0.01, abs=1e-6)


def test_edges_start_after_the_settle():
    times, values = square(100e6, 0.2e-6)
    edges = rising_edges(times, values, 0.6, start=0.1e-6)
    assert edges[0] >= 0.1e-6 and len(edges) == pytest.approx(10, abs=1)


def test_window_frequencies_of_a_steady_ring():
    edges = np.arange(161) / 90e6
    windows = window_frequencies(edges, 100)
    assert len(windows) == 61
    assert windows == pytest.approx(90e6, rel=1e-12)


def test_window_frequencies_follow_a_slow_beat():
    # a 1% sinusoidal pull of the period with a 60-cycle beat
    cycles = np.arange(400)
    periods = (1 / 90e6) * (1 + 0.01 * np.sin(2 * np.pi * cycles / 60))
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    thirty = window_frequencies(edges, 30)
    hundred = window_frequencies(edges, 100)
    # a window shorter than the beat swings far more than one that spans more than a beat
    assert np.ptp(thirty) > 3 * np.ptp(hundred)
    assert np.mean(hundred) == pytest.approx(90e6, rel=1e-4)


def test_too_few_edges_fail():
    with pytest.raises(WindowError):
        window_frequencies(np.arange(50) / 90e6, 100)


@pytest.mark.parametrize("first, second", [(90e6, 94e6), (94e6, 90e6)])
def test_slowest_beat_in_both_orders(first, second):
    beat, order = slowest_beat(first, second)
    # 22 x 94 = 2068 against 23 x 90 = 2070
    assert order == 22
    assert beat == pytest.approx(2e6, rel=1e-9)


def test_slowest_beat_refuses_a_stopped_ring():
    with pytest.raises(WindowError):
        slowest_beat(0.0, 90e6)


@pytest.mark.parametrize("case, reference, expected", [
    ([90.3, 90.1], [90.0, 89.9], 0.4),
    ([89.6, 89.9], [90.0, 90.2], 0.6),
])
def test_worst_shift_takes_the_farthest_pair_in_both_orders(case, reference, expected):
    assert worst_shift(case, reference) == pytest.approx(expected, abs=1e-12)
    assert worst_shift(reference, case) == pytest.approx(expected, abs=1e-12)


def test_waveform_file_missing_or_garbled(tmp_path):
    with pytest.raises(WindowError):
        read_waveform(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-10 x\n")
    with pytest.raises(WindowError):
        read_waveform(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 0.1\n2e-10 0.2\n1e-10 0.3\n")
    with pytest.raises(WindowError):
        read_waveform(backwards)


def test_waveform_round_trip(tmp_path):
    path = tmp_path / "victim.txt"
    times, values = square(90e6, 0.1e-6)
    np.savetxt(path, np.column_stack((times, values)))
    read_times, read_values = read_waveform(path)
    assert read_times == pytest.approx(times) and read_values == pytest.approx(values)
