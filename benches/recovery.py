#!/usr/bin/env python3
"""C_sen of each row recovered from the TIA output through the pixel model, in two states that differ in one pixel."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.analysis import AnalysisError, change, measure, read_record  # noqa: E402
from wicapring.bench import (SETTLE, VREF_NOMINAL, Environment, SimulationError, column, electrodes,  # noqa: E402
                             frequency_measure, row, supply)
from wicapring.calibration import Calibration, print_parameters  # noqa: E402
from wicapring.model import START, ModelError, run_compiled  # noqa: E402

# the channel bench's rows
CODES = (25, 50)
# Row 0 steps by 5 fF and row 1 is held, so row 1's recovered change is the false change that the
# step causes (pulling through the shared saline and the column) plus the analysis's own error.
STATES = {"baseline": (20.0, 30.0), "sample": (25.0, 30.0)}
# 0.6 us separates 3.3 MHz (two bins), against 19 MHz between the two rows' slots and 23 MHz
# between row 0's second harmonic and row 1's tone.
RECORD = 0.6e-6
TABLE_FF = tuple(2.5 * step for step in range(21))
WORKERS = 6


def deck(name, capacitances, expected):
    """Both rows on the column for the record, with each ring's own frequency over the record."""
    stop = SETTLE + RECORD
    lines = supply() + row(0, CODES[0]) + row(1, CODES[1]) + column()
    lines += electrodes(["electrode0", "electrode1"], [value * 1e-15 for value in capacitances])
    lines += [".control", "save v(out) v(xpixel0.ring_out) v(xpixel1.ring_out) v(vdd)",
              f"tran 100p {stop:.6g} {SETTLE:.6g} 100p",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    for index, frequency in enumerate(expected):
        periods = int(0.9 * frequency * (RECORD - 20e-9))
        lines += frequency_measure(f"ring{index}", f"xpixel{index}.ring_out", SETTLE, periods)
    lines += ["linearize v(out)", f"wrdata {name}_out.txt v(out)", ".endc"]
    return "\n".join(lines), ["ring0_mhz", "ring1_mhz"]


def main():
    env = Environment()
    calibration = Calibration(env.vdd, env.temp)

    # The model's starting parameters size the ring measures. The two long records start first,
    # and the calibration runs fill the other workers meanwhile.
    expected = {state: [frequency[0] for frequency in run_compiled(
        START, [(code, VREF_NOMINAL, env.vdd, [value]) for code, value in zip(CODES, values)], env.temp,
        folder=env.folder)] for state, values in STATES.items()}
    runs = [(state, *deck(state, values, expected[state])) for state, values in STATES.items()]
    results = env.simulate_together(runs + calibration.runs, WORKERS)
    parameters, fit_error = calibration.parameters(results[len(runs):])
    print_parameters(parameters, fit_error)

    # each row's table from the compiled model, and the rows recovered in each state
    tables = [list(zip(TABLE_FF, frequencies)) for frequencies in run_compiled(
        parameters, [(code, VREF_NOMINAL, env.vdd, TABLE_FF) for code in CODES], env.temp, folder=env.folder)]
    recovered = {}
    for (state, values), found in zip(STATES.items(), results):
        recovered[state] = measure(read_record(env.folder / f"{state}_out.txt"), tables)
        for index, (value, result) in enumerate(zip(values, recovered[state])):
            print(f"f_ring{index}_mhz_{state} = {found[f'ring{index}_mhz']:.4f}")
            print(f"f_tone{index}_mhz_{state} = {result.frequency / 1e6:.4f}")
            print(f"tone{index}_mv_{state} = {result.amplitude * 1e3:.3f}")
            print(f"c{index}_ff_{state} = {result.capacitance:.3f}")
            print(f"c{index}_error_ff_{state} = {result.capacitance - value:.3f}")

    steps = [sample - baseline for baseline, sample in zip(STATES["baseline"], STATES["sample"])]
    changes = change(recovered["baseline"], recovered["sample"])
    for index, (step, found) in enumerate(zip(steps, changes)):
        print(f"change{index}_ff = {found:.3f}")
        print(f"change{index}_error_ff = {found - step:.3f}")
    print(f"transients = {env.runs - 1}")
    print(f"change_error_ff = {max(abs(found - step) for step, found in zip(steps, changes)):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError, AnalysisError) as error:
        sys.exit(f"recovery: {error}")
