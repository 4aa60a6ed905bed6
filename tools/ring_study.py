#!/usr/bin/env python3
"""Ring topology study: each candidate ring alone on an ideal row current, at the three corners.

For each candidate it prints the slope at 0 and 50 fF with the current set for 100 MHz at that
point, the electrode's swing, where a 110 MHz ring at 25 fF lands when stepped to 50 fF, and
the TC at constant current at nine process and supply points (current set for 80 MHz at 27 C
and 1.20 V at each process corner, then held). With --pair it takes the victim's worst
100-cycle window against a neighbour landing 4 MHz above it on the shared saline."""

import argparse
import concurrent.futures
import math
import multiprocessing
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.windows import (WindowError, read_waveform, rising_edges, slowest_beat, window_frequencies,  # noqa: E402
                               worst_shift)

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CORNERS = {"tt": ("tt", 1.20, 27), "ss_cold": ("ss", 1.08, -20), "ff_hot": ("ff", 1.32, 85)}
SUPPLIES = (1.08, 1.20, 1.32)
TEMPS = (-20, 27, 85)
PLATE_FF = 18
PERIODS = 16
SETTLE = 0.15e-6
TRIMS = 3

# pair at a 4 MHz landing, as the crosstalk bench takes it
VICTIM_HZ = 90e6
LANDING_HZ = 4e6
CYCLES = 100
EXTRA_CYCLES = 60
PAIR_SETTLE = 0.6e-6
# The pull at a 4 MHz landing moves steeply with the gap, so the neighbour is trimmed closer than
# the usual 0.3%.
NEIGHBOUR_TOLERANCE = 0.001
FIT_SLOPE = 424
# a pair closer than this ran locked
LOCKED_MHZ = 0.1

# single-threshold stage: starving PMOS at I, trip NMOS onto a starving NMOS of k I
# sensed stage with reset: detector at I, inverter, NMOS reset of the electrode to vss
CANDIDATES = {
    "single_threshold": dict(sensed="threshold", k=2, load_ff=6, trip=(1.0, 1.0)),
    "reset_6ff": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5)),
    "reset_4ff": dict(sensed="reset", k=4, load_ff=4, trip=(0.5, 0.5)),
    "reset_4ff_0p3u": dict(sensed="reset", k=4, load_ff=4, trip=(0.5, 0.5), reset=(0.3, 0.13)),
    "reset_4ff_starved8": dict(sensed="reset", k=4, load_ff=4, trip=(0.5, 0.5), starved_reset=8),
    "reset_4ff_0p3u_1u": dict(sensed="reset", k=4, load_ff=4, trip=(0.5, 0.5), reset=(0.3, 1.0)),
    # drawn pixel's loads: 2 fF MIM and about 6 fF of wiring a node, 23 fF on the plate
    "drawn": dict(sensed="reset", k=4, load_ff=8, trip=(0.5, 0.5), plate_ff=23),
    # starved resets, no MIMs, the hold lengthened on the detector node
    "drawn_6ff": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23),
    "drawn_0p3u": dict(sensed="reset", k=4, load_ff=8, trip=(0.5, 0.5), plate_ff=23, reset=(0.3, 0.13)),
    "drawn_6ff_0p3u": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, reset=(0.3, 0.13)),
    "drawn_6ff_0p5u": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, reset=(0.5, 0.13)),
    "starved8": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, starved_reset=8),
    "starved4_hold6": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, starved_reset=4,
                           detect_ff=6),
    "starved4_hold12": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, starved_reset=4,
                            detect_ff=12),
    "starved3_hold12": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, starved_reset=3,
                            detect_ff=12),
    # clamp opened from x3, soft reset from a steered limiter of n I_D, then the hard pair
    "clamp_steered4": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, clamp=True,
                           steered_reset=4),
    "clamp_steered4_plate10": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=10, clamp=True,
                                   steered_reset=4),
    "clamp_steered2": dict(sensed="reset", k=4, load_ff=6, trip=(0.5, 0.5), plate_ff=23, clamp=True,
                           steered_reset=2),
}

# semaphore on ngspice processes, shared by the pool's workers
SLOTS = None


class StudyError(RuntimeError):
    pass


def mos(name, drain, gate, source, bulk, kind, width, length, copies=1):
    area, perimeter = width * 0.29, 2 * width + 0.58
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width}u l={length}u ng=1 m={copies} "
            f"as={area:.3g}p ad={area:.3g}p ps={perimeter:.3g}u pd={perimeter:.3g}u")


