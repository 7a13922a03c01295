import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import post  # noqa: E402

F0 = post.F0
W = 2 * math.pi * F0
LOADS = {"p1": 100.0, "p2": 50.0, "n1": 100.0, "sto": 1000.0}
TARGETS = post.OUTPUTS


def base(periods=210.0, points_per_period=200, phase=0.0):
    time = np.linspace(0, periods / F0, int(periods * points_per_period) + 1)
    columns = {"time": time}
    columns["v(tank)"] = 3.0 * np.sin(W * time + phase)
    # 40 mW real into VAC (3 V x 26.67 mA / 2) and a reactive part five times larger
    columns["i(vsense)"] = 0.026667 * np.sin(W * time + phase) + 0.15 * np.cos(W * time + phase)
    columns["i(vcoil)"] = 0.3 * np.cos(W * time + phase)
    for name, target in TARGETS.items():
        columns[post.VOLTS[name]] = np.full_like(time, target)
        columns[f"i(vpin{name})"] = np.zeros_like(time)
        columns[f"v(below_{name})"] = np.zeros_like(time)
        columns[f"v(above_{name})"] = np.zeros_like(time)
        columns[post.GATES[name]] = np.full_like(time, 2.2)
    columns[post.GATES["ox"]] = np.full_like(time, -2.2)
    columns["v(vdd)"] = np.full_like(time, 1.8)
    columns["v(zs)"] = 1.8 * (np.sin(W * time + phase) > 0)
    columns["i(vvdd)"] = np.full_like(time, -1e-3)
    columns["v(ref)"] = np.full_like(time, 1.2)
    columns["i(vref)"] = np.full_like(time, -5e-6)
    columns["v(bias)"] = np.full_like(time, -1.1)
    columns["i(vbias)"] = np.full_like(time, 10e-6)
    columns["v(voutp1)"] = np.full_like(time, 2.2)
    columns["i(vdrvp)"] = np.full_like(time, 1e-3)
    columns["i(vdrvn)"] = np.full_like(time, -1e-3)
    return columns


def known_efficiency():
    out = sum(target ** 2 / LOADS[name] for name, target in TARGETS.items())
    tank = 3.0 * 0.026667 / 2 + post.R_RX * 0.3 ** 2 / 2
    control = 1.8e-3 + 1.2 * 5e-6 + 1.1 * 10e-6
    return 100 * out / (tank + control)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_efficiency_known_answer():
    columns = base()
    start, stop = post.whole_periods(5e-6, 30e-6)
    eff, tank, out, control = post.efficiency(columns, start, stop, LOADS, 1e-9)
    assert out == pytest.approx(0.1242, rel=1e-3)
    assert eff == pytest.approx(known_efficiency(), rel=1e-3)


def test_efficiency_window_and_phase():
    """Windows of 203.0 and 203.4 periods and three start phases agree within 0.1 %."""
    results = []
    for phase in (0.0, 1.0, 2.5):
        columns = base(phase=phase)
        for periods in (203.0, 203.4):
            start, stop = post.whole_periods(1e-6, 1e-6 + periods / F0)
            results.append(post.efficiency(columns, start, stop, LOADS, 3.3e-9)[0])
    assert max(results) - min(results) < 0.001 * known_efficiency()
    assert results[0] == pytest.approx(known_efficiency(), rel=1e-3)


