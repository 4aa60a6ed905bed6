import importlib.util
import math
import re
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("jitter", ROOT / "benches" / "jitter.py")
jitter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(jitter)
SimulationError = jitter.SimulationError

FREQUENCY = numpy.logspace(2, 11, 181)
RECORD = 1e-4


def close(value, rel=0.01):
    """pytest.approx without its absolute floor of 1e-12, which would pass any jitter in seconds."""
    return pytest.approx(value, rel=rel, abs=0)


# spectra with known answers

@pytest.mark.parametrize("window", [0.4e-9, 2.7e-9])
def test_white_noise_gives_s_over_2w(window):
    density = 3e-24
    found = jitter.weighted_integral(FREQUENCY, numpy.full_like(FREQUENCY, density), window, RECORD)
    assert found == close(density / (2 * window))


def test_white_noise_edge_variance_is_s_t_over_2_i_squared():
    density, length, current = 2.2e-24, 0.7e-9, 9.7e-6
    variance = (length / current) ** 2 * jitter.weighted_integral(FREQUENCY, numpy.full_like(FREQUENCY, density),
                                                                  length, RECORD)
    assert variance == close(density * length / (2 * current ** 2))


def test_flicker_noise_grows_with_the_record():
    # K/f seen by a window w in a record T_rec integrates to K ln(T_rec / w)
    corner, window = 7.8e-19, 0.7e-9
    for record in (1e-5, 1e-4):
        found = jitter.weighted_integral(FREQUENCY, corner / FREQUENCY, window, record)
        assert found == close(corner * math.log(record / window), rel=0.02)


@pytest.mark.parametrize("frequency, spectrum, window, record", [
    (numpy.logspace(4, 11, 141), numpy.ones(141), 1e-9, RECORD),      # starts above the record's band
    (numpy.logspace(2, 9, 141), numpy.ones(141), 1e-9, RECORD),       # stops below the window's band
    (FREQUENCY, -numpy.ones(181), 1e-9, RECORD),
    (FREQUENCY, numpy.full(181, numpy.nan), 1e-9, RECORD),
    (FREQUENCY, numpy.ones(180), 1e-9, RECORD),
    (FREQUENCY[::-1], numpy.ones(181), 1e-9, RECORD),
    (FREQUENCY, numpy.ones(181), 0.0, RECORD),
])
def test_spectrum_that_does_not_fit_fails(frequency, spectrum, window, record):
    with pytest.raises(ValueError):
        jitter.weighted_integral(frequency, spectrum, window, record)


# waveforms of a ring with known windows

LOW, HIGH = 0.05, 1.15
RAMP = 0.1e-9
LENGTHS = numpy.array([0.61, 0.50, 0.59, 0.45, 2.60, 1.20, 0.85, 0.60, 0.70, 0.35, 0.15, 0.20, 0.65, 0.48]) * 1e-9


def ring_waves(events=jitter.EVENTS, lengths=LENGTHS, periods=4, step=2e-12):
    """Trapezoids that leave each rest level by DEPARTURE of the swing exactly at the event times."""
    period = lengths.sum()
    time = numpy.arange(0, (periods + 1) * period, step)
    starts = numpy.concatenate(([0.0], numpy.cumsum(lengths)[:-1])) + 0.3e-9
    waves = {}
    for node in {node for node, _ in events}:
        corners = []
        for cycle in range(-1, periods + 1):
            for (name, direction), start in zip(events, starts):
                if name == node:
                    moment = start + cycle * period - jitter.DEPARTURE * RAMP
                    corners.append((moment, LOW if direction == "rise" else HIGH))
                    corners.append((moment + RAMP, HIGH if direction == "rise" else LOW))
        corners.sort()
        waves[node] = numpy.interp(time, *zip(*corners))
    return time, waves, starts


def test_windows_of_a_known_ring():
    time, waves, _ = ring_waves()
    windows = jitter.edge_windows(time, waves)
    assert windows.period == pytest.approx(LENGTHS.sum(), rel=1e-4)
    assert windows.lengths == pytest.approx(LENGTHS, abs=1e-12)
    assert windows.length("electrode", "rise") == pytest.approx(2.60e-9, abs=1e-12)
    assert windows.length("x3", "fall") == pytest.approx(1.20e-9, abs=1e-12)
    assert windows.cycles >= 3


def test_levels_swings_and_slopes_over_a_window():
    time, waves, _ = ring_waves()
    windows = jitter.edge_windows(time, waves)
    # the electrode sits high through the rise of x4, and x3 is back at its low rest
    assert windows.level("x4", "rise", of="electrode") == pytest.approx(HIGH, abs=1e-3)
    assert windows.level("x4", "rise", of="x3") == pytest.approx(LOW, abs=1e-3)
    # a window starts at its node's departure and is longer than the ramp, so its node is flat where it ends
    swing = (1 - jitter.DEPARTURE) * (HIGH - LOW)
    assert windows.slew("x4", "rise") == pytest.approx(swing / 0.85e-9, rel=1e-3)
    assert windows.slew("x3", "fall") == pytest.approx(-swing / 1.20e-9, rel=1e-3)
    assert windows.final_slew("x4", "rise") == pytest.approx(0, abs=1)


