#!/usr/bin/env python3
"""The datasheet's curves from the logs of a whole signoff run: datasheet_plots.py [RUN_FOLDER] [OUT_FOLDER]."""

import re
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.analysis import read_record, spectrum  # noqa: E402

FIGURE = re.compile(r"(?m)^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def figures(log):
    if not log.is_file():
        sys.exit(f"datasheet_plots: no {log}; run signoff run signoff/wicapring.toml first")
    return {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}


def frequency_against_capacitance(run, out):
    """The model bench: the pixel and the model over 0 to 50 fF at the model's 100 MHz bias."""
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        found = figures(run / "spec/model" / corner / "command.log")
        points = sorted(int(name[len("f_pixel_mhz_c"):]) for name in found if re.fullmatch(r"f_pixel_mhz_c\d+", name))
        axis.plot(points, [found[f"f_pixel_mhz_c{c}"] for c in points], "o", color=COLOURS[corner],
                  label=f"{corner}, code {found['code']:.0f}, extracted")
        axis.plot(points, [found[f"f_model_mhz_c{c}"] for c in points], "-", color=COLOURS[corner], lw=1)
    axis.set_xlabel("C_sen (fF)")
    axis.set_ylabel("f (MHz)")
    axis.set_title("Ring frequency, bias set by the model for 100 MHz at 25 fF\n(points: extracted pixel, lines: model)",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "frequency_vs_capacitance.png")


def drift(run, out):
    """The drift bench: deviation from 27 C at each process and supply point."""
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    styles = {"1.08": ":", "1.2": "-", "1.32": "--"}
    for corner in CORNERS:
        for folder in sorted((run / "spec/drift").glob(f"{corner}_vdd_*")):
            found = figures(folder / "command.log")
            vdd = folder.name.split("_vdd_")[1]
            temps = sorted((int(name[7:].replace("m", "-")), name) for name in found if name.startswith("f_mhz_t"))
            reference = found["f_mhz_t27"]
            axis.plot([temp for temp, _ in temps], [100 * (found[name] / reference - 1) for _, name in temps],
                      styles.get(vdd, "-"), color=COLOURS[corner], label=f"{corner}, {vdd} V")
    axis.axhspan(-3, 3, color="0.9", zorder=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f deviation from 27 C (%)")
    axis.set_title("Drift of an 80 MHz pixel trimmed at 27 C and 1.20 V (extracted pixel)", fontsize=9)
    axis.set_ylim(-3.5, 3.5)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out / "drift.png")


def slope(run, out):
    """The slope bench: |df/dC| with the bias set for 100 MHz at each point."""
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        found = figures(run / "spec/slope" / corner / "command.log")
        points = sorted(int(name[len("slope_khz_per_ff_c"):]) for name in found
                        if re.fullmatch(r"slope_khz_per_ff_c\d+", name))
        axis.plot(points, [abs(found[f"slope_khz_per_ff_c{c}"]) for c in points], "o-", color=COLOURS[corner],
                  label=corner)
    axis.axhline(400, color="k", lw=0.8, ls="--")
    axis.set_xlabel("C_sen (fF)")
    axis.set_ylabel("|df/dC| (kHz/fF)")
    axis.set_title("Local slope at 100 MHz, bias set at each point (extracted pixel)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "slope.png")


def tia_response(run, out):
    """The TIA bench's closed-loop transimpedance into the 1 pF column."""
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner in CORNERS:
        path = run / "spec/tia" / corner / "tia_response.txt"
        if not path.is_file():
            sys.exit(f"datasheet_plots: no {path}")
        data = numpy.loadtxt(path, ndmin=2)
        axis.semilogx(data[:, 0], 20 * numpy.log10(data[:, 1]), color=COLOURS[corner], label=corner)
    axis.axhline(20 * numpy.log10(2000), color="k", lw=0.8, ls="--")
    axis.axvline(250e6, color="k", lw=0.8, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z_T| (dB Ohm)")
    axis.set_title("TIA transimpedance into a 1 pF column and 250 fF (schematic)", fontsize=9)
    axis.set_ylim(40, 75)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "tia_response.png")


def column_spectrum(run, out):
    """The channel bench at tt: the TIA output's spectrum with the two rows' tones."""
    folder = run / "spec/channel/tt"
    record = read_record(folder / "channel_out.txt")
    found = figures(folder / "run.log")
    found.update(figures(folder / "post.log"))
    frequencies, amplitudes = spectrum(record)
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    shown = frequencies <= 500e6
    axis.plot(frequencies[shown] / 1e6, 20 * numpy.log10(numpy.maximum(amplitudes[shown], 1e-7) / 1e-3),
              color="0.3", lw=0.8)
    for row in (0, 1):
        frequency, amplitude = found[f"f_ring{row}_mhz"], found[f"tone{row}_mv"]
        axis.plot([frequency], [20 * numpy.log10(amplitude)], "o", color=("tab:blue", "tab:red")[row],
                  label=f"row {row}: {frequency:.1f} MHz, {amplitude:.1f} mV")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (dB mV)")
    axis.set_title("TIA output, 2 us record at tt, two rows (extracted pixels)", fontsize=9)
    axis.set_ylim(-60, 35)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "column_spectrum.png")


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/wicapring")
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc")
    out.mkdir(parents=True, exist_ok=True)
    frequency_against_capacitance(run, out)
    drift(run, out)
    slope(run, out)
    tia_response(run, out)
    column_spectrum(run, out)


if __name__ == "__main__":
    main()
