import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def ranges(path):
    rows = datasheet.read_values(path)
    return {name: {corner: datasheet.value_range(values)
                   for corner, values in datasheet.by_corner(entries).items()}
            for name, entries in rows.items()}


def test_reads_every_row_in_order():
    rows = datasheet.read_values(CASE)
    assert list(rows) == ["narrow_q", "narrow_q_mismatch", "negm_step", "model_p1db"]
    assert rows["narrow_q"][1] == ("ss", 85.16, "")
    assert rows["model_p1db"] == [("tt", -48.95, "dBm")]


def test_range_rising_and_falling_at_one_corner():
    found = ranges(CASE)
    assert found["negm_step"]["tt"] == (56.9572, 57.1022)
    assert found["negm_step"]["ss"] == (64.878, 65.1493)
    assert datasheet.range_text([65.1493, 64.878]) == "64.9 to 65.1"
    assert datasheet.range_text([64.878, 65.1493]) == "64.9 to 65.1"


def test_samples_count_at_their_corner():
    found = ranges(CASE)
    assert found["narrow_q_mismatch"] == {"tt": (63.17, 66.88)}
    assert found["narrow_q"]["ff"] == (109.34, 109.34)
    assert datasheet.range_text([109.34]) == "109.3"


def test_negative_value_keeps_its_sign():
    assert datasheet.range_text([-48.95]) == "−49.0"


def test_garbled_line_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[3] = "narrow_q,ff,10x9.34,,schematic"
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 4"):
        datasheet.read_values(path)


def test_short_line_fails(tmp_path):
    lines = CASE.read_text().splitlines()
    lines[5] = "narrow_q_mismatch,tt sample 2"
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 6"):
        datasheet.read_values(path)


def test_missing_column_fails(tmp_path):
    lines = [",".join(line.split(",")[:2] + line.split(",")[3:]) for line in CASE.read_text().splitlines()]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="value"):
        datasheet.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")