def test_swapped_events_fail():
    events = list(jitter.EVENTS)
    events[5], events[6] = events[6], events[5]
    time, waves, _ = ring_waves(events=tuple(events))
    with pytest.raises(SimulationError, match="was due"):
        jitter.edge_windows(time, waves)


def test_missing_or_stopped_node_fails():
    time, waves, _ = ring_waves()
    without = {node: values for node, values in waves.items() if node != "detect"}
    with pytest.raises(SimulationError, match="detect"):
        jitter.edge_windows(time, without)
    waves["x4"] = numpy.full_like(time, 0.6)
    with pytest.raises(SimulationError, match="not running"):
        jitter.edge_windows(time, waves)


def test_short_record_fails():
    time, waves, _ = ring_waves(periods=1)
    with pytest.raises(SimulationError, match="whole periods"):
        jitter.edge_windows(time, waves)


def test_crossings_by_direction():
    time = numpy.linspace(0, 4e-9, 4001)
    values = 0.6 + 0.5 * numpy.sin(2 * numpy.pi * 0.5e9 * time)
    rises = jitter.crossings(time, values, 0.85, "rise")
    falls = jitter.crossings(time, values, 0.85, "fall")
    assert rises == pytest.approx([1 / 6 * 1e-9, 13 / 6 * 1e-9], abs=1e-12)
    assert falls == pytest.approx([5 / 6 * 1e-9, 17 / 6 * 1e-9], abs=1e-12)


# currents, gains and the jitter from known spectra

def known_windows():
    time, waves, _ = ring_waves()
    return jitter.edge_windows(time, waves)


def test_fall_current_from_final_slew():
    windows = known_windows()
    for node in jitter.DISCHARGING:
        windows.slopes[windows.index(node, "fall")] = -3 * windows.slew(node, "rise")
    sources = {source: 10e-6 for source in jitter.probe_sources()}
    currents = jitter.edge_currents(windows, sources)
    assert currents["x1"] == 10e-6
    assert currents["x1_fall"] == pytest.approx(30e-6)
    windows.slopes[windows.index("x1", "fall")] = 1.0
    with pytest.raises(SimulationError, match="x1"):
        jitter.edge_currents(windows, sources)


def test_period_gains_sign_rise_against_fall():
    windows = known_windows()
    currents = {node: 10e-6 for node in jitter.CHARGING} | {f"{node}_fall": 40e-6 for node in jitter.DISCHARGING}
    gains = jitter.period_gains(windows, currents)
    rise, fall = windows.length("x3", "rise") / 10e-6, windows.length("x3", "fall") / 40e-6
    assert gains["vcharge_x3"] == pytest.approx((rise - fall) * 1e12)
    assert gains["vdischarge_x3"] == pytest.approx(-fall * 1e12)
    detect = windows.length("detect", "rise") + windows.length("reset", "fall")
    assert gains["vcharge_detect"] == pytest.approx((detect / 10e-6 - windows.length("detect", "fall") / 40e-6) * 1e12)
    assert gains["vplate"] == gains["vcharge_electrode"]


def spectra(names, values):
    table = {name: numpy.full_like(FREQUENCY, values.get(name, 0.0)) for name in names}
    table["frequency"] = FREQUENCY
    return table


def test_period_jitter_from_white_spectra():
    windows = known_windows()
    devices = jitter.ring_devices()
    names = ["onoise_spectrum"] + jitter.noise_vectors(devices)
    currents = {node: 10e-6 for node in jitter.CHARGING} | {f"{node}_fall": 30e-6 for node in jitter.DISCHARGING}

    # each charging PMOS at 2e-24 A^2/Hz, each discharging NMOS at 1e-24, no saline
    own = {name: math.sqrt(2e-24 if ".xcharge_" in name else 1e-24 if ".xdischarge_" in name else 0) for name in names}
    unit = spectra(names, own)
    expected = 0.0
    for node in jitter.CHARGING:
        expected += 2e-24 * windows.length(node, "rise") / (2 * 10e-6 ** 2)
        if node in jitter.DISCHARGING:
            stack = len(jitter.DISCHARGING[node])
            expected += (2e-24 + stack * 1e-24) * windows.length(node, "fall") / (2 * 30e-6 ** 2)
    # detect keeps charging while the reset inverter falls
    expected += 2e-24 * windows.length("reset", "fall") / (2 * 10e-6 ** 2)

    # the weighted run: own noise of 1e-3 ps/sqrt(Hz) in total and a common part of 2e-3
    weighted = spectra(names, {"onoise_spectrum": math.sqrt(1e-6 + 4e-6), names[1]: 1e-3})
    uncorrelated, correlated = jitter.period_jitter(windows, currents, unit, weighted, devices)
    assert uncorrelated == close(math.sqrt(expected))
    assert correlated == close(math.sqrt(4e-6 / (2 * windows.period)) * 1e-12)


