#!/usr/bin/env python3
"""Slicer to 1:2 stage timing

The memory's strobe model drives the read path's clocks: RDQS_t at 48 % duty and RDQS_c 3 ps late
against its complement, from the die's 40 ohm driver with 20 ps edges through the two strobe lines,
into zss_dqsrx with the byte's eight other line inputs as load. One zss_dly at DELAY_CODE clocks
both slicers, the divider and both 1:2 stages. Each case holds one trim on both slicers and one
Vref tap at an end of the usable range. A slicer at full-scale trim is one whose own offset the
trim cancels, so its input pairs carry the threshold shift (half on each device) that cancels the
offset the trim sets at calibration's common mode, found on a first deck of slicers alone on a
bench clock. A second such deck, with DQ moved alone, gives the point where the loops start and the
slicers' mean current from Vref. Every clock buffer device of a case's slicers and divider carries
its own fixed-seed threshold draw.

One short run of the whole read path records the delay line's last inner node. Each case then runs
on a small deck of the line's output stage, driven from that recording, with both slicers, the
divider and both 1:2 stages, and Vref as the ladder's tap voltage behind its output resistance.
Each slicer has an input of its own through 100 ohm from a bench source at the tap's level plus an
offset, so DQ does not follow the Vref node. A count of the slicer's decisions steps its input
through a fixed schedule. Every test follows a forcing decision 50 mV to one side, and the parity
of a decision and the forcing before it give the four combinations of divider state and previous
decision, which the bench checks against the divider's output and the slicer's decision at every
test. An opening halving loop tests the combinations in turn from the second deck's trip point,
and each combination then has a halving loop of its own. The trip spread is the largest difference
between a slicer's four trip points. The stage test follows, with DQ 1 mV above the highest trip
point for a 1 and 1 mV below the lowest for a 0. The decision margin is the least time from an
output latch change to the falling edge of the slicer's buffered clock (its node sample) that
ends that evaluation phase. The stage margin comes from a replay of the worst raw window of each
stage and side (stagereplay). One case runs again on the whole read path, each loop from the small
deck's trip point and Vref from the same source, and the bench prints how far the two decks
differ.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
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
from stagereplay import SIDES, SLICERS, column, recorded_source, search, worst  # noqa: E402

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
# Trip loops on the product's clocks, every test after a forcing input 50 mV either side of the
# bench-clock trip point. An opening loop of six tests with steps from 8 mV reaches 15.8 mV, because
# at ss_105c with doubled wire loads slicer F's trip points at full trim lay 7.9 mV or more from
# the bench clock's, whose edges are not those of clkb. Each combination's own loop then starts
# where the opening ended, reaches 1.5 mV and ends within 0.1 mV of its trip point. The combinations take
# their tests in turn, so that a slow drift of Vref over the run (0.7 mV at ss_0c) moves all four
# alike. A loop without forcing, whose previous decisions were near the trip point, ended 0.5 mV
# above the forced ones at ff_105c, tap 34, trim 0, so the previous decision's input counts as well
# as its sign.
FORCE = 50e-3
OPENING = 4

# Trip loops as (opening groups of two tests, opening's first step, tests a combination, their first
# step). The search ends within 0.05 mV of each trip point and reaches 1.55 mV past the opening's end.
# The whole deck's second measurement starts each combination at the small deck's trip point and
# reaches 0.75 mV, because at tt slicer R's trip points lay 0.25 to over 0.35 mV below the small deck's.
SEARCH = (3, 8e-3, 5, 0.8e-3)
CHECK = (0, 0.0, 4, 0.4e-3)

# Trip points to a tenth of a millivolt need ten times the default relative tolerance. At 1e-3 the
# trip points at ff_0c, tap 34, trim -63 lay 1.25 mV from those at 1e-4, the slicer then took bits
# wrongly at 1 mV beyond them, and at tt one loop ran out of reach as its trip point crept 1.5 mV
TIGHT = ".option reltol=1e-4\n"

# Stage test bits: the output latch changes both ways at both divider states, and each stage flop
# takes a new bit at every other capture
STAGE_BITS = (0, 0, 1, 1, 0, 1, 1, 0)

# Combinations by (decision parity, previous decision)
COMBINATIONS = ((1, 1), (1, 0), (0, 1), (0, 0))

# Small decks side by side
WORKERS = 3
TEST_CURRENT = 5e-9

# Behavioural trackers settle in 8 ps, within a precharge phase
TRACK = 0.125

# Whole periods at the end of the bench-clock run over which a slicer's current from Vref is averaged
LOAD_PERIODS = 4

# The small decks cut the read path at the delay line's last inner node, ahead of its output stage,
# because the slicers' and divider's clock buffers load the output stage in turn (S1 of the design
# review): the output stage is in the small deck, so that load acts through its real devices. The node
# is recorded over the first periods of a whole read path and repeated by divided periods, followed
# by a PWL within CLOCK_TOLERANCE; the whole deck's divided periods agree within SETTLED at its end.
OUTPUT_NODES = {"na", "nt", "out", "outb"}
SMALL_STEP = 2e-12
RECORD_PERIODS = 8
CLOCK_TOLERANCE = 1e-3
SETTLED = 0.1e-12

# Product runs start from zero, and the strobe starts once the lines and statics have settled
LEAD = 0.3e-9
TRIP_STEP = 2e-12



def case_name(tap, trim):
    return "tap%02d_trim%s%02d" % (tap, "m" if trim < 0 else "p", abs(trim))


def expected_trip(trim):
    """A start for the trip loop; a positive trim lowers the trip point."""
    return -0.11 * trim / 63


# Fixed-seed mismatch on the clock buffers of both slicers and the divider, 15 mV sigma a device
SIGMA = 0.015
SEED_BASE = 7300
BUFFERS = ("Nclk", "Nsample")

# Input devices that carry a full-scale trim's offset, as (data side, reference side)
INPUT_PAIRS = (("Nindata", "Ninref"), ("Npindata", "Npinref"))

# Sign of delvtrand that lowers the trip point on a data-side device. In the kit's models a positive
# delvtrand lowers |Vth| of both types (by 50 mV at +50 mV, nmos_slvt and pmos_slvt at tt), so it
# strengthens an NMOS data device, which lowers the trip point, and a PMOS data device, which raises it.
LOWERING = {"nmos": 1.0, "pmos": -1.0}


def device_type(line):
    """nmos or pmos from a transistor line's model name."""
    words = line.split()
    model = words[5].lower() if len(words) > 5 else ""
    for kind in LOWERING:
        if model.startswith(kind):
            return kind
    raise MeasurementError("no device type in the model of %s" % (words[0] if words else "an empty line"))


