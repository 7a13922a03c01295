import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from model.regulation import TARGETS
from model.stage import Parameters, simulate
from model.tank import Rules

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
TX_GAIN = {"tt": 1.0, "slow_cold": 0.9, "slow_hot": 1.1, "fast_cold": 1.1}
DEFAULT_LOADS = (100.0, 50.0, 100.0, 1000.0)
SWEEP = (1000.0, 500.0, 300.0, 200.0, 100.0, 50.0)
NAMES = tuple(TARGETS)


def load_parameters(folder, corner):
    path = Path(folder) / corner / "parameters.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no parameters; run the model bench at {corner} first")
    return Parameters.from_json(path.read_text())


def efficiency_against_load(parameters, tx_gain, output, values=SWEEP, duration=25e-6, settle=5e-6):
    rows = []
    for ohms in values:
        loads = list(DEFAULT_LOADS)
        loads[output] = ohms
        result = simulate(parameters, tx_gain, duration=duration, settle=settle, loads=tuple(loads))
        errors = [100 * (abs(m) - abs(t)) / abs(t) for m, t in zip(result.mean_outputs(), TARGETS.values())]
        rows.append((ohms, result.efficiency_pct(), result.power_mw("output"), max(abs(e) for e in errors)))
    return rows


def load_step(parameters, tx_gain, output, step_at=10e-6, back_at=30e-6, duration=50e-6, rules=Rules()):
    """Largest excursion of every other output outside its 3 % window while one load steps 1 kohm to 300 ohm
    and back."""
    light = list(DEFAULT_LOADS)
    light[output] = 1000.0
    heavy = list(light)
    heavy[output] = 300.0
    result = simulate(parameters, tx_gain, rules=rules, duration=duration, settle=step_at - 5e-6,
                      loads=tuple(light), load_changes=((step_at, tuple(heavy)), (back_at, tuple(light))))
    start = result.window[0]
    inside = result.time >= start
    found = {}
    for k, (name, target) in enumerate(TARGETS.items()):
        error = np.abs(result.outputs[inside, k] - target) - 0.03 * abs(target)
        found[name] = max(0.0, float(error.max())) * 1e3
    return found


def settled_time(time, values, target, span=10e-6, window=0.03):
    """The time after which the output's mean over the preceding span stays within the window of its target,
    or nan if it never does. The ripple (up to 80 mV, at 0.2 to 0.4 MHz) is larger than VOUTP2's 3 % window,
    so the samples themselves leave the window to the end of any run; a 10 us mean holds two to four of its
    cycles."""
    step = float(np.median(np.diff(time)))
    count = max(1, int(round(span / step)))
    if len(values) <= count:
        raise ValueError("the run is shorter than the averaging span")
    total = np.concatenate(([0.0], np.cumsum(values)))
    mean = (total[count:] - total[:-count]) / count
    ends = time[count - 1:]
    outside = np.flatnonzero(np.abs(mean - target) > window * abs(target))
    if outside.size and outside[-1] == len(mean) - 1:
        return math.nan
    return float(ends[outside[-1] + 1]) if outside.size else float(ends[0])


def startup(parameters, tx_gain, duration=150e-6, supply_good=3.0):
    """Start-up from 0 V into 1 uF on every output with the default loads; time for each output's 10 us mean
    to reach and stay in its 3 % window."""
    result = simulate(parameters, tx_gain, duration=duration, settle=duration / 2, outputs=(0.0,) * 4,
                      supply_good=supply_good, record_every=64)
    settled = {name: settled_time(result.time, result.outputs[:, k], target) * 1e6
               for k, (name, target) in enumerate(TARGETS.items())}
    return result.supply_good * 1e6, settled


def ripple_spectrum(parameters, tx_gain, duration=105e-6, settle=5e-6, count=3):
    """The largest spectral lines of each output's ripple over a steady run, as (MHz, mV peak)."""
    result = simulate(parameters, tx_gain, duration=duration, settle=settle, record_every=4)
    start, stop = result.window
    inside = (result.time >= start) & (result.time < stop)
    time = result.time[inside]
    step = float(np.median(np.diff(time)))
    lines = {}
    for k, name in enumerate(NAMES):
        values = result.outputs[inside, k] - result.outputs[inside, k].mean()
        window = np.hanning(len(values))
        spectrum = 2 * np.abs(np.fft.rfft(values * window)) / window.sum()
        frequency = np.fft.rfftfreq(len(values), step)
        order = np.argsort(spectrum[1:])[::-1][:count] + 1
        lines[name] = [(frequency[i] / 1e6, spectrum[i] * 1e3) for i in sorted(order)]
    return lines, result.ripple_mv()