def reset_pull_down(candidate, node):
    """The electrode's reset: a plain NMOS, or one in series with a starving NMOS of n I."""
    width, length = candidate.get("reset", (1, 0.13))
    if candidate.get("steered_reset"):
        return steered_reset(candidate, node)
    copies = candidate.get("starved_reset")
    if not copies:
        return [mos("NR", node, "reset", "vss", "vss", "nmos", width, length)]
    return [mos("NR", node, "reset", "limit", "vss", "nmos", width, length),
            mos("NL", "limit", "vn", "vss", "vss", "nmos", 4, 1, copies)]


def steered_reset(candidate, node):
    """Soft reset through a limiter of n I_D, finished by two series switches once b1 has turned."""
    copies = candidate["steered_reset"]
    return [
        # limiter, the starving NMOS's 4u/1u once for each I_D
        mos("NL", "limit", "vn", "vss", "vss", "nmos", 4, 1, copies),
        # Minimum-length switches. The PMOS keeps the limiter's current flowing from vdd while
        # the reset is off, so its drain never collapses and its channel charge does not come
        # off the electrode at turn-on. It costs n I_D of supply current all the time.
        mos("NR", node, "reset", "limit", "vss", "nmos", 1, 0.13),
        mos("PR", "limit", "reset", "vdd", "vdd", "pmos", 1, 0.13),
        # hard pair, the reset switch on the electrode so that b1 high during the ramp adds no
        # capacitance there
        mos("NH", node, "reset", "hard", "vss", "nmos", 1, 0.13),
        mos("NB", "hard", "b1", "vss", "vss", "nmos", 1, 0.13),
    ]


def ring(candidate):
    nodes = ["x1", "electrode", "x3", "x4", "x5"]
    trip_w, trip_l = candidate["trip"]
    lines = []
    for stage, node in enumerate(nodes):
        before = nodes[stage - 1]
        clamped = node == "electrode" and candidate.get("clamp")
        lines.append(mos(f"PS{stage}", "charge" if clamped else node, "vp", "vdd", "vdd", "pmos", 8, 1))
        if clamped:
            # Minimum-length switch, opened through a minimum inverter once x3 has fallen, so the
            # electrode stops near its trip and the reset dumps less charge.
            lines += [mos("PC", node, "open", "charge", "vdd", "pmos", 1, 0.13),
                      mos("NO", "open", "x3", "vss", "vss", "nmos", 0.3, 0.13),
                      mos("PO", "open", "x3", "vdd", "vdd", "pmos", 0.6, 0.13)]
        if node == "electrode" and candidate["sensed"] == "reset":
            lines += [mos("PD", "detect", "vp", "vdd", "vdd", "pmos", 8, 1),
                      mos("ND", "detect", before, "vss", "vss", "nmos", trip_w, trip_l),
                      mos("PI", "reset", "detect", "vdd", "vdd", "pmos", 1, 0.13),
                      mos("NI", "reset", "detect", "vss", "vss", "nmos", 0.5, 0.13),
                      *reset_pull_down(candidate, node)]
        else:
            lines += [mos(f"NW{stage}", node, before, f"n{stage}", "vss", "nmos", trip_w, trip_l),
                      mos(f"NS{stage}", f"n{stage}", "vn", "vss", "vss", "nmos", 4, 1, candidate["k"])]
        if node != "electrode":
            lines.append(f"C{stage} {node} vss {candidate['load_ff']}f")
    lines.append(f"Cplate electrode vss {candidate.get('plate_ff', PLATE_FF)}f")
    if candidate.get("detect_ff"):
        lines.append(f"Cdetect detect vss {candidate['detect_ff']}f")
    lines += [mos("BN1", "b1", "x4", "vss", "vss", "nmos", 0.3, 0.26), mos("BP1", "b1", "x4", "vdd", "vdd", "pmos", 0.6, 0.26),
              mos("BN2", "out", "b1", "vss", "vss", "nmos", 1, 0.13), mos("BP2", "out", "b1", "vdd", "vdd", "pmos", 2, 0.13),
              "Cout out vss 10f"]
    return lines


