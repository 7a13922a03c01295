#!/usr/bin/env python3
"""Regulation of the four outputs under mismatch of their comparators and dividers, one sample a run."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.regulation import TARGETS, regulation  # noqa: E402

NODES = {"p1": "voutp1", "p2": "voutp2", "n1": "voutn1", "sto": "vsto"}
# Each output ramps from 5 % under its target to 5 % over it and back, 0.1 mV a step at most at
# 2.2 V. A DC sweep is avoided because under ngbehavior=hsa every point where a g5v0d10v5 pair is
# fully switched falls back to gmin stepping, which costs about 2 CPU-minutes a sweep.
SPAN = 0.05
SETTLE = 20e-6
RAMP = 1e-3
STEP = 0.5e-6

DECK = """\
* mismatch: output comparators and dividers ramped through their windows
.include {header}
.include {netlist}
.include {stdcells}

* supplies, reference and bias
Vvdd vdd 0 {{vdd}}
Vref refsrc 0 1.2
Rref refsrc vref 10
Ibias 0 ibias 10u
Xbias ibias voutn1 nb bias

* outputs through their straps
{outputs}

* output sensing, one instance each as in the rectifier
Xhalf vref 0 vhalf odiv_half
Xvp1 voutp1 0 tp1l tp1h odiv_p1
Xvp2 voutp2 0 tp2l tp2h odiv_p2
Xvn1 voutn1 vref tn1l tn1h odiv_n1
Xvst vsto vref tstl tsth odiv_sto
Xc1 vref tp1l vdd voutn1 nb below_p1 ocmp
Xc2 tp1h vref vdd voutn1 nb above_p1 ocmp
Xc3 vhalf tp2l vdd voutn1 nb below_p2 ocmp
Xc4 tp2h vhalf vdd voutn1 nb above_p2 ocmp
Xc5 tn1l 0 vdd voutn1 nb below_n1 ocmp
Xc6 0 tn1h vdd voutn1 nb above_n1 ocmp
Xc7 tstl 0 vdd voutn1 nb below_sto ocmp
Xc8 0 tsth vdd voutn1 nb above_sto ocmp

* sequencer inputs
Xb1 below_p1 0 0 vdd vdd seq_below_p1 sky130_fd_sc_hd__buf_1
Xb2 above_p1 0 0 vdd vdd seq_above_p1 sky130_fd_sc_hd__buf_1
Xb3 below_p2 0 0 vdd vdd seq_below_p2 sky130_fd_sc_hd__buf_1
Xb4 above_p2 0 0 vdd vdd seq_above_p2 sky130_fd_sc_hd__buf_1
Xb5 below_n1 0 0 vdd vdd seq_below_n1 sky130_fd_sc_hd__buf_1
Xb6 above_n1 0 0 vdd vdd seq_above_n1 sky130_fd_sc_hd__buf_1
Xb7 below_sto 0 0 vdd vdd seq_below_sto sky130_fd_sc_hd__buf_1
Xb8 above_sto 0 0 vdd vdd seq_above_sto sky130_fd_sc_hd__buf_1

* test mux off on the taps
Xtest tp1l tp1h tp2l tp2h tn1l tn1h tstl tsth 0 0 0 0 0 0 0 0 0 0 vdd 0 atest atest
Ratest atest 0 1meg

