"""Tests of the testbench's ZQ block and duty detector."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

from analog import synthetic_duty, synthetic_zq  # noqa: E402
from writecal import (DutyDetector, SectionError, ZqComparator, duty_balance, duty_root, duty_signed,  # noqa: E402
                      ideal_down, ideal_up, trim_offset_mv, trim_signed, twos_signed, validate, validate_duty,
                      validate_zq)
from writecal_on_model import SimulationError, check_result, read_calibration  # noqa: E402


def quiet_zq(**changes):
    zq = synthetic_zq("tt", noise_mv=0.0, **changes)
    return zq


def test_codes_signed():
    assert trim_signed(0x45) == -5 and trim_signed(0x05) == 5
    assert duty_signed(0x13) == -3 and duty_signed(0x0F) == 15
    assert twos_signed(0x31, 6) == -15 and twos_signed(16, 6) == 16


def test_zq_comparator_offset_and_trim():
    zq = quiet_zq(offset_mv=5.0)
    comparator = ZqComparator(zq, 1)
    assert comparator.decide(1, 1, 0, 0, 0, 0) == 1
    assert comparator.decide(1, 1, 0, 0, 0, 0x42) == 1       # -4 mV leaves +1 mV
    assert comparator.decide(1, 1, 0, 0, 0, 0x43) == 0       # -6 mV leaves -1 mV
    assert comparator.decide(1, 1, 0, 0, 0, 0x03) == 1
    assert trim_offset_mv(zq, -3) == pytest.approx(-6.0)
    assert comparator.decide(0, 1, 0, 0, 0, 0) == 0


def test_zq_comparator_reads_the_right_table():
    zq = quiet_zq(offset_mv=0.0)
    comparator = ZqComparator(zq, 1)
    up = ideal_up(zq)
    assert comparator.decide(1, 0, 0, up, 0, 0) == 1
    assert comparator.decide(1, 0, 0, up - 1, 0, 0) == 0
    down = ideal_down(zq, up)
    assert comparator.decide(1, 0, 1, up, down, 0) == 0
    assert comparator.decide(1, 0, 1, up, down - 1, 0) == 1
    with pytest.raises(SectionError):
        comparator.decide(1, 0, 1, 72, 0, 0)


def test_synthetic_zq_known_codes():
    # 64 eighths of a 290 ohm leg at 1/8 width against 400 ohm: the pad passes VDD/2 above 46.4
    zq = synthetic_zq("tt")
    assert ideal_up(zq) == 47
    assert zq["up_pad_mv"][0] == 0.0
    assert zq["up_pad_mv"][47] > 350.0 > zq["up_pad_mv"][46]
    # pull-down legs of 270 ohm against pull-up code 47: 64 * 270 / (64 * 290 / 47) = 43.8
    assert ideal_down(zq, 47) == 44
    assert zq["down_node_mv"][47][0] == pytest.approx(700.0)
    assert ideal_up(synthetic_zq("tt", resistor_ohm=40.0)) is None


def test_duty_detector_two_poles():
    duty = synthetic_duty(root_code=0.0, mv_per_code=1.0, offset_mv=0.0, noise_mv=0.0, tau_ns=10.0)
    detector = DutyDetector(duty, 1)
    detector.step(1, 0, -10)
    # Two equal poles after 2 ns of a 10 mV step: 1 - exp(-0.2) * 1.2
    assert detector.second[False] == pytest.approx(10.0 * (1 - math.exp(-0.2) * 1.2), rel=1e-9)
    assert detector.first[False] == pytest.approx(10.0 * (1 - math.exp(-0.2)), rel=1e-9)
    assert detector.second[True] == pytest.approx(-detector.second[False], rel=1e-9)
    for _ in range(63):
        detector.step(1, 0, -10)
    assert detector.second[False] == pytest.approx(10.0, abs=1e-3)
    assert detector.step(1, 0, -10) == 1
    # The swap follows the filter, so the swapped input is there at once
    assert detector.step(1, 1, -10) == 0
    assert detector.step(1, 0, -10) == 1
    assert detector.step(0, 0, 0) == 0
    with pytest.raises(SectionError):
        detector.step(1, 0, 16)


def test_duty_detector_offset_trim_and_calibration():
    duty = synthetic_duty(root_code=0.0, mv_per_code=1.0, offset_mv=5.0, trim_step_mv=2.0, noise_mv=0.0)
    detector = DutyDetector(duty, 1)
    for _ in range(64):
        detector.step(1, 0, -10)
    # Offset +5 mV and 2 mV a trim step: tied off the decision turns between trims -2 and -3, with
    # +10 mV straight between -7 and -8, and with -10 mV swapped between +2 and +3
    assert detector.step(1, 0, -10, calibrating=True, trim=-2) == 1
    assert detector.step(1, 0, -10, calibrating=True, trim=-3) == 0
    assert detector.step(1, 0, -10, calibrating=False, trim=-7) == 1
    assert detector.step(1, 0, -10, calibrating=False, trim=-8) == 0
    assert detector.step(1, 1, -10, calibrating=False, trim=2) == 0
    assert detector.step(1, 1, -10, calibrating=False, trim=3) == 1
    assert detector.step(1, 0, 0, calibrating=True, trim=0) == 1
    assert detector.step(0, 0, 0, calibrating=True, trim=-20) == 0
    assert trim_offset_mv(duty, -3) == pytest.approx(-6.0)
    with pytest.raises(SectionError):
        detector.step(1, 0, 0, trim=64)


def test_duty_balance_is_the_code_nearest_zero_split():
    assert duty_balance(synthetic_duty(root_code=3.3)) == 3
    assert duty_balance(synthetic_duty(root_code=3.7)) == 4
    assert duty_balance(synthetic_duty(root_code=-2.6)) == -3
    assert duty_balance(synthetic_duty(root_code=0.5)) == 0
    # Unequal straight and swapped inputs: the gap closes where they cross, not where either is zero
    duty = dict(synthetic_duty(root_code=0.0, mv_per_code=1.0))
    duty["swapped_mv"] = [-value + 4.0 for value in duty["straight_mv"]]
    assert duty_balance(duty) == -2
    duty["swapped_mv"] = [-value - 4.0 for value in duty["straight_mv"]]
    assert duty_balance(duty) == 2


def test_duty_root_and_offset():
    duty = synthetic_duty(root_code=3.3)
    assert duty_root(duty) == pytest.approx(3.3)
    assert duty["swapped_mv"][0] == pytest.approx(-duty["straight_mv"][0])
    assert duty_root(synthetic_duty(root_code=-20.0)) is None


@pytest.mark.parametrize("change", ["missing", "unknown", "short", "nan", "codes", "tau", "text", "trim"])
def test_sections_refuse_garbled_input(change):
    zq = dict(synthetic_zq("tt"))
    duty = dict(synthetic_duty())
    if change == "missing":
        del zq["noise_mv"]
    elif change == "unknown":
        duty["gain"] = 1.0
    elif change == "short":
        zq["down_node_mv"] = zq["down_node_mv"][:71]
    elif change == "nan":
        duty["straight_mv"] = duty["straight_mv"][:-1] + [float("nan")]
    elif change == "codes":
        duty["codes"] = list(range(-16, 15))
    elif change == "tau":
        duty["tau_ns"] = 0.0
    elif change == "text":
        zq["offset_mv"] = "5"
    elif change == "trim":
        del duty["trim_neg_mv"]
    with pytest.raises(SectionError):
        validate_zq(zq)
        validate_duty(duty)


def test_view_needs_a_section(tmp_path):
    with pytest.raises(SectionError):
        validate({"generator": "test", "corner": "tt"})
    with pytest.raises(SectionError):
        validate({"generator": "test", "corner": "tt", "duty": synthetic_duty(), "legs": 6})
    path = tmp_path / "view.json"
    path.write_text("{not json")
    with pytest.raises(SectionError):
        read_calibration(str(path))
    with pytest.raises(SectionError):
        read_calibration(str(tmp_path / "missing.json"))
    path.write_text(json.dumps({"generator": "test", "corner": "tt", "duty": synthetic_duty()}))
    assert set(read_calibration(str(path))) == {"generator", "corner", "duty"}


def test_result_must_hold_every_section():
    calibration = {"zq": {}, "duty": {}}
    zq = {"up": 47, "down": 44, "trim": -5, "fail": False, "clocks": 600}
    duty = {"code": 3, "straight": 7, "swapped": 0, "trim": -12, "fail": False, "clocks": 1766}
    check_result({"zq": zq, "duty": duty}, calibration)
    with pytest.raises(SimulationError):
        check_result({"zq": zq}, calibration)
    with pytest.raises(SimulationError):
        check_result({"zq": zq, "duty": {"code": 3}}, calibration)
    with pytest.raises(SimulationError):
        check_result({"zq": zq, "duty": duty}, {"zq": {}})
    with pytest.raises(SimulationError):
        check_result({"zq": zq, "duty": {key: value for key, value in duty.items() if key != "trim"}}, calibration)
