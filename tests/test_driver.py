"""Driver output resistance, code decoding and impedance error"""

import sys
from pathlib import Path

import numpy as np
import pytest

from zss import driver

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lanedecks  # noqa: E402

VDD = 0.7


def sweep(ohms, side, points=41):
    """Pad sweep of an ideal resistor to the rail, as the driver sources it."""
    vpad = np.linspace(0.0, VDD, points)
    current = (VDD - vpad) / ohms if side == "up" else -vpad / ohms
    return vpad, current


def table(up, down):
    return {"up": {0.2: up, 0.5: up, 0.8: up}, "down": {0.2: down, 0.5: down, 0.8: down}}


def test_resistor_gives_its_value_at_every_point():
    for side, ohms in (("up", 48.0), ("down", 53.0)):
        vpad, current = sweep(ohms, side)
        result = driver.output_resistance(vpad, current, VDD, side)
        assert sorted(result) == [0.2, 0.5, 0.8]
        for value in result.values():
            assert value == pytest.approx(ohms, rel=1e-9)


def test_nonlinear_driver_reads_each_fraction():
    # pull-down whose resistance rises with pad voltage, 40 ohm at 0 V and 60 ohm at vdd
    vpad = np.linspace(0.0, VDD, 701)
    ohms = 40.0 + 20.0 * vpad / VDD
    result = driver.output_resistance(vpad, -vpad / ohms, VDD, "down")
    assert result[0.2] == pytest.approx(44.0, rel=1e-3)
    assert result[0.5] == pytest.approx(50.0, rel=1e-3)
    assert result[0.8] == pytest.approx(56.0, rel=1e-3)


def test_swapped_side_or_sign_fails():
    vpad, current = sweep(50.0, "up")
    with pytest.raises(driver.MeasurementError):
        driver.output_resistance(vpad, current, VDD, "down")
    with pytest.raises(driver.MeasurementError):
        driver.output_resistance(vpad, -current, VDD, "up")


def test_garbled_sweep_fails():
    vpad, current = sweep(50.0, "up")
    with pytest.raises(driver.MeasurementError):
        driver.output_resistance(vpad, current[:-1], VDD, "up")
    with pytest.raises(driver.MeasurementError):
        driver.output_resistance(vpad[::-1], current, VDD, "up")
    broken = current.copy()
    broken[10] = np.nan
    with pytest.raises(driver.MeasurementError):
        driver.output_resistance(vpad, broken, VDD, "up")
    with pytest.raises(driver.MeasurementError):
        driver.output_resistance(vpad[:10], current[:10], VDD, "up")
    with pytest.raises(driver.MeasurementError):
        driver.output_resistance(vpad, current, VDD, "sideways")


def test_leg_levels_match_the_decks():
    for code in range(driver.CODE_MAX + 1):
        assert driver.leg_levels(code) == lanedecks.leg_selects(code)
    assert driver.leg_levels(45) == [True] * 5 + [False] * 3 + [True, False, True]


def test_garbled_code_fails():
    for code in (-1, 72, 3.5, "8", None, True):
        with pytest.raises(driver.MeasurementError):
            driver.leg_levels(code)


def test_deck_holds_every_pair_and_side():
    conditions = {"header": "header.sp", "netlist": "netlist.sp", "vdd": VDD}
    text = driver.deck(conditions, [(71, 64), (1, 45)])
    assert text.count("zss_drv") == 4
    assert "Xdup0 high high " + "high " * 11 + "high " * 8 + "0 0 0 padup0" in text
    assert "Xddown1 0 high " + "0 " * 10 + "high " + "high " * 5 + "0 " * 3 + "high 0 high paddown1" in text
    assert text.rstrip().endswith(".end")
    assert "echo ZSS_DONE" in text


def test_code_zero_or_no_pair_fails_before_simulating(tmp_path):
    conditions = {"header": "header.sp", "netlist": "netlist.sp", "vdd": VDD}
    with pytest.raises(driver.MeasurementError):
        driver.resistances(conditions, tmp_path, [(0, 40)])
    with pytest.raises(driver.MeasurementError):
        driver.resistances(conditions, tmp_path, [])
    with pytest.raises(driver.MeasurementError):
        driver.resistances(conditions, tmp_path, [(40, 72)])


def test_impedance_error_known_answer():
    assert driver.impedance_error_pct(53.0, 48.0) == pytest.approx(6.0)
    assert driver.impedance_error_pct(50.0, 50.0) == pytest.approx(0.0)
    assert driver.impedance_error_pct(100.0, 50.0) == pytest.approx(100.0)


def test_impedance_error_takes_the_worse_side_in_both_orders():
    assert driver.impedance_error_pct(44.0, 52.0) == pytest.approx(12.0)
    assert driver.impedance_error_pct(52.0, 44.0) == pytest.approx(12.0)
    assert driver.impedance_error_pct(57.0, 49.0) == pytest.approx(14.0)
    assert driver.impedance_error_pct(49.0, 57.0) == pytest.approx(14.0)


def test_impedance_error_with_garbled_input_fails():
    for bad in (None, "fifty", float("nan"), float("inf"), 0.0, -50.0, True, [50.0]):
        with pytest.raises(driver.MeasurementError):
            driver.impedance_error_pct(bad, 50.0)
        with pytest.raises(driver.MeasurementError):
            driver.impedance_error_pct(50.0, bad)


def test_code_steps_known_answer():
    # conductance in eighths of a leg, so each step is 1 / (code + 1) of the resistance
    codes = np.arange(1, 72)
    steps = driver.code_steps(400.0 * 8 / codes)
    assert steps[38] == pytest.approx(1 / 40)
    assert steps[39] == pytest.approx(1 / 41)
    assert np.all(steps > 0)
    # a code that weakens the driver reads negative
    assert driver.code_steps([60.0, 58.0, 59.0])[1] < 0


def test_code_steps_with_garbled_input_fails():
    for bad in ([50.0], [50.0, float("nan")], [50.0, -1.0], [[50.0, 49.0]]):
        with pytest.raises(driver.MeasurementError):
            driver.code_steps(bad)
