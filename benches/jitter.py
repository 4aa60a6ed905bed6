#!/usr/bin/env python3
"""Period jitter of a pixel biased for 100 MHz at 25 fF, estimated from .noise, because ngspice has no periodic
noise analysis and its devices are silent in transient."""

import math
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from wicapring.bench import (ROOT, SETTLE, VREF_NOMINAL, VREF_RANGE, Environment, SimulationError,  # noqa: E402
                             column, electrodes, frequency_measure, ratio_for, row, supply)

TARGET_MHZ = 100.0
TOLERANCE = 0.02
CSEN = 25e-15
FIRST_CODE = 45
# the codes that the trim reached at the specification's corners
CORNER_CODES = {"tt": 45, "ss_cold": 61, "ff_hot": 34}
TRIMS = 3
TRIM_PERIODS = 10
# The first trim window holds its periods at 75% of the target when the corner's code is known,
# and at 60% when it is not (ss_cold runs 30 to 40% below tt at the same code).
KNOWN = 0.75
SLOWEST = 0.6
PERIODS = 20

# Period jitter is the spread of single periods about their mean over a record; noise slower than
# the record moves the whole record's frequency instead. The record is the customary sample of
# 10,000 periods.
RECORD_PERIODS = 10000
NOISE_START = 100.0
NOISE_STOP = 1e11
NOISE_POINTS = 20
PICO = 1e-12
FINE_POINTS = 400

# The ring's events in the order in which each one sets off the next, one period long. An event is
# a node leaving its rest level by DEPARTURE of its swing, and each window runs from one event to
# the next, so the windows fill the period.
DEPARTURE = 0.05
# half-width of the difference that takes a final slew
SPAN = 10e-12
EVENTS = (("x5", "rise"), ("x1", "fall"), ("detect", "rise"), ("reset", "fall"), ("electrode", "rise"),
          ("x3", "fall"), ("x4", "rise"), ("x5", "fall"), ("x1", "rise"), ("detect", "fall"),
          ("reset", "rise"), ("electrode", "fall"), ("x3", "rise"), ("x4", "fall"))
NODES = ("x1", "detect", "reset", "electrode", "x3", "x4", "x5")

# Devices that carry each slow edge, by their names in the ring's schematic. Every node rises on
# its own starving PMOS at I_D. The falls of x1, x3, x4, x5 and detect run through the trip NMOS,
# whose gate is the node before and still rising, and the starving NMOS where there is one.
CHARGING = {"x1": "XP1S", "detect": "XP2D", "electrode": "XP2S", "x3": "XP3S", "x4": "XP4S", "x5": "XP5S"}
DISCHARGING = {"x1": ("XN1", "XN1E", "XN1S"), "detect": ("XN2D",), "x3": ("XN3", "XN3S"), "x4": ("XN4", "XN4S"),
               "x5": ("XN5", "XN5S")}
# The reset inverter follows detect, which keeps charging at I_D until the electrode is let go, so
# the reset's fall counts as part of detect's rise. The reset's rise and the electrode's reset run
# on unstarved devices in a fraction of a slow edge's time, and their noise is left out.
FOLLOWERS = {("detect", "rise"): (("reset", "fall"),)}


