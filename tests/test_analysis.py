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
from wicapring.analysis import (  # noqa: E402
    SEPARATION_BINS, AnalysisError, Record, Row, capacitance, change, find_rows, measure, read_record)

# Tight enough that a factor of 2 in amplitude or a swapped pair of tones fails
FREQUENCY_ERROR = 1e-3
AMPLITUDE_ERROR = 0.02

# A tone refined on a clean record lands within this many Hz
TONE_HZ = 1e3

# a 4 mV tone in 1 mV rms of white noise
NOISY_TONE_HZ = 10e3
NOISY_AMPLITUDE_ERROR = 0.05

F_LOW, F_HIGH = 72.43e6, 93.81e6
SLOT_LOW, SLOT_HIGH = (60e6, 80e6), (85e6, 110e6)


def times_of(duration=2e-6, step=50e-12):
    return step * np.arange(int(round(duration / step)) + 1)


def record_of(a_low, a_high, step=50e-12, duration=2e-6):
    times = times_of(duration, step)
    return Record.from_samples(times, make_cases.two_tones(times, F_LOW, a_low, F_HIGH, a_high))


def column_of(rows, duration=2e-6):
    """A record of rows given as (frequency, amplitude, phase), each with its harmonic series."""
    times = times_of(duration, make_cases.STEP)
    return Record.from_samples(times, make_cases.column(times, rows))


def assert_tone(tone, frequency, amplitude):
    assert tone.frequency == pytest.approx(frequency, rel=FREQUENCY_ERROR)
    assert tone.amplitude == pytest.approx(amplitude, rel=AMPLITUDE_ERROR)


# known tones

def test_counted_rows_read_frequency_and_amplitude():
    row0, row1 = find_rows(record_of(25e-3, 12e-3), counted=[72.0e6, 94.5e6])
    assert_tone(row0, F_LOW, 25e-3)
    assert_tone(row1, F_HIGH, 12e-3)


def test_tone_between_bins():
    times = times_of()
    record = Record.from_samples(times, 0.5 + 4e-3 * np.cos(2 * np.pi * 80.25e6 * times))
    (tone,) = find_rows(record, slots=[(70e6, 90e6)])
    assert abs(tone.frequency - 80.25e6) < TONE_HZ
    assert tone.amplitude == pytest.approx(4e-3, rel=1e-3)


@pytest.mark.parametrize("slots", [(SLOT_LOW, SLOT_HIGH), (SLOT_HIGH, SLOT_LOW)])
def test_rows_in_both_orders(slots):
    low_row = slots.index(SLOT_LOW)
    tones = find_rows(record_of(25e-3, 12e-3), slots=list(slots))
    assert_tone(tones[low_row], F_LOW, 25e-3)
    assert_tone(tones[1 - low_row], F_HIGH, 12e-3)


@pytest.mark.parametrize("a_low, a_high", [(25e-3, 6e-3), (6e-3, 25e-3)])
def test_unequal_amplitudes_both_orders(a_low, a_high):
    low, high = find_rows(record_of(a_low, a_high), slots=[SLOT_LOW, SLOT_HIGH])
    assert_tone(low, F_LOW, a_low)
    assert_tone(high, F_HIGH, a_high)


@pytest.mark.parametrize("a_low, a_high", [(20e-3, 5e-3), (5e-3, 20e-3)])
def test_ring_series_unequal_both_orders(a_low, a_high):
    record = column_of([(68.2e6, a_low, 0.3), (123.9e6, a_high, 1.9)])
    low, high = find_rows(record, slots=[(55e6, 76e6), (109e6, 151e6)])
    assert abs(low.frequency - 68.2e6) < TONE_HZ
    assert abs(high.frequency - 123.9e6) < TONE_HZ
    assert low.amplitude == pytest.approx(a_low, rel=AMPLITUDE_ERROR)
    assert high.amplitude == pytest.approx(a_high, rel=AMPLITUDE_ERROR)


