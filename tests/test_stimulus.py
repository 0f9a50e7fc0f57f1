"""Tests of the bench sources."""

import numpy as np
import pytest

from zss.stimulus import pwl_bits, pwl_clock, pwl_line


def test_pwl_bits_edges_and_levels():
    points = pwl_bits([0, 1, 1, 0], 100e-12, 0.0, 0.0, 0.7, 12e-12)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[1] == pytest.approx((90e-12, 0.0))
    assert points[2] == pytest.approx((110e-12, 0.7))
    assert points[3][1] == 0.7 and points[4][1] == 0.0
    assert points[4][0] - points[3][0] == pytest.approx(20e-12)


def test_pwl_clock_starts_rising():
    points = pwl_clock(250e-12, 1e-9, 2e-9, 0.0, 0.7, 15e-12)
    levels = [value for _, value in points]
    assert levels[0] == 0.0 and levels[2] == 0.7
    middle = [(a[0] + b[0]) / 2 for a, b in zip(points[1::2], points[2::2])]
    assert middle[0] == pytest.approx(1e-9)
    assert np.diff(middle) == pytest.approx([125e-12] * (len(middle) - 1))


def test_pwl_line_with_series_resistor():
    text = pwl_line("a", "node", [(0.0, 0.0), (1e-12, 0.7)], series=100)
    assert "Va node_src 0 PWL(0.000p 0 1.000p 0.7)" in text
    assert "Ra node_src node 100" in text


def test_pwl_line_keeps_picoseconds_late_in_a_run():
    text = pwl_line("a", "node", [(10.525e-9, 0.0), (123.4567e-9, 0.7)])
    assert "10525.000p 0" in text and "123456.700p 0.7" in text
