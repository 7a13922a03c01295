import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
DEFAULT = {"RP1": 100.0, "RP2": 50.0}


def transistor_points(runs):
    """eff_transistor_pct of the model bench's own transistor run at each corner, where it printed one."""
    found = {}
    for corner in CORNERS:
        log = Path(runs) / corner / "command.log"
        if not log.is_file():
            continue
        match = re.findall(r"^eff_transistor_pct = (\S+)$", log.read_text(errors="replace"), re.MULTILINE)
        if match:
            found[corner] = float(match[-1])
    return found


def read_sweep(path):
    rows = list(csv.DictReader(Path(path).open()))
    if not rows or not {"corner", "load", "ohms", "efficiency_pct"} <= set(rows[0]):
        raise ValueError(f"{path}: not an efficiency sweep")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("--sweep", default="build/longruns_efficiency.csv")
    parser.add_argument("--runs", default="build/model")
    parser.add_argument("--out", default="doc/efficiency_load.png")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_sweep(options.sweep)
    points = transistor_points(options.runs)
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), sharey=True)
    for axis, load in zip(axes, ("RP1", "RP2")):
        for corner in CORNERS:
            chosen = [row for row in rows if row["corner"] == corner and row["load"] == load]
            if not chosen:
                continue
            ohms = [float(row["ohms"]) for row in chosen]
            efficiency = [float(row["efficiency_pct"]) for row in chosen]
            line, = axis.plot(ohms, efficiency, marker=".", label=corner)
            if corner in points:
                axis.plot([DEFAULT[load]], [points[corner]], marker="x", markersize=8, linestyle="none",
                          color=line.get_color())
        axis.set_xscale("log")
        axis.set_xlabel(f"{load} (ohm), others at their defaults")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("efficiency (%)")
    axes[1].legend(fontsize=7, title="model; x transistors", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(options.out, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