def deck(candidate, process, vdd, temp, current, sensed_ff, expected):
    stop = SETTLE + 2.2 * PERIODS / expected
    lines = ["* ring study", f".lib cornerMOSlv.lib mos_{process}"] + ring(candidate)

    # row diodes on an ideal current, supply through 1 Ohm and 1 nH, the electrode model
    lines += [f"Iip vp 0 pwl(0 0 50n {current:.6g})", mos("DP", "vp", "vp", "vdd", "vdd", "pmos", 8, 1),
              f"Iin vdd vn pwl(0 0 50n {current:.6g})", mos("DN", "vn", "vn", "vss", "vss", "nmos", 4, 1),
              "Cvp vp vdd 1p", "Cvn vn 0 1p",
              f"Vs supply 0 pwl(0 0 50n {vdd})", "Rs supply supply_l 1", "Ls supply_l vdd 1n", "Vss vss 0 0",
              "Cd vdd 0 400f",
              f"Csen electrode surface {sensed_ff}f", "Cdl surface layer 160p", "Rct surface layer 1g",
              "Rspread layer 0 7.75k"]
    lines += [".control", "set num_threads=1", f"option temp={temp} reltol=1e-4 method=gear",
              "save out electrode vdd", f"tran 20p {stop:.4g} 0 20p",
              f"meas tran t1 when v(out)={vdd / 2} rise=1 td={SETTLE}",
              f"meas tran t2 when v(out)={vdd / 2} rise={PERIODS + 1} td={SETTLE}",
              f"let f = {PERIODS}/(t2-t1)",
              f"meas tran low min v(electrode) from={SETTLE}",
              f"meas tran high max v(electrode) from={SETTLE}",
              'echo "RESULT $&f $&low $&high"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pair_deck(candidate, process, vdd, temp, currents, sensed_ff, shared, stop=1.6e-6, waveforms=False):
    """Victim and neighbour rings, each on its own ideal row current; the saline shared or not."""
    start = 0.6e-6
    lines = ["* ring pair", f".lib cornerMOSlv.lib mos_{process}", ".subckt candidate vp vn electrode out vdd vss"]
    lines += ring(candidate) + [".ends"]
    for name, current, capacitance in zip(("victim", "neighbour"), currents, sensed_ff):
        lines += [f"Iip{name} vp{name} 0 pwl(0 0 50n {current:.6g})",
                  mos(f"DP{name}", f"vp{name}", f"vp{name}", "vdd", "vdd", "pmos", 8, 1),
                  f"Iin{name} vdd vn{name} pwl(0 0 50n {current:.6g})",
                  mos(f"DN{name}", f"vn{name}", f"vn{name}", "0", "0", "nmos", 4, 1),
                  f"Cvp{name} vp{name} vdd 1p", f"Cvn{name} vn{name} 0 1p",
                  f"X{name} vp{name} vn{name} electrode{name} out{name} vdd 0 candidate",
                  f"Csen{name} electrode{name} surface{name} {capacitance}f",
                  f"Cdl{name} surface{name} layer{name} 160p", f"Rct{name} surface{name} layer{name} 1g",
                  f"Rspread{name} layer{name} solution 5.5k" if shared else f"Rspread{name} layer{name} 0 7.75k"]
    lines += ["Rsolution solution 0 2.2k"] * shared
    lines += [f"Vs supply 0 pwl(0 0 50n {vdd})", "Rs supply supply_l 1", "Ls supply_l vdd 1n", "Cd vdd 0 800f"]
    lines += [".control", "set num_threads=1", f"option temp={temp} reltol=1e-4 method=gear",
              "save outvictim outneighbour", f"tran 20p {stop:.6g} 0 20p"]
    if waveforms:
        lines += ["wrdata victim.txt v(outvictim)", "wrdata neighbour.txt v(outneighbour)", 'echo "RESULT written"']
        return "\n".join(lines + [".endc", ".end"]) + "\n"
    for name in ("victim", "neighbour"):
        lines += [f"meas tran {name}1 when v(out{name})={vdd / 2} rise=1 td={start}",
                  f"meas tran {name}2 when v(out{name})={vdd / 2} rise=61 td={start}",
                  f"let f{name} = 60/({name}2-{name}1)"]
    lines += ['echo "RESULT $&fvictim $&fneighbour"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def share_slots(slots):
    global SLOTS
    SLOTS = slots


def ngspice(folder, text):
    """One ngspice run in a folder holding the kit's .spiceinit, inside the shared limit on processes."""
    init = (PDK / "libs.tech/ngspice/.spiceinit").read_text()
    init = init.replace("$PDK_ROOT/$PDK", str(PDK)).replace("$PDK_ROOT/ihp-sg13g2", str(PDK))
    (Path(folder) / ".spiceinit").write_text(init)
    (Path(folder) / "study.sp").write_text(text)
    if SLOTS is None:
        return subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True)
    with SLOTS:
        return subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True)


