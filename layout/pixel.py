#!/usr/bin/env python3
"""Pixel layout drawn from the schematic: kit PCells in three bands with each ring stage in a column, and
Metal3 tracks that run only as far as their pins.

Run from the project's root: python3 layout/pixel.py [--pair]. The devices, their sizes and their nets
come from spice/pixel.spice and the subcircuits that it instantiates, so a changed ring redraws as is."""

import json
import os
import re
import subprocess
import sys
from collections import defaultdict
from itertools import permutations
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
WORK = ROOT / "build/layout_work"
OUT = ROOT / "build/gds"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# cell, plate and guard (um)
CELL = 50.0
PLATE = 40.0
GUARD = 2.0
SLIT = (2.8, 20.0)
PORTS = ["en", "sel", "vp", "vn", "electrode", "col", "tap", "ibias", "vdd", "vss"]
ROW_LINES = ["en", "sel", "vp", "vn"]
BIAS = {"vp", "vn"}
POWER = {"vdd", "vss"}

# Metal4 straps on the left edge, outermost first. vss sits under the guard so the guard drops onto it.
STRAPS = {"vss": 1.0, "ibias": 1.9, "tap": 2.8, "col": 3.7, "vdd": 4.6}
STRAP_WIDTH = 0.6

# routing grid
WIRE = 0.22
PITCH = 0.44
VIA = 0.19
FIRST_X = 5.6
GATE_OFFSET = 0.88

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "vmim": (129, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0), "nwell": (31, 0)}
PIN_LAYERS = {"m3": 30, "m4": 50, "tm2": 134}
SLIT_LAYER = (134, 24)

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
MIM = {"cap_cmim": "cmim"}


# netlist

def read_subcircuits(paths):
    """Every subcircuit in the files: ports and element lines."""
    subcircuits, current = {}, None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = line.lower().split()
            if words[0] == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current["elements"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets=None, path=""):
    """Kit devices of a subcircuit with nets named in the top cell's terms."""
    cell = subcircuits[name]
    nets = nets or {port: port for port in cell["ports"]}
    devices = []
    for words in cell["elements"]:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        connected = [nets.get(net, f"{path}{net}") if net not in ("0", "gnd") else "vss" for net in plain[1:-1]]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], connected))
            devices += flatten(subcircuits, model, inner, f"{path}{plain[0]}/")
        elif model in MOS:
            drain, gate, source, bulk = connected
            devices.append({"name": f"{path}{plain[0]}", "kind": MOS[model], "d": drain, "g": gate, "s": source,
                            "b": bulk, "w": params["w"], "l": params["l"], "ng": int(params.get("ng", 1)),
                            "m": int(params.get("m", 1)), "block": path.strip("/")})
        elif model in MIM:
            devices.append({"name": f"{path}{plain[0]}", "kind": "cmim", "top": connected[0], "bottom": connected[1],
                            "w": params["w"], "l": params["l"], "m": int(params.get("m", 1)), "block": path.strip("/")})
        elif plain[0][0] in "cr" and model not in subcircuits:
            raise SystemExit(f"{plain[0]} in {name} is no kit device: move it out of the drawn subcircuit")
        else:
            raise SystemExit(f"unknown model {model} in {name}")
    return devices


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", value)
    return float(match[1]) * scale.get(match[2], 1e6)


# kit PCells, each made in its own KLayout process

