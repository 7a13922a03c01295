#!/usr/bin/env python3
"""gm/ID and delay tables of the 5 V devices, made in ngspice at one corner."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
LENGTHS = [0.5, 1.0, 2.0]
WIDTH = 10.0
STEP = 0.05
VDS = 1.1
# source above the body, as for a p-well on VOUTN1 with the source near GND
NFET_VSB = [0.0, 2.2]
LOADS_PF = [0.1, 1.0, 10.0]
NFET_INVERTER_WIDTHS = [2.0, 20.0, 200.0]
RAIL = 4.4


def run(deck, folder):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted)", done.stdout):
        raise RuntimeError(f"ngspice failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return done.stdout


def columns(text, names):
    """Rows of the lines that wrdata writes with one scale, as dicts. Any other line is an error."""
    rows = []
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise RuntimeError(f"line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append(dict(zip(names, map(float, words))))
        except ValueError:
            raise RuntimeError(f"line {number}: not a number in '{line.strip()[:60]}'") from None
    return rows


def sweep(kind, length, vsb, corner, folder):
    device = DEVICES[kind]
    sign = 1 if kind == "nfet" else -1
    inner = f"@m.xm1.m{device}"
    deck = f"""* gm/id sweep
.lib {os.path.expandvars(LIB)} {corner}
XM1 d g s b {device} w={WIDTH} l={length} nf=1
Vd d 0 {sign * VDS}
Vg g 0 0
Vs s 0 0
Vb b 0 {-sign * vsb}
.control
save {inner}[id] {inner}[gm] {inner}[cgg] {inner}[vth] {inner}[vdsat]
dc vg 0 {sign * 3.0} {sign * STEP}
set wr_singlescale
wrdata sweep.dat {inner}[id] {inner}[gm] {inner}[cgg] {inner}[vth] {inner}[vdsat]
.endc
.end
"""
    run(deck, folder)
    rows = columns((folder / "sweep.dat").read_text(), ["vgs", "id", "gm", "cgg", "vth", "vdsat"])
    if len(rows) < int(3.0 / STEP):
        raise RuntimeError(f"{kind} l={length}: only {len(rows)} points came back")
    return table_rows(rows, length, vsb)


def table_rows(rows, length, vsb):
    """Per-micron current, gm/ID and fT of each swept point that conducts."""
    table = []
    for row in rows:
        current = abs(row["id"])
        if current < 1e-12 or row["gm"] <= 0:
            continue
        table.append({
            "l_um": length, "vsb_v": vsb, "vgs_v": round(abs(row["vgs"]), 4),
            "id_ua_per_um": current / WIDTH * 1e6, "gm_id_per_v": row["gm"] / current,
            "ft_ghz": row["gm"] / (2 * math.pi * row["cgg"]) / 1e9, "vth_v": abs(row["vth"]), "vdsat_v": abs(row["vdsat"]),
        })
    return table


def inverter_delay(width, load_pf, corner, folder):
    """Fall and rise delay of a 5 V inverter between -2.2 and +2.2 V, PMOS twice the NMOS."""
    nfet, pfet = DEVICES["nfet"], DEVICES["pfet"]
    deck = f"""* inverter delay
.lib {os.path.expandvars(LIB)} {corner}
XP out in vp vp {pfet} w={2 * width} l=0.5 nf=1
XN out in vn vn {nfet} w={width} l=0.5 nf=1
Cl out vn {load_pf}p
Vp vp 0 2.2
Vn vn 0 -2.2
Vin in 0 pwl(0 -2.2 1n -2.2 1.2n 2.2 40n 2.2 40.2n -2.2)
.control
tran 5p 80n
meas tran fall trig v(in) val=0 rise=1 targ v(out) val=0 fall=1
meas tran rise trig v(in) val=0 fall=1 targ v(out) val=0 rise=1
.endc
.end
"""
    text = run(deck, folder)
    found = dict(re.findall(r"(?m)^(fall|rise)\s*=\s*(\S+)", text))
    if set(found) != {"fall", "rise"}:
        raise RuntimeError(f"inverter w={width} c={load_pf}p: a delay measure failed")
    return {"nfet_w_um": width, "load_pf": load_pf, "fall_ns": float(found["fall"]) * 1e9, "rise_ns": float(found["rise"]) * 1e9}


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.5g}" if isinstance(value, float) else value for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(Path(__file__).parent))
    args = parser.parse_args(argv)
    out = Path(args.out)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        nfet = [row for length in LENGTHS for vsb in NFET_VSB for row in sweep("nfet", length, vsb, args.corner, folder)]
        pfet = [row for length in LENGTHS for row in sweep("pfet", length, 0.0, args.corner, folder)]
        delay = [inverter_delay(width, load, args.corner, folder) for width in NFET_INVERTER_WIDTHS for load in LOADS_PF]
    write(out / f"gmid_nfet_{args.corner}.csv", nfet)
    write(out / f"gmid_pfet_{args.corner}.csv", pfet)
    write(out / f"delay_inv_{args.corner}.csv", delay)
    print(f"tables written for {args.corner}: {len(nfet)} nfet, {len(pfet)} pfet, {len(delay)} delay rows")


if __name__ == "__main__":
    sys.exit(main())
