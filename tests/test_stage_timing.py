# Stage timing measurement tests
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("stage_timing", ROOT / "benches" / "stage_timing.py")
stage_timing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage_timing)


def ramp_wave():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where((time > 200e-12) & (time < 600e-12), 0.7, 0.0)
    return time, wave


def test_crossings_find_both_edges_in_order():
    time, wave = ramp_wave()
    rising = stage_timing.crossings(time, wave, 0.35, +1)
    falling = stage_timing.crossings(time, wave, 0.35, -1)
    assert rising == pytest.approx([200.5e-12], abs=1e-12)
    assert falling == pytest.approx([600.5e-12], abs=1e-12)
    assert len(stage_timing.crossings(time, wave, 0.35)) == 2


def test_margins_pick_the_worst_of_each_side():
    clock = [300e-12, 800e-12]
    data = [250e-12, 390e-12, 720e-12, 850e-12]
    setup, hold = stage_timing.margins(data, clock, 250e-12)
    assert setup == pytest.approx(50e-12)
    assert hold == pytest.approx(50e-12)
    setup, hold = stage_timing.margins(data[::-1], clock[::-1], 250e-12)
    assert setup == pytest.approx(50e-12)
    assert hold == pytest.approx(50e-12)


def test_margins_tell_setup_from_hold():
    setup, hold = stage_timing.margins([100e-12, 400e-12], [130e-12], 500e-12)
    assert setup == pytest.approx(30e-12)
    assert hold == pytest.approx(270e-12)


def test_bit_errors_catch_a_wrong_bit():
    time = np.linspace(0, 2e-9, 2001)
    output = np.where(time > 1e-9, 0.7, 0.0)
    decisions = [100e-12, 1100e-12]
    clock = [500e-12, 1500e-12]
    assert stage_timing.bit_errors(time, output, clock, decisions, [0, 1], 0.35, 100e-12) == (2, 0)
    assert stage_timing.bit_errors(time, output, clock, decisions, [1, 1], 0.35, 100e-12) == (2, 1)


@pytest.mark.parametrize("time, wave", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
])
def test_crossings_reject_garbled_input(time, wave):
    with pytest.raises(stage_timing.MeasurementError):
        stage_timing.crossings(time, wave, 0.35)


def test_margins_reject_missing_edges():
    with pytest.raises(stage_timing.MeasurementError):
        stage_timing.margins([], [1e-9], 250e-12)
    with pytest.raises(stage_timing.MeasurementError):
        stage_timing.margins([1e-9], [], 250e-12)
    with pytest.raises(stage_timing.MeasurementError):
        stage_timing.margins([1e-9], [5e-9], 250e-12)
