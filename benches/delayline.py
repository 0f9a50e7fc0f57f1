"""Strobe delay line over every code."""

import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from zss import measure, ngspice  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

UI = 125e-12
HALF_PERIOD = 125e-12
STROBE_START = 200e-12
STROBE_EDGE = 30e-12
CODE_EDGE = 10e-12
WARM_HALF_PERIODS = 8
# A code is held for seven strobe periods, because the line is up to 0.71 ns long at ss and an edge
# needs about 0.5 ns after a code change before its delay settles within 0.1 ps. The last two
# rising and the last two falling edges that pass the whole line inside the window are averaged,
# which takes both states of the divider that loads the line.
WINDOW = 14 * HALF_PERIOD
MAX_STEP = 2e-12
CODES = 256
DECKS = 2
# The full sweep takes the whole machine, so it fits the bench's time limit
FULL_DECKS = 8
CHAIN = ["strobe"] + ["xdly.n%d" % index for index in range(18)] + ["xdly.na", "clk"]
CELLS = ["zss_dqsrx", "zss_dly", "zss_slicer", "zss_div2"]


class BenchError(RuntimeError):
    pass


def change_time(window):
    """Instant at which the code of a window is applied, just after a strobe edge left the receiver."""
    first = STROBE_START + STROBE_EDGE / 2 + WARM_HALF_PERIODS * HALF_PERIOD + 60e-12
    return first + window * WINDOW


def code_source(bit, codes, vdd):
    """PWL text of one code bit over the windows of a deck."""
    level = lambda code: vdd if (code >> bit) & 1 else 0.0
    points = [(0.0, level(codes[0]))]
    for window in range(1, len(codes)):
        if level(codes[window]) != level(codes[window - 1]):
            start = change_time(window)
            points += [(start, level(codes[window - 1])), (start + CODE_EDGE, level(codes[window]))]
    text = " ".join("%.3fp %.4g" % (time * 1e12, value) for time, value in points)
    return "vc%d c%d_src 0 pwl(%s)\nrc%d c%d_src c%d 100\n" % (bit, bit, text, bit, bit, bit)


def deck(conditions, codes, data_name):
    vdd, vmem = conditions["vdd"], conditions["vmem"]
    stop = change_time(len(codes)) + 50e-12
    text = "* strobe delay line over codes %d to %d\n" % (codes[0], codes[-1])
    text += ngspice.preamble(conditions)
    # Start the transient from zero (uic) with a 1 GOhm leak on every node. ngspice's operating point
    # fails on the line's zero-biased varactors at some corners, rshunt alone included.
    text += ".option rshunt=1e9\n"

    # Dummy loads, copies of the delay line's input stage
    text += ngspice.bench_model("dly_input")

    # Supplies and static levels
    text += "vdd vdd 0 {vdd}\n"
    text += "vhigh high_src 0 {vdd}\nrhigh high_src high 100\n"
    text += "vlow low_src 0 0\nrlow low_src low 100\n"
    # Split din and vref by 20 mV around 0.35 V to keep the slicers out of metastability.
    text += "vdin din_src 0 0.36\nrdin din_src din 100\n"
    text += "vref vref_src 0 0.34\nrvref vref_src vref 100\n"
    text += "vrstb rstb_src 0 pwl(0 0 300p 0 310p {vdd})\nrrstb rstb_src rstb 100\n"

    # Differential strobe from the channel
    period = 2 * HALF_PERIOD
    width = HALF_PERIOD - STROBE_EDGE
    text += "vrdqs_t rdqs_t 0 pulse(0 {vmem} %g %g %g %g %g)\n" % (STROBE_START, STROBE_EDGE, STROBE_EDGE, width, period)
    text += "vrdqs_c rdqs_c 0 pulse({vmem} 0 %g %g %g %g %g)\n" % (STROBE_START, STROBE_EDGE, STROBE_EDGE, width, period)
    text += "rrdqs_t rdqs_t inp 100\nrrdqs_c rdqs_c inn 100\n"

    # Receiver, eight dummy inputs and the line
    text += "xrx inp inn low low high strobe strobeb vdd 0 zss_dqsrx\n"
    for index in range(8):
        text += "xload%d strobe load%d vdd 0 dly_input\n" % (index, index)
    for bit in range(8):
        text += code_source(bit, codes, vdd)
    text += "xdly strobe c0 c1 c2 c3 c4 c5 c6 c7 clk clkb vdd 0 zss_dly\n"

    # Real next stages
    trims = " ".join(["low"] * 7)
    text += "xrise din vref clk low %s rise riseb vdd 0 zss_slicer\n" % trims
    text += "xfall din vref clkb low %s fall fallb vdd 0 zss_slicer\n" % trims
    text += "xdiv clk clkb rstb div divb master masterb rclk vdd 0 zss_div2\n"

    # A 2 ps maximum step moved the steps of the carry codes by at most 0.03 ps from a 1 ps step at
    # ss_105c, and the delays by 0.08 to 0.15 ps alike, for 60 % of the CPU time
    vectors = " ".join("v(%s)" % node for node in ["inp", "inn"] + CHAIN + ["clkb"])
    text += ".tran 1p %g 0 %gp uic\n" % (stop, MAX_STEP * 1e12)
    text += ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    text += "wrdata %s %s\n" % (data_name, vectors)
    text += ngspice.CONTROL_END + ".endc\n.end\n"
    return text


