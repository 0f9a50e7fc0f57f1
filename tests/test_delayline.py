"""Delay-line bench timing"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from zss import measure

SPEC = importlib.util.spec_from_file_location("delayline", Path(__file__).resolve().parent.parent / "benches" / "delayline.py")
delayline = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(delayline)

VDD = 0.7
STEP = 0.5e-12
RAMP = 10e-12


def wave(times, edges, start_high):
    """Piecewise-linear rail-to-rail waveform through the given (time, direction) edges."""
    values = np.full(times.shape, VDD if start_high else 0.0)
    for time, sense in edges:
        ramp = np.clip((times - (time - RAMP / 2)) / RAMP, 0.0, 1.0)
        after = ramp if sense > 0 else 1.0 - ramp
        values = np.where(times >= time - RAMP / 2, after * VDD, values)
    return values


def chain_waves(stage_rise, stage_fall, period=250e-12, stop=3e-9, first=100e-12, shift=None):
    """An input square wave and a chain of inverting nodes with the given stage delays.

    stage_rise[j] is the delay of node j+1 when the input edge rises. shift(time) adds a delay to
    every node after the input for an input edge at that time.
    """
    times = np.arange(0.0, stop, STEP)
    inputs = []
    time = first
    sense = +1
    while time < stop - 1e-9:
        inputs.append((time, sense))
        time += period / 2
        sense = -sense
    nodes = [wave(times, inputs, start_high=False)]
    current = list(inputs)
    for j in range(len(stage_rise)):
        extra = [shift(edge[0]) / len(stage_rise) if shift else 0.0 for edge in inputs]
        current = [(time + (stage_rise[j] if start > 0 else stage_fall[j]) + more, -sense)
                   for (time, sense), (_, start), more in zip(current, inputs, extra)]
        nodes.append(wave(times, current, start_high=current[0][1] < 0))
    return times, nodes


def test_known_delays_and_no_swap():
    print("chain of four stages, rise and fall sums known")
    rise = [20e-12, 30e-12, 25e-12, 15e-12]
    fall = [22e-12, 28e-12, 35e-12, 10e-12]
    times, nodes = chain_waves(rise, fall)
    directions, table = delayline.trace_edges(times, nodes, VDD / 2)
    got_rise, got_fall, drift = delayline.window_delays(directions, table, 1.0e-9, 1.0e-9)
    assert got_rise == pytest.approx(sum(rise), abs=0.05e-12)
    assert got_fall == pytest.approx(sum(fall), abs=0.05e-12)
    assert drift < 0.05e-12


def test_windows_keep_their_own_code_and_last_edge():
    print("delay steps by 7 ps at 1.5 ns; the first edge after the step is 3 ps off")
    rise = [20e-12, 20e-12]
    fall = [25e-12, 25e-12]

    def shift(time):
        if time < 1.5e-9:
            return 0.0
        return 7e-12 + (3e-12 if time < 1.6e-9 else 0.0)

    times, nodes = chain_waves(rise, fall, shift=shift)
    directions, table = delayline.trace_edges(times, nodes, VDD / 2)
    before = delayline.window_delays(directions, table, 0.5e-9, 1.0e-9)
    after = delayline.window_delays(directions, table, 1.5e-9, 1.0e-9)
    assert before[0] == pytest.approx(40e-12, abs=0.05e-12)
    assert before[1] == pytest.approx(50e-12, abs=0.05e-12)
    assert after[0] == pytest.approx(47e-12, abs=0.05e-12)
    assert after[1] == pytest.approx(57e-12, abs=0.05e-12)


@pytest.mark.parametrize("late", [+1, -1])
def test_drift_is_worst_of_both_directions(late):
    print("only the %s edge still settles; drift must show it and the mean take half" % ("rising" if late > 0 else "falling"))
    rise = [20e-12]
    fall = [20e-12]
    times, nodes = chain_waves(rise, fall, period=250e-12)
    directions, table = delayline.trace_edges(times, nodes, VDD / 2)
    whole = np.nonzero((directions == late) & (table[:, 0] >= 1.0e-9) & (table[:, -1] <= 1.8e-9))[0]
    table[whole[-1], -1] += 2e-12
    rise_delay, fall_delay, moved = delayline.window_delays(directions, table, 1.0e-9, 0.8e-9)
    assert moved == pytest.approx(2e-12, abs=0.05e-12)
    assert (rise_delay if late > 0 else fall_delay) == pytest.approx(21e-12, abs=0.05e-12)
    assert (fall_delay if late > 0 else rise_delay) == pytest.approx(20e-12, abs=0.05e-12)


def test_lost_pulse_fails():
    print("third node stuck low: no whole edge may be timed")
    times, nodes = chain_waves([20e-12, 20e-12, 20e-12], [20e-12, 20e-12, 20e-12])
    nodes[2] = np.zeros_like(nodes[2])
    directions, table = delayline.trace_edges(times, nodes, VDD / 2)
    with pytest.raises(measure.MeasurementError, match="no whole"):
        delayline.window_delays(directions, table, 1.0e-9, 1.0e-9)


def test_missing_chain_fails():
    print("a chain of one node is refused")
    times = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(measure.MeasurementError):
        delayline.trace_edges(times, [np.zeros_like(times)], VDD / 2)


def test_garbled_waveform_fails():
    print("NaN in a node is refused")
    times, nodes = chain_waves([20e-12], [20e-12])
    nodes[1][100] = np.nan
    with pytest.raises(measure.MeasurementError):
        delayline.trace_edges(times, nodes, VDD / 2)


@pytest.mark.parametrize("high_extra", [+3e-12, -3e-12])
def test_receiver_delay_and_duty(high_extra):
    print("receiver 20 ps late, high pulse %+.0f ps" % (high_extra * 1e12))
    times = np.arange(0.0, 3e-9, STEP)
    edges = []
    time = 100e-12
    sense = +1
    while time < 2.8e-9:
        edges.append((time, sense))
        time += 125e-12
        sense = -sense
    positive = wave(times, edges, start_high=False)
    negative = VDD - positive
    out_edges = [(time + 20e-12 + (high_extra / 2 if sense < 0 else -high_extra / 2), sense) for time, sense in edges]
    out = wave(times, out_edges, start_high=False)
    delay, duty = delayline.receiver_timing(times, positive, negative, out, VDD / 2, 0.5e-9, 2.5e-9)
    assert delay == pytest.approx(20e-12 + abs(high_extra) / 2, abs=0.05e-12)
    assert duty == pytest.approx(high_extra, abs=0.05e-12)


def test_code_source_steps_each_bit():
    print("bit 1 of codes 0, 2, 3, 1 changes at the second and fourth windows")
    text = delayline.code_source(1, [0, 2, 3, 1], 0.7)
    values = text.split("pwl(")[1].split(")")[0].split()
    times = [float(value.rstrip("p")) * 1e-12 for value in values[0::2]]
    points = list(zip(times, map(float, values[1::2])))
    assert points[0] == (0.0, 0.0)
    assert points[1][0] == pytest.approx(delayline.change_time(1))
    assert points[2][1] == pytest.approx(0.7)
    assert points[-1][1] == pytest.approx(0.0)
    assert points[-1][0] == pytest.approx(delayline.change_time(3) + delayline.CODE_EDGE)


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_worse_table(swap):
    print("rise table with a backward step, fall table with the larger step and the shorter range")
    codes = [0, 1, 2, 254, 255]
    rise = dict(zip(codes, np.array([100.0, 101.0, 100.5, 102.0, 103.0]) * 1e-12))
    fall = dict(zip(codes, np.array([101.0, 102.0, 104.5, 105.0, 101.0 + 1.5]) * 1e-12))
    first, second = (fall, rise) if swap else (rise, fall)
    result = delayline.figures(codes, first, second)
    assert result["min_step_ps"] == pytest.approx(-2.5)
    assert result["max_step_ps"] == pytest.approx(2.5)
    assert result["range_ui"] == pytest.approx(1.5 / 125)
    assert result["rise_fall_max_ps"] == pytest.approx(4.0)


def test_figures_skip_codes_that_are_not_neighbours():
    print("a jump from code 2 to code 254 is no step")
    codes = [0, 1, 2, 254, 255]
    table = dict(zip(codes, np.array([100.0, 101.0, 102.0, 350.0, 351.0]) * 1e-12))
    result = delayline.figures(codes, table, table)
    assert result["max_step_ps"] == pytest.approx(1.0)


def test_figures_refuse_a_short_or_open_set():
    print("a set without both ends, or without neighbours, is refused")
    with pytest.raises(measure.MeasurementError):
        delayline.figures([0], {0: 1e-10}, {0: 1e-10})
    with pytest.raises(measure.MeasurementError):
        delayline.figures([0, 255], {0: 1e-10, 255: 3e-10}, {0: 1e-10, 255: 3e-10})


def test_code_sets():
    assert delayline.code_set("every") == list(range(256))
    assert delayline.code_set("carries")[0] == 0 and delayline.code_set("carries")[-1] == 255
    with pytest.raises(delayline.BenchError):
        delayline.code_set("nokit")


@pytest.mark.parametrize("lag", [+2e-12, -2e-12])
def test_crossing_skew_sign_free(lag):
    print("outb %+.0f ps from out" % (lag * 1e12))
    times, nodes = chain_waves([20e-12], [20e-12])
    out = nodes[0]
    shifted = np.interp(times - lag, times, VDD - out)
    assert delayline.crossing_skew(times, out, shifted, VDD / 2, 0.5e-9) == pytest.approx(2e-12, abs=0.05e-12)


def test_slices_cover_every_step_once_joined():
    slices = [delayline.code_set("part%d/4" % part) for part in range(4)]
    steps = {(code, code + 1) for codes in slices for code in codes if code + 1 in codes}
    assert steps == {(code, code + 1) for code in range(255)}
    assert all(codes[0] == 0 and codes[-1] == 255 for codes in slices)
    for name in ("part4/4", "part1/0", "partx/4", "part1-4"):
        with pytest.raises(delayline.BenchError):
            delayline.code_set(name)


def write_table(path, rows, header="code,rise_ps,fall_ps"):
    path.write_text("# test table\n%s\n" % header + "".join("%d,%.3f,%.3f\n" % row for row in rows))
    return path


def test_tables_join_and_refuse_gaps_and_disagreement(tmp_path):
    low = write_table(tmp_path / "low.csv", [(code, 300 + code, 301 + code) for code in range(0, 129)])
    high = write_table(tmp_path / "high.csv", [(code, 300 + code, 301 + code) for code in range(128, 256)])
    joined = delayline.merge_tables([delayline.read_table(high), delayline.read_table(low)])
    assert joined[200] == pytest.approx((500e-12, 501e-12))
    text = delayline.merge_main([low, high], "joined in a test")
    assert text.startswith("# joined in a test\ncode,rise_ps,fall_ps\n") and text.count("\n") == 258

    with pytest.raises(delayline.BenchError):
        delayline.merge_tables([delayline.read_table(low)])
    moved = write_table(tmp_path / "moved.csv", [(128, 429.0, 429.0)])
    with pytest.raises(delayline.BenchError):
        delayline.merge_tables([delayline.read_table(low), delayline.read_table(moved)])


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(delayline.BenchError):
        delayline.read_table(tmp_path / "absent.csv")
    with pytest.raises(delayline.BenchError):
        delayline.read_table(write_table(tmp_path / "header.csv", [(0, 1, 1)], header="code,delay"))
    broken = tmp_path / "broken.csv"
    broken.write_text("code,rise_ps,fall_ps\n0,300.0\n")
    with pytest.raises(delayline.BenchError):
        delayline.read_table(broken)
