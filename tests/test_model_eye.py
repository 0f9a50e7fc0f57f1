"""Model eyes: peak distortion, statistics and extrapolation"""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.edges import EdgePair, waveform  # noqa: E402
from model.eye import (EyeError, StatisticalEye, q_of_ber, worst_eye,  # noqa: E402
                       write_margin_ui)

UI = 125e-12
DT = 0.5e-12
SWING = 0.7


def cursor_pair(cursors, first, ramp=10e-12, rise_scale=1.0, fall_scale=1.0):
    """Edges whose pulse holds the given cursors flat over most of each UI.

    cursors[i] belongs to bit first + i; rise_scale and fall_scale stretch the two responses
    in time so that they differ.
    """
    levels = np.cumsum(cursors)
    start = first * UI - 20e-12
    times = start + DT * np.arange(int(((len(cursors) + 4) * UI) / DT))
    shapes = []
    for scale in (rise_scale, fall_scale):
        shape = np.zeros_like(times)
        previous = 0.0
        for index, level in enumerate(levels):
            shape += (level - previous) * np.clip((times / scale - (first + index) * UI) / ramp, 0, 1)
            previous = level
        shapes.append(shape)
    return EdgePair(DT, SWING * shapes[0], SWING * (1 - shapes[1]), 0.0, SWING, start=start)


def bump_pair(height, length=UI, ramp=DT, fall_height=None):
    """Crosstalk edges: the victim moves by height for one bit after a rising neighbour.

    With ramps of one grid step no sampling instant sees two of the neighbour's bits in part, so
    the worst case is the whole bump; a slower ramp gives less, since a fall follows only a rise.
    """
    fall_height = -height if fall_height is None else fall_height
    times = DT * np.arange(int(4 * UI / DT))
    shape = np.clip(times / ramp, 0, 1) - np.clip((times - length) / ramp, 0, 1)
    return EdgePair(DT, height * shape, fall_height * shape, 0.0, 0.0)


def brute_bounds(edges, phases, bits_before=4, bits_after=2, fixed=None, offset=0.0):
    """Least and largest value over every pattern, by superposing whole bit streams."""
    lowest = np.full(phases.size, np.inf)
    highest = np.full(phases.size, -np.inf)
    count = bits_before + 1 + bits_after
    for bits in itertools.product((0, 1), repeat=count):
        if fixed is not None and bits[bits_before] != fixed:
            continue
        for before in (0, 1):
            values = waveform(edges, bits, UI, offset - bits_before * UI, phases, before=before) - \
                (edges.low if fixed is None else 0.0)
            lowest = np.minimum(lowest, values)
            highest = np.maximum(highest, values)
    return lowest, highest


# hand-worked peak distortion

def test_worst_eye_of_known_cursors():
    print("cursors 0.05, 0.7 (main), 0.2, -0.05, 0.1 of a 0.7 V swing")
    victim = cursor_pair([0.05, 0.7, 0.2, -0.05, 0.1], -1)
    eye = worst_eye(victim, UI, 0.35)

    # the ones sink by the negative cursor, the zeros rise by the positive ones
    height = SWING * (0.7 - 0.05 - (0.05 + 0.2 + 0.1))
    print("height %.4f V (hand %.4f V), width %.3f UI" % (eye.height, height, eye.width_ui))
    assert eye.height == pytest.approx(height, abs=1e-6)
    assert 0.9 < eye.width_ui < 1.0
    assert 0 < eye.left < 20e-12 < UI - 10e-12 < eye.right


