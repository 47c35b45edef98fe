import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "results"


def run_table(values_path):
    specs = results.load_config(CASES / "config.toml")
    values, sources = results.read_values(values_path)
    return results.table(specs, values, sources, ["tt", "ss_cold", "ff_hot"]).splitlines()


def test_rows_by_corner():
    lines = run_table(CASES / "values.csv")
    assert lines[2] == "| gain_step | 5.4 to 6.6 dB | 5.93 to 6.11 | 6.05 |  | schematic | gain |"
    assert lines[3] == "| pd_current | at most 10 uA |  |  | 3.13 | schematic | pd |"


def test_row_without_values_is_shown():
    lines = run_table(CASES / "values.csv")
    assert lines[4] == "| aclr (stretch) | at least 45 dBc | not run |  |  | none | aclr |"


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ngain_step,tt,six,dB,schematic\n")
    with pytest.raises(results.ResultsError):
        results.read_values(garbled)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("name,value\ngain_step,6.0\n")
    with pytest.raises(results.ResultsError):
        results.read_values(wrong)
