"""The pixel model: its parameters from block runs, its inverse, and the compiled Verilog-A run in ngspice.

The equations are those of model/wicapring_pixel.va, written once more here because the fit
needs them; tests/test_model.py holds the two to the same figures.
"""

import math
import re
import subprocess
import tempfile
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "wicapring_pixel.va"
COMPILED = ROOT / "build" / "model" / "wicapring_pixel.osdi"

# Design ratios, the same constants as the Verilog-A's
MASTER_UNITS = 48
FALL_RATIO = 3
SALINE_OHM = 7.75e3
KELVIN = 273.15
REFERENCE_K = 300.15
CURRENT_UNIT = 10e-6


class ModelError(RuntimeError):
    """A fit or a model run that can't give an answer."""


@dataclass(frozen=True)
class Parameters:
    """The Verilog-A model's fitted parameters, by the same names."""

    r0: float = 20e3
    tc1: float = 0.0
    tc2: float = 0.0
    vth: float = 0.25
    vth_tc: float = 0.0
    vov: float = 0.45
    c0: float = 105e-15
    cp: float = 20e-15
    cfall: float = 40e-15
    lag: float = 2.2

    def card(self, name, code, vref):
        """The .model line for a row at one code and vref."""
        values = " ".join(f"{key}={value:.10g}" for key, value in asdict(self).items())
        return f".model {name} wicapring_pixel code={code} vref={vref:.10g} {values}"


def row_current(parameters, code, vref, temp):
    """I_D of a row: vref across the bank, times code over the master's units."""
    delta = temp + KELVIN - REFERENCE_K
    bank = parameters.r0 * (1 + parameters.tc1 * delta + parameters.tc2 * delta ** 2)
    return vref / bank * code / MASTER_UNITS


def ring_frequency(parameters, current, csen_ff, vdd, temp):
    """The ring's frequency in Hz on a row current, as the Verilog-A computes it."""
    delta = temp + KELVIN - REFERENCE_K
    trip = parameters.vth + parameters.vth_tc * delta + parameters.vov * numpy.sqrt(current / CURRENT_UNIT)
    sensed = numpy.maximum(csen_ff, 0) * 1e-15
    effective = parameters.c0 + sensed - parameters.lag * SALINE_OHM * (current / trip) * sensed ** 2 / (parameters.cp + sensed)
    period = trip * effective / current + (vdd - trip) * parameters.cfall / (FALL_RATIO * current)
    return 1 / period


# Ring parameters that the fit moves, with their scale (the fit works in these units)
FITTED = {"vth": 1.0, "vth_tc": 1e-3, "vov": 1.0, "c0": 1e-15, "cp": 1e-15, "cfall": 1e-15, "lag": 1.0}
START = Parameters(vth=0.25, vov=0.45, c0=105e-15, cp=20e-15, cfall=40e-15, lag=2.2)


