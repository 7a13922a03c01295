import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import bench  # noqa: E402


def timing(name):
    return bench.parse_timing((CASES / name).read_text())


def test_slow_corner_worse_in_setup():
    slacks = timing("flow_slow_worse.txt")
    assert bench.worst(slacks, "setup") == 1.25
    assert bench.worst(slacks, "hold") == 0.12


def test_fast_corner_worse_in_setup():
    slacks = timing("flow_fast_worse.txt")
    assert bench.worst(slacks, "setup") == 0.6
    assert bench.worst(slacks, "hold") == 0.04


def test_negative_slack_keeps_its_sign():
    slacks = timing("flow_negative.txt")
    assert bench.worst(slacks, "setup") == -0.35
    assert bench.worst(slacks, "hold") == -0.015


@pytest.mark.parametrize("name", ["flow_missing_hold.txt", "flow_garbled.txt",
                                  "flow_unconstrained.txt"])
def test_bad_timing_fails(name):
    with pytest.raises(bench.FlowError):
        timing(name)


def test_twice_reported_slack_fails():
    text = (CASES / "flow_slow_worse.txt").read_text() + "figure setup slow 9.0000\n"
    with pytest.raises(bench.FlowError):
        bench.parse_timing(text)


def test_drc_markers_counted():
    assert bench.count_drc((CASES / "flow_drc_three.rpt").read_text()) == 3
    assert bench.count_drc("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(bench.FlowError):
        bench.count_drc((CASES / "flow_drc_garbled.rpt").read_text())


def test_antenna_count_is_the_nets():
    assert bench.parse_antenna((CASES / "flow_violations.txt").read_text()) == 2


@pytest.mark.parametrize("text", ["", "figure antenna two\n", "figure antenna 1\nfigure antenna 1\n"])
def test_bad_antenna_count_fails(text):
    with pytest.raises(bench.FlowError):
        bench.parse_antenna(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read(tmp_path / "5_route_drc.rpt")


def test_work_folder_in_the_sources_is_refused():
    target = ROOT / "flow" / "refused"
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(target)], capture_output=True)
    assert result.returncode == 2
    assert not target.exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read_path(tmp_path / "6_final.v")