class Windows:
    """The ring's event windows over whole periods of a transient."""

    def __init__(self, period, lengths, levels, swings, slopes, cycles):
        self.period = period
        self.lengths = lengths
        self.levels = levels
        self.swings = swings
        self.slopes = slopes
        self.cycles = cycles

    def index(self, node, direction):
        return EVENTS.index((node, direction))

    def length(self, node, direction):
        return self.lengths[self.index(node, direction)]

    def counted(self, node, direction):
        """The window over which an edge's noise counts: its own and those of the events that follow it."""
        return self.length(node, direction) + sum(self.length(*event) for event in FOLLOWERS.get((node, direction), ()))

    def level(self, node, direction, of=None):
        """Mean voltage of a node (the event's own by default) over the event's window."""
        return self.levels[self.index(node, direction)][of or node]

    def slew(self, node, direction):
        """Mean dV/dt of the event's node over its window."""
        index = self.index(node, direction)
        return self.swings[index] / self.lengths[index]

    def final_slew(self, node, direction):
        """dV/dt of the event's node where its window ends."""
        return self.slopes[self.index(node, direction)]


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SimulationError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    if any(len(line) != len(names) for line in lines[1:]):
        raise SimulationError(f"{path}: rows that do not match the {len(names)} names of its header")
    try:
        values = numpy.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: a row that is not numbers") from None
    if not numpy.all(numpy.isfinite(values)):
        raise SimulationError(f"{path}: a value that is not finite")
    missing = [column for column in columns if column.lower() not in names]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    if numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise SimulationError(f"{path}: its first column does not rise")
    return {column: values[:, names.index(column.lower())] for column in columns}


def crossings(time, values, level, direction):
    """Times at which a waveform crosses a level in one direction, by linear interpolation."""
    above = values > level
    steps = numpy.flatnonzero(above[1:] != above[:-1])
    steps = steps[above[steps + 1]] if direction == "rise" else steps[~above[steps + 1]]
    start, end = values[steps], values[steps + 1]
    return time[steps] + (level - start) / (end - start) * (time[steps + 1] - time[steps])


def mean_between(time, values, start, end):
    """Time average of a waveform from start to end."""
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.interp(points, time, values)
    return numpy.trapezoid(samples, points) / (end - start)


def edge_windows(time, waveforms, events=EVENTS, departure=DEPARTURE):
    """Each event window's mean length, node levels and swing, checked against the order of events."""
    missing = sorted({node for node, _ in events} - set(waveforms))
    if missing:
        raise SimulationError(f"no waveform of {', '.join(missing)}")
    marks = []
    for index, (node, direction) in enumerate(events):
        values = waveforms[node]
        low, high = values.min(), values.max()
        if high - low < 0.1:
            raise SimulationError(f"{node} swings {(high - low) * 1e3:.0f} mV only: the ring is not running")
        level = low + departure * (high - low) if direction == "rise" else high - departure * (high - low)
        marks += [(moment, index) for moment in crossings(time, values, level, direction)]
    marks.sort()

    # whole periods from the first event onwards
    first = next((position for position, (_, index) in enumerate(marks) if index == 0), None)
    if first is None:
        raise SimulationError(f"no {' '.join(events[0])} event")
    marks = marks[first:]
    cycles = (len(marks) - 1) // len(events)
    if cycles < 2:
        raise SimulationError(f"{cycles} whole periods only")
    marks = marks[:cycles * len(events) + 1]
    order = [index for _, index in marks]
    expected = [position % len(events) for position in range(len(marks))]
    if order != expected:
        position = next(position for position, (got, want) in enumerate(zip(order, expected)) if got != want)
        raise SimulationError(f"event {' '.join(events[order[position]])} at {marks[position][0] * 1e9:.3f} ns "
                              f"where {' '.join(events[expected[position]])} was due")

    times = numpy.array([moment for moment, _ in marks])
    lengths = numpy.diff(times).reshape(cycles, len(events)).mean(axis=0)
    period = (times[-1] - times[0]) / cycles
    levels, swings, slopes = [], [], []
    for index, (node, _) in enumerate(events):
        starts, ends = times[index:-1:len(events)], times[index + 1::len(events)]
        values = waveforms[node]
        levels.append({name: numpy.mean([mean_between(time, wave, start, end) for start, end in zip(starts, ends)])
                       for name, wave in waveforms.items()})
        swings.append(numpy.mean(numpy.interp(ends, time, values) - numpy.interp(starts, time, values)))
        slopes.append(numpy.mean(numpy.interp(ends + SPAN, time, values) - numpy.interp(ends - SPAN, time, values))
                      / (2 * SPAN))
    return Windows(period, lengths, levels, swings, slopes, cycles)