def test_uneven_time_steps_are_resampled():
    generator = np.random.default_rng(7)
    times = np.sort(np.concatenate(([0.0, 2e-6], generator.uniform(0, 2e-6, 30000))))
    record = Record.from_samples(times, make_cases.two_tones(times, F_LOW, 20e-3, F_HIGH, 8e-3))
    row0, row1 = find_rows(record, counted=[F_LOW, F_HIGH])
    assert_tone(row0, F_LOW, 20e-3)
    assert_tone(row1, F_HIGH, 8e-3)


# resolution rule

def test_two_microseconds_resolve_one_percent_of_48_mhz():
    # finding R26: a rule from the tolerance alone refused 1% of 48.08 MHz in 2 us
    times = times_of()
    record = Record.from_samples(times, make_cases.two_tones(times, 48.08e6, 15e-3, 75.68e6, 20e-3))
    row0, row1 = find_rows(record, counted=[48.08e6, 75.68e6], counted_error=0.01)
    assert abs(row0.frequency - 48.08e6) < TONE_HZ
    assert abs(row1.frequency - 75.68e6) < TONE_HZ


def test_second_harmonic_of_48_mhz_needs_a_longer_record():
    # 2 x 48.08 MHz lies 0.76 MHz from 95.4 MHz, inside the 1 MHz of a 2 us record
    rows = [(48.08e6, 15e-3, 0.4), (95.4e6, 20e-3, 2.2)]
    with pytest.raises(AnalysisError, match="harmonic 2 of row 0"):
        find_rows(column_of(rows), counted=[48.08e6, 95.4e6])
    row0, row1 = find_rows(column_of(rows, duration=3e-6), counted=[48.08e6, 95.4e6])
    assert abs(row0.frequency - 48.08e6) < TONE_HZ
    assert abs(row1.frequency - 95.4e6) < TONE_HZ
    assert row1.amplitude == pytest.approx(20e-3, rel=AMPLITUDE_ERROR)


def test_slots_closer_than_the_resolution_ask_for_a_longer_record():
    slots = [(60e6, 70e6), (70.75e6, 80e6)]
    with pytest.raises(AnalysisError, match="too short.* 2667 ns or more"):
        find_rows(column_of([(65e6, 10e-3, 0.0), (75e6, 10e-3, 0.0)]), slots=slots)
    row0, row1 = find_rows(column_of([(65e6, 10e-3, 0.0), (75e6, 10e-3, 0.0)], duration=3e-6), slots=slots)
    assert abs(row0.frequency - 65e6) < TONE_HZ
    assert abs(row1.frequency - 75e6) < TONE_HZ


def test_truncated_record_fails():
    record = read_record(CASES / "truncated_out.txt")
    with pytest.raises(AnalysisError, match="too short"):
        find_rows(record, counted=[F_LOW, F_HIGH])


def test_band_above_nyquist_fails():
    with pytest.raises(AnalysisError, match="Nyquist"):
        find_rows(record_of(25e-3, 12e-3, step=1e-9), slots=[SLOT_LOW, (400e6, 499.5e6)])


# harmonics of a lower row

# finding R27: row 0 at 75.75 MHz puts its second harmonic at 151.5 MHz, 4.2 MHz above row 1
R27_ROW0 = 75.75e6
R27_SLOTS = [(70e6, 80e6), (120e6, 160e6)]


@pytest.mark.parametrize("row1", [147.3e6, 155.7e6])
def test_second_harmonic_near_the_higher_row(row1):
    record = column_of([(R27_ROW0, 15.8e-3, 0.4), (row1, 6e-3, 2.2)])
    row0_tone, row1_tone = find_rows(record, slots=R27_SLOTS)
    assert abs(row0_tone.frequency - R27_ROW0) < TONE_HZ
    assert abs(row1_tone.frequency - row1) < TONE_HZ
    assert row0_tone.amplitude == pytest.approx(15.8e-3, rel=AMPLITUDE_ERROR)
    assert row1_tone.amplitude == pytest.approx(6e-3, rel=AMPLITUDE_ERROR)


