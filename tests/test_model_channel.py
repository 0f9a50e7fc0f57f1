"""Channel pulse against its S21"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zss.channel import filtered  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LIMIT = 0.01


def load(name):
    path = CASES / name
    if not path.is_file():
        pytest.fail("fixture %s missing; make it with tests/cases/make_channel_s21.py" % name)
    data = np.loadtxt(path, delimiter=",", comments="#", skiprows=2)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        pytest.fail("fixture %s is garbled" % name)
    return data


def test_pulse_through_s21_matches_the_transient():
    print("strobe line between 50 ohm ends: source pulse through S21 against the simulated far end")
    s21 = load("channel_s21.csv")
    step = load("channel_step.csv")
    times, source, far = step[:, 0], step[:, 1], step[:, 2]

    # the far-end voltage is half of S21 times the open-circuit source
    transfer = (s21[:, 1] + 1j * s21[:, 2]) / 2
    result = filtered(times, source, s21[:, 0], transfer)
    swing = np.max(far) - np.min(far)
    error = np.max(np.abs(result - far)) / swing
    print("settled %.4f V, worst difference %.3f %% of it (limit %.1f %%)" % (swing, 100 * error, 100 * LIMIT))
    assert 0.35 < swing < 0.45
    assert error < LIMIT

    # the same S21 a 10 ps shift later would not pass
    shifted = transfer * np.exp(-2j * np.pi * s21[:, 0] * 10e-12)
    assert np.max(np.abs(filtered(times, source, s21[:, 0], shifted) - far)) / swing > 10 * LIMIT
