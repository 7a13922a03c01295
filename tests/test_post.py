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
    columns["v(xdut.vaci)"] = columns["v(tank)"].copy()
    for name, target in TARGETS.items():
        columns[post.VOLTS[name]] = np.full_like(time, target)
        columns[post.SOURCES[name]] = np.full_like(time, target)
        columns[post.STRAPS[name]] = np.zeros_like(time)
        columns[post.SENSE_OUT[name]] = np.zeros_like(time)
        columns[post.DIVIDERS[name]] = np.zeros_like(time)
        columns[f"v(below_{name})"] = np.zeros_like(time)
        columns[f"v(above_{name})"] = np.zeros_like(time)
        # every gate at its off level
        columns[post.GATES[name]] = np.full_like(time, 2.2 if target > 0 else -2.2)
    columns[post.GATES["ox"]] = np.full_like(time, -2.2)
    columns[post.SOURCES["ox"]] = np.zeros_like(time)
    columns[post.STRAPS["ox"]] = np.zeros_like(time)
    for name in post.SENSE_VAC:
        columns[name] = np.zeros_like(time)
    columns[post.WELL] = np.zeros_like(time)
    columns["i(vnpnc)"] = np.zeros_like(time)
    columns["i(vnpnb)"] = np.zeros_like(time)
    columns["v(vdd)"] = np.full_like(time, 1.8)
    columns["v(zs)"] = 1.8 * (np.sin(W * time + phase) > 0)
    columns["i(vvdd)"] = np.full_like(time, -1e-3)
    columns["v(ref)"] = np.full_like(time, 1.2)
    columns["i(vref)"] = np.full_like(time, -5e-6)
    columns["v(bias)"] = np.full_like(time, -1.1)
    columns["i(vbias)"] = np.full_like(time, 10e-6)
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


def drive(columns, name, pulses):
    """Turn a switch on for each (begin, width, forward charge, reverse charge): its gate is driven on over the
    forward pulse, and the reverse pulse of 5 ns follows the forward one before the gate's off edge."""
    time = columns["time"]
    sign = 1 if post.OUTPUTS[name] > 0 else -1
    current = columns[post.STRAPS[name]] / sign
    gate = columns[post.GATES[name]].copy()
    for begin, width, forward, reverse in pulses:
        current = current + triangle(time, begin, width, forward) - triangle(time, begin + width, 5e-9, reverse)
        gate[(time >= begin - 1e-9) & (time < begin + width + 3e-9)] = -2.2 * sign
    columns[post.STRAPS[name]] = sign * current
    columns[post.GATES[name]] = gate


@pytest.mark.parametrize("shares", [(0.02, 0.04), (0.04, 0.02)])
def test_reverse_charge_worst_in_both_orders(shares):
    columns = base(periods=40.0, points_per_period=2000)
    drive(columns, "p1", [((2 * index + 10) / F0, 40e-9, 6e-9, share * 6e-9) for index, share in enumerate(shares)])
    events = post.switching(columns, 0.0, columns["time"][-1])
    assert len(events) == 2
    assert events[0]["forward"] == pytest.approx(6e-9, rel=2e-2)
    worst = max(post.share_pct(event["forward"], event["reverse"]) for event in events)
    assert worst == pytest.approx(4.0, rel=5e-2)


def test_negative_output_turn_off_counts_forward():
    columns = base(periods=40.0, points_per_period=2000)
    # charging VOUTN1 pulls current out of the output into the rectifier
    drive(columns, "n1", [(10 / F0, 40e-9, 5e-9, 0.1e-9)])
    events = post.switching(columns, 0.0, columns["time"][-1])
    assert [event["output"] for event in events] == ["n1"]
    assert events[0]["forward"] == pytest.approx(5e-9, rel=2e-2)
    assert post.share_pct(events[0]["forward"], events[0]["reverse"]) == pytest.approx(2.0, rel=5e-2)


def test_passive_pulse_is_no_turn_off():
    columns = base(periods=40.0, points_per_period=2000)
    time = columns["time"]
    # body conduction into VOUTN1 with its gate held off, and the junction's displacement current after it
    columns[post.STRAPS["n1"]] = -triangle(time, 10 / F0, 40e-9, 3e-9) + triangle(time, 10 / F0 + 40e-9, 5e-9, 1e-9)
    assert post.switching(columns, 0.0, time[-1]) == []