def transistor_figures(path):
    """The figures that a transistor run's post script printed (name = value a line); a missing, empty or
    garbled log is an error."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no log of the transistor run")
    figures = {}
    for line in path.read_text(errors="replace").split("\n"):
        if not line.strip() or line.startswith("warning:"):
            continue
        match = re.fullmatch(r"(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?|nan)", line.strip())
        if not match:
            raise ValueError(f"{path}: unparsed line {line.strip()!r}")
        figures[match.group(1)] = float(match.group(2))
    if "outputs_ok" not in figures:
        raise ValueError(f"{path}: no outputs_ok figure")
    return figures


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.longruns")
    parser.add_argument("--runs", default="build/model",
                        help="folder with one parameters.json a corner, from the model bench")
    parser.add_argument("--out", default="doc/longruns.rst")
    parser.add_argument("--sweep", default="build/longruns_efficiency.csv")
    parser.add_argument("--startup-alone", help="post log of the startup_alone bench at fast_cold (transistors)")
    options = parser.parse_args(argv)
    sections, failures = [], []
    begun = time.process_time()

    parameters = {}
    for corner in CORNERS:
        try:
            parameters[corner] = load_parameters(options.runs, corner)
        except (FileNotFoundError, ValueError, KeyError) as problem:
            failures.append(f"{corner}: {problem}")

    rows = []
    for corner, values in parameters.items():
        for output in (0, 1):
            for ohms, efficiency, power, error in efficiency_against_load(values, TX_GAIN[corner], output):
                rows.append((corner, f"R{NAMES[output].upper()}", f"{ohms:g}", f"{efficiency:.1f}", f"{power:.1f}",
                             f"{error:.2f}"))
    Path(options.sweep).parent.mkdir(parents=True, exist_ok=True)
    with open(options.sweep, "w") as sweep:
        sweep.write("corner,load,ohms,efficiency_pct,output_mw,regulation_pct\n")
        sweep.writelines(",".join(row) + "\n" for row in rows)
    sections.append(("Efficiency against load",
                     table(("corner", "load", "ohms", "efficiency %", "output mW", "worst regulation %"), rows)))

    rows = []
    for corner, values in parameters.items():
        for output in (0, 1):
            found = load_step(values, TX_GAIN[corner], output)
            rows.append((corner, f"R{NAMES[output].upper()}", *(f"{found[name]:.1f}" for name in NAMES)))
    sections.append(("Load steps, 1 kohm to 300 ohm and back",
                     table(("corner", "load", *(f"{name} mV" for name in NAMES)), rows)))

    rows = []
    for corner, values in parameters.items():
        good, settled = startup(values, TX_GAIN[corner])
        rows.append((corner, f"{good:.1f}", *(f"{settled[name]:.1f}" for name in NAMES)))
    sections.append(("Start-up into 1 uF",
                     table(("corner", "supply good us", *(f"{name} settled us (10 us mean)" for name in NAMES)), rows)))

    rows = []
    for corner, values in parameters.items():
        lines, ripple = ripple_spectrum(values, TX_GAIN[corner])
        for k, name in enumerate(NAMES):
            rows.append((corner, name, f"{ripple[k]:.1f}",
                         ", ".join(f"{mhz:.3f} MHz {mv:.1f} mV" for mhz, mv in lines[name])))
    sections.append(("Ripple spectrum", table(("corner", "output", "peak-to-peak mV", "largest lines"), rows)))

    if options.startup_alone:
        try:
            found = transistor_figures(options.startup_alone)
            rows = [(name, f"{value:.4g}") for name, value in found.items()]
            sections.append(("Start-up into 10 nF without loads, transistors at fast_cold",
                             "From ``signoff sim signoff/rectifier.toml startup_alone --corner fast_cold`` (extracted "
                             "adiode_p, the rest schematic), the design review's start-up case: every output on "
                             "10 nF and no load, 10 us. These figures come from the transistors, not the "
                             "model.\n\n" + table(("figure", "value"), rows)))
        except (FileNotFoundError, ValueError) as problem:
            failures.append(f"startup_alone: {problem}")

    text = ["Long records on the model", "=========================", "",
            "This file is generated by ``make longruns`` (``python3 -m model.longruns``) from the parameters that "
            "the model bench characterised at each corner (``signoff sim signoff/rectifier.toml model --corner X``, "
            "with the extracted adiode_p), and is committed with its generator. Every figure comes from the model "
            "except the last section's, which come from a transistor run. "
            "The default loads are RP1 100 ohm, RP2 50 ohm, RN1 100 ohm and RSTO 1 kohm, on 1 uF each.", ""]
    for title, body in sections:
        text += [title, "-" * len(title), "", body, ""]
    if failures:
        text += ["Failures", "--------", ""] + [f"- {line}" for line in failures] + [""]
    text.append(f"CPU time: {time.process_time() - begun:.0f} s.")
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
