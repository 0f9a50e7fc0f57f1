"""Duty bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import duty  # noqa: E402
import duty_trim  # noqa: E402

VDD = 0.7
UI = duty_trim.UI


def strobe(times, uis, start, ramp=15e-12):
    """True and complement of a strobe whose UIs repeat the given list, high in the first, from start."""
    edges = start + np.cumsum(np.tile(uis, 40))
    edges = np.concatenate(([start], edges))
    true = np.zeros_like(times)
    for count, edge in enumerate(edges):
        rising = count % 2 == 0
        part = np.clip((times - edge + ramp / 2) / ramp, 0.0, 1.0)
        true = np.where(times > edge - ramp / 2, VDD * (part if rising else 1.0 - part), true)
    return true, VDD - true


TIMES = np.arange(0.0, 12e-9, 1e-12)


def test_split_known_answer_and_sign():
    print("even UIs 132 and 128 ps, odd 120 ps: split +10 ps, and -10 ps with true and complement swapped")
    true, complement = strobe(TIMES, [132e-12, 120e-12, 128e-12, 120e-12], 1e-9)
    split, edges = duty_trim.even_odd_split(TIMES, true, complement, 2e-9, 4)
    assert split == pytest.approx(10e-12, abs=0.05e-12)
    assert len(edges) == 9
    assert edges[-1] - edges[0] == pytest.approx(4 * 500e-12, abs=0.1e-12)
    swapped, _ = duty_trim.even_odd_split(TIMES, complement, true, 2e-9, 4)
    assert swapped == pytest.approx(-10e-12, abs=0.05e-12)


def test_split_rejects_garbled_pairs():
    print("too few periods, a missing edge, a strobe at the wrong rate and NaN all fail")
    true, complement = strobe(TIMES, [125e-12], 1e-9)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.even_odd_split(TIMES, true, complement, 2e-9, 40)
    stuck = (TIMES > 4.1e-9) & (TIMES < 4.3e-9)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.even_odd_split(TIMES, np.where(stuck, VDD, true), np.where(stuck, 0.0, complement), 2e-9, 6)
    slow, slow_complement = strobe(TIMES, [250e-12], 1e-9)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.even_odd_split(TIMES, slow, slow_complement, 2e-9, 4)
    with pytest.raises(duty_trim.measure.MeasurementError):
        duty_trim.even_odd_split(TIMES, np.full_like(TIMES, np.nan), complement, 2e-9, 4)


def test_period_mean():
    print("a 30 % pulse of 1 V averages 0.3 V over whole periods; a window outside the run fails")
    times = np.arange(0.0, 10e-9, 1e-12)
    values = ((times % 1e-9) < 0.3e-9).astype(float)
    assert duty_trim.period_mean(times, values, 2e-9, 7e-9) == pytest.approx(0.3, abs=2e-3)
    assert duty_trim.period_mean(times, 1.0 - values, 2e-9, 7e-9) == pytest.approx(0.7, abs=2e-3)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.period_mean(times, values, 2e-9, 11e-9)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.period_mean(times, values[:-1], 2e-9, 7e-9)


def test_ladder_and_ripple():
    print("the ladder's poles are 16.4 and 6.1 ns; a 4 GHz sine comes out at |H| of its amplitude")
    _, _, poles = duty_trim.ladder()
    assert poles[0] == pytest.approx(16.4e-9, rel=0.01)
    assert poles[1] == pytest.approx(6.1e-9, rel=0.01)
    _, _, scaled = duty_trim.ladder(1.2, 1.2)
    assert scaled[0] == pytest.approx(16.4e-9 * 1.44, rel=0.01)
    times = np.arange(0.0, 3e-9, 0.5e-12)
    for amplitude in (0.35, 0.7):
        wave = amplitude * np.sin(2 * np.pi * 4e9 * times)
        first, last = 0.5e-9, 2.5e-9
        expected = amplitude / abs(1 - (2 * np.pi * 4e9) ** 2 * 100e-18 + 1j * 2 * np.pi * 4e9 * 22.5e-9)
        assert duty_trim.ripple(times, wave, first, last) == pytest.approx(expected, rel=0.02)
    assert duty_trim.ripple(times, np.full_like(times, 0.35), 0.5e-9, 2.5e-9) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.ripple(times, wave, 2e-9, 1e-9)


def test_code_table_and_steps():
    print("codes between simulated ones are linear; the largest step is found in both orders")
    codes = [-15, 0, 15]
    table = duty_trim.code_table(codes, [30.0, 0.0, -15.0])
    assert table[0] == 30.0 and table[15] == 0.0 and table[-1] == -15.0
    assert table[5] == pytest.approx(20.0) and table[20] == pytest.approx(-5.0)
    assert duty_trim.code_table([-15, 15], [30.0, -15.0])[15] == pytest.approx(7.5)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.code_table([-14, 0, 15], [30.0, 0.0, -15.0])
    with pytest.raises(duty_trim.DutyError):
        duty_trim.code_table([-15], [30.0])
    with pytest.raises(duty_trim.DutyError):
        duty_trim.code_table(codes, [30.0, np.nan, -15.0])
    assert duty.largest_step([-15, -8, -7, 0], [10.0, 5.0, 3.0, 0.0]) == pytest.approx(2.0)
    assert duty.largest_step([0, 7, 8, 15], [0.0, -3.0, -5.0, -10.0]) == pytest.approx(2.0)
    with pytest.raises(duty_trim.DutyError):
        duty.largest_step([0, 0], [1.0, 2.0])


def test_bracket():
    print("decisions turning 0 to 1 give the bracket around the turn; a turn back fails")
    assert duty_trim.bracket(-0.128, 0.128, [-0.064, 0.0, 0.064], [0.0, 1.0, 1.0]) == (-0.064, 0.0)
    assert duty_trim.bracket(-0.128, 0.128, [-0.064, 0.0, 0.064], [0.0, 0.0, 0.0]) == (0.064, 0.128)
    assert duty_trim.bracket(-0.128, 0.128, [-0.064, 0.0, 0.064], [1.0, 1.0, 1.0]) == (-0.128, -0.064)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.bracket(-0.128, 0.128, [-0.064, 0.0, 0.064], [0.0, 1.0, 0.0])


def test_common_tap():
    print("the fractional Vref tap puts the loop deck's inputs about the pads' common mode")
    assert duty_trim.lanedecks.vref_level(VDD, duty_trim.common_tap(VDD, 0.3483)) == pytest.approx(0.3483)
    assert duty_trim.common_tap(VDD, VDD / 4) == pytest.approx(0.0)
    assert duty_trim.common_tap(VDD, 0.75 * VDD) == pytest.approx(63.0)


def test_reached():
    print("loop trip points are keyed by trim; one at the end of its reach, a missing one or NaN fails")
    found = duty_trim.reached([0.026, -0.038, 0.170], [0.0, -0.1, 0.1], [0, 16, -63])
    assert found == {0: 0.026, 16: -0.038, -63: 0.170}
    with pytest.raises(duty_trim.DutyError):
        duty_trim.reached([0.026, -0.2245, 0.170], [0.0, -0.1, 0.1], [0, 16, -63])
    with pytest.raises(duty_trim.DutyError):
        duty_trim.reached([0.026, 0.1245], [0.0, 0.0], [0, 16])
    with pytest.raises(duty_trim.DutyError):
        duty_trim.reached([0.026, float("nan")], [0.0, 0.0], [0, 16])
    with pytest.raises(duty_trim.DutyError):
        duty_trim.reached([0.026], [0.0, 0.0], [0, 16])


def test_scaled_trips():
    print("the whole detector's points are kept and the comparator's trim shape beyond them is scaled by sign")
    comparator = {0: 0.026, 16: -0.038, 63: -0.126, -16: 0.088, -63: 0.170}
    whole = {0: 0.022, 16: -0.046, -16: 0.090}
    found = duty_trim.scaled_trips(whole, comparator)
    assert found[0] == 0.022 and found[16] == -0.046 and found[-16] == 0.090
    assert found[63] == pytest.approx(0.022 + (-0.068 / -0.064) * -0.152)
    assert found[-63] == pytest.approx(0.022 + (0.068 / 0.062) * 0.144)
    wrong_way = dict(whole)
    wrong_way[16] = 0.090
    with pytest.raises(duty_trim.DutyError):
        duty_trim.scaled_trips(wrong_way, comparator)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.scaled_trips({0: 0.022, 16: -0.046}, comparator)


def test_detector_cells():
    print("the mismatched detector uses the mismatched comparator; a detector without one fails")
    text = (ROOT / "spice" / "zss_slicer.sp").read_text() + (ROOT / "spice" / "zss_dcdet.sp").read_text()
    cells = duty_trim.detector_cells(text)
    assert ".subckt zss_slicer_mm " in cells and ".subckt zss_dcdet_mm " in cells
    assert " zss_slicer_mm\n" in cells.split(".subckt zss_dcdet_mm")[1]
    assert cells.count("delvtrand=") == len(duty_trim.mismatch.devices(duty_trim.mismatch.subckt(text, "zss_slicer")))
    with pytest.raises(duty_trim.DutyError):
        duty_trim.detector_cells(text.replace(" zss_slicer\n.ends zss_dcdet", " other_cell\n.ends zss_dcdet"))
    print("a second copy of the comparator is taken where it is the same, and fails where it differs")
    slicer = (ROOT / "spice" / "zss_slicer.sp").read_text()
    assert duty_trim.detector_cells(text + slicer) == cells
    with pytest.raises(duty_trim.DutyError):
        duty_trim.detector_cells(text + slicer.replace("nfin=100", "nfin=90"))
    with pytest.raises(duty_trim.DutyError):
        duty_trim.detector_cells((ROOT / "spice" / "zss_dcdet.sp").read_text())


TRIMS = (0.003 * np.arange(64), -0.0028 * np.arange(64))


def test_trim_nodes():
    print("a negative trim sets tsign, the magnitude goes MSB first; a trim out of range fails")
    assert duty_trim.trim_nodes(0) == "zero zero zero zero zero zero zero"
    assert duty_trim.trim_nodes(5) == "zero zero zero zero one zero one"
    assert duty_trim.trim_nodes(-33) == "one one zero zero zero zero one"
    for trim in (64, -64, 2.5, True):
        with pytest.raises(duty_trim.DutyError):
            duty_trim.trim_nodes(trim)


def test_detector_trims():
    print("trip points at magnitudes 0, 16 and 63 give tables that start at 0, are signed as offsets and")
    print("follow the simulated points; a trim that does not move the trip point, or a missing one, fails")
    trips = {0: 0.022}
    for magnitude, shift in ((16, 0.045), (63, 0.115)):
        trips[-magnitude] = 0.022 + shift          # tsign high raises the trip point
        trips[magnitude] = 0.022 - shift * 0.9
    positive, negative = duty_trim.detector_trims(trips, (0, 16, 63))
    assert positive.shape == negative.shape == (64,)
    assert positive[0] == negative[0] == 0.0
    assert positive[16] == pytest.approx(0.0405) and positive[63] == pytest.approx(0.1035)
    assert negative[16] == pytest.approx(-0.045) and negative[63] == pytest.approx(-0.115)
    assert 0 < positive[8] < positive[16] and negative[16] < negative[8] < 0
    flat = dict(trips)
    flat[-63] = flat[-16]
    with pytest.raises(duty_trim.DutyError):
        duty_trim.detector_trims(flat, (0, 16, 63))
    swapped_signs = dict(trips)
    swapped_signs[16], swapped_signs[-16] = trips[-16], trips[16]
    with pytest.raises(duty_trim.DutyError):
        duty_trim.detector_trims(swapped_signs, (0, 16, 63))
    del trips[63]
    with pytest.raises(duty_trim.DutyError):
        duty_trim.detector_trims(trips, (0, 16, 63))


def test_logic_runner_failures(tmp_path, monkeypatch):
    print("a missing runner, a runner that exits 1, a flagged failure, a code or trim out of range all fail")
    view = tmp_path / "view.json"
    duty_trim.write_view(view, "tt", np.linspace(0.02, -0.01, 31), -0.005, 16.4e-9, TRIMS)
    monkeypatch.setattr(duty_trim, "RUNNER", tmp_path / "absent.py")
    with pytest.raises(duty_trim.DutyError):
        duty_trim.run_logic(view, tmp_path)
    runner = tmp_path / "runner.py"
    monkeypatch.setattr(duty_trim, "RUNNER", runner)
    script = ("import json, sys\nout = sys.argv[sys.argv.index('--out') + 1]\n"
              "json.dump({'duty': {'code': %s, 'straight': 9, 'swapped': 11, 'trim': %s, 'fail': %s, "
              "'clocks': 1766}}, open(out, 'w'))\n"
              "sys.exit(%d)\n")
    for code, trim, fail, status in (("10", "7", "False", 1), ("10", "7", "True", 0), ("16", "7", "False", 0),
                                     ("10.5", "7", "False", 0), ("10", "64", "False", 0),
                                     ("10", "None", "False", 0)):
        runner.write_text(script % (code, trim, fail, status))
        with pytest.raises(duty_trim.DutyError):
            duty_trim.run_logic(view, tmp_path)
    runner.write_text(script % ("-3", "-7", "False", 0))
    result = duty_trim.run_logic(view, tmp_path)
    assert result["code"] == -3 and result["trim"] == -7


def test_view_fields():
    print("the view holds 31 codes, the swapped input as minus the straight one, and rejects a short table")
    view = duty_trim.write_view(Path("/dev/null"), "ss_0c", np.linspace(0.03, -0.01, 31), -0.0219, 23.6e-9, TRIMS)["duty"]
    assert view["codes"] == list(range(-15, 16))
    assert view["trim_mv"][10] == pytest.approx(30.0) and view["trim_neg_mv"][10] == pytest.approx(-28.0)
    assert view["straight_mv"][0] == pytest.approx(30.0) and view["swapped_mv"][0] == pytest.approx(-30.0)
    assert view["offset_mv"] == pytest.approx(-21.9) and view["tau_ns"] == pytest.approx(23.6)
    with pytest.raises(duty_trim.DutyError):
        duty_trim.write_view(Path("/dev/null"), "ss_0c", np.zeros(30), 0.0, 1e-8, TRIMS)
    print("and rejects trim tables that are short, start off zero or have the wrong sign")
    for trims in ((TRIMS[0][:63], TRIMS[1]), (TRIMS[0] + 0.001, TRIMS[1]), (TRIMS[1], TRIMS[0])):
        with pytest.raises(duty_trim.DutyError):
            duty_trim.write_view(Path("/dev/null"), "ss_0c", np.linspace(0.03, -0.01, 31), 0.0, 1e-8, trims)
