#!/usr/bin/env python3
"""Figures of the whole-rectifier decks that ngspice's meas cannot compute, from the waveforms they write."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

F0 = 6.78e6
L_RX = 166e-9
R_RX = 2 * math.pi * F0 * L_RX / 30
OUTPUTS = {"p1": 2.2, "p2": 1.1, "n1": -2.2, "sto": -1.8}
WINDOW_PCT = 3.0
OUTPUT_CAP = 1e-6
VOLTS = {"p1": "v(voutp1)", "p2": "v(voutp2)", "n1": "v(voutn1)", "sto": "v(vsto)"}
GATES = {"p1": "v(xdut.gp1)", "p2": "v(xdut.gp2)", "n1": "v(xdut.gn1)", "sto": "v(xdut.gn2)", "ox": "v(xdut.gox)"}
SOURCES = {"p1": "v(xdut.sp1)", "p2": "v(xdut.sp2)", "n1": "v(xdut.sn1)", "sto": "v(xdut.sn2)", "ox": "v(xdut.sox)"}
# switch currents through the output straps, positive from the switch into its output
STRAPS = {"p1": "@r.xdut.rsp1[i]", "p2": "@r.xdut.rsp2[i]", "n1": "@r.xdut.rsn1[i]", "sto": "@r.xdut.rsn2[i]",
          "ox": "@r.xdut.rsox[i]"}
# comparator sense lines and divider feeds, positive into the block
SENSE_OUT = {"p1": "@r.xdut.rkop1[i]", "p2": "@r.xdut.rkop2[i]", "n1": "@r.xdut.rkon1[i]", "sto": "@r.xdut.rkon2[i]"}
SENSE_VAC = ("@r.xdut.rkap1[i]", "@r.xdut.rkap2[i]", "@r.xdut.rkan1[i]", "@r.xdut.rkan2[i]")
DIVIDERS = {"p1": "@r.xdut.rdvp1[i]", "p2": "@r.xdut.rdvp2[i]", "n1": "@r.xdut.rdvn1[i]", "sto": "@r.xdut.rdvst[i]"}
# p-well tie, positive from the p-well into VOUTN1, so body conduction into VAC reads negative
WELL = "@r.xdut.rpw[i]"
# reverse current after a turn-off is integrated over this long at most
REVERSE_S = 20e-9
# the output capacitors' energy term allowed in a steady window, in % of the load power
CAP_TERM_PCT = 2.0


class BadInput(Exception):
    pass


def read(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names = [re.sub(r"\s+", "", name).lower() for name in lines[0].split()] if lines else []
    if not names or names[0] != "time":
        raise BadInput(f"{path}: the first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise BadInput(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 3:
        raise BadInput(f"{path}: fewer than three rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BadInput(f"{path}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def need(columns, name):
    if name not in columns:
        raise BadInput(f"the waveforms have no column {name}")
    return columns[name]


def whole_periods(start, stop, frequency=F0):
    """The longest window from start that holds a whole number of periods and ends by stop."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise BadInput(f"the window {start:g} to {stop:g} s holds no whole period")
    return start, start + periods / frequency


def at(time, values, instant):
    return float(np.interp(instant, time, values))


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, with both ends interpolated."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise BadInput(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2))


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def efficiency(columns, start, stop, loads, tank_cap):
    """Output power over the power into the tank plus the controller's power, all corrected for stored energy.

    The tank's input is measured on the receive side: the coil's loss plus the power into VAC, with the change of
    energy in the coil and the tank capacitor. Output power is the loads' power with the change in the output capacitors.
    """
    time = need(columns, "time")
    vac, coil = need(columns, "v(tank)"), need(columns, "i(vcoil)")
    into_vac = need(columns, "i(vsense)")
    span = stop - start
    stored = lambda t: 0.5 * L_RX * at(time, coil, t) ** 2 + 0.5 * tank_cap * at(time, vac, t) ** 2
    tank = mean(time, vac * into_vac, start, stop) + R_RX * mean(time, coil ** 2, start, stop)
    tank_in = tank + (stored(stop) - stored(start)) / span
    out = 0.0
    for name, resistance in loads.items():
        volts = need(columns, VOLTS[name])
        out += mean(time, volts ** 2, start, stop) / resistance
        out += 0.5 * OUTPUT_CAP * (at(time, volts, stop) ** 2 - at(time, volts, start) ** 2) / span
    control = controller(columns, start, stop)
    if tank_in + control <= 0:
        raise BadInput("the input power is not positive")
    return 100 * out / (tank_in + control), tank_in, out, control


