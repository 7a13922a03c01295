import math

import numpy as np
import pytest

from model.fits import (BadFit, DelayLaw, first_crossing, gate_charge, noise_rms, on_resistance, ramp_law,
                        ramp_miss, referred_noise, resistance_at, slowest)

SLOPES = np.array([5e6, 10e6, 20e6, 40e6])


def test_ramp_law_recovers_a_known_law():
    known = DelayLaw(fixed=1.5e-9, charge=80e-12, threshold=-0.03)
    delays = [known.ramp_delay(slope) for slope in SLOPES]
    law = ramp_law(SLOPES, delays)
    assert law.fixed == pytest.approx(1.5e-9, rel=0.02)
    assert law.charge == pytest.approx(80e-12, rel=0.02)
    assert law.threshold == pytest.approx(-0.03, rel=0.02)
    assert ramp_miss(law, SLOPES, delays) < 1e-12


def test_ramp_law_keeps_the_sign_of_the_threshold():
    early = DelayLaw(2e-9, 50e-12, -0.02)
    late = DelayLaw(2e-9, 50e-12, +0.02)
    assert ramp_law(SLOPES, [early.ramp_delay(a) for a in SLOPES]).threshold < 0
    assert ramp_law(SLOPES, [late.ramp_delay(a) for a in SLOPES]).threshold > 0


def test_ramp_law_tells_a_doubled_charge_apart():
    one = ramp_law(SLOPES, [DelayLaw(1e-9, 50e-12, 0.01).ramp_delay(a) for a in SLOPES])
    two = ramp_law(SLOPES, [DelayLaw(1e-9, 100e-12, 0.01).ramp_delay(a) for a in SLOPES])
    assert two.charge / one.charge == pytest.approx(2, rel=0.02)


def test_ramp_delay_of_a_step_law():
    law = DelayLaw(fixed=1e-9, charge=20e-12, threshold=0.05)
    # the ramp passes 50 mV after 5 ns and integrates 20 pVs in a further 2 ns
    assert law.ramp_delay(10e6) == pytest.approx(5e-9 + 2e-9 + 1e-9)
    # a step of 150 mV is 100 mV past the threshold
    assert law.delay(0.15) == pytest.approx(1e-9 + 0.2e-9)
    assert law.delay(0.05) == math.inf


@pytest.mark.parametrize("slopes, delays", [
    (SLOPES[:2], [1e-9, 2e-9]),
    (SLOPES, [1e-9, 2e-9, float("nan"), 3e-9]),
    ([1e7, 1e7, 1e7], [1e-9, 1e-9, 1e-9]),
    ([-1e7, 2e7, 4e7], [1e-9, 2e-9, 3e-9]),
    (SLOPES, [1e-9, 2e-9, 3e-9]),
])
def test_ramp_law_refuses_bad_points(slopes, delays):
    with pytest.raises(BadFit):
        ramp_law(slopes, delays)


def test_ramp_law_refuses_points_that_no_law_fits():
    with pytest.raises(BadFit):
        ramp_law(SLOPES, [0.0, 20e-9, 0.0, 20e-9])


def test_first_crossing_finds_the_edge_asked_for():
    time = np.linspace(0, 10e-9, 101)
    gate = np.where(time < 4e-9, 2.2, -2.2) + np.where(time < 7e-9, 0.0, 4.4)
    falling = first_crossing(time, gate, 0.0, False, 0, 10e-9)
    rising = first_crossing(time, gate, 0.0, True, 0, 10e-9)
    assert falling == pytest.approx(3.95e-9, abs=1e-12)
    assert rising == pytest.approx(6.95e-9, abs=1e-12)
    assert first_crossing(time, gate, 0.0, True, 0, 5e-9) is None


def test_first_crossing_refuses_garbled_waveforms():
    with pytest.raises(BadFit):
        first_crossing([0, 1e-9, 0.5e-9], [0, 1, 2], 0.5, True, 0, 1)
    with pytest.raises(BadFit):
        first_crossing([0, 1e-9], [0, float("nan")], 0.5, True, 0, 1)
    with pytest.raises(BadFit):
        first_crossing([0, 1e-9, 2e-9], [0, 1], 0.5, True, 0, 1)


def test_linear_switch_gives_its_resistance():
    drive = np.linspace(0, 4.4, 45)
    conductance = np.clip(drive - 1.0, 0, None) / 0.5
    current = 0.05 * conductance
    resistance = on_resistance(drive, np.full_like(drive, 0.05), current)
    assert resistance_at(drive, resistance, 3.0) == pytest.approx(0.25, rel=1e-3)
    assert resistance_at(drive, resistance, 2.0) == pytest.approx(0.5, rel=1e-3)
    assert np.isinf(resistance[0])


def test_resistance_outside_the_sweep_or_off_fails():
    drive = np.linspace(0, 4.4, 45)
    resistance = on_resistance(drive, np.full_like(drive, 0.05), np.clip(drive - 1.0, 0, None))
    with pytest.raises(BadFit):
        resistance_at(drive, resistance, 5.0)
    with pytest.raises(BadFit):
        resistance_at(drive, resistance, 0.5)


def test_reversed_current_reads_as_no_conduction():
    drive = np.linspace(0, 4.4, 45)
    resistance = on_resistance(drive, np.full_like(drive, 0.05), -0.1 * drive)
    assert np.all(np.isinf(resistance))


def test_gate_charge_of_a_capacitor():
    time = np.linspace(0, 100e-9, 1001)
    drive = -2.2 + 0.066e9 * time
    current = np.full_like(time, 20e-12 * 0.066e9)
    assert gate_charge(drive, time, current, -2.2, 2.2) == pytest.approx(20e-12 * 4.4, rel=0.01)
    with pytest.raises(BadFit):
        gate_charge(drive, time, current, 5.0, 6.0)


def test_noise_of_a_white_density():
    frequency = np.linspace(0, 1e6, 101)
    assert noise_rms(frequency, np.full_like(frequency, 1e-9)) == pytest.approx(1e-6)
    with pytest.raises(BadFit):
        noise_rms(frequency, np.full_like(frequency, -1e-9))


def test_referred_noise_divides_by_the_gain():
    frequency = np.linspace(1e3, 1e6, 100)
    output = np.full_like(frequency, 4e-9)
    assert referred_noise(frequency, output, output / 2) == pytest.approx(noise_rms(frequency, output) / 2)
    with pytest.raises(BadFit):
        referred_noise(frequency, output, np.zeros_like(frequency))


def test_slowest_in_both_orders():
    fast = DelayLaw(1e-9, 10e-12, 0.0)
    slow = DelayLaw(2e-9, 10e-12, 0.0)
    assert slowest({"a": fast, "b": slow}, 0.1)[0] == "b"
    assert slowest({"b": slow, "a": fast}, 0.1)[0] == "b"
    assert slowest({"a": slow, "b": fast}, 0.1)[0] == "a"
    with pytest.raises(BadFit):
        slowest({}, 0.1)
