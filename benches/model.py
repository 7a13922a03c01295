#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, the behavioural model at the corner's drive, and a
transistor run of the steady deck on the steady bench's window, compared on efficiency."""

import math
import os
import re
import shlex
import sys
import tomllib
from pathlib import Path

import importlib.util

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# This script shares its name with the model package, so its own folder leaves the path and the other
# bench scripts are loaded from their files.
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != BENCHES]
sys.path.insert(0, str(ROOT))


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("post")
mismatch = load("mismatch")

from model import fits  # noqa: E402
from model.regulation import TARGETS  # noqa: E402
from model.stage import Comparator, Parameters, efficiency_run, steady_run  # noqa: E402

RAILS = {"vdrvp": 2.2, "voutp2": 1.1, "vdrvn": -2.2, "vsto": -1.8}

# switch, its output rail, the sign of its forward drive, and the drive the circuit gives it
SWITCHES = {
    "mp1": ("vdrvp", -1),
    "mp2": ("voutp2", -1),
    "mn1": ("vdrvn", +1),
    "mn2": ("vsto", +1),
    "mox": ("gnd", +1),
}
DRIVE_FROM, DRIVE_TO, DRIVE_RAMP = -2.3, 4.6, 690e-9
PROBE_V = 0.05

# comparators: the switch each drives, its output rail, and p or n
COMPARATORS = {"mp1": ("vdrvp", "p"), "mp2": ("voutp2", "p"), "mn1": ("vdrvn", "n"), "mn2": ("vsto", "n")}
# input slopes through the output, V/s: the tank's swing at turn-on, the switch's drop at turn-off
ON_SLOPES = (0.03e9, 0.06e9, 0.12e9, 0.24e9)
OFF_SLOPES = (5e6, 10e6, 20e6, 40e6)
ON_FROM, OFF_FROM = -0.3, 0.08
# MP2 is driven further past its output, which its passive path allows
ON_TO = {"mp1": 0.5, "mp2": 1.0, "mn1": 0.5, "mn2": 0.5}
T_REST, T_ON_RAMP, T_HOLD, T_SETTLE, T_OFF_RAMP, T_STOP = 12e-9, 30e-9, 55e-9, 56e-9, 60e-9, 91e-9

SWITCH_DECK = """\
* model: switch on-resistance and gate charge against gate drive
.include {header}
.include {netlist}
.options num_threads=1 method=gear

* rails
Vdrvp vdrvp 0 2.2
Vp2 voutp2 0 1.1
Vdrvn vdrvn 0 -2.2
Vsto vsto 0 -1.8

* gate drive ramp, off level to past the on level
Vdrive drive 0 pwl(0 {drive_from} {ramp} {drive_to})

{stages}

.control
set wr_singlescale
set wr_vecnames
save v(drive) {saves}
tran 1n {ramp} 0 1n
wrdata switches.dat v(drive) {saves}
rusage all
quit
.endc
.end
"""

COMPARATOR_DECK = """\
* model: comparator delay against overdrive, branch {branch}
.include {header}
.include {netlist}
.options num_threads=1 method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6
.param run=0
.param aon={{{on} : 0}}
.param aoff={{{off} : 0}}

* rails and bias
Vdrvp vdrvp 0 2.2
Vp2 voutp2 0 1.1
Vdrvn vdrvn 0 -2.2
Vsto vsto 0 -1.8
Ibias 0 ib 10u
Xbias ib vdrvn nb bias

* enable through its level shifter, branch {branch} selected from the start
Vdd vdd 0 {vdd}
Vens ens 0 pwl(0 0 1n 0 1.3n {vdd})
Ren ens enl 2k
Xls enl vdd vdrvp vdrvn 0 vdrvn vdrvn en lshift
{branches}

{stages}

.control
set wr_singlescale
set wr_vecnames
save {saves}
foreach run {runs}
  alterparam run = $run
  reset
  tran 50p {stop} 0 0.1n
  wrdata cmp_br{branch}_$run {saves}
  destroy all
end
rusage all
quit
.endc
.end
"""