def controller(columns, start, stop):
    """Power from VDD, IBIAS and VREF: the bench sources' own current times their voltage."""
    time = need(columns, "time")
    total = 0.0
    for source in ("vdd", "ref", "bias"):
        total += -mean(time, need(columns, f"v({source})") * need(columns, f"i(v{source})"), start, stop)
    return total


def drivers(columns, start, stop):
    """Power that the drivers and comparators draw from the output rails through VDRVP and VDRVN."""
    time = need(columns, "time")
    return sum(mean(time, need(columns, f"v(vout{rail})") * need(columns, f"i(vdrv{side})"), start, stop)
               for rail, side in (("p1", "p"), ("n1", "n")))


def sensing(columns, start, stop):
    """Power that the comparators take from their output sense lines, and the dividers from the outputs."""
    time = need(columns, "time")
    comparators = sum(mean(time, need(columns, VOLTS[name]) * need(columns, SENSE_OUT[name]), start, stop)
                      for name in OUTPUTS)
    dividers = sum(mean(time, need(columns, VOLTS[name]) * need(columns, DIVIDERS[name]), start, stop)
                   for name in OUTPUTS)
    return comparators, dividers


def gate_on(columns, name):
    """Where a switch's gate is driven on: past the middle of the driver rails, low for a PMOS."""
    gate = need(columns, GATES[name])
    middle = 0.5 * (need(columns, "v(voutp1)") + need(columns, "v(voutn1)"))
    return gate < middle if name in ("p1", "p2") else gate > middle


def turn_offs(time, on, current, start, stop, reverse_s=REVERSE_S):
    """Every turn-off of a driven switch whose gate's off edge lies inside the window.

    current is the switch current, signed forward. The forward charge flows from the on edge until the current
    first reverses after its peak, or until the off edge if it does not. The reverse charge runs from that
    reversal until reverse_s after the off edge or the next turn-on. The falling gate discharges through the
    source strap and can drive the strap current forward again just before the off edge, so the reversal is
    the first one after the peak and not the last before the edge. Conduction with the gate off (a body or
    passive path) is no turn-off and is not counted.
    """
    edges = np.flatnonzero(np.diff(on.astype(int)))
    rises = [index + 1 for index in edges if on[index + 1]]
    falls = [index + 1 for index in edges if not on[index + 1]]
    found = []
    for fall in falls:
        if not start <= time[fall] <= stop:
            continue
        earlier = [rise for rise in rises if rise < fall]
        if not earlier:
            continue
        rise = earlier[-1]
        t_on, t_off = time[rise], time[fall]
        peak = rise + int(np.argmax(current[rise:fall + 1]))
        reversed_after = np.flatnonzero(current[peak:fall + 1] < 0)
        if current[peak] <= 0:
            t_reverse = t_on
        elif reversed_after.size:
            t_reverse = time[peak + reversed_after[0] - 1]
        else:
            t_reverse = t_off
        forward = integral(time, np.clip(current, 0, None), t_on, t_reverse) if t_reverse > t_on else 0.0
        later = [index for index in rises if index > fall]
        end = min(t_off + reverse_s, time[later[0]] if later else time[-1])
        reverse = integral(time, np.clip(-current, 0, None), t_reverse, end) if end > t_reverse else 0.0
        found.append((t_on, t_off, forward, reverse))
    return found


def share_pct(forward, reverse):
    if forward > 0:
        return 100 * reverse / forward
    return 0.0 if reverse == 0 else math.inf


