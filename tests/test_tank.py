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
    log = freewheel_then_request(Rules(spare="table"), 0b0010)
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


LANDED = Rules(spare="table")


def test_landed_table_restarts_the_tank_for_voutn1_on_a_positive_half():
    assert restart_after_voutn1_request(LANDED) == [(POSITIVE, FREE), (NEGATIVE, HIGH)]


def test_landed_table_without_the_restart_hold_falls_back_into_a_freewheel():
    assert (restart_after_voutn1_request(Rules(spare="table", restart_opposite=False))
            == [(NEGATIVE, FREE), (POSITIVE, FREEWHEEL)])


# known answers of the spare-half rules (Rules(), as rtl/sequencer.sv); request and above in the bit order
# VOUTP1, VOUTP2, VOUTN1, VSTO
P1, P2, N1, STO = 0b0001, 0b0010, 0b0100, 0b1000


def deciding(run=0, alternate=0, rules=Rules()):
    sequencer = Sequencer(rules)
    sequencer.run = run
    sequencer.alternate = alternate
    return sequencer


@pytest.mark.parametrize("polarity,above,word,expected", [
    # one output above its high tap and the other not, in both orders, at each polarity
    (POSITIVE, P1, N1, LOW),
    (POSITIVE, P2, N1, HIGH),
    (NEGATIVE, N1, P1, LOW),
    (NEGATIVE, STO, P1, HIGH),
    # with nothing requested at all a spare half still fills before it freewheels
    (POSITIVE, P1 | N1 | STO, 0, LOW),
    (NEGATIVE, P1 | P2 | STO, 0, HIGH),
])
def test_fill_charges_the_output_not_above_its_high_tap(polarity, above, word, expected):
    assert deciding().decide(polarity, FREE, FREE, word, above) == expected


@pytest.mark.parametrize("alternate,expected", [(0, LOW), (1, HIGH)])
def test_positive_fill_of_both_alternates(alternate, expected):
    assert deciding(alternate=alternate).decide(POSITIVE, HIGH, HIGH, N1, 0) == expected


@pytest.mark.parametrize("previous,expected", [(HIGH, HIGH), (FREE, HIGH), (LOW, LOW)])
def test_negative_fill_of_both_pairs_with_the_preceding_half(previous, expected):
    assert deciding().decide(NEGATIVE, previous, HIGH, P1, 0) == expected


@pytest.mark.parametrize("polarity,above,expected", [
    # after a run only VOUTP2 can be charged
    (POSITIVE, P1, LOW),
    (POSITIVE, P2, FREE),
    (POSITIVE, 0, LOW),
    (NEGATIVE, N1, FREE),
    (NEGATIVE, STO, FREE),
])
def test_fill_after_a_run_keeps_the_reachability_rule(polarity, above, expected):
    # a run of 8 halves has ended; VOUTN1 or VOUTP1 asks, of the other polarity
    request = N1 if polarity == POSITIVE else P1
    assert deciding(run=8).decide(polarity, FREEWHEEL, FREEWHEEL, request, above) == expected


@pytest.mark.parametrize("polarity,word,expected", [
    (POSITIVE, 0, FREEWHEEL), (POSITIVE, N1, FREE), (POSITIVE, STO, FREE), (POSITIVE, N1 | STO, FREE),
    (NEGATIVE, 0, FREEWHEEL), (NEGATIVE, P1, FREE), (NEGATIVE, P2, FREE), (NEGATIVE, P1 | P2, FREE),
])
def test_both_above_freewheels_only_while_nothing_requests(polarity, word, expected):
    own = (P1 | P2) if polarity == POSITIVE else (N1 | STO)
    assert deciding().decide(polarity, FREE, FREE, word, own) == expected


@pytest.mark.parametrize("polarity", [POSITIVE, NEGATIVE])
@pytest.mark.parametrize("run,word,expected", [
    (1, 0, FREEWHEEL), (1, N1, FREEWHEEL), (1, P1, FREEWHEEL), (7, STO, FREEWHEEL), (7, P2, FREEWHEEL),
    # two requests end the run, whatever their polarity, in either bit order
    (1, P2 | STO, "ends"), (3, STO | P2, "ends"), (7, P1 | P2, "ends"), (2, N1 | STO, "ends"),
    # after 8 crossings a lone request ends it
    (8, N1, "ends"), (8, P2, "ends"),
    # an idle run goes on
    (8, 0, FREEWHEEL),
])
def test_run_hold(polarity, run, word, expected):
    action = deciding(run=run).decide(polarity, FREEWHEEL, FREEWHEEL, word, 0b1111)
    if expected == "ends":
        assert action != FREEWHEEL
    else:
        assert action == expected


def stepped(rules, levels):
    """Actions decided at each crossing (the first one rising, as in the logic bench) for (below, above) words
    in turn."""
    sequencer = Sequencer(rules)
    rising = False
    log = []
    for below, above in levels:
        rising = not rising
        log.append(sequencer.crossing(rising, below, above))
    return log


def lone_request_wait(rules, entry, lone, delay=1, crossings=40):
    """A run entered with every output above on a half of polarity `entry`, then `lone` below once, `delay`
    crossings after the one that decided the run's first half: the crossings from the one where its request
    is latched to the one that decides its half (None if it is not served)."""
    everything = 0b1111
    # the first crossing decides a negative half and the run starts on the positive half after it; to
    # enter on a negative half VOUTP1 keeps a request and takes the first positive half
    start = [(0, everything)] if entry == POSITIVE else [(0, everything & ~P1), (0, everything)]
    levels = start + [(0, everything)] * delay + [(lone, everything & ~lone)]
    levels += [(0, everything & ~lone)] * crossings
    log = stepped(rules, levels)
    first_run = next(index for index, (_, action) in enumerate(log) if action == FREEWHEEL)
    assert (first_run, log[first_run][0]) == (len(start), entry)
    return served_after(log, lone, len(start) + delay + 2)


