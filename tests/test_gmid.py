import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tables"))
import gmid  # noqa: E402

NAMES = ["vgs", "id", "gm", "cgg", "vth", "vdsat"]


def test_columns_reads_wrdata_rows():
    rows = gmid.columns(" 1.0e+00 1e-4 1e-3 1e-14 0.8 0.2\n\n 1.5e+00 3e-4 2e-3 1e-14 0.8 0.4\n", NAMES)
    assert [row["vgs"] for row in rows] == [1.0, 1.5]
    assert rows[1]["gm"] == 2e-3


@pytest.mark.parametrize("text", ["1.0 1e-4 1e-3 1e-14 0.8\n", "1.0 1e-4 x 1e-14 0.8 0.2\n"])
def test_columns_rejects_a_garbled_line(text):
    with pytest.raises(RuntimeError):
        gmid.columns(text, NAMES)


def test_table_rows_known_answer():
    row = {"vgs": 1.2, "id": 1e-4, "gm": 1e-3, "cgg": 1e-14, "vth": 0.8, "vdsat": 0.2}
    entry = gmid.table_rows([row], 0.5, 2.2)[0]
    assert entry["id_ua_per_um"] == pytest.approx(1e-4 / gmid.WIDTH * 1e6)
    assert entry["gm_id_per_v"] == pytest.approx(10.0)
    assert entry["ft_ghz"] == pytest.approx(1e-3 / (2 * math.pi * 1e-14) / 1e9)
    assert entry["vsb_v"] == 2.2


def test_table_rows_takes_magnitudes_for_the_pfet_and_drops_the_off_points():
    pfet = {"vgs": -1.2, "id": -1e-4, "gm": 1e-3, "cgg": 1e-14, "vth": -0.9, "vdsat": -0.2}
    off = {"vgs": 0.0, "id": 0.0, "gm": 0.0, "cgg": 1e-14, "vth": 0.8, "vdsat": 0.04}
    table = gmid.table_rows([off, pfet], 1.0, 0.0)
    assert len(table) == 1
    assert table[0]["vgs_v"] == 1.2 and table[0]["vth_v"] == 0.9
    assert table[0]["gm_id_per_v"] == pytest.approx(10.0)
