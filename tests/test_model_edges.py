"""Model edge responses"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.edges import EdgeError, EdgePair, pulse, waveform  # noqa: E402

UI = 125e-12
DT = 1e-12


def ramp_pair(rise_time=20e-12, fall_time=40e-12, low=0.1, high=0.8, length=300):
    times = DT * np.arange(length)
    rise = low + (high - low) * np.clip(times / rise_time, 0, 1)
    fall = high - (high - low) * np.clip(times / fall_time, 0, 1)
    return EdgePair(DT, rise, fall, low, high)


# superposition of linear ramps

def test_waveform_of_unequal_ramps():
    print("1 0 1 1 0 with a 20 ps rise and a 40 ps fall")
    edges = ramp_pair()
    times = np.array([0, 10, 130, 145, 165, 270, 510, 520, 560]) * 1e-12
    values = waveform(edges, [1, 0, 1, 1, 0], UI, 0.0, times)
    expected = [0.1, 0.45, 0.8 - 0.7 * 5 / 40, 0.8 - 0.7 * 20 / 40, 0.1,
                0.8, 0.8 - 0.7 * 10 / 40, 0.8 - 0.7 * 20 / 40, 0.1]
    print(np.round(values, 4))
    assert np.allclose(values, expected, atol=1e-9)


def test_overlapping_edges_add():
    print("a 40 ps fall still moving when the next rise starts, 30 ps bits")
    values = waveform(ramp_pair(), [1, 0, 1], 30e-12, 0.0, np.array([65e-12, 70e-12]))
    assert np.allclose(values, [0.1 + 0.7 - 0.7 * 35 / 40 + 0.7 * 5 / 20, 0.45], atol=1e-9)


def test_waveform_starts_from_the_level_before():
    edges = ramp_pair()
    times = np.array([-50e-12, 300e-12])
    assert np.allclose(waveform(edges, [1, 1], UI, 0.0, times, before=1), [0.8, 0.8])
    assert np.allclose(waveform(edges, [1, 1], UI, 0.0, times, before=0), [0.1, 0.8])


def test_pulse_is_one_bit_long():
    print("pulse of a 20 ps rise and 40 ps fall")
    times, values = pulse(ramp_pair(), UI)
    assert values[np.searchsorted(times, 60e-12)] == pytest.approx(0.8)
    assert values[np.searchsorted(times, 145e-12)] == pytest.approx(0.8 - 0.7 * 20 / 40)
    assert values[-1] == pytest.approx(0.1)


def test_crossing_and_slope():
    edges = ramp_pair()
    # the rise crosses the middle at 10 ps and the fall at 20 ps
    assert edges.crossing(0.45) == pytest.approx(15e-12, abs=1e-15)
    assert edges.slope(0.45) == pytest.approx(0.7 / 40e-12, rel=1e-6)


def test_resampled_traces_keep_their_times():
    times = np.array([-10e-12, 0.0, 3e-12, 20e-12, 200e-12])
    edges = EdgePair.sampled(1e-12, -5e-12, 150e-12, times, [0, 0, 0.3, 1, 1], times, [1, 1, 0.7, 0, 0], 0.0, 1.0)
    assert edges.start == pytest.approx(-5e-12)
    assert edges.rise_step(3e-12) == pytest.approx(0.3)

    # a trace that stops early or holds NaN raises
    with pytest.raises(ValueError):
        EdgePair.sampled(1e-12, -5e-12, 250e-12, times, [0, 0, 0.3, 1, 1], times, [1, 1, 0.7, 0, 0], 0.0, 1.0)
    with pytest.raises(ValueError):
        EdgePair.sampled(1e-12, -5e-12, 150e-12, times, [0, 0, np.nan, 1, 1], times, [1, 1, 0.7, 0, 0], 0.0, 1.0)


# garbled input

@pytest.mark.parametrize("change", ["nan", "short", "unsettled", "mismatch", "dt"])
def test_garbled_edges_raise(change):
    times = DT * np.arange(100)
    rise = np.clip(times / 20e-12, 0, 1)
    fall = 1 - rise
    dt = DT
    if change == "nan":
        rise[50] = np.nan
    elif change == "short":
        rise, fall = rise[:3], fall[:3]
    elif change == "unsettled":
        rise = np.clip(times / 200e-12, 0, 1)
    elif change == "mismatch":
        fall = fall[:-1]
    else:
        dt = -1e-12
    with pytest.raises(EdgeError):
        EdgePair(dt, rise, fall, 0.0, 1.0)


def test_garbled_bits_raise():
    with pytest.raises(EdgeError):
        waveform(ramp_pair(), [0, 2, 1], UI, 0.0, [0.0])
    with pytest.raises(EdgeError):
        waveform(ramp_pair(), [], UI, 0.0, [0.0])