def switching(columns, start, stop):
    """Every turn-off of the four active diodes, named by output and by the output charged in the half before."""
    time = need(columns, "time")
    events = []
    for name, target in OUTPUTS.items():
        sign = 1 if target > 0 else -1
        current = sign * need(columns, STRAPS[name])
        for t_on, t_off, forward, reverse in turn_offs(time, gate_on(columns, name), current, start, stop):
            events.append({"output": name, "begin": t_on, "end": t_off, "forward": forward, "reverse": reverse})
    events.sort(key=lambda event: event["begin"])
    half = 0.5 / F0
    mox = crossings(time, gate_on(columns, "ox").astype(float), 0.5, time[0], time[-1])
    for index, event in enumerate(events):
        before = [other for other in events[:index] if event["begin"] - other["end"] < 1.5 * half
                  and (OUTPUTS[other["output"]] > 0) != (OUTPUTS[event["output"]] > 0)]
        dwelled = any(event["begin"] - 1.5 * half < instant < event["begin"] for instant in mox)
        event["after"] = before[-1]["output"] if before else "dwell" if dwelled else "free"
    return events


def body_charge(columns, start, stop):
    """Charge through the NMOS bodies into VAC, in nC per us of the window."""
    time = need(columns, "time")
    charge = integral(time, np.clip(-need(columns, WELL), 0, None), start, stop)
    return {"body_charge_nc_per_us": charge * 1e9 / ((stop - start) * 1e6)}


