import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


counter = load("counter")
CASES = [("power_up", "power_up", 2e8, 0.0), ("ratio_1", "count", 4.49e6, 0.0), ("dead_row", "stopped", 0.0, 0.0)]
PASSING = """case power_up: 0 unknown output bits
case ratio_1: count 56, expected 56.12, done 1, stopped 0, 1033 clk cycles
case dead_row: count 0, expected 0.00, done 1, stopped 1, 1128 clk cycles
bench: 3 cases, 0 failures, 0 unknown bits
"""


def test_figures_of_a_clean_run():
    assert counter.figures(PASSING, CASES) == {"failures": 0, "reset_unknowns": 0}


def test_failures_and_unknown_bits_are_counted():
    output = PASSING.replace("1033 clk cycles\n", "1033 clk cycles\ncase ratio_1: FAIL count outside the tolerance\n")
    output = output.replace("case dead_row: count 0,", "case dead_row: FAIL stopped not raised\ncase dead_row: count 0,")
    output = output.replace("0 failures, 0 unknown bits", "2 failures, 3 unknown bits")
    assert counter.figures(output, CASES) == {"failures": 2, "reset_unknowns": 3}


def test_a_silent_case_fails():
    output = PASSING.replace("case ratio_1: count 56, expected 56.12, done 1, stopped 0, 1033 clk cycles\n", "")
    with pytest.raises(counter.BenchError, match="ratio_1"):
        counter.figures(output, CASES)


def test_an_unfinished_or_garbled_run_fails():
    with pytest.raises(counter.BenchError, match="did not finish"):
        counter.figures(PASSING.replace("bench: 3 cases, 0 failures, 0 unknown bits\n", ""), CASES)
    with pytest.raises(counter.BenchError, match="did not finish"):
        counter.figures(PASSING.replace("0 unknown bits", "x unknown bits"), CASES)
    with pytest.raises(counter.BenchError, match="2 of 3"):
        counter.figures(PASSING.replace("bench: 3 cases", "bench: 2 cases"), CASES)


def test_failure_lines_must_match_the_count():
    with pytest.raises(counter.BenchError, match="0 failure lines against 1"):
        counter.figures(PASSING.replace("0 failures", "1 failures"), CASES)


def test_cases_cover_the_plan():
    cases = counter.ring_cases(4.49e6, 203.8e6)
    kinds = [kind for _, kind, _, _ in cases]
    rates = {name: hz for name, _, hz, _ in cases}
    assert kinds[0] == "power_up" and kinds.count("power_up") == 1
    assert rates["ratio_1"] == 4.49e6 and rates["ratio_127"] == 203.8e6
    assert rates["ring_clock_constraint"] == pytest.approx(1.2 * 304.5e6, rel=0.01)
    assert {"stopped", "stalls", "reset", "slowest"} <= set(kinds)
    dead = [index for index, (_, kind, hz, _) in enumerate(cases) if kind == "stopped" and index > 1]
    assert any(cases[index - 1][1] == "count" and cases[index - 1][2] > 0 for index in dead)
    assert len({name for name, *_ in cases}) == len(cases)


def test_case_file_round_trips():
    lines = counter.case_file([("odd_phase", "count", 203.8e6, 3.00785083)]).splitlines()
    assert lines == ["odd_phase count 203800000 3.00785083"]


def test_bench_passes_a_ring_and_fails_a_wrong_slowest_case(tmp_path):
    assert shutil.which("iverilog"), "the counter bench needs Icarus"
    cases = [("power_up", "power_up", 203.8e6, 0.0), ("ratio_127", "count", 203.8e6, 0.0)]
    assert counter.figures(counter.run(tmp_path, cases), cases) == {"failures": 0, "reset_unknowns": 0}
    cases.append(("slowest_ring", "slowest", 2 * counter.SLOWEST_RING_HZ, 0.0))
    output = counter.run(tmp_path, cases)
    assert "case slowest_ring: FAIL not at the design's slowest ring" in output
    assert counter.figures(output, cases)["failures"] == 1
