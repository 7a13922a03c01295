import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import mismatch  # noqa: E402
from mismatch import RAMP, SETTLE, SPAN, BadRun  # noqa: E402

VDD = 1.8
TURN = SETTLE + RAMP


def triangle(target, points=2001):
    """Time and output of the bench's ramp, up from 5 % low to 5 % high and back."""
    low, high = target * (1 - SPAN), target * (1 + SPAN)
    time = [0.0] + [SETTLE + 2 * RAMP * index / (points - 1) for index in range(points)]
    output = [low]
    for instant in time[1:]:
        share = (instant - SETTLE) / RAMP
        output.append(low + (high - low) * (share if share <= 1 else 2 - share))
    return time, output


def comparator(output, threshold, asserted_above):
    """Logic level of a comparator that is high beyond threshold (or short of it), by magnitude."""
    return [VDD if (abs(value) > abs(threshold)) == asserted_above else 0.0 for value in output]


def columns(name, below, above):
    time, output = triangle(mismatch.TARGETS[name])
    node = mismatch.NODES[name]
    return {"time": time, f"v({node})": output,
            f"v(below_{name})": comparator(output, below, asserted_above=False),
            f"v(above_{name})": comparator(output, above, asserted_above=True)}


def test_edges_of_a_ramp():
    time = [0.0, 1.0, 2.0, 3.0]
    found = mismatch.edges(time, [0.0, 1.0, 0.2, 0.0], 0.6)
    assert found[0][0] == pytest.approx(0.6)
    assert found[0][1] is True
    assert found[1][0] == pytest.approx(1.5)
    assert found[1][1] is False


@pytest.mark.parametrize("name, below, above", [
    ("p1", 2.1846, 2.2154),
    ("p2", 1.0923, 1.1077),
    ("n1", -2.1846, -2.2154),
    ("sto", -1.7874, -1.8126),
])
def test_thresholds_of_known_comparators(name, below, above):
    found = mismatch.thresholds(columns(name, below, above), name, VDD)
    # the ramp moves 0.11 mV a point at 2.2 V
    assert found[0] == pytest.approx(below, abs=2e-4)
    assert found[1] == pytest.approx(above, abs=2e-4)


def test_unequal_thresholds_come_back_in_their_places():
    found = mismatch.thresholds(columns("p1", 2.17, 2.23), "p1", VDD)
    assert found[0] == pytest.approx(2.17, abs=2e-4)
    assert found[1] == pytest.approx(2.23, abs=2e-4)
    found = mismatch.thresholds(columns("p1", 2.23, 2.17), "p1", VDD)
    assert found[0] == pytest.approx(2.23, abs=2e-4)
    assert found[1] == pytest.approx(2.17, abs=2e-4)


def test_each_threshold_is_taken_on_the_edge_that_the_sequencer_acts_on():
    # BELOW sets the request as the output falls, ABOVE clears it as the output rises
    time, output = triangle(2.2)
    rising = [instant <= TURN for instant in time]
    below = [VDD if value < (2.186 if up else 2.182) else 0.0 for value, up in zip(output, rising)]
    above = [VDD if value > (2.216 if up else 2.212) else 0.0 for value, up in zip(output, rising)]
    data = {"time": time, "v(voutp1)": output, "v(below_p1)": below, "v(above_p1)": above}
    found = mismatch.thresholds(data, "p1", VDD)
    assert found[0] == pytest.approx(2.182, abs=2e-4)
    assert found[1] == pytest.approx(2.216, abs=2e-4)


def test_swapped_comparators_fail():
    data = columns("p1", 2.1846, 2.2154)
    data["v(below_p1)"], data["v(above_p1)"] = data["v(above_p1)"], data["v(below_p1)"]
    with pytest.raises(BadRun, match="expected one fall"):
        mismatch.thresholds(data, "p1", VDD)


