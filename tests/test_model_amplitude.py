import pytest

from model.amplitude import lowest, main, regulates


def test_window_edges():
    assert regulates([2.99, -2.99, 0.0, 1.0])
    assert not regulates([3.01, 0.0, 0.0, 0.0])
    assert not regulates([0.0, 0.0, 0.0, -3.01])


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_regulating_drive_in_either_order(order):
    rows = [(2.0, [-4.0, 0, 0, 0], 80.0), (2.1, [-1.0, 0, 0, 0], 79.0), (2.2, [0.5, 0, 0, 0], 78.0)]
    assert lowest(rows[::order]) == 2.1


def test_a_failing_drive_above_stops_the_search():
    # 2.3 V misses, so 2.1 and 2.2 do not count although they regulate
    rows = [(2.1, [0, 0, 0, 0], 79.0), (2.2, [0, 0, 0, 0], 78.0), (2.3, [0, 3.5, 0, 0], 77.0)]
    assert lowest(rows) is None


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(["--runs", str(tmp_path), "--amplitudes", "2.2"])
