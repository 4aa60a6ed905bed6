#!/usr/bin/env python3
"""Sizing tables for the SG13G2 low-voltage devices at tt, 27 C, written to build/tables/."""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0)
WIDTH_UM = 5.0
VDS = 0.6
VGS_STEP = 0.01

DEVICE_DECK = """{name} sizing sweep
.lib cornerMOSlv.lib mos_tt
vg g 0 0
vd d 0 {vds}
x1 d g 0 0 {model} w={width}u l={length}u
.control
set num_threads=1
save v(g) i(vd) @n.x1.n{model}[gm] @n.x1.n{model}[gds] @n.x1.n{model}[cgg] @n.x1.n{model}[vth]
dc vg 0 {vmax} {step}
wrdata {data} v(g) i(vd) @n.x1.n{model}[gm] @n.x1.n{model}[gds] @n.x1.n{model}[cgg] @n.x1.n{model}[vth]
.endc
.end
"""

STAGE_DECK = """starved stage delay
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param id=10u cload=50f
vdd vdd 0 1.2
in vdd vn {{id}}
xdn vn vn 0 0 sg13_lv_nmos w=4u l=1u
xmirror vpd vn 0 0 sg13_lv_nmos w=4u l=1u
xdp vpd vpd vdd vdd sg13_lv_pmos w=8u l=1u
vin a 0 pulse(0 1.2 1n 50p 50p 200n 400n)
xps sp vpd vdd vdd sg13_lv_pmos w=8u l=1u
xpi y a sp vdd sg13_lv_pmos w=1u l=0.13u
xni y a sn 0 sg13_lv_nmos w=0.5u l=0.13u
xns sn vn 0 0 sg13_lv_nmos w=4u l=1u
cl y 0 {{cload}}
.control
set num_threads=1
foreach load {loads}
  foreach current {currents}
    alterparam cload=$load
    alterparam id=$current
    reset
    tran 20p 400n
    meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
    meas tran tplh trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 from=200n
    echo "$load $current $&tphl $&tplh" >> {data}
  end
end
.endc
.end
"""


def run(deck, folder):
    """Run one ngspice deck in its own folder, with the kit's start-up file beside it."""
    shutil.copy(PDK / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    path = folder / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        sys.exit(f"tables: ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def device_rows(model, polarity, length, folder):
    """One row for each gate step: current density, gm/ID, intrinsic gain and transit frequency."""
    data = folder / "sweep.txt"
    run(DEVICE_DECK.format(name=model, model=model, width=WIDTH_UM, length=length, step=polarity * VGS_STEP, vmax=polarity * 1.2,
                           vds=polarity * VDS, data=data.name), folder)
    rows = []
    for line in data.read_text().split("\n"):
        values = [float(word) for word in line.split()[1::2]] if line.strip() else []
        if len(values) != 6:
            continue
        vgs, current, gm, gds, cgg, vth = values
        current = abs(current)
        if current < 1e-12 or gm <= 0 or cgg <= 0:
            continue
        rows.append({"device": model, "l_um": length, "vgs_v": round(abs(vgs), 3), "vth_v": round(vth, 4),
                     "id_per_w_ua_um": current / WIDTH_UM * 1e6, "gm_id_per_v": gm / current,
                     "gm_gds": gm / max(gds, 1e-15), "ft_ghz": gm / (2 * math.pi * cgg) / 1e9})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # gm/ID tables
    for model, polarity, name in (("sg13_lv_nmos", 1, "nmos"), ("sg13_lv_pmos", -1, "pmos")):
        rows = []
        for length in LENGTHS_UM:
            with tempfile.TemporaryDirectory() as scratch:
                rows += device_rows(model, polarity, length, Path(scratch))
        if not rows:
            sys.exit(f"tables: no points for {model}")
        with open(out / f"{name}.csv", "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"{out / (name + '.csv')}: {len(rows)} points")

    # Starved stage delay
    loads = ("25f", "50f", "100f", "150f")
    currents = ("1u", "3u", "10u", "20u", "40u")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        run(STAGE_DECK.format(loads=" ".join(loads), currents=" ".join(currents), data="stage.txt"), folder)
        lines = [line.split() for line in (folder / "stage.txt").read_text().split("\n") if line.strip()]
    if len(lines) != len(loads) * len(currents):
        sys.exit("tables: the stage sweep is incomplete")
    with open(out / "stage.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["load_f", "id_a", "tphl_s", "tplh_s"])
        writer.writerows(lines)
    print(f"{out / 'stage.csv'}: {len(lines)} points")


if __name__ == "__main__":
    main()
