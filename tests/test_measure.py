"""Tests of the waveform measurements."""

import numpy as np
import pytest

from zss import measure
from zss.prbs import prbs7

UI = 125e-12


def test_crossings_rising_and_falling():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(times, values, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert measure.crossings(times, values, 0.25, -1) == pytest.approx([1.75, 3.75])
    assert len(measure.crossings(times, values, 0.25)) == 4


def test_crossings_garbled_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert list(bits[:127]) == list(bits[127:])
    assert bits[:127].sum() == 64
    assert max(len(run) for run in "".join(map(str, bits[:127])).split("0")) == 7
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_compare_bits_finds_shift_and_counts_errors():
    pattern = prbs7(127)
    received = np.roll(np.tile(pattern, 2), -40)[:130].copy()
    assert measure.compare_bits(received, pattern) == (40, 0, 130)
    received[10] ^= 1
    received[99] ^= 1
    assert measure.compare_bits(received, pattern) == (40, 2, 130)


def test_compare_bits_counts_a_slip():
    pattern = prbs7(127)
    stream = np.tile(pattern, 2)
    slipped = np.concatenate((stream[:60], stream[61:128]))
    shift, errors, compared = measure.compare_bits(slipped, pattern)
    assert errors > 10 and compared == 127


def test_compare_bits_garbled_input_fails():
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits([], prbs7(127))
    with pytest.raises(measure.MeasurementError):
        measure.compare_bits([0, 2, 1], prbs7(127))


def _nrz(bits, rise, offset=0.0, high=1.0, jitter=0.0):
    """A trapezoidal NRZ waveform with linear edges; every other edge is late by jitter."""
    times, values = [0.0], [bits[0] * high]
    for index in range(1, len(bits)):
        edge = index * UI + offset + (jitter if index % 2 else 0.0)
        times += [edge - rise / 2, edge + rise / 2]
        values += [bits[index - 1] * high, bits[index] * high]
    times.append(len(bits) * UI + offset + 2 * rise)
    values.append(bits[-1] * high)
    return np.array(times), np.array(values)


def test_eye_width_is_the_crossing_spread():
    bits = prbs7(127)
    times, values = _nrz(bits, 25e-12, high=0.6, jitter=20e-12)
    centres = (np.arange(2, 125) + 0.5) * UI
    height, width, shift = measure.eye(times, values, centres, bits[2:125], 0.3, UI, points=250)
    assert width == pytest.approx(1 - 20e-12 / UI, abs=0.01)
    assert height == pytest.approx(0.6, abs=0.01)
    assert shift == pytest.approx(10e-12, abs=1e-12)


def test_eye_recentres_an_offset_eye():
    bits = prbs7(127)
    times, values = _nrz(bits, 50e-12, offset=30e-12)
    centres = (np.arange(2, 125) + 0.5) * UI
    height, width, shift = measure.eye(times, values, centres, bits[2:125], 0.5, UI, points=250)
    assert width == pytest.approx(1.0, abs=0.01)
    assert shift == pytest.approx(30e-12, abs=1.5e-12)
    assert height == pytest.approx(1.0, abs=0.01)


def test_eye_height_is_the_worst_bit():
    bits = prbs7(127)
    times, values = _nrz(bits, 20e-12)
    centres = (np.arange(2, 125) + 0.5) * UI
    weak = np.nonzero(bits[2:125] == 1)[0][5] + 2
    times = np.sort(np.concatenate((times, np.linspace((weak - 1) * UI, (weak + 2) * UI, 301))))
    values = np.interp(times, *_nrz(bits, 20e-12))
    window = (times > weak * UI - 12e-12) & (times < (weak + 1) * UI + 12e-12)
    values[window] = np.minimum(values[window], 0.7)
    height, width, _ = measure.eye(times, values, centres, bits[2:125], 0.5, UI, points=250)
    assert height == pytest.approx(0.7, abs=0.01)
    low = measure.eye(times, 1.0 - values, centres, 1 - bits[2:125], 0.5, UI, points=250)[0]
    assert low == pytest.approx(0.7, abs=0.01)


def test_eye_closed_and_garbled():
    bits = prbs7(127)
    times, values = _nrz(bits, 20e-12)
    centres = (np.arange(2, 125) + 0.5) * UI
    assert measure.eye(times, values, centres, 1 - bits[2:125], 0.5, UI)[:2] == (0.0, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.eye(times, values, centres[:3], bits[2:5], 0.5, UI)
    with pytest.raises(measure.MeasurementError):
        measure.eye(times, values, centres, np.ones(123, dtype=int), 0.5, UI)


def test_energy_of_a_constant_and_a_ramp():
    times = np.linspace(0, 1e-9, 101)
    assert measure.energy(times, np.full(101, 2e-3), 0.7, 0.0, 1e-9) == pytest.approx(1.4e-12)
    ramp = times / 1e-9 * 1e-3
    assert measure.energy(times, ramp, 1.0, 0.0, 1e-9) == pytest.approx(0.5e-12)
    assert measure.energy(times, ramp, 1.0, 0.5e-9, 1e-9) == pytest.approx(0.375e-12)
    with pytest.raises(measure.MeasurementError):
        measure.energy(times, ramp, 1.0, 0.0, 2e-9)


def test_code_steps_catches_a_backward_step():
    delays = np.arange(256) * 1.0
    assert measure.code_steps(delays) == (255.0, 1.0, 1.0)
    delays[128] -= 1.5
    full, least, largest = measure.code_steps(delays)
    assert least == pytest.approx(-0.5) and largest == pytest.approx(2.5)
    assert measure.code_steps(delays[::-1])[1] == pytest.approx(-2.5)
    with pytest.raises(measure.MeasurementError):
        measure.code_steps([1.0])


def test_paired_delays_measure_past_a_period():
    pad = np.arange(10) * 250.0
    clock = pad[:8] + 300.0
    assert measure.paired_delays(pad, clock, [0.0, 490.0]) == pytest.approx([300.0, 300.0])
    late = clock.copy()
    late[2:] += 40.0
    assert measure.paired_delays(pad, late, [0.0, 490.0]) == pytest.approx([300.0, 340.0])
    with pytest.raises(measure.MeasurementError):
        measure.paired_delays(pad, clock, [2000.0])
    with pytest.raises(measure.MeasurementError):
        measure.paired_delays(pad[:3], clock, [0.0])


def test_nearest_code_picks_the_first_target_in_range():
    codes = [0, 128, 255]
    delays = np.array([300.0, 428.0, 555.0])
    assert measure.nearest_code(codes, delays, [338.2, 462.2]) == 38
    assert measure.nearest_code(codes, delays, [462.2, 338.2]) == 38
    assert measure.nearest_code(codes, delays, [87.5, 462.2]) == 162
    with pytest.raises(measure.MeasurementError):
        measure.nearest_code(codes, delays, [100.0])
    with pytest.raises(measure.MeasurementError):
        measure.nearest_code([0, 0], [1.0, 2.0], [1.5])


def test_interleave_orders_by_time():
    streams = [([1.0, 3.0], [1, 0]), ([2.0, 4.0], [0, 1])]
    assert list(measure.interleave(streams)) == [1, 0, 0, 1]
    assert list(measure.interleave(streams[::-1])) == [1, 0, 0, 1]
    with pytest.raises(measure.MeasurementError):
        measure.interleave([([1.0], [1, 0])])
    with pytest.raises(measure.MeasurementError):
        measure.interleave([])