def test_stored_energy_corrections_have_their_signs():
    columns = base()
    time = columns["time"]
    # the coil's amplitude grows: the tank takes that energy too
    columns["i(vcoil)"] = 0.3 * (1 + time / time[-1]) * np.cos(W * time)
    # VOUTP1 charges by 10 mV over the run: its capacitor takes power that counts as output
    columns["v(voutp1)"] = 2.2 + 0.01 * time / time[-1]
    start, stop = post.whole_periods(5e-6, 30e-6)
    eff, tank, out, control = post.efficiency(columns, start, stop, LOADS, 1e-9)
    coil = lambda t: 0.5 * post.L_RX * (0.3 * (1 + t / time[-1]) * math.cos(W * t)) ** 2
    expected_tank = 0.04 + post.R_RX * post.mean(time, columns["i(vcoil)"] ** 2, start, stop) + (coil(stop) - coil(start)) / (stop - start)
    assert tank == pytest.approx(expected_tank, rel=1e-3)
    volts = lambda t: 2.2 + 0.01 * t / time[-1]
    expected_cap = 0.5 * 1e-6 * (volts(stop) ** 2 - volts(start) ** 2) / (stop - start)
    assert expected_cap > 5e-4
    p1 = post.mean(time, columns["v(voutp1)"] ** 2, start, stop) / 100
    expected_out = p1 + expected_cap + sum(target ** 2 / LOADS[name] for name, target in TARGETS.items() if name != "p1")
    assert out == pytest.approx(expected_out, rel=1e-4)


def test_whole_periods():
    start, stop = post.whole_periods(0.0, 203.4 / F0)
    assert (stop - start) * F0 == pytest.approx(203.0)
    with pytest.raises(post.BadInput):
        post.whole_periods(0.0, 0.5 / F0)


def triangle(time, begin, width, charge):
    """A triangular pulse holding the given charge."""
    peak = 2 * charge / width
    return np.clip(peak * (1 - np.abs(time - begin - width / 2) / (width / 2)), 0, None)


def pulse_columns(reverse_shares):
    """VOUTP1 pulses, each followed by a reverse pulse of the given share of its 6 nC."""
    columns = base(periods=40.0, points_per_period=2000)
    time = columns["time"]
    current = np.zeros_like(time)
    for index, share in enumerate(reverse_shares):
        begin = (2 * index + 10) / F0
        current += triangle(time, begin, 40e-9, 6e-9)
        current -= triangle(time, begin + 40e-9, 5e-9, share * 6e-9)
    columns["i(vpinp1)"] = current
    return columns


@pytest.mark.parametrize("shares", [(0.02, 0.04), (0.04, 0.02)])
def test_reverse_charge_worst_in_both_orders(shares):
    columns = pulse_columns(shares)
    events = post.switching(columns, 0.0, columns["time"][-1])
    assert len(events) == 2
    assert events[0]["forward"] == pytest.approx(6e-9, rel=2e-2)
    worst = max(100 * event["reverse"] / event["forward"] for event in events)
    assert worst == pytest.approx(4.0, rel=5e-2)


def test_negative_output_pulses_count_forward():
    columns = base(periods=40.0, points_per_period=2000)
    time = columns["time"]
    # charging VOUTN1 pulls current out of the output into the rectifier
    columns["i(vpinn1)"] = -triangle(time, 10 / F0, 40e-9, 5e-9) + triangle(time, 10 / F0 + 40e-9, 5e-9, 0.1e-9)
    events = post.switching(columns, 0.0, time[-1])
    assert [event["output"] for event in events] == ["n1"]
    assert events[0]["forward"] == pytest.approx(5e-9, rel=2e-2)
    assert 100 * events[0]["reverse"] / events[0]["forward"] == pytest.approx(2.0, rel=5e-2)


