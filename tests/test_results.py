# ----------------------------------------------------------------------------
# test_results.py  tests of the README results table
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

ROWS = [
    {"name": "pout_bt", "min": 5, "unit": "dBm"},
    {"name": "skew_sigma", "max": 1.5, "unit": "deg"},
]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_values_land_in_their_corner_columns(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "pout_bt,tt,7.5,dBm,schematic\n"
                           "pout_bt,ss_hot,2.25,dBm,schematic\n"
                           "skew_sigma,\"tt, sigma of 30 samples\",1.47,deg,schematic\n")
    lines = results.table(ROWS, results.values_of(path), "run-a").splitlines()
    assert lines[2] == "| pout_bt | at least 5 | dBm | 7.5 | 2.25 |  |  |"
    assert lines[3] == "| skew_sigma | at most 1.5 | deg | 1.47 |  |  |  |"
    assert "run-a" in lines[-1] and "schematic" in lines[-1]


def test_rows_come_from_the_included_limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    names = [row["name"] for row in results.rows_of("signoff/skyvane.toml")]
    assert names[0] == "function_tt" and "halt" in names and len(names) == len(set(names))


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\npout_bt,tt,seven,dBm,schematic\n")
    with pytest.raises(results.ResultsError):
        results.values_of(path)


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path, "name,corner,figure\npout_bt,tt,7.5\n")
    with pytest.raises(results.ResultsError):
        results.values_of(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.values_of(tmp_path / "absent.csv")
