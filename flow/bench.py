"""Runs the stock flow on the sequencer and prints its slacks and violations."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches" / "logic"))

import reference  # noqa: E402
import run as testbench  # noqa: E402

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
CORNERS = ("slow", "fast")
FLOW_LIMIT_S = 1200
REPORT_LIMIT_S = 300

FIGURE = re.compile(r"figure (setup|hold) (slow|fast) (-?\d+(?:\.\d+)?)")
ANTENNA = re.compile(r"figure antenna (\d+)")
# OpenSTA reports an unconstrained design as a slack near 1e30
LARGEST_SLACK_NS = 1e5


class FlowError(Exception):
    pass


def parse_timing(text):
    """Setup and hold slack (ns) of each corner from the report script's figure lines."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("figure setup") and not line.startswith("figure hold"):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise FlowError("unreadable timing line: %s" % line)
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slacks:
            raise FlowError("%s slack at %s reported twice" % (check, corner))
        if abs(value) > LARGEST_SLACK_NS:
            raise FlowError("%s slack at %s is %g ns: no constrained path" % (check, corner, value))
        slacks[check, corner] = value

    missing = [check + " " + corner for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


def count_drc(text):
    """Markers in a detailed-route DRC report."""
    markers = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            markers += 1
        elif not line.startswith(("srcs:", "bbox = ")):
            raise FlowError("unreadable DRC report line: %s" % line)
    return markers


def parse_antenna(text):
    counts = [ANTENNA.fullmatch(line.strip()) for line in text.splitlines()
              if line.startswith("figure antenna")]
    if len(counts) != 1 or counts[0] is None:
        raise FlowError("no single antenna count in the report")
    return int(counts[0].group(1))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(command, env, limit, what):
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=limit)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError("%s did not finish: %s" % (what, error))
    if result.returncode != 0:
        raise FlowError("%s failed (exit %d):\n%s%s"
                        % (what, result.returncode, result.stdout[-3000:], result.stderr[-3000:]))
    return result.stdout


def replay(netlist, cells, work, env):
    """The testbench's vectors and reset test on the routed netlist, with the kit's cell models."""
    vectors = reference.build()
    (work / "vectors.txt").write_text("\n".join(vectors.lines) + "\n")
    compiled = work / "netlist_tb.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(compiled),
         "-s", "sequencer_tb", str(HERE.parent / "benches" / "logic" / "sequencer_tb.sv"), str(netlist),
         str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")], env, REPORT_LIMIT_S, "iverilog")
    log = run(["vvp", "-n", str(compiled), "+vectors=" + str(work / "vectors.txt")],
              env, REPORT_LIMIT_S, "the netlist simulation")
    (work / "netlist_tb.log").write_text(log)
    try:
        return testbench.parse_log(log)
    except testbench.BenchError as error:
        raise FlowError("netlist simulation: %s" % error)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError("missing report: %s" % error)


def read_path(path):
    if not Path(path).is_file():
        raise FlowError("missing netlist: %s" % path)
    return Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, outside the source tree (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.work:
        print("flow: no run folder (--work or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = Path(args.work).resolve() / "flow"

    env = dict(os.environ, TMPDIR="/tmp")
    results = work / "results" / "sky130hd" / "sequencer" / "base"
    reports = work / "reports" / "sky130hd" / "sequencer" / "base"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    library = kit / "lib"

    # the stock flow's make would keep results of an older run
    shutil.rmtree(work, ignore_errors=True)

    try:
        run([str(HERE / "run.sh"), str(work)], env, FLOW_LIMIT_S, "the flow")

        # each corner in its own session, then the violations
        texts = []
        for check in CORNERS + ("violations",):
            session = dict(env, CHECK=check, RESULTS=str(results), WORK=str(work),
                           SDC=str(HERE / "constraint.sdc"),
                           LIBERTY=str(library / LIBERTY.get(check, LIBERTY["slow"])))
            text = run(["openroad", "-exit", "-no_splash", "-threads", "2", str(HERE / "report.tcl")],
                       session, REPORT_LIMIT_S, "the %s report" % check)
            (work / ("report_%s.log" % check)).write_text(text)
            texts.append(text)

        slacks = parse_timing("\n".join(texts))
        router_markers = count_drc(read(reports / "5_route_drc.rpt"))
        final_markers = count_drc(read(work / "final_drc.rpt"))
        antenna = parse_antenna(texts[-1])
        netlist = replay(read_path(results / "6_final.v"), kit / "verilog", work, env)
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1

    for corner in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (corner, slacks["setup", corner]))
        print("hold_slack_%s_ns = %.4f" % (corner, slacks["hold", corner]))
    print("setup_slack_ns = %.4f" % worst(slacks, "setup"))
    print("hold_slack_ns = %.4f" % worst(slacks, "hold"))
    print("drc_markers = %d" % max(router_markers, final_markers))
    print("antenna_nets = %d" % antenna)
    print("route_violations = %d" % (max(router_markers, final_markers) + antenna))
    print("netlist_failures = %d" % netlist["failures"])
    print("netlist_unknown_outputs = %d" % netlist["unknown_outputs"])
    print("cpu_s = %.1f" % cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