def test_no_common_noise_gives_no_correlated_jitter():
    windows = known_windows()
    devices = jitter.ring_devices()
    names = ["onoise_spectrum"] + jitter.noise_vectors(devices)
    currents = {node: 10e-6 for node in jitter.CHARGING} | {f"{node}_fall": 30e-6 for node in jitter.DISCHARGING}
    weighted = spectra(names, {"onoise_spectrum": 1e-3, names[1]: 1e-3})
    assert jitter.period_jitter(windows, currents, spectra(names, {}), weighted, devices)[1] == 0


def test_bank_part_from_a_white_spectrum_and_a_silent_bank_fails():
    windows = known_windows()
    names = jitter.bank_vectors()
    weighted = spectra(names, {names[0]: 3e-3, names[-1]: 4e-3})
    assert jitter.bank_jitter(windows, weighted) == close(math.sqrt(25e-6 / (2 * windows.period)) * 1e-12)
    with pytest.raises(SimulationError, match="no noise"):
        jitter.bank_jitter(windows, spectra(names, {}))


# ngspice's tables

def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_table_by_column_name(tmp_path):
    path = write(tmp_path, " frequency  onoise_spectrum  onoise_rct0\n 1e2 3e-12 1e-15\n 1e3 2e-12 2e-15\n")
    table = jitter.read_table(path, ["frequency", "onoise_rct0"])
    assert list(table["onoise_rct0"]) == [1e-15, 2e-15]


@pytest.mark.parametrize("text, message", [
    (" frequency onoise_spectrum\n 1e2 3e-12\n 1e3 2e-12\n", "no column"),
    (" frequency onoise_spectrum onoise_rct0\n 1e2 3e-12 1e-15\n 1e3 nonsense 2e-15\n", "not numbers"),
    (" frequency onoise_spectrum onoise_rct0\n 1e2 3e-12 1e-15\n 1e3 2e-12\n", "rows"),
    (" frequency onoise_spectrum onoise_rct0\n 1e3 3e-12 1e-15\n 1e2 2e-12 2e-15\n", "does not rise"),
    (" frequency onoise_spectrum onoise_rct0\n 1e2 3e-12 1e-15\n", "fewer than two"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(SimulationError, match=message):
        jitter.read_table(write(tmp_path, text), ["frequency", "onoise_rct0"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="can't read"):
        jitter.read_table(tmp_path / "absent.txt", ["frequency"])


# decks

def test_ring_nodes_flat_in_the_extraction_and_nested_in_the_schematic():
    header = ".subckt pixel en sel vp vn electrode col tap ibias vdd vss\n"
    extracted = header + "X31 xring_x1 xring_x5 xring_e1 vss sg13_lv_nmos\n"
    schematic = header + "Xring en sel vp vn electrode ring_out tap vdd vss ring\n"
    assert jitter.ring_nodes(extracted)["x1"] == "xpixel0.xring_x1"
    assert jitter.ring_nodes(schematic)["x1"] == "xpixel0.xring.x1"
    assert jitter.ring_nodes(schematic)["electrode"] == "electrode0"


def test_noise_deck_copies_the_ring_devices_without_the_pixel():
    windows = known_windows()
    devices = jitter.ring_devices()
    deck = jitter.noise_deck("noise_unit", 45, 0.2, windows, devices, dict.fromkeys(jitter.probe_sources(), 1.0))
    assert not re.search(r"(?m)^xpixel", deck)
    # the x1 stack in series, its trip gate held at x5's level during the fall
    assert re.search(r"(?m)^xdischarge_x1_xn1 discharge_x1 trip_x1 stack_x1_e1 0 sg13_lv_nmos w=0.5u l=0.5u", deck)
    assert re.search(r"(?m)^xdischarge_x1_xn1e stack_x1_e1 vdd stack_x1_n1 0 ", deck)
    assert re.search(r"(?m)^xdischarge_x1_xn1s stack_x1_n1 vn0 0 0 sg13_lv_nmos w=16u l=1u", deck)
    assert re.search(r"(?m)^xcharge_electrode charge_electrode vp0 vdd vdd sg13_lv_pmos w=8u l=1u", deck)
    level = windows.level("x1", "fall", of="x5")
    assert re.search(rf"(?m)^vtrip_x1 trip_x1 0 dc {level:.6g}$", deck)
    # ngspice refuses .noise under KLU, so the sparse solver must come before the analyses
    assert deck.index("option sparse") < deck.index("\nop\n")
