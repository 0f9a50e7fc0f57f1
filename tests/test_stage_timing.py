# Stage timing measurement tests
import importlib.util
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
SPEC = importlib.util.spec_from_file_location("stage_timing", ROOT / "benches" / "stage_timing.py")
stage_timing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage_timing)

import stagereplay  # noqa: E402
from zss import measure, ngspice  # noqa: E402
from zss.stimulus import pwl_strobe  # noqa: E402

STROBE = stage_timing.STROBE
VDD = 0.7


def square(times, edges, first=0):
    """A 0/VDD wave that starts at first and toggles at each edge with a 2 ps ramp."""
    wave = np.full(times.shape, float(first))
    level = first
    for edge in edges:
        level = 1 - level
        ramp = np.clip((times - edge) / 2e-12 + 0.5, 0, 1)
        wave = np.where(times >= edge - 1e-12, (1 - level) + (2 * level - 1) * ramp, wave)
    return wave * VDD


def test_margins_pick_the_worst_of_each_side():
    clock = [300e-12, 800e-12]
    data = [250e-12, 390e-12, 720e-12, 850e-12]
    assert measure.margins(data, clock, 250e-12) == pytest.approx((50e-12, 50e-12))
    assert measure.margins(data[::-1], clock[::-1], 250e-12) == pytest.approx((50e-12, 50e-12))
    setup, hold = measure.margins([100e-12, 400e-12], [130e-12], 500e-12)
    assert (setup, hold) == pytest.approx((30e-12, 270e-12))


def test_margins_reject_missing_edges():
    for data, clock in (([], [1e-9]), ([1e-9], []), ([1e-9], [5e-9])):
        with pytest.raises(measure.MeasurementError):
            measure.margins(data, clock, 250e-12)


def test_worst_case_in_both_orders():
    cases = {"a": {"r": {"setup": 30e-12}}, "b": {"r": {"setup": 20e-12}}}
    assert stage_timing.worst(cases, "r", "setup") == ("b", 20e-12)
    reordered = {"b": cases["b"], "a": cases["a"]}
    assert stage_timing.worst(reordered, "r", "setup") == ("b", 20e-12)
    with pytest.raises(measure.MeasurementError):
        stage_timing.worst({}, "r", "setup")


def test_failure_shift_finds_the_last_right_bit():
    shifts = np.arange(0, 10) * 1e-12
    right = shifts < 6.5e-12
    assert stagereplay.failure_shift(shifts, right) == pytest.approx((6e-12, 7e-12))


def test_failure_shift_takes_the_first_wrong_bit():
    shifts = np.arange(0, 6) * 1e-12
    assert stagereplay.failure_shift(shifts, [1, 1, 0, 1, 0, 0]) == pytest.approx((1e-12, 2e-12))


@pytest.mark.parametrize("shifts, right", [
    ([0.0, 1e-12, 2e-12], [True, True, True]),
    ([0.0, 1e-12, 2e-12], [False, False, False]),
    ([2e-12, 1e-12, 0.0], [True, False, False]),
    ([0.0, 1e-12], [True]),
    ([0.0], [True]),
])
def test_failure_shift_rejects_what_finds_no_failure_point(shifts, right):
    with pytest.raises(measure.MeasurementError):
        stagereplay.failure_shift(shifts, right)


def test_stage_errors_compare_with_the_decision_before_each_edge():
    times = np.linspace(0, 3e-9, 3001)
    instants = np.array([0.5e-9, 0.75e-9, 1.0e-9])
    edges = [0.65e-9, 1.15e-9]
    output = square(times, [0.7e-9, 1.2e-9])
    assert stage_timing.stage_errors(times, output, edges, instants, [1, 0, 0], VDD) == (2, 0)
    assert stage_timing.stage_errors(times, output, edges, instants, [1, 0, 1], VDD) == (2, 1)
    assert stage_timing.stage_errors(times, output, edges, instants, [0, 0, 1], VDD) == (2, 2)
    with pytest.raises(measure.MeasurementError):
        stage_timing.stage_errors(times, output, edges, instants, [1, 0], VDD)