def test_small_driven_pulse_counts():
    columns = base(periods=40.0, points_per_period=4000)
    drive(columns, "p2", [(10 / F0, 10e-9, 0.05e-9, 0.005e-9)])
    events = post.switching(columns, 0.0, columns["time"][-1])
    assert len(events) == 1
    assert events[0]["forward"] == pytest.approx(0.05e-9, rel=5e-2)
    assert post.share_pct(events[0]["forward"], events[0]["reverse"]) == pytest.approx(10.0, rel=0.1)


def test_reverse_window_runs_from_the_reversal_to_20_ns_after_the_off_edge():
    columns = base(periods=40.0, points_per_period=4000)
    time = columns["time"]
    drive(columns, "p1", [(10 / F0, 40e-9, 6e-9, 0.12e-9)])
    # gate charge at turn-on and a junction current 40 ns after the turn-off are neither forward nor reverse
    columns[post.STRAPS["p1"]] += -triangle(time, 10 / F0 - 1e-9, 2e-9, 0.05e-9) - triangle(time, 10 / F0 + 85e-9, 5e-9, 1e-9)
    events = post.switching(columns, 0.0, time[-1])
    assert len(events) == 1
    assert post.share_pct(events[0]["forward"], events[0]["reverse"]) == pytest.approx(2.0, rel=5e-2)


def test_reversal_before_a_displacement_bump_counts():
    columns = base(periods=40.0, points_per_period=8000)
    time = columns["time"]
    begin, width = 10 / F0, 15e-9
    reversal = begin + width
    # a 1.5 ns reversal, then the falling gate's displacement through the strap drives the current forward
    # for 0.5 ns, then the rest of the reversal through the off edge at 3 ns
    current = (triangle(time, begin, width, 0.216e-9) - triangle(time, reversal, 1.5e-9, 0.030e-9)
               + triangle(time, reversal + 1.5e-9, 0.5e-9, 0.0025e-9) - triangle(time, reversal + 2e-9, 5e-9, 0.012e-9))
    columns[post.STRAPS["n1"]] = -current
    gate = columns[post.GATES["n1"]]
    gate[(time >= begin - 1e-9) & (time < reversal + 3e-9)] = 2.2
    events = post.switching(columns, 0.0, time[-1])
    assert len(events) == 1
    assert events[0]["forward"] == pytest.approx(0.216e-9, rel=2e-2)
    assert events[0]["reverse"] == pytest.approx(0.042e-9, rel=3e-2)
    assert post.share_pct(events[0]["forward"], events[0]["reverse"]) == pytest.approx(19.4, rel=5e-2)


def test_share_of_a_reverse_without_forward_is_infinite():
    assert post.share_pct(0.0, 1e-12) == math.inf
    assert post.share_pct(0.0, 0.0) == 0.0


def test_body_charge_counts_only_conduction_into_vac():
    columns = base(periods=100.0, points_per_period=2000)
    time = columns["time"]
    # 2 nC through the bodies into VAC, and 1 nC of displacement the other way
    columns[post.WELL] = -triangle(time, 20 / F0, 30e-9, 2e-9) + triangle(time, 40 / F0, 30e-9, 1e-9)
    start, stop = 0.0, 100 / F0
    figure = post.body_charge(columns, start, stop)["body_charge_nc_per_us"]
    assert figure == pytest.approx(2.0 / (stop * 1e6), rel=1e-2)


@pytest.mark.parametrize("peaks", [(4.8, 5.2), (5.2, 4.8)])
def test_gate_stress_worst_in_both_orders(peaks):
    columns = base(periods=100.0, points_per_period=400)
    time = columns["time"]
    gate = np.full_like(time, 2.2)
    gate[(time > 20 / F0) & (time < 21 / F0)] = 2.2 - peaks[0]
    gate[(time > 60 / F0) & (time < 61 / F0)] = 2.2 - peaks[1]
    columns[post.GATES["p1"]] = gate
    # the drain swings 3 V below GND while the gate sits on VOUTP1
    columns["v(xdut.vaci)"] = np.where((time > 80 / F0) & (time < 80.5 / F0), -3.0, 0.0)
    figures = post.stress(columns, 0.0, time[-1])
    assert figures["vgs_p1_max_v"] == pytest.approx(5.2, rel=1e-6)
    assert figures["vgd_p1_max_v"] == pytest.approx(5.2, rel=1e-6)
    # VOUTN1's gate sits at -2.2 V, so its widest gate-drain span is to a drain at GND
    assert figures["vgd_n1_max_v"] == pytest.approx(2.2, rel=1e-6)
    assert figures["rail_span_max_v"] == pytest.approx(4.4)
    assert figures["gate_stress_max_v"] == pytest.approx(5.2, rel=1e-6)


