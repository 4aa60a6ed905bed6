import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crosstalk", ROOT / "benches" / "crosstalk.py")
crosstalk = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crosstalk)


def test_neighbour_steps_both_ways_from_25ff():
    steps = {after - before for _, (before, after) in crosstalk.CASES}
    assert steps >= {25, -25, 0}
    assert all(before == 25 for _, (before, _) in crosstalk.CASES)


def test_step_falls_between_reference_and_stepped_windows():
    body, names = crosstalk.deck([51, 63], [25, 0], crosstalk.CYCLES, crosstalk.WINDOW)
    assert names == ["victim0_mhz", "neighbour0_mhz", "victim1_mhz", "neighbour1_mhz"]
    assert "c='2.5e-14 - 2.5e-14*(time > " in body
    step = float(re.search(r"time > (\S+) \?", body)[1])
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", body)[1])
    starts = sorted({float(time) for time in re.findall(r"rise=1 td=(\S+)", body)})
    record = crosstalk.CYCLES / (crosstalk.VICTIM_MHZ * 1e6)
    assert starts[0] + record < step < starts[1]
    assert starts[1] + record < stop
