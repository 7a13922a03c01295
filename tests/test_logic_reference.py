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
    assert "run_held_lone_request:positive" in missing
    assert "fill_one:negative" in missing
    assert "branch:negative:after_FW" in missing
    assert "two_requests_second_choice:negative" not in missing
    assert "fill_second_choice:negative" not in missing


@pytest.mark.parametrize("name,rules", [
    ("fill_positive", ("fill_one:positive", "fill_both:positive", "run_refused:positive")),
    ("fill_negative", ("fill_one:negative", "fill_both:negative")),
    ("lone_n1_during_run", ("run_held_lone_request:positive", "run_refused_after_run:positive")),
    ("two_requests_end_run", ("run_ended_by_two_requests:positive",)),
    ("reentry_refused", ("run_refused:negative", "own_unreachable:positive", "run_start:negative")),
])
def test_directed_cases_exercise_their_rules(name, rules):
    model = released()
    levels, _ = reference.DIRECTED[name]
    crossings(model, levels)
    for rule in rules:
        assert model.coverage[rule] >= 1, rule


# known answers of the spare-half rules: the summary after the last of a few crossings
ALL = reference.OUTPUTS
NONE = ((), ())


def above_only(*names):
    return ((), names)


def last(levels):
    return crossings(released(), levels)[-1]


@pytest.mark.parametrize("levels,expected", [
    # one positive output above and the other not, in both orders (the negatives keep their requests)
    ([above_only("P1", "P2"), above_only("P1"), above_only("P1"), above_only("P1")], "P2/0 N1/2"),
    ([above_only("P1", "P2"), above_only("P2"), above_only("P2"), above_only("P2")], "P1/0 N1/2"),
    # one negative output above and the other not, in both orders (the positives keep their requests)
    ([above_only("N1", "STO"), above_only("N1"), above_only("N1")], "P2/0 STO/1"),
    ([above_only("N1", "STO"), above_only("STO"), above_only("STO")], "P2/0 N1/1"),
])
def test_fill_takes_the_output_not_above(levels, expected):
    assert last(levels) == expected


@pytest.mark.parametrize("levels,expected", [
    # both positives above with the negatives asking: a free positive half, not a run
    ([above_only("P1", "P2")] * 2, "FREE/0 N1/2"),
    # both negatives above with the positives asking: a free negative half
    ([above_only("N1", "STO")] * 3, "P2/0 FREE/1"),
    # nothing asked and every output above: a run
    ([above_only(*ALL)] * 2, "FW/0 N1/2"),
])
def test_both_above_runs_only_while_nothing_requests(levels, expected):
    assert last(levels) == expected


def run_then(levels_after, count):
    """A run entered on the positive half after the first crossing, then the given levels."""
    return crossings(released(), [above_only(*ALL)] * 2 + levels_after)[: 2 + count]


def but(*names):
    return tuple(name for name in ALL if name not in names)


@pytest.mark.parametrize("lone,serving", [("N1", "N1"), ("STO", "STO"), ("P2", "P2"), ("P1", "P1")])
def test_a_lone_request_holds_the_run_to_eight_crossings(lone, serving):
    levels = [((lone,), but(lone))] + [above_only(*but(lone))] * 14
    seen = run_then(levels, len(levels))
    decided = [summary.split()[0 if serving.startswith("P") else 1].split("/")[0] for summary in seen]
    # the run is decided at crossings 2 to 9 (its halves start at 3 to 10); the request is latched at 5
    positive = [half.split()[0].split("/")[0] for half in seen]
    assert positive[1:9:2] == ["FW"] * 4
    served = next(index for index, action in enumerate(decided) if index >= 4 and action == serving)
    assert served - 4 <= 8


@pytest.mark.parametrize("first,second", [("STO", "P2"), ("P2", "STO"), ("P1", "N1"), ("N1", "P1")])
def test_a_second_request_ends_the_run_in_either_order(first, second):
    levels = [((first,), but(first)), above_only(*but(first)), ((second,), but(first, second))]
    levels += [above_only(*but(first, second))] * 3
    model = released()
    crossings(model, [above_only(*ALL)] * 2)
    crossings(model, levels)
    actions = [action for _, action in model.halves[3:]]
    # the first request, latched at crossing 5, holds the run decided from crossing 2; the second, latched
    # at crossing 7, ends it there
    assert actions[:5] == ["FW"] * 5
    assert actions[5] != "FW"
    assert model.coverage["run_ended_by_two_requests:negative"] == 1


@pytest.mark.parametrize("lone", ["P1", "N1"])
def test_no_run_is_reentered_while_a_request_waits(lone):
    levels = [((lone,), but(lone))] + [above_only(*but(lone))] * 14
    model = released()
    crossings(model, [above_only(*ALL)] * 2 + levels)
    actions = [action for _, action in model.halves[3:]]
    end = actions.index("FREE")
    served = actions.index(lone)
    assert end == 8
    assert "FW" not in actions[end:served]


def test_an_idle_run_outlasts_the_hold_and_a_lone_request_then_ends_it():
    model = released()
    crossings(model, [above_only(*ALL)] * 14)
    assert model.run_length() == 13
    crossings(model, [(("N1",), but("N1"))] + [above_only(*but("N1"))] * 2)
    assert model.halves[-1][1] != "FW"