NOISE_DECK = """\
* model: comparator input noise at the turn-off decision, an estimate from .noise
.include {header}
.include {netlist}
.options num_threads=1

* rails and bias
Vdrvp vdrvp 0 2.2
Vdrvn vdrvn 0 -2.2
Ibias 0 ib 10u
Xbias ib vdrvn nb bias

* armed, input at the output rail
Ven en 0 2.2
Vbr0 br0 0 2.2
Vbr1 br1 0 -2.2
Vbr2 br2 0 -2.2
Vbr3 br3 0 -2.2
Vinp inp 0 dc 2.2 ac 1
Vinn inn 0 dc -2.2 ac 1
Xp inp vdrvp vdrvp vdrvn nb en br0 br1 br2 br3 gp vdrvp adiode_p
Xn inn vdrvn vdrvp vdrvn nb en br0 br1 br2 br3 gn vdrvn adiode_n
* each gate bus loaded as its switch, with no switch in the noise path
Cgp gp 0 20p
Cgn gn 0 10p

.control
set wr_singlescale
set wr_vecnames
noise v({node_p}) Vinp dec 10 1e3 1e10
setplot noise1
wrdata noise_p.dat onoise_spectrum inoise_spectrum
noise v({node_n}) Vinn dec 10 1e3 1e10
setplot noise3
wrdata noise_n.dat onoise_spectrum inoise_spectrum
rusage all
quit
.endc
.end
"""

IDLE_DECK = """\
* model: controller's standing power, rectifier idle with its outputs held and the sequencer's outputs low
.include {header}
.include {netlist}
.include {stdcells}
.include {rectifier}
.options num_threads=1

Vp1 voutp1 0 2.2
Vp2 voutp2 0 1.1
Vn1 voutn1 0 -2.2
Vsto vsto 0 -1.8
Vvdd vdd 0 {vdd}
Vref ref 0 1.2
Ibias 0 biasin 10u
Vbias biasin bias 0
* VAC swings 1 V either side of GND at the carrier, short of every clamp, so that the zero-crossing
* detector switches as in operation while no switch conducts
Vac vac 0 sin(0 1 6.78e6)
Vlow low 0 0
Xdut vac 0 voutp1 voutp2 voutn1 vsto voutp1 voutn1 vdd ref bias atest
+ low low low low low low low low low low low low low low
+ zs below_p1 below_p2 below_n1 below_sto above_p1 above_p2 above_n1 above_sto por_n
+ low low low low low low low low low low rectifier
Ratest atest 0 1meg

.control
tran 0.5n 460n 0 0.5n
meas tran ip1 avg i(vp1) from=155.3n to=450.3n
meas tran ip2 avg i(vp2) from=155.3n to=450.3n
meas tran in1 avg i(vn1) from=155.3n to=450.3n
meas tran isto avg i(vsto) from=155.3n to=450.3n
meas tran ivdd avg i(vvdd) from=155.3n to=450.3n
meas tran iref avg i(vref) from=155.3n to=450.3n
meas tran ibs avg i(vbias) from=155.3n to=450.3n
meas tran vbs avg v(bias) from=155.3n to=450.3n
let standing = -(2.2 * ip1 + 1.1 * ip2 - 2.2 * in1 - 1.8 * isto + {vdd} * ivdd + 1.2 * iref + vbs * ibs)
echo "idle_standing_w = $&standing"
rusage all
quit
.endc
.end
"""