.options num_threads=1
.control
set wr_singlescale
set wr_vecnames
save {saves}
tran {step} {stop} 0 {step}
wrdata mismatch.dat {saves}
quit
.endc
.end
"""


class BadRun(Exception):
    pass


def columns_of(name):
    return [f"v({NODES[name]})", f"v(below_{name})", f"v(above_{name})"]


def deck(header, netlist, stdcells):
    outputs = []
    for name, target in TARGETS.items():
        low, high = target * (1 - SPAN), target * (1 + SPAN)
        outputs.append(f"V{name} {name}src 0 pwl(0 {low:.6f} {SETTLE:g} {low:.6f} "
                       f"{SETTLE + RAMP:g} {high:.6f} {SETTLE + 2 * RAMP:g} {low:.6f})\n"
                       f"R{name} {name}src {NODES[name]} 1")
    saves = " ".join(" ".join(columns_of(name)) for name in TARGETS)
    return DECK.format(header=header, netlist=netlist, stdcells=stdcells, outputs="\n".join(outputs),
                       saves=saves, step=f"{STEP:g}", stop=f"{SETTLE + 2 * RAMP:g}")


def read(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name, time first."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise BadRun(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if header != ["time"] + names:
        raise BadRun(f"{path}: columns {header} where time and {names} were expected")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise BadRun(f"{path}:{number}: {len(words)} values for {len(header)} columns")
        for column, word in zip(columns, words):
            try:
                value = float(word)
            except ValueError:
                raise BadRun(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
            if not math.isfinite(value):
                raise BadRun(f"{path}:{number}: a value is not finite")
            column.append(value)
    if len(columns[0]) < 3:
        raise BadRun(f"{path}: fewer than three points")
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise BadRun(f"{path}: time goes backwards")
    return dict(zip(header, columns))


def edges(time, signal, level):
    """Times at which signal passes level, each with True for a rising edge."""
    if len(time) != len(signal) or len(time) < 2:
        raise BadRun("time and signal need equal lengths of two points or more")
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (before > level) != (after > level):
            fraction = (level - before) / (after - before)
            found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), after > level))
    return found


def switching(time, output, signal, level, rising, start, stop):
    """Output voltage at the one edge of signal between start and stop, which must go the given way."""
    inside = [(instant, edge) for instant, edge in edges(time, signal, level) if start <= instant < stop]
    if len(inside) != 1 or inside[0][1] != rising:
        found = ", ".join(f"{'rise' if edge else 'fall'} at {instant * 1e6:.2f} us" for instant, edge in inside)
        raise BadRun(f"expected one {'rise' if rising else 'fall'} through {level:g} V from {start * 1e6:g} to "
                     f"{stop * 1e6:g} us, found {found or 'none'}")
    instant = inside[0][0]
    index = next(index for index in range(1, len(time)) if time[index] >= instant)
    fraction = (instant - time[index - 1]) / (time[index] - time[index - 1]) if time[index] > time[index - 1] else 0.0
    return output[index - 1] + fraction * (output[index] - output[index - 1])


def thresholds(columns, name, vdd):
    """Output voltages at which BELOW rises on the falling ramp and ABOVE rises on the rising one.

    Each comparator must switch once on each ramp, the other way on the other one.
    """
    time = columns["time"]
    output, below, above = (columns[key] for key in columns_of(name))
    turn = SETTLE + RAMP
    switching(time, output, below, vdd / 2, False, SETTLE, turn)
    switching(time, output, above, vdd / 2, False, turn, math.inf)
    return (switching(time, output, below, vdd / 2, True, turn, math.inf),
            switching(time, output, above, vdd / 2, True, SETTLE, turn))


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BadRun(f"{key} is not set")
        values[key] = os.environ[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).is_file():
            raise BadRun(f"{key}: {values[key]} is not a file")
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not stdcells.is_file():
        raise BadRun(f"{stdcells}: no standard-cell netlist")
    try:
        vdd = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise BadRun(f"SIGNOFF_VDD {values['SIGNOFF_VDD']!r} is not a number") from None
    return Path(values["SIGNOFF_DIR"]), values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], stdcells, vdd


def check_log(text):
    """ngspice can report a failed analysis and still exit with 0."""
    for line in text.split("\n"):
        if re.search(r"\berror\b|\bfailed\b|timestep too small|singular|aborted", line, re.IGNORECASE):
            raise BadRun(f"ngspice: {line.strip()}")
    if "No. of Data Rows" not in text:
        raise BadRun("ngspice ran no analysis")


def simulate(folder, text, name="mismatch", check=check_log):
    """Runs the deck in batch mode in the folder, judges its log with check, and returns the CPU seconds."""
    (folder / f"{name}.dat").unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise BadRun(f"ngspice exited with {result.returncode}, see {folder / f'{name}.log'}")
    check((folder / f"{name}.log").read_text(errors="replace"))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    try:
        folder, header, netlist, stdcells, vdd = environment()
        cpu = simulate(folder, deck(header, netlist, stdcells))
        figures = []
        columns = read(folder / "mismatch.dat", [key for name in TARGETS for key in columns_of(name)])
        for name in TARGETS:
            below, above = thresholds(columns, name, vdd)
            mean, error = regulation(below, above, TARGETS[name])
            figures += [(f"below_{name}_v", below), (f"above_{name}_v", above),
                        (f"window_{name}_mv", 1000 * (abs(above) - abs(below))),
                        (f"mean_{name}_v", mean), (f"reg_{name}_pct", error)]
    except (BadRun, ValueError) as problem:
        print(f"mismatch: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6f}")
    print(f"cpu_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