def test_energy_term_of_a_known_charging_ramp():
    columns = base(periods=220.0)
    time = columns["time"]
    # VOUTP1 charges at 10 mV/us: its capacitor takes 1 uF x 2.2 V x 10 kV/s = 22 mW on top of the loads
    columns["v(voutp1)"] = 2.2 + 1e4 * (time - 3e-6)
    columns[post.SOURCES["p1"]] = columns["v(voutp1)"]
    start, stop = post.whole_periods(3e-6, 3e-6 + 20 / F0)
    figures = post.steady(columns, start, stop, LOADS, 1e-9)
    load = sum(target ** 2 / LOADS[name] for name, target in TARGETS.items())
    assert figures["cap_term_pct"] == pytest.approx(100 * 22e-3 / load, rel=2e-2)


def test_window_ends_where_the_stored_energy_returns():
    columns = base(periods=100.0, points_per_period=200)
    time = columns["time"]
    # VOUTP1 rises 30 mV and falls back over a 3 us regulation cycle from the window's start at 1 us
    columns["v(voutp1)"] = 2.2 + 0.015 * (1 - np.cos(2 * math.pi * (time - 1e-6) / 3e-6))
    start, stop = post.settled_window(columns, 1e-6, 9.5e-6, 4e-6)
    assert (stop - start) * F0 == pytest.approx(round((stop - start) * F0))
    assert stop - start == pytest.approx(6e-6, abs=0.6 / F0)
    with pytest.raises(post.BadInput):
        post.settled_window(columns, 1e-6, 4e-6, 4e-6)


def test_window_starts_later_when_the_earliest_start_is_a_recovery():
    columns = base(periods=100.0, points_per_period=200)
    time = columns["time"]
    # VOUTP1 falls 30 mV until 2 us, then cycles by 10 mV every 1.5 us: from 1 us its energy never returns
    columns["v(voutp1)"] = (2.2 + 0.03 * np.clip(2e-6 - time, 0.0, None) / 1e-6
                            + 0.01 * np.sin(2 * math.pi * time / 1.5e-6))
    def term(window):
        begin, end = window
        return abs(post.cap_energy(columns, end) - post.cap_energy(columns, begin)) / (end - begin)
    fixed = post.settled_window(columns, 1e-6, 9.5e-6, 4e-6)
    moved = post.settled_window(columns, 1e-6, 9.5e-6, 4e-6, latest=3e-6)
    assert fixed[0] == pytest.approx(1e-6)
    assert 2e-6 - 0.5 / F0 <= moved[0] <= 3e-6
    assert (moved[0] - 1e-6) * F0 == pytest.approx(round((moved[0] - 1e-6) * F0))
    assert moved[1] - moved[0] >= 4e-6 - 1e-12 and moved[1] <= 9.5e-6 + 1e-12
    assert term(moved) < 0.05 * term(fixed)
    with pytest.raises(post.BadInput):
        post.settled_window(columns, 2e-6, 9.5e-6, 4e-6, latest=1e-6)


def test_window_keeps_the_earliest_start_when_later_ones_sit_on_a_charge():
    columns = base(periods=100.0, points_per_period=200)
    time = columns["time"]
    # the reverse order: VOUTP1 cycles by 10 mV every 1.5 us and is lifted 30 mV from 1.9 to 3.1 us
    columns["v(voutp1)"] = (2.2 + 0.01 * np.sin(2 * math.pi * time / 1.5e-6)
                            + 0.03 * ((time > 1.9e-6) & (time < 3.1e-6)))
    start, _ = post.settled_window(columns, 1e-6, 9.5e-6, 4e-6, latest=3e-6)
    assert start < 1.9e-6


def test_losses_name_mox_and_the_npn():
    columns = base(periods=220.0)
    time = columns["time"]
    vac = columns["v(tank)"]
    # 0.1 A through MOX in phase with VAC, and 1 mA of collector current from GND while VAC is below -2.8 V
    columns[post.STRAPS["ox"]] = 0.1 * vac / 3.0
    columns["i(vnpnc)"] = np.where(vac < -2.8, 1e-3, 0.0)
    start, stop = post.whole_periods(5e-6, 30e-6)
    found = post.losses(columns, start, stop, 0.1, 0.05, 0.0)
    assert found["loss_mox_mw"] == pytest.approx(1e3 * 0.1 * 3.0 / 2, rel=1e-2)
    expected = 1e3 * post.mean(time, np.where(vac < -2.8, -1e-3 * vac, 0.0), start, stop)
    assert found["loss_npn_mw"] == pytest.approx(expected, rel=1e-6)
    assert expected > 0


