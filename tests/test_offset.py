"""Mismatch copies and offset tables of the offset bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
import offset  # noqa: E402
from analog import LANES, Analog, synthetic_view  # noqa: E402
from zss import mismatch  # noqa: E402

NETLIST = """* two cells
.subckt other a b
Nx a b 0 0 nmos_lvt l=20n nfin=1
.ends other
.subckt zss_slicer din q vdd vss
Na q din vss vss nmos_lvt l=20n nfin=2
+ 
Cload q vss 1f
Nb q din vdd vdd pmos_lvt
+ l=20n nfin=4
.ends zss_slicer
"""


# Mismatch copies

def test_copy_gives_each_transistor_its_own_shift():
    lines = mismatch.subckt(NETLIST, "zss_slicer")
    assert lines[0].startswith(".subckt zss_slicer") and lines[-1].startswith(".ends")
    text = mismatch.with_mismatch(lines, "zss_slicer_s01r", [0.01, -0.02])
    assert ".subckt zss_slicer_s01r din q vdd vss" in text and ".ends zss_slicer_s01r" in text
    assert "Na q din vss vss nmos_lvt l=20n nfin=2  delvtrand=0.01" in text
    assert "Nb q din vdd vdd pmos_lvt l=20n nfin=4 delvtrand=-0.02" in text
    assert "Cload q vss 1f\n" in text


def test_copy_needs_one_shift_a_transistor():
    lines = mismatch.subckt(NETLIST, "zss_slicer")
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_mismatch(lines, "copy", [0.01])


def test_missing_or_open_subcircuit_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.subckt(NETLIST, "zss_vref")
    with pytest.raises(mismatch.MismatchError):
        mismatch.subckt(".subckt zss_slicer a\nNa a a 0 0 nmos_lvt l=20n nfin=1\n", "zss_slicer")


def test_draws_are_fixed_by_the_seed_and_have_the_sigma():
    first = mismatch.draw([7100, 3, 0], 20000, 0.015)
    assert np.array_equal(first, mismatch.draw([7100, 3, 0], 20000, 0.015))
    assert not np.array_equal(first, mismatch.draw([7100, 3, 1], 20000, 0.015))
    assert np.std(first) == pytest.approx(0.015, rel=0.03)
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(1, 10, 0.0)


def test_every_seed_and_slicer_has_a_cell():
    text, names = offset.mismatched_cells(NETLIST)
    assert len(names) == 2 * len(offset.SEEDS) == len(set(names))
    assert text.count(".subckt zss_slicer_s") == len(names)
    assert text.count("delvtrand=") == 2 * len(names)


# Loop reach and offset tables

def test_reach_of_the_halving_loop():
    span, last = offset.reach((3, 0.1))
    assert span == pytest.approx(0.175)
    assert last == pytest.approx(0.025)


def test_trip_at_the_end_of_the_reach_is_marked():
    loop = (10, 0.1)
    assert offset.beyond_reach([0.05, -0.12], [0.0, -0.1], loop) == [False, False]
    assert offset.beyond_reach([0.05, 0.1996, float("nan")], [0.0, 0.0, 0.0], loop) == [False, True, True]
    assert offset.beyond_reach([-0.1, -0.3], [0.1, -0.1], loop) == [True, True]


def nominal_trips(up, down):
    """Trip points of a slicer without offset whose trim adds up mV a code on the positive side, down on the other."""
    return {trim: -(up if trim > 0 else down) * trim * 1e-3 for trim in offset.NOMINAL_TRIMS}


def test_added_offsets_are_minus_the_trip_point_moves():
    trips = {trim: value + 0.004 for trim, value in nominal_trips(2.0, 1.5).items()}
    added = offset.added_offsets(trips.items())
    assert len(added) == 127
    assert added[63] == pytest.approx(0.0)
    assert added[63 + 10] == pytest.approx(20.0)
    assert added[63 + 63] == pytest.approx(126.0)
    assert added[0] == pytest.approx(-94.5)
    assert np.all(np.diff(added) > 0)
    table = offset.offset_table(added, -20.0)
    assert table[63 + 10] == pytest.approx(0.0)
    assert table[63 - 10] == pytest.approx(-35.0)


def test_offset_table_passes_through_the_measured_trim():
    added = offset.added_offsets(nominal_trips(2.0, 1.5).items())
    table = offset.offset_table(added, -30.0, 12, 6.0)
    assert table[63] == pytest.approx(-30.0)
    assert table[63 + 12] == pytest.approx(6.0)
    assert table[63 + 10] == pytest.approx(0.0)
    assert table[63 - 10] == pytest.approx(-30.0 - 1.5 * 1.5 * 10)
    with pytest.raises(offset.BenchError):
        offset.offset_table(added, -30.0, 12, -40.0)


def test_offset_table_keeps_the_curve_for_a_small_trim():
    added = offset.added_offsets(nominal_trips(2.0, 1.5).items())
    assert offset.offset_table(added, -4.0, 2, 3.0) == pytest.approx(offset.offset_table(added, -4.0))


def test_added_offsets_reject_a_backward_trim_and_missing_points():
    trips = nominal_trips(2.0, 1.5)
    trips[16], trips[32] = trips[32], trips[16]
    with pytest.raises(offset.BenchError):
        offset.added_offsets(trips.items())
    trips = nominal_trips(2.0, 1.5)
    del trips[-16]
    with pytest.raises(offset.BenchError):
        offset.added_offsets(trips.items())
    with pytest.raises(offset.BenchError):
        offset.offset_table([0.0] * 126, 0.0)


def test_analog_decides_on_the_lane_table():
    view = synthetic_view("tt")
    view["noise_mv"] = 0.0
    analog = Analog(view, [0.0] * LANES)
    rise = [float(trim) - 10.0 for trim in range(-63, 64)]
    fall = [10.0 - float(trim) for trim in range(-63, 64)]
    analog.tables = [(rise, fall)] * LANES
    assert [analog.decision(2, 0, trim) for trim in (9, 11)] == [0, 1]
    assert [analog.decision(2, 1, trim) for trim in (9, 11)] == [1, 0]


# Decks and refined tables

def test_deck_parts_share_slicers_evenly_over_whole_rounds():
    assert offset.deck_parts(1) == [(0, 1)]
    assert offset.deck_parts(2) == [(0, 1), (1, 2)]
    for count in (3, 13, 36, 108):
        parts = offset.deck_parts(count)
        sizes = [stop - start for start, stop in parts]
        assert len(parts) % offset.WORKERS == 0 and parts[0][0] == 0 and parts[-1][1] == count
        assert max(sizes) <= offset.DECK_SLICERS and max(sizes) - min(sizes) <= 1
        assert all(first[1] == second[0] for first, second in zip(parts, parts[1:]))
    with pytest.raises(offset.BenchError):
        offset.deck_parts(0)


def test_neighbourhood_stays_within_the_trims():
    assert offset.neighbourhood(5) == [4, 5, 6]
    assert offset.neighbourhood(0) == [-1, 0, 1]
    assert offset.neighbourhood(63) == [62, 63]
    assert offset.neighbourhood(-63) == [-63, -62]


def test_refined_table_passes_through_every_measured_offset():
    added = offset.added_offsets(nominal_trips(2.0, 1.5).items())
    measured = {12: 6.0, 11: 3.1, 13: 9.5}
    table = offset.refined_table(added, -30.0, measured)
    assert len(table) == 127
    assert table[63] == pytest.approx(-30.0)
    assert [table[63 + trim] for trim in (11, 12, 13)] == pytest.approx([3.1, 6.0, 9.5])
    # Beyond the measured trims the miss at the nearest one is held, between them it is interpolated
    plain = offset.offset_table(added, -30.0, 13, 9.5)
    assert table[63 + 20] - plain[63 + 20] == pytest.approx(0.0)
    assert table[63 + 6] - plain[63 + 6] == pytest.approx((3.1 - plain[63 + 11]) * 6 / 11)
    assert table[63 - 10] == pytest.approx(plain[63 - 10])


def test_refined_table_takes_a_measured_trim_zero_over_the_untrimmed_offset():
    added = offset.added_offsets(nominal_trips(2.0, 1.5).items())
    table = offset.refined_table(added, -2.0, {0: -1.2, 1: 0.9, -1: -2.6})
    assert [table[63 + trim] for trim in (-1, 0, 1)] == pytest.approx([-2.6, -1.2, 0.9])
    assert table[63 + 30] == pytest.approx(-1.2 + 60.0 + 0.1)


def test_refined_table_rejects_a_bad_point():
    added = offset.added_offsets(nominal_trips(2.0, 1.5).items())
    with pytest.raises(offset.BenchError):
        offset.refined_table(added, -30.0, {70: 5.0})
    with pytest.raises(offset.BenchError):
        offset.refined_table(added, -30.0, {12: float("nan")})
    with pytest.raises(offset.BenchError):
        offset.refined_table(added, -30.0, {12: -40.0})


def test_beside_gives_the_step_and_flags_a_nearer_code_either_side():
    measured = {6: -6.4, 7: 2.2, 8: 9.0}
    assert offset.beside(measured, 7, 0.5) == (-6.4, 9.0, pytest.approx(8.6), False)
    assert offset.beside({6: 1.1, 7: -4.0, 8: -8.0}, 7, 0.5)[3]
    assert offset.beside({6: 8.0, 7: 4.0, 8: -1.1}, 7, 0.5)[3]
    assert not offset.beside({6: -3.6, 7: 4.0, 8: 9.0}, 7, 0.5)[3]
    assert offset.beside({62: -3.0, 63: 1.0}, 63, 0.5) == (-3.0, None, pytest.approx(4.0), False)
    with pytest.raises(offset.BenchError):
        offset.beside({6: -6.4, 7: 2.2}, 7, 0.5)
