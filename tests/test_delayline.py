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


def clock(times, edges, start_high=False, low=0.0, high=VDD):
    """A clock through (time, direction) edges, with any edge able to stop short at its own level."""
    values = np.full(times.shape, high if start_high else low)
    level = values[0]
    for edge in edges:
        time, sense = edge[:2]
        target = edge[2] if len(edge) > 2 else (VDD if sense > 0 else 0.0)
        ramp = np.clip((times - (time - RAMP / 2)) / RAMP, 0.0, 1.0)
        values = np.where(times >= time - RAMP / 2, level + ramp * (target - level), values)
        level = target
    return values


def square_edges(first=100e-12, stop=3e-9, half=125e-12):
    edges = []
    time, sense = first, +1
    while time < stop - 200e-12:
        edges.append((time, sense))
        time += half
        sense = -sense
    return edges


def test_clean_clock_has_no_runt():
    print("clean 4 GHz clock: every pulse 125 ps and whole")
    times = np.arange(0.0, 3e-9, STEP)
    starts, widths, whole = delayline.pulses(times, clock(times, square_edges()), VDD, 0.0)
    assert widths.size >= 18
    assert np.all(whole)
    assert widths == pytest.approx(125e-12, abs=0.1e-12)
    assert not np.any(delayline.runts(widths, whole, 109e-12))


@pytest.mark.parametrize("polarity", [+1, -1])
def test_runt_of_each_polarity(polarity):
    print("a %s pulse that turns back at 0.6 of vdd is one runt" % ("high" if polarity > 0 else "low"))
    times = np.arange(0.0, 3e-9, STEP)
    edges = square_edges()
    # a spike inside a low (or high) phase that stops short of the far level
    base = next(index for index, edge in enumerate(edges) if edge[1] == -polarity and edge[0] > 1e-9)
    at = edges[base][0] + 60e-12
    short = 0.6 * VDD if polarity > 0 else 0.4 * VDD
    home = 0.0 if polarity > 0 else VDD
    edges = edges[:base + 1] + [(at, polarity, short), (at + 20e-12, -polarity, home)] + edges[base + 1:]
    starts, widths, whole = delayline.pulses(times, clock(times, edges), VDD, 0.0)
    flags = delayline.runts(widths, whole, 109e-12)
    assert np.count_nonzero(flags) == 1
    assert starts[flags][0] == pytest.approx(at, abs=10e-12)
    assert widths[flags][0] == pytest.approx(20e-12 * (1 - 2 * abs(0.6 - 0.5) / 0.6), abs=2e-12)
    assert np.all(whole[~flags])