def buffer_draws(lines, indices, key):
    """Threshold shifts of a cell's devices: a draw of SIGMA for each clock buffer device from the
    fixed seed key, zero for the others; no key gives zeros."""
    shifts = np.zeros(len(indices))
    if key is None:
        return shifts
    buffers = [position for position, index in enumerate(indices) if lines[index].split()[0].startswith(BUFFERS)]
    if not buffers:
        raise MeasurementError("%s has no clock buffer devices" % lines[0].split()[1])
    shifts[buffers] = mismatch.draw(list(key), len(buffers), SIGMA)
    return shifts


def divider_cells(netlist_text, keys):
    """Dividers whose clock buffers carry the mismatch of each seed key, keys mapping cell names to keys."""
    lines = mismatch.subckt(netlist_text, "zss_div2")
    indices = mismatch.devices(lines)
    return "".join(mismatch.with_mismatch(lines, cell, buffer_draws(lines, indices, key)) for cell, key in keys.items())


def trimmed_cells(netlist_text, offsets, keys=None):
    """Slicers whose input pairs carry the offset that each trim cancels, as cells of their own.

    offsets maps a cell name to the trip point (DQ less Vref, calibration's common mode) that its
    trim sets on the slicer without mismatch. Every input device present takes half of it, with the
    sign that lowers the trip point on its data side and raises it on its reference side, so that
    a second pair, or a PMOS one, shifts the trip point by the same amount. keys, where given, maps
    a cell name to the seed key of its clock buffers' mismatch.
    """
    lines = mismatch.subckt(netlist_text, "zss_slicer")
    indices = mismatch.devices(lines)
    names = [lines[index].split()[0] for index in indices]
    if "Nindata" not in names or "Ninref" not in names:
        raise MeasurementError("zss_slicer has no devices Nindata and Ninref")
    signs = {}
    for pair in INPUT_PAIRS:
        present = [name in names for name in pair]
        if any(present) and not all(present):
            raise MeasurementError("zss_slicer has only one of %s and %s" % pair)
        if all(present):
            for name, side in zip(pair, (1.0, -1.0)):
                position = names.index(name)
                signs[position] = side * LOWERING[device_type(lines[indices[position]])]
    text = ""
    for cell, offset in offsets.items():
        shifts = buffer_draws(lines, indices, (keys or {}).get(cell))
        for position, sign in signs.items():
            shifts[position] = sign * offset / 2
        text += mismatch.with_mismatch(lines, cell, shifts)
    return text


# Loop start: armed once the run line is high and the slicer's clock low, started at the next rising edge
ARMING = """Carmed_{s} armed_{s} 0 1p
Rarmed_{s} armed_{s} 0 1e12
Barmed_{s} 0 armed_{s} I = '0.05 * v(run) * 0.5 * (1 + tanh(40 * ({h:g} - v({ck})))) * (1 - v(armed_{s}))'
Cstarted_{s} started_{s} 0 1p
Rstarted_{s} started_{s} 0 1e12
Bstarted_{s} 0 started_{s} I = '0.05 * v(armed_{s}) * 0.5 * (1 + tanh(40 * (v({ck}) - {h:g}))) * (1 - v(started_{s}))'
"""


