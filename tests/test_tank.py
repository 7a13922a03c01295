import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.tank import (COSINE, DWELL, FREE, FREEWHEEL, HIGH, LOW, NEGATIVE, ONE, POSITIVE, V_AC,
                        Circuit, HalfRecord, Result, Rules, Sequencer, Tank, longest_miss, simulate)


def ring_down(periods):
    tank = Tank(coupling=1e-6)
    circuit = Circuit(tank)
    state = np.zeros(11)
    state[V_AC] = 1.0
    state[ONE] = 1.0
    state[COSINE] = 0.0
    step = circuit.transition(0)
    trace = [state[V_AC]]
    for _ in range(periods * tank.steps_per_period):
        state = step @ state
        trace.append(state[V_AC])
    return tank, circuit.dt, np.array(trace)


def test_free_tank_rings_at_its_resonance():
    tank, dt, vac = ring_down(20)
    index = np.flatnonzero((vac[:-1] > 0) & (vac[1:] <= 0))
    crossings = index + vac[index] / (vac[index] - vac[index + 1])
    frequency = 1.0 / (np.mean(np.diff(crossings)) * dt)
    assert frequency == pytest.approx(6.78e6, rel=2e-3)
    assert tank.rx_capacitance == pytest.approx(3.32e-9, rel=5e-3)


def test_coil_loss_sets_the_decay():
    # ten periods of a Q of 30 leave exp(-10 pi / 30) of the amplitude
    tank, dt, vac = ring_down(10)
    assert vac[-1] / vac[0] == pytest.approx(math.exp(-10 * math.pi / 30), rel=0.01)
    assert tank.rx_resistance == pytest.approx(0.2357, rel=2e-3)


def test_energy_balance_closes():
    result = simulate(Tank(amplitude=2.1), duration=6e-6, settle=2e-6)
    energy = result.energy
    losses = energy["coil"] + energy["switches"] + energy["passive"] + energy["freewheel"]
    losses += energy["tank_storage"]
    assert energy["input"] > 0
    assert energy["output"] + losses == pytest.approx(energy["input"], rel=2e-3)


def test_all_requests_give_the_four_phase_cycle():
    sequencer = Sequencer()
    actions = []
    rising = False
    for _ in range(12):
        rising = not rising
        polarity, action = sequencer.crossing(rising, 0b1111, 0)
        actions.append((polarity, action))
    # after the reset half the cycle repeats VOUTP2, VSTO, VOUTP1, VOUTN1
    pattern = [(POSITIVE, LOW), (NEGATIVE, LOW), (POSITIVE, HIGH), (NEGATIVE, HIGH)]
    start = actions.index(pattern[0])
    assert actions[start:start + 8] == pattern * 2


def freewheel_then_request(rules, below_after):
    """Eight crossings with every output above its tap, then eight with `below_after` requesting."""
    sequencer = Sequencer(rules)
    rising = False
    log = []
    for count in range(16):
        rising = not rising
        above = 0b1111 if count < 8 else 0
        below = below_after if count >= 8 else 0
        log.append(sequencer.crossing(rising, below, above))
    return log


def test_freewheel_run_lasts_a_period_and_restarts_on_voutp2():
    log = freewheel_then_request(Rules(), 0b0010)
    run = [action for _, action in log]
    assert FREEWHEEL in run
    first = run.index(FREEWHEEL)
    last = len(run) - 1 - run[::-1].index(FREEWHEEL)
    assert last - first + 1 >= 2
    assert all(action == FREEWHEEL for action in run[first:last + 1])
    after = log[last + 1]
    assert after[1] in (LOW, FREE)
    assert after[1] != HIGH


def restart_after_voutn1_request(rules):
    log = freewheel_then_request(rules, 0b0100)
    last = max(index for index, (_, action) in enumerate(log[:10]) if action == FREEWHEEL)
    while log[last + 1][1] == FREEWHEEL:
        last += 1
    return log[last + 1:last + 3]


def test_voutn1_alone_restarts_the_tank_on_a_positive_half():
    assert restart_after_voutn1_request(Rules()) == [(POSITIVE, FREE), (NEGATIVE, HIGH)]


