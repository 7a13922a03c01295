import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import run  # noqa: E402


def parse(name):
    return run.parse_log((CASES / name).read_text())


def test_clean_run():
    figures = parse("logic_pass.txt")
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] == 27541
    assert figures["misses"] == []


def test_misses_are_counted_and_listed():
    figures = parse("logic_misses.txt")
    assert figures["failures"] == 3
    assert figures["unknown_outputs"] == 2
    assert figures["checks"] == 512
    assert len(figures["misses"]) == 5
    assert figures["misses"][2].startswith("miss every_output_requesting:2")


@pytest.mark.parametrize("name", ["logic_no_summary.txt", "logic_garbled.txt",
                                  "logic_no_checks.txt", "logic_unreadable_vector.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(run.BenchError):
        parse(name)


def test_two_summaries_fail():
    text = (CASES / "logic_pass.txt").read_text() * 2
    with pytest.raises(run.BenchError):
        run.parse_log(text)


def test_failed_compile_gives_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    assert run.main(["--work", str(tmp_path / "work"), "--crossings", "10"]) == 1
    assert "failures =" not in capsys.readouterr().out