def test_tiled_repeats_one_period():
    times = np.linspace(0, 2e-9, 4001)
    wave = VDD * (np.sin(2 * np.pi * times / 500e-12) > 0)
    start = 125e-12
    tiled_times, tiled = stagereplay.tiled(times, wave, start, 500e-12, 3)
    assert tiled_times[-1] < 1.5e-9
    rises = measure.crossings(tiled_times, tiled, VDD / 2, +1)
    assert np.diff(rises) == pytest.approx([500e-12, 500e-12], abs=1e-12)
    with pytest.raises(measure.MeasurementError):
        stagereplay.tiled(times, wave, start, 300e-12, 3)


def test_data_points_put_each_edge_on_its_crossing():
    times = np.linspace(0, 1e-9, 2001)
    wave = square(times, [300e-12, 600e-12])
    assert stagereplay.REPLAY_GRID <= 2e-12
    rising = stagereplay.edge_shape(times, wave, 300e-12)
    falling = stagereplay.edge_shape(times, wave, 600e-12)
    points = stagereplay.data_points([0, 0, 1, 1, 0], [0.0, 0.0, 1.0e-9, 0.0, 1.5e-9], rising, falling)
    replay_times, replay = (np.array(values) for values in zip(*points))
    assert measure.crossings(replay_times, replay, VDD / 2, +1) == pytest.approx([1.0e-9], abs=0.2e-12)
    assert measure.crossings(replay_times, replay, VDD / 2, -1) == pytest.approx([1.5e-9], abs=0.2e-12)
    with pytest.raises(measure.MeasurementError):
        stagereplay.data_points([0, 1, 0], [0.0, 1.0e-9, 1.02e-9], rising, falling)
    with pytest.raises(measure.MeasurementError):
        stagereplay.data_points([0, 2], [0.0, 1.0e-9], rising, falling)


def test_replay_plan_moves_setup_later_and_hold_earlier():
    edges = np.arange(18) * STROBE + 1e-9
    bits, crossings, tests = stagereplay.replay_plan(edges, "setup", 30e-12, [0.0, 5e-12, 10e-12])
    assert list(bits[:6]) == [0, 0, 1, 1, 1, 0]
    assert [index for index, _ in tests] == [8, 11, 14]
    assert crossings[2] == pytest.approx(edges[2] - STROBE / 2)
    assert crossings[8] == pytest.approx(edges[8] - 30e-12)
    assert crossings[14] == pytest.approx(edges[14] - 20e-12)
    bits, crossings, tests = stagereplay.replay_plan(edges, "hold", 100e-12, [0.0, 5e-12, 10e-12])
    assert [index for index, _ in tests] == [7, 10, 13]
    assert crossings[11] == pytest.approx(edges[10] + 95e-12)
    with pytest.raises(measure.MeasurementError):
        stagereplay.replay_plan(edges[:12], "setup", 30e-12, [0.0, 1e-12, 2e-12, 3e-12])


def test_judge_replay_reads_each_flop_after_its_edge():
    times = np.linspace(0, 2e-9, 2001)
    edges = np.array([0.2e-9, 0.45e-9, 0.7e-9, 0.95e-9])
    bits = np.array([0, 0, 1, 1])
    table = {"time": times, "v(even)": square(times, [0.75e-9]), "v(odd)": np.zeros_like(times)}
    shifts, right, flops = stagereplay.judge_replay(table, (edges, bits, [(2, 1e-12), (3, 2e-12)]), VDD)
    assert list(shifts) == [1e-12, 2e-12]
    assert list(right) == [True, False]
    assert list(flops) == [0, 1]


