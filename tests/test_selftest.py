import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("selftest", ROOT / "benches" / "selftest.py")
selftest = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(selftest)


def environment(folder):
    header = folder / "header.spice"
    netlist = folder / "netlist.spice"
    header.write_text("* no models, the ring is a source\n.param vdd=1.2\n")
    netlist.write_text("* no cells\n")
    return selftest.Environment({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                                 "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                                 "PDK_ROOT": "/opt/pdk"})


def run(folder, ring):
    env = environment(folder)
    compiled = selftest.compile_counter(folder)
    return env.simulate("selftest", selftest.deck(1.2, compiled, ring), selftest.FIGURES)


def square(hz):
    period = 1 / hz
    return [f"vtap tap 0 pulse(0 1.2 1.3n 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})"]


def test_window_fits_the_record():
    assert selftest.START < selftest.TAKEN < selftest.START + selftest.PERIOD
    assert selftest.WINDOW_OPEN + selftest.RING_PERIODS / 163e6 < selftest.STOP
    assert selftest.WINDOW_CYCLES >= 2 * selftest.PRESCALE * selftest.SLOWEST_RING_CYCLES


@pytest.mark.parametrize("hz", [150e6, 200e6])
def test_known_rings_count_within_one(tmp_path, hz):
    found = run(tmp_path, square(hz))
    expected = selftest.WINDOW * hz / selftest.PRESCALE
    assert found["selftest_ring_mhz"] == pytest.approx(hz / 1e6, rel=1e-4)
    assert found["selftest_expected"] == pytest.approx(expected, rel=1e-4)
    assert abs(found["selftest_count"] - expected) <= 1
    assert found["selftest_error_counts"] <= 1
    assert (found["selftest_done"], found["selftest_stopped"]) == (1, 0)


def test_a_stopped_tap_gives_no_figures(tmp_path):
    with pytest.raises(selftest.SimulationError, match="ring_period"):
        run(tmp_path, ["vtap tap 0 0"])
