#!/usr/bin/env python3
"""The pixel model against the extracted pixel from 0 to 50 fF, at the bias that the model gives for 100 MHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import (MIX_BITS, MIX_NOM, SETTLE, VREF_NOMINAL, Environment, SimulationError, column,  # noqa: E402
                             electrodes, frequency_measure, pins, pixel_on_current, row, supply)
from wicapring.model import ModelError, Parameters, bias_for, fit_bank, fit_ring, run_compiled  # noqa: E402

TARGET_MHZ = 100.0
TARGET_FF = 25.0
POINTS_FF = (0, 10, 20, 30, 40, 50)
PERIODS = 10
# Windows hold ten periods down to 55 MHz, the slowest fit run (6 uA, 50 fF, ss_cold).
WINDOW = 0.19e-6
WORKERS = 6

# Fit runs: the pixel on ideal row currents that bracket 100 MHz at 25 fF at every corner, at
# the corner's supply and temperature, and at one more supply and one more temperature.
FIT_CURRENTS = (6e-6, 9.5e-6, 14e-6)
FIT_FF = (0, 25, 50)
SIDE_CURRENT = 9.5e-6
SIDE_FF = (0, 50)
BANK_TEMPS = (-20, 27, 85)

# The channel bench's rows, whose error change over 0 to 50 fF bounds a recovered change of C_sen
CHANNEL_CODES = (25, 50)
CHANNEL_FF = (0, 25, 50)


def label(value):
    return f"{value:g}".replace("-", "m").replace(".", "p")


def bank_deck(temps):
    """The bank at the row's mix code forced from 0.20 V through 1 kOhm, at each temperature."""
    lines = ["vsupply vdd 0 {vdd}", "vforce force 0 0.2", "rforce force top 1k"]
    lines += pins("mix", MIX_NOM, MIX_BITS, high="vdd")
    mix_pins = " ".join(f"mix_{bit}" for bit in range(MIX_BITS))
    lines += [f"xbank top {mix_pins} vdd 0 bias_rbank", ".control"]
    for temp in temps:
        lines += [f"option temp={temp}", "op", "let bank_ohm = v(top)/(-i(vforce))",
                  f'echo "bank_ohm_{label(temp)} = $&bank_ohm"']
    return "\n".join(lines + [".endc"]), [f"bank_ohm_{label(temp)}" for temp in temps]


def measured(lines, node, temp=None):
    """A transient of the ring from the operating point, its frequency after the settle."""
    stop = SETTLE + WINDOW
    lines = lines + [".control", f"save v({node}) v(vdd)"] + [f"option temp={temp}"] * (temp is not None)
    lines += [f"tran 100p {stop:.6g} 0 100p",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    lines += frequency_measure("ring", node, SETTLE, PERIODS)
    return "\n".join(lines + [".endc"]), ["ring_mhz"]


def ring_deck(current, capacitance, vdd, temp):
    """The pixel alone on an ideal row current."""
    lines = supply(level=f"{vdd:.6g}") + pixel_on_current(current) + electrodes(["electrode"], [capacitance * 1e-15])
    return measured(lines, "xpixel.ring_out", temp)


def row_deck(code, vref, capacitance):
    """The row: bias network and pixel at one code and vref, on the column."""
    lines = supply(vref=vref) + row(0, code) + column() + electrodes(["electrode0"], [capacitance * 1e-15])
    return measured(lines, "xpixel0.ring_out")


def main():
    env = Environment()
    vdd, temp = env.vdd, env.temp
    side_vdd = 1.32 if vdd < 1.26 else 1.08
    side_temp = 85 if temp < 56 else -20

    # block runs: the bank, and the pixel on ideal currents
    fits = [(current, capacitance, vdd, temp) for current in FIT_CURRENTS for capacitance in FIT_FF]
    fits += [(SIDE_CURRENT, capacitance, side_vdd, temp) for capacitance in SIDE_FF]
    fits += [(SIDE_CURRENT, capacitance, vdd, side_temp) for capacitance in SIDE_FF]
    runs = [("bank", *bank_deck(BANK_TEMPS))]
    for current, capacitance, level, heat in fits:
        name = f"fit_{label(current * 1e6)}u_{label(capacitance)}f_{label(level)}v_{label(heat)}c"
        runs.append((name, *ring_deck(current, capacitance, level, heat if heat != temp else None)))
    found = env.simulate_together(runs, WORKERS)

    bank = fit_bank(BANK_TEMPS, [found[0][f"bank_ohm_{label(heat)}"] for heat in BANK_TEMPS])
    points = [(*fit, result["ring_mhz"] * 1e6) for fit, result in zip(fits, found[1:])]
    ring, fit_error = fit_ring(points, start=Parameters(**bank))
    parameters = ring
    for name, value in (("r0_ohm", parameters.r0), ("tc1_ppm", parameters.tc1 * 1e6),
                        ("tc2_ppm", parameters.tc2 * 1e6), ("vth_v", parameters.vth),
                        ("vth_tc_mv", parameters.vth_tc * 1e3), ("vov_v", parameters.vov),
                        ("vov_exponent", parameters.vov_exponent), ("c0_ff", parameters.c0 * 1e15),
                        ("cp_ff", parameters.cp * 1e15), ("cfall_ff", parameters.cfall * 1e15),
                        ("lag", parameters.lag), ("fit_error_pct", fit_error * 100)):
        print(f"{name} = {value:.6g}")

    # the row at the model's bias for 100 MHz, and at the channel's codes at the typical corner
    code, vref = bias_for(parameters, TARGET_MHZ * 1e6, TARGET_FF, vdd, temp)
    print(f"code = {code}")
    print(f"vref_mv = {vref * 1e3:.2f}")
    rows = [(code, vref, vdd, POINTS_FF)]
    if env.corner == "tt":
        rows += [(channel_code, VREF_NOMINAL, vdd, CHANNEL_FF) for channel_code in CHANNEL_CODES]
    runs = [(f"row{index}_{label(capacitance)}f", *row_deck(row_code, row_vref, capacitance))
            for index, (row_code, row_vref, _, capacitances) in enumerate(rows) for capacitance in capacitances]
    pixel = iter(result["ring_mhz"] for result in env.simulate_together(runs, WORKERS))
    model = run_compiled(parameters, rows, temp, folder=env.folder)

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