def fit_ring(points, start=START, iterations=400):
    """Ring parameters from transients of the pixel on ideal row currents.

    points: (current in A, C_sen in fF, vdd, temp in C, frequency in Hz) for each run. A damped
    Gauss-Newton fit of the relative error; every parameter that the points can't tell apart
    (a temperature term from runs at one temperature, say) stays at its start."""
    data = numpy.asarray(points, dtype=float)
    if data.ndim != 2 or data.shape[1] != 5 or len(data) < 6 or not numpy.all(numpy.isfinite(data)):
        raise ModelError(f"a ring fit needs at least 6 runs of 5 finite figures, got {data.shape}")
    current, csen, vdd, temp, frequency = data.T
    names = [name for name in FITTED
             if not (name == "vth_tc" and numpy.ptp(temp) < 1)
             and not (name == "cfall" and numpy.ptp(vdd) < 0.01)]

    def relative(values):
        trial = replace(start, **{name: value * FITTED[name] for name, value in zip(names, values)})
        with numpy.errstate(all="ignore"):
            return ring_frequency(trial, current, csen, vdd, temp) / frequency - 1

    values = numpy.array([getattr(start, name) / FITTED[name] for name in names])
    error = relative(values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((len(error), len(values)))
        for index in range(len(values)):
            step = 1e-6 * max(abs(values[index]), 1e-2)
            moved = values.copy()
            moved[index] += step
            jacobian[:, index] = (relative(moved) - error) / step
        normal = jacobian.T @ jacobian
        change = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)) + 1e-12 * numpy.eye(len(values)),
                                    -jacobian.T @ error)
        trial = values + change
        trial_error = relative(trial)
        if numpy.all(numpy.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
            values, error, damping = trial, trial_error, damping / 3
        else:
            damping *= 4
    fitted = replace(start, **{name: value * FITTED[name] for name, value in zip(names, values)})
    return fitted, float(numpy.max(numpy.abs(error)))


def fit_bank(temps, resistances):
    """r0 at 27 C, tc1 and tc2 of the bank from its resistance at three or more temperatures."""
    temps = numpy.asarray(temps, dtype=float)
    resistances = numpy.asarray(resistances, dtype=float)
    if len(temps) < 3 or temps.shape != resistances.shape or not numpy.all(resistances > 0):
        raise ModelError(f"a bank fit needs three or more positive resistances, got {resistances}")
    delta = temps + KELVIN - REFERENCE_K
    tc2, tc1, r0 = numpy.polyfit(delta, resistances, 2)
    return {"r0": float(r0), "tc1": float(tc1 / r0), "tc2": float(tc2 / r0)}


def current_for(parameters, frequency, csen_ff, vdd, temp, low=0.2e-6, high=80e-6, steps=80):
    """The row current that gives a frequency, by bisection on log current (f rises with I)."""
    def miss(current):
        return ring_frequency(parameters, current, csen_ff, vdd, temp) - frequency
    if miss(low) > 0 or miss(high) < 0:
        raise ModelError(f"{frequency / 1e6:.4g} MHz lies outside the model's range at {csen_ff} fF")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if miss(middle) < 0 else (low, middle)
    return math.sqrt(low * high)


def bias_for(parameters, frequency, csen_ff, vdd, temp, vref_range=(0.18, 0.22), vref_nominal=0.20, code_max=127):
    """A ratio code and a vref within its range that the model says give a frequency."""
    current = current_for(parameters, frequency, csen_ff, vdd, temp)
    at_nominal = current / row_current(parameters, 1, vref_nominal, temp)
    code = max(1, min(code_max, round(at_nominal)))
    vref = vref_nominal * at_nominal / code
    return code, min(max(vref, vref_range[0]), vref_range[1])


def compiled(path=COMPILED):
    """The compiled model; `make model` builds it."""
    if not Path(path).is_file():
        raise ModelError(f"no compiled model at {path}: run make model")
    return Path(path)


def run_compiled(parameters, rows, temp, folder=None, osdi=None):
    """Frequencies in Hz from the compiled Verilog-A in ngspice.

    rows: (code, vref, vdd, capacitances in fF) for each row; returns one list a row."""
    osdi = compiled(osdi or COMPILED)
    lines = ["* wicapring pixel model"]
    control = [".control", "set numdgt=12", "pre_osdi " + str(osdi.resolve()), f"option temp={temp:.6g}", "op"]
    for index, (code, vref, vdd, capacitances) in enumerate(rows):
        lines.append(f"vdd{index} vdd{index} 0 {vdd:.10g}")
        lines.append(parameters.card(f"row{index}", code, vref))
        for point, capacitance in enumerate(capacitances):
            lines.append(f"vc{index}_{point} c{index}_{point} 0 {capacitance:.10g}")
            lines.append(f"n{index}_{point} c{index}_{point} vdd{index} f{index}_{point} row{index}")
            lines.append(f"rl{index}_{point} f{index}_{point} 0 1meg")
            control.append(f"let model_{index}_{point} = v(f{index}_{point})")
            control.append(f"print model_{index}_{point}")
    text = "\n".join(lines + control + [".endc", ".end"]) + "\n"
    with tempfile.TemporaryDirectory(dir=folder) as work:
        deck = Path(work) / "model.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?i)\berror\b", output):
        raise ModelError("ngspice failed on the model: " + " ".join(output.split("\n")[-5:]))
    found = dict(re.findall(r"(?m)^model_(\d+_\d+) = (\S+)", output))
    frequencies = []
    for index, (_, _, _, capacitances) in enumerate(rows):
        try:
            frequencies.append([float(found[f"{index}_{point}"]) * 1e6 for point in range(len(capacitances))])
        except (KeyError, ValueError):
            raise ModelError(f"ngspice printed no frequency for model row {index}") from None
    return frequencies
