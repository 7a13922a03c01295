import os

import pytest

from benches.cpu_time import ancestor, cpu_seconds

TICK = os.sysconf("SC_CLK_TCK")


def stat_line(command, user, system):
    fields = ["S", "1"] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 30
    return f"4242 ({command}) " + " ".join(fields)


def test_user_and_system_time_added():
    assert cpu_seconds(stat_line("ngspice", 30 * TICK, 6 * TICK)) == pytest.approx(36.0)
    assert cpu_seconds(stat_line("ngspice", 6 * TICK, 30 * TICK)) == pytest.approx(36.0)


def test_command_with_spaces_and_parentheses():
    assert cpu_seconds(stat_line("ng (spice) x", 2 * TICK, TICK)) == pytest.approx(3.0)


def test_garbled_stat_fails():
    with pytest.raises((ValueError, IndexError)):
        cpu_seconds("4242 (ngspice) S 1 0 0")


def test_no_ngspice_above_fails():
    with pytest.raises(LookupError):
        ancestor("ngspice")
