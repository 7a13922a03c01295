import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tester  # noqa: E402
from mismatch import BadRun  # noqa: E402

VDD = 1.8


def slot_of(tm):
    return next(slot for slot in tester.schedule() if slot.tm == tm)


def quiet_columns(slot, points=4001):
    """Every pin at rest through one slot."""
    time = np.linspace(slot.start, slot.stop, points)
    columns = {"time": list(time), "v(vacsrc)": [0.0] * points, "v(vac)": [0.0] * points, "v(atest)": [0.0] * points}
    for name, node in tester.NODES.items():
        columns[f"v({node})"] = [tester.TARGETS[name]] * points
    return columns


def driven(slot, resistance, offset=0.02, peak=0.5, low=0.2):
    """A switch slot whose pin follows a known resistance plus a fixed drop, as the current ramps down."""
    columns = quiet_columns(slot)
    time = np.array(columns["time"])
    start = slot.start + tester.HOLD + tester.EDGE
    share = np.clip((time - start) / (slot.stop - start), 0, 1)
    current = slot.direction * (peak + (low - peak) * share) * (time >= start)
    base = tester.TARGETS[slot.output] if slot.output else 0.0
    vac = base + slot.direction * offset * (time >= start) + current * resistance
    columns["v(vac)"] = list(vac)
    columns["v(vacsrc)"] = list(vac + tester.VAC_RESISTANCE * current)
    return columns


def ramped(slot, threshold):
    """A threshold slot: the output ramps away from zero and back, ATEST high where its comparator asserts."""
    columns = quiet_columns(slot)
    time = np.array(columns["time"])
    target = tester.TARGETS[slot.output]
    low, high = target * (1 - tester.SPAN), target * (1 + tester.SPAN)
    start = slot.start + tester.HOLD
    share = np.clip((time - start) / tester.RAMP, 0, 2)
    output = low + (high - low) * np.where(share <= 1, share, 2 - share)
    beyond = np.abs(output) > abs(threshold)
    asserted = beyond if slot.kind == "above" else ~beyond
    columns[f"v({tester.NODES[slot.output]})"] = list(output)
    columns["v(atest)"] = list(np.where(asserted, VDD, 0.0))
    return columns


def test_program_steps_every_test_mode_in_order():
    slots = tester.schedule()
    assert [slot.tm for slot in slots] == [1, 2, 3, 4, 5] + list(range(8, 24))
    assert all(earlier.stop <= later.start for earlier, later in zip(slots, slots[1:]))
    assert slots[0].start == tester.SETTLE


def test_tm_bits_spell_each_slot_code():
    slots = tester.schedule()
    bits, vac, outputs = tester.sources(slots, VDD)
    for slot in slots:
        middle = (slot.start + slot.stop) / 2
        code = sum(1 << bit for bit in range(5)
                   if np.interp(middle, *zip(*bits[bit])) > VDD / 2)
        assert code == slot.tm
    for track in [*bits.values(), vac, *outputs.values()]:
        times = [time for time, _ in track]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_output_ramp_crosses_its_window_in_a_threshold_slot():
    slots = tester.schedule()
    _, _, outputs = tester.sources(slots, VDD)
    slot = slot_of(13)  # ABOVE of VOUTN1
    track = outputs["n1"]
    turn = slot.start + tester.HOLD + tester.RAMP
    assert np.interp(turn, *zip(*track)) == pytest.approx(-2.2 * 1.025)
    assert np.interp(slot.start + tester.HOLD, *zip(*track)) == pytest.approx(-2.2 * 0.975)


@pytest.mark.parametrize("tm", [1, 2, 3, 4, 5])
def test_on_resistance_of_a_known_switch(tm):
    slot = slot_of(tm)
    assert tester.on_resistance(driven(slot, 0.3), slot) == pytest.approx(0.3, rel=0.01)
    assert tester.on_resistance(driven(slot, 0.6), slot) == pytest.approx(0.6, rel=0.01)


def test_current_the_wrong_way_fails():
    slot = slot_of(3)
    wrong = tester.Slot(slot.tm, slot.start, slot.stop, slot.kind, slot.output, slot.switch, +1)
    with pytest.raises(BadRun):
        tester.on_resistance(driven(wrong, 0.3), slot)