def weighted_integral(frequency, spectrum, window, record):
    """Integral of a one-sided spectrum seen by one window's charge in a record's spread of periods.

    A charge integrated over a window of length w weighs the spectrum by w^2 sinc^2(pi f w), and the
    record's mean, taken out of each period, by 1 - sinc^2(pi f T_rec). The result is divided by w^2,
    so white noise S gives S / (2 w). Above the last point the spectrum is taken as flat."""
    frequency, spectrum = numpy.asarray(frequency, float), numpy.asarray(spectrum, float)
    if frequency.size < 2 or frequency.shape != spectrum.shape or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("a spectrum needs two or more rising frequencies, one value each")
    if not numpy.all(numpy.isfinite(spectrum)) or numpy.any(spectrum < 0):
        raise ValueError("a spectrum must be finite and not negative")
    if window <= 0 or record <= window:
        raise ValueError(f"window {window:.3g} s and record {record:.3g} s")
    if frequency[0] * record > 0.1 or frequency[-1] * window < 10:
        raise ValueError(f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover a {window:.3g} s window "
                         f"in a {record:.3g} s record")
    decades = math.log10(frequency[-1] / frequency[0])
    grid = numpy.logspace(math.log10(frequency[0]), math.log10(frequency[-1]), int(decades * FINE_POINTS) + 1)
    values = numpy.interp(numpy.log(grid), numpy.log(frequency), spectrum)
    weight = numpy.sinc(grid * window) ** 2 * (1 - numpy.sinc(grid * record) ** 2)
    tail = spectrum[-1] / (2 * math.pi ** 2 * window ** 2 * frequency[-1])
    return numpy.trapezoid(values * weight, grid) + tail


def ring_nodes(netlist_text):
    """Vector names of the ring's nodes: flat in the drawn pixel's extraction, nested in its schematic."""
    flat = re.search(r"(?im)^\s*\.subckt\s+pixel\b", netlist_text) and re.search(r"\bxring_x1\b", netlist_text)
    names = {node: f"xpixel0.xring_{node}" if flat else f"xpixel0.xring.{node}" for node in NODES}
    names["electrode"] = "electrode0"
    return names


