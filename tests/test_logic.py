import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from limqa import calmodel
from limqa.calmodel import Detector, Tank, Trial

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_calmodel import LSB, Point, points  # noqa: E402

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

RTL = (ROOT / "rtl" / "limqa_cal.sv").read_text()


def patched_rtl(tmp_path, old, new):
    assert old in RTL
    path = tmp_path / "limqa_cal.sv"
    path.write_text(RTL.replace(old, new))
    return path


def misses(capsys):
    return [line for line in capsys.readouterr().out.splitlines() if line.startswith("miss ")]


# limqa_cal in Icarus on a grid of synthetic points

def test_real_logic_passes(tmp_path, capsys):
    failures, unknowns, early = logic.run(points(), tmp_path)
    assert (failures, unknowns) == (0, 0)
    assert misses(capsys) == []
    assert all(case_name.split("_")[0] in ("tt", "ss", "ff") for _, case_name, _, _ in early)


def test_planted_back_off_of_one_is_caught(tmp_path, capsys):
    rtl = tmp_path / "rtl" / "limqa_cal.sv"
    rtl.parent.mkdir()
    rtl.write_text(RTL)
    patch = ROOT / "tests" / "faults" / "cal_back_off_of_one.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    failures, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any("expected" in line for line in misses(capsys))


def test_restart_that_keeps_the_old_code_is_caught(tmp_path, capsys):
    block = RTL[RTL.index("end else if (state == IDLE || restart) begin"):]
    block = block[:block.index("end else begin")]
    rtl = patched_rtl(tmp_path, block, block.replace("      code      <= 5'd0;\n", ""))
    failures, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any("during the calibration" in line for line in misses(capsys))


def test_start_ignored_while_auto_zeroing_is_caught(tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "end else if (state == IDLE || restart) begin",
                      "end else if (state == IDLE || (restart && state != ZERO)) begin")
    failures, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any(line.startswith("miss start_reset_release") for line in misses(capsys))


# tables and log

def test_start_before_the_first_cycle_is_written_as_minus_one(tmp_path):
    tank = Tank.from_point(Point(), 7)
    case = calmodel.Case("start_early", Trial(tank, 40e-3, Detector()), first=Trial(tank, 40e-3, Detector()),
                         start_cycle=-1)
    logic.write_tables([case], tmp_path)
    words = (tmp_path / "controls.hex").read_text().split()
    assert len(words) == 9
    assert words[5] == "ffffffff"
    assert words[8] == f"{calmodel.NO_CYCLE:08x}"


def test_incomplete_log_fails():
    text = "RESULT 0 done 1 code 3 error 0 narrow 3 wide 0 first 99 99 99 99 99 trials 16 8 4 6 5\nUNKNOWN 0\n"
    with pytest.raises(logic.BenchError):
        logic.parse(text, 1)
    with pytest.raises(logic.BenchError):
        logic.parse(text + "END 2\n", 2)
    assert logic.parse(text + "END 1\n", 1)[2] == 0


# early holds

def grid_case(name, g0):
    trial = Trial(Tank.from_point(Point(g0=g0), 7), 40e-3, Detector())
    return calmodel.Case(name, trial, point=name)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_early_holds_lowest_q_first(order):
    # 3 and 1 uS left at code 4 both ring past the decision and hold 2; 20 uS left holds 3
    cases = [grid_case("a", 4 * LSB + 3e-6), grid_case("b", 4 * LSB + 20e-6), grid_case("c", 4 * LSB + 1e-6)]
    early = logic.early_holds([cases[k] for k in order])
    assert [name for _, name, _, _ in early] == ["a", "c"]
    assert [(code, pole) for _, _, code, pole in early] == [(2, 5), (2, 5)]
    # Q at code 2 is w0 C over the two steps and the few uS left
    assert early[0][0] == pytest.approx(6.4406e-3 / (2 * LSB + 3e-6), rel=1e-4)
    assert early[0][0] < early[1][0]


def test_early_holds_count_only_grid_cases():
    case = grid_case("a", 4 * LSB + 3e-6)
    case.point = None
    assert logic.early_holds([case]) == []
