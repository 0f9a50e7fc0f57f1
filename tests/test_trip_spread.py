"""Clock-buffer mismatch copies and corners of the trip-spread study"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trip_spread  # noqa: E402


def netlist():
    return "".join((ROOT / "spice" / ("%s.sp" % cell)).read_text() for cell in trip_spread.CELLS)


def shifts_of(text, cell):
    """delvtrand of each transistor of one copy, by device name (0 where none is set)."""
    shifts, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and line[:1] == "N":
            value = [word for word in words if word.startswith("delvtrand=")]
            shifts[words[0]] = float(value[0].split("=")[1]) if value else 0.0
    return shifts


def test_only_the_clock_buffers_take_draws():
    text, names = trip_spread.buffer_cells(netlist(), 3)
    assert names == ["zss_slicer_c03r", "zss_slicer_c03f", "zss_div2_c03d"]
    for name, cell in zip(names, ("zss_slicer", "zss_slicer", "zss_div2")):
        shifts = shifts_of(text, name)
        drawn = {device for device, shift in shifts.items() if shift != 0.0}
        assert drawn == set(trip_spread.BUFFERS[cell])
        assert all(abs(shift) < 5 * trip_spread.SIGMA for shift in shifts.values())
    rise, fall = (shifts_of(text, name) for name in names[:2])
    assert rise["Nclkinvn"] != fall["Nclkinvn"]


def test_seed_zero_has_no_mismatch_and_draws_are_fixed():
    text, _ = trip_spread.buffer_cells(netlist(), 0)
    assert all(shift == 0.0 for shift in shifts_of(text, "zss_slicer_c00r").values())
    assert all(shift == 0.0 for shift in shifts_of(text, "zss_div2_c00d").values())
    assert trip_spread.buffer_cells(netlist(), 5) == trip_spread.buffer_cells(netlist(), 5)
    assert trip_spread.buffer_cells(netlist(), 5)[0] != trip_spread.buffer_cells(netlist(), 6)[0]


def test_a_missing_buffer_fails():
    text = netlist().replace("Nsamplep sample", "Nsample_p sample")
    with pytest.raises(trip_spread.StudyError):
        trip_spread.buffer_cells(text, 1)


def test_corner_comes_from_the_run_header(tmp_path):
    run = tmp_path / "ss_0c"
    run.mkdir()
    (run / "header.spice").write_text("* ss_0c\n.include models.pm\n.temp 0\n.param vdd=0.665\n.param wirex=2\n")
    conditions = trip_spread.corner_of(run)
    assert conditions["name"] == "ss_0c" and conditions["vdd"] == pytest.approx(0.665)
    assert conditions["wirex"] == pytest.approx(2.0) and conditions["vmem"] == pytest.approx(0.665)
    (run / "header.spice").write_text("* ss_0c\n.temp 0\n")
    with pytest.raises(trip_spread.StudyError):
        trip_spread.corner_of(run)
    with pytest.raises(trip_spread.StudyError):
        trip_spread.corner_of(tmp_path / "nothing")


def test_schedule_tests_every_combination_and_keeps_no_stage_bits():
    kinds = [kind for kind, _ in trip_spread.SLOTS]
    assert "stage" not in kinds
    assert {value for kind, value in trip_spread.SLOTS if kind == "test"} == {0, 1, 2, 3}
    assert np.count_nonzero(np.array(kinds) == "start") >= 4


def test_a_full_scale_case_shifts_the_input_pair_both_ways():
    text, names = trip_spread.buffer_cells(netlist(), 0, -0.1, "_tap41_trimp63")
    assert names[0] == "zss_slicer_c00r_tap41_trimp63"
    shifts = shifts_of(text, names[0])
    assert shifts["Nindata"] == pytest.approx(-0.05) and shifts["Ninref"] == pytest.approx(0.05)
    assert all(shift == 0.0 for device, shift in shifts.items() if device not in ("Nindata", "Ninref"))
    assert all(shift == 0.0 for shift in shifts_of(text, names[2]).values())
    seeded, _ = trip_spread.buffer_cells(netlist(), 2, 0.08, "_x")
    plain, _ = trip_spread.buffer_cells(netlist(), 2)
    both, alone = shifts_of(seeded, "zss_slicer_c02f_x"), shifts_of(plain, "zss_slicer_c02f")
    assert both["Nclkinvn"] == alone["Nclkinvn"] != 0.0
    assert both["Nindata"] - alone["Nindata"] == pytest.approx(0.04)
