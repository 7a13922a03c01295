"""Builds and runs the sequencer testbench against its reference model and prints its figures."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import reference  # noqa: E402

SUMMARY = re.compile(r"summary failures=(\d+) unknown_outputs=(\d+) checks=(\d+)")
SIMULATION_LIMIT_S = 600


class BenchError(Exception):
    pass


def parse_log(text):
    """Figures and listed misses from the testbench's output."""
    errors = [line for line in text.splitlines() if line.startswith("error:")]
    if errors:
        raise BenchError(errors[0])

    summaries = [line.strip() for line in text.splitlines() if line.startswith("summary")]
    if not summaries:
        raise BenchError("the testbench printed no summary line")
    if len(summaries) > 1:
        raise BenchError("the testbench printed %d summary lines" % len(summaries))
    match = SUMMARY.fullmatch(summaries[0])
    if not match:
        raise BenchError("unreadable summary line: %s" % summaries[0])

    failures, unknown, checks = (int(value) for value in match.groups())
    if checks == 0:
        raise BenchError("the testbench checked no vector")
    misses = [line for line in text.splitlines() if line.startswith(("miss ", "unknown "))]
    return {"failures": failures, "unknown_outputs": unknown, "checks": checks, "misses": misses}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(command, work, what):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                timeout=SIMULATION_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError("%s did not finish: %s" % (what, error))
    if result.returncode != 0:
        raise BenchError("%s failed (exit %d):\n%s%s"
                         % (what, result.returncode, result.stdout, result.stderr))
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--seed", type=int, default=678)
    parser.add_argument("--crossings", type=int, default=20000)
    args = parser.parse_args(argv)
    if not args.work:
        print("logic: no run folder (--work or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        # reference vectors
        vectors = reference.build(args.seed, args.crossings)
        missing = reference.uncovered(vectors.model.coverage)
        if missing:
            raise BenchError("the vectors leave rules unexercised: " + ", ".join(missing))
        (work / "vectors.txt").write_text("\n".join(vectors.lines) + "\n")

        # build and run
        run(["iverilog", "-g2012", "-o", str(work / "sequencer_tb.vvp"), "-s", "sequencer_tb",
             str(HERE / "sequencer_tb.sv"), str(ROOT / "rtl" / "sequencer.sv")], work, "iverilog")
        log = run(["vvp", "-n", str(work / "sequencer_tb.vvp"), "+vectors=" + str(work / "vectors.txt")],
                  work, "vvp")
        (work / "sequencer_tb.log").write_text(log)
        figures = parse_log(log)
    except BenchError as error:
        print("logic: %s" % error, file=sys.stderr)
        return 1

    for name, count in sorted(vectors.model.coverage.items()):
        print("covered %s %d" % (name, count))
    for line in vectors.disagreements:
        print("reference miss " + line)
    for line in figures["misses"]:
        print(line)
    print("steps = %d" % figures["checks"])
    print("failures = %d" % (figures["failures"] + len(vectors.disagreements)))
    print("unknown_outputs = %d" % figures["unknown_outputs"])
    print("cpu_s = %.1f" % cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
