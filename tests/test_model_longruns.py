import numpy as np
import pytest

from model import longruns, plots


def test_table_lines_up_its_columns():
    text = longruns.table(("corner", "ohms"), [("tt", "100"), ("slow_cold", "50")])
    lines = text.split("\n")
    assert lines[0] == lines[2] == lines[-1]
    assert lines[1].startswith("corner     ohms")
    assert lines[4].startswith("slow_cold  50")


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        longruns.load_parameters(tmp_path, "tt")


def test_garbled_parameters_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "parameters.json").write_text('{"resistance": {}}')
    with pytest.raises((KeyError, ValueError)):
        longruns.load_parameters(tmp_path, "tt")


def test_transistor_points_take_the_last_printed_figure(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("eff_transistor_pct = 61.0\neff_transistor_pct = 69.7\n")
    (tmp_path / "slow_hot").mkdir()
    (tmp_path / "slow_hot" / "command.log").write_text("model: steady: ngspice failed\n")
    assert plots.transistor_points(tmp_path) == {"tt": 69.7}


def test_sweep_without_its_columns_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("corner,ohms\ntt,100\n")
    with pytest.raises(ValueError):
        plots.read_sweep(path)
    path.write_text("")
    with pytest.raises(ValueError):
        plots.read_sweep(path)


def test_transistor_figures_read_every_line(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("outputs_ok = 0\nreg_p1_pct = 19.1\nspan_v = 5.499\n")
    assert longruns.transistor_figures(path) == {"outputs_ok": 0.0, "reg_p1_pct": 19.1, "span_v": 5.499}


def test_transistor_figures_fail_on_a_missing_garbled_or_empty_log(tmp_path):
    with pytest.raises(FileNotFoundError):
        longruns.transistor_figures(tmp_path / "missing.log")
    path = tmp_path / "run.log"
    path.write_text("outputs_ok = 0\nspan_v = five\n")
    with pytest.raises(ValueError):
        longruns.transistor_figures(path)
    path.write_text("")
    with pytest.raises(ValueError):
        longruns.transistor_figures(path)


def _ripple_approach(target, tau, ripple):
    """An output approaching its target from 0 V with a square ripple larger than its 3 % window."""
    time = np.arange(0, 60e-6, 10e-9)
    square = np.where(np.floor(time / 1e-6) % 2 == 0, ripple, -ripple)
    return time, target * (1 - np.exp(-time / tau)) + square


def _settled(target_fraction, tau, span=10e-6):
    """When the mean of 1 - exp(-s/tau) over [t - span, t] comes within the fraction of 1."""
    return tau * np.log(tau * (np.exp(span / tau) - 1) / (span * target_fraction))


def test_settled_time_follows_the_mean_through_a_ripple_larger_than_the_window():
    time, values = _ripple_approach(1.1, 5e-6, 0.04)
    assert longruns.settled_time(time, values, 1.1) == pytest.approx(_settled(0.03, 5e-6), abs=0.1e-6)
    time, values = _ripple_approach(-2.2, 10e-6, 0.04)
    assert longruns.settled_time(time, values, -2.2) == pytest.approx(_settled(0.03, 10e-6), abs=0.1e-6)


def test_settled_time_is_nan_for_a_wrong_sign_or_a_short_run():
    time, values = _ripple_approach(1.1, 5e-6, 0.04)
    assert np.isnan(longruns.settled_time(time, -values, 1.1))
    assert np.isnan(longruns.settled_time(time, values / 2, 1.1))
    with pytest.raises(ValueError):
        longruns.settled_time(time[:50], values[:50], 1.1)