def test_ctrl_includes_the_comparators_and_dividers():
    columns = base(periods=220.0)
    start, stop = post.whole_periods(5e-6, 30e-6)
    before = post.steady(columns, start, stop, LOADS, 1e-9)["ctrl_mw"]
    # 100 uA into the VOUTP1 comparator and 100 uA out of VOUTN1's: 2.2 V x 0.1 mA each
    columns[post.SENSE_OUT["p1"]] = np.full_like(columns["time"], 1e-4)
    columns[post.SENSE_OUT["n1"]] = np.full_like(columns["time"], -1e-4)
    after = post.steady(columns, start, stop, LOADS, 1e-9)["ctrl_mw"]
    assert after - before == pytest.approx(0.44, rel=1e-6)


def test_ripple_and_regulation():
    columns = base(periods=220.0)
    time = columns["time"]
    columns["v(voutp2)"] = 1.1 + 0.02 * np.sin(2 * math.pi * 1e6 * time) + 0.011
    start, stop = post.whole_periods(5e-6, 30e-6)
    figures = post.steady(columns, start, stop, LOADS, 1e-9)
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
    (tmp_path / "run.log").write_text("Transient analysis time = 99.0\ncpu_s = 12.50\n")
    assert post.main(["xreg", "--folder", str(tmp_path), "--start", "1e-6", "--stop", "30e-6"]) == 0
    printed = capsys.readouterr().out
    assert "excursion_mv = 0" in printed
    # the deck prints its own CPU time; the post script only checks that it is there
    assert "cpu_s" not in printed


@pytest.mark.parametrize("damage", ["missing", "number", "short_row", "no_header", "backwards", "no_column", "no_log",
                                    "wall_time_only", "garbled_cpu"])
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
    log = {"wall_time_only": "Transient analysis time = 1\n",
           "garbled_cpu": "cpu_s = 1.2.3\n"}.get(damage, "cpu_s = 1.00\n")
    if damage != "no_log":
        (tmp_path / "run.log").write_text(log)
    assert post.main(["xreg", "--folder", str(tmp_path), "--start", "1e-6", "--stop", "30e-6"]) == 1


def regulated_output(columns, name, cleared=True):
    """An output that is charged every period, toggles its gate and has its request set and cleared."""
    time = columns["time"]
    drive(columns, name, [(period / F0, 40e-9, 3e-9, 0.0) for period in range(20, 200)])
    columns[f"v(below_{name})"] = np.where((time > 4e-6) & (time < 5e-6), 1.8, 0.0)
    if cleared:
        columns[f"v(above_{name})"] = np.where((time > 8e-6) & (time < 9e-6), 1.8, 0.0)


@pytest.mark.parametrize("order", [("p1", "n1"), ("n1", "p1")])
def test_outputs_ok_needs_a_cleared_request(order):
    columns = base(periods=220.0)
    regulated_output(columns, order[0], cleared=True)
    regulated_output(columns, order[1], cleared=False)
    start, stop = post.whole_periods(3e-6, 30e-6)
    figures = post.steady(columns, start, stop, LOADS, 1e-9)
    assert figures["outputs_ok"] == 1
    assert figures[f"turn_offs_{order[0]}"] == figures[f"turn_offs_{order[1]}"] > 150


@pytest.mark.parametrize("order", [("p1", "n1"), ("n1", "p1")])
def test_a_filled_output_counts_without_a_request(order):
    columns = base(periods=220.0)
    time = columns["time"]
    # both charged every period and held at their high taps, only the first ever requested
    for name in order:
        drive(columns, name, [(period / F0, 40e-9, 3e-9, 0.0) for period in range(20, 200)])
        columns[f"v(above_{name})"] = np.where((time > 8e-6) & (time < 9e-6), 1.8, 0.0)
    columns[f"v(below_{order[0]})"] = np.where((time > 4e-6) & (time < 5e-6), 1.8, 0.0)
    start, stop = post.whole_periods(3e-6, 30e-6)
    figures = post.steady(columns, start, stop, LOADS, 1e-9)
    assert figures["outputs_ok"] == 2
    assert figures[f"requests_{order[0]}"] == 1
    assert figures[f"requests_{order[1]}"] == 0


