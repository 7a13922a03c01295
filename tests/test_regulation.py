import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.regulation import TARGETS, regulation


def test_centred_window_rides_at_its_high_tap():
    # under fill an output is topped up to its ABOVE threshold, 0.7 % over the target here
    mean, error = regulation(2.1846, 2.2154, TARGETS["p1"])
    assert mean == pytest.approx(2.2154, abs=1e-12)
    assert error == pytest.approx(0.7, rel=1e-9)


def test_high_positive_output():
    # a window from 2.19 to 2.23 V rides at 2.23 V, 30 mV over 2.2 V
    mean, error = regulation(2.19, 2.23, 2.2)
    assert mean == pytest.approx(2.23, abs=1e-12)
    assert error == pytest.approx(100 * 0.03 / 2.2, rel=1e-9)


def test_low_positive_output():
    mean, error = regulation(1.08, 1.09, 1.1)
    assert mean == pytest.approx(1.09, abs=1e-12)
    assert error == pytest.approx(-100 * 0.01 / 1.1, rel=1e-9)


def test_negative_output_with_high_magnitude_reads_positive():
    mean, error = regulation(-2.19, -2.23, TARGETS["n1"])
    assert mean == pytest.approx(-2.23, abs=1e-12)
    assert error == pytest.approx(100 * 0.03 / 2.2, rel=1e-9)


def test_negative_output_with_low_magnitude_reads_negative():
    mean, error = regulation(-1.77, -1.79, TARGETS["sto"])
    assert mean == pytest.approx(-1.79, abs=1e-12)
    assert error == pytest.approx(-100 * 0.01 / 1.8, rel=1e-9)


def test_the_high_tap_alone_moves_the_mean():
    _, base = regulation(2.1846, 2.2154, 2.2)
    _, moved_above = regulation(2.1846, 2.2254, 2.2)
    _, moved_below = regulation(2.1746, 2.2154, 2.2)
    assert moved_above - base == pytest.approx(100 * 0.01 / 2.2, rel=1e-9)
    assert moved_below == pytest.approx(base, abs=1e-12)


def test_inverted_window_regulates_at_the_above_threshold():
    mean, error = regulation(2.23, 2.19, 2.2)
    assert mean == pytest.approx(2.19, abs=1e-12)
    assert error == pytest.approx(-100 * 0.01 / 2.2, rel=1e-9)
    mean, error = regulation(-2.23, -2.19, -2.2)
    assert mean == pytest.approx(-2.19, abs=1e-12)
    assert error == pytest.approx(-100 * 0.01 / 2.2, rel=1e-9)


def test_swapped_thresholds_give_another_answer():
    assert regulation(2.19, 2.25, 2.2)[0] == pytest.approx(2.25, abs=1e-12)
    assert regulation(2.25, 2.19, 2.2)[0] == pytest.approx(2.19, abs=1e-12)


@pytest.mark.parametrize("below, above, target", [
    (2.19, 2.23, -2.2),
    (-2.19, -2.23, 2.2),
    (-2.19, 2.23, 2.2),
    (0.0, 2.23, 2.2),
])
def test_threshold_of_the_wrong_sign_fails(below, above, target):
    with pytest.raises(ValueError, match="sign"):
        regulation(below, above, target)


@pytest.mark.parametrize("below, above, target", [
    (math.nan, 2.23, 2.2),
    (2.19, math.inf, 2.2),
    ("2.19", 2.23, 2.2),
    (None, 2.23, 2.2),
    (2.19, 2.23, True),
    (2.19, 2.23, 0.0),
])
def test_garbled_input_fails(below, above, target):
    with pytest.raises(ValueError):
        regulation(below, above, target)