def test_worst_eye_matches_every_pattern_with_unequal_edges():
    print("a slow, stretched fall against every pattern of seven bits")
    victim = cursor_pair([0.05, 0.6, 0.25, -0.08, 0.18], -1, ramp=30e-12, fall_scale=1.25)
    eye = worst_eye(victim, UI, 0.35)

    phases = np.linspace(eye.left - 10e-12, eye.right + 10e-12, 80)
    ones, _ = brute_bounds(victim, phases, fixed=1)
    _, zeros = brute_bounds(victim, phases, fixed=0)
    open_phases = phases[(ones > 0.35) & (zeros < 0.35)]
    print("model %.2f..%.2f ps, patterns %.2f..%.2f ps, height %.4f against %.4f V"
          % (eye.left * 1e12, eye.right * 1e12, open_phases[0] * 1e12, open_phases[-1] * 1e12,
             eye.height, np.max(ones - zeros)))
    step = phases[1] - phases[0]
    assert open_phases[0] - step < eye.left < open_phases[0]
    assert open_phases[-1] < eye.right < open_phases[-1] + step
    assert eye.height == pytest.approx(np.max(ones - zeros), abs=2e-3)


# crosstalk

def test_crosstalk_takes_twice_its_peak_from_the_height():
    print("two neighbours of 40 and 30 mV for one bit each")
    victim = cursor_pair([0.05, 0.7, 0.2, -0.05, 0.1], -1)
    first = (bump_pair(0.04), 30e-12)
    second = (bump_pair(0.03), -20e-12)
    alone = worst_eye(victim, UI, 0.35).height
    both = worst_eye(victim, UI, 0.35, [first, second])
    swapped = worst_eye(victim, UI, 0.35, [second, first])
    print("height alone %.4f, with both %.4f, swapped %.4f V" % (alone, both.height, swapped.height))
    assert both.height == pytest.approx(alone - 2 * (0.04 + 0.03), abs=1e-6)
    assert swapped.height == pytest.approx(both.height, abs=1e-9)
    assert swapped.width_ui == pytest.approx(both.width_ui, abs=1e-9)


def test_worst_neighbour_is_picked_in_either_order():
    print("a neighbour that lifts 60 mV on its rise and only 10 mV on its fall")
    victim = cursor_pair([0.05, 0.7, 0.2, -0.05, 0.1], -1)
    uneven = (bump_pair(0.06, fall_height=-0.01), 30e-12)
    even = (bump_pair(0.02), 0.0)
    for order in ([uneven, even], [even, uneven]):
        eye = worst_eye(victim, UI, 0.35, order)
        print("height %.4f V" % eye.height)
        assert eye.height == pytest.approx(SWING * 0.3 - 0.07 - 0.04, abs=1e-6)


# statistics against counted patterns

def test_bathtub_counts_patterns():
    print("BER of the statistical eye without noise or jitter against counted patterns")
    victim = cursor_pair([0.1, 0.5, 0.3, -0.15, 0.25], -1, ramp=40e-12)
    eye = StatisticalEye(victim, UI, 0.35, jitter=0.0, noise=0.0, step=2e-12)
    phases, ber = eye.bathtub()

    # count errors of every pattern at every third instant, away from values near the threshold
    chosen = phases[::3]
    errors = np.zeros(chosen.size)
    near = np.zeros(chosen.size, dtype=bool)
    patterns = list(itertools.product((0, 1), repeat=8))
    for bits in patterns:
        values = waveform(victim, bits[1:], UI, -4 * UI, chosen, before=bits[0])
        near |= np.abs(values - 0.35) < 0.0015
        errors += (values < 0.35) if bits[5] else (values > 0.35)
    counted = errors / len(patterns)
    checked = int(np.count_nonzero(~near))
    assert np.allclose(ber[::3][~near], counted[~near], atol=1e-9)
    print("%d instants checked" % checked)
    assert checked > 10


def test_height_at_1e3_follows_the_noise():
    print("one bit pattern class, 3 mV noise: the 1e-3 height is the worst less 2 Q sigma")
    victim = cursor_pair([1.0], 0)
    eye = StatisticalEye(victim, UI, 0.35, jitter=0.0, noise=3e-3)
    expected = SWING - 2 * q_of_ber(1e-3) * 3e-3
    print("height %.4f V, hand %.4f V" % (eye.at(1e-3).height, expected))
    assert eye.at(1e-3).height == pytest.approx(expected, abs=0.5e-3)
    extrapolated = SWING - 2 * q_of_ber(1e-15) * 3e-3
    assert eye.at(1e-15).height == pytest.approx(extrapolated, abs=0.5e-3)