def test_outputs_ok_needs_the_mean_in_its_window():
    columns = base(periods=220.0)
    regulated_output(columns, "p2")
    columns["v(voutp2)"] = np.full_like(columns["time"], 1.1 * 1.035)
    start, stop = post.whole_periods(3e-6, 30e-6)
    assert post.steady(columns, start, stop, LOADS, 1e-9)["outputs_ok"] == 0
    columns["v(voutp2)"] = np.full_like(columns["time"], 1.1 * 1.025)
    assert post.steady(columns, start, stop, LOADS, 1e-9)["outputs_ok"] == 1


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


@pytest.mark.parametrize("dips", [((60, 25e-9), (120, 15e-9)), ((60, 15e-9), (120, 25e-9))])
def test_shortest_half_in_both_orders(dips):
    columns = base(periods=220.0, points_per_period=2000)
    time = columns["time"]
    zcd = columns["v(zs)"].copy()
    # each dip cuts a high half 30 ns after its rising edge
    for period, length in dips:
        begin = period / F0 + 30e-9
        zcd[(time >= begin) & (time < begin + length)] = 0.0
    columns["v(zs)"] = zcd
    start, stop = post.whole_periods(3e-6, 30e-6)
    assert post.freewheel(columns, start, stop)["shortest_half_ns"] == pytest.approx(15.0, abs=0.1)


def test_shortest_half_of_a_clean_clock():
    columns = base(periods=220.0, points_per_period=2000)
    start, stop = post.whole_periods(3e-6, 30e-6)
    assert post.freewheel(columns, start, stop)["shortest_half_ns"] == pytest.approx(0.5e9 / F0, abs=0.1)


def test_shortest_half_needs_crossings():
    columns = base(periods=220.0)
    columns["v(zs)"] = np.zeros_like(columns["time"])
    start, stop = post.whole_periods(3e-6, 30e-6)
    with pytest.raises(post.BadInput):
        post.freewheel(columns, start, stop)


def test_request_edges_before_the_window_count_from_events_from():
    columns = base(periods=220.0)
    regulated_output(columns, "sto")
    # set at 1 us and cleared at 2 us, both before a window that starts at 3 us
    time = columns["time"]
    columns["v(below_sto)"] = np.where((time > 1e-6) & (time < 1.5e-6), 1.8, 0.0)
    columns["v(above_sto)"] = np.where((time > 2e-6) & (time < 2.5e-6), 1.8, 0.0)
    start, stop = post.whole_periods(3e-6, 30e-6)
    assert post.steady(columns, start, stop, LOADS, 1e-9)["outputs_ok"] == 0
    assert post.steady(columns, start, stop, LOADS, 1e-9, events_from=0.2e-6)["outputs_ok"] == 1


def test_a_charge_before_the_window_counts_from_events_from():
    columns = base(periods=220.0)
    time = columns["time"]
    # VSTO set, charged by its switch from 1 to 2 us and cleared, all before a window that starts at 3 us
    drive(columns, "sto", [(period / F0, 40e-9, 3e-9, 0.0) for period in range(7, 14)])
    columns["v(below_sto)"] = np.where((time > 0.5e-6) & (time < 1e-6), 1.8, 0.0)
    columns["v(above_sto)"] = np.where((time > 2e-6) & (time < 2.5e-6), 1.8, 0.0)
    start, stop = post.whole_periods(3e-6, 30e-6)
    figures = post.steady(columns, start, stop, LOADS, 1e-9, events_from=0.2e-6)
    assert figures["outputs_ok"] == 1
    assert figures["turn_offs_sto"] == 0
    assert post.steady(columns, start, stop, LOADS, 1e-9)["outputs_ok"] == 0
    # the same request edges without a charge by the switch do not count
    quiet = base(periods=220.0)
    quiet["v(below_sto)"], quiet["v(above_sto)"] = columns["v(below_sto)"], columns["v(above_sto)"]
    assert post.steady(quiet, start, stop, LOADS, 1e-9, events_from=0.2e-6)["outputs_ok"] == 0


def test_release_time_span_and_absence():
    columns = base(periods=100.0)
    time = columns["time"]
    columns["v(voutp1)"] = np.clip(time / 4e-6, 0, 1) * 2.2
    columns["v(voutn1)"] = -np.clip(time / 4e-6, 0, 1) * 2.2
    columns["v(por_n)"] = np.where(time > 3e-6, 1.8, 0.0)
    found = post.release(columns)
    assert found["release_us"] == pytest.approx(3.0, abs=0.01)
    assert found["release_span_v"] == pytest.approx(3.3, abs=0.01)
    columns["v(por_n)"] = np.zeros_like(time)
    assert post.release(columns) == {"released": 0}


