import importlib.util
from pathlib import Path

import numpy as np
import pytest

from limqa import measure

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bankstep", ROOT / "benches" / "bankstep.py")
bankstep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bankstep)

PERIOD = bankstep.PERIOD


def record(amplitude, phase=0.3, stop=200e-9, step=27e-12):
    time = np.arange(0, stop, step)
    return time, amplitude(time) * np.sin(2 * np.pi * time / PERIOD + phase)


def test_tone_reads_amplitude_and_phase_on_a_coarse_grid():
    time, signal = record(lambda t: 0.012 + 0 * t, phase=0.3)
    _, amplitude, phase = bankstep.tone(time, signal + 0.9, 20e-9, 180e-9)
    assert np.allclose(amplitude, 0.012, rtol=3e-3)
    assert np.ptp(amplitude) < 1e-5 * 0.012
    assert np.allclose(phase, 0.3, atol=2e-3)


def test_tone_follows_a_decaying_step():
    time, signal = record(lambda t: 0.010 * (1 + 0.2 * np.exp(-t / 20e-9)))
    starts, amplitude, _ = bankstep.tone(time, signal, 0, 190e-9)
    expected = 0.010 * (1 + 0.2 * np.exp(-(starts + PERIOD / 2) / 20e-9))
    assert np.allclose(amplitude, expected, rtol=3e-3)


def test_cycles_are_whole_and_inside_the_window():
    time = np.arange(0, 100e-9, 27e-12)
    starts, grid = bankstep.cycle_grid(time, 10e-9, 50e-9)
    assert starts[0] >= 10e-9 and grid.max() < 50e-9
    assert np.allclose(np.diff(starts), PERIOD)
    with pytest.raises(measure.MeasureError):
        bankstep.cycle_grid(time, 10e-9, 150e-9)


def test_settle_time_is_the_end_of_the_last_cycle_outside():
    starts = np.arange(10) * PERIOD
    values = np.array([2.0, 1.5, 1.1, 1.02, 0.99, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert bankstep.settle_time(starts, values, 1.0, 0.015) == pytest.approx(4 * PERIOD)
    assert bankstep.settle_time(starts, np.ones(10), 1.0, 0.015) == 0.0


def test_a_record_that_ends_outside_the_band_has_no_settle_time():
    starts = np.arange(5) * PERIOD
    with pytest.raises(measure.MeasureError):
        bankstep.settle_time(starts, np.array([1.0, 1.0, 1.0, 1.0, 1.2]), 1.0, 0.015)


def test_value_at_picks_the_cycle_holding_the_time():
    starts = np.arange(4) * PERIOD
    values = np.array([1.0, 2.0, 3.0, 4.0])
    assert bankstep.value_at(starts, values, 1.5 * PERIOD) == 2.0
    with pytest.raises(measure.MeasureError):
        bankstep.value_at(starts, values, -PERIOD)


def test_changed_nodes_name_both_nodes_of_every_bit_that_changes():
    nodes = bankstep.changed_nodes(7, 8)
    assert len(nodes) == 8
    assert "xcore.xbank.node_b3" in nodes
    assert bankstep.changed_nodes(6, 9) == bankstep.changed_nodes(9, 6)
    assert bankstep.changed_nodes(0, 1) == ["xcore.xbank.node_a0", "xcore.xbank.node_b0"]


def test_cap_pins_step_once_at_the_step_time():
    lines = bankstep.cap_sources(1.8, 7, 8).splitlines()
    bit3 = next(line for line in lines if line.startswith("vcap3 "))
    bit0 = next(line for line in lines if line.startswith("vcap0 "))
    step = bankstep.STEP
    assert f"pwl(0 0 {step}n 0 {step + 1}n 1.8)" in bit3
    assert f"pwl(0 1.8 {step}n 1.8 {step + 1}n 0)" in bit0
    assert "rcap2 cap2_drive cap2 500" in lines