def test_weaker_flop_judges_each_flop_alone():
    shifts = np.repeat([119e-12, 120e-12, 121e-12, 122e-12], 2)
    flops = np.tile([0, 1], 4)
    right = np.array([True, True, True, True, True, False, False, False])
    assert stagereplay.weaker_flop(shifts, right, flops) == pytest.approx((120e-12, 121e-12))
    right = np.array([True, True, True, False, True, False, True, False])
    assert stagereplay.weaker_flop(shifts, right, flops) == pytest.approx((119e-12, 120e-12))
    assert stagereplay.weaker_flop(shifts, right, 1 - flops) == pytest.approx((119e-12, 120e-12))
    with pytest.raises(measure.MeasurementError):
        stagereplay.weaker_flop(shifts, np.ones(8, dtype=bool), flops)
    with pytest.raises(measure.MeasurementError):
        stagereplay.weaker_flop(shifts, right, np.zeros(8, dtype=int))
    with pytest.raises(measure.MeasurementError):
        stagereplay.weaker_flop(shifts[:-1], right, flops)


def test_trip_points_read_the_store_after_the_loop():
    loop = (8.5, 0.1)
    times = np.linspace(0, 4e-9, 401)
    count = times / 4e-9 * (loop[0] + 2)
    table = {"time": times, "v(count_a)": count, "v(store_a)": np.where(times > 1e-9, -0.05, 0.0),
             "v(count_b)": count, "v(store_b)": np.where(times > 1e-9, 0.03, 0.0)}
    assert stage_timing.trip_points(table, [-0.04, 0.0], loop, ["a", "b"]) == pytest.approx([-0.05, 0.03])
    assert stage_timing.trip_points(table, [0.0, -0.04], loop, ["b", "a"]) == pytest.approx([0.03, -0.05])
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_points(table, [0.2], loop, ["a"])
    table["v(count_a)"] = count / 2
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_points(table, [-0.04], loop, ["a"])


def test_memory_strobe_has_its_duty_and_skew():
    true = pwl_strobe(STROBE, 1e-9, 2e-9, 0.0, VDD, 20e-12, stage_timing.RDQS_DUTY)
    complement = pwl_strobe(STROBE, 1e-9, 2e-9, 0.0, VDD, 20e-12, stage_timing.RDQS_DUTY,
                            stage_timing.RDQS_C_LATE, inverted=True)
    times = np.arange(0, 2.2e-9, 0.1e-12)
    wave_t = np.interp(times, *zip(*true))
    wave_c = np.interp(times, *zip(*complement))
    rises = measure.crossings(times, wave_t, VDD / 2, +1)
    falls = measure.crossings(times, wave_t, VDD / 2, -1)
    assert falls[0] - rises[0] == pytest.approx(120e-12, abs=0.2e-12)
    assert rises[1] - rises[0] == pytest.approx(STROBE, abs=0.2e-12)
    assert measure.crossings(times, wave_c, VDD / 2, -1)[0] - rises[0] == pytest.approx(3e-12, abs=0.2e-12)
    with pytest.raises(ValueError):
        pwl_strobe(STROBE, 1e-9, 2e-9, 0.0, VDD, 20e-12, 1.2)


def test_sweep_sits_about_the_prediction_and_widens_past_its_end():
    width = stagereplay.SWEEP_WIDTH
    shifts = stagereplay.sweep_shifts(30e-12)
    assert shifts[0] == pytest.approx(30e-12 - width) and shifts[-1] == pytest.approx(30e-12 + width)
    assert np.diff(shifts) == pytest.approx(np.full(shifts.size - 1, 1e-12))
    below = stagereplay.sweep_shifts(25e-12, -1)
    assert below[0] == pytest.approx(25e-12 - 4 * width) and below[-1] == pytest.approx(25e-12)
    above = stagereplay.sweep_shifts(35e-12, 1)
    assert above[0] == pytest.approx(35e-12) and above[-1] == pytest.approx(35e-12 + 4 * width)
    with pytest.raises(measure.MeasurementError):
        stagereplay.sweep_shifts(float("nan"))


# Decision schedule and trip loops

PLAN = (3, 2e-3, 3, 0.5e-3)