# Q-scale extrapolation

def test_extrapolation_of_pure_random_jitter():
    print("ideal eye, 2 ps rms random jitter, no noise")
    times = -20e-12 + 0.25e-12 * np.arange(800)
    shape = np.clip(times / 0.25e-12, 0, 1)
    victim = EdgePair(0.25e-12, shape, 1 - shape, 0.0, 1.0, start=-20e-12)
    sigma = 2e-12
    eye = StatisticalEye(victim, UI, 0.5, jitter=sigma, noise=0.0, step=0.25e-12)

    # a bit has a neighbour that differs half the time, so 1e-3 lies where the tail holds 2e-3
    at_1e3 = UI - 2 * q_of_ber(2e-3) * sigma
    at_1e15 = at_1e3 - 2 * (q_of_ber(1e-15) - q_of_ber(1e-3)) * sigma
    width_1e3 = eye.at(1e-3).width_ui * UI
    width_1e15 = eye.at(1e-15).width_ui * UI
    print("Q(1e-15) %.3f; width at 1e-3 %.3f ps (hand %.3f), at 1e-15 %.3f ps (hand %.3f, W - 2 Q sigma %.3f)"
          % (q_of_ber(1e-15), width_1e3 * 1e12, at_1e3 * 1e12, width_1e15 * 1e12, at_1e15 * 1e12,
             (UI - 2 * 7.94 * sigma) * 1e12))
    assert q_of_ber(1e-15) == pytest.approx(7.94, abs=0.01)
    assert width_1e3 == pytest.approx(at_1e3, abs=0.2e-12)
    assert width_1e15 == pytest.approx(at_1e15, abs=0.2e-12)
    assert width_1e15 == pytest.approx(UI - 2 * 7.94 * sigma, abs=1e-12)


def test_noise_moves_the_edges_through_the_slope():
    print("3 mV noise on a 1 V edge of 30 ps, no jitter")
    times = -20e-12 + 0.25e-12 * np.arange(800)
    shape = np.clip(times / 30e-12, 0, 1)
    victim = EdgePair(0.25e-12, shape, 1 - shape, 0.0, 1.0, start=-20e-12)
    eye = StatisticalEye(victim, UI, 0.5, jitter=0.0, noise=3e-3, step=0.25e-12)
    sigma = 3e-3 * 30e-12
    moved = eye.at(1e-3).width_ui * UI - eye.at(1e-15).width_ui * UI
    print("sigma %.3f ps, moved %.3f ps" % (eye.sigma_time * 1e12, moved * 1e12))
    assert eye.sigma_time == pytest.approx(sigma, rel=1e-6)
    assert moved == pytest.approx(2 * (q_of_ber(1e-15) - q_of_ber(1e-3)) * sigma, rel=1e-6)


# write margin

def test_write_margin_arithmetic():
    print("0.60 UI at 1e-15 less 15 ps of setup and hold")
    assert write_margin_ui(0.60, UI) == pytest.approx(0.48)
    assert write_margin_ui(0.60, UI, setup_hold=30e-12) == pytest.approx(0.36)
    with pytest.raises(EyeError):
        write_margin_ui(float("nan"), UI)


def test_garbled_eye_input_raises():
    victim = cursor_pair([1.0], 0)
    with pytest.raises(EyeError):
        worst_eye(victim, UI, 0.35, [victim])
    with pytest.raises(EyeError):
        worst_eye(victim, -UI, 0.35)
    with pytest.raises(EyeError):
        StatisticalEye(victim, UI, 0.35, noise=-1.0)
    with pytest.raises(EyeError):
        StatisticalEye(victim, UI, 0.35).at(0.7)
