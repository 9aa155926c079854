from pathlib import Path

import pytest

from records import datasheet
from records.runs import RecordError

CASES = Path(__file__).resolve().parent / "cases"


def test_table_rows_are_read_by_column():
    rows = datasheet.read_table(CASES / "datasheet_table.md")
    assert len(rows) == 4
    gain = rows[0]
    assert gain["Row"] == "DC open-loop gain, 20 pF, extracted core"
    assert gain["Limit"] == "at least 85"
    assert gain["Worst"] == "91.429"
    assert gain["Unit"] == "dB"
    assert gain["Where"] == "fast vcm=0.15"


def test_ragged_table_fails():
    with pytest.raises(RecordError, match="cells"):
        datasheet.read_table(CASES / "datasheet_table_ragged.md")


def test_table_without_status_fails():
    with pytest.raises(RecordError, match="Status"):
        datasheet.read_table(CASES / "datasheet_table_nostatus.md")


def test_missing_table_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        datasheet.read_table(tmp_path / "table.md")


def test_value_of_picks_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,tt,6.26,uW,schematic\nugb,slow,72.4,kHz,schematic\n"
                    "ugb,fast,261,kHz,schematic\n")
    values = datasheet.read_values(path)
    assert datasheet.value_of(values, "ugb", "fast") == 261
    assert datasheet.value_of(values, "ugb", "slow") == pytest.approx(72.4)
    with pytest.raises(RecordError, match="no power at fast"):
        datasheet.value_of(values, "power", "fast")


def test_values_without_header_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("power;tt;6.26\n")
    with pytest.raises(RecordError, match="no values"):
        datasheet.read_values(path)
