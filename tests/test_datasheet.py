import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402


def test_table_and_values_must_be_signoff_files(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Limit |\n|---|---|\n| Model against transistors, rail mean at 100 uA | at most 10 |\n")
    assert len(datasheet.read_table(table)) == 3
    table.write_text("no table here\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_table(table)
    found = tmp_path / "values.csv"
    found.write_text("row,where,value,unit,netlist\nmodel_agreement,tt,0.77,mV,schematic\n")
    assert datasheet.values(found)[0]["value"] == "0.77"
    found.write_text("nothing,useful\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values(found)


def test_rows_name_their_netlist():
    table = ["| Row | Limit |", "|---|---|", "| Model against transistors, rail mean at 100 uA | at most 10 |"]
    assert datasheet.rows_with_netlists(table)[2].endswith("against one whole-circuit run as above |")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows_with_netlists(table[:2] + ["| A row that no one wrote | at most 1 |"])


def test_missing_run_fails(tmp_path):
    assert datasheet.main(["--run", str(tmp_path), "--name", "none", "--out", str(tmp_path)]) == 1