OCMP_DECK = """\
* model: output comparator delay for 10 mV of overdrive, at the common modes of VREF and GND
.include {header}
.include {netlist}
.options num_threads=1

Vdd vdd 0 {vdd}
Vn vn 0 -2.2
Ib 0 ib 10u
Xbias ib vn nb bias

* taps behind the dividers' 100 kohm, stepping 10 mV past the other input
Vrefa refa 0 1.2
Vsiga siga 0 pwl(0 1.19 5u 1.19 5.001u 1.21 10u 1.21 10.001u 1.19)
Rsiga siga inpa 100k
Rrefa refa inna 100k
Vsigb sigb 0 pwl(0 -0.01 5u -0.01 5.001u 0.01 10u 0.01 10.001u -0.01)
Rsigb sigb inpb 100k
Rrefb 0 innb 100k
Xa inpa inna vdd vn nb ya ocmp
Xb inpb innb vdd vn nb yb ocmp
Cya ya 0 40f
Cyb yb 0 40f

.control
set wr_singlescale
set wr_vecnames
tran 2n 15u
wrdata ocmp.dat v(ya) v(yb)
rusage all
quit
.endc
.end
"""

ZCD_DECK = """\
* model: zero crossing of VAC to MOX's gate, through the zero-crossing detector and oxdrv
.include {header}
.include {netlist}
.options num_threads=1

Vdd vdd 0 {vdd}
Vp vp 0 2.2
Vn vn 0 -2.2
Ib 0 ib 10u
Xbias ib vn nb bias

* tank voltage through the sense line, crossings every 73.7 ns
Vac src 0 sin(0 2.5 6.78meg)
Rsrc src vac 50
Xzcd vac 0 vp vn vdd nb zp zn zs zcd

* one driver armed for positive halves, one for negative halves, no overvoltage
Rarm vp arm 1k
Rdis vn dis 1k
Rov vn ov 1k
Xpos zp zn arm dis ov vp vn goxp qpp qnp vn oxdrv
Xneg zp zn dis arm ov vp vn goxn qpn qnn vn oxdrv
Cmoxp goxp vn 50p
Cmoxn goxn vn 50p

.control
set wr_singlescale
set wr_vecnames
tran 20p 400n
wrdata zcd.dat v(vac) v(goxp) v(goxn)
rusage all
quit
.endc
.end
"""


class BadRun(Exception):
    pass


def rail_value(name):
    return 0.0 if name == "gnd" else RAILS[name]


def switch_deck(header, netlist):
    """Five power stages, each with one switch driven by the ramp and its drain PROBE_V past its output."""
    stages, saves = [], []
    for name, (rail, sign) in SWITCHES.items():
        gates = {"gp1": "vdrvp", "gp2": "vdrvp", "gn1": "vdrvn", "gn2": "vdrvn", "gox": "vdrvn"}
        gates["g" + name[1:]] = f"g_{name}"
        source = rail_value(rail)
        drain = source - sign * PROBE_V
        # a pmos gate falls below its output by the drive, an nmos gate rises above it
        stages.append(f"E{name} g_{name}_src {rail if rail != 'gnd' else 0} drive 0 {sign}\n"
                      f"Vg{name} g_{name}_src g_{name} 0\n"
                      f"Vd{name} d_{name} 0 {drain:.4f}\n"
                      f"Xs{name} d_{name} 0 0 vdrvp voutp2 vdrvn vsto vdrvn "
                      f"{gates['gp1']} {gates['gp2']} {gates['gn1']} {gates['gn2']} {gates['gox']} w_{name} pstage")
        saves += [f"i(vd{name})", f"i(vg{name})"]
    return SWITCH_DECK.format(header=header, netlist=netlist, stages="\n".join(stages), saves=" ".join(saves),
                              drive_from=DRIVE_FROM, drive_to=DRIVE_TO, ramp=f"{DRIVE_RAMP:g}")


