# ---------------------------------------------------------------------------
# test_datasheet_characteristics.py   Characteristics table from a sign-off run
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from datasheet import characteristics as table
from datasheet.characteristics import DatasheetError, Row

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = "signoff/demo.toml"


def rows_of(case=CASES):
    return {row.name: row for row in table.load_run(case / "run", CONFIG, case)}


def row(values, minimum=None, maximum=None):
    return Row("quacol", "demo", "Demo", "column", "LSB", minimum, maximum, False, False,
               values=values, status="met")


@pytest.fixture
def case(tmp_path):
    copy = tmp_path / "case"
    shutil.copytree(CASES, copy)
    return copy


def values_file(case):
    return case / "run" / "signoff" / "demo" / "spec" / "values.csv"


# ---------------------------------------------------------------------------
# Worst, typical and range
# ---------------------------------------------------------------------------

def test_worst_of_a_maximum_is_the_largest_in_both_orders():
    assert table.worst(row([("tt", 0.5), ("ss", 0.75)], maximum=1)) == ("ss", 0.75)
    assert table.worst(row([("ss", 0.75), ("tt", 0.5)], maximum=1)) == ("ss", 0.75)


def test_worst_of_a_minimum_is_the_smallest_in_both_orders():
    assert table.worst(row([("tt", 69.5), ("ff", 68.0)], minimum=60)) == ("ff", 68.0)
    assert table.worst(row([("ff", 68.0), ("tt", 69.5)], minimum=60)) == ("ff", 68.0)


def test_worst_of_a_window_is_nearest_either_limit():
    assert table.worst(row([("tt", -4.0), ("ss", 1.5)], -5, 5)) == ("tt", -4.0)
    assert table.worst(row([("tt", 1.5), ("ss", 4.5)], -5, 5)) == ("ss", 4.5)
    assert table.worst(row([("tt", -0.5), ("ss", 0.5)], -5, 5)) == ("tt", -0.5)


def test_worst_keeps_the_sign():
    assert table.worst(row([("tt", 0.5), ("ss", -0.5)], minimum=-1)) == ("ss", -0.5)


def test_typical_is_the_tt_value_wherever_it_stands():
    assert table.typical(row([("ss", 3.0), ("tt", 2.0), ("ff", 1.0)], maximum=5)) == 2.0
    assert table.typical(row([("ss", 3.0)], maximum=5)) is None


def test_range_spans_every_corner():
    assert table.spread(row([("tt", 2.0), ("ss", 3.0), ("ff", 1.0)], maximum=5)) == (1.0, 3.0)


# ---------------------------------------------------------------------------
# A run
# ---------------------------------------------------------------------------

def test_run_rows_and_figures():
    rows = rows_of()
    assert list(rows) == ["error", "gain", "offset", "agreement", "threshold", "noise"]
    assert table.worst(rows["error"]) == ("ss", 0.75)
    assert table.worst(rows["gain"]) == ("ff", 68.0)
    assert table.worst(rows["threshold"]) == ("ff", -4.0)
    assert table.typical(rows["gain"]) == 69.5
    assert table.worst_text(rows["offset"]) == "0.16 (ff)"
    assert table.typical_text(rows["offset"]) == table.DASH
    assert table.range_text(rows["noise"]) == "0.007 to 0.0095"
    assert table.limit_text(rows["threshold"]) == "-5 to 5 mV (own row)"
    assert table.limit_text(rows["noise"]) == "at most 0.05 LSB (stretch, own row)"
    assert table.limit_text(rows["gain"]) == "at least 60 dB"


def test_open_row_is_shown_open_with_its_reason():
    rows = rows_of()
    assert not table.is_met(rows["agreement"])
    assert table.worst_text(rows["agreement"]) == "open, not measured"
    text = table.render(list(rows.values()), "abc1234")
    assert "commit abc1234" in text.splitlines()[0]
    assert "* Model-to-transistor code difference: the model is not built yet." in text
    assert "Largest \\|code + 0.5 - p(k)\\|" in text


def test_limit_keeps_every_digit():
    window = row([("tt", 93.9)], 91.875, 95.625)
    assert table.limit_text(window) == "91.875 to 95.625 LSB"


def test_source_of_every_row():
    rows = rows_of()
    assert table.SOURCES[rows["gain"].bench] == "core, feedback, CDAC extracted"
    assert table.SOURCES[rows["threshold"].bench] == "CDAC, comparator extracted"
    assert table.SOURCES[rows["agreement"].bench] == "model"


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def test_missing_values_file(case):
    values_file(case).unlink()
    with pytest.raises(DatasheetError):
        rows_of(case)


def test_missing_report(case):
    (case / "run" / "signoff" / "demo" / "report.json").unlink()
    with pytest.raises(DatasheetError):
        rows_of(case)


@pytest.mark.parametrize("line", [
    "gain,tt,sixty,dB,schematic",
    "gain,tt,69.5,dB",
    "gain,hot,69.5,dB,schematic",
    "gain,tt,69.5,mV,schematic",
    "stray,tt,1,dB,schematic",
])
def test_garbled_value_line(case, line):
    with open(values_file(case), "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(DatasheetError):
        rows_of(case)


def test_garbled_header(case):
    path = values_file(case)
    path.write_text(path.read_text().replace("row,where", "row,corner", 1))
    with pytest.raises(DatasheetError):
        rows_of(case)


def test_row_missing_from_the_status_table(case):
    path = case / "run" / "signoff" / "demo" / "spec" / "table.md"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("| OTA DC gain")) + "\n")
    with pytest.raises(DatasheetError):
        rows_of(case)


def test_met_row_without_values(case):
    path = values_file(case)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("gain,")) + "\n")
    with pytest.raises(DatasheetError):
        rows_of(case)


def test_testbench_without_a_source(case):
    path = case / "signoff" / "demo.toml"
    path.write_text(path.read_text().replace("converter.msb", "unknown.msb"))
    with pytest.raises(DatasheetError):
        rows_of(case)


def test_row_without_description(case):
    path = case / "signoff" / "demo.toml"
    path.write_text(path.read_text().replace('about  = "15/16 transition"\n', ""))
    with pytest.raises(DatasheetError):
        rows_of(case)
