#!/usr/bin/env python3
"""Turn-on delay and reverse charge of adiode_p driving MP1 and MP2, from adiode_brN, one run for each branch N."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from post import BadInput, integral, need, read  # noqa: E402

# each switch's run column, its output, and the rail that its gate is pulled up to when that is not VDRVP:
# MP2's driver pulls up to MP1's well, which falls while it charges MP2's gate
SWITCHES = {"mp1": ("1", "v(vdrvp)", None), "mp2": ("2", "v(voutp2)", "v(wp1)")}
BRANCHES = 4
# the switch counts as off once its gate has risen through this fraction of the driver swing
OFF_FRACTION = 0.9


def crossings(time, values, level, rising):
    """Times at which values pass level upwards (rising) or downwards, interpolated."""
    above = values > level
    passed = above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1]
    return [float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))
            for i in np.flatnonzero(passed)]


def conduction(time, vac, gate, forward, vout, start, stop, since, middle):
    """Figures of the conduction from the gate's on edge at start to its off edge at stop.

    Forward current is positive from VAC into the output. The forward charge counts from since, the previous
    off edge or the start of the run. The reverse charge flows back from the current's reversal to the off edge,
    and is zero when the gate rises first. The turn-off time runs from the reversal to the gate's rise through
    middle, so a late turn-off is positive. After an early one the body diode carries the current until VAC
    falls back through the output, which then stands for the reversal.
    """
    clamps = [t for t in crossings(time, vac - vout, 0.0, rising=True) if since <= t < start]
    if not clamps:
        raise BadInput(f"VAC never rose past the output before the turn-on at {start * 1e9:.3f} ns")
    q_forward = integral(time, np.clip(forward, 0, None), since, stop)
    if q_forward <= 0:
        raise BadInput(f"no forward charge before the turn-off at {stop * 1e9:.3f} ns")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    peak = time[inside[np.argmax(forward[inside])]] if len(inside) else start
    reversals = [t for t in crossings(time, forward, 0.0, rising=False) if peak < t < stop]
    q_reverse = integral(time, np.clip(-forward, 0, None), reversals[0], stop) if reversals else 0.0
    rise = [t for t in crossings(time, gate - middle, 0.0, rising=True) if t > start][0]
    if not reversals:
        reversals = [t for t in crossings(time, vac - vout, 0.0, rising=False) if t > stop]
        if not reversals:
            raise BadInput(f"VAC stayed above the output after the turn-off at {stop * 1e9:.3f} ns")
    return {
        "turn_on_ns": (start - clamps[-1]) * 1e9,
        "turn_off_ns": (rise - reversals[0]) * 1e9,
        "forward_nc": q_forward * 1e9,
        "reverse_pc": q_reverse * 1e12,
        "revq_pct": 100 * q_reverse / q_forward,
    }


def switch_figures(time, vac, gate, forward, vout, high, low):
    """The worst conduction of one switch's run by reverse charge, and the number of turn-ons.

    The gate is on below the middle of the driver swing, and off once it has risen through OFF_FRACTION of it.
    high is the driver's upper rail, a constant or its waveform.
    """
    middle = (high + low) / 2
    ons = crossings(time, gate - middle, 0.0, rising=False)
    if not ons:
        raise BadInput("the gate never turned on")
    offs = crossings(time, gate - (low + OFF_FRACTION * (high - low)), 0.0, rising=True)
    worst, since = None, float(time[0])
    for start in ons:
        later = [t for t in offs if t > start]
        if not later:
            raise BadInput(f"the gate turned on at {start * 1e9:.3f} ns and never off")
        one = conduction(time, vac, gate, forward, vout, start, later[0], since, middle)
        if worst is None or one["revq_pct"] > worst["revq_pct"]:
            worst = one
        since = later[0]
    return worst | {"turn_ons": len(ons)}


def well_figures(vac, vout, well, high):
    """How far MP1's well falls below VOUTP1 (high), and its least reverse bias over MP2's drain and source."""
    return {"well_droop_v": high - float(np.min(well)), "well_margin_v": float(np.min(well - np.maximum(vac, vout)))}


def figures(runs):
    """runs: the columns of each branch's run, in branch order."""
    if len(runs) != BRANCHES:
        raise BadInput(f"{len(runs)} runs for {BRANCHES} branches")
    found = {}
    for branch, columns in enumerate(runs):
        time = need(columns, "time")
        high = float(np.median(need(columns, "v(vdrvp)")))
        low = float(np.median(need(columns, "v(vdrvn)")))
        if high - low < 1.0:
            raise BadInput(f"the driver rails span only {high - low:.3f} V in the run of branch {branch}")
        for switch, (digit, output, rail) in SWITCHES.items():
            forward = -need(columns, f"i(vsw{digit})")
            one = switch_figures(time, need(columns, f"v(vac{digit})"), need(columns, f"v(gate{digit})"), forward,
                                 need(columns, output), need(columns, rail) if rail else high, low)
            for name, value in one.items():
                found[f"{switch}_{name}_br{branch}"] = value
        well = well_figures(need(columns, "v(vac2)"), need(columns, "v(voutp2)"), need(columns, "v(wp1)"), high)
        for name, value in well.items():
            found[f"mp2_{name}_br{branch}"] = value
    found["revq_pct"] = max(value for name, value in found.items() if "_revq_pct_" in name)
    found["turn_on_ns"] = max(value for name, value in found.items() if "_turn_on_ns_" in name)
    found["well_droop_v"] = max(value for name, value in found.items() if "_well_droop_v_" in name)
    found["well_margin_v"] = min(value for name, value in found.items() if "_well_margin_v_" in name)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--data", default="adiode_br", help="each run's file is this and its branch")
    args = parser.parse_args(argv)
    try:
        found = figures([read(Path(args.folder) / f"{args.data}{branch}") for branch in range(BRANCHES)])
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