def test_schedule_forces_the_decision_before_every_test():
    slots = stage_timing.decision_schedule(PLAN)
    tests = [index for index, (kind, _) in enumerate(slots) if kind == "test"]
    assert len(tests) == 12
    for index in tests:
        combo = slots[index][1]
        parity, previous = stage_timing.COMBINATIONS[combo]
        assert index % 2 == parity
        assert slots[index - 1] == ("force", 1 if previous else -1)
    assert sorted(slots[index][1] for index in tests) == [0, 0, 0, 1, 1, 1, 2, 2, 2, 3, 3, 3]
    opening = [index for index, (kind, _) in enumerate(slots) if kind == "start"]
    assert [(index % 2, slots[index - 1][1]) for index in opening] == [(1, 1), (1, -1), (0, 1), (0, -1), (1, 1),
                                                                       (1, -1)]
    assert max(opening) < min(tests)
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_schedule((3, 2e-3, 0, 0.5e-3))
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_schedule((4, 2e-3, 3, 0.5e-3))


def test_schedule_without_opening_forces_every_test():
    slots = stage_timing.decision_schedule((0, 0.0, 2, 0.1e-3))
    assert not [kind for kind, _ in slots if kind == "start"]
    tests = [index for index, (kind, _) in enumerate(slots) if kind == "test"]
    assert sorted(slots[index][1] for index in tests) == [0, 0, 1, 1, 2, 2, 3, 3]
    for index in tests:
        parity, previous = stage_timing.COMBINATIONS[slots[index][1]]
        assert index % 2 == parity and slots[index - 1] == ("force", 1 if previous else -1)
    steps = stage_timing.loop_steps(slots, (0, 0.0, 2, 0.1e-3))
    assert sorted(steps.values()) == pytest.approx([0.05e-3] * 4 + [0.1e-3] * 4)


def test_stage_bits_change_both_ways_at_both_parities_and_each_flop_takes_new_bits():
    slots = stage_timing.decision_schedule((3, 2e-3, 2, 0.5e-3))
    first = [kind for kind, _ in slots].index("stage")
    bits = [value for kind, value in slots if kind == "stage"][:len(stage_timing.STAGE_BITS)]
    changes = {((first + index) % 2, bits[index]) for index in range(1, len(bits)) if bits[index] != bits[index - 1]}
    assert changes == {(0, 0), (0, 1), (1, 0), (1, 1)}
    for flop in (0, 1):
        taken = bits[flop::2]
        assert any(a != b for a, b in zip(taken, taken[1:]))


def test_loop_steps_halve_for_each_combination():
    slots = stage_timing.decision_schedule(PLAN)
    steps = stage_timing.loop_steps(slots, PLAN)
    for combo in range(4):
        mine = [steps[index] for index in sorted(steps) if slots[index] == ("test", combo)]
        assert mine == pytest.approx([0.5e-3, 0.25e-3, 0.125e-3])
    opening = [steps[index] for index in sorted(steps) if slots[index][0] == "start"]
    assert opening == pytest.approx([2e-3, 1e-3, 0.5e-3, 0.25e-3, 0.125e-3, 0.0625e-3])


def test_schedule_interleaves_the_combinations():
    slots = stage_timing.decision_schedule(PLAN)
    tests = [slots[index][1] for index, (kind, _) in enumerate(slots) if kind == "test"]
    for round_start in range(0, len(tests), 4):
        assert sorted(tests[round_start:round_start + 4]) == [0, 1, 2, 3]


def pwl_values(function, counts):
    numbers = [float(value) for value in re.findall(r"[-+0-9.e]+", function.split(",", 1)[1])]
    points = np.array(numbers).reshape(-1, 2)
    return np.interp(counts, points[:, 0], points[:, 1])


def test_slot_function_holds_each_value_about_its_count():
    function = stage_timing.slot_function("v(count_r)", [0.2, -0.1, 0.05])
    assert function.startswith("pwl(v(count_r), ")
    assert pwl_values(function, [0.0, 0.25, 1.0, 1.2, 2.0, 40.0, -3.0]) == pytest.approx(
        [0.2, 0.2, -0.1, -0.1, 0.05, 0.05, 0.2])
    assert pwl_values(function, [0.5]) == pytest.approx([0.05])


