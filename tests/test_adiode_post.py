import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import adiode_post  # noqa: E402
from post import BadInput  # noqa: E402

RAIL = 2.2
STEP = 1e-11
TIME = np.arange(0, 100e-9 + STEP / 2, STEP)
CLAMP = 38e-9
ON = 40e-9
FALL = 50e-9
SLOPE = 20e6
PEAK = 0.4
REVERSAL = FALL + PEAK / SLOPE


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def rig(late, early_body=False, second_on=None):
    """One switch's waveforms: on at 40 ns, current falling through zero at 70 ns, off late by `late` s.

    The gate rises in 1 ns from late before to late after its middle, so it passes 90 % of its swing
    0.4 ns after the middle.
    """
    middle = REVERSAL + late
    gate = RAIL - 2 * RAIL * (ramp(TIME, ON - 0.25e-9, ON + 0.25e-9, 0, 1) - ramp(TIME, middle - 0.5e-9, middle + 0.5e-9, 0, 1))
    if second_on is not None:
        gate = np.minimum(gate, RAIL - 2 * RAIL * (ramp(TIME, second_on, second_on + 0.5e-9, 0, 1)
                                                   - ramp(TIME, second_on + 5e-9, second_on + 5.5e-9, 0, 1)))
    off = middle + 0.4e-9
    forward = np.where(TIME < ON, 0.0, np.where(TIME < FALL, PEAK, PEAK - SLOPE * (TIME - FALL)))
    forward = np.where(TIME < off, forward, 0.0)
    vout = RAIL
    vac = np.where(TIME < CLAMP, vout - 1 + TIME / CLAMP, np.where(TIME < REVERSAL, vout + 0.2, vout - 0.3))
    if early_body:
        vac = np.where((TIME >= off) & (TIME < REVERSAL), vout + 0.7, vac)
    return vac, gate, -forward


def runs(lateness):
    """The four branches' runs; lateness: {(digit, branch): s}, zero for the rest."""
    found = []
    for branch in range(4):
        run = {"time": TIME, "v(vdrvp)": np.full_like(TIME, RAIL), "v(vdrvn)": np.full_like(TIME, -RAIL),
               "v(voutp2)": np.full_like(TIME, RAIL), "v(wp1)": np.full_like(TIME, RAIL)}
        for digit in "12":
            run[f"v(vac{digit})"], run[f"v(gate{digit})"], run[f"i(vsw{digit})"] = rig(lateness.get((digit, branch), 0.0))
        found.append(run)
    return found


def reverse_pc(late):
    """Charge between the reversal and 90 % of the gate's rise, late + 0.4 ns after it, in pC."""
    return 0.5 * SLOPE * (late + 0.4e-9) ** 2 * 1e12


def forward_nc():
    return (PEAK * (FALL - ON) + 0.5 * PEAK * PEAK / SLOPE) * 1e9


def test_known_answer():
    found = adiode_post.figures(runs({("1", 2): 3e-9}))
    assert found["mp1_reverse_pc_br2"] == pytest.approx(reverse_pc(3e-9), rel=0.02)
    assert found["mp1_forward_nc_br2"] == pytest.approx(forward_nc(), rel=0.01)
    assert found["mp1_revq_pct_br2"] == pytest.approx(100 * reverse_pc(3e-9) * 1e-3 / forward_nc(), rel=0.02)
    assert found["mp1_turn_off_ns_br2"] == pytest.approx(3.0, abs=0.02)
    assert found["mp1_turn_on_ns_br2"] == pytest.approx(2.0, abs=0.02)
    assert found["mp1_turn_ons_br2"] == 1
    assert found["revq_pct"] == found["mp1_revq_pct_br2"]


def test_worst_in_both_orders():
    first = adiode_post.figures(runs({("1", 0): 4e-9, ("2", 3): 1e-9}))
    second = adiode_post.figures(runs({("1", 0): 1e-9, ("2", 3): 4e-9}))
    assert first["revq_pct"] == pytest.approx(first["mp1_revq_pct_br0"])
    assert second["revq_pct"] == pytest.approx(second["mp2_revq_pct_br3"])
    assert first["revq_pct"] == pytest.approx(second["revq_pct"], rel=1e-6)
    assert first["mp2_revq_pct_br3"] < first["revq_pct"]


def test_early_turn_off_has_no_reverse_charge():
    data = runs({})
    data[3]["v(vac1)"], data[3]["v(gate1)"], data[3]["i(vsw1)"] = rig(-3e-9, early_body=True)
    found = adiode_post.figures(data)
    assert found["mp1_reverse_pc_br3"] == 0
    assert found["mp1_turn_off_ns_br3"] == pytest.approx(-3.0, abs=0.02)