def served_after(log, lone, latched):
    index = [k for k in range(4) if lone >> k & 1][0]
    wanted = (POSITIVE if index < 2 else NEGATIVE, HIGH if index % 2 == 0 else LOW)
    served = next((count for count, decided in enumerate(log) if count >= latched and decided == wanted), None)
    return None if served is None else served - latched


@pytest.mark.parametrize("entry,lone", [(POSITIVE, N1), (POSITIVE, STO), (NEGATIVE, P2), (NEGATIVE, P1),
                                        (POSITIVE, P2), (POSITIVE, P1), (NEGATIVE, N1), (NEGATIVE, STO)])
@pytest.mark.parametrize("delay", [0, 1, 4])
def test_a_lone_request_during_a_run_waits_at_most_the_hold(entry, lone, delay):
    wait = lone_request_wait(Rules(), entry, lone, delay)
    assert wait is not None and wait <= 8


@pytest.mark.parametrize("entry,lone", [(POSITIVE, P1), (NEGATIVE, N1), (NEGATIVE, STO)])
def test_the_restart_half_cannot_reach_a_lone_request_of_its_own_polarity(entry, lone):
    # latched at the run's second crossing, it is decided at the eighth crossing after, one half after the
    # restart half (free) and the spare half of the other polarity (free, not a new run)
    assert lone_request_wait(Rules(), entry, lone, delay=0) == 8


def test_a_lone_request_latched_as_mox_closes_waits_eight_crossings():
    # VOUTN1 is below at the crossing before the run is decided and above before that; VSTO's request
    # keeps the negative half busy so that the run is entered on the positive half
    everything = 0b1111
    levels = [(0, everything & ~STO), (0, everything & ~STO), (N1, everything & ~N1)]
    levels += [(0, everything & ~N1)] * 20
    log = stepped(Rules(), levels)
    assert log[3] == (POSITIVE, FREEWHEEL)
    assert [action for _, action in log[3:11]] == [FREEWHEEL] * 8
    assert served_after(log, N1, 4) == 8


def test_without_the_idle_entry_rule_a_lone_request_starves():
    # design review P1: the positive spare halves keep re-entering the run while VOUTN1 asks alone
    assert lone_request_wait(Rules(idle_entry=False), POSITIVE, N1) is None


@pytest.mark.parametrize("first,second", [(STO, P2), (P2, STO), (P1, N1), (N1, P1)])
def test_the_second_request_ends_the_run_in_either_order(first, second):
    everything = 0b1111
    levels = [(0, everything)] * 3 + [(first, everything & ~first), (0, everything & ~first),
                                      (second, everything & ~first & ~second)]
    levels += [(0, everything & ~first & ~second)] * 3
    log = stepped(Rules(), levels)
    actions = [action for _, action in log]
    # the run starts at the second crossing and holds through the lone request (latched at crossing 6)
    assert actions[1:7] == [FREEWHEEL] * 6
    # the second request is latched at crossing 8 and the half decided there ends the run
    assert actions[7] != FREEWHEEL


def test_run_counter_saturates_and_reenters_only_while_idle():
    sequencer = Sequencer()
    for rising in [False, True] * 10:
        sequencer.crossing(rising, 0, 0b1111)
    assert sequencer.run == 8
    assert sequencer.action == [FREEWHEEL, FREEWHEEL]
    # past the hold a lone request ends the idle run at once
    assert sequencer.decide(POSITIVE, FREEWHEEL, FREEWHEEL, N1, 0b1111) == FREE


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
        Rules(run_hold=9)
    with pytest.raises(ValueError):
        Rules(run_hold=0)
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


def test_the_model_twin_decides_as_the_logic_bench_reference():
    # the same comparator walk through both twins of rtl/sequencer.sv (the logic bench checks the RTL
    # against the reference crossing for crossing)
    import random
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
    import reference

    names = {(POSITIVE, HIGH): "P1", (POSITIVE, LOW): "P2", (NEGATIVE, HIGH): "N1", (NEGATIVE, LOW): "STO",
             (POSITIVE, FREE): "FREE", (NEGATIVE, FREE): "FREE",
             (POSITIVE, FREEWHEEL): "FW", (NEGATIVE, FREEWHEEL): "FW"}
    rng = random.Random(678)
    twin = reference.Sequencer()
    twin.apply(0, 1, 0, (), (), 0)
    twin.apply(1, 1, 0, (), (), 0)
    model = Sequencer()
    level = {name: 0 for name in reference.OUTPUTS}
    compared = 0
    for _ in range(6000):
        for name in reference.OUTPUTS:
            if rng.random() < 0.3:
                level[name] = max(-1, min(1, level[name] + rng.choice((-1, 1))))
        below = {name for name in reference.OUTPUTS if level[name] < 0}
        above = {name for name in reference.OUTPUTS if level[name] > 0}
        zcd = twin.zcd ^ 1
        twin.apply(1, 1, zcd, below, above, 0)
        words = [sum(1 << k for k, name in enumerate(reference.OUTPUTS) if name in group) for group in (below, above)]
        decided = model.crossing(bool(zcd), *words)
        assert names[decided] == twin.halves[-1][1]
        compared += 1
    assert twin.coverage["run_held_lone_request:positive"] > 0
    assert twin.coverage["fill_both:negative"] > 0