def test_loop_trip_moves_down_on_a_one_and_up_on_a_zero():
    steps = [0.5e-3, 0.25e-3, 0.125e-3]
    assert stage_timing.loop_trip(1e-3, steps, [1, 0, 1]) == pytest.approx(0.625e-3)
    assert stage_timing.loop_trip(1e-3, steps, [0, 1, 1]) == pytest.approx(1.125e-3)


@pytest.mark.parametrize("steps, results", [
    ([0.5e-3, 0.25e-3], [1, 1]),
    ([0.5e-3, 0.25e-3], [0, 0]),
    ([0.5e-3, 0.25e-3], [1, 2]),
    ([0.5e-3, 0.25e-3], [1]),
    ([0.5e-3, float("nan")], [1, 0]),
    ([], []),
])
def test_loop_trip_rejects_a_loop_at_its_reach_or_garbled(steps, results):
    with pytest.raises(measure.MeasurementError):
        stage_timing.loop_trip(0.0, steps, results)


def record():
    """Two tests of each combination: (combos, previous decisions, divider states, results, steps)."""
    combos = [0, 1, 0, 1, 2, 3, 2, 3]
    before = [1, 0, 1, 0, 1, 0, 1, 0]
    divider = [1, 1, 1, 1, 0, 0, 0, 0]
    results = [1, 0, 0, 1, 1, 0, 0, 1]
    steps = [0.4e-3, 0.4e-3, 0.2e-3, 0.2e-3, 0.6e-3, 0.6e-3, 0.3e-3, 0.3e-3]
    return combos, before, divider, results, steps


def test_trip_combinations_from_a_loop_record():
    found = stage_timing.trip_combinations(*record(), 0.1e-3)
    assert found[0] == pytest.approx((-0.1e-3, 1, 1))
    assert found[1] == pytest.approx((0.3e-3, 1, 0))
    assert found[2] == pytest.approx((-0.2e-3, 0, 1))
    assert found[3] == pytest.approx((0.4e-3, 0, 0))


def test_trip_combinations_start_each_combination_at_its_own_point():
    found = stage_timing.trip_combinations(*record(), [0.1e-3, 0.0, -0.1e-3, 0.2e-3])
    assert [found[combo][0] for combo in range(4)] == pytest.approx([-0.1e-3, 0.2e-3, -0.4e-3, 0.5e-3])
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_combinations(*record(), [0.1e-3, 0.0, -0.1e-3])


def test_trip_combinations_reject_an_inexact_or_missing_combination():
    combos, before, divider, results, steps = record()
    moved = list(divider)
    moved[2] = 0
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_combinations(combos, before, moved, results, steps, 0.0)
    doubled = list(before)
    doubled[5] = doubled[7] = 1
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_combinations(combos, doubled, divider, results, steps, 0.0)
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_combinations(combos[:4], before[:4], divider[:4], results[:4], steps[:4], 0.0)
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_combinations(combos, before[:7], divider, results, steps, 0.0)


def test_trip_spread_is_the_largest_in_one_slicer_and_case():
    trips = {("a", "r"): [0.1e-3, 0.3e-3, 0.2e-3, 0.15e-3], ("a", "f"): [-0.5e-3, 0.2e-3, 0.0, 0.1e-3]}
    assert stage_timing.trip_spread(trips) == pytest.approx(0.7e-3)
    assert stage_timing.trip_spread(dict(reversed(list(trips.items())))) == pytest.approx(0.7e-3)
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_spread({})
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_spread({("a", "r"): [0.1e-3, 0.2e-3, 0.3e-3]})
    with pytest.raises(measure.MeasurementError):
        stage_timing.trip_spread({("a", "r"): [0.1e-3, 0.2e-3, float("nan"), 0.0]})


