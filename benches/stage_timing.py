#!/usr/bin/env python3
"""Slicer to 1:2 stage timing

The memory's strobe model drives the read path's clocks: RDQS_t at 48 % duty and RDQS_c 3 ps late
against its complement, from the die's 40 ohm driver with 20 ps edges through the two strobe lines,
into zss_dqsrx with the byte's eight other line inputs as load. One zss_dly at DELAY_CODE clocks
both slicers, the divider and both 1:2 stages, whose outputs carry the word register's flop inputs.
Vref comes from zss_vref at its tap. Each case holds one trim on both slicers and one Vref tap at an
end of the usable range. A slicer at full-scale trim is one whose own offset the trim cancels, so
for those cases the bench gives the slicer's input pair the threshold shift (half on each device)
that cancels the offset the trim sets at calibration's common mode. That offset comes from a first
deck of the slicers alone on a bench clock, where a bench loop moves DQ and Vref in opposite
directions about the tap by steps that halve. A second such deck, with DQ moved alone, finds what
the shifted slicers leave.

In the product runs each slicer has an input of its own through 100 ohm, driven by a bench loop
that follows Vref through a 100 ps low-pass and moves only while that slicer precharges (it reads
the slicer's clock and output and loads neither). It starts at the second deck's trip point and
refines it on the product's own clocks by steps that halve, to within about 0.1 mV. It then holds
+-1 mV about that point, with the sign the inverse of the slicer's decision two before, so each
slicer decides 0011 over and over and each flop of a stage takes a new bit at every other capture.
The product runs start from zero, because the delay line's varactors stall the operating point, with
the Vref ladder, the slicers' input gates and the static controls set at their levels. A bench switch
holds Vref at its tap until the loops are enabled, so the start from zero does not leave it low.

The product run gives each stage's raw windows at vdd/2: setup from the last slicer output crossing
to a stage clock edge, hold from the edge to the next crossing. The failure point is then found on
a replay, which is bench-side: for each stage and side, the stage clocks of the worst case (one
divided period, repeated) and its slicer output edges are played from ideal sources into a copy of
zss_des2 with the same flop loads. Every third capture, on alternate flops, the data edge is moved
against the clock edge, each move on both flops in turn and then a step more, until a flop takes a
wrong bit. The margin is the last move that still gave the right bit on the flop that fails first,
found in 8 ps steps and then in 1 ps steps from 4 ps under the coarse pass. The product run itself has no ideal element between the blocks.
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import lanedecks  # noqa: E402
from lanedecks import STROBE  # noqa: E402
from zss import kitcells, measure, mismatch, ngspice  # noqa: E402
from zss.measure import MeasurementError  # noqa: E402
from zss.stimulus import pwl_line, pwl_strobe  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

# Memory strobe model
RDQS_DUTY = 0.48
RDQS_C_LATE = 3e-12
MEMORY_EDGE = 20e-12

# The longest line, where its rise and fall delays differ most
DELAY_CODE = 255

# Trims of each case (a negative trim sets tsign)
TRIMS = (0, 63, -63)
OVERDRIVE = 1e-3

# Bench loop: counts, first step, and the counter's time a unit, longer than a precharge phase so
# that each step is a little more than half the one before and the steps leave no gap; a count
# is 0.8 to 0.9 of a decision
COUNT_TIME = 0.6 * STROBE
TRIP_LOOP = (8.5, 0.1)
# The product loop's first step reaches about 35 mV, because at ff_105c with full trim at tap 63 a trip point
# lies up to 20 mV from where the bench clock's deck found it
SLICER_LOOP = (8.0, 0.016)
TRACK = 0.125

# Product runs start from zero, and the strobe starts once the lines and statics have settled
LEAD = 0.3e-9
PATTERN_PERIODS = 7
TRIP_STEP = 2e-12

# Replay: data edge shapes taken this far either side of their crossing, the sampling of its
# sources, the captures it runs before its first test, and the sweeps
SHAPE_SPAN = 40e-12
REPLAY_GRID = 2e-12
REPLAY_WARM = 6
COARSE = {"setup": (-30e-12, 66e-12, 8e-12), "hold": (-90e-12, 6e-12, 8e-12)}
FINE_STEP = 1e-12
FINE_BACKOFF = 4e-12
REPLAY_BITS = (0, 0, 1, 1, 1, 0)

SIDES = {"r": ("clk", "rise", ("master", "masterb"), ("q0", "q2")),
         "f": ("clkb", "fall", ("div", "divb"), ("q1", "q3"))}


def case_name(tap, trim):
    return "tap%02d_trim%s%02d" % (tap, "m" if trim < 0 else "p", abs(trim))


def expected_trip(trim):
    """A start for the trip loop; a positive trim lowers the trip point."""
    return -0.11 * trim / 63


def trimmed_cells(netlist_text, offsets):
    """Slicers whose input pair carries the offset that each trim cancels, as cells of their own.

    offsets maps a cell name to the trip point (DQ less Vref, calibration's common mode) that its
    trim sets on the slicer without mismatch; half goes on each input device, and a positive
    threshold shift on the data side lowers the trip point.
    """
    lines = mismatch.subckt(netlist_text, "zss_slicer")
    indices = mismatch.devices(lines)
    names = [lines[index].split()[0] for index in indices]
    if "Nindata" not in names or "Ninref" not in names:
        raise MeasurementError("zss_slicer has no devices Nindata and Ninref")
    text = ""
    for cell, offset in offsets.items():
        shifts = np.zeros(len(indices))
        shifts[names.index("Nindata")] = offset / 2
        shifts[names.index("Ninref")] = -offset / 2
        text += mismatch.with_mismatch(lines, cell, shifts)
    return text


def loop_lines(side, clock, output, reference, level, vdd, loop, share=1.0):
    """The bench loop on one slicer's input: phase counter, halving steps for loop's counts from
    its first step, then +-OVERDRIVE about where the steps ended. The input follows the reference
    node (at level) and carries share of the loop's store."""
    half = vdd / 2
    steps, first = loop
    first = first * 1e-12 / (COUNT_TIME * 0.65)
    values = {"s": side, "ck": clock, "q": output, "h": half, "ref": reference, "level": level, "n": steps,
              "count": 1e-12 / COUNT_TIME, "first": first, "g": TRACK, "od": OVERDRIVE, "share": share}
    values["store"] = ""
    if steps:
        values["store"] = ("Bstore_{s} 0 store_{s} I = '{first:g} * exp(0 - 0.693147 * v(count_{s})) * v(gate_{s})"
                           " * 0.5 * (1 - tanh(10 * (v(count_{s}) - {n}))) * tanh(40 * ({h:g} - v({q})))'\n"
                           .format(**values))
    return """Carmed_{s} armed_{s} 0 1p
Rarmed_{s} armed_{s} 0 1e12
Barmed_{s} 0 armed_{s} I = '0.05 * v(run) * 0.5 * (1 + tanh(40 * ({h:g} - v({ck})))) * (1 - v(armed_{s}))'
Cstarted_{s} started_{s} 0 1p
Rstarted_{s} started_{s} 0 1e12
Bstarted_{s} 0 started_{s} I = '0.05 * v(armed_{s}) * 0.5 * (1 + tanh(40 * (v({ck}) - {h:g}))) * (1 - v(started_{s}))'
Bgate_{s} gate_{s} 0 V = 'v(started_{s}) * 0.5 * (1 + tanh(40 * ({h:g} - v({ck}))))'
Ccount_{s} count_{s} 0 1p
Rcount_{s} count_{s} 0 1e12
Bcount_{s} 0 count_{s} I = '{count:g} * v(gate_{s})'
Cstore_{s} store_{s} 0 1p
Rstore_{s} store_{s} 0 1e12
{store}Clast_{s} last_{s} 0 1p
Rlast_{s} last_{s} 0 1e12
Blast_{s} 0 last_{s} I = '{g:g} * v(gate_{s}) * (v({q}) - v(last_{s}))'
Cbefore_{s} before_{s} 0 1p
Rbefore_{s} before_{s} 0 1e12
Bbefore_{s} 0 before_{s} I = '{g:g} * (1 - v(gate_{s})) * (v(last_{s}) - v(before_{s}))'
Cpattern_{s} pattern_{s} 0 1p
Rpattern_{s} pattern_{s} 0 1e12
Bpattern_{s} 0 pattern_{s} I = '{g:g} * v(gate_{s}) * (0.5 * (1 + tanh(10 * (v(count_{s}) - {n} - 0.5))) * tanh(40 * ({h:g} - v(before_{s}))) - v(pattern_{s}))'
Eseen_{s} seen_{s}_src 0 {ref} 0 1
Rseen_{s} seen_{s}_src seen_{s} 1k
Cseen_{s} seen_{s} 0 0.1p
Edin_{s} din_{s}_src 0 VOL = 'v(seen_{s}) + {share:g} * v(store_{s}) + {od:g} * v(pattern_{s})'
Rdin_{s} din_{s}_src din_{s} 100
.ic v(seen_{s})={level:g}
""".format(**values)


def rdqs_lines(vmem, stop):
    """RDQS_t and RDQS_c from the die's drivers through their lines."""
    true = pwl_strobe(STROBE, LEAD, stop, 0.0, vmem, MEMORY_EDGE, RDQS_DUTY)
    complement = pwl_strobe(STROBE, LEAD, stop, 0.0, vmem, MEMORY_EDGE, RDQS_DUTY, RDQS_C_LATE, inverted=True)
    return (pwl_line("rt", "rdqs_t_data", true) + pwl_line("rc", "rdqs_c_data", complement)
            + "xmrt rdqs_t_data rdqs_t_far mem_die_drv\nxmrc rdqs_c_data rdqs_c_far mem_die_drv\n"
            "xrdqs_t rdqs_t_pad rdqs_t_far chan_1line\nxrdqs_c rdqs_c_pad rdqs_c_far chan_1line\n")


def stop_time():
    # The line's insertion delay is under 0.8 ns at every corner
    return LEAD + 0.8e-9 + (np.ceil((SLICER_LOOP[0] + 1) / 0.8) + PATTERN_PERIODS) * STROBE


def run_line():
    """The bench loops' enable, high once the deck has settled from zero; each loop then starts at
    the first rising edge of its slicer's clock that follows a low level."""
    return pwl_line("run", "run", [(0.0, 0.0), (LEAD, 0.0), (LEAD + 10e-12, 1.0)])


def trip_deck(conditions, cases, name, cells=None, share=0.5, include=""):
    """Trip points of slicers at (tap, trim) on a bench clock.

    With share 0.5, DQ and Vref move by half the loop's store in opposite directions, so the trim
    acts at the common mode of calibration, where DQ is tied to Vref. With share 1, DQ moves alone
    and Vref stays at its tap. cells names each slicer's subcircuit (zss_slicer by default), which
    include brings in.
    """
    vdd = conditions["vdd"]
    cells = cells or ["zss_slicer"] * len(cases)
    steps = TRIP_LOOP[0]
    stop = LEAD + (np.ceil(steps / 0.8) + 1) * STROBE
    deck = "* slicer trip points\n" + ngspice.preamble(conditions) + lanedecks.include_bench() + include
    deck += lanedecks.supplies(["slicer"]) + lanedecks.held("cal", False)
    clock = pwl_strobe(STROBE, LEAD, stop, 0.0, vdd, 10e-12, RDQS_DUTY)
    deck += pwl_line("clk", "clk_src", clock) + run_line()
    for index, ((tap, trim), cell) in enumerate(zip(cases, cells)):
        level = lanedecks.vref_level(vdd, tap)
        start = expected_trip(trim) if share < 1 else 0.0
        deck += lanedecks.held_trim("s%d_sign" % index, "s%d_t" % index, trim)
        deck += ("Vlevel{0} level{0} 0 {1:g}\nEref{0} ref{0}_src 0 VOL = '{1:g} - {3:g} * v(store_{0})'\n"
                 "Rref{0} ref{0}_src ref{0} 100\nCref{0} ref{0} 0 {{100f*cscale}}\nRclk{0} clk_src clk{0} 100\n"
                 ".ic v(store_{0})={2:g}\n").format(index, level, start, 1 - share)
        deck += "xslicer%d din_%d ref%d clk%d cal s%d_sign %s out%d outb%d vdd_slicer 0 %s\n" % (
            index, index, index, index, index, " ".join("s%d_t%d" % (index, bit) for bit in range(5, -1, -1)),
            index, index, cell)
        deck += loop_lines(str(index), "clk%d" % index, "out%d" % index, "level%d" % index, level, vdd, TRIP_LOOP, share)
    deck = deck.replace(".nodeset", ".ic")
    vectors = ["v(store_%d)" % index for index in range(len(cases))] + ["v(count_%d)" % index for index in range(len(cases))]
    return deck + lanedecks.control(stop, vectors, name, TRIP_STEP, uic=True)


def trip_points(table, starts, loop, names):
    """Each loop's store once its steps have ended; fails where a loop ran out of decisions or reach.

    starts are where the loops began, loop their (counts, first step) and names label the slicers."""
    steps, first = loop
    trips = []
    for index, (start, name) in enumerate(zip(starts, names)):
        ends = measure.crossings(table["time"], table["v(count_%s)" % name], steps + 0.25, +1)
        if ends.size != 1:
            raise MeasurementError("the trip loop of slicer %s did not finish" % name)
        trip = float(measure.sample(table["time"], table["v(store_%s)" % name], ends)[0])
        if abs(trip - start) > 1.8 * first:
            raise MeasurementError("slicer %s trips %.1f mV off Vref, at the loop's reach from %.1f mV"
                                   % (name, trip * 1e3, start * 1e3))
        trips.append(trip)
    return trips


VECTORS = ["clk", "clkb", "rise", "fall", "master", "masterb", "div", "divb", "q0", "q1", "q2", "q3",
           "din_r", "din_f", "store_r", "store_f", "pattern_r", "pattern_f", "count_r", "count_f", "vref"]


def product_deck(conditions, tap, trim, cell, trip, include, name, folder):
    """The read path's clocks from the strobe model, both slicers on their loops, divider and stages.

    The delay line's varactors stall the operating point, so the deck starts from zero with the
    Vref ladder set at its own operating point, and settles before the strobe starts.
    """
    vdd = conditions["vdd"]
    level = lanedecks.vref_level(vdd, tap)
    stop = stop_time()
    deck = "* slicer to stage timing\n" + ngspice.preamble(conditions) + lanedecks.include_bench() + include
    deck += lanedecks.supplies(["dqsrx", "load", "dly", "vref", "slicer", "div", "des"])

    # Static controls from flop outputs
    deck += "".join(lanedecks.held(node, high) for node, high in
                    (("lclk", False), ("cal", False), ("en", True)))
    deck += lanedecks.held_code("c", DELAY_CODE, 8) + lanedecks.held_code("v", tap, 6)
    deck += lanedecks.held_trim("rsign", "r", trim) + lanedecks.held_trim("fsign", "f", trim)
    deck += pwl_line("rstb", "rstb_in", [(0.0, vdd), (LEAD / 2, vdd), (LEAD / 2 + 10e-12, 0.0)])
    deck += "Xhrstb rstb_in rstb vdd 0 flop_output\n"

    # Strobe path
    deck += rdqs_lines(conditions["vmem"], stop)
    deck += "xdqsrx rdqs_t_pad rdqs_c_pad lclk cal en strobe strobeb vdd_dqsrx 0 zss_dqsrx\n"
    for index in range(lanedecks.LOAD_STAGES):
        deck += "xload%d strobe load%d vdd_load 0 dly_input\n" % (index, index)
    deck += "xdly strobe c0 c1 c2 c3 c4 c5 c6 c7 clk clkb vdd_dly 0 zss_dly\n"

    # Slicers, divider and stages as in zss_rdpath, each slicer on its own input
    deck += "xvref v5 v4 v3 v2 v1 v0 vref vdd_vref 0 zss_vref\n" + lanedecks.vref_hold(level, LEAD)
    deck += "xrise din_r vref clk cal rsign r5 r4 r3 r2 r1 r0 rise riseb vdd_slicer 0 %s\n" % cell
    deck += "xfall din_f vref clkb cal fsign f5 f4 f3 f2 f1 f0 fall fallb vdd_slicer 0 %s\n" % cell
    deck += "xdiv clk clkb rstb div divb master masterb vdd_div 0 zss_div2\n"
    deck += "xdesr rise master masterb q0 q2 vdd_des 0 zss_des2\nxdesf fall div divb q1 q3 vdd_des 0 zss_des2\n"
    for index in range(4):
        deck += "xflop%d 0 q%d qn%d vdd 0 %s\n" % (index, index, index, kitcells.FLOP)

    # Bench loops to the trip point and then +-1 mV about it, from the slicer's first clock edge
    deck += run_line()
    for side, (clock, output, _, _) in SIDES.items():
        deck += loop_lines(side, clock, output, "vref", level, vdd, SLICER_LOOP)
        deck += ".ic v(store_%s)=%g\n" % (side, trip)
    # Starting from zero, the slicers' input gates would take their charge from Vref
    deck = deck.replace(".nodeset", ".ic") + lanedecks.vref_start(conditions, tap, "xvref", folder)
    deck += lanedecks.slicer_start(("xrise", "xfall"), level, vdd)
    # Start at the read deck's step rather than rerun: at 4 ps one product deck in six stopped on its
    # time step at tt, and at ff_0c all six did, four of them again at 3 ps
    step = lanedecks.read_step(conditions)
    return deck + lanedecks.control(stop, ["v(%s)" % node for node in VECTORS], name, step, uic=True)


def column(table, node):
    key = "v(%s)" % node
    if key not in table:
        raise MeasurementError("no column %s in the simulation data" % key)
    return table[key]


def decisions(times, clock, output, pattern, vdd, start):
    """Each decision of one slicer from start on: (instants, bits sent, bits decided).

    The bit sent is the sign of the loop's pattern at the clock's rising crossing; the slicer's
    bit is read 0.9 of a strobe period later, before its next decision.
    """
    instants = measure.crossings(times, clock, vdd / 2, +1)
    instants = instants[(instants > start) & (instants < times[-1] - STROBE)]
    if instants.size < 4:
        raise MeasurementError("only %d slicer decisions after %.4g s" % (instants.size, start))
    held = measure.sample(times, pattern, instants)
    if np.any(np.abs(held) < 0.95):
        raise MeasurementError("the loop's pattern is not settled at every decision: %s" % np.round(held, 2))
    taken = measure.sample(times, output, instants + 0.9 * STROBE) > vdd / 2
    return instants, (held > 0).astype(int), taken.astype(int)


def stage_errors(times, output, edges, instants, bits, vdd):
    """Captures of one stage flop that differ from the decision before each capture edge.

    Each flop holds its bit for two strobe periods, so it is read one strobe period after its edge.
    Returns (captures checked, wrong).
    """
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if instants.shape != bits.shape or instants.size == 0:
        raise MeasurementError("one bit for each decision instant")
    checked = wrong = 0
    for edge in edges:
        earlier = np.nonzero(instants < edge)[0]
        if not earlier.size or edge - instants[earlier[-1]] > STROBE or edge + STROBE > times[-1]:
            continue
        value = int(measure.sample(times, output, [edge + STROBE])[0] > vdd / 2)
        checked += 1
        wrong += int(value != bits[earlier[-1]])
    return checked, wrong


def judge_case(table, conditions, level):
    """Raw windows, trip points and bit checks of both stages in one product run."""
    vdd = conditions["vdd"]
    times = table["time"]
    figures = {}
    for side, (clock, output, stage_clocks, outputs) in SIDES.items():
        count = measure.crossings(times, column(table, "count_%s" % side), SLICER_LOOP[0] + 1, +1)
        if count.size != 1:
            raise MeasurementError("slicer %s was never clocked" % side.upper())
        start = count[0]
        instants, sent, taken = decisions(times, column(table, clock), column(table, output),
                                          column(table, "pattern_%s" % side), vdd, start)
        trip = measure.sample(times, column(table, "store_%s" % side), [start])[0]
        if np.any(sent != taken):
            moved = trip - column(table, "store_%s" % side)[0]
            reach = " at the loop's reach, %+.1f mV from its start" % (moved * 1e3) \
                if abs(moved) > 1.8 * SLICER_LOOP[1] else ""
            raise MeasurementError("slicer %s took %d of %d bits against its +-%g mV input%s"
                                   % (side.upper(), np.count_nonzero(sent != taken), sent.size, OVERDRIVE * 1e3, reach))
        changes = measure.crossings(times, column(table, output), vdd / 2)
        changes = changes[changes > start]
        edges = [measure.crossings(times, column(table, node), vdd / 2, +1) for node in stage_clocks]
        edges = [found[found > start + STROBE / 2] for found in edges]
        setup, hold = measure.margins(changes, np.concatenate(edges), STROBE)
        checked = wrong = 0
        for node, found in zip(outputs, edges):
            count, errors = stage_errors(times, column(table, node), found, instants, taken, vdd)
            checked += count
            wrong += errors
        figures[side] = {"setup": setup, "hold": hold, "trip": trip, "checked": checked, "wrong": wrong,
                         "start": start}
    figures["vref"] = float(np.mean(measure.sample(times, column(table, "vref"), instants))) - level
    return figures


def worst(cases, side, window):
    """The case with the least window of one side; cases maps names to judge_case figures."""
    if not cases:
        raise MeasurementError("no cases to pick from")
    name = min(cases, key=lambda key: (cases[key][side][window], key))
    return name, cases[name][side][window]


# Replay of the stage's failure point

def tiled(times, values, begin, period, count):
    """One period of a waveform from begin, repeated count times from t = 0; (times, values).

    Both ends of the period must agree, which they do where the waveform is periodic and flat.
    """
    grid = begin + np.arange(int(round(period / REPLAY_GRID))) * REPLAY_GRID
    piece = measure.sample(times, values, np.append(grid, begin + period))
    if abs(piece[-1] - piece[0]) > 0.02 * max(np.ptp(piece), 1e-3):
        raise MeasurementError("the clock is not periodic over %.4g s from %.4g s" % (period, begin))
    piece = piece[:-1]
    offsets = grid - begin
    return (np.concatenate([offsets + index * period for index in range(count)]),
            np.tile(piece, count))


def edge_shape(times, values, crossing):
    """A data edge as (times relative to its crossing, values) over SHAPE_SPAN either side."""
    offsets = np.arange(-SHAPE_SPAN, SHAPE_SPAN + REPLAY_GRID / 2, REPLAY_GRID)
    return offsets, measure.sample(times, values, crossing + offsets)


def data_points(bits, crossings, rising, falling):
    """PWL points of a data stream that starts at bits[0] and changes at the given crossings.

    crossings[k] is the crossing into bits[k]; it is ignored where bits[k] equals bits[k - 1].
    rising and falling are edge shapes from edge_shape.
    """
    bits = np.asarray(bits, dtype=int)
    crossings = np.asarray(crossings, dtype=float)
    if bits.shape != crossings.shape or bits.size < 2 or not np.all(np.isin(bits, (0, 1))):
        raise MeasurementError("one crossing for each bit, bits 0 or 1")
    low, high = falling[1][-1], rising[1][-1]
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        offsets, values = rising if bits[index] else falling
        when = crossings[index] + offsets
        if when[0] <= points[-1][0]:
            raise MeasurementError("data edges %d and %d overlap" % (index - 1, index))
        points += list(zip(when, values))
    return points


def replay_plan(edge_times, side, raw, shifts):
    """Bits, data crossings and the test of each capture edge of a replay.

    edge_times are the capture edges in order (alternate flops). A setup test moves the crossing
    before a capture later by its shift; a hold test moves the crossing after a capture earlier.
    Tests go to the captures where REPLAY_BITS change from REPLAY_WARM on, one shift each in order.
    Returns (bits, crossings, tests) where tests holds (edge index, shift).
    """
    edge_times = np.asarray(edge_times, dtype=float)
    bits = np.array([REPLAY_BITS[index % len(REPLAY_BITS)] for index in range(edge_times.size)])
    crossings = np.full(edge_times.size, np.nan)
    tests = []
    pending = list(shifts)
    for index in range(1, edge_times.size):
        if bits[index] == bits[index - 1]:
            continue
        if not pending or index < REPLAY_WARM:
            crossings[index] = edge_times[index] - STROBE / 2
            continue
        shift = pending.pop(0)
        if side == "setup":
            crossings[index] = edge_times[index] - raw + shift
            tests.append((index, shift))
        else:
            crossings[index] = edge_times[index - 1] + raw - shift
            tests.append((index - 1, shift))
    if pending:
        raise MeasurementError("%d shifts left over for %d capture edges" % (len(pending), edge_times.size))
    crossings[0] = 0.0
    return bits, crossings, tests


def failure_shift(shifts, right):
    """The last shift that still gave the right bit, before the first that did not.

    shifts must rise; the first shift must pass and some shift must fail.
    """
    shifts = np.asarray(shifts, dtype=float)
    right = np.asarray(right, dtype=bool)
    if shifts.ndim != 1 or shifts.shape != right.shape or shifts.size < 2:
        raise MeasurementError("one result for each of two or more shifts")
    if np.any(np.diff(shifts) <= 0):
        raise MeasurementError("shifts must rise")
    if not right[0]:
        raise MeasurementError("the bit is wrong already at the first shift, %.1f ps" % (shifts[0] * 1e12))
    if right.all():
        raise MeasurementError("the bit is right at every shift up to %.1f ps" % (shifts[-1] * 1e12))
    first = int(np.argmin(right))
    return float(shifts[first - 1]), float(shifts[first])


def fine_shifts(passed, failed):
    """Shifts of the fine sweep, in FINE_STEP from FINE_BACKOFF under the coarse sweep's last pass to its
    first failure.

    The sweep starts below the coarse pass because a bit taken within a picosecond or so of the failure
    point can go either way between two replays.
    """
    if not failed > passed:
        raise MeasurementError("the coarse failure at %.1f ps is not beyond its pass at %.1f ps"
                               % (failed * 1e12, passed * 1e12))
    return np.arange(passed - FINE_BACKOFF, failed + FINE_STEP / 2, FINE_STEP)


def replay_deck(conditions, recorded, stage, side, raw, shifts, name):
    """A stage copy on the recorded clocks and data edges, with one test shift every third capture."""
    vdd = conditions["vdd"]
    times = recorded["time"]
    clock, output, stage_clocks, _ = SIDES[stage]

    # One divided period from halfway between two capture edges
    first = measure.crossings(times, column(recorded, stage_clocks[0]), vdd / 2, +1)
    first = first[first > recorded["start_%s" % stage] + STROBE]
    if first.size < 2:
        raise MeasurementError("too few stage clock edges to replay")
    begin = first[-2] - STROBE / 2
    captures = REPLAY_WARM + len(shifts) * len(REPLAY_BITS) // 2 + 2
    periods = captures // 2 + 3
    clocks = [tiled(times, column(recorded, node), begin, 2 * STROBE, periods) for node in stage_clocks]
    edge_times = np.sort(np.concatenate([measure.crossings(ctimes, values, vdd / 2, +1) for ctimes, values in clocks]))
    edge_times = edge_times[edge_times < clocks[0][0][-1] - 2 * STROBE]

    # Data edges at the planned crossings, shaped as the slicer's own
    data = column(recorded, output)
    changes = measure.crossings(times, data, vdd / 2)
    changes = changes[(changes > recorded["start_%s" % stage]) & (changes < times[-1] - SHAPE_SPAN)]
    rising = [change for change in changes if measure.sample(times, data, [change + 5e-12])[0] > vdd / 2]
    falling = [change for change in changes if change not in rising]
    if not rising or not falling:
        raise MeasurementError("the slicer output has no edge of one direction to replay")
    shapes = [edge_shape(times, data, found[-1]) for found in (rising, falling)]
    plan = replay_plan(edge_times[:captures], side, raw, shifts)
    bits, crossings, tests = plan
    points = data_points(bits, crossings, *shapes)

    stop = clocks[0][0][-1]
    deck = "* stage failure replay\n" + ngspice.preamble(conditions) + kitcells.include()
    deck += "Vsupply vdd 0 {vdd}\n"
    for node, (ctimes, values) in zip(("clk2", "clk2b"), clocks):
        keep = sparse_indices(values, 0.002)
        deck += pwl_line(node, node, list(zip(ctimes[keep], values[keep])))
    deck += pwl_line("d", "d", points)
    deck += "xprobe d clk2 clk2b even odd vdd 0 zss_des2\n"
    deck += "xflop0 0 even evenn vdd 0 %s\nxflop1 0 odd oddn vdd 0 %s\n" % (kitcells.FLOP, kitcells.FLOP)
    deck += lanedecks.control(stop, ["v(d)", "v(clk2)", "v(clk2b)", "v(even)", "v(odd)"], name,
                              lanedecks.read_step(conditions))
    return deck, (edge_times, bits, tests)


def sparse_indices(values, tolerance):
    """Samples to keep of a waveform on a fine grid: its ends and wherever it moves."""
    values = np.asarray(values, dtype=float)
    moving = np.abs(np.diff(values)) > tolerance
    keep = np.zeros(values.size, dtype=bool)
    keep[[0, -1]] = True
    keep[:-1] |= moving
    keep[1:] |= moving
    keep[::40] = True
    return np.nonzero(keep)[0]


def judge_replay(table, plan, vdd):
    """Whether each test capture of a replay took its bit; (shifts, right, flops) in test order, where
    flops is 0 for the even flop and 1 for the odd one."""
    edge_times, bits, tests = plan
    times = table["time"]
    shifts, right, flops = [], [], []
    for index, shift in tests:
        output = table["v(even)"] if index % 2 == 0 else table["v(odd)"]
        value = int(measure.sample(times, output, [edge_times[index] + STROBE])[0] > vdd / 2)
        shifts.append(shift)
        right.append(value == bits[index])
        flops.append(index % 2)
    return np.array(shifts), np.array(right), np.array(flops)


def weaker_flop(shifts, right, flops):
    """(last pass, first failure) of the flop that fails first; flops that never fail are left out.

    The two flops of a stage have their own margins, so each is judged on its own tests.
    """
    shifts, right, flops = np.asarray(shifts, dtype=float), np.asarray(right, dtype=bool), np.asarray(flops)
    if shifts.shape != right.shape or shifts.shape != flops.shape:
        raise MeasurementError("one result and one flop for each shift")
    found = []
    for flop in (0, 1):
        mine = flops == flop
        if np.count_nonzero(mine) < 2:
            raise MeasurementError("flop %d has fewer than two tests" % flop)
        if right[mine].all():
            continue
        found.append(failure_shift(shifts[mine], right[mine]))
    if not found:
        raise MeasurementError("both flops are right at every shift up to %.1f ps" % (shifts.max() * 1e12))
    return min(found)


def search(conditions, folder, recorded, raws):
    """The failure point of every stage and side: coarse shifts, then fine ones in the failing step."""
    labels = sorted(raws)
    found = {}
    bounds = {}
    for label in labels:
        low, high, step = COARSE[label.split("_")[1]]
        bounds[label] = np.arange(raws[label] + low, raws[label] + high + 1e-15, step)
    for sweep in ("coarse", "fine"):
        jobs, plans = [], {}
        for label in labels:
            stage, side = label.split("_")
            # Give every shift to both flops, since consecutive tests alternate between them
            shifts = np.repeat(bounds[label], 2)
            name = "replay_%s_%s" % (label, sweep)
            deck, plan = replay_deck(conditions, recorded[label], stage, side, raws[label], shifts, name)
            jobs.append((deck, name, folder))
            plans[label] = (name, plan)
        lanedecks.run_decks(jobs, "stage_timing %s replay" % sweep, len(jobs))
        for label in labels:
            name, plan = plans[label]
            shifts, right, flops = judge_replay(ngspice.read_table(Path(folder) / ("%s.dat" % name)), plan,
                                                conditions["vdd"])
            passed, failed = weaker_flop(shifts, right, flops)
            print("stage_timing: %s %s replay passes at %+.1f ps and fails at %+.1f ps"
                  % (label, sweep, passed * 1e12, failed * 1e12), flush=True)
            bounds[label] = fine_shifts(passed, failed)
            found[label] = passed
    return found


def main():
    conditions = ngspice.corner()
    folder = conditions["dir"] / "stage_timing"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = conditions["vdd"]
    taps = lanedecks.usable_taps(vdd)
    print("stage_timing at %s: strobe model, delay code %d, Vref taps %s, trims %s, +-%g mV"
          % (conditions["name"], DELAY_CODE, taps, TRIMS, OVERDRIVE * 1e3), flush=True)

    # Product runs, one a tap and trim
    # Offset that each full-scale trim cancels at calibration's common mode, and a slicer that carries it
    names = {case_name(tap, trim): (tap, trim) for tap in taps for trim in TRIMS}
    trimmed = [name for name, (_, trim) in names.items() if trim]
    lanedecks.run_deck(trip_deck(conditions, [names[name] for name in trimmed], "offsets"), "offsets", folder)
    offsets = trip_points(ngspice.read_table(folder / "offsets.dat"), [expected_trip(names[name][1]) for name in trimmed],
                          TRIP_LOOP, [str(index) for index in range(len(trimmed))])
    cells = {name: "zss_slicer_%s" % name for name in trimmed}
    include = folder / "trimmed_cells.sp"
    include.write_text(trimmed_cells(conditions["netlist"].read_text(),
                                     {cells[name]: offset for name, offset in zip(trimmed, offsets)}))
    print("stage_timing: full-scale trims set %s" % ", ".join(
        "%s %+.1f mV" % (name, offset * 1e3) for name, offset in zip(trimmed, offsets)), flush=True)

    # What each slicer leaves with DQ moved alone, which its own loop refines in the product run
    extra = ".include %s\n" % include
    deck = trip_deck(conditions, list(names.values()), "trips", [cells.get(name, "zss_slicer") for name in names], 1.0,
                     extra)
    lanedecks.run_deck(deck, "trips", folder)
    trips = dict(zip(names, trip_points(ngspice.read_table(folder / "trips.dat"), [0.0] * len(names), TRIP_LOOP,
                                        [str(index) for index in range(len(names))])))
    print("stage_timing: trimmed slicers trip %s" % ", ".join(
        "%s %+.2f mV" % (name, trip * 1e3) for name, trip in trips.items()), flush=True)

    # Product runs, one a tap and trim
    jobs = [(product_deck(conditions, tap, trim, cells.get(name, "zss_slicer"), trips[name], extra, name,
                          folder / ("vref_%s" % name)), name, folder) for name, (tap, trim) in names.items()]
    cases, tables = {}, {}

    # Judge each case as its run ends, so that a slicer without a decision stops the bench there
    def judge(name, _):
        table = ngspice.read_table(folder / ("%s.dat" % name))
        cases[name] = judge_case(table, conditions, lanedecks.vref_level(vdd, names[name][0]))
        tables[name] = table
        for side in SIDES:
            figures = cases[name][side]
            print("stage_timing: %s slicer %s trips %+.2f mV off Vref, setup %.1f ps, hold %.1f ps, "
                  "%d captures, %d wrong"
                  % (name, side.upper(), figures["trip"] * 1e3, figures["setup"] * 1e12, figures["hold"] * 1e12,
                     figures["checked"], figures["wrong"]), flush=True)

    # Run every deck of a step side by side, because this bench starts last in a sign-off run and its
    # chain of steps sets the run's end
    lanedecks.run_decks(jobs, "stage_timing product", len(jobs), judge)

    # Worst raw window of each stage and side, and its failure point on a replay
    raws, recorded = {}, {}
    for stage in SIDES:
        for side in ("setup", "hold"):
            name, raw = worst(cases, stage, side)
            label = "%s_%s" % (stage, side)
            raws[label] = raw
            recorded[label] = dict(tables[name], **{"start_%s" % stage: cases[name][stage]["start"]})
            print("stage_timing: least %s window of stage %s is %.1f ps, in %s"
                  % (side, stage.upper(), raw * 1e12, name), flush=True)
    found = search(conditions, folder, recorded, raws)

    checked = sum(case[side]["checked"] for case in cases.values() for side in SIDES)
    wrong = sum(case[side]["wrong"] for case in cases.values() for side in SIDES)
    for label in sorted(found):
        print("%s_margin_ps = %.1f" % (label, found[label] * 1e12))
        print("%s_window_ps = %.1f" % (label, raws[label] * 1e12))
    print("stage_bits = %d" % checked)
    print("stage_errors = %d" % wrong)
    print("vref_error_mv = %.3f" % max(abs(case["vref"]) * 1e3 for case in cases.values()))
    print("margin_ps = %.1f" % (min(found.values()) * 1e12))
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print("stage_timing failed: %s" % error, file=sys.stderr)
        sys.exit(1)