def trace_edges(times, chain, level):
    """Crossing time of every input edge at each node of the chain.

    chain holds one waveform a node, the input first, and every node inverts the one before. Returns
    (directions, table) where table[k, j] is the time of input edge k at node j (NaN where the edge
    did not arrive within 150 ps of the node before).
    """
    if len(chain) < 2:
        raise measure.MeasurementError("a chain needs an input and at least one node")
    rising = [measure.crossings(times, wave, level, +1) for wave in chain]
    falling = [measure.crossings(times, wave, level, -1) for wave in chain]
    starts = np.concatenate((rising[0], falling[0]))
    directions = np.concatenate((np.ones(rising[0].size), -np.ones(falling[0].size)))
    order = np.argsort(starts)
    starts, directions = starts[order], directions[order]
    table = np.full((starts.size, len(chain)), np.nan)
    table[:, 0] = starts
    for k in range(starts.size):
        time = starts[k]
        for j in range(1, len(chain)):
            sense = directions[k] * (-1) ** j
            pool = rising[j] if sense > 0 else falling[j]
            later = pool[pool > time]
            if later.size == 0 or later[0] - time > 150e-12:
                break
            time = later[0]
            table[k, j] = time
    return directions, table


def window_delays(directions, table, start, length):
    """Rise and fall delay, input to output, of the last whole edges inside a code window.

    Each is the mean of the last two whole edges of its direction. Returns (rise, fall, drift), drift
    being the larger difference between those two edges, which shows whether the window settled.
    """
    result = []
    drift = 0.0
    for sense in (+1, -1):
        whole = (directions == sense) & (table[:, 0] >= start) & (table[:, -1] <= start + length)
        whole &= np.all(np.isfinite(table), axis=1)
        index = np.nonzero(whole)[0]
        if index.size == 0:
            raise measure.MeasurementError("no whole %s edge in the window at %.4g s"
                                           % ("rising" if sense > 0 else "falling", start))
        delays = table[index[-2:], -1] - table[index[-2:], 0]
        result.append(float(np.mean(delays)))
        drift = max(drift, float(np.ptp(delays)))
    return result[0], result[1], drift


