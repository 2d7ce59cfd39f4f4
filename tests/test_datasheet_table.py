import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CASE = ROOT / "tests/cases/datasheet_values.csv"
ROWS = [{"name": "trip_normal", "min": 1000, "max": 4000, "unit": "Ohm"},
        {"name": "trip_margin_low", "min": 300, "max": 800, "unit": "Ohm"},
        {"name": "offset_sigma", "max": 3, "unit": "mV"},
        {"name": "model_scan", "min": 4, "unit": "checks"}]


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 7]]


def test_min_typical_max_of_corners():
    text, _ = datasheet_table.table(ROWS, [("run A", datasheet_table.read_values(CASE))])
    assert cells(text, "trip_normal") == ["at least 1000, at most 4000", "1800", "2000", "2400", "Ohm",
                                          "extracted blocks, run A"]


def test_typical_of_samples_is_their_mean_at_tt():
    text, _ = datasheet_table.table(ROWS, [("run A", datasheet_table.read_values(CASE))])
    assert cells(text, "trip_margin_low")[1:4] == ["480", "500", "600"]
    assert cells(text, "offset_sigma")[1:4] == ["1.5", "1.5", "1.9"]


def test_first_source_holding_a_row_wins_and_a_missing_row_is_written_down(tmp_path):
    other = tmp_path / "values.csv"
    other.write_text("row,where,value,unit,netlist\nmodel_scan,tt,4,checks,configured\n"
                     "trip_normal,tt,9999,Ohm,schematic\n")
    sources = [("run A", datasheet_table.read_values(CASE)), ("run B", datasheet_table.read_values(other))]
    text, missing = datasheet_table.table(ROWS, sources)
    assert cells(text, "trip_normal")[2] == "2000"
    assert cells(text, "model_scan")[2] == "4"
    assert cells(text, "model_scan")[5] == "model, run B"
    text, missing = datasheet_table.table(ROWS, sources[:1])
    assert missing == ["model_scan"]
    assert cells(text, "model_scan")[5] == "not in this run"


@pytest.mark.parametrize("content", [
    "row,where,value,unit,netlist\ntrip_normal,tt,abc,Ohm,schematic\n",
    "row,where,value,unit,netlist\ntrip_normal,tt,2000\n",
    "name,corner,value\ntrip_normal,tt,2000\n",
    "",
])
def test_garbled_values_fail(tmp_path, content):
    path = tmp_path / "values.csv"
    path.write_text(content)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)


def test_missing_file_and_bad_source_fail(tmp_path):
    assert datasheet_table.main(["--source", f"run={tmp_path / 'absent.csv'}"]) == 1
    assert datasheet_table.main(["--source", str(CASE)]) == 1
