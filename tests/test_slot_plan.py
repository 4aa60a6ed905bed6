import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import slot_plan  # noqa: E402
from wicapring.slots import PATTERN_FF, RECORD_US, ROW_CODES, SEPARATION_BINS  # noqa: E402

CODES = (16, 32, 64, 127)
RESOLUTION = SEPARATION_BINS / (RECORD_US * 1e-6)


def ideal(code, capacitance):
    """f = k code^0.78 / (C0 + C), a ring whose period is linear in C_sen."""
    return 2.4e6 * code ** 0.78 * 130 / (105 + capacitance)


def write_ranges(path, corners=slot_plan.CORNERS):
    lines = []
    for corner in corners:
        lines.append(f"# signoff sim runs/extra.toml slot_ranges --corner {corner}, pixel extracted")
        lines += [f"f_code{code}_c{c}_mhz = {ideal(code, c) / 1e6:.6f}" for code in CODES for c in (0, 25, 50)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def rows(tmp_path):
    measured = slot_plan.read_ranges(write_ranges(tmp_path / "ranges.txt"))
    return {corner: slot_plan.Row(measured[corner]) for corner in slot_plan.CORNERS}


def test_missing_corner_fails(tmp_path):
    with pytest.raises(slot_plan.PlanError, match="ff_hot"):
        slot_plan.read_ranges(write_ranges(tmp_path / "ranges.txt", corners=("tt", "ss_cold")))


def test_row_reads_the_measured_points(rows):
    for code in CODES:
        for capacitance in (0, 25, 50):
            assert rows["tt"].frequency(code, capacitance) == pytest.approx(ideal(code, capacitance), rel=1e-7)


@pytest.mark.parametrize("code, capacitance", [(20, 10), (45, 37), (100, 5)])
def test_row_interpolates_between_codes(rows, code, capacitance):
    assert rows["tt"].frequency(code, capacitance) == pytest.approx(ideal(code, capacitance), rel=1e-6)


def test_code_outside_the_grid_fails(rows):
    with pytest.raises(slot_plan.PlanError, match="outside"):
        rows["tt"].frequency(128, 25)


def test_half_step_is_half_a_code(rows):
    step = rows["tt"].half_step(40, 25)
    assert step == pytest.approx(ideal(40, 25) - ideal(39.5, 25), rel=1e-3)


def test_column_neighbours_are_not_frequency_neighbours():
    slots = slot_plan.neighbour_order(8)
    assert sorted(slots) == list(range(8))
    assert all(abs(slots[row] - slots[row + 1]) >= 2 for row in range(7))


def test_second_harmonic_on_a_tone_has_no_clearance(rows):
    # f goes as code^0.78, so code 32's second harmonic lands on code 78's tone
    clearance, what = min(slot_plan.clearances(rows["tt"], [32, 78], RESOLUTION))
    assert clearance < 0
    assert "harmonic 2" in what


def test_tones_an_octave_apart_clear(rows):
    assert slot_plan.worst(rows, [40, 62], RESOLUTION) > 0


def test_committed_plan_clears_the_rule_at_every_corner():
    measured = slot_plan.read_ranges()
    rows_by_corner = {corner: slot_plan.Row(measured[corner]) for corner in slot_plan.CORNERS}
    assert min(ROW_CODES) >= slot_plan.LOWEST_CODE
    assert slot_plan.worst(rows_by_corner, ROW_CODES, RESOLUTION) > 0
    assert slot_plan.worst(rows_by_corner, ROW_CODES, RESOLUTION, list(PATTERN_FF)) > 0
    order = sorted(range(len(ROW_CODES)), key=lambda row: ROW_CODES[row])
    slots = [order.index(row) for row in range(len(ROW_CODES))]
    assert all(abs(slots[row] - slots[row + 1]) >= 2 for row in range(len(ROW_CODES) - 1))