def test_passive_mox_counts_until_release():
    columns = base(periods=100.0)
    time = columns["time"]
    # 50 mA from GND into VAC until the release at 3 us, then 200 mA the other way in a run
    columns[post.STRAPS["ox"]] = np.where(time < 3e-6, -0.05, 0.2)
    columns["v(voutp1)"] = np.full_like(time, 1.2)
    columns["v(voutn1)"] = np.full_like(time, -1.2)
    columns["v(por_n)"] = np.where(time > 3e-6, 1.8, 0.0)
    found = post.passive_mox(columns)
    assert found["passive_mox_ma"] == pytest.approx(50.0, rel=0.02)
    assert found["passive_mox_nc"] == pytest.approx(150.0, rel=0.02)
    # never released: the whole record, where the run's current outweighs the passive one
    columns["v(por_n)"] = np.zeros_like(time)
    whole = post.passive_mox(columns)
    assert whole["passive_mox_ma"] == pytest.approx((0.05 * 3e-6 - 0.2 * (time[-1] - 3e-6)) / time[-1] * 1e3,
                                                    rel=0.02)
    assert whole["passive_mox_ma"] < 0


def test_passive_mox_needs_the_strap_current():
    columns = base(periods=20.0)
    del columns[post.STRAPS["ox"]]
    with pytest.raises(post.BadInput):
        post.passive_mox(columns)


def test_turn_off_after_a_dwell_is_named_so():
    columns = base(periods=40.0, points_per_period=2000)
    time = columns["time"]
    # MOX closes for 30 ns at the crossing before a VOUTP1 half, and a VOUTN1 half precedes a later one
    columns[post.GATES["ox"]] = np.where((time > 9.5 / F0) & (time < 9.5 / F0 + 30e-9), 2.2, -2.2)
    drive(columns, "p1", [(10 / F0, 40e-9, 6e-9, 0.06e-9), (20 / F0, 40e-9, 6e-9, 0.12e-9)])
    drive(columns, "n1", [(19.5 / F0, 40e-9, 5e-9, 0.0)])
    events = [event for event in post.switching(columns, 0.0, time[-1]) if event["output"] == "p1"]
    assert [event["after"] for event in events] == ["dwell", "n1"]


def driven_test_mode(armed_halves, periods=20.0):
    """ZS high in the positive half; en_n1 high through the listed negative halves (counted from 0),
    set at the rising crossing before each, as the sequencer does."""
    time = np.linspace(0, periods / F0, int(periods * 400) + 1)
    phase = W * time + 0.3
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    columns["v(zs)"] = np.where(np.sin(phase) > 0, 1.8, 0.0)
    period = np.floor(phase / (2 * math.pi))
    columns["v(en_n1)"] = np.where(np.isin(period, list(armed_halves)), 1.8, 0.0)
    return columns


def test_test_mode_ignored_counts_unarmed_halves():
    columns = driven_test_mode(armed_halves=[2, 3, 7, 8, 9])
    found = post.ignored_test_mode(columns, 0.5 / F0, 19.5 / F0)
    assert found == {"negative_halves": 18, "unarmed_n1_halves": 13}


def test_test_mode_taken_leaves_no_half_unarmed():
    columns = driven_test_mode(armed_halves=range(-1, 21))
    assert post.ignored_test_mode(columns, 0.5 / F0, 19.5 / F0)["unarmed_n1_halves"] == 0


def test_test_mode_reads_the_negative_half_not_the_positive_one():
    columns = driven_test_mode(armed_halves=[])
    columns["v(en_n1)"] = np.where(columns["v(zs)"] > 0.9, 1.8, 0.0)
    assert post.ignored_test_mode(columns, 0.5 / F0, 19.5 / F0)["unarmed_n1_halves"] == 18


def test_test_mode_without_crossings_fails():
    columns = driven_test_mode(armed_halves=[])
    columns["v(zs)"] = np.zeros_like(columns["time"])
    with pytest.raises(post.BadInput):
        post.ignored_test_mode(columns, 0.5 / F0, 19.5 / F0)
    del columns["v(en_n1)"]
    with pytest.raises(post.BadInput):
        post.ignored_test_mode(columns, 0.5 / F0, 19.5 / F0)
