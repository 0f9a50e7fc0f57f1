"""Model against transistor figures"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.compare import CompareError, error_pct, overlay_pct  # noqa: E402


def test_overlay_of_an_offset_and_a_sine():
    print("a 20 mV offset and a 30 mV sine on a 0.5 V swing")
    times = np.linspace(0, 1e-9, 1001)
    reference = 0.5 * (times > 0.3e-9)
    assert overlay_pct(times, reference + 0.02, reference, 0.5, 0, 1e-9) == pytest.approx(4.0)
    sine = reference + 0.03 * np.sin(2 * np.pi * times / 0.1e-9)
    assert overlay_pct(times, sine, reference, 0.5, 0, 1e-9) == pytest.approx(100 * 0.03 / np.sqrt(2) / 0.5, rel=1e-3)


def test_overlay_uses_only_its_window_and_weighs_time():
    times = np.concatenate((np.linspace(0, 0.5e-9, 11), np.linspace(0.51e-9, 1e-9, 500)))
    model = np.where(times <= 0.5e-9, 0.1, 0.0)
    reference = np.zeros_like(times)
    # the error lies in the first half only, held on ten samples against five hundred later ones
    assert overlay_pct(times, model, reference, 1.0, 0, 1e-9) == pytest.approx(100 * np.sqrt(0.5 * 0.01), rel=0.02)
    assert overlay_pct(times, model, reference, 1.0, 0.6e-9, 1e-9) == pytest.approx(0.0)


def test_error_sign_and_size():
    assert error_pct(330.0, 300.0) == pytest.approx(10.0)
    assert error_pct(270.0, 300.0) == pytest.approx(-10.0)
    assert error_pct(-0.9, -1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("change", ["nan", "length", "window", "swing", "times"])
def test_garbled_overlay_input_raises(change):
    times = np.linspace(0, 1e-9, 101)
    model = np.zeros(101)
    reference = np.zeros(101)
    swing, start, stop = 0.5, 0.0, 1e-9
    if change == "nan":
        model[3] = np.nan
    elif change == "length":
        model = model[:-1]
    elif change == "window":
        stop = 2e-9
    elif change == "swing":
        swing = 0.0
    else:
        times = times[::-1]
    with pytest.raises(CompareError):
        overlay_pct(times, model, reference, swing, start, stop)


def test_error_against_zero_raises():
    with pytest.raises(CompareError):
        error_pct(1.0, 0.0)
