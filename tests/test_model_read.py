"""Model read side: strobe table, read window and read margin"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.edges import EdgePair  # noqa: E402
from model.eye import q_of_ber  # noqa: E402
from model.read import (SIMULATED_CODES, ReadError, read_margin_ui, read_window,  # noqa: E402
                        sampling_instant, sampling_phase, strobe_table)

CASES = Path(__file__).resolve().parent / "cases"
RECORDED = CASES / "delay_table_tt.csv"
UI = 125e-12
TABLE_LIMIT_PS = 1.0


def synthetic_view(**changes):
    codes = np.arange(256)
    view = {"ui_ps": 125.0, "dq_ps": 20.0, "read_eye_1e15_ps": [20.0, 105.0],
            "strobe_rise_ps": list(300.0 + codes), "strobe_fall_ps": list(302.0 + codes)}
    view.update(changes)
    return view


# strobe table from five codes

def test_table_of_a_bowed_line():
    print("a line whose delay bows by 12 ps over 255 codes, with a 0.2 ps ripple every 16 codes")
    codes = np.arange(256)
    delays = 300 + 1.2 * codes + 12 * (codes / 255) ** 2 * -1 + 0.2 * np.sin(2 * np.pi * codes / 16)
    table = strobe_table(SIMULATED_CODES, delays[list(SIMULATED_CODES)])
    error = np.max(np.abs(table - delays))
    print("worst error %.3f ps" % error)
    assert table.shape == (256,)
    assert error < 0.5
    assert np.all(np.diff(table) > 0)


def test_table_holds_a_straight_line():
    codes = np.array(SIMULATED_CODES)
    table = strobe_table(codes, 227 + 1.6 * codes)
    assert np.allclose(table, 227 + 1.6 * np.arange(256))


def test_table_against_the_recorded_sweep():
    print("five codes of the recorded tt sweep against all 256")
    if not RECORDED.is_file():
        pytest.fail("no recorded sweep %s" % RECORDED.name)
    recorded = np.loadtxt(RECORDED, delimiter=",", comments="#", skiprows=2)
    assert recorded.shape == (256, 3) and np.array_equal(recorded[:, 0], np.arange(256))
    picks = list(SIMULATED_CODES)
    for column, name in ((1, "rise"), (2, "fall")):
        table = strobe_table(SIMULATED_CODES, recorded[picks, column])
        error = table - recorded[:, column]
        worst = int(np.argmax(np.abs(error)))
        print("%s: worst error %.3f ps at code %d, range %.1f ps" % (name, error[worst], worst,
                                                                    np.ptp(recorded[:, column])))
        assert abs(error[worst]) < TABLE_LIMIT_PS


@pytest.mark.parametrize("codes, delays", [
    ((0, 64, 128, 192), (300, 380, 460, 540)),
    ((0, 64, 128, 192, 255), (300, 380, 370, 540, 620)),
    ((0, 64, 128, 192, 255), (300, 380, float("nan"), 540, 620)),
    ((0, 128, 64, 192, 255), (300, 380, 460, 540, 620)),
    ((0, 64, 128, 192, 255), (300, 380, 460, 540)),
])
def test_garbled_table_input_raises(codes, delays):
    with pytest.raises(ReadError):
        strobe_table(codes, delays)


# read window at the pad

def test_read_window_is_measured_from_the_pad_crossing():
    print("an ideal 10 ps edge delayed by 30 ps, then by 70 ps")
    dt = 0.25e-12
    windows = []
    for delay in (30e-12, 70e-12):
        times = -20e-12 + dt * np.arange(1200)
        shape = np.clip((times - delay) / 10e-12, 0, 1)
        victim = EdgePair(dt, 0.8 * shape, 0.8 * (1 - shape), 0.0, 0.8, start=-20e-12)
        windows.append(read_window(victim, UI, 0.4, step=dt))
    sigma = np.hypot(0.5e-12, 3e-3 / (0.8 / 10e-12))
    inset = (q_of_ber(2e-3) + q_of_ber(1e-15) - q_of_ber(1e-3)) * sigma
    for worst, extrapolated in windows:
        print("noise-free %.2f..%.2f ps, 1e-15 %.2f..%.2f ps (hand %.2f..%.2f ps)"
              % (worst[0] * 1e12, worst[1] * 1e12, extrapolated[0] * 1e12, extrapolated[1] * 1e12,
                 inset * 1e12, (UI - inset) * 1e12))
        assert worst[0] == pytest.approx(0.0, abs=0.3e-12)
        assert worst[1] == pytest.approx(UI, abs=0.3e-12)
        assert extrapolated[0] == pytest.approx(inset, abs=0.2e-12)
        assert extrapolated[1] == pytest.approx(UI - inset, abs=0.2e-12)


# sampling instant and margin

def test_sampling_instant_and_phase():
    view = synthetic_view()
    assert sampling_instant(view, 30) == pytest.approx(330.0)
    assert sampling_instant(view, 30, "fall", crossing_ps=125.0) == pytest.approx(457.0)

    # 330 ps less the 20 ps of DQ path is 60 ps into the third bit; skew moves it back
    assert sampling_phase(view, 30, 0.0) == pytest.approx(60.0)
    assert sampling_phase(view, 30, 10.0) == pytest.approx(50.0)
    assert sampling_phase(view, 30, 0.0, "fall") == pytest.approx(62.0)


def test_read_margin_takes_the_worse_slicer():
    print("rise at 60 ps and fall at 62 ps in a 20 to 105 ps window")
    view = synthetic_view()
    assert read_margin_ui(view, 30, 0.0) == pytest.approx(40 / 125)

    # the slicers swapped: the fall is now the worse one
    swapped = synthetic_view(strobe_rise_ps=view["strobe_fall_ps"], strobe_fall_ps=view["strobe_rise_ps"])
    assert read_margin_ui(swapped, 30, 0.0) == pytest.approx(40 / 125)
    late = synthetic_view(strobe_fall_ps=list(np.array(view["strobe_rise_ps"]) + 30))
    assert read_margin_ui(late, 30, 0.0) == pytest.approx(15 / 125)


def test_read_margin_after_a_temperature_drift():
    print("trained cold at 60 ps, read with a table 25 ps slower")
    view = synthetic_view()
    hot_rise = np.array(view["strobe_rise_ps"]) + 25
    hot_fall = np.array(view["strobe_fall_ps"]) + 25
    margin = read_margin_ui(view, 30, 0.0, hot_rise, hot_fall)
    print("margin %.3f UI" % margin)
    assert margin == pytest.approx((105 - 87) / 125)


def test_read_window_across_a_bit_boundary():
    print("window -30 to 50 ps, rise at 120 ps and fall at 122 ps")
    view = synthetic_view(read_eye_1e15_ps=[-30.0, 50.0])

    # 120 ps is 5 ps before the next bit, so 25 ps inside its window
    assert read_margin_ui(view, 90, 0.0) == pytest.approx(25 / 125)
    assert read_margin_ui(view, 30, 0.0) == pytest.approx(-12 / 125)


def test_garbled_read_input_raises():
    view = synthetic_view()
    with pytest.raises(ReadError):
        sampling_instant(view, 256)
    with pytest.raises(ReadError):
        sampling_instant(view, 3, "middle")
    with pytest.raises(ReadError):
        read_margin_ui(view, 30, 0.0, strobe_rise_ps=[300.0] * 10)