def test_second_harmonic_just_outside_the_resolution():
    row1 = 2 * R27_ROW0 - 4.5 / 2e-6
    row0_tone, row1_tone = find_rows(column_of([(R27_ROW0, 15.8e-3, 0.4), (row1, 6e-3, 2.2)]), slots=R27_SLOTS)
    assert abs(row1_tone.frequency - row1) < TONE_HZ
    assert row1_tone.amplitude == pytest.approx(6e-3, rel=AMPLITUDE_ERROR)


@pytest.mark.parametrize("offset_bins", [0.0, 1.0, 1.5])
def test_second_harmonic_on_the_higher_row_fails(offset_bins):
    row1 = 2 * R27_ROW0 + offset_bins / 2e-6
    record = column_of([(R27_ROW0, 15.8e-3, 0.4), (row1, 6e-3, 2.2)])
    with pytest.raises(AnalysisError, match="harmonic 2 of row 0"):
        find_rows(record, slots=R27_SLOTS)


def test_third_harmonic_on_the_higher_row_fails():
    record = column_of([(R27_ROW0, 15.8e-3, 0.4), (3 * R27_ROW0 + 0.6e6, 6e-3, 2.2)])
    with pytest.raises(AnalysisError, match="harmonic 3 of row 0"):
        find_rows(record, slots=[(70e6, 80e6), (200e6, 240e6)])


# joint fit inside the main lobe

# Row 0's second harmonic is 12.2 mV. Row 1 is weaker than it (4 mV) or stronger (30 mV), and
# lies below or above it by a number of bins (1/T, 0.5 MHz in 2 us).
JOINT_AMPLITUDES = (4e-3, 30e-3)


def harmonic_and_tone(offset_bins, amplitude, duration=2e-6):
    row1 = 2 * R27_ROW0 + offset_bins / duration
    return row1, column_of([(R27_ROW0, 15.8e-3, 0.4), (row1, amplitude, 2.2)], duration)


@pytest.mark.parametrize("amplitude", JOINT_AMPLITUDES)
@pytest.mark.parametrize("offset_bins", [-4.0, -2.5, 2.5, 4.0])
def test_tone_fitted_jointly_with_a_harmonic_inside_the_lobe(offset_bins, amplitude):
    row1, record = harmonic_and_tone(offset_bins, amplitude)
    row0_tone, row1_tone = find_rows(record, slots=R27_SLOTS)
    assert abs(row0_tone.frequency - R27_ROW0) < TONE_HZ
    assert abs(row1_tone.frequency - row1) < TONE_HZ
    assert row0_tone.amplitude == pytest.approx(15.8e-3, rel=AMPLITUDE_ERROR)
    assert row1_tone.amplitude == pytest.approx(amplitude, rel=AMPLITUDE_ERROR)


@pytest.mark.parametrize("amplitude", JOINT_AMPLITUDES)
@pytest.mark.parametrize("offset_bins", [-1.5, 1.5])
def test_harmonic_inside_the_separation_stops(offset_bins, amplitude):
    _, record = harmonic_and_tone(offset_bins, amplitude)
    with pytest.raises(AnalysisError, match="harmonic 2 of row 0 .* lies within .* of row 1's tone"):
        find_rows(record, slots=R27_SLOTS)