def test_restart_on_the_requesting_polarity_falls_back_into_a_freewheel():
    assert restart_after_voutn1_request(Rules(restart_opposite=False)) == [(NEGATIVE, FREE), (POSITIVE, FREEWHEEL)]


def make_result(charges, requests):
    tank = Tank()
    halves = []
    for index, (charge, request) in enumerate(zip(charges, requests)):
        half = HalfRecord(index * 1e-8, POSITIVE, LOW, FREE, request=request)
        half.charge = [charge, 0.0, 0.0, 0.0]
        halves.append(half)
    return Result(tank, np.zeros(1), np.zeros((1, 4)), np.zeros(1), halves, {}, (0.0, 1.0), 0.0)


@pytest.mark.parametrize("charges,expected", [
    ([1e-9, 0, 0, 0, 1e-9, 0, 1e-9], 3),
    ([1e-9, 0, 1e-9, 0, 0, 0, 1e-9], 3),
])
def test_longest_miss_finds_the_longer_run_in_either_order(charges, expected):
    result = make_result(charges, [1] * len(charges))
    assert longest_miss(result)[0] == expected


def test_a_miss_needs_a_request():
    result = make_result([0, 0, 0, 0], [0, 0, 1, 0])
    assert longest_miss(result)[0] == 1


@pytest.mark.parametrize("settings", [
    dict(coupling=1.5),
    dict(loads=(100.0, 50.0, -100.0, 1000.0)),
    dict(targets=(2.2, 1.1, 2.2, -1.8)),
    dict(amplitude=float("nan")),
    dict(loads=(100.0, 50.0, "100", 1000.0)),
    dict(steps_per_period=10),
])
def test_garbled_tank_is_refused(settings):
    with pytest.raises((ValueError, TypeError)):
        Tank(**settings)


def test_garbled_rules_are_refused():
    with pytest.raises(ValueError):
        Rules(spare="sometimes")
    with pytest.raises(ValueError):
        Rules(after_freewheel=("p3",))
    with pytest.raises(ValueError):
        simulate(Tank(), duration=1e-7, settle=1e-7)


def dwell_log(requests):
    """Actions of the dwell rule over crossings fed (below, above) pairs in turn."""
    sequencer = Sequencer(Rules(spare="dwell"))
    rising = False
    log = []
    for below, above in requests:
        rising = not rising
        log.append(sequencer.crossing(rising, below, above))
    return log


def test_dwell_in_every_half_while_nothing_is_requested():
    log = dwell_log([(0, 0b1111)] * 12)
    # the reset requests clear one crossing after the comparators say so
    assert [action for _, action in log[4:]] == [DWELL] * 8


def test_spare_half_dwells_after_a_2v2_half_and_resonates_after_a_low_one():
    # VOUTP1 alone requests: each negative half follows a 2.2 V half and dwells
    log = dwell_log([(0b0001, 0b1110)] * 12)
    assert [action for polarity, action in log[6:] if polarity == NEGATIVE] == [DWELL] * 3
    # VOUTP2 alone: each negative half follows a 1.1 V half and resonates freely
    log = dwell_log([(0b0010, 0b1101)] * 12)
    assert [action for polarity, action in log[6:] if polarity == NEGATIVE] == [FREE] * 3


def test_dwell_half_counts_as_free_for_the_negative_alternation():
    sequencer = Sequencer(Rules(spare="dwell"))
    assert sequencer.decide(NEGATIVE, DWELL, FREE, 0b1100) == HIGH
    assert sequencer.decide(NEGATIVE, LOW, FREE, 0b1100) == LOW
    assert sequencer.decide(NEGATIVE, HIGH, FREE, 0b1100) == HIGH


def test_dwell_closes_mox_for_its_length_only():
    tank = Tank(amplitude=2.3, steps_per_period=256)
    # every output above its window: every half dwells, and MOX never holds a half through
    result = simulate(tank, Rules(spare="dwell"), duration=3e-6, settle=1e-6,
                      requests=lambda time, vout: (0, 0b1111))
    inside = [half for half in result.halves if half.start > 1.5e-6]
    assert all(half.action == DWELL for half in inside)
    lengths = np.diff([half.start for half in inside])
    # a 30 ns dwell holds the tank without a crossing, so no half is shorter than the dwell
    assert lengths.min() > tank.dwell
    assert result.energy["freewheel"] > 0