def run_deck(text, pattern):
    with tempfile.TemporaryDirectory() as folder:
        result = ngspice(folder, text)
    return re.search(pattern, result.stdout)


def pull(name, corner):
    """The victim's shift when the shared saline joins it to a 110 MHz neighbour stepped to 50 fF."""
    candidate = CANDIDATES[name]
    process, vdd, temp = CORNERS[corner]
    victim, _ = trim(candidate, process, vdd, temp, 90e6, 25, 8e-6)
    neighbour, _ = trim(candidate, process, vdd, temp, 110e6, 25, 10e-6)
    found = []
    for shared in (False, True):
        match = run_deck(pair_deck(candidate, process, vdd, temp, (victim, neighbour), (25, 50), shared),
                         r"RESULT (\S+) (\S+)")
        if not match:
            raise StudyError(f"{name}: no pair frequencies at {corner}")
        found.append([float(value) / 1e6 for value in match.groups()])
    (alone, landing), (joined, _) = found
    return name, corner, {"landing_mhz": landing, "gap_mhz": landing - alone, "pull_khz": (joined - alone) * 1e3}


def pair_edges(candidate, process, vdd, temp, currents, sensed_ff, stop):
    """Rising edges of the victim's and the neighbour's outputs after the settle, saline shared."""
    with tempfile.TemporaryDirectory() as folder:
        result = ngspice(folder, pair_deck(candidate, process, vdd, temp, currents, sensed_ff, True, stop, True))
        if "RESULT written" not in result.stdout:
            raise StudyError(f"pair at {process}, {sensed_ff} fF did not finish")
        return [rising_edges(*read_waveform(Path(folder) / f"{name}.txt"), vdd / 2, start=PAIR_SETTLE)
                for name in ("victim", "neighbour")]


def mean_frequency(edges):
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pair_pull(name, corner):
    """The victim's worst 100-cycle window when a neighbour landing 4 MHz above it steps from 25 to 50 fF."""
    candidate = CANDIDATES[name]
    process, vdd, temp = CORNERS[corner]
    victim, victim_hz = trim(candidate, process, vdd, temp, VICTIM_HZ, 25, 8e-6)
    neighbour, neighbour_hz = trim(candidate, process, vdd, temp, victim_hz + LANDING_HZ, 50, victim * 1.3,
                                   NEIGHBOUR_TOLERANCE)

    # reference and case side by side
    stop = PAIR_SETTLE + 1.04 * (CYCLES + EXTRA_CYCLES + 1) / victim_hz
    with concurrent.futures.ThreadPoolExecutor(2) as threads:
        reference, case = threads.map(
            lambda stepped: pair_edges(candidate, process, vdd, temp, (victim, neighbour), (25, stepped), stop),
            (25, 50))

    windows = [window_frequencies(record[0], CYCLES) for record in (reference, case)]
    victim_reference, victim_case, neighbour_case = (mean_frequency(edges)
                                                     for edges in (reference[0], case[0], case[1]))
    beat, order = slowest_beat(victim_case, neighbour_case)
    return name, corner, {
        "victim_ua": victim * 1e6, "neighbour_ua": neighbour * 1e6,
        "victim_alone_mhz": victim_hz / 1e6, "neighbour_alone_mhz": neighbour_hz / 1e6,
        "victim_mhz_reference": victim_reference / 1e6, "victim_mhz_case": victim_case / 1e6,
        "neighbour_mhz_case": neighbour_case / 1e6, "gap_mhz": (neighbour_case - victim_case) / 1e6,
        "beat_cycles": victim_case / max(beat, 1.0), "beat_order": order,
        "windows": min(len(found) for found in windows),
        "mean_shift_khz": abs(victim_case - victim_reference) / 1e3,
        "pull_khz": worst_shift(*windows) / 1e3}


