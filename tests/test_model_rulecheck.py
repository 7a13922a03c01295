import pytest

from model.rulecheck import RULES, adjusted
from model.tank import Rules
from test_model_stage import parameters


def test_adjusted_scales_mox_adds_the_strap_and_sets_the_drive():
    base = parameters()
    changed = adjusted(base, amplitude=2.2, mox_scale=0.25, strap=0.05)
    assert changed.resistance["mox"] == pytest.approx(0.5 / 4 + 0.05)
    assert changed.resistance["mp1"] == pytest.approx(0.5 + 0.05)
    assert changed.resistance["mn2"] == pytest.approx(0.6 + 0.05)
    assert changed.amplitude == 2.2
    # the characterised parameters are left as they were
    assert base.resistance["mox"] == 0.5


def test_adjusted_keeps_the_drive_unless_given():
    assert adjusted(parameters(), mox_scale=1.0).amplitude == parameters().amplitude


def test_the_rules_compared_are_the_sequencer_and_the_landed_table():
    assert RULES["fill"] == Rules()
    assert RULES["landed"].spare == "table"