@pytest.mark.parametrize("amplitude", JOINT_AMPLITUDES)
def test_separation_threshold(amplitude):
    assert Record.from_samples(times_of(), np.zeros(len(times_of()))).resolution == pytest.approx(1e6, rel=1e-3)
    row1, record = harmonic_and_tone(SEPARATION_BINS + 0.1, amplitude)
    _, row1_tone = find_rows(record, slots=R27_SLOTS)
    assert abs(row1_tone.frequency - row1) < TONE_HZ
    assert row1_tone.amplitude == pytest.approx(amplitude, rel=AMPLITUDE_ERROR)
    _, record = harmonic_and_tone(SEPARATION_BINS - 0.1, amplitude)
    with pytest.raises(AnalysisError, match="harmonic 2 of row 0"):
        find_rows(record, slots=R27_SLOTS)


@pytest.mark.parametrize("offset_bins", [-2.5, 2.5])
def test_weak_tone_beside_a_harmonic_in_noise(offset_bins):
    row1, record = harmonic_and_tone(offset_bins, 4e-3)
    noisy = record.values + 1e-3 * np.random.default_rng(5).standard_normal(len(record.values))
    _, row1_tone = find_rows(Record(record.start, record.step, noisy), slots=R27_SLOTS)
    assert abs(row1_tone.frequency - row1) < NOISY_TONE_HZ
    assert row1_tone.amplitude == pytest.approx(4e-3, rel=NOISY_AMPLITUDE_ERROR)


@pytest.mark.parametrize("rings", [(48.08e6, 94.2e6), (48.24e6, 94.87e6)])
def test_second_harmonic_of_48_mhz_read_in_two_microseconds(rings):
    # R26's rings, 1.96 MHz from row 0's harmonic, and finding R36's at ss_hot_low, 1.61 MHz
    record = column_of([(rings[0], 15e-3, 0.4), (rings[1], 10e-3, 2.2)])
    row0, row1 = find_rows(record, counted=list(rings))
    assert abs(row0.frequency - rings[0]) < TONE_HZ
    assert abs(row1.frequency - rings[1]) < TONE_HZ
    assert row0.amplitude == pytest.approx(15e-3, rel=AMPLITUDE_ERROR)
    assert row1.amplitude == pytest.approx(10e-3, rel=AMPLITUDE_ERROR)


@pytest.mark.parametrize("amplitudes", [(5e-3, 20e-3), (20e-3, 5e-3)])
def test_neighbouring_tones_fitted_jointly(amplitudes):
    # 2.5 bins apart, with bands 0.1% wide that clear each other by 1.1 MHz
    rings = (72e6, 72e6 + 2.5 / 2e-6)
    record = column_of([(rings[0], amplitudes[0], 0.5), (rings[1], amplitudes[1], 1.5)])
    row0, row1 = find_rows(record, counted=list(rings), counted_error=1e-3)
    assert abs(row0.frequency - rings[0]) < TONE_HZ
    assert abs(row1.frequency - rings[1]) < TONE_HZ
    assert row0.amplitude == pytest.approx(amplitudes[0], rel=AMPLITUDE_ERROR)
    assert row1.amplitude == pytest.approx(amplitudes[1], rel=AMPLITUDE_ERROR)


def test_counted_bands_closer_than_the_separation_ask_for_a_longer_record():
    rings = (72e6, 72e6 + 1.5 / 2e-6)
    record = column_of([(rings[0], 10e-3, 0.5), (rings[1], 10e-3, 1.5)])
    with pytest.raises(AnalysisError, match="too short.* 3304 ns or more"):
        find_rows(record, counted=list(rings), counted_error=1e-3)


# crossed rows

CROSSED_SLOTS = [(60e6, 80e6), (70e6, 95e6)]


@pytest.mark.parametrize("row0, row1", [(78e6, 72e6), (65e6, 90e6)])
def test_crossed_rows_fail_without_counts(row0, row1):
    with pytest.raises(AnalysisError, match="overlap.*can cross"):
        find_rows(column_of([(row0, 12e-3, 0.5), (row1, 18e-3, 1.5)]), slots=CROSSED_SLOTS)