def simulate(candidate, corner, vdd, temp, current, sensed_ff, expected=100e6):
    """Frequency and electrode swing; a window sized for the expected frequency, then a longer one."""
    for guess in (expected, expected / 3):
        with tempfile.TemporaryDirectory() as folder:
            result = ngspice(folder, deck(candidate, corner, vdd, temp, current, sensed_ff, guess))
        match = re.search(r"RESULT (\S+) (\S+) (\S+)", result.stdout)
        if match:
            return tuple(float(value) for value in match.groups())
    raise StudyError(f"no frequency at {corner}, {vdd} V, {temp} C, {current * 1e6:.3g} uA, {sensed_ff} fF")


def trim(candidate, corner, vdd, temp, target, sensed_ff, current, tolerance=0.003):
    """Row current for a target frequency, by proportion; the frequency returned is measured at it."""
    for _ in range(TRIMS):
        frequency = simulate(candidate, corner, vdd, temp, current, sensed_ff, target)[0]
        if abs(frequency / target - 1) < tolerance:
            return current, frequency
        current *= (target / frequency) ** 1.1
    return current, simulate(candidate, corner, vdd, temp, current, sensed_ff, target)[0]


def slope_and_landing(name, corner):
    candidate = CANDIDATES[name]
    process, vdd, temp = CORNERS[corner]
    figures, current = {}, 12e-6
    for point, neighbour in ((50, 47.5), (0, 2.5)):
        current, centre = trim(candidate, process, vdd, temp, 100e6, point, current)
        other, low, high = simulate(candidate, process, vdd, temp, current, neighbour)
        figures[f"slope_khz_per_ff_c{point}"] = abs(other - centre) / 2.5 / 1e3
        figures[f"current_ua_c{point}"] = current * 1e6
        figures[f"electrode_low_v_c{point}"], figures[f"electrode_high_v_c{point}"] = low, high
    current, _ = trim(candidate, process, vdd, temp, 110e6, 25, current * 1.4)
    figures["landing_mhz"] = simulate(candidate, process, vdd, temp, current, 50, 90e6)[0] / 1e6
    return name, corner, figures


def temperature_coefficients(name, process):
    candidate = CANDIDATES[name]
    current, _ = trim(candidate, process, 1.20, 27, 80e6, 25, 8e-6)
    figures = {"current_ua_80mhz": current * 1e6}
    for vdd in SUPPLIES:
        low, middle, high = (simulate(candidate, process, vdd, temp, current, 25, 70e6)[0] for temp in TEMPS)
        figures[f"tc_ppm_{process}_{vdd:.2f}v".replace(".", "p")] = (high - low) / (TEMPS[2] - TEMPS[0]) / middle * 1e6
    return name, process, figures


def locked(figures):
    """The two rings ran at one frequency: the pull is the whole gap and says nothing of the slope."""
    return figures["gap_mhz"] < LOCKED_MHZ


def pull_fit(names, corners, slopes, pulls):
    """Pull against slope at each corner over the candidates whose pair did not lock."""
    for name in names:
        for corner in corners:
            if locked(pulls[name, corner]):
                print(f"{name}_locked_{corner} = 1")
    print(f"# fit at each corner over the pairs that did not lock: pull_khz = A (slope_50 / {FIT_SLOPE})^n,")
    print("# slope_50 being the candidate's slope at 50 fF at that corner with the bias set for 100 MHz,")
    print("# log-log least squares")
    for corner in corners:
        kept = [name for name in names if not locked(pulls[name, corner])]
        if len(kept) < 2:
            print(f"# {corner}: fewer than two pairs did not lock, no fit")
            continue
        ratios = numpy.log([slopes[name, corner]["slope_khz_per_ff_c50"] / FIT_SLOPE for name in kept])
        found = numpy.log([max(pulls[name, corner]["pull_khz"], 1e-3) for name in kept])
        power, offset = numpy.polyfit(ratios, found, 1)
        print(f"# {corner}: {', '.join(kept)}")
        print(f"fit_a_khz_{corner} = {math.exp(offset):.4g}")
        print(f"fit_n_{corner} = {power:.4g}")
        for target in (100, 60):
            print(f"fit_slope_50_for_{target}khz_{corner} = {FIT_SLOPE * (target / math.exp(offset)) ** (1 / power):.4g}")