def test_ripple_and_regulation():
    columns = base(periods=220.0)
    time = columns["time"]
    columns["v(voutp2)"] = 1.1 + 0.02 * np.sin(2 * math.pi * 1e6 * time) + 0.011
    start, stop = post.whole_periods(5e-6, 30e-6)
    figures = post.steady(columns, start, stop, LOADS, 1e-9, None)
    assert figures["ripple_p2_mv"] == pytest.approx(40.0, rel=1e-2)
    assert figures["reg_p2_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["reg_n1_pct"] == pytest.approx(0.0, abs=1e-6)
    # nothing requested, switched or charged: no output counts as regulated
    assert figures["outputs_ok"] == 0


@pytest.mark.parametrize("errors", [(0.010, 0.020), (0.020, 0.010)])
def test_excursion_worst_in_both_orders(errors):
    columns = base(periods=50.0)
    time = columns["time"]
    bump = np.exp(-((time - 3e-6) / 0.3e-6) ** 2)
    columns["v(voutp2)"] = 1.1 - (0.033 + errors[0]) * bump
    columns["v(voutn1)"] = -2.2 + (0.066 + errors[1]) * bump
    figures = post.excursion(columns, 0.0, time[-1])
    assert figures["excursion_mv"] == pytest.approx(20.0, rel=2e-2)


def test_excursion_inside_window_is_zero():
    columns = base(periods=50.0)
    assert post.excursion(columns, 0.0, columns["time"][-1])["excursion_mv"] == 0.0


def test_main_prints_figures(tmp_path, capsys):
    columns = base(periods=220.0, points_per_period=60)
    write(tmp_path / "xreg.dat", columns)
    (tmp_path / "run.log").write_text("Transient analysis time = 12.5\n")
    assert post.main(["xreg", "--folder", str(tmp_path), "--start", "1e-6", "--stop", "30e-6"]) == 0
    printed = capsys.readouterr().out
    assert "excursion_mv = 0" in printed
    assert "cpu_s = 12.5" in printed


@pytest.mark.parametrize("damage", ["missing", "number", "short_row", "no_header", "backwards", "no_column", "no_log"])
def test_garbled_input_fails(tmp_path, damage):
    columns = base(periods=220.0, points_per_period=40)
    if damage == "no_column":
        del columns["v(voutp2)"]
    write(tmp_path / "xreg.dat", columns)
    path = tmp_path / "xreg.dat"
    lines = path.read_text().split("\n")
    if damage == "missing":
        path.unlink()
    elif damage == "number":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "short_row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif damage == "no_header":
        lines = lines[1:]
    elif damage == "backwards":
        lines[5], lines[6] = lines[6], lines[5]
    if damage != "missing":
        path.write_text("\n".join(lines))
    if damage != "no_log":
        (tmp_path / "run.log").write_text("Transient analysis time = 1\n")
    assert post.main(["xreg", "--folder", str(tmp_path), "--start", "1e-6", "--stop", "30e-6"]) == 1


def test_junction_displacement_is_not_a_pulse():
    columns = base(periods=40.0, points_per_period=2000)
    time = columns["time"]
    # 50 pC over 10 ns peaks at 10 mA, above the start level but below the least conduction charge
    columns["i(vpinp1)"] = triangle(time, 10 / F0, 10e-9, 0.05e-9) + triangle(time, 20 / F0, 40e-9, 6e-9)
    events = post.switching(columns, 0.0, time[-1])
    assert len(events) == 1
    assert events[0]["begin"] > 19 / F0


def test_reverse_charge_window_ends_after_the_turn_off():
    columns = base(periods=40.0, points_per_period=2000)
    time = columns["time"]
    # junction current 40 ns after the turn-off is not reverse charge of that turn-off
    columns["i(vpinp1)"] = triangle(time, 10 / F0, 40e-9, 6e-9) - triangle(time, 10 / F0 + 80e-9, 5e-9, 1e-9)
    events = post.switching(columns, 0.0, time[-1])
    assert events[0]["reverse"] < 1e-12


def regulated_output(columns, name, cleared=True):
    """An output that is charged every period, toggles its gate and has its request set and cleared."""
    time = columns["time"]
    sign = 1 if post.OUTPUTS[name] > 0 else -1
    current = np.zeros_like(time)
    for period in range(20, 200):
        current += triangle(time, period / F0, 40e-9, 3e-9)
    columns[f"i(vpin{name})"] = sign * current
    columns[post.GATES[name]] = 2.2 * np.sign(np.sin(W * time))
    columns[f"v(below_{name})"] = np.where((time > 4e-6) & (time < 5e-6), 1.8, 0.0)
    if cleared:
        columns[f"v(above_{name})"] = np.where((time > 8e-6) & (time < 9e-6), 1.8, 0.0)


@pytest.mark.parametrize("order", [("p1", "n1"), ("n1", "p1")])
def test_outputs_ok_needs_a_cleared_request(order):
    columns = base(periods=220.0)
    regulated_output(columns, order[0], cleared=True)
    regulated_output(columns, order[1], cleared=False)
    start, stop = post.whole_periods(3e-6, 30e-6)
    figures = post.steady(columns, start, stop, LOADS, 1e-9, None)
    assert figures["outputs_ok"] == 1
    assert figures[f"pulses_{order[0]}"] == figures[f"pulses_{order[1]}"] > 150


def test_outputs_ok_needs_the_mean_in_its_window():
    columns = base(periods=220.0)
    regulated_output(columns, "p2")
    columns["v(voutp2)"] = np.full_like(columns["time"], 1.1 * 1.035)
    start, stop = post.whole_periods(3e-6, 30e-6)
    assert post.steady(columns, start, stop, LOADS, 1e-9, None)["outputs_ok"] == 0
    columns["v(voutp2)"] = np.full_like(columns["time"], 1.1 * 1.025)
    assert post.steady(columns, start, stop, LOADS, 1e-9, None)["outputs_ok"] == 1


def test_freewheel_entries_and_zcd_gap():
    columns = base(periods=220.0)
    time = columns["time"]
    # two entries with 0.3 A and 0.2 A in the coil, and the zcd held for 300 ns in the second
    gate = np.full_like(time, -2.2)
    for begin, end in ((50 / F0, 52 / F0), (100 / F0, 102 / F0)):
        gate[(time >= begin) & (time < end)] = 2.2
    columns[post.GATES["ox"]] = gate
    columns["i(vcoil)"] = np.where(time < 75 / F0, 0.3, 0.2)
    zcd = columns["v(zs)"].copy()
    zcd[(time >= 100.25 / F0) & (time < 100.25 / F0 + 300e-9)] = 1.8
    columns["v(zs)"] = zcd
    start, stop = post.whole_periods(3e-6, 30e-6)
    figures = post.freewheel(columns, start, stop)
    assert figures["fw_entries"] == 2
    assert figures["fw_energy_nj"] == pytest.approx(0.5 * post.L_RX * (0.3 ** 2 + 0.2 ** 2) / 2 * 1e9, rel=1e-3)
    # high from the crossing at 100 periods through the forced stretch to the crossing at 102.5
    assert figures["zcd_gap_max_ns"] == pytest.approx(2.5 / F0 * 1e9, rel=2e-3)


def test_request_edges_before_the_window_count_from_events_from():
    columns = base(periods=220.0)
    regulated_output(columns, "sto")
    # set at 1 us and cleared at 2 us, both before a window that starts at 3 us
    time = columns["time"]
    columns["v(below_sto)"] = np.where((time > 1e-6) & (time < 1.5e-6), 1.8, 0.0)
    columns["v(above_sto)"] = np.where((time > 2e-6) & (time < 2.5e-6), 1.8, 0.0)
    start, stop = post.whole_periods(3e-6, 30e-6)
    assert post.steady(columns, start, stop, LOADS, 1e-9, None)["outputs_ok"] == 0
    assert post.steady(columns, start, stop, LOADS, 1e-9, None, events_from=0.2e-6)["outputs_ok"] == 1


def test_supply_good_time_and_absence():
    columns = base(periods=100.0)
    time = columns["time"]
    columns["v(voutp1)"] = np.clip(time / 4e-6, 0, 1) * 2.2
    columns["v(voutn1)"] = -np.clip(time / 4e-6, 0, 1) * 2.2
    # the span passes 3 V at 3/4.4 of the 4 us ramp
    assert post.supply_good(columns)["supply_good_us"] == pytest.approx(4 * 3 / 4.4, rel=1e-3)
    columns["v(voutn1)"] = np.zeros_like(time)
    assert post.supply_good(columns) == {"supply_good_reached": 0}