@pytest.mark.parametrize("row0, row1", [(78e6, 72e6), (65e6, 90e6)])
def test_crossed_rows_told_apart_by_counts(row0, row1):
    record = column_of([(row0, 12e-3, 0.5), (row1, 18e-3, 1.5)])
    tone0, tone1 = find_rows(record, slots=CROSSED_SLOTS, counted=[row0 * 1.004, row1 * 0.996])
    assert abs(tone0.frequency - row0) < TONE_HZ
    assert abs(tone1.frequency - row1) < TONE_HZ
    assert tone0.amplitude == pytest.approx(12e-3, rel=AMPLITUDE_ERROR)
    assert tone1.amplitude == pytest.approx(18e-3, rel=AMPLITUDE_ERROR)


def test_counts_too_close_fail():
    record = column_of([(72e6, 12e-3, 0.5), (72.8e6, 18e-3, 1.5)])
    with pytest.raises(AnalysisError, match="cannot be told apart"):
        find_rows(record, counted=[72e6, 72.8e6])


def test_count_outside_its_slot_fails():
    with pytest.raises(AnalysisError, match="row 1 counted at 72 MHz lies outside its slot"):
        find_rows(record_of(25e-3, 12e-3), slots=[SLOT_LOW, SLOT_HIGH], counted=[F_LOW, 72e6])


def test_slots_or_counts_are_needed():
    with pytest.raises(AnalysisError, match="slot or its counted"):
        find_rows(record_of(25e-3, 12e-3))


# absent tones

def test_empty_slot_fails():
    with pytest.raises(AnalysisError, match="no tone in row 1's band"):
        find_rows(record_of(25e-3, 12e-3), slots=[SLOT_LOW, (115e6, 140e6)])


def test_two_tones_in_one_slot_leave_the_other_empty():
    times = times_of()
    values = make_cases.two_tones(times, 70e6, 10e-3, 75e6, 10e-3)
    with pytest.raises(AnalysisError, match="no tone in row 1's band"):
        find_rows(Record.from_samples(times, values), slots=[(40e6, 80e6), (85e6, 130e6)])


def test_absent_counted_tone_fails():
    with pytest.raises(AnalysisError, match="no tone"):
        find_rows(record_of(25e-3, 12e-3), counted=[F_LOW, 110e6])


# records that must fail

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


# inversion through the model table

@pytest.mark.parametrize("points", [3, 6])
def test_inversion_exact_for_k_over_c0_plus_c(points):
    table = make_cases.table(100e6, points=points)
    for known in (0.0, 3.7, 17.2, 33.3, 49.9, 50.0):
        assert capacitance(make_cases.frequency(known, 100e6), table) == pytest.approx(known, abs=1e-9)


def test_inversion_follows_series_resistance_bend():
    table = make_cases.table(100e6, bend=make_cases.BEND)
    for known in np.linspace(0, 50, 173):
        assert capacitance(make_cases.frequency(known, 100e6, make_cases.BEND), table) == pytest.approx(known, abs=0.005)


def test_inversion_order_of_rows_in_table():
    table = make_cases.table(100e6)
    assert capacitance(table[2][1], table) == pytest.approx(table[2][0], abs=1e-12)
    assert capacitance(100e6, table) == pytest.approx(0.0, abs=1e-12)
    assert capacitance(80e6, table) > capacitance(90e6, table)


@pytest.mark.parametrize("outside", [100.01e6, 72.6e6])
def test_frequency_outside_table_fails(outside):
    with pytest.raises(AnalysisError, match="outside the model table"):
        capacitance(outside, make_cases.table(100e6))


def test_table_not_monotonic_fails():
    table = make_cases.table(100e6)
    table[4], table[5] = (table[4][0], table[5][1]), (table[5][0], table[4][1])
    with pytest.raises(AnalysisError, match="not monotonic: f does not fall from 20 to 25 fF"):
        capacitance(90e6, table)