def test_second_turn_on_is_counted():
    data = runs({})
    vac, gate, current = rig(0.0, second_on=85e-9)
    vac = np.where((TIME > 80e-9) & (TIME < 84e-9), RAIL - 0.5, vac)
    data[1]["v(vac2)"], data[1]["v(gate2)"] = np.where((TIME >= 84e-9) & (TIME < 91e-9), RAIL + 0.2, vac), gate
    data[1]["i(vsw2)"] = np.where((TIME > 85.2e-9) & (TIME < 90e-9), -0.05, current)
    found = adiode_post.figures(data)
    assert found["mp2_turn_ons_br1"] == 2


def test_gate_never_on_or_never_off_fails():
    data = runs({})
    data[2]["v(gate1)"] = np.full_like(TIME, RAIL)
    with pytest.raises(BadInput, match="never turned on"):
        adiode_post.figures(data)
    data = runs({})
    data[2]["v(gate1)"] = RAIL - 2 * RAIL * ramp(TIME, ON - 0.25e-9, ON + 0.25e-9, 0, 1)
    with pytest.raises(BadInput, match="never off"):
        adiode_post.figures(data)


def test_missing_column_or_run_fails():
    data = runs({})
    del data[3]["i(vsw2)"]
    with pytest.raises(BadInput, match="i\\(vsw2\\)"):
        adiode_post.figures(data)
    with pytest.raises(BadInput, match="3 runs"):
        adiode_post.figures(runs({})[:3])


def write(folder, data):
    for branch, run in enumerate(data):
        names = list(run)
        lines = [" ".join(names)] + [" ".join(f"{run[name][n]:.9e}" for name in names) for n in range(0, len(TIME), 10)]
        (folder / f"adiode_br{branch}").write_text("\n".join(lines) + "\n")


def test_well_droop_and_margin():
    data = runs({})
    dip = 0.3 * ramp(TIME, 60e-9, 61e-9, 0, 1) * (1 - ramp(TIME, 80e-9, 81e-9, 0, 1))
    data[1]["v(wp1)"] = RAIL - dip
    found = adiode_post.figures(data)
    assert found["mp2_well_droop_v_br1"] == pytest.approx(0.3, abs=1e-3)
    assert found["well_droop_v"] == pytest.approx(0.3, abs=1e-3)
    # VAC stands 0.2 V above the rail while the switch conducts, and the well has fallen 0.3 V below it
    assert found["mp2_well_margin_v_br1"] == pytest.approx(-0.5, abs=1e-3)
    assert found["well_margin_v"] == pytest.approx(-0.5, abs=1e-3)
    assert found["mp2_well_margin_v_br0"] == pytest.approx(-0.2, abs=1e-3)


def test_mp2_is_off_against_its_well():
    """A gate that settles at a well 0.5 V under VDRVP never passes 90 % of the VDRVP swing, but is off."""
    data = runs({})
    vac, gate, current = rig(0.0)
    well = RAIL - 0.5 * ramp(TIME, REVERSAL - 1e-9, REVERSAL, 0, 1)
    data[2]["v(gate2)"] = np.minimum(gate, well)
    data[2]["v(wp1)"] = well
    found = adiode_post.figures(data)
    # the middle of the swing to the falling well is -0.236 V, which the gate passes 54 ps before the reversal
    assert found["mp2_turn_off_ns_br2"] == pytest.approx(-0.054, abs=0.01)
    assert found["mp2_turn_ons_br2"] == 1
    assert found["mp1_turn_off_ns_br2"] == pytest.approx(0.0, abs=0.01)


def test_missing_well_fails():
    data = runs({})
    del data[0]["v(wp1)"]
    with pytest.raises(BadInput, match="v\\(wp1\\)"):
        adiode_post.figures(data)


def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path, runs({("2", 1): 2e-9}))
    assert adiode_post.main(["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["revq_pct"]) == pytest.approx(100 * reverse_pc(2e-9) * 1e-3 / forward_nc(), rel=0.05)


def test_main_fails_on_missing_or_garbled_file(tmp_path, capsys):
    assert adiode_post.main(["--folder", str(tmp_path)]) == 1
    write(tmp_path, runs({}))
    (tmp_path / "adiode_br3").unlink()
    assert adiode_post.main(["--folder", str(tmp_path)]) == 1
    write(tmp_path, runs({}))
    text = (tmp_path / "adiode_br2").read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "adiode_br2").write_text("\n".join(text))
    assert adiode_post.main(["--folder", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