def test_decision_instants_follow_the_count():
    times = np.linspace(0, 3e-9, 30001)
    rises = 0.4e-9 + np.arange(8) * STROBE
    clock = square(times, np.sort(np.concatenate([rises, rises + 120e-12])))
    count = np.searchsorted(rises + 140e-12, times, side="right").astype(float)
    instants = stage_timing.decision_instants(times, clock, count, VDD, 6)
    assert instants == pytest.approx(rises[:6], abs=1.5e-12)
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_instants(times, clock, count, VDD, 9)
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_instants(times, clock, np.where(times > 1.0e-9, count + 1, count), VDD, 6)
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_instants(times, clock, np.zeros_like(times), VDD, 6)


def test_decision_margin_runs_from_the_change_to_the_sample_fall():
    times = np.linspace(0, 1e-9, 10001)
    sample = square(times, [100e-12, 220e-12, 350e-12, 470e-12])
    output = square(times, [150e-12, 450e-12])
    assert stage_timing.decision_margin(times, output, sample, VDD, 0.0, 1e-9) == pytest.approx(20e-12, abs=0.2e-12)
    output = square(times, [200e-12, 380e-12])
    assert stage_timing.decision_margin(times, output, sample, VDD, 0.0, 1e-9) == pytest.approx(20e-12, abs=0.2e-12)
    assert stage_timing.decision_margin(times, output, sample, VDD, 300e-12, 1e-9) == pytest.approx(90e-12, abs=0.2e-12)


def test_decision_margin_rejects_a_change_outside_evaluation_or_none():
    times = np.linspace(0, 1e-9, 10001)
    sample = square(times, [100e-12, 220e-12, 350e-12, 470e-12])
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_margin(times, square(times, [260e-12]), sample, VDD, 0.0, 1e-9)
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_margin(times, square(times, [600e-12]), sample, VDD, 0.0, 1e-9)
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_margin(times, np.zeros_like(times), sample, VDD, 0.0, 1e-9)
    with pytest.raises(measure.MeasurementError):
        stage_timing.decision_margin(times[:-1], square(times, [150e-12]), sample, VDD, 0.0, 1e-9)


# Trimmed input pairs

SLICER = """.subckt zss_slicer din vref q vdd vss
Ntail tail clk vss vss nmos_slvt l=20n nfin=8
Nindata a din tail vss nmos_slvt l=20n nfin=4
Ninref b vref tail vss nmos_slvt l=20n nfin=4
%s.ends zss_slicer
"""
PMOS_PAIR = "Npindata c din ptail vdd pmos_slvt l=20n nfin=4\nNpinref d vref ptail vdd pmos_slvt l=20n nfin=4\n"


def shifts_of(text):
    return {match.group(1): float(match.group(2)) for match in re.finditer(r"^(N\w+) .*delvtrand=(\S+)$", text, re.M)}


def test_trimmed_cells_shift_each_pair_the_way_that_lowers_the_trip_point():
    shifts = shifts_of(stage_timing.trimmed_cells(SLICER % "", {"cell": -0.08}))
    assert shifts == pytest.approx({"Ntail": 0.0, "Nindata": -0.04, "Ninref": 0.04})
    shifts = shifts_of(stage_timing.trimmed_cells(SLICER % PMOS_PAIR, {"cell": -0.08}))
    assert shifts == pytest.approx({"Ntail": 0.0, "Nindata": -0.04, "Ninref": 0.04, "Npindata": 0.04,
                                    "Npinref": -0.04})


def test_trimmed_cells_need_the_nmos_pair_and_whole_pairs():
    with pytest.raises(measure.MeasurementError):
        stage_timing.trimmed_cells((SLICER % "").replace("Ninref", "Nrefin"), {"cell": 0.01})
    with pytest.raises(measure.MeasurementError):
        stage_timing.trimmed_cells(SLICER % (PMOS_PAIR.split("\n")[0] + "\n"), {"cell": 0.01})
    with pytest.raises(measure.MeasurementError):
        stage_timing.trimmed_cells(SLICER % "Npindata c din ptail vdd xmos l=20n nfin=4\n"
                                   "Npinref d vref ptail vdd xmos l=20n nfin=4\n", {"cell": 0.01})


KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"


@pytest.mark.skipif(not KIT.exists() or not ngspice.OSDI.exists(), reason="needs the ASAP7 models")
def test_kit_delvtrand_strengthens_both_device_types(tmp_path):
    deck = (".include %s\nVdd vdd 0 0.7\nVg g 0 0.35\n" % KIT
            + "Nn0 vdd g 0 0 nmos_slvt l=20n nfin=4\nNn1 vdd g 0 0 nmos_slvt l=20n nfin=4 delvtrand=0.05\n"
            + "Np0 0 g vdd vdd pmos_slvt l=20n nfin=4\nNp1 0 g vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0.05\n"
            + ".control\nop\nprint @nn0[ids] @nn1[ids] @np0[ids] @np1[ids]\n%s.endc\n.end\n" % ngspice.CONTROL_END)
    values = ngspice.measures(ngspice.run("* delvtrand sign\n" + deck, "delvtrand", tmp_path))
    assert abs(values["@nn1[ids]"]) > 1.2 * abs(values["@nn0[ids]"])
    assert abs(values["@np1[ids]"]) > 1.2 * abs(values["@np0[ids]"])
    assert stage_timing.LOWERING == {"nmos": 1.0, "pmos": -1.0}


def test_mean_current_averages_the_last_whole_periods():
    times = np.linspace(0, 3e-9, 30001)
    current = 5e-9 + 2e-6 * np.sin(2 * np.pi * times / STROBE) + np.where(times < 1e-9, 1e-6, 0.0)
    assert stage_timing.mean_current(times, current, 4) == pytest.approx(5e-9, abs=0.05e-9)
    assert stage_timing.mean_current(times, 2 * current, 4) == pytest.approx(10e-9, abs=0.1e-9)
    with pytest.raises(measure.MeasurementError):
        stage_timing.mean_current(times, current, 20)
    with pytest.raises(measure.MeasurementError):
        stage_timing.mean_current(times, current[:-1], 4)


# Clock buffer mismatch, the delay line's output stage and the recorded clock

DIVIDER = """.subckt zss_div2 clock clockb rstb q qb m mb vdd vss
Nclkinvn clk_bar clock vss vss nmos_lvt l=20n nfin=2
Nclkn clk clk_bar vss vss nmos_lvt l=20n nfin=8
Nlatch q clk m vss nmos_lvt l=20n nfin=2
.ends zss_div2
"""


def test_buffer_draws_shift_only_the_clock_buffers_and_follow_the_seed():
    text = stage_timing.divider_cells(DIVIDER, {"one": (1, 2, 3), "two": (1, 2, 4), "three": (1, 2, 3)})
    cells = text.split(".ends")
    first, second, third = (shifts_of(cell) for cell in cells[:3])
    assert first["Nlatch"] == 0.0 and first["Nclkinvn"] != 0.0 and first["Nclkn"] != 0.0
    assert first == third and first != second
    assert np.std([value for cell in (first, second) for name, value in cell.items() if name != "Nlatch"]) < 0.05
    buffer = "Nsamplen sample clk_bar vss vss nmos_lvt l=20n nfin=20\n"
    slicer = shifts_of(stage_timing.trimmed_cells(SLICER % buffer, {"cell": -0.08}, {"cell": (1, 2, 3)}))
    assert slicer["Nsamplen"] != 0.0
    slicer.pop("Nsamplen")
    assert slicer == pytest.approx({"Ntail": 0.0, "Nindata": -0.04, "Ninref": 0.04})
    with pytest.raises(measure.MeasurementError):
        stage_timing.divider_cells(DIVIDER.replace("Nclk", "Nbuf"), {"one": (1, 2, 3)})


DELAY = """.subckt zss_dly in c0 out outb vdd vss
Ns17_n n17 n16 vss vss nmos_rvt l=20n nfin=2
Na_n na n17 vss vss nmos_rvt l=20n nfin=2
Nout_n out na vss vss nmos_rvt l=20n nfin=4
Npass_n n17 vdd nt vss nmos_rvt l=20n nfin=2
Noutb_n outb nt vss vss nmos_rvt l=20n nfin=4
Cn17 n17 vss {0.15f*wirex*cscale}
Cout out vss {0.15f*wirex*cscale}
.ends zss_dly
"""