def vac_wave(rail, kind, top):
    """The input of a comparator: from rest, a ramp at aon through its output to 0.3 V past it, back to
    OFF_FROM past it to settle, then a ramp at aoff back through the output."""
    sense = 1 if kind == "p" else -1
    out = rail_value(rail)

    def level(offset):
        return f"{{{out} + {sense} * ({offset})}}"

    points = [("0", f"{-sense}"), ("20n", f"{-sense}"), (f"{T_ON_RAMP:g}", level(ON_FROM)),
              (f"{{{T_ON_RAMP:g} + {top - ON_FROM:g} / aon}}", level(top)), (f"{T_HOLD:g}", level(top)),
              (f"{T_SETTLE:g}", level(OFF_FROM)), (f"{T_OFF_RAMP:g}", level(OFF_FROM)),
              (f"{{{T_OFF_RAMP:g} + {OFF_FROM + 0.3:g} / aoff}}", level(-0.3))]
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


def on_zero(slope):
    return T_ON_RAMP - ON_FROM / slope


def off_zero(slope):
    return T_OFF_RAMP + OFF_FROM / slope


def comparator_deck(header, netlist, vdd, branch):
    lines = []
    for index in range(4):
        level = 2.2 if index == branch else -2.2
        lines.append(f"Vbr{index} br{index}s 0 {level}\nRbr{index} br{index}s br{index} 3k")
    stages = []
    saves = []
    buses = {"mp1": 0.6, "mp2": 0.95, "mn1": 0.5, "mn2": 0.45}
    # MP2's driver pulls up from its stage's well, through the feed that the rectifier gives it
    pull_ups = {"mp1": " dp_mp1", "mp2": " h_mp2"}
    for name, (rail, kind) in COMPARATORS.items():
        gates = {"gp1": "vdrvp", "gp2": "vdrvp", "gn1": "vdrvn", "gn2": "vdrvn", "gox": "vdrvn"}
        gates["g" + name[1:]] = f"g_{name}"
        # adiode_n's HOLD on VDRVN, as in normal operation
        hold = f" dn_{name}" if kind == "n" else ""
        stages.append(
            f"Vac{name} vac_{name} 0 {vac_wave(rail, kind, ON_TO[name])}\n"
            f"Vdp{name} dp_{name} 0 2.2\nVdn{name} dn_{name} 0 -2.2\n"
            + (f"Rw{name} w_{name} h_{name} 0.95\n" if name == "mp2" else "")
            + f"Xc{name} vac_{name} {rail} dp_{name} dn_{name} nb en br0 br1 br2 br3 d_{name}{pull_ups.get(name, '')}{hold} adiode_{kind}\n"
            f"Rg{name} d_{name} g_{name} {buses[name]}\n"
            f"Xs{name} vac_{name} 0 0 vdrvp voutp2 vdrvn vsto vdrvn "
            f"{gates['gp1']} {gates['gp2']} {gates['gn1']} {gates['gn2']} {gates['gox']} w_{name} pstage")
        saves += [f"v(g_{name})", f"i(vdp{name})", f"i(vdn{name})"]
    on = " : ".join(f"run == {j} ? {slope:g}" for j, slope in enumerate(ON_SLOPES))
    off = " : ".join(f"run == {j} ? {slope:g}" for j, slope in enumerate(OFF_SLOPES))
    return COMPARATOR_DECK.format(header=header, netlist=netlist, vdd=vdd, branch=branch,
                                  branches="\n".join(lines), stages="\n\n".join(stages),
                                  saves=" ".join(saves), runs=" ".join(str(j) for j in range(len(ON_SLOPES))),
                                  stop=f"{T_STOP:g}", on=on, off=off)


def check_log(text, what):
    """ngspice can report a failed analysis and still exit with 0."""
    for line in text.split("\n"):
        # a warning that gmin stepping failed is followed by source stepping, and the run goes on
        if line.strip().lower().startswith("warning"):
            continue
        if re.search(r"\berror\b|\bfailed\b|timestep too small|aborted|no such|cannot|unknown subckt", line,
                     re.IGNORECASE):
            raise BadRun(f"{what}: ngspice: {line.strip()}")


def run_deck(folder, name, text):
    """mismatch.simulate with this bench's log check; returns the log and the CPU seconds."""
    cpu = mismatch.simulate(folder, text, name, check=lambda log: check_log(log, name))
    return (folder / f"{name}.log").read_text(errors="replace"), cpu


