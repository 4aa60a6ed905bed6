#!/usr/bin/env python3
"""The pixel model against the extracted pixel from 0 to 50 fF, at the bias that the model gives for 100 MHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import VREF_NOMINAL, Environment, SimulationError, column, electrodes, row, supply  # noqa: E402
from wicapring.calibration import Calibration, label, measured, print_parameters  # noqa: E402
from wicapring.model import ModelError, bias_for, run_compiled  # noqa: E402

TARGET_MHZ = 100.0
TARGET_FF = 25.0
POINTS_FF = (0, 10, 20, 30, 40, 50)
WORKERS = 6

# The channel bench's rows, whose error change over 0 to 50 fF bounds a recovered change of C_sen
CHANNEL_CODES = (25, 50)
CHANNEL_FF = (0, 25, 50)


def row_deck(code, vref, capacitance, expected):
    """The row: bias network and pixel at one code and vref, on the column."""
    lines = supply(vref=vref) + row(0, code) + column() + electrodes(["electrode0"], [capacitance * 1e-15])
    return measured(lines, "xpixel0.ring_out", expected)


def main():
    env = Environment()

    # model parameters from the block runs at this corner
    calibration = Calibration(env.vdd, env.temp)
    parameters, fit_error = calibration.parameters(env.simulate_together(calibration.runs, WORKERS))
    print_parameters(parameters, fit_error)

    # The row at the model's bias for 100 MHz, and at the channel's codes at the typical corner.
    # Model and row are compared at the same code and vref, so an error of the row's ratios shows.
    code, vref = bias_for(parameters, TARGET_MHZ * 1e6, TARGET_FF, env.vdd, env.temp)
    print(f"code = {code}")
    print(f"vref_mv = {vref * 1e3:.2f}")
    rows = [(code, vref, env.vdd, POINTS_FF)]
    if env.corner == "tt":
        rows += [(channel_code, VREF_NOMINAL, env.vdd, CHANNEL_FF) for channel_code in CHANNEL_CODES]
    model = run_compiled(parameters, rows, env.temp, folder=env.folder)

    # the channel's slot plan at this corner, from the model alone
    plan = run_compiled(parameters, [(channel_code, VREF_NOMINAL, env.vdd, (0, 50)) for channel_code in CHANNEL_CODES],
                        env.temp, folder=env.folder)
    for channel_code, (highest, lowest) in zip(CHANNEL_CODES, plan):
        print(f"slot_code{channel_code}_c0_mhz = {highest / 1e6:.3f}")
        print(f"slot_code{channel_code}_c50_mhz = {lowest / 1e6:.3f}")
    runs = [(f"row{index}_{label(capacitance)}f", *row_deck(row_code, row_vref, capacitance, expected))
            for index, (row_code, row_vref, _, capacitances) in enumerate(rows)
            for capacitance, expected in zip(capacitances, model[index])]
    pixel = iter(result["ring_mhz"] for result in env.simulate_together(runs, WORKERS))

    errors = []
    for index, (row_code, _, _, capacitances) in enumerate(rows):
        row_errors = []
        for capacitance, predicted in zip(capacitances, model[index]):
            simulated = next(pixel)
            error = (predicted / 1e6 / simulated - 1) * 100
            row_errors.append(error)
            suffix = f"c{label(capacitance)}" if index == 0 else f"code{row_code}_c{label(capacitance)}"
            print(f"f_pixel_mhz_{suffix} = {simulated:.4f}")
            print(f"f_model_mhz_{suffix} = {predicted / 1e6:.4f}")
            print(f"error_pct_{suffix} = {error:.3f}")
        errors.append(row_errors)
        if index > 0:
            print(f"error_change_pct_code{row_code} = {max(row_errors) - min(row_errors):.3f}")
    if len(errors) > 1:
        print(f"error_change_pct = {max(max(row) - min(row) for row in errors[1:]):.3f}")
    print(f"transients = {env.runs - 1}")
    print(f"error_pct = {max(abs(error) for error in errors[0]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ModelError) as error:
        sys.exit(f"model: {error}")
