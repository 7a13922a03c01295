import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert sys.path[0] == str(ROOT)
    return module


def test_a_clean_log_passes_and_a_failed_one_raises(bench):
    bench.check_log("Warning: xs.xjw1:ndiode: IKR too small - model effect disabled!\n"
                    "Warning: Dynamic gmin stepping failed\nNo. of Data Rows : 10", "x")
    for line in ("Error: no such vector drive", "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
                 "tran simulation(s) aborted", "Fatal error: instance vgnd is a shorted VSRC",
                 "meas tran ip1 failed"):
        with pytest.raises(bench.BadRun):
            bench.check_log(f"first line\n{line}\n", "x")


def test_echoed_figures(bench):
    assert bench.echoed("idle_standing_w = 0.00073\n", "idle_standing_w") == pytest.approx(0.00073)
    with pytest.raises(bench.BadRun):
        bench.echoed("idle_standing_w = \n", "idle_standing_w")
    with pytest.raises(bench.BadRun):
        bench.echoed("nothing here\n", "idle_standing_w")
    with pytest.raises(bench.BadRun):
        bench.echoed("idle_standing_w = nan\n", "idle_standing_w")


def test_noise_columns(bench, tmp_path):
    names = ["frequency", "onoise_spectrum", "inoise_spectrum"]
    good = tmp_path / "good.dat"
    good.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e3 2e-6 1e-6\n 1e4 1e-6 0.5e-6\n")
    frequency, output, referred = bench.read_columns(good, names)
    assert list(frequency) == [1e3, 1e4]
    assert list(referred) == [1e-6, 0.5e-6]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e3 2e-6 x\n 1e4 1e-6 0.5e-6\n")
    with pytest.raises(bench.BadRun):
        bench.read_columns(garbled, names)
    swapped = tmp_path / "swapped.dat"
    swapped.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e3 1e-6 2e-6\n 1e4 0.5e-6 1e-6\n")
    with pytest.raises(bench.BadRun):
        bench.read_columns(swapped, names)
    with pytest.raises(bench.BadRun):
        bench.read_columns(tmp_path / "missing.dat", names)


def test_steady_window_comes_from_the_configuration(bench):
    window = bench.steady_window()
    assert window["--start"] < window["--stop"]
    assert "--shortest" in window


def test_steady_deck_takes_the_netlist_and_the_corner_drive(bench):
    deck = bench.steady_deck("/h/header.spice", "/h/cells.spice", "/k/cells.spice", 1.1)
    assert deck.startswith("* steady")
    assert ".include /h/header.spice" in deck and ".include /h/cells.spice" in deck
    assert "../cells/" not in deck and "rectifier_bench.inc" not in deck
    assert 'sim_args=["sequencer_cosim.vvp"]' in deck
    assert "tx_gain=1.1" in deck and "tx_gain=1.0" not in deck
    assert ".param vdd=" not in deck
    assert ".subckt rectifier" in deck and ".subckt txlink" in deck
    assert "num_threads=1" in deck
    assert "sequencer.inc" not in deck and "Vtm4 tm4" in deck and "$ROOT" not in deck
    assert "steady.inc" not in deck and "wrdata $data" in deck and "set data = steady.dat" in deck


def test_comparator_deck_selects_one_branch(bench):
    deck = bench.comparator_deck("/h/header.spice", "/h/cells.spice", 1.8, 2)
    assert "Vbr2 br2s 0 2.2" in deck
    assert "Vbr0 br0s 0 -2.2" in deck and "Vbr3 br3s 0 -2.2" in deck
    assert deck.count("adiode_p") == 2 and deck.count("adiode_n") == 2
    assert "d_mp2 h_mp2 adiode_p" in deck and "Rwmp2 w_mp2 h_mp2 0.95" in deck
    assert "d_mp1 dp_mp1 adiode_p" in deck
    assert "num_threads=1" in deck


def test_each_comparator_input_crosses_its_output_both_ways(bench):
    for name, (rail, kind) in bench.COMPARATORS.items():
        wave = bench.vac_wave(rail, kind, bench.ON_TO[name])
        out = bench.rail_value(rail)
        sense = 1 if kind == "p" else -1
        assert f"{{{out} + {sense} * (-0.3)}}" in wave
        assert f"{{{out} + {sense} * ({bench.ON_TO[name]})}}" in wave
    assert bench.on_zero(0.1e9) == pytest.approx(bench.T_ON_RAMP + 3e-9)
    assert bench.off_zero(10e6) == pytest.approx(bench.T_OFF_RAMP + 8e-9)


def test_a_missing_environment_fails(bench, monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main(["--no-transistors"]) == 1


def test_precharge_of_the_steady_deck(bench):
    p1, p2, n1, sto = bench.steady_precharge()
    assert 2.0 < p1 < 2.3 and 1.0 < p2 < 1.2 and -2.3 < n1 < -2.0 and -1.9 < sto < -1.7


def test_a_garbled_corner_drive_fails(bench, monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                       ("SIGNOFF_NETLIST", str(header)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27"),
                       ("SIGNOFF_TX_GAIN", "one")):
        monkeypatch.setenv(key, value)
    with pytest.raises(bench.BadRun):
        bench.environment()


def test_run_deck_judges_the_log_with_this_bench_check(bench, tmp_path):
    # a warning that gmin stepping failed passes this bench's check, and fails the mismatch bench's
    deck = "* warning only\nV1 a 0 1\nR1 a 0 1k\n.control\necho \"Warning: Dynamic gmin stepping failed\"\nquit\n.endc\n.end\n"
    log, cpu = bench.run_deck(tmp_path, "warned", deck)
    assert "gmin stepping failed" in log and cpu >= 0
    with pytest.raises(bench.mismatch.BadRun):
        bench.mismatch.simulate(tmp_path, deck, "warned")
    with pytest.raises((bench.BadRun, bench.mismatch.BadRun)):
        bench.run_deck(tmp_path, "broken", deck.replace("echo", "echo \"Error: no such vector\"\necho"))
