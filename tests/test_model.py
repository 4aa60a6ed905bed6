import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wicapring import model  # noqa: E402
from wicapring.model import (ModelError, Parameters, bias_for, current_for, fit_bank, fit_ring,  # noqa: E402
                             ring_frequency, row_current, run_compiled)

# a parameter set away from every start value, so that a fit has to move each one
KNOWN = Parameters(r0=19.6e3, tc1=-420e-6, tc2=1.5e-6, vth=0.31, vth_tc=-0.4e-3, vov=0.41,
                   c0=98e-15, cp=26e-15, cfall=33e-15, lag=1.8)


def points(parameters, currents, capacitances, supplies, temps):
    rows = []
    for current in currents:
        for capacitance in capacitances:
            for vdd in supplies:
                for temp in temps:
                    rows.append((current, capacitance, vdd, temp,
                                 ring_frequency(parameters, current, capacitance, vdd, temp)))
    return rows


# the equations

def test_row_current_is_vref_over_bank_times_code_over_48():
    assert row_current(KNOWN, 48, 0.196, 27.0) == pytest.approx(0.196 / 19.6e3, rel=1e-12)
    assert row_current(KNOWN, 24, 0.196, 27.0) == pytest.approx(0.5 * 0.196 / 19.6e3, rel=1e-12)
    # a negative TC raises the current when hot
    assert row_current(KNOWN, 48, 0.2, 85.0) > row_current(KNOWN, 48, 0.2, 27.0)


def test_frequency_falls_with_capacitance_and_rises_with_current():
    slow = ring_frequency(KNOWN, 9e-6, 50.0, 1.2, 27.0)
    fast = ring_frequency(KNOWN, 9e-6, 0.0, 1.2, 27.0)
    assert slow < fast
    assert ring_frequency(KNOWN, 18e-6, 0.0, 1.2, 27.0) > 1.3 * fast


def test_without_trip_or_saline_terms_frequency_is_current_over_charge():
    plain = replace(KNOWN, vov=1e-12, vth=0.5, vth_tc=0.0, lag=0.0, cfall=0.0)
    expected = 10e-6 / (0.5 * (plain.c0 + 40e-15))
    assert ring_frequency(plain, 10e-6, 40.0, 1.2, 27.0) == pytest.approx(expected, rel=1e-6)


# fits

def test_bank_fit_recovers_a_quadratic():
    temps = [-20.0, 27.0, 85.0]
    resistances = [KNOWN.r0 * (1 + KNOWN.tc1 * d + KNOWN.tc2 * d * d) for d in np.array(temps) + 273.15 - 300.15]
    found = fit_bank(temps, resistances)
    assert found["r0"] == pytest.approx(KNOWN.r0, rel=1e-9)
    assert found["tc1"] == pytest.approx(KNOWN.tc1, rel=1e-6)
    assert found["tc2"] == pytest.approx(KNOWN.tc2, rel=1e-6)


def test_bank_fit_refuses_two_points_and_a_negative_resistance():
    with pytest.raises(ModelError):
        fit_bank([27.0, 85.0], [2e4, 2.1e4])
    with pytest.raises(ModelError):
        fit_bank([-20.0, 27.0, 85.0], [2e4, -2e4, 2e4])


def test_ring_fit_recovers_known_parameters():
    data = points(KNOWN, (6e-6, 9.5e-6, 14e-6), (0.0, 25.0, 50.0), (1.2,), (27.0,))
    data += points(KNOWN, (9.5e-6,), (0.0, 50.0), (1.32,), (27.0,))
    data += points(KNOWN, (9.5e-6,), (0.0, 50.0), (1.2,), (85.0,))
    fitted, error = fit_ring(data, start=replace(model.START, r0=KNOWN.r0, tc1=KNOWN.tc1, tc2=KNOWN.tc2))
    assert error < 1e-5
    for current, capacitance, vdd, temp, frequency in data:
        assert ring_frequency(fitted, current, capacitance, vdd, temp) == pytest.approx(frequency, rel=1e-5)
    # between the fitted points too
    assert ring_frequency(fitted, 8e-6, 37.0, 1.26, 60.0) == pytest.approx(
        ring_frequency(KNOWN, 8e-6, 37.0, 1.26, 60.0), rel=2e-4)


def test_ring_fit_keeps_terms_that_one_temperature_cannot_tell():
    data = points(KNOWN, (6e-6, 9.5e-6, 14e-6), (0.0, 25.0, 50.0), (1.2, 1.32), (27.0,))
    fitted, _ = fit_ring(data)
    assert fitted.vth_tc == model.START.vth_tc


def test_ring_fit_refuses_too_few_or_garbled_runs():
    data = points(KNOWN, (9e-6,), (0.0, 25.0, 50.0), (1.2,), (27.0,))
    with pytest.raises(ModelError):
        fit_ring(data)
    data = points(KNOWN, (6e-6, 9e-6), (0.0, 25.0, 50.0), (1.2,), (27.0,))
    data[2] = (data[2][0], data[2][1], data[2][2], data[2][3], float("nan"))
    with pytest.raises(ModelError):
        fit_ring(data)


# the inverse

@pytest.mark.parametrize("target, capacitance", [(100e6, 25.0), (60e6, 50.0), (150e6, 0.0)])
def test_current_for_inverts_the_frequency(target, capacitance):
    current = current_for(KNOWN, target, capacitance, 1.2, 27.0)
    assert ring_frequency(KNOWN, current, capacitance, 1.2, 27.0) == pytest.approx(target, rel=1e-9)


def test_current_for_refuses_a_frequency_out_of_range():
    with pytest.raises(ModelError):
        current_for(KNOWN, 5e9, 25.0, 1.2, 27.0)


def test_bias_for_splits_into_code_and_vref_within_range():
    code, vref = bias_for(KNOWN, 100e6, 25.0, 1.2, 27.0)
    assert 1 <= code <= 127 and 0.18 <= vref <= 0.22
    current = row_current(KNOWN, code, vref, 27.0)
    assert ring_frequency(KNOWN, current, 25.0, 1.2, 27.0) == pytest.approx(100e6, rel=1e-6)
    # twice the frequency needs more than twice the code, because the trip rises with current
    higher, _ = bias_for(KNOWN, 200e6, 25.0, 1.2, 27.0)
    assert higher > 2 * code


# the compiled Verilog-A against these equations

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to check the compiled model")
    folder = tmp_path_factory.mktemp("model")
    target = folder / "wicapring_pixel.osdi"
    result = subprocess.run(["openvaf", str(model.SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


@pytest.mark.parametrize("temp", [-20.0, 27.0, 85.0])
def test_compiled_model_equals_the_equations(compiled, temp):
    rows = [(45, 0.2, 1.2, [0.0, 25.0, 50.0]), (20, 0.185, 1.08, [10.0]), (110, 0.215, 1.32, [40.0])]
    found = run_compiled(KNOWN, rows, temp, osdi=compiled)
    for (code, vref, vdd, capacitances), frequencies in zip(rows, found):
        current = row_current(KNOWN, code, vref, temp)
        for capacitance, frequency in zip(capacitances, frequencies):
            assert frequency == pytest.approx(ring_frequency(KNOWN, current, capacitance, vdd, temp), rel=1e-7)


def test_run_compiled_refuses_a_missing_model(tmp_path):
    with pytest.raises(ModelError):
        run_compiled(KNOWN, [(45, 0.2, 1.2, [25.0])], 27.0, osdi=tmp_path / "none.osdi")