def loop_lines(side, clock, output, reference, level, vdd, loop, share=1.0):
    """The bench loop on one slicer's input: phase counter and halving steps for loop's counts from
    its first step. The input follows the reference node (at level) and carries share of the loop's
    store."""
    half = vdd / 2
    steps, first = loop
    first = first * 1e-12 / (COUNT_TIME * 0.65)
    values = {"s": side, "ck": clock, "q": output, "h": half, "ref": reference, "level": level, "n": steps,
              "count": 1e-12 / COUNT_TIME, "first": first, "share": share}
    return ARMING.format(**values) + """Bgate_{s} gate_{s} 0 V = 'v(started_{s}) * 0.5 * (1 + tanh(40 * ({h:g} - v({ck}))))'
Ccount_{s} count_{s} 0 1p
Rcount_{s} count_{s} 0 1e12
Bcount_{s} 0 count_{s} I = '{count:g} * v(gate_{s})'
Cstore_{s} store_{s} 0 1p
Rstore_{s} store_{s} 0 1e12
Bstore_{s} 0 store_{s} I = '{first:g} * exp(0 - 0.693147 * v(count_{s})) * v(gate_{s}) * 0.5 * (1 - tanh(10 * (v(count_{s}) - {n}))) * tanh(40 * ({h:g} - v({q})))'
Eseen_{s} seen_{s}_src 0 {ref} 0 1
Rseen_{s} seen_{s}_src seen_{s} 1k
Cseen_{s} seen_{s} 0 0.1p
Edin_{s} din_{s}_src 0 VOL = 'v(seen_{s}) + {share:g} * v(store_{s})'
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


def decision_schedule(plan=SEARCH):
    """One slicer's decisions from its first, as (kind, value) slots.

    kind is "force" with the sign of a large input, "start" for a test of the opening loop (value
    OPENING, its store), "test" with the combination it tests, or "stage" with the bit sent. Tests
    come in groups F+ T F- T, with one more forcing slot wherever a group's tests must move to the
    other parity, after two forcing slots at the start. The opening's groups test the combinations of divider state 1, 0 and 1 again, then
    each combination's loop runs, and the stage test follows.
    """
    groups, _, tests, _ = plan
    if tests < 1 or not 0 <= groups <= 3:
        raise MeasurementError("a trip loop needs one test or more and at most three opening groups")
    slots = []

    def group(parity, first, second):
        if len(slots) % 2 == parity:
            slots.append(("force", -1))
        slots.extend([("force", 1), first, ("force", -1), second])

    # The first decisions of a run come out of its start from zero
    slots += [("force", -1), ("force", 1)]
    for parity in (1, 0, 1)[:groups]:
        group(parity, ("start", OPENING), ("start", OPENING))

    # Interleave the combinations, so that a slow drift of Vref moves all four alike, and take the
    # divider's states in turn, so that one forcing slot a round moves the tests to the other parity
    pairs = {1: (0, 1), 0: (2, 3)}
    for _ in range(tests):
        first = 1 - len(slots) % 2
        for parity in (first, 1 - first):
            group(parity, ("test", pairs[parity][0]), ("test", pairs[parity][1]))
    slots += [("stage", bit) for bit in STAGE_BITS]
    return slots


def loop_steps(slots, plan=SEARCH):
    """Step of each test slot, halving from its first over the tests of its store."""
    _, opening, _, first = plan
    done = {}
    steps = {}
    for index, (kind, value) in enumerate(slots):
        if kind in ("start", "test"):
            steps[index] = (opening if kind == "start" else first) / 2 ** done.get(value, 0)
            done[value] = done.get(value, 0) + 1
    return steps


def slot_function(count, values):
    """A pwl() of a decision count that holds values[k] within 0.3 of k and stays flat beyond both ends."""
    points = [(-1e3, values[0])]
    for index, value in enumerate(values):
        points += [(index - 0.3, value), (index + 0.3, value)]
    points.append((1e3, values[-1]))
    return "pwl(%s, %s)" % (count, ", ".join("%g, %.9g" % point for point in points))


def stop_time(plan):
    # The line's insertion delay is under 0.8 ns at every corner
    return LEAD + 0.8e-9 + (len(decision_schedule(plan)) + 2) * STROBE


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
                 "Rref{0} ref{0}_src ref{0} 100\nCref{0} ref{0} 0 {{100f*cscale}}\nVload{0} ref{0} load{0} 0\n"
                 "Rclk{0} clk_src clk{0} 100\n.ic v(store_{0})={2:g}\n").format(index, level, start, 1 - share)
        deck += "xslicer%d din_%d load%d clk%d cal s%d_sign %s out%d outb%d vdd_slicer 0 %s\n" % (
            index, index, index, index, index, " ".join("s%d_t%d" % (index, bit) for bit in range(5, -1, -1)),
            index, index, cell)
        deck += loop_lines(str(index), "clk%d" % index, "out%d" % index, "level%d" % index, level, vdd, TRIP_LOOP, share)
    deck = deck.replace(".nodeset", ".ic")
    vectors = ["v(store_%d)" % index for index in range(len(cases))] + ["v(count_%d)" % index for index in range(len(cases))]
    vectors += ["i(vload%d)" % index for index in range(len(cases))]
    return deck + TIGHT + lanedecks.control(stop, vectors, name, TRIP_STEP, uic=True)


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


def mean_current(times, current, periods):
    """Mean of a current over the last whole strobe periods of a run."""
    times = np.asarray(times, dtype=float)
    if periods < 1 or times.size < 2 or times[-1] - times[0] < periods * STROBE:
        raise MeasurementError("the run is shorter than %d strobe periods" % periods)
    begin = times[-1] - periods * STROBE
    grid = np.linspace(begin, times[-1], periods * 250 + 1)
    return float(np.mean(measure.sample(times, current, grid)[:-1]))


VECTORS = ["clk", "clkb", "rise", "fall", "master", "masterb", "div", "divb", "q0", "q1", "q2", "q3",
           "din_r", "din_f", "din_r_src", "din_f_src", "count_r", "count_f", "vref", "xrise.sample", "xfall.sample"]
VECTORS += ["store_%s%d" % (side, store) for side in "rf" for store in range(OPENING + 1)]
RECORDED = ["xdly.n17", "clk", "clkb", "div"]


def schedule_lines(side, clock, output, level, starts, vdd, slots, plan):
    """The bench's decision schedule on one slicer's input, from the first rising clock edge after run.

    A decision count steps at the start of each precharge. The input sits at the Vref tap's level plus
    the forcing input (about the opening's start), a combination's store, or 1 mV beyond the stores'
    extremes, as the slot at the count says. Each store moves by its test's step during the precharge
    after the test. starts maps each store (the combinations' and the opening's) to its first value.
    """
    half = vdd / 2
    count = "v(count_%s)" % side
    # The count's two trackers must never run together, so each phase opens a quarter of the
    # supply away from mid-rail: with both open on an edge the count crept 0.015 a decision
    values = {"s": side, "ck": clock, "q": output, "h": half, "g": TRACK, "low": vdd / 4, "high": 3 * vdd / 4}
    text = ARMING.format(**values) + """Bpre_{s} pre_{s} 0 V = 'v(started_{s}) * 0.5 * (1 + tanh(60 * ({low:g} - v({ck}))))'
Beval_{s} eval_{s} 0 V = 'v(started_{s}) * 0.5 * (1 + tanh(60 * (v({ck}) - {high:g})))'
Cnext_{s} next_{s} 0 1p
Rnext_{s} next_{s} 0 1e12
Bnext_{s} 0 next_{s} I = '{g:g} * v(eval_{s}) * (v(count_{s}) + 1 - v(next_{s}))'
Ccount_{s} count_{s} 0 1p
Rcount_{s} count_{s} 0 1e12
Bcount_{s} 0 count_{s} I = '{g:g} * v(pre_{s}) * (v(next_{s}) - v(count_{s}))'
.ic v(next_{s})=0 v(count_{s})=0
""".format(**values)

    # Store of the opening loop and of each combination, moved during the precharge after each of its
    # tests; the combinations' stores take the opening's until its last test has moved it
    steps = loop_steps(slots, plan)
    opened = max([index for index, (kind, _) in enumerate(slots) if kind == "start"], default=-2) + 1
    copy = slot_function(count, [float(index <= opened) for index in range(len(slots))])
    for store in range(OPENING + 1):
        mine = [index for index in steps if slots[index][1] == store]
        update = slot_function(count, [steps[index - 1] if index - 1 in mine else 0.0 for index in range(len(slots))])
        names = dict(values, c=store, d=update, start=starts[store])
        names["t"] = "v(hold_{s}{c}) + {d} * tanh(40 * ({h:g} - v({q})))".format(**names)
        if store != OPENING:
            names["t"] = "{0} * v(store_{1}{2}) + (1 - {0}) * ({3})".format(copy, side, OPENING, names["t"])
        text += """Cstore_{s}{c} store_{s}{c} 0 1p
Rstore_{s}{c} store_{s}{c} 0 1e12
Bstore_{s}{c} 0 store_{s}{c} I = '{g:g} * v(pre_{s}) * ({t} - v(store_{s}{c}))'
Chold_{s}{c} hold_{s}{c} 0 1p
Rhold_{s}{c} hold_{s}{c} 0 1e12
Bhold_{s}{c} 0 hold_{s}{c} I = '{g:g} * v(eval_{s}) * (v(store_{s}{c}) - v(hold_{s}{c}))'
.ic v(store_{s}{c})={start:g} v(hold_{s}{c})={start:g}
""".format(**names)

    # Input of each slot
    stores = ["v(store_%s%d)" % (side, combo) for combo in range(4)]
    highest = "max(max(%s, %s), max(%s, %s))" % tuple(stores)
    lowest = "min(min(%s, %s), min(%s, %s))" % tuple(stores)
    forced = slot_function(count, [starts[OPENING] + FORCE * value if kind == "force" else 0.0
                                   for kind, value in slots])
    terms = [forced]
    for store in range(OPENING + 1):
        terms.append("%s * v(store_%s%d)" % (slot_function(count, [float(kind in ("start", "test") and value == store)
                                                                   for kind, value in slots]), side, store))
    terms.append("%s * (%s + %g)" % (slot_function(count, [float(slot == ("stage", 1)) for slot in slots]),
                                     highest, OVERDRIVE))
    terms.append("%s * (%s - %g)" % (slot_function(count, [float(slot == ("stage", 0)) for slot in slots]),
                                     lowest, OVERDRIVE))
    text += "Edin_%s din_%s_src 0 VOL = '%.9g + %s'\nRdin_%s din_%s_src din_%s 100\n" % (
        side, side, level, " + ".join(terms), side, side, side)
    return text


def output_stage(netlist_text):
    """The delay line's output inverters and pass gate, a cell driven at the line's last inner node n17."""
    lines = mismatch.subckt(netlist_text, "zss_dly")
    body = []
    for line in lines[1:-1]:
        words = line.split()
        nodes = words[1:5] if line[:1] in "Nn" else words[1:3] if line[:1] in "Cc" else []
        if OUTPUT_NODES & set(nodes):
            body.append(line)
    used = {word for line in body for word in line.split()[1:5]}
    if not OUTPUT_NODES | {"n17"} <= used:
        raise MeasurementError("zss_dly has no output stage from n17 through %s" % ", ".join(sorted(OUTPUT_NODES)))
    return ".subckt dly_output n17 out outb vdd vss\n%s\n.ends dly_output\n" % "\n".join(body)


def decimated(times, values, tolerance):
    """Indices of the samples that a PWL needs to follow a waveform within tolerance."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = [0]
    while keep[-1] < times.size - 1:
        start = keep[-1]
        end = start + 1
        for candidate in range(start + 2, times.size):
            span = slice(start + 1, candidate)
            line = values[start] + (values[candidate] - values[start]) * (times[span] - times[start]) / (
                times[candidate] - times[start])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            end = candidate
        keep.append(end)
    return np.array(keep)


def clock_points(times, values, stop):
    """PWL points of a recorded clock node: the recording up to its last divided period, then that
    period repeated to stop. The last two divided periods' crossings must agree, both ways."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    period = 2 * STROBE
    for direction in (+1, -1):
        edges = measure.crossings(times, values, 0.5 * (values.min() + values.max()), direction)
        if edges.size < 5 or max(abs(edges[-1] - edges[-3] - period), abs(edges[-2] - edges[-4] - period)) > SETTLED:
            raise MeasurementError("the recorded clock has not settled to the strobe period")
    begin = times[-1] - period
    head = np.nonzero(times <= begin)[0]
    piece = np.nonzero(times >= begin)[0]
    points = [(times[index], values[index]) for index in head[decimated(times[head], values[head], CLOCK_TOLERANCE)]]
    shape = [(times[index] - begin, values[index]) for index in piece[decimated(times[piece], values[piece],
                                                                                CLOCK_TOLERANCE)]]
    repeat = 0
    while begin + repeat * period < stop:
        points += [(begin + repeat * period + offset, value) for offset, value in shape[1:]]
        repeat += 1
    return points


def stage_deck(conditions, case, plan, starts, name, clock=None, stop=None, vectors=VECTORS):
    """Both slicers on the bench's schedule, the divider and the 1:2 stages of one case.

    Without clock the deck is the whole read path from the memory's strobe model, which starts from
    zero because the delay line's varactors stall the operating point. With clock, the (times, volts)
    recorded at the delay line's last inner node, the deck holds only the line's output stage.
    """
    vdd = conditions["vdd"]
    level = lanedecks.vref_level(vdd, case["tap"])
    stop = stop or stop_time(plan)
    whole = clock is None
    deck = ("* slicer to stage timing, %s\n" % ("whole read path" if whole else "recorded clocks")
            + ngspice.preamble(conditions) + lanedecks.include_bench() + ".include %s\n" % case["include"])
    deck += lanedecks.supplies((["dqsrx", "load"] if whole else []) + ["dly", "vref", "slicer", "div", "des"])

    # Static controls from flop outputs
    deck += lanedecks.held("cal", False)
    deck += lanedecks.held_trim("rsign", "r", case["trim"]) + lanedecks.held_trim("fsign", "f", case["trim"])
    deck += pwl_line("rstb", "rstb_in", [(0.0, vdd), (LEAD / 2, vdd), (LEAD / 2 + 10e-12, 0.0)])
    deck += "Xhrstb rstb_in rstb vdd 0 flop_output\n"

    # Strobe path
    if whole:
        deck += lanedecks.held("lclk", False) + lanedecks.held("en", True) + lanedecks.held_code("c", DELAY_CODE, 8)
        deck += rdqs_lines(conditions["vmem"], stop)
        deck += "xdqsrx rdqs_t_pad rdqs_c_pad lclk cal en strobe strobeb vdd_dqsrx 0 zss_dqsrx\n"
        for index in range(lanedecks.LOAD_STAGES):
            deck += "xload%d strobe load%d vdd_load 0 dly_input\n" % (index, index)
        deck += "xdly strobe c0 c1 c2 c3 c4 c5 c6 c7 clk clkb vdd_dly 0 zss_dly\n"
    else:
        deck += recorded_source("n17", clock_points(*clock, stop))
        deck += "xdly n17 clk clkb vdd_dly 0 dly_output\n"

    # Vref from the ladder's unloaded tap voltage behind its output resistance and decoupling, started
    # and held until the strobe starts at its level under both slicers' mean current
    deck += "Vladder ladder 0 %.7g\nRladder ladder vref %.6g\n%s" % (case["unloaded"], case["resistance"],
                                                                      case["decoupling"])
    deck += lanedecks.vref_hold(case["loaded"], LEAD)

    # Slicers, divider and stages as in zss_rdpath, each slicer on its own input
    deck += "xrise din_r vref clk cal rsign r5 r4 r3 r2 r1 r0 rise riseb vdd_slicer 0 %s\n" % case["rise"]
    deck += "xfall din_f vref clkb cal fsign f5 f4 f3 f2 f1 f0 fall fallb vdd_slicer 0 %s\n" % case["fall"]
    deck += "xdiv clk clkb rstb div divb master masterb rclk vdd_div 0 %s\n" % case["divider"]
    deck += "xdesr rise master masterb q0 q2 vdd_des 0 zss_des2\nxdesf fall div divb q1 q3 vdd_des 0 zss_des2\n"
    if whole:
        for index in range(4):
            deck += "xflop%d 0 q%d qn%d vdd 0 %s\n" % (index, index, index, kitcells.FLOP)

    # Bench schedules on both slicers, DQ referenced to the tap's level
    deck += run_line()
    slots = decision_schedule(plan)
    for side, (clock_node, output, _, _) in SIDES.items():
        deck += schedule_lines(side, clock_node, output, level, starts[side], vdd, slots, plan)
    # Starting from zero, the slicers' input gates would take their charge from Vref
    deck = deck.replace(".nodeset", ".ic") + ".ic v(vref)=%.7g\n" % case["loaded"]
    deck += lanedecks.slicer_start(("xrise", "xfall"), level, vdd)
    # Start at the read deck's step rather than rerun: at 4 ps one whole deck in six stopped on its
    # time step at tt, and at ff_0c all six did, four of them again at 3 ps. At 3 ps a small deck's
    # buffered clocks came 0.3 ps later than the whole deck's, at 2 ps 0.13 ps.
    step = lanedecks.read_step(conditions) if whole else SMALL_STEP
    return deck + TIGHT + lanedecks.control(stop, ["v(%s)" % node for node in vectors], name, step, uic=True)


def decision_instants(times, clock, count, vdd, slots):
    """Rising clock crossings of a slicer's first slots decisions on the bench's schedule.

    Decision 0 is the last clock rise before the count reaches 0.5, and the count must read k at
    decision k, so a count that slipped or stopped fails.
    """
    rises = measure.crossings(times, clock, vdd / 2, +1)
    begun = measure.crossings(times, count, 0.5, +1)
    if not begun.size:
        raise MeasurementError("the decision count never started")
    later = np.nonzero(rises > begun[0])[0]
    if not later.size or later[0] == 0:
        raise MeasurementError("no clock rise on both sides of the count's first step")
    instants = rises[later[0] - 1:][:slots]
    if instants.size < slots:
        raise MeasurementError("only %d of %d decisions in the run" % (instants.size, slots))
    counted = measure.sample(times, count, instants)
    slipped = np.nonzero(np.abs(counted - np.arange(slots)) > 0.1)[0]
    if slipped.size:
        raise MeasurementError("the decision count reads %.2f at decision %d" % (counted[slipped[0]], slipped[0]))
    return instants


def loop_trip(start, steps, results):
    """Where a halving loop ends: each decision of 1 moves it down by its step, each 0 up.

    A loop whose decisions all agree has ended at its reach and fails.
    """
    steps = np.asarray(steps, dtype=float)
    results = np.asarray(results, dtype=int)
    if steps.ndim != 1 or steps.shape != results.shape or not steps.size:
        raise MeasurementError("one decision for each step of a loop")
    if not np.all(np.isin(results, (0, 1))) or not np.all(np.isfinite(steps)) or not np.isfinite(start):
        raise MeasurementError("a loop's decisions must be 0 or 1 and its steps finite")
    if results.size > 1 and np.all(results == results[0]):
        raise MeasurementError("the loop decided %d at every test and ends at its reach, %+.2f mV from its start"
                               % (results[0], (np.sum(steps) * (1 - 2 * results[0])) * 1e3))
    return float(start + np.sum(steps * (1 - 2 * results)))


def trip_combinations(combos, before, divider, results, steps, start):
    """Trip point of each combination from its loop's tests, and the state each one tested.

    start is where every loop began, or a list of each combination's start. For test i, combos[i] is the combination the schedule gave it, before[i] the slicer's decision
    ahead of it, divider[i] the divider's output at it (0 or 1), results[i] its decision and steps[i]
    its step. Returns {combination: (trip, divider, previous decision)}. Tests of one combination
    that disagree on the divider or the previous decision, two combinations that tested the same
    state, and a combination without tests all fail.
    """
    combos = np.asarray(combos, dtype=int)
    if np.ndim(start) and np.shape(start) != (len(COMBINATIONS),):
        raise MeasurementError("one start for each combination")
    arrays = [np.asarray(values) for values in (before, divider, results, steps)]
    if any(values.shape != combos.shape for values in arrays) or combos.ndim != 1:
        raise MeasurementError("one combination, previous decision, divider state, result and step a test")
    found = {}
    for combo in range(len(COMBINATIONS)):
        mine = combos == combo
        if not mine.any():
            raise MeasurementError("combination %d was never tested" % combo)
        states = set(zip(arrays[1][mine].tolist(), arrays[0][mine].tolist()))
        if len(states) != 1:
            raise MeasurementError("the tests of combination %d saw %s (divider, previous decision)"
                                   % (combo, sorted(states)))
        state = states.pop()
        if state in [(divider_state, previous) for _, divider_state, previous in found.values()]:
            raise MeasurementError("two combinations tested divider %d after decision %d" % state)
        try:
            begin = start[combo] if np.ndim(start) else start
            found[combo] = (loop_trip(begin, arrays[3][mine], arrays[2][mine]),) + state
        except MeasurementError as error:
            raise MeasurementError("divider %d after decision %d: %s" % (state + (error,))) from None
    return found


def trip_spread(trips):
    """Largest difference between the four trip points of one slicer in one case.

    trips maps a (case, slicer) label to its four trip points.
    """
    if not trips:
        raise MeasurementError("no trip points to compare")
    spreads = []
    for label, points in trips.items():
        points = np.asarray(points, dtype=float)
        if points.shape != (len(COMBINATIONS),) or not np.all(np.isfinite(points)):
            raise MeasurementError("%s needs four finite trip points" % (label,))
        spreads.append(float(points.max() - points.min()))
    return max(spreads)


def decision_margin(times, output, sample, vdd, start, stop):
    """Least time from an output-latch change to the end of the evaluation phase that holds it.

    The evaluation phase runs from a rising to the next falling crossing of the slicer's buffered
    clock (sample); a change outside one fails, as does a window without changes.
    """
    changes = measure.crossings(times, output, vdd / 2)
    changes = changes[(changes > start) & (changes < stop)]
    if not changes.size:
        raise MeasurementError("the output latch never changes")
    rises = measure.crossings(times, sample, vdd / 2, +1)
    falls = measure.crossings(times, sample, vdd / 2, -1)
    margins = []
    for change in changes:
        opened = rises[rises < change]
        closing = falls[falls > change]
        if not opened.size or not closing.size or np.any((falls > opened[-1]) & (falls < change)):
            raise MeasurementError("the output latch changes at %.1f ps, outside an evaluation phase" % (change * 1e12))
        margins.append(closing[0] - change)
    return float(min(margins))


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


def judge_case(table, conditions, level, plan=SEARCH):
    """Trip points, stage test, raw windows and decision margin of both slicers in one run."""
    vdd = conditions["vdd"]
    times = table["time"]
    slots = decision_schedule(plan)
    steps = loop_steps(slots, plan)
    judged = len(slots)
    first_stage = [kind for kind, _ in slots].index("stage")
    figures = {}
    for side, (clock, output, stage_clocks, outputs) in SIDES.items():
        name = "slicer %s" % side.upper()
        instants = decision_instants(times, column(table, clock), column(table, "count_%s" % side), vdd, judged)
        decided = (measure.sample(times, column(table, output), instants + 0.9 * STROBE) > vdd / 2).astype(int)
        previous = (measure.sample(times, column(table, output), instants) > vdd / 2).astype(int)
        divider = (measure.sample(times, column(table, "div"), instants - STROBE / 4) > vdd / 2).astype(int)

        # Trip point of each combination, which the stores must agree with
        tests = [index for index in sorted(steps) if slots[index][0] == "test"]
        opening = [index for index in sorted(steps) if slots[index][0] == "start"]
        for index in tests + opening:
            forced = slots[index - 1]
            if forced[0] != "force" or previous[index] != int(forced[1] > 0):
                raise MeasurementError("%s decided %d before test %d, not the forced %s"
                                       % (name, previous[index], index, forced))
        initial = [float(column(table, "store_%s%d" % (side, store))[0]) for store in range(OPENING + 1)]
        start = initial[OPENING]
        if opening:
            try:
                start = loop_trip(start, [steps[index] for index in opening], decided[opening])
            except MeasurementError as error:
                raise MeasurementError("%s opening loop: %s" % (name, error)) from None
            initial = [start] * OPENING
        try:
            trips = trip_combinations([slots[index][1] for index in tests], previous[tests], divider[tests],
                                      decided[tests], [steps[index] for index in tests], initial[:OPENING])
        except MeasurementError as error:
            raise MeasurementError("%s: %s" % (name, error)) from None
        stage_start = instants[first_stage] - STROBE / 4
        ends = {combo: trip for combo, (trip, _, _) in trips.items()}
        ends[OPENING] = start
        for store, trip in ends.items():
            stored = float(measure.sample(times, column(table, "store_%s%d" % (side, store)), [stage_start])[0])
            if abs(stored - trip) > 0.02e-3:
                raise MeasurementError("%s store %d ends at %+.3f mV, its decisions at %+.3f mV"
                                       % (name, store, stored * 1e3, trip * 1e3))

        # Stage test 1 mV beyond the worst trip point, with DQ at its planned level
        points = [trip for trip, _, _ in trips.values()]
        stage = np.arange(first_stage, judged)
        sent = np.array([slots[index][1] for index in stage])
        planned = level + np.where(sent == 1, max(points) + OVERDRIVE, min(points) - OVERDRIVE)
        # Read the bench source ahead of its 100 ohm, since the slicer's kickback moves its own pin
        driven = measure.sample(times, column(table, "din_%s_src" % side), instants[stage] - 10e-12)
        if np.max(np.abs(driven - planned)) > 0.05e-3:
            raise MeasurementError("%s input is %.3f mV off its planned level"
                                   % (name, np.max(np.abs(driven - planned)) * 1e3))
        if np.any(decided[stage] != sent):
            raise MeasurementError("%s took %d of %d bits wrongly at %g mV beyond its worst trip point"
                                   % (name, np.count_nonzero(decided[stage] != sent), sent.size, OVERDRIVE * 1e3))

        # Raw windows and captures of the stage test
        changes = measure.crossings(times, column(table, output), vdd / 2)
        changes = changes[changes > stage_start]
        edges = [measure.crossings(times, column(table, node), vdd / 2, +1) for node in stage_clocks]
        edges = [found[found > stage_start + STROBE / 2] for found in edges]
        setup, hold = measure.margins(changes, np.concatenate(edges), STROBE)
        checked = wrong = 0
        for node, found in zip(outputs, edges):
            count, errors = stage_errors(times, column(table, node), found, instants[stage], sent, vdd)
            checked += count
            wrong += errors
        margin = decision_margin(times, column(table, output), column(table, "x%s.sample" % SLICERS[side]), vdd,
                                 stage_start, instants[judged - 1] + STROBE)
        figures[side] = {"setup": setup, "hold": hold, "trips": trips, "checked": checked, "wrong": wrong,
                         "start": stage_start, "decision": margin}
        figures.setdefault("instants", []).extend(instants[stage])
    figures["vref"] = float(np.mean(measure.sample(times, column(table, "vref"), figures.pop("instants")))) - level
    return figures


def ladder_level(conditions, tap, folder, load):
    """Vref at the ladder's operating point for a tap, with load (amperes) drawn from its output."""
    lines = lanedecks.vref_start(conditions, tap, "xvref", folder, load)
    return float(re.search(r"^\.ic v\(vref\)=(\S+)$", lines, flags=re.MULTILINE).group(1))


def ladder_source(conditions, tap, folder):
    """The Vref ladder seen from its output: the unloaded tap voltage and the output resistance, from
    operating points of zss_vref without load and with TEST_CURRENT drawn."""
    levels = [ladder_level(conditions, tap, folder, current) for current in (0.0, TEST_CURRENT)]
    resistance = (levels[0] - levels[1]) / TEST_CURRENT
    if not 1e3 < resistance < 1e6:
        raise MeasurementError("the Vref ladder's output resistance reads %.3g ohm" % resistance)
    return levels[0], resistance


def decoupling(netlist_text):
    """zss_vref's capacitors on its output, as lines of a deck whose Vref node is vref."""
    text = ""
    for line in mismatch.subckt(netlist_text, "zss_vref"):
        words = line.split()
        if line[:1] in "Cc" and "vref" in words[1:3]:
            if not set(words[1:3]) <= {"vref", "vss"}:
                raise MeasurementError("%s ties Vref to a node other than vss" % words[0])
            text += " ".join([words[0] + "_ladder"] + ["0" if node == "vss" else node for node in words[1:3]]
                             + words[3:]) + "\n"
    if not text:
        raise MeasurementError("zss_vref has no capacitor on its output")
    return text


def main():
    conditions = ngspice.corner()
    folder = conditions["dir"] / "stage_timing"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = conditions["vdd"]
    netlist = conditions["netlist"].read_text()
    taps = lanedecks.usable_taps(vdd)
    print("stage_timing at %s: strobe model, delay code %d, Vref taps %s, trims %s, %g mV beyond the worst trip point"
          % (conditions["name"], DELAY_CODE, taps, TRIMS, OVERDRIVE * 1e3), flush=True)

    # Offset that each full-scale trim cancels at calibration's common mode
    names = {case_name(tap, trim): (tap, trim) for tap in taps for trim in TRIMS}
    trimmed = [name for name, (_, trim) in names.items() if trim]
    lanedecks.run_deck(trip_deck(conditions, [names[name] for name in trimmed], "offsets"), "offsets", folder)
    offsets = dict(zip(trimmed, trip_points(ngspice.read_table(folder / "offsets.dat"),
                                            [expected_trip(names[name][1]) for name in trimmed], TRIP_LOOP,
                                            [str(index) for index in range(len(trimmed))])))
    print("stage_timing: full-scale trims set %s" % ", ".join(
        "%s %+.1f mV" % (name, offset * 1e3) for name, offset in offsets.items()), flush=True)

    # Each case's slicers carry that offset and, like its divider, its own seed's draw on every clock buffer
    include = folder / "case_cells.sp"
    slicers, keys, dividers, cases = {}, {}, {}, {}
    for number, (name, (tap, trim)) in enumerate(names.items(), 1):
        cases[name] = {"tap": tap, "trim": trim, "include": include, "divider": "zss_div2_%s" % name}
        dividers[cases[name]["divider"]] = (SEED_BASE, number, 2)
        for index, side in enumerate(("rise", "fall")):
            cases[name][side] = "zss_slicer_%s_%s" % (name, side)
            slicers[cases[name][side]] = offsets.get(name, 0.0)
            keys[cases[name][side]] = (SEED_BASE, number, index)
    include.write_text("* stage timing cells, generated by benches/stage_timing.py\n" + trimmed_cells(netlist, slicers, keys)
                       + divider_cells(netlist, dividers) + output_stage(netlist))

    # What each slicer leaves with DQ moved alone, where the loops start
    deck = trip_deck(conditions, list(names.values()), "trips", [cases[name]["rise"] for name in names], 1.0,
                     ".include %s\n" % include)
    lanedecks.run_deck(deck, "trips", folder)
    table = ngspice.read_table(folder / "trips.dat")
    trips = dict(zip(names, trip_points(table, [0.0] * len(names), TRIP_LOOP, [str(index) for index in range(len(names))])))
    print("stage_timing: both slicers draw %s from Vref" % ", ".join(
        "%s %.1f nA" % (name, 2e9 * mean_current(table["time"], table["i(vload%d)" % index], LOAD_PERIODS))
        for index, name in enumerate(names)), flush=True)
    print("stage_timing: slicers trip %s on the bench clock" % ", ".join(
        "%s %+.2f mV" % (name, trip * 1e3) for name, trip in trips.items()), flush=True)

    # Vref of each case at the ladder's operating point under both slicers' mean current. Every deck
    # takes the ladder as its unloaded tap voltage behind its output resistance and decoupling: a
    # ladder started at that point fell 0.35 mV within 0.2 ns of the hold's release and 0.7 mV more
    # over 8 ns at ff_105c, in the whole read path and in a small deck alike, which moved the stage
    # test's drive against trip points found earlier. The source holds Vref within 0.05 mV.
    capacitors = decoupling(netlist)
    sources = {tap: ladder_source(conditions, tap, folder / ("vref_tap%d" % tap)) for tap in taps}
    for index, (name, case) in enumerate(cases.items()):
        load = 2 * mean_current(table["time"], table["i(vload%d)" % index], LOAD_PERIODS)
        case["loaded"] = ladder_level(conditions, case["tap"], folder / ("vref_%s" % name), load)
        case["unloaded"], case["resistance"] = sources[case["tap"]]
        case["decoupling"] = capacitors
        print("stage_timing: %s Vref %.3f mV off its tap, ladder %.1f kohm" % (
            name, (case["loaded"] - lanedecks.vref_level(vdd, case["tap"])) * 1e3, case["resistance"] * 1e-3), flush=True)

    # The first periods of the whole read path at the checked case give every small deck its clocks
    check = case_name(taps[0], TRIMS[1])
    starts = {name: {side: [trips[name]] * (OPENING + 1) for side in SIDES} for name in names}
    lanedecks.run_deck(stage_deck(conditions, cases[check], SEARCH, starts[check], "record",
                                  stop=LEAD + 0.8e-9 + RECORD_PERIODS * STROBE, vectors=RECORDED), "record", folder)
    table = ngspice.read_table(folder / "record.dat")
    clock = (table["time"], column(table, "xdly.n17"))

    # Small decks, one a case
    jobs = [(stage_deck(conditions, cases[name], SEARCH, starts[name], name, clock), name, folder) for name in names]
    results, tables = {}, {}

    # Judge each case as its run ends, so that a slicer without a decision stops the bench there
    def judge(name, _):
        table = ngspice.read_table(folder / ("%s.dat" % name))
        results[name] = judge_case(table, conditions, lanedecks.vref_level(vdd, names[name][0]))
        tables[name] = table
        report(name, results[name])

    lanedecks.run_decks(jobs, "stage_timing small", WORKERS, judge)

    # The checked case again on the whole read path, each loop from the small deck's trip point,
    # beside the replays
    starts = {side: [trip for trip, _, _ in results[check][side]["trips"].values()] for side in SIDES}
    starts = {side: values + [np.mean(values)] for side, values in starts.items()}
    deck = stage_deck(conditions, cases[check], CHECK, starts, "whole")
    with ThreadPoolExecutor(max_workers=1) as pool:
        whole = pool.submit(lanedecks.run_deck, deck, "whole", folder)
        # Worst raw window of each stage and side, and its failure point on a replay
        raws, recorded = {}, {}
        for stage in SIDES:
            for side in ("setup", "hold"):
                name, raw = worst(results, stage, side)
                label = "%s_%s" % (stage, side)
                raws[label] = raw
                recorded[label] = dict(tables[name], **{"start_%s" % stage: results[name][stage]["start"]})
                print("stage_timing: least %s window of stage %s is %.1f ps, in %s"
                      % (side, stage.upper(), raw * 1e12, name), flush=True)
        found = search(conditions, folder, recorded, raws)
        whole.result()
    again = judge_case(ngspice.read_table(folder / "whole.dat"), conditions, lanedecks.vref_level(vdd, taps[0]), CHECK)
    report("%s whole" % check, again)
    trip_error = max(abs(again[side]["trips"][combo][0] - results[check][side]["trips"][combo][0])
                     for side in SIDES for combo in range(len(COMBINATIONS)))
    decision_error = max(abs(again[side]["decision"] - results[check][side]["decision"]) for side in SIDES)

    checked = sum(case[side]["checked"] for case in results.values() for side in SIDES)
    wrong = sum(case[side]["wrong"] for case in results.values() for side in SIDES)
    spread = trip_spread({(name, side): [trip for trip, _, _ in case[side]["trips"].values()]
                          for name, case in results.items() for side in SIDES})
    for label in sorted(found):
        print("%s_margin_ps = %.1f" % (label, found[label] * 1e12))
        print("%s_window_ps = %.1f" % (label, raws[label] * 1e12))
    print("stage_bits = %d" % checked)
    print("stage_errors = %d" % wrong)
    print("vref_error_mv = %.3f" % max(abs(case["vref"]) * 1e3 for case in results.values()))
    print("whole_trip_error_mv = %.3f" % (trip_error * 1e3))
    print("whole_decision_error_ps = %.2f" % (decision_error * 1e12))
    print("trip_spread_mv = %.3f" % (spread * 1e3))
    print("decision_margin_ps = %.1f" % (min(case[side]["decision"] for case in results.values() for side in SIDES)
                                         * 1e12))
    print("margin_ps = %.1f" % (min(found.values()) * 1e12))
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 0


def report(name, figures):
    """Progress lines of one case's trip points and stage test."""
    for side in SIDES:
        points = " ".join("%+.3f (div %d, after %d)" % (trip * 1e3, divider, previous)
                          for trip, divider, previous in figures[side]["trips"].values())
        print("stage_timing: %s slicer %s trips %s mV off the tap" % (name, side.upper(), points), flush=True)
        print("stage_timing: %s slicer %s decides %.1f ps before its evaluation ends, setup %.1f ps, "
              "hold %.1f ps, %d captures, %d wrong"
              % (name, side.upper(), figures[side]["decision"] * 1e12, figures[side]["setup"] * 1e12,
                 figures[side]["hold"] * 1e12, figures[side]["checked"], figures[side]["wrong"]), flush=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print("stage_timing failed: %s" % error, file=sys.stderr)
        sys.exit(1)