def test_current_that_never_reaches_the_first_reading_fails():
    slot = slot_of(1)
    with pytest.raises(BadRun):
        tester.on_resistance(driven(slot, 0.3, peak=0.4), slot)


def test_switch_that_turned_off_fails():
    slot = slot_of(2)
    with pytest.raises(BadRun, match="body diode"):
        tester.on_resistance(driven(slot, 0.3, offset=0.7), slot)


@pytest.mark.parametrize("tm, threshold", [(8, 2.2 * 0.993), (9, 2.2 * 1.007), (12, -2.2 * 0.993), (15, -1.8 * 1.007)])
def test_threshold_of_a_known_comparator(tm, threshold):
    slot = slot_of(tm)
    assert tester.threshold(ramped(slot, threshold), slot, VDD) == pytest.approx(threshold, abs=0.2e-3)


def test_comparator_asserted_the_wrong_way_fails():
    slot = slot_of(9)
    below = tester.Slot(slot.tm, slot.start, slot.stop, "below", slot.output)
    with pytest.raises(BadRun):
        tester.threshold(ramped(below, 2.2 * 1.007), slot, VDD)


def test_flat_atest_fails():
    slot = slot_of(10)
    with pytest.raises(BadRun):
        tester.threshold(quiet_columns(slot), slot, VDD)


@pytest.mark.parametrize("errors", [[("a", 3.0), ("b", -7.0)], [("b", -7.0), ("a", 3.0)]])
def test_worst_error_by_magnitude_in_either_order(errors):
    assert tester.worst(errors) == ("b", -7.0)


def test_no_errors_fail():
    with pytest.raises(BadRun):
        tester.worst([])


def test_threshold_error_against_the_divider_bench():
    slots = [slot_of(8), slot_of(9)]
    parts = [ramped(slots[0], 2.2 * 0.993), ramped(slots[1], 2.2 * 1.007)]
    columns = {key: parts[0][key] + parts[1][key] for key in parts[0]}
    for index, tap in enumerate(tester.TAPS):
        columns[f"v(xdut.{tap})"] = [0.0] * len(columns["time"])
    tap_slot = tester.Slot(16, slots[1].stop, slots[1].stop + tester.TAP, "tap", "p1")
    extra = quiet_columns(tap_slot)
    for key in columns:
        columns[key] += extra.get(key, [0.0] * len(extra["time"]))
    reference = {"p1": (2.2 * 0.993 - 0.004, 2.2 * 1.007 + 0.001)}
    figures, name = tester.measure(columns, reference, slots + [tap_slot], VDD)
    figures = dict(figures)
    assert figures["threshold_error_mv"] == pytest.approx(4.0, abs=0.3)
    assert name == "below_p1"


def test_missing_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setattr(sys, "argv", ["tester.py"])
    assert tester.main() == 1
    assert "is not set" in capsys.readouterr().err


@pytest.mark.parametrize("sign", [1, -1])
def test_tap_error_takes_the_largest_difference_in_the_slot_second_half(sign):
    slot = tester.Slot(16, 0.0, 10e-6, "tap", "p1")
    time = np.linspace(0, 10e-6, 101)
    tap = np.full_like(time, 0.6)
    # 2 mV one way and 5 mV the other in the second half, 50 mV in the first half, which is not read
    atest = tap + np.where(time < 5e-6, 0.05, sign * 0.002)
    atest[80] = 0.6 - sign * 0.005
    columns = {"time": list(time), "v(atest)": list(atest), f"v(xdut.{tester.TAPS[0]})": list(tap)}
    assert tester.tap_error(columns, slot, 0) == pytest.approx(0.005, abs=1e-9)


def test_tap_error_without_samples_fails():
    slot = tester.Slot(16, 20e-6, 30e-6, "tap", "p1")
    columns = {"time": [0.0, 1e-6], "v(atest)": [0.6, 0.6], f"v(xdut.{tester.TAPS[0]})": [0.6, 0.6]}
    with pytest.raises(BadRun):
        tester.tap_error(columns, slot, 0)