def stress(columns, start, stop):
    """Largest rail span, and the largest gate-source and gate-drain voltage of every switch, as magnitudes."""
    time = need(columns, "time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise BadInput("no sample inside the window")
    drain = need(columns, "v(xdut.vaci)")[inside]
    span = need(columns, "v(voutp1)")[inside] - need(columns, "v(voutn1)")[inside]
    figures = {"rail_span_max_v": float(np.max(span))}
    for name in GATES:
        gate = need(columns, GATES[name])[inside]
        figures[f"vgs_{name}_max_v"] = float(np.max(np.abs(gate - need(columns, SOURCES[name])[inside])))
        figures[f"vgd_{name}_max_v"] = float(np.max(np.abs(gate - drain)))
    figures["gate_stress_max_v"] = max(value for key, value in figures.items() if key.startswith("vg"))
    return figures


def cap_energy(columns, instant):
    time = need(columns, "time")
    return sum(0.5 * OUTPUT_CAP * at(time, need(columns, VOLTS[name]), instant) ** 2 for name in OUTPUTS)


def settled_window(columns, start, stop, shortest, latest=None):
    """Whole periods ending by stop and no sooner than shortest after their start, where the energy stored in the
    output capacitors comes back nearest to its value at the start, as a power. The start is a whole number of
    periods after start and no later than latest (default: start itself)."""
    latest = start if latest is None else latest
    if latest < start:
        raise BadInput(f"the latest start {latest:g} s is before the earliest {start:g} s")
    first, last = max(1, math.ceil(shortest * F0 - 1e-9)), math.floor((stop - start) * F0 + 1e-9)
    if first > last:
        raise BadInput(f"the run from {start:g} to {stop:g} s holds fewer than {shortest:g} s of whole periods")
    windows = []
    for delay in range(math.floor((latest - start) * F0 + 1e-9) + 1):
        begin = start + delay / F0
        initial = cap_energy(columns, begin)
        for periods in range(first, last - delay + 1):
            end = begin + periods / F0
            windows.append((abs(cap_energy(columns, end) - initial) / (end - begin), begin, end))
    _, begin, end = min(windows)
    return begin, end


def crossings(time, values, level, start, stop, rising=True):
    sign = values > level if rising else values < level
    index = np.flatnonzero(~sign[:-1] & sign[1:]) + 1
    return [time[i] for i in index if start <= time[i] <= stop]


def steady(columns, start, stop, loads, tank_cap, events_from=None, shortest=None, latest=None):
    """events_from is where request edges start to count (default: the window's start). With shortest, the window
    starts between start and latest and ends where the output capacitors' energy returns nearest its start, at
    least shortest later."""
    time = need(columns, "time")
    start, stop = (whole_periods(start, stop) if shortest is None
                   else settled_window(columns, start, stop, shortest, latest))
    events_from = start if events_from is None else events_from
    figures = {"window_us": (stop - start) * 1e6}
    eff, tank_in, out, control = efficiency(columns, start, stop, loads, tank_cap)
    load_power = sum(mean(time, need(columns, VOLTS[name]) ** 2, start, stop) / resistance
                     for name, resistance in loads.items())
    figures["eff_pct"] = eff
    figures["p_tank_mw"] = tank_in * 1e3
    figures["p_out_mw"] = out * 1e3
    figures["p_load_mw"] = load_power * 1e3
    figures["cap_term_pct"] = 100 * abs(out - load_power) / load_power
    drive = drivers(columns, start, stop)
    comparators, dividers = sensing(columns, start, stop)
    figures["ctrl_mw"] = (control + drive + comparators + dividers) * 1e3
    events = switching(columns, start, stop)
    # VSTO's cycle is longer than the run, so its one charge may fall before the window, as its request edges may
    since = events if events_from >= start else switching(columns, events_from, stop)
    ok = 0
    for name, target in OUTPUTS.items():
        volts = need(columns, VOLTS[name])
        inside = (time >= start) & (time <= stop)
        average = mean(time, volts, start, stop)
        figures[f"ripple_{name}_mv"] = float(np.ptp(volts[inside])) * 1e3
        figures[f"reg_{name}_pct"] = abs(average - target) / abs(target) * 100
        # the output must be charged by its switch and reach its high tap (ABOVE), both after events_from; under
        # the fill rule a spare half tops an output up to its high tap, so a request set by the low tap is
        # counted but not needed
        level = 0.5 * need(columns, "v(vdd)").mean()
        below = need(columns, f"v(below_{name})")
        requested = crossings(time, below, level, events_from, stop) + [events_from] * int(at(time, below, events_from) > level)
        satisfied = crossings(time, need(columns, f"v(above_{name})"), level, events_from, stop)
        charged = [event for event in since if event["output"] == name]
        figures[f"turn_offs_{name}"] = sum(event["output"] == name for event in events)
        figures[f"requests_{name}"] = len(requested)
        figures[f"clears_{name}"] = len(satisfied)
        if figures[f"reg_{name}_pct"] <= WINDOW_PCT and satisfied and charged:
            ok += 1
    figures["outputs_ok"] = ok
    worst = {}
    for event in events:
        worst[event["after"]] = max(worst.get(event["after"], 0.0), share_pct(event["forward"], event["reverse"]))
    figures["revq_pct"] = max(worst.values()) if worst else float("nan")
    for after, share in sorted(worst.items()):
        figures[f"revq_after_{after}_pct"] = share
    figures["q_forward_min_nc"] = min((event["forward"] for event in events), default=float("nan")) * 1e9
    figures.update(body_charge(columns, start, stop))
    figures.update(losses(columns, start, stop, tank_in, out, control))
    figures.update(freewheel(columns, start, stop))
    figures.update(stress(columns, start, stop))
    vac = need(columns, "v(tank)")
    inside = (time >= start) & (time <= stop)
    figures["overshoot_p1_mv"] = max(0.0, float(np.max(vac[inside] - need(columns, "v(voutp1)")[inside]))) * 1e3
    figures["vac_minus_n1_min_mv"] = float(np.min(vac[inside] - need(columns, "v(voutn1)")[inside])) * 1e3
    return figures


def losses(columns, start, stop, tank_in, out, control):
    """Where the input power goes. Each switch's loss includes its straps; the rest is what no item explains."""
    time = need(columns, "time")
    vac = need(columns, "v(tank)")
    found = {"loss_coil_mw": R_RX * mean(time, need(columns, "i(vcoil)") ** 2, start, stop) * 1e3}
    for name in (*OUTPUTS, "ox"):
        node = VOLTS[name] if name in OUTPUTS else None
        drop = vac - need(columns, node) if node else vac
        key = "loss_mox_mw" if name == "ox" else f"loss_sw_{name}_mw"
        found[key] = mean(time, drop * need(columns, STRAPS[name]), start, stop) * 1e3
    found["loss_body_mw"] = mean(time, (vac - need(columns, "v(voutn1)")) * need(columns, WELL), start, stop) * 1e3
    # parasitic npn: collector from GND, base from VOUTN1, emitter on VAC
    collector, base = need(columns, "i(vnpnc)"), need(columns, "i(vnpnb)")
    found["loss_npn_mw"] = mean(time, -collector * vac + base * (need(columns, "v(voutn1)") - vac), start, stop) * 1e3
    found["npn_collector_ma"] = mean(time, collector, start, stop) * 1e3
    found["loss_drive_mw"] = drivers(columns, start, stop) * 1e3
    comparators, dividers = sensing(columns, start, stop)
    sensed_vac = sum(mean(time, vac * need(columns, name), start, stop) for name in SENSE_VAC)
    found["loss_comparators_mw"] = (comparators + sensed_vac) * 1e3
    found["loss_dividers_mw"] = dividers * 1e3
    found["loss_control_mw"] = control * 1e3
    explained = sum(value for key, value in found.items() if key.startswith("loss_"))
    found["loss_rest_mw"] = (tank_in + control - out) * 1e3 - explained
    found["loss_rest_abs_mw"] = abs(found["loss_rest_mw"])
    return found


def freewheel(columns, start, stop):
    """Entries into freewheel (MOX closing), their rate and the coil energy trapped at each."""
    time = need(columns, "time")
    entries = crossings(time, need(columns, GATES["ox"]), 0.0, start, stop)
    coil = need(columns, "i(vcoil)")
    energy = [0.5 * L_RX * at(time, coil, instant) ** 2 for instant in entries]
    vac = [abs(at(time, need(columns, "v(tank)"), instant)) for instant in entries]
    zcd = need(columns, "v(zs)")
    level = 0.5 * need(columns, "v(vdd)").mean()
    edges = sorted(crossings(time, zcd, level, start, stop) + crossings(time, zcd, level, start, stop, rising=False))
    gaps = np.diff([start, *edges, stop])
    if len(edges) < 2:
        raise BadInput("fewer than two crossings of the sequencer's clock in the window")
    return {"fw_entries": len(entries), "fw_per_us": len(entries) / ((stop - start) * 1e6),
            "fw_energy_nj": float(np.mean(energy)) * 1e9 if energy else 0.0,
            "fw_vac_mv": max(vac, default=0.0) * 1e3, "zcd_gap_max_ns": float(np.max(gaps)) * 1e9,
            "shortest_half_ns": float(np.min(np.diff(edges))) * 1e9}


def check_cpu(log):
    """The deck prints its ngspice process's CPU time as cpu_s, since ngspice's own analysis times are wall time
    in this build; a run without it fails."""
    path = Path(log)
    if not path.is_file():
        raise BadInput(f"{path}: no ngspice log")
    found = re.findall(r"^cpu_s = (\S+)$", path.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise BadInput(f"{path}: the log has no CPU time of the ngspice process")
    try:
        float(found[-1])
    except ValueError:
        raise BadInput(f"{path}: unreadable CPU time {found[-1]!r}") from None


def excursion(columns, start, stop, names=("p2", "n1", "sto")):
    """Largest excursion of the named outputs outside their 3 % windows, in mV, as a magnitude."""
    time = need(columns, "time")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise BadInput("no sample inside the window")
    worst = 0.0
    for name in names:
        target = OUTPUTS[name]
        error = np.abs(need(columns, VOLTS[name])[inside] - target) - WINDOW_PCT / 100 * abs(target)
        worst = max(worst, float(np.max(error)))
    return {"excursion_mv": max(worst, 0.0) * 1e3}


def cycle_means(columns, start, stop):
    """Each output's mean over its whole regulation cycles, from the first request edge to the last one."""
    time = need(columns, "time")
    ok, figures = 0, {}
    for name, target in OUTPUTS.items():
        level = 0.5 * need(columns, "v(vdd)").mean()
        edges = crossings(time, need(columns, f"v(below_{name})"), level, start, stop)
        volts = need(columns, VOLTS[name])
        if len(edges) >= 2:
            average = mean(time, volts, edges[0], edges[-1])
        else:
            average = mean(time, volts, start, stop)
        error = abs(average - target) / abs(target) * 100
        figures[f"reg_{name}_pct"] = error
        ok += error <= WINDOW_PCT
    figures["outputs_ok"] = ok
    return figures


def release(columns):
    """When the power-on reset first releases the sequencer (POR_N rising); released is 0 if it never does."""
    time = need(columns, "time")
    level = 0.5 * need(columns, "v(vdd)").max()
    found = crossings(time, need(columns, "v(por_n)"), level, time[0], time[-1])
    if not found:
        return {"released": 0}
    span = at(time, need(columns, "v(voutp1)") - need(columns, "v(voutn1)"), found[0])
    return {"released": 1, "release_us": found[0] * 1e6, "release_span_v": span}


def passive_mox(columns):
    """MOX's mean current from GND into VAC, and its charge, until the power-on reset releases (or over the
    whole record if it never does). Any such current is taken from the negative outputs' passive charge."""
    time = need(columns, "time")
    into_vac = -need(columns, STRAPS["ox"])
    found = release(columns)
    stop = found["release_us"] * 1e-6 if found["released"] else time[-1]
    if stop <= time[0]:
        raise BadInput("the power-on reset releases at the start of the record, so there is no passive phase")
    charge = integral(time, into_vac, time[0], stop)
    return {"passive_mox_ma": charge / (stop - time[0]) * 1e3, "passive_mox_nc": charge * 1e9}


def ignored_test_mode(columns, start, stop):
    """Negative halves in which the sequencer left MN1 unarmed, with TM=3 on its pins while running.

    ZS is high in the positive half, and en_n1 is set for a whole negative half at the rising edge
    before it, so it is read in the middle of each negative half. A test mode taken while running
    would hold en_n1 high in every half.
    """
    time = need(columns, "time")
    vdd = need(columns, "v(vdd)")
    zero = need(columns, "v(zs)")
    armed = need(columns, "v(en_n1)")
    logic = float(np.median(vdd)) / 2
    rises = crossings(time, zero, logic, time[0], time[-1], rising=True)
    falls = crossings(time, zero, logic, start, stop, rising=False)
    halves = unarmed = 0
    for begin in falls:
        end = [rise for rise in rises if rise > begin]
        if not end or end[0] > stop:
            continue
        halves += 1
        unarmed += int(at(time, armed, (begin + end[0]) / 2) < logic)
    if halves < 2:
        raise BadInput(f"fewer than two whole negative halves from {start:g} to {stop:g} s")
    return {"negative_halves": halves, "unarmed_n1_halves": unarmed}


def parse_loads(text):
    loads = {}
    for part in text.split(","):
        name, _, value = part.partition("=")
        if name not in OUTPUTS:
            raise BadInput(f"unknown output {name!r} in the loads")
        try:
            loads[name] = float(value)
        except ValueError:
            raise BadInput(f"load {part!r} is not name=ohms") from None
        if loads[name] <= 0:
            raise BadInput(f"load {part!r} must be positive")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["steady", "xreg", "startup", "testmode_driven"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--data", default=None)
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--events-from", type=float, default=None)
    parser.add_argument("--shortest", type=float, default=None,
                        help="steady: end the window where the output capacitors' energy returns, at least this long")
    parser.add_argument("--latest-start", type=float, default=None,
                        help="steady, with --shortest: the window may start as late as this, in whole periods")
    parser.add_argument("--loads", default="p1=100,p2=50,n1=100,sto=1000")
    parser.add_argument("--tank-cap", type=float, default=1 / ((2 * math.pi * F0) ** 2 * L_RX))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        check_cpu(folder / args.log)
        columns = read(folder / (args.data or f"{args.bench}.dat"))
        if args.bench == "steady":
            figures = steady(columns, args.start, args.stop, parse_loads(args.loads), args.tank_cap, args.events_from,
                             args.shortest, args.latest_start)
            if figures["cap_term_pct"] > CAP_TERM_PCT:
                print(f"warning: the output capacitors' energy term is {figures['cap_term_pct']:.2f} % of the load "
                      f"power, over the {CAP_TERM_PCT:g} % of a steady window", file=sys.stderr)
        elif args.bench == "testmode_driven":
            figures = ignored_test_mode(columns, args.start, args.stop)
        elif args.bench == "xreg":
            figures = excursion(columns, args.start, args.stop)
        else:
            time = need(columns, "time")
            figures = (cycle_means(columns, args.start, args.stop) | release(columns) | passive_mox(columns)
                       | stress(columns, time[0], time[-1]))
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
