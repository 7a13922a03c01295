#!/usr/bin/env python3
"""Datasheet plots of the steady and start-up waveforms, from the data that the signoff runs of those
benches leave in their folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import post  # noqa: E402

NAMES = {"p1": "VOUTP1", "p2": "VOUTP2", "n1": "VOUTN1", "sto": "VSTO"}
SWITCHES = (("p1", "MP1"), ("p2", "MP2"), ("n1", "MN1"), ("sto", "MN2"), ("ox", "MOX"))
NOTE = "made by benches/figures.py"


def finish(figure, axis, path, columns):
    axis.legend(fontsize=7, ncol=columns, loc="lower right")
    axis.grid(alpha=0.3)
    figure.text(0.99, 0.005, NOTE, ha="right", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": NOTE})
    plt.close(figure)


def steady_figure(columns, corner, path, periods=3):
    time = post.need(columns, "time")
    figure, (outputs, detail) = plt.subplots(2, 1, figsize=(7, 5.2), dpi=100)
    for name, label in NAMES.items():
        target = post.OUTPUTS[name]
        outputs.plot(time * 1e6, 1e3 * (post.need(columns, post.VOLTS[name]) - target), lw=0.8,
                     label=f"{label} - {target:+.1f} V")
    outputs.set_xlabel("time (us)")
    outputs.set_ylabel("output error (mV)")
    outputs.legend(fontsize=7, ncol=4, loc="lower right")
    outputs.grid(alpha=0.3)
    outputs.set_title(f"steady bench at {corner}, default loads, 1 uF outputs", fontsize=9)

    stop = time[-1]
    start = stop - periods / post.F0
    shown = time >= start
    detail.plot(time[shown] * 1e9, post.need(columns, "v(xdut.vaci)")[shown], color="black", lw=1.2, label="VAC")
    for name, label in SWITCHES:
        on = post.gate_on(columns, name)[shown]
        level = {"p1": 3.0, "p2": 2.7, "n1": -2.7, "sto": -3.0, "ox": 0.0}[name]
        detail.plot(time[shown] * 1e9, level + 0.2 * on, lw=0.8, label=f"{label} on")
    detail.set_xlabel("time (ns)")
    detail.set_ylabel("VAC (V), gates on (offset)")
    finish(figure, detail, path, columns=6)


def startup_figure(columns, corner, path):
    time = post.need(columns, "time")
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for name, label in NAMES.items():
        axis.plot(time * 1e6, post.need(columns, post.VOLTS[name]), lw=0.9, label=label)
    span = post.need(columns, "v(voutp1)") - post.need(columns, "v(voutn1)")
    axis.plot(time * 1e6, span, color="black", lw=0.8, ls="--", label="VOUTP1 - VOUTN1")
    axis.plot(time * 1e6, post.need(columns, "v(por_n)"), color="gray", lw=0.8, label="POR_N")
    axis.axhline(5.5, color="red", lw=0.6, ls=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(f"start-up bench at {corner}, 10 nF outputs from 0 V", fontsize=9)
    finish(figure, axis, path, columns=3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steady", required=True, help="steady.dat of a steady run")
    parser.add_argument("--startup", required=True, help="startup.dat of a start-up run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        steady = post.read(args.steady)
        startup = post.read(args.startup)
        out = Path(args.out)
        steady_figure(steady, args.corner, out / f"steady_{args.corner}.png")
        startup_figure(startup, args.corner, out / f"startup_{args.corner}.png")
    except post.BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
