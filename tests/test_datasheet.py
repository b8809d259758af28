import importlib.util
import subprocess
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


# what a fresh clone is told

def test_missing_run_names_the_command_first(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.require_run(tmp_path / "signoff")


def test_run_missing_one_file_fails(tmp_path):
    for config in datasheet.CONFIGS:
        (tmp_path / config / "spec").mkdir(parents=True)
        (tmp_path / config / "spec" / "values.csv").write_text(CASE.read_text())
        (tmp_path / config / "report.json").write_text("{}")
    datasheet.require_run(tmp_path)
    (tmp_path / "limqa_negm" / "report.json").unlink()
    assert datasheet.missing_inputs(tmp_path) == [tmp_path / "limqa_negm" / "report.json"]
    with pytest.raises(datasheet.DatasheetError, match="limqa_negm"):
        datasheet.Run(tmp_path)


def test_missing_values_name_the_command(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make signoff"):
        datasheet.read_values(tmp_path / "values.csv")


# rows that share a description

def test_system_rows_say_which_is_the_typical_corner_proof():
    rows = {row["name"]: row for row in datasheet.read_rows("limqa")}
    texts = dict(zip(rows, datasheet.figure_texts(list(rows.values()))))
    assert "typical-corner proof, at tt alone" in texts["system_tt"]
    assert "at every corner" in texts["system_all"]
    assert texts["system_tt"] != texts["system_all"]
    # a row with a description of its own keeps it as it is
    assert texts["narrow_gain"] == datasheet.figure_text(rows["narrow_gain"])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_shared_description_either_order(order):
    rows = [{"name": "a_tt", "about": "gain", "corners": ["tt"], "unit": "dB"},
            {"name": "a_all", "about": "gain", "unit": "dB"}]
    rows = [rows[k] for k in order]
    texts = dict(zip((row["name"] for row in rows), datasheet.figure_texts(rows)))
    assert texts == {"a_tt": "gain, typical-corner proof, at tt alone (dB)", "a_all": "gain, at every corner (dB)"}


def test_make_datasheet_in_a_fresh_clone_says_what_to_run(tmp_path):
    # an empty folder stands for a clone with no build/, so nothing may be installed or drawn first
    result = subprocess.run(["make", "-f", str(ROOT / "Makefile"), "datasheet"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "Run make signoff first" in result.stderr
    assert "pip" not in result.stdout + result.stderr
    assert not (tmp_path / "build").exists()


# crossings in the blocks' own configurations

def test_crossing_corner_in_words():
    assert datasheet.corner_text("limqa_detector", "ff_phigh") == "ff, 1.98 V, 85 °C, passives high"
    assert datasheet.corner_text("limqa_detector", "ss_hot") == "ss, 1.62 V, 85 °C, passives typical"


def test_unknown_crossing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_text("limqa_detector", "nokit_corner")