def refit(path, names, corners):
    """The fit again from the figures of a recorded pair study."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    slopes, pulls = {}, {}
    for name in names:
        for corner in corners:
            try:
                slopes[name, corner] = {"slope_khz_per_ff_c50": figures[f"{name}_slope_khz_per_ff_c50_{corner}"]}
                pulls[name, corner] = {key: figures[f"{name}_{key}_{corner}"] for key in ("gap_mhz", "pull_khz")}
            except KeyError as missing:
                raise StudyError(f"{path} has no figure {missing}") from None
    pull_fit(names, corners, slopes, pulls)



def pair_study(names, corners, jobs):
    began = time.monotonic()
    slots = multiprocessing.Semaphore(jobs)
    with concurrent.futures.ProcessPoolExecutor(jobs + 1, initializer=share_slots, initargs=(slots,)) as pool:
        pulls = [pool.submit(pair_pull, name, corner) for name in names for corner in corners]
        slopes = [pool.submit(slope_and_landing, name, corner) for name in names for corner in corners]
        pulls = {(name, corner): figures for name, corner, figures in (job.result() for job in pulls)}
        slopes = {(name, corner): figures for name, corner, figures in (job.result() for job in slopes)}

    for name in names:
        print(f"# {name}: {CANDIDATES[name]}")
        for corner in corners:
            for key, value in {**slopes[name, corner], **pulls[name, corner]}.items():
                print(f"{name}_{key}_{corner} = {value:.4g}")
        least = min(slopes[name, corner][f"slope_khz_per_ff_c{point}"] for corner in corners for point in (0, 50))
        print(f"{name}_least_slope_khz_per_ff = {least:.4g}")
        print(f"{name}_worst_pull_khz = {max(pulls[name, corner]['pull_khz'] for corner in corners):.4g}")

    pull_fit(names, corners, slopes, pulls)
    print(f"wall_minutes = {(time.monotonic() - began) / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--candidates", nargs="*", default=["single_threshold", "reset_6ff", "reset_4ff"])
    parser.add_argument("--pull", action="store_true", help="victim pull through the shared saline")
    parser.add_argument("--pair", action="store_true",
                        help="slope, and the worst 100-cycle pull at a 4 MHz landing, with a fit of pull to slope")
    parser.add_argument("--refit", metavar="FILE", help="the pair study's fit again from a recorded run")
    parser.add_argument("--no-tc", action="store_true", help="slope and landing only")
    parser.add_argument("--corners", nargs="*", default=["tt"], choices=list(CORNERS), help="corners of the pull")
    arguments = parser.parse_args()

    if arguments.refit:
        refit(arguments.refit, arguments.candidates, arguments.corners)
        return

    if arguments.pair:
        pair_study(arguments.candidates, arguments.corners, arguments.jobs)
        return

    if arguments.pull:
        with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
            results = [job.result() for job in [pool.submit(pull, name, corner)
                                                       for name in arguments.candidates for corner in arguments.corners]]
        for name, corner, figures in results:
            print(f"# {name}: {CANDIDATES[name]}")
            for key, value in figures.items():
                print(f"{name}_{key}_{corner} = {value:.4g}")
        return

    with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(slope_and_landing, name, corner) for name in arguments.candidates for corner in CORNERS]
        jobs += [pool.submit(temperature_coefficients, name, CORNERS[corner][0])
                 for name in arguments.candidates for corner in CORNERS if not arguments.no_tc]
        results = [job.result() for job in jobs]

    for name in arguments.candidates:
        print(f"# {name}: {CANDIDATES[name]}")
        coefficients = []
        for owner, place, figures in results:
            if owner != name:
                continue
            for key, value in figures.items():
                label = key if key.startswith("tc_") or key.startswith("current_ua_80") else f"{key}_{place}"
                if key.startswith("current_ua_80"):
                    label = f"{key}_{place}"
                print(f"{name}_{label} = {value:.4g}")
                if key.startswith("tc_"):
                    coefficients.append(value)
        if coefficients:
            print(f"{name}_tc_band_ppm = {max(coefficients) - min(coefficients):.4g}")
        slopes = [value for owner, place, figures in results if owner == name
                  for key, value in figures.items() if key.startswith("slope_")]
        landings = [figures["landing_mhz"] for owner, place, figures in results if owner == name and "landing_mhz" in figures]
        print(f"{name}_least_slope_khz_per_ff = {min(slopes):.4g}")
        print(f"{name}_lowest_landing_mhz = {min(landings):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, WindowError) as error:
        sys.exit(f"ring_study: {error}")
