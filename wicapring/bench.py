"""Decks for the trim benches, built on signoff's header and netlist, one ngspice a deck."""

import concurrent.futures
import math
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Levels above the cells; signoff supplies every cell, the drawn pixel as extracted
LEVELS = ("spice/bias.spice", "spice/wicapring.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# Resistor mix for every die, the minimax over the nine drift runs (doc/failures.md, choosing MIX_NOM)
MIX_NOM = 5
RATIO_MAX = 127
RATIO_BITS = 7
MIX_BITS = 5
VREF_NOMINAL = 0.20
VREF_RANGE = (0.18, 0.22)

# Trim benches start from the operating point; the ring's enable rises at ENABLE_AT and its
# frequency has settled by SETTLE (supply's docstring).
ENABLE_AT = 20e-9
SETTLE = 0.15e-6

# Plate to plate at a 10 um gap, from the kit's TopMetal2 sidewall figure (227.3/(s + 1.893) aF/um
# over 40 um). Two abutted drawn pixels extract none across the guard, so this is kept as a bound.
PLATE_COUPLING = "0.76f"


class SimulationError(RuntimeError):
    """A run that did not give every figure that it was asked for."""


class Environment:
    """The corner and sample that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.pdk = Path(environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        self.runs = 0
        self.levels = LEVELS
        self.started = False
        self.count = threading.Lock()

    def start(self):
        """ngspice's start-up file for this folder: one thread, the kit's compiled models."""
        osdi = sorted((self.pdk / "libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise SimulationError(f"no compiled device models under {self.pdk}")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
        lines += [f"osdi {path}" for path in osdi]
        lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        self.started = True

    def simulate(self, name, body, figures):
        """Run one deck and return the figures it printed; every name in figures must be there."""
        if not self.started:
            self.start()
        with self.count:
            self.runs += 1
        deck = self.folder / f"{name}.sp"
        includes = [f".include {self.header}", f".include {self.netlist}"]
        includes += [f".include {ROOT / level}" for level in self.levels]
        deck.write_text(f"* {name}\n" + "\n".join(includes) + "\n" + body.strip() + "\n.end\n")
        log = self.folder / f"{name}.log"
        # No time-out here: the bench's own limit in the sign-off configuration ends a run that hangs.
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        # A singular matrix during gmin stepping is only a warning; one that stops the run also
        # prints an error.
        errors = [line for line in (result.stdout + result.stderr).split("\n")
                  if re.search(r"(?i)\berror\b|timestep too small", line)]
        if result.returncode != 0 or errors:
            raise SimulationError(f"{name}: ngspice failed (see {log}): " + "; ".join(errors[:3]))
        found = {}
        for line in result.stdout.split("\n"):
            match = FIGURE.match(line)
            if match:
                found[match[1].lower()] = float(match[2])
        missing = [figure for figure in figures if figure.lower() not in found]
        if missing:
            raise SimulationError(f"{name}: no {', '.join(missing)} in {log}")
        return {figure: found[figure.lower()] for figure in figures}

    def simulate_together(self, runs, workers=None):
        """Several independent decks side by side, one ngspice each (at most `workers` at once); their
        figures in the same order."""
        if not self.started:
            self.start()
        with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(runs), workers or len(runs))) as pool:
            futures = [pool.submit(self.simulate, name, body, figures) for name, body, figures in runs]
            return [future.result() for future in futures]


def bits(code, width):
    """The binary digits of a code, least significant first."""
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> index) & 1 for index in range(width)]


def pins(prefix, code, width, high="supply_s"):
    """Static pins through 1 kOhm from 0 or from a high source (the supply, or the enable edge)."""
    return [f"r{prefix}_{index} {high if value else '0'} {prefix}_{index} 1k"
            for index, value in enumerate(bits(code, width))]


def ratio_for(frequency, measured, code):
    """Scale a ratio code by a frequency ratio; f is close to proportional to the code."""
    if measured <= 0 or not math.isfinite(measured):
        raise SimulationError(f"no oscillation at ratio code {code}")
    return max(1, min(RATIO_MAX, round(code * frequency / measured)))


def frequency_measure(name, node, start, periods):
    """Control lines that measure a ring's mean frequency over a number of periods from a start time.

    The deck must first set the vector half to mid-supply."""
    return [f"meas tran {name}_period trig v({node}) val=$&half rise=1 td={start} "
            f"targ v({node}) val=$&half rise={periods + 1} td={start}",
            f"let {name}_value = {periods}/{name}_period/1e6",
            f'echo "{name}_mhz = $&{name}_value"']


def supply(level="{vdd}", vref=VREF_NOMINAL):
    """The supply through 1 Ohm and 1 nH, the ibias and vref pins, and the enable edge.

    A trim bench measures the ring in its steady state, so it starts from the row's operating point
    at full supply with the ring stopped, and enable_s rises at ENABLE_AT. In scratch runs (20 fF,
    100 MHz, doc/failures.md) the ring was within 0.01% of its final frequency 110 ns later at tt,
    ss_cold and ff_hot, where a start from a supply ramp took 0.35 us. Start-up from the supply ramp is the startup bench's."""
    return [f".param vsupply={level} vref={vref:.6g}",
            "vsupply supply_s 0 dc {vsupply}",
            "rsupply supply_s supply_l 1",
            "lsupply supply_l vdd 1n",
            f"venable enable_s 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 1e-9:.6g} {{vsupply}})",
            "vref_s vref_src 0 {vref}",
            "rvref vref_src vref 1k",
            "ibias_s 0 ibias 10u",
            "ribias ibias 0 10meg"]


def electrodes(plates, capacitances, shared=True):
    """The bench's model of the cell above each plate: passivation, double layer and saline.

    The double layer's charge-transfer resistance (1 GOhm) is there to give its node a DC path, and
    C_sen never falls below 1 aF, because a sensed capacitor of exactly zero once stopped ngspice
    with 'timestep too small' at ss_cold.

    With shared saline, the plates' spreading resistances meet in the solution that lies over both
    of them."""
    lines = []
    for index, (plate, capacitance) in enumerate(zip(plates, capacitances)):
        value = f"{max(capacitance, 1e-18):.6g}"
        lines.append(f"csen{index} {plate} surface{index} c={value}")
        lines.append(f"cdl{index} surface{index} layer{index} 160p")
        lines.append(f"rct{index} surface{index} layer{index} 1g")
        if shared and len(plates) > 1:
            lines.append(f"rspread{index} layer{index} solution 5.5k")
        else:
            lines.append(f"rspread{index} layer{index} 0 7.75k")
    if shared and len(plates) > 1:
        lines.append("rsolution solution 0 2.2k")
        lines.append(f"cplate {plates[0]} {plates[1]} {PLATE_COUPLING}")
    return lines


def row_pins(index, ratio, mix=MIX_NOM, enable=1, select=0):
    """A row's static pins: mix{index}_*, ratio{index}_*, en{index}_0 (on the enable edge) and sel{index}_0."""
    lines = pins(f"mix{index}", mix, MIX_BITS) + pins(f"ratio{index}", ratio, RATIO_BITS)
    return lines + pins(f"en{index}", enable, 1, high="enable_s") + pins(f"sel{index}", select, 1)


def row(index, ratio, mix=MIX_NOM, enable=1, select=0):
    """One row: its bias network and its pixel on the column, with static pins."""
    lines = row_pins(index, ratio, mix, enable, select)
    mix_pins = " ".join(f"mix{index}_{bit}" for bit in range(MIX_BITS))
    ratio_pins = " ".join(f"ratio{index}_{bit}" for bit in range(RATIO_BITS))
    lines.append(f"xbias{index} vref ibias {mix_pins} {ratio_pins} vp{index} vn{index} vdd 0 bias")
    lines.append(f"xpixel{index} en{index}_0 sel{index}_0 vp{index} vn{index} electrode{index} col tap ibias vdd 0 pixel")
    return lines


def row_diodes():
    """The mirror bank's row diodes and row decoupling, copied from the bank's schematic, with the
    row lines' wire loads."""
    text = (ROOT / "spice/mirror_bank.spice").read_text().lower()
    lines = []
    for name, node, model, ground in (("xdp", "vp", "sg13_lv_pmos", "vdd vdd"), ("xdn", "vn", "sg13_lv_nmos", "0 0")):
        match = re.search(rf"^{name}\s+{node}\s+{node}\s+\S+\s+\S+\s+{model}\s+(.*)$", text, re.M)
        if not match:
            raise SimulationError(f"no {node} row diode in spice/mirror_bank.spice")
        lines.append(f"{name} {node} {node} {ground} {model} {match[1]}")
    for name, node, ground in (("xcvp", "vp", "vdd"), ("xcvn", "vn", "0")):
        match = re.search(rf"^{name}\s+{node}\s+\S+\s+cap_cmim\s+(.*)$", text, re.M)
        if not match:
            raise SimulationError(f"no {node} decoupling in spice/mirror_bank.spice")
        lines.append(f"{name} {node} {ground} cap_cmim {match[1]}")
    return lines + ["cw_vp vp 0 50f", "cw_vn vn 0 50f"]


def pixel_on_current(current):
    """The pixel alone on an ideal row current through its row diodes, its column held at 0.55 V."""
    lines = pins("en", 1, 1, high="enable_s") + pins("sel", 0, 1) + row_diodes()
    lines += [f"irow_p vp 0 {current:.6g}", f"irow_n vdd vn {current:.6g}",
              "xpixel en_0 sel_0 vp vn electrode col tap ibias vdd 0 pixel",
              "ccol col 0 1p", "rcol col col_fixed 100", "vcol col_fixed 0 0.55", "ctap tap 0 40f"]
    return lines


def column():
    """The column with its wire load and TIA, and the self-test line with its load."""
    return ["xtia col out ibias vdd 0 tia", "cw_col col 0 1p", "cout out 0 250f", "cw_tap tap 0 40f"]
