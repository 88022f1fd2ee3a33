#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LENGTHS_UM = [0.13, 0.28, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 10.0
COLUMNS = ["ids", "gm", "gds", "cgg", "vth"]
TARGETS = [6, 8, 10, 12, 14, 16, 18, 20]


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gmid: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        sys.exit(f"gmid: {models} does not exist")
    return models


def deck(device, length_um, vds, corner, temp):
    sign = -1 if device == "pmos" else 1
    instance = f"n.xm1.nsg13_lv_{device}"
    saves = " ".join(f"@{instance}[{c}]" for c in COLUMNS)
    return f"""* gm/ID sweep of sg13_lv_{device}
.lib {kit_models()}/cornerMOSlv.lib mos_{corner}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
XM1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u
.control
save v(g) {saves}
dc vg 0 {sign * 1.2} {sign * 0.005}
wrdata sweep.txt v(g) {saves}
.endc
.end
"""


def sweep(device, length_um, vds, corner, temp):
    with tempfile.TemporaryDirectory() as work:
        spiceinit = Path(work) / ".spiceinit"
        spiceinit.write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
            f"osdi {kit_models().parent}/osdi/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
        (Path(work) / "sweep.sp").write_text(deck(device, length_um, vds, corner, temp))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
        result = Path(work) / "sweep.txt"
        if run.returncode != 0 or not result.exists():
            sys.exit(f"gmid: ngspice failed for {device} L={length_um}u\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        data = np.loadtxt(result)
    # wrdata repeats the scale before every vector
    vgs = np.abs(data[:, 1])
    values = {name: np.abs(data[:, 2 * i + 3]) for i, name in enumerate(COLUMNS)}
    return vgs, values


def table(device, corner, temp, vds, out):
    rows = []
    for length_um in LENGTHS_UM:
        vgs, v = sweep(device, length_um, vds, corner, temp)
        on = v["ids"] > 1e-12
        for i in np.nonzero(on)[0]:
            rows.append((length_um, vgs[i], v["ids"][i] / WIDTH_UM, v["gm"][i] / v["ids"][i],
                         v["gm"][i] / max(v["gds"][i], 1e-15), v["cgg"][i] / WIDTH_UM, v["vth"][i],
                         v["gm"][i] / (2 * np.pi * max(v["cgg"][i], 1e-21))))
    header = "l_um,vgs,id_per_um,gm_id,gm_gds,cgg_per_um,vth,ft"
    np.savetxt(out, np.array(rows), delimiter=",", header=header, comments="", fmt="%.6g")
    return np.array(rows)


def summary(rows, device, corner, temp, vds):
    lines = [f"sg13_lv_{device} {corner} {temp} C |VDS| {vds} V: at each gm/ID, ID/W in uA/um, gm/gds, VGS in V, fT in MHz"]
    for length_um in LENGTHS_UM:
        part = rows[rows[:, 0] == length_um]
        part = part[np.argsort(part[:, 3])]
        cells = []
        for target in TARGETS:
            if target < part[:, 3].min() or target > part[:, 3].max():
                cells.append(f"{target:>3}: -")
                continue
            pick = lambda col: np.interp(target, part[:, 3], part[:, col])
            cells.append(f"{target:>3}: {pick(2) * 1e6:7.3f} {pick(4):6.0f} {pick(1):.3f} {pick(7) / 1e6:7.0f}")
        lines.append(f"L {length_um:4.2f} | " + " | ".join(cells))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vds", type=float, default=0.3)
    args = parser.parse_args()
    if shutil.which("ngspice") is None:
        sys.exit("gmid: ngspice is not on PATH")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        name = out / f"sg13_lv_{device}_{args.corner}_{args.temp:g}C.csv"
        rows = table(device, args.corner, args.temp, args.vds, name)
        print(summary(rows, device, args.corner, args.temp, args.vds))


if __name__ == "__main__":
    main()