def read_columns(path, names):
    """Columns of a wrdata file with the given names, in order."""
    if not path.is_file():
        raise BadRun(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or [word.lower() for word in lines[0]] != names:
        raise BadRun(f"{path}: columns {lines[0] if lines else []} where {names} were expected")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BadRun(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise BadRun(f"{path}: fewer than two rows of {len(names)} values")
    return [data[:, index] for index in range(len(names))]


def echoed(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise BadRun(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise BadRun(f"{name} = {found[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise BadRun(f"{name} is not finite")
    return value


def characterise_switches(folder, header, netlist):
    _, cpu = run_deck(folder, "switches", switch_deck(header, netlist))
    columns = post.read(folder / "switches.dat")
    drive = post.need(columns, "v(drive)")
    time = post.need(columns, "time")
    result = {}
    for name, (rail, sign) in SWITCHES.items():
        # forward current: out of the drain source for a pmos (VAC above its output), into it for an nmos
        current = sign * post.need(columns, f"i(vd{name})")
        curve = fits.on_resistance(drive, np.full_like(drive, PROBE_V), current)
        gate = post.need(columns, f"i(vg{name})")
        result[name] = {"drive": drive, "resistance": curve, "time": time, "gate_current": gate}
    return result, cpu


def characterise_comparators(folder, header, netlist, vdd):
    """Turn-on and turn-off delay against input slope for each comparator and branch, as DelayLaws."""
    cpu = 0.0
    on = {name: [] for name in COMPARATORS}
    off = {name: [[] for _ in range(4)] for name in COMPARATORS}
    cycle = {name: [] for name in COMPARATORS}
    for branch in range(4):
        _, used = run_deck(folder, f"cmp_br{branch}", comparator_deck(header, netlist, vdd, branch))
        cpu += used
        for run, (aon, aoff) in enumerate(zip(ON_SLOPES, OFF_SLOPES)):
            columns = post.read(folder / f"cmp_br{branch}_{run}")
            time = post.need(columns, "time")
            for name, (rail, kind) in COMPARATORS.items():
                gate = post.need(columns, f"v(g_{name})")
                rising = kind == "n"
                ton = fits.first_crossing(time, gate, 0.0, rising, T_ON_RAMP, T_HOLD)
                if ton is None:
                    raise BadRun(f"{name}, branch {branch}, run {run}: the switch never turned on")
                toff = fits.first_crossing(time, gate, 0.0, not rising, T_SETTLE, T_STOP)
                if toff is None:
                    raise BadRun(f"{name}, branch {branch}, run {run}: the switch never turned off")
                on[name].append((aon, ton - on_zero(aon)))
                off[name][branch].append((aoff, toff - off_zero(aoff)))
                # The comparator has rails of its own. The energy of one switching cycle (driver, gate
                # charge and shoot-through) is what both rails give over the ramps above their resting level.
                # The resting level itself is no armed draw, since part of the pair's current returns
                # through VAC and VOUT.
                power = -2.2 * post.need(columns, f"i(vdp{name})") + 2.2 * post.need(columns, f"i(vdn{name})")
                resting = post.mean(time, power, T_REST, T_ON_RAMP)
                cycle[name].append(post.integral(time, power, T_REST, T_STOP) - resting * (T_STOP - T_REST))
    comparators, miss = {}, 0.0
    for name in COMPARATORS:
        try:
            comparators[name] = Comparator(turn_on=fits.ramp_law(*zip(*on[name])),
                                           turn_off=tuple(fits.ramp_law(*zip(*points)) for points in off[name]))
        except fits.BadFit as problem:
            raise BadRun(f"{name}: {problem}") from None
        miss = max([miss, fits.ramp_miss(comparators[name].turn_on, *zip(*on[name]))]
                   + [fits.ramp_miss(law, *zip(*points)) for law, points in zip(comparators[name].turn_off, off[name])])
    energy = {name: float(np.median(values)) for name, values in cycle.items()}
    if any(value <= 0 for value in energy.values()):
        raise BadRun(f"a comparator's switching energy is not positive: {energy}")
    return comparators, energy, miss, cpu


def characterise_noise(folder, header, netlist):
    """Input noise of each comparator kind, integrated from 1 kHz to 10 GHz at the sensing pair's output.

    An estimate: ngspice's devices are silent in transient, and the enable foot and the branch switches are
    fully-on nfet_g5v0d10v5, which the kit gives a negative thermal noise, so the figure can read low.
    """
    for kind in ("p", "n"):
        (folder / f"noise_{kind}.dat").unlink(missing_ok=True)
    _, cpu = run_deck(folder, "noise", NOISE_DECK.format(header=header, netlist=netlist, node_p="xp.x", node_n="xn.x"))
    found = {}
    for kind in ("p", "n"):
        columns = read_columns(folder / f"noise_{kind}.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"])
        found[kind] = fits.referred_noise(*columns)
    return found, cpu


def characterise_thresholds(folder, header, netlist, stdcells, vdd):
    _, cpu = run_deck(folder, "mismatch", mismatch.deck(header, netlist, stdcells))
    columns = mismatch.read(folder / "mismatch.dat", [key for name in TARGETS for key in mismatch.columns_of(name)])
    found = {}
    for name in TARGETS:
        try:
            found[name] = mismatch.thresholds(columns, name, vdd)
        except mismatch.BadRun as problem:
            raise BadRun(f"thresholds of {name}: {problem}") from None
    return found, cpu


def characterise_sensing(folder, header, netlist, vdd):
    """Output comparator delay for 10 mV of overdrive (mean of both edges at both common modes), and the
    delay from a zero crossing of VAC to MOX's gate (mean of both crossings)."""
    _, cpu = run_deck(folder, "ocmp", OCMP_DECK.format(header=header, netlist=netlist, vdd=vdd))
    columns = post.read(folder / "ocmp.dat")
    time = post.need(columns, "time")
    delays = []
    for name in ("v(ya)", "v(yb)"):
        output = post.need(columns, name)
        for rising, step, stop in ((True, 5.001e-6, 10e-6), (False, 10.001e-6, 15e-6)):
            edge = fits.first_crossing(time, output, vdd / 2, rising, step, stop)
            if edge is None:
                raise BadRun(f"the output comparator's {name} never switched after {step * 1e6:g} us")
            delays.append(edge - step)
    sense = float(np.mean(delays))

    _, used = run_deck(folder, "zcd", ZCD_DECK.format(header=header, netlist=netlist, vdd=vdd))
    cpu += used
    columns = post.read(folder / "zcd.dat")
    time = post.need(columns, "time")
    vac = post.need(columns, "v(vac)")
    crossings = []
    for rising, gate in ((True, "v(goxp)"), (False, "v(goxn)")):
        # the second crossing of each kind, after the bias has settled
        first = fits.first_crossing(time, vac, 0.0, rising, 0.0, time[-1])
        second = fits.first_crossing(time, vac, 0.0, rising, first + 10e-9, time[-1]) if first is not None else None
        edge = (fits.first_crossing(time, post.need(columns, gate), 0.0, True, second, second + 70e-9)
                if second is not None else None)
        if edge is None:
            raise BadRun(f"MOX's gate {gate} did not rise after a crossing of VAC")
        crossings.append(edge - second)
    return sense, float(np.mean(crossings)), cpu


def characterise_idle(folder, header, netlist, stdcells, vdd):
    text, cpu = run_deck(folder, "idle", IDLE_DECK.format(header=header, netlist=netlist, stdcells=stdcells,
                                                          rectifier=ROOT / "cells/rectifier.spice", vdd=vdd))
    standing = echoed(text, "idle_standing_w")
    if standing <= 0:
        raise BadRun(f"the controller's standing power reads {standing:g} W")
    return standing, cpu


def steady_deck(header, netlist, stdcells, tx_gain):
    """benches/steady.sp with its cells from the netlist and its bench files inlined."""
    bench = (ROOT / "benches/rectifier_bench.inc").read_text()
    kept = []
    for line in bench.split("\n"):
        match = re.match(r"\.include\s+(\S+)", line)
        if match:
            target = match.group(1)
            if target.endswith("rectifier.spice"):
                kept.append((ROOT / "cells/rectifier.spice").read_text())
            elif target.endswith("tx.inc"):
                kept.append((ROOT / "benches/tx.inc").read_text())
            elif target.endswith("sequencer.inc"):
                kept.append((ROOT / "benches/sequencer.inc").read_text())
            elif not target.startswith("../cells/"):
                raise BadRun(f"benches/rectifier_bench.inc includes {target}, which the model bench does not inline")
            continue
        kept.append(line)
    bench = "\n".join(kept)
    bench = bench.replace("$ROOT/build/sequencer_cosim.vvp", "sequencer_cosim.vvp")
    bench = re.sub(r"tx_gain=[0-9.]+", f"tx_gain={tx_gain}", bench)
    deck = (ROOT / "benches/steady.sp").read_text()
    deck = re.sub(r"^\.param vdd=.*$", "", deck, flags=re.MULTILINE)
    title, _, rest = deck.partition("\n")
    rest = rest.replace(".include rectifier_bench.inc",
                        f".include {header}\n.include {netlist}\n.include {stdcells}\n{bench}")
    rest = rest.replace(".include steady.inc", (ROOT / "benches/steady.inc").read_text())
    rest = rest.replace("$ROOT/benches/cpu_time.py", str(ROOT / "benches/cpu_time.py"))
    return title + "\n" + rest.replace(".options klu", ".options num_threads=1 klu")


def tx_amplitude():
    """The TX amplitude of the whole-circuit benches, so that the model drives its tank alike."""
    found = re.findall(r"tx_amp=([0-9.]+)", (ROOT / "benches/tx.inc").read_text())
    if len(found) != 1:
        raise BadRun("benches/tx.inc does not give exactly one tx_amp")
    return float(found[0])


def steady_precharge():
    """The output voltages that the steady deck's .ic line starts from."""
    text = (ROOT / "benches/steady.sp").read_text()
    found = dict(re.findall(r"v\((\w+)\)=(-?[0-9.]+)", next((line for line in text.split("\n")
                                                            if line.startswith(".ic")), "")))
    try:
        return tuple(float(found[node]) for node in ("voutp1", "voutp2", "voutn1", "vsto"))
    except KeyError as missing:
        raise BadRun(f"benches/steady.sp sets no initial {missing}") from None


def model_steady(parameters, tx_gain):
    """The model on the steady bench's precharge, length and window rule."""
    window = steady_window()

    def choose(columns):
        if "--shortest" in window:
            return post.settled_window(columns, window["--start"], window["--stop"], window["--shortest"],
                                       window.get("--latest-start"))
        return post.whole_periods(window["--start"], window["--stop"])

    return steady_run(parameters, tx_gain, steady_precharge(), window["--stop"], choose)


def steady_window():
    """The steady bench's post line from the configuration, as post.steady's arguments."""
    config = tomllib.loads((ROOT / "signoff/rectifier.toml").read_text())
    line = next((bench.get("post") for bench in config.get("bench", []) if bench.get("name") == "steady"), None)
    if not line:
        raise BadRun("signoff/rectifier.toml has no steady bench with a post line")
    words = shlex.split(line)
    options = {}
    for flag in ("--start", "--stop", "--events-from", "--shortest", "--latest-start"):
        if flag in words:
            options[flag] = float(words[words.index(flag) + 1])
    if "--start" not in options or "--stop" not in options:
        raise BadRun(f"the steady post line gives no window: {line}")
    return options


def transistor_run(folder, header, netlist, stdcells, tx_gain):
    link = folder / "sequencer_cosim.vvp"
    module = ROOT / "build/sequencer_cosim.vvp"
    if not module.is_file():
        raise BadRun(f"{module} is missing (make cosim)")
    link.unlink(missing_ok=True)
    link.symlink_to(module)
    (folder / "steady.dat").unlink(missing_ok=True)
    text, cpu = run_deck(folder, "steady", steady_deck(header, netlist, stdcells, tx_gain))
    window = steady_window()
    columns = post.read(folder / "steady.dat")
    loads = post.parse_loads("p1=100,p2=50,n1=100,sto=1000")
    tank_cap = 1 / ((2 * math.pi * post.F0) ** 2 * post.L_RX)
    figures = post.steady(columns, window["--start"], window["--stop"], loads, tank_cap,
                          window.get("--events-from"), window.get("--shortest"), window.get("--latest-start"))
    return figures, cpu


def environment():
    """mismatch.environment's folder, header, netlist, standard cells and VDD, with the temperature and the TX
    gain of the corner."""
    folder, header, netlist, stdcells, vdd = mismatch.environment()
    numbers = []
    for key in ("SIGNOFF_TEMP", "SIGNOFF_TX_GAIN"):
        value = os.environ.get(key)
        if not value:
            raise BadRun(f"{key} is not set")
        try:
            numbers.append(float(value))
        except ValueError:
            raise BadRun(f"{key} {value!r} is not a number") from None
    return (folder, header, netlist, stdcells, vdd, *numbers)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    skip_transistors = "--no-transistors" in argv
    figures = []
    try:
        folder, header, netlist, stdcells, vdd, temp, tx_gain = environment()
        (folder / ".spiceinit").write_text(SPICEINIT)
        cpu = {}
        switches, cpu["switches"] = characterise_switches(folder, header, netlist)
        comparators, switching, miss, cpu["comparators"] = characterise_comparators(folder, header, netlist, vdd)
        noise, cpu["noise"] = characterise_noise(folder, header, netlist)
        thresholds, cpu["thresholds"] = characterise_thresholds(folder, header, netlist, stdcells, vdd)
        standing, cpu["idle"] = characterise_idle(folder, header, netlist, stdcells, vdd)
        sense_delay, crossing_delay, cpu["sensing"] = characterise_sensing(folder, header, netlist, vdd)
        parameters = Parameters.from_characterisation(switches, comparators, noise, thresholds, standing, switching,
                                                      tx_amplitude(), sense_delay, crossing_delay)
        (folder / "parameters.json").write_text(parameters.to_json())
        # The model is compared with the transistors on the steady deck's precharge, length and window. A
        # window of about 5 us holds one or two regulation cycles of each output, so the model's 60 us average
        # is printed beside it, as the figure that a long record would read.
        window = model_steady(parameters, tx_gain)
        model = efficiency_run(parameters, tx_gain, duration=65e-6, settle=5e-6)
        figures += [(f"model_window_{key}", value) for key, value in window.items()]
        figures += [(f"model_longrun_{key}", value) for key, value in model.items()]
        figures += parameters.figures() + [("law_miss_ns", miss * 1e9)]
        figures += [(f"cpu_{key}_s", value) for key, value in cpu.items()]
        if not skip_transistors:
            transistor, cpu["steady"] = transistor_run(folder, header, netlist, stdcells, tx_gain)
            figures += [("eff_model_pct", window["eff_pct"]), ("eff_transistor_pct", transistor["eff_pct"]),
                        ("eff_error_pts", abs(window["eff_pct"] - transistor["eff_pct"]))]
            figures += [(f"transistor_{key}", value) for key, value in transistor.items()]
            figures += [("cpu_steady_s", cpu["steady"])]
        else:
            figures += [("eff_model_pct", window["eff_pct"])]
        figures += [("cpu_s", sum(cpu.values()))]
    except (BadRun, post.BadInput, mismatch.BadRun, fits.BadFit, ValueError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
