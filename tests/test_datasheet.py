import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import datasheet  # noqa: E402
from tools.datasheet import DatasheetError  # noqa: E402

SPECS = [
    {"name": "offset", "figure": "channel.offset_after_mv", "max": 2, "unit": "mV", "about": "offset"},
    {"name": "gap", "figure": "timing.gap_ns", "min": 5, "unit": "ns", "about": "gap | between"},
    {"name": "before", "figure": "channel.before_mv", "unit": "mV", "about": "before", "stretch": True},
    {"name": "fast_2ms", "figure": "channel_2ms.offset_after_mv", "max": 2, "unit": "mV",
     "about": "at 2 MS/s", "stretch": True},
]

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| offset | at most 2 | 1.2 | mV | tt | 0.5 | 1.2 | met on the schematic |
| gap \\| between | at least 5 | 4 | ns | fast | 4 | 9 | missed on the schematic |
| before | no limit | 22 | mV | tt | 21 | 24 | measured on the schematic (stretch) |
| at 2 MS/s | at most 2 |  | mV |  |  |  | not measured (stretch) |
"""

TRACE = """vote 1 code 64 comp 0 vh 0.777
vote 2 code 64 comp 0 vh 0.777
vote 3 code 32 comp 1 vh 0.841
code 48 clocks 3 done 1 offset -0.001
bench_complete = 1
"""


def test_numbers_keep_three_figures():
    assert datasheet.number(0.273771) == "0.274"
    assert datasheet.number(-0.1154665) == "-0.115"
    assert datasheet.number(855.62) == "856"
    assert datasheet.number(16.0) == "16"
    assert datasheet.number(5.55e-17) == "0"
    assert datasheet.number(14.2802) == "14.3"


@pytest.mark.parametrize("values", [[0.4, -1.2, 0.9], [0.9, -1.2, 0.4]])
def test_worst_sample_in_either_order(values):
    spec = {"name": "mismatch", "unit": "mV"}
    rows = {"mismatch": [(f"slow sample {k + 1}", value, "mV") for k, value in enumerate(values)]}
    cells = datasheet.corner_cells(spec, rows)
    assert cells["slow"] == "-1.20 (worst of 3)"
    assert cells["tt"] == "" and cells["fast"] == ""


def test_sigma_row_names_its_samples():
    spec = {"name": "comp_offset", "statistic": "sigma", "samples": 30}
    rows = {"comp_offset": [("tt, sigma of 30 samples", 0.1894, "mV")]}
    assert datasheet.corner_cells(spec, rows)["tt"] == "0.189 (sigma of 30)"


def test_values_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt,1.18,mV,schematic\noffset,slow,0.51,mV,schematic\n")
    rows = datasheet.read_values(path)
    assert rows["offset"] == [("tt", 1.18, "mV"), ("slow", 0.51, "mV")]


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\noffset,tt,one,mV,schematic\n",
    "row,where,value,unit,netlist\noffset,tt,nan,mV,schematic\n",
    "row,where,value,unit,netlist\n",
    "name,value\noffset,1\n",
])
def test_bad_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_statuses_follow_the_table(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    assert datasheet.read_statuses(path, SPECS) == {
        "offset": "met", "gap": "missed", "before": "printed", "fast_2ms": "no value"}


def test_table_of_other_rows_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    with pytest.raises(DatasheetError):
        datasheet.read_statuses(path, SPECS[:3])
    with pytest.raises(DatasheetError):
        datasheet.read_statuses(path, [SPECS[1], SPECS[0], *SPECS[2:]])


def test_unknown_status_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("met on the schematic", "fine"))
    with pytest.raises(DatasheetError):
        datasheet.read_statuses(path, SPECS)


def test_limits():
    assert datasheet.limit_text(SPECS[0]) == "<= 2"
    assert datasheet.limit_text(SPECS[1]) == ">= 5"
    assert datasheet.limit_text(SPECS[2]) == "printed"


def test_trace_read():
    votes, final = datasheet.parse_trace(TRACE, "tt")
    assert [vote[1] for vote in votes] == [64, 64, 32]
    assert votes[2][2] == 1
    assert final == (48, 3, 1, -0.001)


@pytest.mark.parametrize("text", [
    TRACE.replace("bench_complete = 1\n", ""),
    TRACE.replace("vote 2 code 64", "vote 2 code x"),
    TRACE.replace("done 1", "done 0"),
    "bench_complete = 1\n",
])
def test_bad_trace_fails(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_trace(text, "tt")


def test_deck_source(tmp_path):
    drawn = tmp_path / "drawn.sp"
    drawn.write_text("title\n* xnote core\nxcf a 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22\n"
                     "xafe vdd 0 ibias afe\n.end\n")
    alone = tmp_path / "alone.sp"
    alone.write_text("title\nxdut a b vdd 0 comp\n.end\n")
    assert datasheet.deck_netlist(drawn) == "extracted"
    assert datasheet.deck_netlist(alone) == "schematic"


def test_unfilled_field_fails():
    assert datasheet.fill("a {{x}} b", {"x": "1"}) == "a 1 b"
    with pytest.raises(DatasheetError):
        datasheet.fill("a {{y}} b", {"x": "1"})