def test_table_rising_in_frequency_fails():
    table = [(capacitance_ff, 1e6 * (60 + capacitance_ff)) for capacitance_ff in (0, 25, 50)]
    with pytest.raises(AnalysisError, match="not monotonic"):
        capacitance(80e6, table)


def test_table_too_short_fails():
    with pytest.raises(AnalysisError, match="2 point"):
        capacitance(90e6, make_cases.table(100e6, points=2))


def test_table_not_finite_fails():
    table = make_cases.table(100e6)
    table[3] = (table[3][0], float("nan"))
    with pytest.raises(AnalysisError, match="not a finite number"):
        capacitance(90e6, table)


def test_table_frequency_not_positive_fails():
    table = make_cases.table(100e6)
    table[-1] = (table[-1][0], 0.0)
    with pytest.raises(AnalysisError, match="not positive"):
        capacitance(90e6, table)


def test_table_capacitance_falling_fails():
    table = make_cases.table(100e6)[::-1]
    with pytest.raises(AnalysisError, match="does not rise"):
        capacitance(90e6, table)


# capacitance of each row and its change

ROW0_F0, ROW1_F0 = 75e6, 150e6


def tables():
    return [make_cases.table(ROW0_F0, bend=make_cases.BEND), make_cases.table(ROW1_F0, bend=make_cases.BEND)]


def measured(c_row0, c_row1, phases=(0.4, 2.2)):
    rows = [(make_cases.frequency(c_row0, ROW0_F0, make_cases.BEND), 15e-3, phases[0]),
            (make_cases.frequency(c_row1, ROW1_F0, make_cases.BEND), 9e-3, phases[1])]
    return measure(column_of(rows), tables())


def test_measure_recovers_each_row():
    row0, row1 = measured(12.0, 30.0)
    assert row0.capacitance == pytest.approx(12.0, abs=0.05)
    assert row1.capacitance == pytest.approx(30.0, abs=0.05)
    assert row0.amplitude == pytest.approx(15e-3, rel=AMPLITUDE_ERROR)
    assert row1.amplitude == pytest.approx(9e-3, rel=AMPLITUDE_ERROR)


def test_change_of_capacitance_within_a_tenth_of_a_femtofarad():
    baseline = measured(12.0, 30.0)
    sample = measured(14.5, 29.0, phases=(1.7, 0.3))
    grown, shrunk = change(baseline, sample)
    assert grown == pytest.approx(2.5, abs=0.1)
    assert shrunk == pytest.approx(-1.0, abs=0.1)


def test_change_needs_the_same_rows():
    with pytest.raises(AnalysisError, match="baseline holds 2 rows"):
        change([Row(70e6, 1e-2, 10.0)] * 2, [Row(70e6, 1e-2, 10.0)])


def test_measure_names_the_row_outside_its_table():
    # row 1 runs 0.4% above its table's 0 fF end, inside the counter's 1%
    rows = [(make_cases.frequency(12.0, ROW0_F0), 15e-3, 0.4), (ROW1_F0 * 1.004, 9e-3, 2.2)]
    with pytest.raises(AnalysisError, match="row 1: 150.6 MHz lies outside the model table"):
        measure(column_of(rows), tables(), counted=[rows[0][0], ROW1_F0 * 0.9995])


def test_measure_refuses_overlapping_tables():
    rows = [(78e6, 12e-3, 0.5), (72e6, 18e-3, 1.5)]
    with pytest.raises(AnalysisError, match="can cross"):
        measure(column_of(rows), [make_cases.table(80e6), make_cases.table(95e6)])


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


def test_channel_post_prints_each_tone_frequency(tmp_path):
    result = run_post(make_cases.write_channel_run(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert abs(figures["f_tone0_mhz"] * 1e6 - make_cases.RING0_MHZ * 1e6) < TONE_HZ
    assert abs(figures["f_tone1_mhz"] * 1e6 - make_cases.RING1_MHZ * 1e6) < TONE_HZ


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