def ring_devices():
    """The ring schematic's device lines by instance name, upper case."""
    devices = {}
    for line in (ROOT / "spice/ring.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            devices[fields[0].upper()] = fields
    wanted = set(CHARGING.values()) | {name for names in DISCHARGING.values() for name in names}
    missing = sorted(wanted - set(devices))
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in spice/ring.spice")
    return devices


def copy_device(fields, name, nets, inside):
    """A ring device on the bench's nets; the nets not given get the prefix inside."""
    terminals = [nets.get(net, f"{inside}_{net}") for net in fields[1:5]]
    return f"{name} {' '.join(terminals)} {' '.join(fields[5:])}"


def transient_deck(code, vref, expected_mhz, periods, nodes=None, coarse=False):
    """One transient of the row at 25 fF from its operating point; with nodes, the ring's waveforms too."""
    stop = SETTLE + 1.25 * periods / (expected_mhz * 1e6)
    lines = supply(vref=vref) + row(0, code) + column() + electrodes(["electrode0"], [CSEN])
    saved = " ".join(f"v({name})" for name in (nodes or {}).values())
    lines += [".control", f"save v(xpixel0.ring_out) v(vdd) {saved}"] + ["option reltol=1e-3"] * coarse
    lines += [f"tran 10p {stop:.6g} 0 {'100p' if coarse else '20p'}",
              f"meas tran supply_mean avg v(vdd) from={SETTLE:.6g} to={stop:.6g}", "let half = supply_mean/2"]
    lines += frequency_measure("ring", "xpixel0.ring_out", SETTLE, periods)
    if nodes:
        lines += ["set wr_vecnames", "set wr_singlescale", f"wrdata ring_waves.txt {saved}"]
    return "\n".join(lines + [".endc"])


def probe_sources():
    """The sources that hold the probes, in the order of the noise deck's weighted sum."""
    sources = []
    for node in CHARGING:
        sources += [f"vcharge_{node}"] + [f"vdischarge_{node}"] * (node in DISCHARGING)
    return sources + ["vplate"]


def probes(windows, devices):
    """The ring's starving devices on the row lines, each held at the levels that its edge passes through.

    The copies load vp and vn as the ring's own six PMOS and four NMOS do, so the pixel stays out."""
    lines = []
    for node, instance in CHARGING.items():
        nets = {"vp": "vp0", "vdd": "vdd", node: f"charge_{node}"}
        lines.append(copy_device(devices[instance], f"xcharge_{node}", nets, f"charge_{node}"))
        lines.append(f"vcharge_{node} charge_{node} 0 dc {windows.level(node, 'rise'):.6g}")
    for node, instances in DISCHARGING.items():
        trigger = EVENTS[windows.index(node, "fall") - 1][0]
        nets = {node: f"discharge_{node}", trigger: f"trip_{node}", "vn": "vn0", "en": "vdd", "vss": "0"}
        lines += [copy_device(devices[instance], f"xdischarge_{node}_{instance.lower()}", nets, f"stack_{node}")
                  for instance in instances]
        lines.append(f"vtrip_{node} trip_{node} 0 dc {windows.level(node, 'fall', of=trigger):.6g}")
        lines.append(f"vdischarge_{node} discharge_{node} 0 dc {windows.level(node, 'fall'):.6g}")
    lines += electrodes(["plate"], [CSEN], shared=False)
    lines.append(f"vplate plate 0 dc {windows.level('electrode', 'rise'):.6g}")
    return lines


def noise_vectors(devices):
    """ngspice's names of the probes' own noise at the output, and the saline's."""
    names = [f"onoise_n.xcharge_{node}.n{devices[instance][5]}" for node, instance in CHARGING.items()]
    names += [f"onoise_n.xdischarge_{node}_{instance.lower()}.n{devices[instance][5]}"
              for node, instances in DISCHARGING.items() for instance in instances]
    return names + ["onoise_rspread0", "onoise_rct0"]


def bank_vectors():
    """ngspice's names of the bias bank's poly resistors' noise at the output."""
    names = []
    for line in (ROOT / "spice/bias_rbank.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "Xx" and fields[4] in ("rsil", "rhigh"):
            names.append(f"onoise_n.xbias0.xbank.{fields[0].lower()}.nr1")
    if not names:
        raise SimulationError("no rsil or rhigh in spice/bias_rbank.spice")
    return names


def noise_deck(name, code, vref, windows, devices, gains):
    """The row's bias network and the probes, and one .noise of the sum of the probe currents, each through its gain.

    This ngspice refuses .noise under KLU, so the noise run switches to the sparse solver."""
    lines = supply(vref=vref) + [line for line in row(0, code) if not line.startswith("xpixel")] + column()
    lines += probes(windows, devices)

    # weighted sum, a chain of current-controlled sources from the output down to ground
    sources = probe_sources()
    for index, source in enumerate(sources):
        top = "weighted" if index == 0 else f"weighted{index}"
        bottom = "0" if index == len(sources) - 1 else f"weighted{index + 1}"
        lines.append(f"hweight{index} {top} {bottom} {source} {gains[source]:.9g}")
    lines.append("vnoise_input noise_input 0 dc 0 ac 1")

    lines += [".control", "option sparse", "op"]
    for source in sources:
        lines += [f"let current = abs(i({source}))", f'echo "current_{source} = $&current"']
    lines += [f"noise v(weighted) vnoise_input dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
              "setplot noise1", "set wr_vecnames", "set wr_singlescale",
              f"wrdata {name}.txt onoise_spectrum " + " ".join(noise_vectors(devices) + bank_vectors()), ".endc"]
    return "\n".join(lines)


def edge_currents(windows, probe_currents):
    """Each slow edge's I_D from its probe, and each starved fall's current where its window ends.

    A charge error on a node shifts the rest of its edge, so it moves the next event by the charge
    over the node's current at that event. A fall's current ramps up with the trip NMOS's gate, so
    it is taken from the fall's final slew against the rise's mean slew, which runs at I_D."""
    currents = {}
    for node in CHARGING:
        currents[node] = probe_currents[f"vcharge_{node}"]
        if node in DISCHARGING:
            ratio = -windows.final_slew(node, "fall") / windows.slew(node, "rise")
            if ratio <= 0:
                raise SimulationError(f"{node}: its fall window does not fall or its rise window does not rise")
            currents[f"{node}_fall"] = currents[node] * ratio
    return currents


def period_gains(windows, currents):
    """Each probe current's weight in the period, in ps per ampere.

    A larger PMOS current shortens its node's rise and lengthens its fall. The NMOS current flows out of
    its holding source, so its gain has the PMOS's sign."""
    weights = {}
    for node in CHARGING:
        rise = windows.counted(node, "rise") / currents[node]
        fall = windows.counted(node, "fall") / currents[f"{node}_fall"] if node in DISCHARGING else 0.0
        weights[f"vcharge_{node}"] = (rise - fall) / PICO
        if node in DISCHARGING:
            weights[f"vdischarge_{node}"] = -fall / PICO
    weights["vplate"] = windows.counted("electrode", "rise") / currents["electrode"] / PICO
    return weights


def own_spectra(node, spectra, devices):
    """Own noise of the devices on one node's rise and on its starved fall, and of the saline on the electrode."""
    charging = spectra[f"onoise_n.xcharge_{node}.n{devices[CHARGING[node]][5]}"]
    falling = charging + sum(spectra[f"onoise_n.xdischarge_{node}_{instance.lower()}.n{devices[instance][5]}"]
                             for instance in DISCHARGING.get(node, ()))
    rising = charging + (spectra["onoise_rspread0"] + spectra["onoise_rct0"]) * (node == "electrode")
    return rising, falling


def period_jitter(windows, currents, unit, weighted, devices, record_periods=RECORD_PERIODS):
    """Uncorrelated and correlated period jitter in seconds.

    unit holds the noise run with every gain at 1, so each probe's own spectrum in A/sqrt(Hz), and
    weighted the run with the period gains, in ps/sqrt(Hz). Each edge's own noise counts over its own
    window. What the weighted output holds beyond the probes' own noise comes from the row, common to
    every edge, and counts over the whole period."""
    record = record_periods * windows.period
    unit = {name: values if name == "frequency" else values ** 2 for name, values in unit.items()}
    variance = 0.0
    for node in CHARGING:
        rising, falling = own_spectra(node, unit, devices)
        length = windows.counted(node, "rise")
        variance += (length / currents[node]) ** 2 * weighted_integral(unit["frequency"], rising, length, record)
        if node in DISCHARGING:
            length = windows.counted(node, "fall")
            variance += ((length / currents[f"{node}_fall"]) ** 2
                         * weighted_integral(unit["frequency"], falling, length, record))

    own = sum(weighted[name] ** 2 for name in noise_vectors(devices))
    common = numpy.clip(weighted["onoise_spectrum"] ** 2 - own, 0, None)
    correlated = weighted_integral(weighted["frequency"], common, windows.period, record) * PICO ** 2
    return math.sqrt(variance), math.sqrt(correlated)


def bank_jitter(windows, weighted, record_periods=RECORD_PERIODS):
    """The bias bank's resistors' part of the correlated jitter, in seconds.

    The bank sets the row current, so resistors that made no noise in .noise would hide part of the
    correlated term. That stops the bench."""
    bank = sum(weighted[name] ** 2 for name in bank_vectors())
    if not numpy.any(bank > 0):
        raise SimulationError("the bias bank's rsil and rhigh make no noise in .noise")
    record = record_periods * windows.period
    return math.sqrt(weighted_integral(weighted["frequency"], bank, windows.period, record)) * PICO


def trim(env):
    """Ratio code and vref for 100 MHz at 25 fF, by proportion, in coarse runs."""
    code = CORNER_CODES.get(env.corner, FIRST_CODE)
    expected = (KNOWN if env.corner in CORNER_CODES else SLOWEST) * TARGET_MHZ
    for attempt in range(TRIMS):
        body = transient_deck(code, VREF_NOMINAL, expected, TRIM_PERIODS, coarse=True)
        found = env.simulate(f"trim{attempt}", body, ["ring_mhz"])["ring_mhz"]
        better = ratio_for(TARGET_MHZ, found, code)
        if better == code or attempt == TRIMS - 1:
            break
        expected = 0.85 * found * better / code
        code = better
    vref = min(max(VREF_NOMINAL * TARGET_MHZ / found, VREF_RANGE[0]), VREF_RANGE[1])
    return code, vref, found * vref / VREF_NOMINAL


def main():
    env = Environment()
    devices = ring_devices()
    nodes = ring_nodes(env.netlist.read_text())

    # bias for 100 MHz at 25 fF, then the ring's edges at full accuracy
    code, vref, expected = trim(env)
    found = env.simulate("ring", transient_deck(code, vref, 0.9 * expected, PERIODS, nodes), ["ring_mhz"])["ring_mhz"]
    if abs(found / TARGET_MHZ - 1) > TOLERANCE:
        raise SimulationError(f"the ring runs at {found:.2f} MHz, not within {TOLERANCE:.0%} of {TARGET_MHZ:g} MHz")
    waves = read_table(env.folder / "ring_waves.txt", ["time"] + [f"v({name})" for name in nodes.values()])
    after = waves["time"] >= SETTLE
    windows = edge_windows(waves["time"][after], {node: waves[f"v({name})"][after] for node, name in nodes.items()})

    # the probes' own spectra and currents at unit gains, then the period's weighted sum
    sources = probe_sources()
    columns = ["frequency", "onoise_spectrum"] + noise_vectors(devices)
    printed = [f"current_{source}" for source in sources]
    found_currents = env.simulate("noise_unit", noise_deck("noise_unit", code, vref, windows, devices,
                                                           dict.fromkeys(sources, 1.0)), printed)
    unit = read_table(env.folder / "noise_unit.txt", columns)
    currents = edge_currents(windows, {source: found_currents[f"current_{source}"] for source in sources})
    env.simulate("noise_period", noise_deck("noise_period", code, vref, windows, devices,
                                            period_gains(windows, currents)), printed)
    weighted = read_table(env.folder / "noise_period.txt", columns + bank_vectors())
    uncorrelated, correlated = period_jitter(windows, currents, unit, weighted, devices)
    bank = bank_jitter(windows, weighted)

    print(f"trim_code = {code}")
    print(f"vref_mv = {vref * 1e3:.2f}")
    print(f"f_mhz = {found:.4f}")
    print(f"period_ns = {windows.period * 1e9:.4f}")
    print(f"periods = {windows.cycles}")
    print(f"i_d_ua = {numpy.mean([currents[node] for node in CHARGING]) * 1e6:.4f}")
    for node, direction in EVENTS:
        print(f"t_{node}_{direction}_ns = {windows.length(node, direction) * 1e9:.4f}")
    for node in DISCHARGING:
        print(f"i_{node}_fall_ua = {currents[f'{node}_fall'] * 1e6:.3f}")
    print(f"band_low_khz = {1 / (RECORD_PERIODS * windows.period) / 1e3:.3f}")
    print(f"uncorrelated_ps = {uncorrelated * 1e12:.4f}")
    print(f"correlated_ps = {correlated * 1e12:.4f}")
    print(f"correlated_bank_ps = {bank * 1e12:.4f}")
    print(f"period_jitter_ps = {math.hypot(uncorrelated, correlated) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        sys.exit(f"jitter: {error}")