def test_inverted_comparator_fails():
    data = columns("n1", -2.1846, -2.2154)
    data["v(above_n1)"] = [VDD - value for value in data["v(above_n1)"]]
    with pytest.raises(BadRun, match="expected one"):
        mismatch.thresholds(data, "n1", VDD)


def test_comparator_that_never_switches_fails():
    data = columns("sto", -1.7874, -1.8126)
    data["v(above_sto)"] = [0.0] * len(data["time"])
    with pytest.raises(BadRun, match="found none"):
        mismatch.thresholds(data, "sto", VDD)


def test_chattering_comparator_fails():
    data = columns("p2", 1.0923, 1.1077)
    index = next(index for index, value in enumerate(data["v(above_p2)"]) if value > 0)
    data["v(above_p2)"][index + 1] = 0.0
    with pytest.raises(BadRun, match="expected one rise"):
        mismatch.thresholds(data, "p2", VDD)


def write(path, names, rows):
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")


def test_read_gives_the_columns(tmp_path):
    path = tmp_path / "mismatch.dat"
    write(path, ["v(voutp1)", "v(below_p1)"], [["0", "2.09", "1.8"], ["1e-6", "2.1", "1.8"], ["2e-6", "2.11", "0"]])
    data = mismatch.read(path, ["v(voutp1)", "v(below_p1)"])
    assert data["time"] == [0.0, 1e-6, 2e-6]
    assert data["v(voutp1)"] == [2.09, 2.1, 2.11]
    assert data["v(below_p1)"] == [1.8, 1.8, 0.0]


@pytest.mark.parametrize("rows, names, message", [
    ([["0", "2.09"], ["1e-6", "2.1"], ["2e-6", "x"]], ["v(voutp1)"], "not a number"),
    ([["0", "2.09"], ["1e-6", "2.1"], ["2e-6"]], ["v(voutp1)"], "1 values for 2"),
    ([["0", "2.09"], ["1e-6", "nan"], ["2e-6", "2.1"]], ["v(voutp1)"], "not finite"),
    ([["0", "2.09"], ["2e-6", "2.1"], ["1e-6", "2.1"]], ["v(voutp1)"], "backwards"),
    ([["0", "2.09"], ["1e-6", "2.1"]], ["v(voutp1)"], "fewer than three"),
])
def test_garbled_waveforms_fail(tmp_path, rows, names, message):
    path = tmp_path / "mismatch.dat"
    write(path, names, rows)
    with pytest.raises(BadRun, match=message):
        mismatch.read(path, names)


def test_missing_or_wrong_file_fails(tmp_path):
    with pytest.raises(BadRun, match="no such file"):
        mismatch.read(tmp_path / "mismatch.dat", ["v(voutp1)"])
    path = tmp_path / "mismatch.dat"
    write(path, ["v(voutp2)"], [["0", "1"], ["1", "1"], ["2", "1"]])
    with pytest.raises(BadRun, match="columns"):
        mismatch.read(path, ["v(voutp1)"])


def test_deck_holds_every_comparator_and_divider_once():
    text = mismatch.deck("/x/header.spice", "/x/cells.spice", "/x/cells_hd.spice")
    instances = [line.split() for line in text.split("\n") if line.startswith("X")]
    assert sum(words[-1] == "ocmp" for words in instances) == 8
    assert sorted(words[-1] for words in instances if words[-1].startswith("odiv")) == [
        "odiv_half", "odiv_n1", "odiv_p1", "odiv_p2", "odiv_sto"]
    assert not re.search(r"\sm\s*=", text)
    assert ".include /x/header.spice" in text and ".include /x/cells.spice" in text
    assert not re.search(r"^\.lib", text, re.M)


def test_log_with_an_error_fails():
    with pytest.raises(BadRun, match="Timestep too small"):
        mismatch.check_log("No. of Data Rows : 40\nError: Timestep too small; time = 1e-4\n")
    with pytest.raises(BadRun, match="no analysis"):
        mismatch.check_log("Circuit: mismatch\n")
    mismatch.check_log("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 4054\n")


def test_missing_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert mismatch.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
