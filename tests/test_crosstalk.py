import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crosstalk", ROOT / "benches" / "crosstalk.py")
crosstalk = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crosstalk)


def test_neighbour_steps_both_ways_from_25ff():
    assert crosstalk.CASES["reference"] == 25
    assert {crosstalk.CASES[case] - 25 for case in crosstalk.ROW_CASES} == {25, -25}


def test_window_follows_the_settle_and_fits_the_record():
    from wicapring.bench import ENABLE_AT, SETTLE

    body, names = crosstalk.deck([51, 63], 0, crosstalk.CYCLES, crosstalk.RECORD)
    assert names == ["victim_mhz", "neighbour_mhz"]
    assert re.search(r"(?m)^csen1 electrode1 surface1 c=1e-18$", body)
    assert re.search(rf"(?m)^venable enable_s 0 pwl\(0 0 {ENABLE_AT:.6g} ", body)
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", body)[1])
    starts = {float(time) for time in re.findall(r"rise=1 td=(\S+)", body)}
    assert starts == {SETTLE}
    assert SETTLE + crosstalk.CYCLES / (crosstalk.VICTIM_MHZ * 1e6) < stop


def test_alone_case_stops_the_neighbour():
    body, names = crosstalk.deck([51, 63], 25, crosstalk.CYCLES, crosstalk.RECORD, neighbour_on=False)
    assert names == ["victim_mhz"]
    assert re.search(r"(?m)^ren1_0 0 en1_0 1k$", body)
    assert re.search(r"(?m)^ren0_0 enable_s en0_0 1k$", body)


def test_extra_cycles_cover_a_fast_beat_and_cap_a_slow_one():
    # 2 x 130 against 3 x 90: a 10 MHz beat, at least 7.35 MHz with the coarse run's error
    assert crosstalk.extra_cycles(90.0, 130.0) == 13
    # the same beat counted in cycles of a 130 MHz victim
    assert crosstalk.extra_cycles(130.0, 90.0) == 18
    # near p = 16 the coarse run's error could make the beat arbitrarily slow
    assert crosstalk.extra_cycles(90.0, 95.5) == crosstalk.EXTRA_CYCLES
