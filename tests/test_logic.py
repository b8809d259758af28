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
    failures, unknowns, early, extra = logic.run(points(), tmp_path)
    assert (failures, unknowns) == (0, 0)
    assert misses(capsys) == []
    assert all(case_name.split("_")[0] in ("tt", "ss", "ff") for _, case_name, _, _ in early)
    assert extra == pytest.approx(0.0)


def planted(tmp_path, name):
    rtl = tmp_path / "rtl" / "limqa_cal.sv"
    rtl.parent.mkdir()
    rtl.write_text(RTL)
    patch = ROOT / "tests" / "faults" / name
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    return rtl


def test_planted_back_off_of_one_is_caught(tmp_path, capsys):
    rtl = planted(tmp_path, "cal_back_off_of_one.patch")
    failures, _, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any("expected" in line for line in misses(capsys))


# Listed miss: at the 12 uV residual the centre sweep's twentieth-of-a-code steps hold no tie
# close enough for the fault to lose the best code; the fault is caught by its trial codes.
@pytest.mark.xfail(reason="no centre-sweep tie close enough at the 12 uV residual", strict=False)
def test_planted_coarse_without_overlap_is_caught(tmp_path, capsys):
    rtl = planted(tmp_path, "cal_coarse_without_overlap.patch")
    failures, _, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    found = misses(capsys)
    assert any("capacitor trials" in line for line in found)
    # a near tie in the centre sweep loses the best code
    assert any(line.startswith("miss sweep_") and "further from 915 MHz" in line for line in found)


def test_restart_that_keeps_the_old_code_is_caught(tmp_path, capsys):
    block = RTL[RTL.index("end else if (state == IDLE || restart) begin"):]
    block = block[:block.index("end else begin")]
    rtl = patched_rtl(tmp_path, block, block.replace("      code      <= 5'd0;\n", ""))
    failures, _, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any("during the calibration" in line for line in misses(capsys))


def test_start_ignored_while_auto_zeroing_is_caught(tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "end else if (state == IDLE || restart) begin",
                      "end else if (state == IDLE || (restart && state != ZERO)) begin")
    failures, _, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any(line.startswith("miss start_reset_release") for line in misses(capsys))


def test_ring_check_that_never_stops_is_caught(tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "            if (det_sync) begin\n              state    <= HOLD;",
                      "            if (1'b0) begin\n              state    <= HOLD;")
    failures, _, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any(line.startswith("miss onset_1_track") for line in misses(capsys))


def test_cmp_falling_with_az_low_is_caught(tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "          cmp         = 1'b1;", "          cmp         = (phase < PhaseSourceOff);")
    failures, _, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any("cmp moved" in line for line in misses(capsys))


def test_searched_code_lost_on_restart_is_caught(tmp_path, capsys):
    rtl = patched_rtl(tmp_path, "      if (!track || error) searched <= 1'b0;", "      searched <= 1'b0;")
    failures, _, _, _ = logic.run(points(), tmp_path / "run", rtl=rtl)
    assert failures > 0
    assert any(line.startswith("miss start_track_after_done") for line in misses(capsys))


# tables and log

def test_start_before_the_first_cycle_is_written_as_minus_one(tmp_path):
    tank = Tank.from_point(Point(), 7)
    case = calmodel.Case("start_early", Trial(tank, 40e-3, Detector()), first=Trial(tank, 40e-3, Detector()),
                         start_cycle=-1)
    logic.write_tables([case], tmp_path)
    words = (tmp_path / "controls.hex").read_text().split()
    assert len(words) == 17
    assert words[5] == "ffffffff"
    assert words[8] == f"{calmodel.NO_CYCLE:08x}"


def test_negative_residual_is_written_as_twos_complement(tmp_path):
    tank = Tank.from_point(Point(), 7)
    tables = calmodel.CapTables(tuple(range(16)), tuple(range(16, 32)))
    case = calmodel.Case("track", Trial(tank, 40e-3, Detector()), track=1, tables=tables, residual=-100000)
    logic.write_tables([case], tmp_path)
    words = (tmp_path / "controls.hex").read_text().split()
    assert int(words[15], 16) == 2 ** 32 - 100000
    rect = (tmp_path / "rect.hex").read_text().split()
    assert [int(word, 16) for word in rect] == list(range(32))


def test_incomplete_log_fails():
    text = ("RESULT 0 done 1 code 3 error 0 narrow 3 wide 0 cap 7 first 99 99 99 99 99 trials 16 8 4 6 5 "
            "first_pairs" + " 99" * 12 + " pairs 5 10 9 13 8 11 8 8 8 9 7 8\nUNKNOWN 0\n")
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