@pytest.mark.parametrize("polarity", [+1, -1])
def test_short_whole_pulse_is_a_runt(polarity):
    print("one whole %s pulse of 60 ps among 125 ps ones" % ("high" if polarity > 0 else "low"))
    times = np.arange(0.0, 3e-9, STEP)
    edges = square_edges()
    base = next(index for index, edge in enumerate(edges) if edge[1] == polarity and edge[0] > 1e-9)
    edges[base + 1] = (edges[base][0] + 60e-12, edges[base + 1][1])
    starts, widths, whole = delayline.pulses(times, clock(times, edges), VDD, 0.0)
    flags = delayline.runts(widths, whole, 109e-12)
    assert np.all(whole)
    assert np.count_nonzero(flags) == 1
    assert widths[flags][0] == pytest.approx(60e-12, abs=0.1e-12)
    assert np.max(widths) == pytest.approx(190e-12, abs=0.1e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_least_pulse_over_unequal_clocks(swap):
    print("two clocks, one with a 110 ps low pulse, one with a 118 ps high pulse")
    times = np.arange(0.0, 3e-9, STEP)
    first, second = square_edges(), square_edges()
    first[8] = (first[8][0] - 15e-12, first[8][1])
    second[9] = (second[9][0] - 7e-12, second[9][1])
    clocks = [clock(times, first), clock(times, second)]
    if swap:
        clocks.reverse()
    least = [np.min(delayline.pulses(times, wave, VDD, 0.0)[1]) for wave in clocks]
    assert min(least) == pytest.approx(110e-12, abs=0.1e-12)
    assert max(least) == pytest.approx(118e-12, abs=0.1e-12)


def test_pulses_refuse_a_missing_or_flat_clock():
    times = np.arange(0.0, 1e-9, STEP)
    with pytest.raises(measure.MeasurementError):
        delayline.pulses(times, np.full(times.size, VDD / 2), VDD, 0.0)
    with pytest.raises(measure.MeasurementError):
        delayline.pulses(times, np.zeros(times.size), VDD, 0.0)
    with pytest.raises(measure.MeasurementError):
        delayline.pulses(times, np.array([]), VDD, 0.0)
    broken = clock(times, square_edges(stop=1e-9))
    broken[50] = np.nan
    with pytest.raises(measure.MeasurementError):
        delayline.pulses(times, broken, VDD, 0.0)


def divided(strobe_edges, delay, skip=None, extra=None, stop=6e-9):
    """A divider's output toggling one delay after each rising strobe edge, one toggle left out or added."""
    toggles = [time + delay for time, sense in strobe_edges if sense > 0]
    if skip is not None:
        toggles.pop(skip)
    if extra is not None:
        toggles.append(extra)
    toggles.sort()
    return [(time, +1 if index % 2 == 0 else -1) for index, time in enumerate(toggles) if time < stop - 50e-12]


def test_divider_in_phase():
    print("divider toggling 300 ps after each rising strobe edge")
    times = np.arange(0.0, 6e-9, STEP)
    edges = square_edges(first=500e-12, stop=5e-9)
    slips, count, toggles = delayline.divider_slips(times, clock(times, edges), clock(times, divided(edges, 300e-12)),
                                                    VDD, 400e-12, 250e-12)
    assert (slips, toggles) == (0, count)
    assert count == 18


@pytest.mark.parametrize("fault", ["skip", "extra"])
def test_divider_slipping_once(fault):
    print("divider %s one toggle halfway" % ("misses" if fault == "skip" else "adds"))
    times = np.arange(0.0, 6e-9, STEP)
    edges = square_edges(first=500e-12, stop=5e-9)
    output = divided(edges, 300e-12, skip=8) if fault == "skip" else divided(edges, 300e-12, extra=2.71e-9)
    slips, count, toggles = delayline.divider_slips(times, clock(times, edges), clock(times, output), VDD,
                                                    400e-12, 250e-12)
    assert slips == 1
    assert toggles == count + (1 if fault == "extra" else -1)


def test_divider_slip_and_return_shows_twice():
    print("a missed toggle made up by an extra one later: counts agree, two slips")
    times = np.arange(0.0, 6e-9, STEP)
    edges = square_edges(first=500e-12, stop=5e-9)
    output = divided(edges, 300e-12, skip=4, extra=3.61e-9)
    slips, count, toggles = delayline.divider_slips(times, clock(times, edges), clock(times, output), VDD,
                                                    400e-12, 250e-12)
    assert toggles == count
    assert slips == 2


def test_divider_delay_steps_are_no_slips():
    print("delay moving by 100 ps between toggles is a code step, not a slip")
    times = np.arange(0.0, 6e-9, STEP)
    edges = square_edges(first=500e-12, stop=5e-9)
    output = divided(edges, 300e-12)
    output = [(time + (100e-12 if time > 2.5e-9 else 0.0), sense) for time, sense in output]
    slips, _, _ = delayline.divider_slips(times, clock(times, edges), clock(times, output), VDD, 400e-12, 250e-12)
    assert slips == 0


def test_divider_refuses_a_missing_strobe():
    times = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(measure.MeasurementError):
        delayline.divider_slips(times, np.zeros(times.size), clock(times, square_edges(stop=2e-9)), VDD,
                                400e-12, 250e-12)
    with pytest.raises(measure.MeasurementError):
        delayline.divider_slips(times, np.array([]), np.array([]), VDD, 400e-12, 250e-12)


def test_steps_cross_every_carry_both_ways():
    print("the step codes cross each carry up and down and never jump by more than 64 codes")
    steps = list(zip(delayline.STEP_CODES[:-1], delayline.STEP_CODES[1:]))
    for low, high in delayline.CARRY_PAIRS:
        assert (low, high) in steps and (high, low) in steps
    assert max(abs(after - before) for before, after in steps) <= 64


def test_step_instants_walk_over_the_period():
    print("34 steps at 34 phases a 34th of a period apart, neighbours a stride apart")
    phases = sorted(delayline.step_phase(time) for time in delayline.step_times(34))
    assert phases[0] == pytest.approx(delayline.step_phase(delayline.STEP_FIRST))
    assert np.diff(phases) == pytest.approx(1 / 34, abs=1e-6)
    steps = [delayline.step_phase(time) for time in delayline.step_times(34)]
    assert (steps[1] - steps[0]) % 1 == pytest.approx(delayline.STEP_STRIDE / 34, abs=1e-5)
    strobe_end, stop = delayline.carry_stop(34)
    assert strobe_end >= delayline.step_times(34)[-1] + delayline.STEP_FLUSH
    assert stop > strobe_end


def carry_table(slip_at=None):
    """Waveforms of a carry deck with clean clocks everywhere and the divider toggling 300 ps late."""
    strobe_end, stop = delayline.carry_stop(len(delayline.STEP_CODES) - 1)
    times = np.arange(0.0, stop, STEP)
    edges = square_edges(first=delayline.STEP_STROBE_START + 15e-12, stop=strobe_end + 200e-12)
    table = {"time": times, "v(strobe)": clock(times, edges)}
    late = [(time + 300e-12, sense) for time, sense in edges]
    for node in delayline.PULSE_NODES:
        table["v(%s)" % node] = clock(times, late, start_high=node.endswith("clkb"))
    table["v(div)"] = clock(times, divided(edges, 320e-12, skip=slip_at, stop=stop))
    return table


def test_carry_judge_on_clean_clocks():
    print("clean clocks and a divider in phase: 26 carry steps, no runt, no slip")
    lines = []
    result = delayline.judge_carries(carry_table(), {"vdd": VDD}, delayline.STEP_CODES, lines.append)
    assert result == {"carry_steps": 26, "runt_pulses": 0, "divider_slips": 0,
                      "min_pulse_ps": pytest.approx(125.0, abs=0.1)}
    assert len(lines) == len(delayline.STEP_CODES)


def test_carry_judge_counts_a_slip_and_refuses_a_missing_node():
    print("the divider misses its tenth toggle; then a table without the slicer's clock")
    table = carry_table(slip_at=10)
    result = delayline.judge_carries(table, {"vdd": VDD}, delayline.STEP_CODES, lambda line: None)
    assert result["divider_slips"] == 1
    del table["v(xfall.sample)"]
    with pytest.raises(measure.MeasurementError):
        delayline.judge_carries(table, {"vdd": VDD}, delayline.STEP_CODES, lambda line: None)


@pytest.mark.parametrize("errors", [["doAnalyses: TRAN:  Timestep too small"], ["Timestep too small"] * 2,
                                    ["Error: unknown subckt"]])
def test_carry_deck_retried_only_on_its_time_step(tmp_path, monkeypatch, errors):
    print("carry deck fails with %s" % errors)
    steps = []

    def run(text, name, folder):
        steps.append(float(text.split(".tran ")[1].split()[3].rstrip("p")))
        if len(steps) <= len(errors):
            raise delayline.ngspice.SimulationError(errors[len(steps) - 1])
        (folder / ("%s.dat" % name)).write_text("time v(clk)\n0 0\n1e-12 0.7\n")

    monkeypatch.setattr(delayline.ngspice, "run", run)
    conditions = {"vdd": VDD, "vmem": VDD, "header": tmp_path / "h", "netlist": tmp_path / "n", "dir": tmp_path}
    if len(errors) == 1 and "Timestep" in errors[0]:
        assert delayline.run_carries(conditions)["v(clk)"][-1] == pytest.approx(0.7)
        assert steps == [3.0, 2.0]
    else:
        with pytest.raises(delayline.ngspice.SimulationError):
            delayline.run_carries(conditions)
        assert len(steps) == len(errors)
