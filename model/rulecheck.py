"""Spare-half rules against the landed table on the model, with the switches adjusted from the characterisation."""

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

from model.longruns import CORNERS, NAMES, TX_GAIN, load_parameters, load_step, table
from model.stage import SWITCHES, efficiency_run
from model.tank import Rules

RULES = {"fill": Rules(), "landed": Rules(spare="table"), "reentry": Rules(idle_entry=False)}


def adjusted(parameters, amplitude=None, mox_scale=1.0, strap=0.0):
    """The parameters with another drive amplitude, MOX's on-resistance scaled (a wider MOX), and a strap
    resistance added in series with every switch."""
    resistance = {name: parameters.resistance[name] * (mox_scale if name == "mox" else 1.0) + strap
                  for name in SWITCHES}
    changes = {"resistance": resistance}
    if amplitude is not None:
        changes["amplitude"] = amplitude
    return replace(parameters, **changes)


def corner_figures(parameters, tx_gain, rules, duration=65e-6, settle=5e-6):
    """Efficiency and ripple over the record, and the RP1 step's excursions, in mV."""
    found = efficiency_run(parameters, tx_gain, duration=duration, settle=settle, rules=rules)
    step = load_step(parameters, tx_gain, 0, rules=rules)
    return found, step


def job(arguments):
    folder, corner, rule, amplitude, mox_scale, strap = arguments
    parameters = adjusted(load_parameters(folder, corner), amplitude, mox_scale, strap)
    begun = time.process_time()
    found, step = corner_figures(parameters, TX_GAIN[corner], RULES[rule])
    return corner, rule, parameters, found, step, time.process_time() - begun


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.rulecheck")
    parser.add_argument("--runs", default="build/model", help="folder with one parameters.json a corner")
    parser.add_argument("--amplitude", type=float, help="drive amplitude (default: the characterised one)")
    parser.add_argument("--mox-scale", type=float, default=1.0, help="factor on MOX's on-resistance")
    parser.add_argument("--strap", type=float, default=0.0, help="ohms in series with every switch")
    parser.add_argument("--rules", nargs="+", default=["fill", "landed"], choices=sorted(RULES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)

    work = [(options.runs, corner, rule, options.amplitude, options.mox_scale, options.strap)
            for rule in options.rules for corner in options.corners]
    if options.jobs > 1:
        with ProcessPoolExecutor(options.jobs) as pool:
            results = list(pool.map(job, work))
    else:
        results = [job(item) for item in work]

    rows = []
    for corner, rule, parameters, found, step, cpu in results:
        rows.append((rule, corner, f"{parameters.amplitude:.2f}", f"{parameters.resistance['mox']:.3f}",
                     f"{found['eff_pct']:.1f}", *(f"{found[f'ripple_{name}_mv']:.1f}" for name in NAMES),
                     f"{found['loss_mox_mw']:.1f}", f"{found['loss_passive_mw']:.2f}",
                     *(f"{step[name]:.1f}" for name in NAMES), f"{cpu:.0f}"))
    header = ("rules", "corner", "tx_amp V", "R mox ohm", "eff %", *(f"ripple {name} mV" for name in NAMES),
              "MOX loss mW", "passive mW", *(f"step {name} mV" for name in NAMES), "cpu s")
    print(table(header, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
