import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))
import reference  # noqa: E402


def released():
    model = reference.Sequencer()
    model.apply(0, 1, 0, (), (), 0)
    model.apply(1, 1, 0, (), (), 0)
    return model


def crossings(model, levels):
    seen = []
    for below, above in levels:
        model.apply(1, 1, model.zcd ^ 1, below, above, 0)
        seen.append(reference.summary(model.outputs()))
    return seen


@pytest.mark.parametrize("name", sorted(reference.DIRECTED))
def test_directed_cases(name):
    levels, expected = reference.DIRECTED[name]
    assert crossings(released(), levels) == expected


@pytest.mark.parametrize("case", reference.DIRECTED_TEST_MODE)
def test_test_mode_cases(case):
    (tm, rst_n, por_n, below, above), differs = case
    model = reference.Sequencer()
    model.apply(0, 1, 0, (), (), 0)
    model.apply(rst_n, por_n, 0, below, above, tm)
    assert model.outputs() == dict(reference.RESET_PINS, **differs)


def test_request_sets_two_crossings_after_below():
    model = released()
    inside = ((), ())
    crossings(model, [((), reference.OUTPUTS)] + [inside] * 4)
    assert model.requests == set()
    model.apply(1, 1, model.zcd ^ 1, ("N1",), (), 0)
    crossings(model, [inside])
    assert model.requests == set()
    crossings(model, [inside])
    assert model.requests == {"N1"}


def test_request_clears_one_crossing_after_above():
    model = released()
    crossings(model, [((), ("P2",))])
    assert "P2" in model.requests
    crossings(model, [((), ())])
    assert "P2" not in model.requests


def test_reset_in_a_run_is_immediate():
    model = released()
    crossings(model, [((), ())] * 5)
    assert model.outputs() != reference.RESET_PINS
    model.apply(0, 1, model.zcd, (), (), 0)
    assert model.outputs() == reference.RESET_PINS


def test_crossings_in_reset_are_ignored():
    model = reference.Sequencer()
    for zcd in (1, 0, 1, 0):
        model.apply(1, 0, zcd, (), (), 0)
    assert model.outputs() == reference.RESET_PINS


def test_bit_order_of_the_cosim_wrapper():
    assert reference.pack_inputs(1, 0, 0, (), (), 0) == 0x0001
    assert reference.pack_inputs(0, 1, 1, (), (), 0) == 0x8002
    assert reference.pack_inputs(0, 0, 0, ("STO",), ("P1",), 0) == 0x0020 | 0x0040
    assert reference.pack_inputs(0, 0, 0, (), (), 21) == 21 << 10
    pins = dict(reference.RESET_PINS, en_n2=1, oxn=1, atest_level=1)
    assert reference.pack_outputs(pins) == 0x800000 | 0x2000 | 0x0400 | 0x0040 | 0x0008


def test_hand_and_model_disagreement_is_recorded():
    vectors = reference.Vectors()
    vectors.step("wrong", 0, 1, 0, expected=dict(reference.RESET_PINS, en_p1=1))
    assert len(vectors.disagreements) == 1
    assert vectors.lines[0].split()[1] == "%06x" % 0x000441


def test_an_empty_run_leaves_every_rule_uncovered():
    missing = reference.uncovered(reference.Sequencer().coverage)
    assert "run_held_for_restart:positive" in missing
    assert "branch:negative:after_FW" in missing
    assert "two_requests_second_choice:negative" not in missing


def test_directed_cases_exercise_the_restart_hold():
    model = released()
    levels, _ = reference.DIRECTED["freewheel_then_n1_alone"]
    crossings(model, levels)
    assert model.coverage["run_held_for_restart:negative"] == 1