def receiver_timing(times, inp, inn, out, level, start, stop):
    """Mean delay from the differential crossing to out, and out's high time less half a period."""
    difference = np.asarray(inp) - np.asarray(inn)
    delays = []
    for sense in (+1, -1):
        edges = measure.crossings(times, difference, 0.0, sense)
        edges = edges[(edges > start) & (edges < stop)]
        outs = measure.crossings(times, out, level, sense)
        matched = [outs[outs > edge][0] - edge for edge in edges if np.any(outs > edge)]
        if not matched:
            raise measure.MeasurementError("receiver output never follows its input")
        delays.append(float(np.mean(matched)))
    rises = measure.crossings(times, out, level, +1)
    falls = measure.crossings(times, out, level, -1)
    rises = rises[(rises > start) & (rises < stop)]
    highs = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if not highs:
        raise measure.MeasurementError("receiver output has no whole high pulse")
    return max(delays), float(np.mean(highs)) - HALF_PERIOD


def crossing_skew(times, out, outb, level, start):
    """Largest distance between a crossing of out and the nearest opposite crossing of outb."""
    worst = 0.0
    for sense in (+1, -1):
        mine = measure.crossings(times, out, level, sense)
        theirs = measure.crossings(times, outb, level, -sense)
        mine = mine[mine > start]
        if mine.size == 0 or theirs.size == 0:
            raise measure.MeasurementError("out or outb never crosses")
        nearest = theirs[np.argmin(np.abs(theirs[None, :] - mine[:, None]), axis=1)]
        worst = max(worst, float(np.max(np.abs(nearest - mine))))
    return worst


# Codes around every kind of carry of the line and both ends; the full sweep costs about
# 70 CPU-minutes a corner at a 2 ps maximum step, so it is a make target
CARRIES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 63, 64, 127, 128, 254, 255]


