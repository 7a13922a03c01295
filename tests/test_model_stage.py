import json
from dataclasses import replace

import numpy as np
import pytest

from model.fits import BadFit, DelayLaw
from model.stage import (Comparator, Conduction, Decision, Parameters, StageResult, control_power, gate_drives,
                         simulate, window_efficiency)

ON = DelayLaw(1.5e-9, 100e-12, 0.02)
OFF = DelayLaw(3e-9, 50e-12, -0.04)


def parameters(**changes):
    comparator = Comparator(ON, (OFF,) * 4)
    values = dict(resistance=dict(mp1=0.5, mp2=0.4, mn1=0.45, mn2=0.6, mox=0.5),
                  comparators={name: comparator for name in ("mp1", "mp2", "mn1", "mn2")},
                  gate_charge=dict(mp1=75e-12, mp2=120e-12, mn1=35e-12, mn2=30e-12, mox=50e-12),
                  noise=dict(p=3e-4, n=4e-4),
                  thresholds=dict(p1=(2.18, 2.22), p2=(1.09, 1.11), n1=(-2.18, -2.22), sto=(-1.78, -1.82)),
                  standing_w=1e-3, switching=None)
    values.update(changes)
    return Parameters(**values)


def test_decision_fires_after_a_step_by_the_law():
    decision = Decision(DelayLaw(1e-9, 20e-12, 0.05))
    dt = 1e-12
    time = 0.0
    while decision.fires == float("inf") and time < 10e-9:
        time += dt
        decision.step(0.15, time, dt)
    # 20 pVs at 100 mV past the threshold takes 0.2 ns, then the fixed 1 ns
    assert decision.fires == pytest.approx(1.2e-9, abs=2e-12)


def test_decision_on_an_early_threshold_fires_before_zero():
    decision = Decision(DelayLaw(0.0, 1e-12, -0.05))
    dt = 1e-12
    time = 0.0
    slope = 10e6
    # the input ramps from 100 mV before its zero; the zero falls at 10 ns
    while decision.fires == float("inf") and time < 20e-9:
        time += dt
        decision.step(slope * time - 0.1, time, dt)
    assert decision.fires < 10e-9
    assert decision.fires == pytest.approx(DelayLaw(0.0, 1e-12, -0.05).ramp_delay(slope) + 10e-9, abs=5e-12)


def test_decision_restarts_when_the_input_falls_back():
    decision = Decision(DelayLaw(0.0, 50e-12, 0.0))
    decision.step(0.1, 1e-9, 0.4e-9)
    decision.step(-0.1, 2e-9, 0.4e-9)
    decision.step(0.1, 3e-9, 0.4e-9)
    assert decision.fires == float("inf")


def test_gate_drives_follow_the_rails():
    drive = gate_drives((2.2, 1.1, -2.2, -1.8))
    assert drive == {"mp1": pytest.approx(4.4), "mp2": pytest.approx(3.3), "mn1": pytest.approx(4.4),
                     "mn2": pytest.approx(4.0), "mox": pytest.approx(2.2)}


def test_parameters_from_sweeps_of_known_switches():
    drive = np.linspace(-2.3, 4.6, 691)
    time = np.linspace(0, 690e-9, 691)
    sweeps = {}
    for name, ohms in dict(mp1=0.5, mp2=0.25, mn1=1.0, mn2=2.0, mox=0.8).items():
        # conductance linear in the drive above 1 V, so that each switch has its resistance at 4.4 V
        resistance = np.where(drive > 1.0, ohms * 3.4 / np.clip(drive - 1.0, 1e-9, None), np.inf)
        gate = np.full_like(drive, 10e-12 * 1e7)
        sweeps[name] = dict(drive=drive, resistance=resistance, time=time, gate_current=gate)
    comparator = Comparator(ON, (OFF,) * 4)
    built = Parameters.from_characterisation(sweeps, {n: comparator for n in ("mp1", "mp2", "mn1", "mn2")},
                                             dict(p=1e-4, n=1e-4), parameters().thresholds, 1e-3)
    assert built.resistance["mp1"] == pytest.approx(0.5, rel=0.01)
    assert built.resistance["mn1"] == pytest.approx(1.0, rel=0.01)
    # MP2 has 3.3 V of drive, MN2 4.0 V and MOX 2.2 V
    assert built.resistance["mp2"] == pytest.approx(0.25 * 3.4 / 2.3, rel=0.01)
    assert built.resistance["mn2"] == pytest.approx(2.0 * 3.4 / 3.0, rel=0.01)
    assert built.resistance["mox"] == pytest.approx(0.8 * 3.4 / 1.2, rel=0.01)
    # every gate swings 4.4 V at 10 pF
    assert built.gate_charge["mp1"] == pytest.approx(44e-12, rel=0.01)


