import pytest

from layout.merge_fingers import BadNetlist, count_devices, main, merge
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_known_fingers_and_exchanged_terminals():
    merged = devices(merge((CASES / "fingers_three.spice").read_text()))
    assert set(merged) == {"X0", "X3", "X4"}
    nets, settings = merged["X0"]
    assert nets == ["A", "G", "B", "VP", "sky130_fd_pr__pfet_g5v0d10v5"]
    assert settings["m"] == "3"
    assert (settings["ad"], settings["as"]) == ("3.2", "1.6")
    # same nets as X0 but the larger junction on the other terminal: not the same device
    assert "m" not in merged["X3"][1]
    # an instance that already carries m adds it, and its reversed twin joins it
    assert merged["X4"][1]["m"] == "3"


def test_other_lines_kept_in_place():
    text = merge((CASES / "fingers_three.spice").read_text())
    lines = text.splitlines()
    assert lines[0].startswith("* three fingers")
    assert lines[1] == ".subckt cell A B G VP VN"
    assert "C0 A B 1e-15" in lines
    assert lines[-1] == ".ends cell"
    assert count_devices(text) == 3


def test_garbled_line_fails():
    with pytest.raises(BadNetlist, match="line 3"):
        merge((CASES / "fingers_garbled.spice").read_text())


def test_command_fails_on_missing_and_garbled_input(tmp_path):
    assert main([str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert main([str(CASES / "fingers_garbled.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert main([str(CASES / "fingers_three.spice"), "--out", str(tmp_path / "out.spice")]) == 0
    assert count_devices((tmp_path / "out.spice").read_text()) == 3