def pcell_main(name, params, out):
    folder = PDK / "libs.tech/klayout/python"
    sys.path[:0] = [str(folder), str(folder / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "SG13_dev", json.loads(params))
    cell.flatten(True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out, options)


def pcell(name, params):
    """GDS of one PCell, made once and kept under build/layout_work/pcells."""
    import gdstk
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    path = WORK / "pcells" / f"{key}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        python = os.environ.get("PYTHON_EXE", sys.executable)
        environment = dict(os.environ, KLAYOUT_PATH=str(PDK / "libs.tech/klayout"))
        subprocess.run([python, __file__, "--pcell", name, json.dumps(params), str(path)], check=True,
                       env=environment, capture_output=True)
    library = gdstk.read_gds(str(path))
    top = [cell for cell in library.top_level() if not cell.name.startswith("$$$")][0]
    # Drawing layers only: the PCells' own pins and text would become ports in the extraction. The
    # ntap's nBuLay is dropped because it leaves slivers (NBL.a) against the buried layer that the
    # kit generates under a wide NWell.
    polygons = [polygon for polygon in top.polygons if polygon.datatype == 0 and polygon.layer not in (32, 63)]
    cell = gdstk.Cell(key)
    cell.add(*polygons)
    return cell


def shapes(cell, layer):
    """Bounding boxes of a layer's merged shapes, left to right."""
    import gdstk
    polygons = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]
    boxes = []
    for polygon in gdstk.boolean(polygons, [], "or"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


# drawing

class Drawing:
    def __init__(self, name, labels=True):
        import gdstk
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)
        self.cells = []
        self.labels = labels
        self.ports = []

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
        self.cell.add(self.gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                           layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y):
        if cell not in self.cells:
            self.cells.append(cell)
        self.cell.add(self.gdstk.Reference(cell, (x, y)))

    def label(self, layer, text, x, y, size=0.3):
        self.ports.append((layer, text, x, y, size))
        if not self.labels:
            return
        number = PIN_LAYERS[layer]
        self.box((number, 2), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cell.add(self.gdstk.Label(text, (x, y), layer=number, texttype=25))


class Band:
    """Groups of one device type side by side over their tap strips, tops aligned so that every pin
    drops the same short way into the channel.

    A band is drawn in its own cell with its tap strips at y = 0, so its height is known before it is
    placed. A flipped band is placed mirrored, above its channel. Sources on the group's supply run
    straight into the tap strip, and nets listed in down leave from the bottom of their strips for the
    channel under the band."""

    def __init__(self, name, groups, flipped=False, down=(), gate=PITCH):
        self.name, self.groups, self.flipped, self.down, self.gate = name, groups, flipped, set(down), gate
        self.drops = []  # (net, x, local y of the via, +1 into the band's channel or -1 into the one below)
        self.pins = defaultdict(list)  # device name -> x of its pins

    def draw(self, cell_name, x0):
        drawing = Drawing(cell_name)
        tallest = max(microns(device["w"]) / device["ng"] for group in self.groups for device in group["devices"])
        kinds = {group["kind"] for group in self.groups}
        base = max({"nmos": 1.28, "pmos": 1.7}[kind] for kind in kinds)
        self.top = base + tallest
        self.rail = {"nmos": 0.39, "pmos": 0.5}[kinds.pop()] if len(kinds) == 1 else None
        x = x0
        for group in self.groups:
            kind = group["kind"]
            self.power = {"nmos": "vss", "pmos": "vdd"}[kind]
            start = x
            x += 0.44
            for device in group["devices"]:
                x = max(x, device.get("x", x))
                x = self.device(drawing, device, x)
            end = x - 0.3
            self.tap(drawing, kind, start - 0.15, end)
            if kind == "pmos":
                drawing.box("nwell", start - 0.55, -0.3, end + 0.4, self.top + 0.35)
                drawing.box((14, 0), start + 0.1, base - 0.3, end, self.top + 0.3)
            x += 1.6
        self.right = x - 1.6

        # A band of one type ties its tap strips together and to its strap on Metal1.
        if self.rail is not None:
            strap = STRAPS[self.power]
            drawing.box("m1", strap - 0.3, self.rail - 0.145, self.right, self.rail + 0.145)
            drawing.square("via1", strap, self.rail, VIA)
            for metal, cut in (("m2", "via2"), ("m3", "via3")):
                drawing.box(metal, strap - 0.33, self.rail - WIRE / 2, strap + 0.33, self.rail + WIRE / 2)
                drawing.square(cut, strap, self.rail, VIA)

        # a flipped band's drops carry Metal3 pads, so its channel starts a little further out
        self.channel = self.top + 0.515 + (0.45 if self.flipped else 0.35)
        self.drawing = drawing
        return self.right

    def device(self, drawing, device, x):
        w = microns(device["w"]) / device["ng"]
        cell = pcell(device["kind"], {"w": device["w"], "l": device["l"], "ng": str(device["ng"])})
        strips = shapes(cell, "m1")
        fingers = shapes(cell, "poly")
        centres = [(sx0 + sx1) / 2 - (strips[0][0] + strips[0][2]) / 2 for sx0, _, sx1, _ in strips]
        origin = x - (strips[0][0] + strips[0][2]) / 2
        top = self.top
        drawing.place(cell, origin, top - w)

        # source and drain: into the tap strip, or a via at the top (or the bottom) of the strip
        for index, centre in enumerate(centres):
            net = device["s"] if index % 2 == 0 else device["d"]
            centre = x + centre
            self.pins[device["name"]].append(centre)
            if net == self.power:
                drawing.box("m1", centre - 0.08, 0.3, centre + 0.08, top - w + 0.2)
            elif net in self.down:
                drawing.box("m1", centre - 0.105, top - w, centre + 0.105, top - w + 0.45)
                drawing.square("via1", centre, top - w + 0.145, VIA)
                self.drops.append((net, centre, top - w + 0.145, -1))
            else:
                drawing.box("m1", centre - 0.105, top - 0.45, centre + 0.105, top)
                drawing.square("via1", centre, top - 0.145, VIA)
                self.drops.append((net, centre, top - 0.145, 1))

        # gate: a poly bar over the fingers, one contact, Metal1 out to the right of the last strip
        left, right = origin + fingers[0][0], origin + fingers[-1][2]
        if right - left < 0.3:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        drawing.box("poly", left, top + 0.15, right, top + 0.515)
        contact = origin + (fingers[-1][0] + fingers[-1][2]) / 2
        contact = min(max(contact, left + 0.15), right - 0.15)
        drawing.square("cont", contact, top + 0.365, 0.16)
        gate_x = x + centres[-1] + self.gate
        self.pins[device["name"]].append(gate_x)
        if device["g"] == self.power and device["d"] == self.power:
            # a dummy: the gate joins its drain, which already runs into the tap strip
            drawing.box("m1", contact - 0.13, top + 0.22, x + centres[-1] + 0.08, top + 0.51)
            drawing.box("m1", x + centres[-1] - 0.08, top - 0.2, x + centres[-1] + 0.08, top + 0.3)
            return gate_x + PITCH
        drawing.box("m1", contact - 0.13, top + 0.22, gate_x + 0.105, top + 0.51)
        drawing.square("via1", gate_x, top + 0.365, VIA)
        self.drops.append((device["g"], gate_x, top + 0.365, 1))
        return gate_x + PITCH

    def tap(self, drawing, kind, x0, x1):
        length = round(x1 - x0, 2)
        if kind == "nmos":
            drawing.place(pcell("ptap1", {"w": f"{length}u", "l": "0.78u"}), x0, 0)
            middle = 0.39
        else:
            cell = pcell("ntap1", {"w": "1u", "l": "1u"})
            count = max(2, int(length // 5) + 1)
            for index in range(count):
                drawing.place(cell, x0 + round(index * (length - 1.0) / (count - 1), 2), 0)
            # the strip spans the taps' own Metal1, so that source strips joining it leave no notch
            _, low, _, high = shapes(cell, "m1")[0]
            drawing.box("m1", x0 + 0.08, low, x1 - 0.08, high)
            middle = 0.5
        if self.rail is None:
            drawing.box("m1", x0 - 0.35, middle - 0.145, x0 + 0.4, middle + 0.145)
            drawing.square("via1", x0 - 0.2, middle, VIA)
            self.drops.append((self.power, x0 - 0.2, middle, 1))

    def to_top(self, y, local):
        """The top cell's y of a local y, once the band sits at y."""
        return y + self.channel - local if self.flipped else y + local


def pack(intervals, gap):
    """Left-edge packing: a row index for each (key, low, high)."""
    rows, ends = {}, []
    for key, low, high in sorted(intervals, key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if low > end + gap:
                rows[key], ends[index] = index, high
                break
        else:
            rows[key] = len(ends)
            ends.append(high)
    return rows


def mim_reach(device):
    """Left edge of a MIM unit's TopMetal1, from the MIM's left edge: it covers the PCell's own."""
    cell = pcell("cmim", {"w": device["w"], "l": device["l"]})
    return min(microns(device["w"]) - 1.04, shapes(cell, "tm1")[0][0])


def mim_unit(drawing, device, island_x, y, mirrored=False):
    """A MIM with its top plate taken out on TopMetal1 to a Metal5 island beside it (left of the MIM when
    mirrored); returns the island."""
    a, b = microns(device["w"]), microns(device["l"])
    x = island_x + 1.21 if mirrored else island_x - a - 1.21
    drawing.place(pcell("cmim", {"w": device["w"], "l": device["l"]}), x, y)
    island = (round(island_x, 3), round(y + b / 2, 3))
    if mirrored:
        drawing.box("tm1", island[0] - 0.82, island[1] - 0.82, x + a - mim_reach(device), island[1] + 0.82)
    else:
        drawing.box("tm1", x + mim_reach(device), island[1] - 0.82, island[0] + 0.82, island[1] + 0.82)
    drawing.box("m5", island[0] - 0.31, island[1] - 0.31, island[0] + 0.31, island[1] + 0.31)
    drawing.square("topvia1", island[0], island[1], 0.42)
    return island


def mim_extent(device, island_x, mirrored):
    """Left and right ends of a MIM unit's TopMetal1, and of its bottom plate."""
    a = microns(device["w"])
    if mirrored:
        x = island_x + 1.21
        return (island_x - 0.82, x + a - mim_reach(device)), (x - 0.6, x + a + 0.6)
    x = island_x - a - 1.21
    return (x + mim_reach(device), island_x + 0.82), (x - 0.6, x + a + 0.6)


def decoupling_unit(drawing, device, x, y):
    """A large MIM contacted along its bottom edge only, so that no TopMetal1 lies over its body.

    Returns the y of the TopMetal1 strip's centre."""
    import gdstk
    full = pcell("cmim", {"w": device["w"], "l": device["l"]})
    vias = [polygon for polygon in full.polygons if polygon.layer == LAYERS["vmim"][0]]
    lowest = min(polygon.bounding_box()[0][1] for polygon in vias)
    kept = [polygon for polygon in full.polygons if polygon.layer not in (LAYERS["vmim"][0], LAYERS["tm1"][0])]
    kept += [polygon for polygon in vias if polygon.bounding_box()[0][1] == lowest]
    cell = gdstk.Cell(full.name + "_edge")
    cell.add(*[polygon.copy() for polygon in kept])
    drawing.place(cell, x, y)
    bottom = y + lowest - 0.42
    return round(bottom + 0.82, 3)


def stack(drawing, x, y, low="m2", high="m5"):
    """Vias at one point from one metal down to another."""
    metals = ["m2", "m3", "m4", "m5"]
    vias = {"m2": "via2", "m3": "via3", "m4": "via4"}
    for metal in metals[metals.index(low):metals.index(high)]:
        drawing.square(vias[metal], x, y, VIA)
        drawing.box(metal, x - 0.33, y - WIRE / 2, x + 0.33, y + WIRE / 2)


def spread(positions, devices, fixed):
    """Each device's home: the position of its drain, gate or source net, spread outwards from the nets
    already placed."""
    positions, home = dict(positions), {}
    changed = True
    while changed:
        changed = False
        for device in devices:
            if device["name"] not in home:
                for net in (device["d"], device["g"], device["s"]):
                    if net in positions:
                        home[device["name"]] = positions[net]
                        changed = True
                        break
        for device in devices:
            if device["name"] in home:
                for net in (device["d"], device["g"], device["s"]):
                    if net not in positions and net not in fixed:
                        positions[net] = home[device["name"]]
                        changed = True
    return home


def column_order(starving, small, rest, fixed):
    """Order of the starving PMOS columns that keeps every net's pins, and the ring nodes' most of all, close
    together. The other PMOS sit left or right of the array, nearest their home column, and the NMOS
    under their home column. Positions are estimates in um."""
    nodes = [device["d"] for device in starving]
    pitch, small_pitch, gap = 2.5, 1.6, 4.1
    best = None
    for order in permutations(range(len(nodes))):
        column = {nodes[index]: place * pitch for place, index in enumerate(order)}
        home = spread(column, small + rest, fixed)
        middle = (len(nodes) - 1) * pitch / 2
        left = sorted((d for d in rest if home.get(d["name"], CELL) < middle), key=lambda d: -home[d["name"]])
        right = sorted((d for d in rest if d not in left), key=lambda d: home.get(d["name"], CELL))
        places = {device["name"]: -gap - index * small_pitch for index, device in enumerate(left)}
        places.update({device["name"]: 2 * middle + gap + index * small_pitch for index, device in enumerate(right)})
        places.update({device["name"]: home.get(device["name"], CELL) for device in small})
        pins = defaultdict(list)
        for net, place in column.items():
            pins[net].append(place)
        for device in small + rest:
            for net in (device["d"], device["g"], device["s"]):
                pins[net].append(places[device["name"]])
        cost = sum((max(p) - min(p)) * (3 if net in column else 1) for net, p in pins.items() if net not in fixed)
        if best is None or cost < best[0]:
            best = (cost, [starving[index] for index in order], left[::-1], right)
    return best[1:]


def with_dummies(devices, power):
    dummy = dict(devices[0], name="dummy", d=power, g=power, s=power)
    dummy.pop("x", None)
    return [dummy] + devices + [dict(dummy)]


def plan(devices):
    """Three bands, bottom to top: the column source with the starving NMOS, the ring's other NMOS, and the
    ring's PMOS, flipped so that the last two share one channel. Each ring node's PMOS sits in a column over
    its NMOS."""
    mos = [device for device in devices if device["kind"] in ("nmos", "pmos")]
    ring = [device for device in mos if device["block"] != "xcolsrc"]
    column_source = [device for device in mos if device["block"] == "xcolsrc"]
    starving_p = [d for d in ring if d["kind"] == "pmos" and d["g"] in BIAS]
    starving_n = [d for d in ring if d["kind"] == "nmos" and d["g"] in BIAS]
    small = [d for d in ring if d["kind"] == "nmos" and d not in starving_n]
    rest = [d for d in ring if d["kind"] == "pmos" and d not in starving_p]
    fixed = set(PORTS) | {d["d"] for d in starving_n}
    columns, left, right = column_order(starving_p, small, rest, fixed)

    # PMOS first, so that the NMOS below can line up under their columns
    groups = [{"kind": "pmos", "devices": left}] * bool(left) + [{"kind": "pmos", "devices": with_dummies(columns, "vdd")}]
    groups += [{"kind": "pmos", "devices": right}] * bool(right)
    # The ring's gate drops stand a little further off their drains, which run beside them to the channel.
    ring_p = Band("ring_p", groups, flipped=True, gate=GATE_OFFSET)
    ring_p.draw("pixel_ring_p", FIRST_X)

    pins = defaultdict(list)
    for device in left + right:
        for net in (device["d"], device["g"], device["s"]):
            if net not in fixed:
                pins[net].append(sum(ring_p.pins[device["name"]]) / len(ring_p.pins[device["name"]]))
    positions = {net: sum(xs) / len(xs) for net, xs in pins.items()}
    positions.update({device["d"]: ring_p.pins[device["name"]][1] for device in columns})
    home = spread(positions, small, fixed)
    small = sorted(small, key=lambda d: home.get(d["name"], CELL))
    for device in small:
        if device["name"] in home:
            device["x"] = round(home[device["name"]] - 0.6, 2)
    # Nets that the trip NMOS share with the band below only (the starving drains) leave downwards.
    upper = {net for device in columns + left + right for net in (device["d"], device["g"], device["s"])}
    lower = {net for device in starving_n + column_source for net in (device["d"], device["g"], device["s"])}
    down = (lower - upper - POWER) & {net for device in small for net in (device["d"], device["s"])}
    ring_n = Band("ring_n", [{"kind": "nmos", "devices": small}], down=down, gate=GATE_OFFSET)
    ring_n.draw("pixel_ring_n", FIRST_X)

    # starving NMOS in the order of the trip devices that they feed
    feeds = {}
    for device in small:
        for net, x in zip((device["s"], device["d"]), ring_n.pins[device["name"]]):
            feeds.setdefault(net, x)
    starving_n = sorted(starving_n, key=lambda d: feeds.get(d["d"], CELL))
    groups = [{"kind": "nmos", "devices": with_dummies(starving_n, "vss")}] if starving_n else []
    for kind in ("nmos", "pmos"):
        typed = [device for device in column_source if device["kind"] == kind]
        if typed:
            groups.append({"kind": kind, "devices": typed})
    bottom = Band("bottom", groups)
    bottom.draw("pixel_bottom", FIRST_X)
    return bottom, ring_n, ring_p


def assign_rows(intervals, critical, leading=()):
    """Rows for the tracks, from 0, the nets in leading placed first. A critical track keeps the rows on
    either side clear wherever it runs, and other critical tracks two rows away."""
    rows, placed = defaultdict(list), {}

    def clash(row, low, high, margin, only=None):
        return any(low < far + margin and left < high + margin for net, left, far in rows[row]
                   if only is None or net in only)

    order = list(leading) + sorted((net for net in intervals if net not in leading),
                                 key=lambda net: (net not in critical, intervals[net][0] - intervals[net][1], net))
    for net in order:
        low, high = intervals[net]
        row = 0
        while True:
            if net in critical:
                busy = (clash(row, low, high, 1.0) or clash(row - 1, low, high, 0.5) or clash(row + 1, low, high, 0.5)
                        or clash(row - 2, low, high, 0.5, critical) or clash(row + 2, low, high, 0.5, critical))
            else:
                busy = (clash(row, low, high, 0.25) or clash(row, low, high, 1.0, critical)
                        or clash(row - 1, low, high, 0.5, critical) or clash(row + 1, low, high, 0.5, critical))
            if not busy:
                break
            row += 1
        rows[row].append((net, low, high))
        placed[net] = row
    return placed


def nearest_free(x, taken, low, high, clearance, descents=()):
    """The point nearest x, within low to high, at least clearance from every taken point and clear of the
    flipped band's Metal4 drops."""
    for step in range(2000):
        for candidate in (x + step * 0.05, x - step * 0.05):
            candidate = round(candidate, 3)
            if (low <= candidate <= high and all(abs(candidate - other) >= clearance for other in taken)
                    and all(abs(candidate - other) >= 0.5 for other in descents)):
                return candidate
    raise SystemExit(f"no free place near {x:.2f} um")


def build(name="pixel", labels=True):
    subcircuits = read_subcircuits(sorted(SPICE.glob("*.spice")))
    devices = flatten(subcircuits, "pixel")
    for device in devices:
        if device["m"] != 1:
            raise SystemExit(f"{device['name']}: draw m > 1 as separate instances")
        if device["kind"] in ("nmos", "pmos") and device["b"] != {"nmos": "vss", "pmos": "vdd"}[device["kind"]]:
            raise SystemExit(f"{device['name']}: bulk on {device['b']}")
    top = Drawing(name, labels)
    low, high = (CELL - PLATE) / 2, (CELL + PLATE) / 2

    bands = plan(devices)
    bottom, ring_n, ring_p = bands
    right = max(band.right for band in bands)
    if right > CELL - 0.6:
        raise SystemExit(f"the bands reach {right:.2f} um")
    channel_of = {bottom: 0, ring_n: 1, ring_p: 1}
    # Ring nodes: each one that a starving PMOS charges, and the nodes that they drive directly.
    ring_nodes = {device["d"] for device in devices if device["kind"] == "pmos" and device["g"] == "vp"
                  and device["d"] not in POWER}
    critical = ring_nodes | {device["d"] for device in devices if device["kind"] in ("nmos", "pmos")
                             and device["g"] in ring_nodes and device["d"] not in POWER}

    # spans of each net in each channel
    spans = defaultdict(dict)
    for band in bands:
        index = channel_of[band]
        for net, x, _, direction in band.drops:
            channel = index if direction > 0 else index - 1
            first, last = spans[net].get(channel, (x, x))
            spans[net][channel] = (min(first, x), max(last, x))

    # A row line that only the flipped band uses runs across that band, over its devices, and stays out of
    # the shared channel.
    users = defaultdict(set)
    for band in bands:
        for net, _, _, _ in band.drops:
            users[net].add(band.name)
    inner = [net for net in ROW_LINES if users[net] == {ring_p.name}]
    for net in inner:
        del spans[net]
    full = {net: min(spans[net]) for net in ROW_LINES + list(POWER) if net in spans}

    def widen(net, index, x):
        first, last = spans[net].get(index, (x, x))
        spans[net][index] = (min(first, x), max(last, x))

    # ring loads and decoupling
    mims = [device for device in devices if device["kind"] == "cmim"]
    loads = [mim for mim in mims if microns(mim["w"]) <= 4 and microns(mim["l"]) <= 4]
    large = [mim for mim in mims if mim not in loads]
    for mim in loads:
        if mim["bottom"] != "vss":
            raise SystemExit(f"{mim['name']}: a ring load must have its bottom plate on vss")
    verticals = []
    descents = [x for _, x, _, _ in ring_p.drops] + [x for _, x, _, direction in ring_n.drops if direction < 0]
    # Ring loads go in two rows, one over the NMOS (clear of the slit) and one over the PMOS, each unit
    # facing either way, whichever puts its island nearest its node's PMOS drain.
    islands = []
    column = {device["d"]: ring_p.pins[device["name"]][1] for device in devices
              if device["kind"] == "pmos" and device["g"] in BIAS}
    slit = (CELL / 2 - SLIT[0] / 2, CELL / 2 + SLIT[0] / 2)
    for mim in sorted(loads, key=lambda mim: column.get(mim["top"], CELL)):
        first, last = spans[mim["top"]][1]
        want = round(column.get(mim["top"], (first + last) / 2), 2)
        found = None
        for step in range(400):
            for x in (round(want + step * 0.05, 3), round(want - step * 0.05, 3)):
                for row, mirrored in (("upper", False), ("upper", True), ("lower", False), ("lower", True)):
                    metal, plate = mim_extent(mim, x, mirrored)
                    others = [mim_extent(other, other_x, other_mirrored)[0]
                              for other, other_x, other_row, other_mirrored in islands if other_row == row]
                    clash = any(metal[0] < far + 1.64 and near < metal[1] + 1.64 for near, far in others)
                    clash = clash or plate[0] < FIRST_X - 0.5 or plate[1] > CELL - 2.0
                    clash = clash or (row == "lower" and plate[0] < slit[1] and slit[0] < plate[1])
                    clash = clash or any(abs(x - other) < 0.8 for other in verticals)
                    clash = clash or any(abs(x - other) < 0.7 for other in descents)
                    if not clash:
                        found = (mim, x, row, mirrored)
                        break
                if found:
                    break
            if found:
                break
        if not found:
            raise SystemExit(f"no room for {mim['name']}")
        islands.append(found)
        verticals.append(found[1])
        widen(mim["top"], 1, found[1])

    # Metal4 links join a net's tracks in the two channels, inside both spans where they overlap.
    links = {}
    for net in sorted(spans):
        if len(spans[net]) < 2 or net in STRAPS or net == "electrode":
            continue
        (first0, last0), (first1, last1) = spans[net][0], spans[net][1]
        lower, upper = max(first0, first1), min(last0, last1)
        want = round((lower + upper) / 2 if lower <= upper else (last1 if last1 < first0 else first1), 2)
        x = nearest_free(want, verticals, FIRST_X - 0.3, CELL - 0.6, 0.8, descents)
        links[net] = x
        verticals.append(x)
        widen(net, 0, x)
        widen(net, 1, x)

    # The electrode climbs to the plate from its own track, clear of the slit.
    electrode_x = None
    if 1 in spans.get("electrode", {}):
        first, last = spans["electrode"][1]
        slit = (CELL / 2 - SLIT[0] / 2 - 1.5, CELL / 2 + SLIT[0] / 2 + 1.5)
        candidates = [round(first + step * 0.05, 3) for step in range(-400, 400)]
        own = [x for net, x, _, _ in ring_p.drops if net == "electrode"]
        candidates = [x for x in candidates if low + 1.5 < x < high - 1.0 and not slit[0] < x < slit[1]
                      and all(abs(x - other) >= 1.0 for other in verticals)
                      and (x in own or all(abs(x - other) >= 0.5 for other in descents))]
        electrode_x = min(candidates, key=lambda x: (max(first - x, 0, x - last), abs(x - (first + last) / 2)))
        widen("electrode", 1, electrode_x)

    # channel rows, the ring nodes kept apart in the shared channel
    channels = []
    for index in range(2):
        intervals = {}
        for net in spans:
            if index not in spans[net]:
                continue
            left, far = spans[net][index]
            if net in STRAPS:
                left = min(left, STRAPS[net])
            if full.get(net) == index:
                left, far = 0.2, CELL - 0.2
            middle = (left + far) / 2
            intervals[net] = (min(left - 0.2, middle - 0.35), max(far + 0.2, middle + 0.35))
        if index == 1:
            # Top down: the electrode, nets of the flipped band alone, the ring nodes, then the rest, with
            # the full-width lines that serve the lower band last.
            below = {net for net, _, _, direction in ring_n.drops if direction > 0}
            order = sorted(intervals, key=lambda net: (net != "electrode", net in below, net not in critical,
                                                       net in full, intervals[net][0] - intervals[net][1], net))
            rows = assign_rows(intervals, critical, order)
            rows = {net: max(rows.values()) - row for net, row in rows.items()}
        else:
            rows = assign_rows(intervals, set())
        channels.append((intervals, rows, max(rows.values()) + 1))

    # The shared channel keeps the minimum pitch, so that the ring's drops stay short; the bottom channel
    # takes the widest pitch that fits.
    fits = [(PITCH, lower) for lower in (0.6, 0.52, PITCH)
            if 0.4 + sum(band.channel for band in bands) + 0.35 + 0.33 + channels[0][2] * lower
            + (channels[1][2] - 1) * PITCH <= CELL - 0.6]
    if not fits:
        raise SystemExit("the bands do not fit the height")
    pitch = fits[0]

    # bands and tracks
    y = 0.4
    bottom.y = y
    channel_y = [y + bottom.channel + 0.11]
    y = channel_y[0] + channels[0][2] * pitch[1] + 0.35
    ring_n.y = y
    channel_y.append(y + ring_n.channel + 0.11)
    ring_p.y = channel_y[1] + (channels[1][2] - 1) * pitch[0] + 0.11
    for band in bands:
        top.cell.add(top.gdstk.Reference(band.drawing.cell, (0, band.y + band.channel * band.flipped),
                                         x_reflection=band.flipped))
        top.cells.append(band.drawing.cell)
    print(f"track pitches {pitch[1]} and {pitch[0]} um, bands up to {ring_p.y + ring_p.channel:.2f} um")
    track = {}
    for index, (intervals, rows, _) in enumerate(channels):
        for net, (left, far) in intervals.items():
            track[net, index] = y = round(channel_y[index] + rows[net] * pitch[1 - index], 3)
            top.box("m3", max(left, 0.0), y - WIRE / 2, min(far, CELL), y + WIRE / 2)
            if net in STRAPS:
                top.square("via3", STRAPS[net], y, VIA)
                top.box("m3", STRAPS[net] - 0.145, y - WIRE / 2, STRAPS[net] + 0.145, y + WIRE / 2)
    # Drops from below come up on Metal2, drops from the flipped band come down on Metal4, so the two
    # never meet wherever their tracks lie.
    for number, net in enumerate(inner):
        y = track[net, 1] = round(ring_p.to_top(ring_p.y, ring_p.top - 1.0 - number * 0.6), 3)
        top.box("m3", 0.0, y - WIRE / 2, CELL, y + WIRE / 2)
        top.label("m3", net, 0.5, y, 0.2)
    for band in bands:
        for net, x, local, direction in band.drops:
            y = track[net, channel_of[band] - (direction < 0)]
            via = band.to_top(band.y, local)
            if band.flipped or direction < 0:
                for metal, cut in (("m2", "via2"), ("m3", "via3")):
                    top.box(metal, x - WIRE / 2, via - 0.33, x + WIRE / 2, via + 0.33)
                    top.square(cut, x, via, VIA)
                top.box("m4", x - WIRE / 2, min(via, y) - 0.145, x + WIRE / 2, max(via, y) + 0.145)
                top.square("via3", x, y, VIA)
            else:
                top.box("m2", x - WIRE / 2, via - 0.145, x + WIRE / 2, y + 0.145)
                top.square("via2", x, y, VIA)
    for net, x in links.items():
        top.box("m4", x - WIRE / 2, track[net, 0] - 0.145, x + WIRE / 2, track[net, 1] + 0.145)
        for index in range(2):
            top.square("via3", x, track[net, index], VIA)
    for net in ROW_LINES:
        if net in full:
            top.label("m3", net, 0.5, track[net, full[net]], 0.2)

    # ring loads, their bottom plates on Metal5 bars to the vss strap
    load_rows = {"upper": [(mim, x, mirrored) for mim, x, row, mirrored in islands if row == "upper"],
                 "lower": [(mim, x, mirrored) for mim, x, row, mirrored in islands if row == "lower"]}
    for row, units in load_rows.items():
        if not units:
            continue
        b = max(microns(mim["l"]) for mim, _, _ in units)
        if row == "upper":
            # clear of the electrode's TopMetal1
            above = track["electrode", 1] + 2.6 if electrode_x is not None else ring_p.y
            mim_y = round(above + 1.64 + 0.82 - b / 2, 2)
            bar = (mim_y + b + 0.5, mim_y + b + 1.4)
        else:
            mim_y = round(ring_n.y + 1.9 - b, 2)
            bar = (mim_y - 1.4, mim_y - 0.5)
        last = 0
        for mim, x, mirrored in units:
            island = mim_unit(top, mim, x, mim_y, mirrored)
            stack(top, island[0], island[1], "m4", "m5")
            y = track[mim["top"], 1]
            top.box("m4", island[0] - WIRE / 2, min(y, island[1]) - 0.145, island[0] + WIRE / 2,
                    max(y, island[1]) + 0.145)
            top.square("via3", island[0], y, VIA)
            last = max(last, mim_extent(mim, x, mirrored)[1][1])
        top.box("m5", STRAPS["vss"] - 0.3, bar[0], last, bar[1])
        top.square("via4", STRAPS["vss"], (bar[0] + bar[1]) / 2, VIA)

    # Decoupling sits low on the left, under the plate's bottom edge, and is contacted on TopMetal1 only
    # along its bottom edge, outside the plate.
    for mim in large:
        if (mim["top"], mim["bottom"]) != ("vdd", "vss") or len(large) > 1:
            raise SystemExit(f"{mim['name']}: one vdd to vss MIM fits under the plate")
        a, b = microns(mim["w"]), microns(mim["l"])
        x0, y0 = FIRST_X + 0.4, 2.8
        strip = decoupling_unit(top, mim, x0, y0)
        if strip + 0.82 > low or y0 + b + 0.6 > ring_n.y:
            raise SystemExit(f"{mim['name']} does not fit below the ring")
        top.box("tm1", STRAPS["vdd"] - 0.82, strip - 0.82, x0 + a - 0.5, strip + 0.82)
        top.box("m5", STRAPS["vdd"] - 0.31, strip - 0.31, STRAPS["vdd"] + 0.31, strip + 0.31)
        top.square("topvia1", STRAPS["vdd"], strip, 0.42)
        top.square("via4", STRAPS["vdd"], strip, VIA)
        top.box("m5", STRAPS["vss"] - 0.3, y0 + 6.0, x0, y0 + 7.4)
        for step in range(3):
            top.square("via4", STRAPS["vss"], y0 + 6.25 + step * 0.45, VIA)

    # straps on the left edge, edge to edge
    for net, x in STRAPS.items():
        top.box("m4", x - STRAP_WIDTH / 2, 0, x + STRAP_WIDTH / 2, CELL)
        top.label("m4", net, x, CELL / 2)

    # plate with its slit, the electrode's stack over the PMOS, and the guard on vss
    top.box("tm2", low, low, high, high)
    top.box(SLIT_LAYER, CELL / 2 - SLIT[0] / 2, CELL / 2 - SLIT[1] / 2, CELL / 2 + SLIT[0] / 2, CELL / 2 + SLIT[1] / 2)
    if electrode_x is not None:
        x, y = electrode_x, track["electrode", 1]
        top.square("via3", x, y, VIA)
        top.box("m4", x - WIRE / 2, y - 0.33, x + WIRE / 2, y + 0.33)
        top.square("via4", x, y, VIA)
        top.box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        top.square("topvia1", x, y, 0.42)
        top.box("tm1", x - 0.95, y - 0.82, x + 0.95, y + 2.6)
        top.square("topvia2", x, y + 1.6, 0.9)
    top.label("tm2", "electrode", CELL / 2, low + 2.0, 1.0)
    for x0, y0, x1, y1 in ((0, 0, CELL, GUARD), (0, CELL - GUARD, CELL, CELL), (0, 0, GUARD, CELL),
                           (CELL - GUARD, 0, CELL, CELL)):
        top.box("tm2", x0, y0, x1, y1)
    guard_y = 2.5
    top.box("tm1", 0.05, guard_y - 0.8, GUARD - 0.05, guard_y + 2.45)
    top.square("topvia2", STRAPS["vss"], guard_y + 1.5, 0.9)
    top.square("topvia1", STRAPS["vss"], guard_y, 0.42)
    top.box("m5", STRAPS["vss"] - 0.31, guard_y - 0.31, STRAPS["vss"] + 0.31, guard_y + 0.31)
    top.square("via4", STRAPS["vss"], guard_y, VIA)
    return top


def write(top, path, extra=()):
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top.cell, *top.cell.dependencies(True), *extra)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def pair():
    """Two pixels abutted in a row, for the plate-to-plate capacitance: layout, schematic and configuration."""
    pixel = build("pixel", labels=False)
    top = Drawing("pixel_pair")
    shared = ROW_LINES + ["vdd", "vss"]
    for index in range(2):
        top.place(pixel.cell, index * CELL, 0)
        for layer, text, x, y, size in pixel.ports:
            if text not in shared:
                top.label(layer, f"{text}{index}", x + index * CELL, y, size)
            elif index == 0:
                top.label(layer, text, x, y, size)
    write(top, OUT / "pixel_pair.gds")
    ports = shared[:4] + [f"{port}{index}" for port in ("electrode", "col", "tap", "ibias") for index in range(2)]
    ports += ["vdd", "vss"]
    lines = [f".subckt pixel_pair {' '.join(ports)}"]
    for index in range(2):
        lines.append(f"x{index} en sel vp vn electrode{index} col{index} tap{index} ibias{index} vdd vss pixel")
    lines.append(".ends pixel_pair")
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "pixel_pair.spice").write_text("* pixel_pair: two abutted pixels\n" + "\n".join(lines) + "\n")
    (WORK / "plate_pair.toml").write_text(
        'include = "signoff/pixel.limits.toml"\nname = "plate_pair"\n\n[library]\ncells = ["pixel_pair"]\n'
        'layout = "build/gds/pixel_pair.gds"\nschematic = ["build/layout_work/pixel_pair.spice", "spice/pixel.spice", '
        '"spice/ring.spice", "spice/colsrc.spice"]\nparasitics = "c"\n')


def capacitances(netlist, nets):
    """Extracted capacitance between each of the nets and every other net, in fF."""
    scale = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12}
    pairs = defaultdict(float)
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", words[3].lower())
            pairs[tuple(sorted(words[1:3]))] += float(match[1]) * scale[match[2]] * 1e15
    if len(nets) == 2:
        print(f"plate_to_plate_ff = {pairs.get(tuple(sorted(nets)), 0.0):.3f}")
    for net in nets:
        rows = sorted(((b if a == net else a, value) for (a, b), value in pairs.items() if net in (a, b)),
                      key=lambda row: -row[1])
        print(f"{net}_total_ff = {sum(value for _, value in rows):.3f}")
        for other, value in rows:
            if value >= 0.05:
                print(f"{net}_to_{other}_ff = {value:.3f}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--pcell":
        pcell_main(*sys.argv[2:5])
    elif len(sys.argv) > 1 and sys.argv[1] == "--pair":
        pair()
    elif len(sys.argv) > 1 and sys.argv[1] == "--capacitance":
        capacitances(sys.argv[2], sys.argv[3:])
    else:
        write(build("pixel"), OUT / "pixel.gds")
        print(f"wrote {OUT / 'pixel.gds'}")


if __name__ == "__main__":
    main()