def test_control_power_counts_gate_charge_across_the_rails():
    p = parameters(standing_w=2e-3)
    turn_ons = dict(mp1=10, mp2=0, mn1=0, mn2=0, mox=3)
    power = control_power(p, turn_ons, 1e-6, (2.2, 1.1, -2.2, -1.8))
    assert power == pytest.approx(2e-3 + (10 * 75e-12 + 3 * 50e-12) * 4.4 / 1e-6)


def test_control_power_takes_a_measured_cycle_energy_over_gate_charge():
    p = parameters(standing_w=0.0, switching=dict(mp1=0.5e-9, mp2=0.7e-9, mn1=0.27e-9, mn2=0.22e-9))
    turn_ons = dict(mp1=2, mp2=0, mn1=1, mn2=0, mox=1)
    power = control_power(p, turn_ons, 1e-6, (2.2, 1.1, -2.2, -1.8))
    assert power == pytest.approx((2 * 0.5e-9 + 0.27e-9 + 50e-12 * 4.4) / 1e-6)


def test_worst_reverse_charge_in_both_orders():
    small = Conduction("mp1", 0, 1e-6, forward=10e-9, reverse=0.1e-9)
    large = Conduction("mn1", 0, 1.1e-6, forward=10e-9, reverse=0.5e-9)
    for events in ([small, large], [large, small]):
        result = StageResult(np.zeros(1), np.zeros((1, 4)), np.zeros(1), (0.0, 2e-6), {}, events, {}, 0, 0.0)
        assert result.revq_pct() == pytest.approx(5.0)


def test_json_round_trip_and_garbled_text():
    p = parameters()
    again = Parameters.from_json(p.to_json())
    assert again.comparators["mn1"].turn_off[2] == OFF
    assert again.thresholds == p.thresholds
    with pytest.raises((ValueError, KeyError)):
        Parameters.from_json("{}")
    with pytest.raises(ValueError):
        Parameters.from_json("resistance = 1")


@pytest.fixture(scope="module")
def runs():
    base = simulate(parameters(), 1.0, duration=8e-6, settle=3e-6)
    late = simulate(parameters(comparators={name: Comparator(ON, (replace(OFF, fixed=12e-9),) * 4)
                                            for name in ("mp1", "mp2", "mn1", "mn2")}), 1.0,
                    duration=8e-6, settle=3e-6)
    lossy = simulate(parameters(resistance=dict(mp1=1.0, mp2=0.8, mn1=0.9, mn2=1.2, mox=1.0)), 1.0,
                     duration=8e-6, settle=3e-6)
    return base, late, lossy


def test_late_turn_off_costs_reverse_charge(runs):
    base, late, _ = runs
    assert late.revq_pct() > 2 * base.revq_pct()
    assert late.energy["reverse"] > 2 * base.energy["reverse"]


def test_doubled_resistance_doubles_the_conduction_loss(runs):
    base, _, lossy = runs
    assert lossy.energy["conduction"] / base.energy["conduction"] == pytest.approx(2, rel=0.35)


def test_outputs_regulate_between_their_thresholds(runs):
    base, _, _ = runs
    means = base.mean_outputs()
    for mean, (below, above) in zip(means, parameters().thresholds.values()):
        assert abs(mean - (below + above) / 2) < 0.03 * abs(below)


def test_window_efficiency_from_a_known_ledger():
    time = np.linspace(0, 10e-6, 101)
    ledger = {"input": 0.2 * time, "load": 0.12 * time, "tank": np.zeros_like(time),
              "outputs": np.where(time < 5e-6, 0.0, 1e-9)}
    events = {name: [] for name in ("mp1", "mp2", "mn1", "mn2", "mox", "armed")}
    events["mp1"] = [2e-6, 3e-6, 9e-6]
    result = StageResult(time, np.zeros((101, 4)), np.zeros(101), (0.0, 10e-6), {}, [], {}, 0, 0.0,
                         ledger=ledger, events=events)
    p = parameters(standing_w=0.0)
    efficiency, control = window_efficiency(p, result, 1e-6, 4e-6)
    # two MP1 turn-ons of 75 pC across 4.4 V in 3 us
    assert control == pytest.approx(2 * 75e-12 * 4.4 / 3e-6)
    assert efficiency == pytest.approx(100 * 0.12 / (0.2 + control))
    # the output capacitors' 1 nJ gained inside the window counts as output
    efficiency, _ = window_efficiency(p, result, 4e-6, 8e-6)
    assert efficiency == pytest.approx(100 * (0.12 * 4e-6 + 1e-9) / (0.2 * 4e-6))
    with pytest.raises(ValueError):
        window_efficiency(p, result, 8e-6, 12e-6)
