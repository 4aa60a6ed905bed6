import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crosstalk", ROOT / "benches" / "crosstalk.py")
crosstalk = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crosstalk)


def test_neighbour_steps_both_ways_from_25ff():
    steps = {after - before for before, after in crosstalk.CASES.values()}
    assert steps >= {25, -25, 0}
    assert all(before == 25 for before, _ in crosstalk.CASES.values())
    assert {after - 25 for after in (crosstalk.CASES[case][1] for case in crosstalk.ROW_CASES)} == {25, -25}


def test_step_falls_between_reference_and_stepped_windows():
    body, names = crosstalk.deck([51, 63], [25, 0], crosstalk.CYCLES, crosstalk.WINDOW)
    assert names == ["victim0_mhz", "neighbour0_mhz", "victim1_mhz", "neighbour1_mhz"]
    assert "c='2.5e-14 - 2.4999e-14*min(max((time - " in body
    step = float(re.search(r"\(time - (\S+)\)/", body)[1]) + 1e-9
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", body)[1])
    starts = sorted({float(time) for time in re.findall(r"rise=1 td=(\S+)", body)})
    record = crosstalk.CYCLES / (crosstalk.VICTIM_MHZ * 1e6)
    assert starts[0] + record < step < starts[1]
    assert starts[1] + record < stop


def test_stepped_capacitance_ramps_each_step_once():
    from wicapring.bench import stepped

    expression = stepped([25, 50, 50, 0], 1e-6, 2e-6)
    assert expression.startswith("'2.5e-14 + 2.5e-14*min(max((time - 3e-06)/1e-09, 0), 1)")
    # the floor of 1 aF keeps the capacitor from reaching zero
    assert "- 4.9999e-14*min(max((time - 7e-06)/1e-09, 0), 1)'" in expression
    assert expression.count("min(") == 2