def test_output_stage_takes_the_devices_after_n17():
    text = stage_timing.output_stage(DELAY)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names == ["Na_n", "Nout_n", "Npass_n", "Noutb_n", "Cout"]
    assert text.startswith(".subckt dly_output n17 out outb vdd vss")
    with pytest.raises(measure.MeasurementError):
        stage_timing.output_stage(DELAY.replace("Noutb_n outb nt", "Noutb_n outc nt"))


def test_decimated_keeps_the_corners_of_a_ramp():
    times = np.linspace(0, 100e-12, 101)
    wave = np.clip((times - 40e-12) / 20e-12, 0, 1) * VDD
    keep = stage_timing.decimated(times, wave, 1e-3)
    assert list(times[keep] * 1e12) == pytest.approx([0, 40, 60, 100])
    fine = stage_timing.decimated(times, np.sin(times / 10e-12), 1e-3)
    rebuilt = np.interp(times, times[fine], np.sin(times[fine] / 10e-12))
    assert np.max(np.abs(rebuilt - np.sin(times / 10e-12))) <= 1e-3


def test_clock_points_repeat_the_last_divided_period():
    times = np.linspace(0, 8 * STROBE, 8001)
    wave = square(times, np.arange(0.25, 8, 0.5) * STROBE)
    points = np.array(stage_timing.clock_points(times, wave, 20 * STROBE))
    assert np.all(np.diff(points[:, 0]) > 0) and points[-1, 0] >= 20 * STROBE
    rises = measure.crossings(points[:, 0], points[:, 1], VDD / 2, +1)
    assert np.diff(rises) == pytest.approx([STROBE] * (rises.size - 1), abs=0.01e-12)
    assert rises.size == 20
    late = square(times, np.arange(0.25, 8, 0.5) * STROBE + np.where(np.arange(0.25, 8, 0.5) > 6, 1e-12, 0))
    with pytest.raises(measure.MeasurementError):
        stage_timing.clock_points(times, late, 20 * STROBE)
    narrow = square(times, np.arange(0.25, 8, 0.5) * STROBE + np.where(np.arange(0.25, 8, 0.5) % 1 > 0.6, -1e-12, 0)
                    * (np.arange(0.25, 8, 0.5) > 6))
    with pytest.raises(measure.MeasurementError):
        stage_timing.clock_points(times, narrow, 20 * STROBE)


def test_decoupling_copies_the_output_capacitors():
    ladder = ".subckt zss_vref v0 vref vdd vss\nR1 vdd vref 1k\nCdecouple vref vss {100f*cscale}\n.ends zss_vref\n"
    assert stage_timing.decoupling(ladder) == "Cdecouple_ladder vref 0 {100f*cscale}\n"
    with pytest.raises(measure.MeasurementError):
        stage_timing.decoupling(ladder.replace("vref vss {100f", "vref tap3 {100f"))
    with pytest.raises(measure.MeasurementError):
        stage_timing.decoupling(ladder.replace("Cdecouple vref vss {100f*cscale}\n", ""))


def test_recorded_source_keeps_every_point_exactly():
    points = [(0.0, 0.0), (1.234567891e-8, 0.35), (1.2345678915e-8, 0.7)]
    line = stagereplay.recorded_source("n17", points)
    values = [float(word) for word in re.search(r"pwl\(time, (.*)\)'", line).group(1).split(", ")]
    assert values[2] == 1.234567891e-8 and values[4] == 1.2345678915e-8 and values[5] == 0.7
    assert line.startswith("Bn17 n17 0 V = ")
    with pytest.raises(measure.MeasurementError):
        stagereplay.recorded_source("n17", points[::-1])
    with pytest.raises(measure.MeasurementError):
        stagereplay.recorded_source("n17", points[:1])