def code_set(name):
    """The codes that a run times: 'carries', 'every', or 'partK/N' (one of N slices of every code).

    A slice holds both end codes and one code of the slice before it, so the slices of a full sweep can
    run as separate benches and still time every step between neighbouring codes.
    """
    if name == "every":
        return list(range(CODES))
    if name == "carries":
        return list(CARRIES)
    if name.startswith("part") and "/" in name:
        try:
            part, count = (int(text) for text in name[4:].split("/"))
        except ValueError:
            raise BenchError("unknown code set %r" % name)
        if not 0 <= part < count <= CODES // 2:
            raise BenchError("slice %d of %d does not exist" % (part, count))
        size = -(-CODES // count)
        first, last = part * size, min((part + 1) * size, CODES)
        return sorted({0, CODES - 1} | set(range(max(first - 1, 0), last)))
    raise BenchError("unknown code set %r (carries, every or partK/N)" % name)


def read_table(path):
    """A delay table written by this bench, as {code: (rise, fall)} in seconds."""
    path = Path(path)
    if not path.exists():
        raise BenchError("no delay table %s" % path)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    if not lines or lines[0].strip() != "code,rise_ps,fall_ps":
        raise BenchError("%s is not a delay table" % path)
    table = {}
    for line in lines[1:]:
        try:
            code, rise, fall = line.split(",")
            table[int(code)] = (float(rise) * 1e-12, float(fall) * 1e-12)
        except ValueError:
            raise BenchError("%s: unreadable line %r" % (path, line))
    return table


def merge_tables(tables):
    """One table of every code from the slices of a full sweep; a code timed twice must agree."""
    merged = {}
    for table in tables:
        for code, value in table.items():
            if code in merged and max(abs(a - b) for a, b in zip(merged[code], value)) > 0.5e-12:
                raise BenchError("code %d differs by more than 0.5 ps between slices" % code)
            merged.setdefault(code, value)
    missing = [code for code in range(CODES) if code not in merged]
    if missing:
        raise BenchError("%d codes never timed, first %d" % (len(missing), missing[0]))
    return merged


def figures(codes, rise, fall):
    """Range, steps between neighbouring codes and rise-fall difference, the worse of rise and fall."""
    codes = list(codes)
    if codes[0] != 0 or codes[-1] != CODES - 1:
        raise measure.MeasurementError("the code set must hold the first and the last code")
    steps = []
    for table in (rise, fall):
        for code in codes:
            if code + 1 in table:
                steps.append(table[code + 1] - table[code])
    if not steps:
        raise measure.MeasurementError("no two neighbouring codes were timed")
    span = min(rise[CODES - 1] - rise[0], fall[CODES - 1] - fall[0])
    return {
        "range_ui": span / UI,
        "min_step_ps": min(steps) * 1e12,
        "max_step_ps": max(steps) * 1e12,
        "rise_fall_max_ps": max(abs(rise[code] - fall[code]) for code in codes) * 1e12,
    }


# Carry steps while the strobe runs
# Every carry is crossed up and down, 63 to 64 twice and 127 to 128 four times each way, because the
# carries that move the most varactor charge are the likeliest to disturb an edge in flight. The codes
# between the carries are reached in steps of at most 64 codes, so no step moves the line's delay by half
# a strobe period and a divider slip can't hide in one.
STEP_CODES = [0, 1, 2, 1, 0, 3, 4, 3, 7, 8, 7, 15, 16, 15, 31, 32, 31, 63, 64, 63, 64, 63,
              127, 128, 127, 128, 127, 128, 127, 128, 127, 191, 254, 255, 254]
CARRY_PAIRS = {(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32), (63, 64), (127, 128), (254, 255)}
# The line takes up to 0.7 ns at ss to settle from its start at zero, and an edge it passed to the
# divider after the reset release would read as a slip, so the release waits for it.
STEP_RELEASE = 0.9e-9
STEP_STROBE_START = 1.0e-9
STEP_FIRST = STEP_STROBE_START + 0.75e-9
# Neighbouring steps are one strobe period and 11 shares of it apart, closer than the line is long at ss,
# so an edge can meet two steps on its way through. Three periods apart, 26 steps cost 117 CPU-s at ss_0c.
# A stride of 11 spreads the eight steps of the 127 to 128 carry over the period and found the runts of
# the line before its code buffers at ss_0c, where strides of 1 and 5 did not.
STEP_PERIODS = 1
STEP_STRIDE = 11
# A 3 ps maximum step moved the least pulse by 0.4 ps from a 2 ps step at ss_0c and found the same
# twelve runts on the line before its code buffers, for three quarters of the CPU time
STEP_MAX_STEP = 3e-12
STEP_FLUSH = 0.75e-9
STEP_TAIL = 0.8e-9
# A pulse must cross 0.2 and 0.8 of vdd and last 0.872 of the half period (109 ps). The slicer is sized
# for an evaluation phase of 109 ps, the shortest that the strobe's duty and the path's own splits leave.
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
MIN_PULSE_FRACTION = 0.872
PULSE_NODES = ["clk", "clkb", "xrise.sample", "xfall.sample", "xdiv.clk", "xdiv.clkb"]


def step_times(count):
    """Instants of count code steps, each STEP_STRIDE count-ths of a strobe period later in phase.

    With the stride and count coprime, the steps land on count different phases a count-th of a
    period apart, and neighbouring steps are far apart in phase.
    """
    period = 2 * HALF_PERIOD
    interval = STEP_PERIODS * period + period * STEP_STRIDE / count
    return [STEP_FIRST + index * interval for index in range(count)]


def step_phase(time):
    """Phase of an instant in the strobe period, 0 at a rising edge of the bench's strobe source."""
    return round((time - STEP_STROBE_START) / (2 * HALF_PERIOD), 6) % 1.0


def carry_stop(count):
    """End of the strobe after the last step, and the end of the deck once the line has emptied."""
    period = 2 * HALF_PERIOD
    last = step_times(count)[-1]
    strobe_end = STEP_STROBE_START + np.ceil((last + STEP_FLUSH - STEP_STROBE_START) / period) * period
    # The deck ends half a picosecond off the 2 ps grid. Ended on it, three decks of this kind stopped
    # with a time step too small at their last point, and the same deck ended off the grid ran through.
    return strobe_end, strobe_end + STEP_TAIL + 0.5e-12


def flop_code(bit, codes, times, vdd):
    """One code bit from the logic's flop output stage, its input switching at the step instants."""
    level = lambda code: 0.0 if (code >> bit) & 1 else vdd
    points = [(0.0, level(codes[0]))]
    for code_before, code, time in zip(codes[:-1], codes[1:], times):
        if level(code) != level(code_before):
            points += [(time - CODE_EDGE / 2, level(code_before)), (time + CODE_EDGE / 2, level(code))]
    text = " ".join("%.3fp %.4g" % (time * 1e12, value) for time, value in points)
    return "vc%d c%d_in 0 pwl(%s)\nxc%d c%d_in c%d vdd 0 flop_output\n" % (bit, bit, text, bit, bit, bit)


def carry_deck(conditions, codes, data_name, max_step=STEP_MAX_STEP):
    vdd, vmem = conditions["vdd"], conditions["vmem"]
    times = step_times(len(codes) - 1)
    strobe_end, stop = carry_stop(len(codes) - 1)
    text = "* strobe delay line stepped across its carries\n"
    text += ngspice.preamble(conditions)
    text += ".option rshunt=1e9\n"
    text += ngspice.bench_model("dly_input") + ngspice.bench_model("flop_output")

    # Supplies and static levels
    text += "vdd vdd 0 {vdd}\n"
    text += "vhigh high_src 0 {vdd}\nrhigh high_src high 100\n"
    text += "vlow low_src 0 0\nrlow low_src low 100\n"
    text += "vdin din_src 0 0.36\nrdin din_src din 100\n"
    text += "vref vref_src 0 0.34\nrvref vref_src vref 100\n"

    # Reset released once the line has settled
    release = "%gp" % (STEP_RELEASE * 1e12)
    text += "vrstb rstb_src 0 pwl(0 0 %s 0 %gp {vdd})\nrrstb rstb_src rstb 100\n" % (release, (STEP_RELEASE + 10e-12) * 1e12)

    # Differential strobe, parked low again before the end
    period = 2 * HALF_PERIOD
    true_points = [(0.0, 0.0)]
    edge = STEP_STROBE_START
    high = False
    while edge < strobe_end - 1e-15:
        before, after = (vmem, 0.0) if high else (0.0, vmem)
        true_points += [(edge, before), (edge + STROBE_EDGE, after)]
        edge += HALF_PERIOD
        high = not high
    true_text = " ".join("%.3fp %.4g" % (time * 1e12, value) for time, value in true_points)
    complement_text = " ".join("%.3fp %.4g" % (time * 1e12, vmem - value) for time, value in true_points)
    text += "vrdqs_t rdqs_t 0 pwl(%s)\nvrdqs_c rdqs_c 0 pwl(%s)\n" % (true_text, complement_text)
    text += "rrdqs_t rdqs_t inp 100\nrrdqs_c rdqs_c inn 100\n"

    # Receiver, eight dummy inputs and the line
    text += "xrx inp inn low low high strobe strobeb vdd 0 zss_dqsrx\n"
    for index in range(8):
        text += "xload%d strobe load%d vdd 0 dly_input\n" % (index, index)
    for bit in range(8):
        text += flop_code(bit, codes, times, vdd)
    text += "xdly strobe c0 c1 c2 c3 c4 c5 c6 c7 clk clkb vdd 0 zss_dly\n"

    # Both slicers and the divider
    trims = " ".join(["low"] * 7)
    text += "xrise din vref clk low %s rise riseb vdd 0 zss_slicer\n" % trims
    text += "xfall din vref clkb low %s fall fallb vdd 0 zss_slicer\n" % trims
    text += "xdiv clk clkb rstb div divb master masterb rclk vdd 0 zss_div2\n"

    vectors = " ".join("v(%s)" % node for node in ["strobe"] + PULSE_NODES + ["div"])
    text += ".tran 1p %.4fp 0 %gp uic\n" % (stop * 1e12, max_step * 1e12)
    text += ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
    text += "wrdata %s %s\n" % (data_name, vectors)
    text += ngspice.CONTROL_END + ".endc\n.end\n"
    return text


def pulses(times, values, vdd, start):
    """Every high and low pulse of a clock that begins after start.

    Returns (starts, widths, whole): widths are taken at half vdd between the inner mid-level crossings of
    the pulse's two edges, and whole tells whether the pulse's edges crossed both LOW_FRACTION and
    HIGH_FRACTION of vdd. A pulse that turns back before the far level has the time it spent beyond
    half vdd as its width, zero if it never got there.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("a clock needs equal, finite time and value arrays")
    low, high, middle = LOW_FRACTION * vdd, HIGH_FRACTION * vdd, vdd / 2

    # Visits to the low and high zones
    zone = np.where(values < low, 0, np.where(values > high, 2, 1))
    index = np.nonzero(zone != 1)[0]
    if index.size == 0:
        raise measure.MeasurementError("the clock never reaches either level")
    breaks = np.nonzero((np.diff(index) > 1) | (np.diff(zone[index]) != 0))[0]
    firsts = np.concatenate(([index[0]], index[breaks + 1]))
    lasts = np.concatenate((index[breaks], [index[-1]]))

    # Edges and runts between neighbouring visits
    events = []
    for visit in range(len(firsts) - 1):
        begin, end = lasts[visit], firsts[visit + 1] + 1
        mids = measure.crossings(times[begin:end], values[begin:end], middle)
        edge_from, edge_to = zone[lasts[visit]], zone[firsts[visit + 1]]
        if edge_from != edge_to:
            events.append(("edge", times[begin], mids[0], mids[-1]))
        else:
            width = mids[-1] - mids[0] if mids.size >= 2 else 0.0
            events.append(("runt", times[begin], width, None))

    # Pulses between whole edges
    starts, widths, whole = [], [], []
    previous = None
    for kind, time, first, last in events:
        if kind == "runt":
            if time >= start:
                starts.append(time)
                widths.append(first)
                whole.append(False)
            continue
        if previous is not None and previous[1] >= start:
            starts.append(previous[1])
            widths.append(first - previous[3])
            whole.append(True)
        previous = (kind, time, first, last)
    if not any(whole):
        raise measure.MeasurementError("no whole pulse after %.1f ps" % (start * 1e12))
    order = np.argsort(starts, kind="stable")
    return np.asarray(starts)[order], np.asarray(widths)[order], np.asarray(whole)[order]


def runts(widths, whole, least):
    """Flags of the pulses that miss a level or are shorter than least."""
    return ~np.asarray(whole, dtype=bool) | (np.asarray(widths) < least)


def divider_slips(times, strobe, divider, vdd, release, period):
    """Slips of a divide-by-two against the strobe that clocks it, from its reset release to the end.

    The n-th toggle of the divider is paired with the n-th rising strobe edge after the release. A missed or
    extra toggle moves every later pair by a whole period, so each jump of the paired delay by more than half
    a period is one slip. A slip the pairing can't see still shows in the counts or in the final state, which
    must be the state at the release toggled once for every strobe edge. Returns (slips, edges, toggles).
    """
    level = vdd / 2
    edges = measure.crossings(times, strobe, level, +1)
    edges = edges[edges > release]
    toggles = measure.crossings(times, divider, level)
    toggles = toggles[toggles > release]
    if edges.size == 0:
        raise measure.MeasurementError("no strobe edge after the reset release")
    start_high = measure.sample(times, divider, [release])[0] > level
    predicted = start_high ^ bool(edges.size % 2)
    wrong_end = int((np.asarray(divider)[-1] > level) != predicted)
    paired = min(edges.size, toggles.size)
    delays = toggles[:paired] - edges[:paired]
    jumps = int(np.count_nonzero(np.abs(np.diff(delays)) > period / 2))
    if paired and delays[0] <= 0:
        jumps += 1
    slips = max(jumps, abs(int(edges.size) - int(toggles.size)), wrong_end)
    return slips, int(edges.size), int(toggles.size)


def judge_carries(table, conditions, codes, report=print):
    """Runts on the line's clocks and slips of the divider over a carry deck; prints a line a step."""
    missing = [name for name in ["time", "v(strobe)", "v(div)"] + ["v(%s)" % node for node in PULSE_NODES]
               if name not in table]
    if missing:
        raise measure.MeasurementError("carry deck wrote no %s" % ", ".join(missing))
    vdd = conditions["vdd"]
    times = table["time"]
    least = MIN_PULSE_FRACTION * HALF_PERIOD
    found = []
    for node in PULSE_NODES:
        starts, widths, whole = pulses(times, table["v(%s)" % node], vdd, STEP_STROBE_START)
        found.append((starts, widths, runts(widths, whole, least)))
    starts = np.concatenate([item[0] for item in found])
    widths = np.concatenate([item[1] for item in found])
    flags = np.concatenate([item[2] for item in found])

    # Per step, the pulses that begin before the next step
    instants = step_times(len(codes) - 1)
    bounds = instants + [times[-1]]
    for index, (before, after) in enumerate(zip(codes[:-1], codes[1:])):
        inside = (starts >= bounds[index]) & (starts < bounds[index + 1])
        if not np.any(inside):
            raise measure.MeasurementError("no pulse after the step from %d to %d" % (before, after))
        report("delayline: step %d, code %d to %d at %.2f of the period, least pulse %.1f ps, %d runts"
               % (index + 1, before, after, step_phase(instants[index]), np.min(widths[inside]) * 1e12,
                  np.count_nonzero(flags[inside])))
    slips, edges, toggles = divider_slips(times, table["v(strobe)"], table["v(div)"], vdd, STEP_RELEASE,
                                          2 * HALF_PERIOD)
    report("delayline: divider toggled %d times for %d strobe edges" % (toggles, edges))
    carries = sum(1 for pair in zip(codes[:-1], codes[1:]) if tuple(sorted(pair)) in CARRY_PAIRS)
    return {"carry_steps": carries, "runt_pulses": int(np.count_nonzero(flags)), "divider_slips": slips,
            "min_pulse_ps": float(np.min(widths)) * 1e12}


def run_carries(conditions):
    """Run the carry deck, and again at the code decks' 2 ps step where ngspice stops it on its time step.

    At ff_0c the deck stopped with a time step too small 2.1 ns into the run at a 3 ps maximum step.
    """
    name = "delayline_carries"
    data = "%s.dat" % name
    for max_step in (STEP_MAX_STEP, MAX_STEP):
        try:
            ngspice.run(carry_deck(conditions, STEP_CODES, data, max_step), name, conditions["dir"])
            break
        except ngspice.SimulationError as error:
            if max_step == MAX_STEP or "timestep too small" not in str(error).lower():
                raise
            print("delayline: carry deck stopped on its time step, run again at %g ps" % (MAX_STEP * 1e12),
                  flush=True)
    return ngspice.read_table(conditions["dir"] / data)


def run_part(conditions, codes, part):
    name = "delayline_%d" % part
    data = "%s.dat" % name
    ngspice.run(deck(conditions, codes, data), name, conditions["dir"])
    return ngspice.read_table(conditions["dir"] / data)


def main():
    conditions = ngspice.corner()
    missing = [cell for cell in CELLS if not (ROOT / "spice" / (cell + ".sp")).exists()]
    if missing:
        raise BenchError("cell missing from spice/: %s" % ", ".join(missing))
    vdd = conditions["vdd"]
    level = vdd / 2

    # Simulate the codes in two halves side by side
    codes = code_set(os.environ.get("ZSS_DELAY_CODES", "carries"))
    decks = DECKS if len(codes) <= len(CARRIES) else FULL_DECKS
    size = -(-len(codes) // decks)
    parts = [codes[start:start + size] for start in range(0, len(codes), size)]
    print("delayline: %s, %d codes in %d decks and the carry steps" % (conditions["name"], len(codes), len(parts)),
          flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        steps = pool.submit(run_carries, conditions)
        tables = list(pool.map(lambda item: run_part(conditions, item[1], item[0]), enumerate(parts)))
        carries = steps.result()

    # Time every code of the set
    rise = {}
    fall = {}
    drift = 0.0
    skew = 0.0
    rx_delay, rx_dcd = [], []
    for part, table in zip(parts, tables):
        times = table["time"]
        chain = [table["v(%s)" % node] for node in CHAIN]
        directions, edges = trace_edges(times, chain, level)
        for window, code in enumerate(part):
            rise[code], fall[code], moved = window_delays(directions, edges, change_time(window), WINDOW)
            drift = max(drift, moved)
        delay, dcd = receiver_timing(times, table["v(inp)"], table["v(inn)"], table["v(strobe)"], level,
                                     change_time(0), times[-1] - HALF_PERIOD)
        skew = max(skew, crossing_skew(times, table["v(clk)"], table["v(clkb)"], level, change_time(0)))
        rx_delay.append(delay)
        rx_dcd.append(dcd)
        print("delayline: codes %d to %d timed" % (part[0], part[-1]), flush=True)

    # Write the table
    path = conditions["dir"] / "delay_table.csv"
    with open(path, "w") as handle:
        handle.write("code,rise_ps,fall_ps\n")
        for code in codes:
            handle.write("%d,%.3f,%.3f\n" % (code, rise[code] * 1e12, fall[code] * 1e12))
    print("delayline: wrote %s" % path, flush=True)

    # Figures over neighbouring codes only
    for name, value in figures(codes, rise, fall).items():
        print("%s = %.4f" % (name, value))
    print("out_outb_skew_ps = %.3f" % (skew * 1e12))
    print("delay_min_ps = %.3f" % (min(rise[0], fall[0]) * 1e12))
    print("delay_max_ps = %.3f" % (max(rise[CODES - 1], fall[CODES - 1]) * 1e12))
    print("settle_drift_ps = %.4f" % (drift * 1e12))
    print("rx_delay_ps = %.3f" % (max(rx_delay) * 1e12))
    print("rx_dcd_ps = %.3f" % (max(abs(value) for value in rx_dcd) * 1e12))
    print("codes = %d" % len(codes))

    # Code steps while the strobe runs
    for name, value in judge_carries(carries, conditions, STEP_CODES, lambda line: print(line, flush=True)).items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.3f" % value))
    print("cpu_s = %.3f" % cpu_seconds())


def merge_main(paths, origin):
    """Join the slices of a full sweep, print the figures over every code and give the joined table."""
    merged = merge_tables([read_table(path) for path in paths])
    codes = list(range(CODES))
    rise = {code: merged[code][0] for code in codes}
    fall = {code: merged[code][1] for code in codes}
    for name, value in figures(codes, rise, fall).items():
        print("%s = %.4f" % (name, value))
    print("codes = %d" % len(codes))
    return "# %s\ncode,rise_ps,fall_ps\n" % origin + "".join("%d,%.3f,%.3f\n" % (code, rise[code] * 1e12, fall[code] * 1e12)
                                                for code in codes)


if __name__ == "__main__" and sys.argv[1:2] == ["merge"]:
    try:
        if len(sys.argv) < 4:
            raise BenchError("usage: delayline.py merge OUT.csv TABLE.csv [TABLE.csv ...]")
        origin = "made by benches/delayline.py merge from %s" % ", ".join(sys.argv[3:])
        text = merge_main(sys.argv[3:], os.environ.get("ZSS_TABLE_ORIGIN", origin))
        Path(sys.argv[2]).write_text(text)
        print("delayline: wrote %s" % sys.argv[2])
    except (BenchError, measure.MeasurementError) as error:
        print("delayline merge failed: %s" % error, file=sys.stderr)
        sys.exit(1)
elif __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationError, measure.MeasurementError) as error:
        print("delayline failed: %s" % error, file=sys.stderr)
        sys.exit(1)
