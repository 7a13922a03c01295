"""The amplitude rule on the model: the lowest TX drive at which the weakest corner regulates every output with a
heavier load, over a record in which every request sets and clears."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

from model.longruns import DEFAULT_LOADS, NAMES, TX_GAIN, load_parameters, table
from model.regulation import TARGETS
from model.rulecheck import adjusted
from model.stage import simulate

WINDOW_PCT = 3.0


def regulation(parameters, tx_gain, load_scale, duration=65e-6, settle=5e-6):
    """Each output's mean error in %, signed, over the record with every load taking load_scale more power."""
    loads = tuple(ohms / load_scale for ohms in DEFAULT_LOADS)
    result = simulate(parameters, tx_gain, duration=duration, settle=settle, loads=loads)
    means = result.mean_outputs()
    errors = [100 * (abs(mean) - abs(target)) / abs(target) for mean, target in zip(means, TARGETS.values())]
    return errors, result.efficiency_pct()


def regulates(errors, window=WINDOW_PCT):
    return all(abs(error) <= window for error in errors)


def lowest(rows):
    """The lowest amplitude from which every higher one regulates too, or None."""
    found = None
    for amplitude, errors, _ in sorted(rows, reverse=True):
        if not regulates(errors):
            break
        found = amplitude
    return found


def job(arguments):
    folder, corner, amplitude, mox_scale, strap, load_scale = arguments
    parameters = adjusted(load_parameters(folder, corner), amplitude, mox_scale, strap)
    errors, efficiency = regulation(parameters, TX_GAIN[corner], load_scale)
    return amplitude, errors, efficiency


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.amplitude")
    parser.add_argument("--runs", default="build/model", help="folder with one parameters.json a corner")
    parser.add_argument("--corner", default="slow_cold", choices=sorted(TX_GAIN))
    parser.add_argument("--amplitudes", type=float, nargs="+", required=True)
    parser.add_argument("--load-scale", type=float, default=1.05)
    parser.add_argument("--mox-scale", type=float, default=1.0, help="factor on MOX's on-resistance")
    parser.add_argument("--strap", type=float, default=0.0, help="ohms in series with every switch")
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args(argv)

    work = [(options.runs, options.corner, amplitude, options.mox_scale, options.strap, options.load_scale)
            for amplitude in options.amplitudes]
    with ProcessPoolExecutor(max(1, options.jobs)) as pool:
        rows = list(pool.map(job, work))
    header = ("tx_amp V", *(f"{name} error %" for name in NAMES), "eff %", "regulates")
    print(table(header, [(f"{amplitude:.2f}", *(f"{error:+.2f}" for error in errors), f"{efficiency:.1f}",
                          "yes" if regulates(errors) else "no") for amplitude, errors, efficiency in rows]))
    chosen = lowest(rows)
    print(f"lowest regulating drive: {chosen:.2f} V" if chosen is not None else "no drive in the list regulates")
    return 0 if chosen is not None else 1


if __name__ == "__main__":
    sys.exit(main())
