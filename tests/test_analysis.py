import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
from wicapring.analysis import AnalysisError, Record, Tone, assign, find_tones, read_record, tone_near  # noqa: E402

# Tight enough that a factor of 2 in amplitude or a swapped pair of tones fails
FREQUENCY_ERROR = 1e-3
AMPLITUDE_ERROR = 0.02

F_LOW, F_HIGH = 72.43e6, 93.81e6


def record_of(a_low, a_high, step=50e-12, duration=2e-6):
    times = step * np.arange(int(round(duration / step)) + 1)
    return Record.from_samples(times, make_cases.two_tones(times, F_LOW, a_low, F_HIGH, a_high))


def assert_tone(tone, frequency, amplitude):
    assert tone.frequency == pytest.approx(frequency, rel=FREQUENCY_ERROR)
    assert tone.amplitude == pytest.approx(amplitude, rel=AMPLITUDE_ERROR)


# known tones

def test_tone_near_reads_frequency_and_amplitude():
    record = record_of(25e-3, 12e-3)
    assert_tone(tone_near(record, 72.0e6, 0.01), F_LOW, 25e-3)
    assert_tone(tone_near(record, 94.5e6, 0.01), F_HIGH, 12e-3)


def test_tone_between_bins():
    times = 50e-12 * np.arange(40001)
    record = Record.from_samples(times, 0.5 + 4e-3 * np.cos(2 * np.pi * 80.25e6 * times))
    assert_tone(tone_near(record, 80e6, 0.01), 80.25e6, 4e-3)


@pytest.mark.parametrize("a_low, a_high", [(25e-3, 6e-3), (6e-3, 25e-3)])
def test_find_tones_unequal_both_orders(a_low, a_high):
    low, high = find_tones(record_of(a_low, a_high), 2, 40e6, 150e6)
    assert_tone(low, F_LOW, a_low)
    assert_tone(high, F_HIGH, a_high)


def test_uneven_time_steps_are_resampled():
    generator = np.random.default_rng(7)
    times = np.sort(np.concatenate(([0.0, 2e-6], generator.uniform(0, 2e-6, 30000))))
    record = Record.from_samples(times, make_cases.two_tones(times, F_LOW, 20e-3, F_HIGH, 8e-3))
    assert_tone(tone_near(record, F_LOW, 0.01), F_LOW, 20e-3)
    assert_tone(tone_near(record, F_HIGH, 0.01), F_HIGH, 8e-3)


# assignment to rows

def test_assign_follows_slots_not_order():
    tones = [Tone(F_LOW, 25e-3), Tone(F_HIGH, 12e-3)]
    row0, row1 = assign(tones, [(85e6, 140e6), (40e6, 80e6)])
    assert row0.frequency == F_HIGH
    assert row1.frequency == F_LOW


def test_assign_fails_on_empty_slot():
    with pytest.raises(AnalysisError, match="no tone"):
        assign([Tone(F_LOW, 25e-3)], [(40e6, 80e6), (85e6, 140e6)])


def test_assign_fails_on_shared_slot():
    with pytest.raises(AnalysisError, match="two tones"):
        assign([Tone(70e6, 1e-3), Tone(75e6, 1e-3)], [(40e6, 80e6), (85e6, 140e6)])


# records that must fail

def test_truncated_record_fails():
    record = read_record(CASES / "truncated_out.txt")
    with pytest.raises(AnalysisError, match="too short"):
        tone_near(record, F_LOW, 0.01)


def test_missing_file_fails():
    with pytest.raises(AnalysisError, match="does not exist"):
        read_record(CASES / "no_such_record.txt")


def test_garbled_file_fails():
    with pytest.raises(AnalysisError, match="line 7"):
        read_record(CASES / "garbled_out.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(AnalysisError, match="empty"):
        read_record(tmp_path / "empty.txt")


def test_time_going_back_fails():
    with pytest.raises(AnalysisError, match="not strictly increasing"):
        Record.from_samples([0.0, 1e-9, 3e-9, 2e-9], [0.0, 0.1, 0.2, 0.3])


def test_absent_tone_fails():
    with pytest.raises(AnalysisError, match="no tone"):
        tone_near(record_of(25e-3, 12e-3), 110e6, 0.01)


# the channel's post script

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "channel_post.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def test_channel_post_known_answer(tmp_path):
    result = run_post(make_cases.write_channel_run(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["tone0_mv"] == pytest.approx(make_cases.TONE0_MV, rel=AMPLITUDE_ERROR)
    assert figures["tone1_mv"] == pytest.approx(make_cases.TONE1_MV, rel=AMPLITUDE_ERROR)
    assert figures["tone_min_mv"] == pytest.approx(make_cases.TONE1_MV, rel=AMPLITUDE_ERROR)


def test_channel_post_missing_figure(tmp_path):
    folder = make_cases.write_channel_run(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("f_ring1_mhz", "ring1_note"))
    result = run_post(folder)
    assert result.returncode != 0
    assert "f_ring1_mhz" in result.stderr


def test_channel_post_missing_record(tmp_path):
    folder = make_cases.write_channel_run(tmp_path)
    (folder / "channel_out.txt").unlink()
    result = run_post(folder)
    assert result.returncode != 0
    assert "does not exist" in result.stderr


def test_channel_post_no_tone(tmp_path):
    result = run_post(make_cases.write_channel_run(tmp_path, ring1_mhz=110.0))
    assert result.returncode != 0
    assert "no tone" in result.stderr
