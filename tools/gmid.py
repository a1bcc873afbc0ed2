#!/usr/bin/env python3
"""gm/ID tables of the kit devices that esscoldstart uses, swept in ngspice."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CORNERS = {
    "tt": ("tt", 27),
    "ss": ("ss", 0),
    "ff": ("ff", 70),
}

# device, polarity, lengths (um), width (um), |VDS| (V), |VGS| range (V)
DEVICES = [
    ("nfet_01v8_lvt", 1, [0.15, 0.35, 1.0], 5.0, 0.3, 1.8),
    ("pfet_01v8_lvt", -1, [0.35, 1.0, 4.0], 5.0, 0.3, 1.8),
    ("nfet_g5v0d10v5", 1, [0.5, 1.0, 4.0], 5.0, 1.0, 3.3),
    ("pfet_g5v0d10v5", -1, [0.5, 1.0, 4.0], 5.0, 1.0, 3.3),
]

COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "gm_id", "id_w", "ft"]


def header(process, temp):
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_nom.spice",
        f".include {KIT}/continuous/parameters_cap_nom.spice",
    ]
    for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]:
        lines.append(f".include {KIT}/continuous/models_{name}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_typical__cap_typical.spice",
        f".include {KIT}/rescap/res_typical__cap_typical__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def sweep_deck(device, polarity, length, width, vds, vmax, out):
    model = f"sky130_fd_pr__{device}"
    inst = f"m.xm1.m{model}"
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    sign = "" if polarity > 0 else "-"
    return f"""
VD d 0 {sign}{vds}
VG g 0 0
XM1 d g 0 0 {model} W={width} L={length} AD={area:.4f} AS={area:.4f} PD={perimeter:.4f} PS={perimeter:.4f}
.control
set num_threads=1
save @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg]
dc VG 0 {sign}{vmax} {sign}0.01
wrdata {out} @{inst}[id] @{inst}[gm] @{inst}[gds] @{inst}[cgg]
.endc
.end
"""


def run(device, polarity, length, width, vds, vmax, corner, folder):
    process, temp = CORNERS[corner]
    raw = folder / f"{device}_{length}_{corner}.dat"
    deck = folder / f"{device}_{length}_{corner}.sp"
    deck.write_text(f"gm/ID sweep\n{header(process, temp)}\n"
                    + sweep_deck(device, polarity, length, width, vds, vmax, raw))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    if result.returncode != 0 or not raw.exists():
        sys.exit(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(raw)
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, 1])
    gm = np.abs(data[:, 3])
    gds = np.abs(data[:, 5])
    cgg = np.abs(data[:, 7])
    gm_id = gm / np.maximum(current, 1e-30)
    return np.column_stack([vgs, current, gm, gds, cgg, gm_id, current / width,
                            gm / (2 * np.pi * np.maximum(cgg, 1e-30))])


def build(folder, corners):
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for corner in corners:
            for device, polarity, lengths, width, vds, vmax in DEVICES:
                for length in lengths:
                    table = run(device, polarity, length, width, vds, vmax, corner, Path(scratch))
                    path = folder / f"{device}_L{length}_{corner}.csv"
                    with open(path, "w", newline="") as handle:
                        writer = csv.writer(handle)
                        writer.writerow(COLUMNS)
                        writer.writerows(table.tolist())
                    print(f"{path}: {len(table)} points")


def load(folder, device, length, corner):
    path = Path(folder) / f"{device}_L{length}_{corner}.csv"
    data = np.genfromtxt(path, delimiter=",", names=True)
    return data


def lookup(folder, device, length, corner, gm_id):
    """Current density (A/um) and fT at a gm/ID point, on the weak-inversion side."""
    data = load(folder, device, length, corner)
    order = np.argsort(data["gm_id"])
    ratio = data["gm_id"][order]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {ratio[0]:.1f} to {ratio[-1]:.1f}")
    return (float(np.interp(gm_id, ratio, data["id_w"][order])),
            float(np.interp(gm_id, ratio, data["ft"][order])),
            float(np.interp(gm_id, ratio, data["vgs"][order])))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "L", "CORNER", "GM_ID"))
    args = parser.parse_args()
    if args.lookup:
        device, length, corner, gm_id = args.lookup
        id_w, ft, vgs = lookup(args.out, device, float(length), corner, float(gm_id))
        print(f"{device} L={length} {corner} gm/ID={gm_id}: ID/W={id_w:.3e} A/um "
              f"fT={ft:.3e} Hz VGS={vgs:.3f} V")
        return
    build(Path(args.out), args.corners)


if __name__ == "__main__":
    main()
