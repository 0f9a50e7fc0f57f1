"""Replay of a 1:2 stage's failure point"""

from pathlib import Path

import numpy as np

import lanedecks
from lanedecks import STROBE
from zss import kitcells, measure, ngspice
from zss.measure import MeasurementError

SLICERS = {"r": "rise", "f": "fall"}
SIDES = {"r": ("clk", "rise", ("master", "masterb"), ("q0", "q2")),
         "f": ("clkb", "fall", ("div", "divb"), ("q1", "q3"))}

# Replay: data edge shapes taken this far either side of their crossing, the sampling of its
# sources, the captures it runs before its first test, and the sweeps
SHAPE_SPAN = 40e-12
REPLAY_GRID = 2e-12
REPLAY_WARM = 6
FINE_STEP = 1e-12
# A sweep runs SWEEP_WIDTH either side of the raw window less the stage's own requirement, which was
# -9 to -13 ps for setup and 18 to 29 ps for hold at ff_105c, tt and ss_0c, and is moved at most
# WIDENINGS times
SWEEP_WIDTH = 7e-12
WIDENINGS = 2
REQUIRED = {"setup": -11e-12, "hold": 23e-12}
REPLAY_BITS = (0, 0, 1, 1, 1, 0)

# Replays side by side, beside the whole deck's second measurement
REPLAYS = 2


def recorded_source(node, points):
    """A behavioural source on node that follows (time, volts) points.

    A PWL source puts a time-step breakpoint at each of its points, which more than doubled the CPU
    time of a deck driven from a recorded waveform.
    """
    times = [time for time, _ in points]
    if len(points) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("a recorded source needs two or more points in rising time")
    return "B%s %s 0 V = 'pwl(time, %s)'\n" % (node, node, ", ".join("%.12g, %.6g" % point for point in points))


def column(table, node):
    key = "v(%s)" % node
    if key not in table:
        raise MeasurementError("no column %s in the simulation data" % key)
    return table[key]


def worst(cases, side, window):
    """The case with the least window of one side; cases maps names to judge_case figures."""
    if not cases:
        raise MeasurementError("no cases to pick from")
    name = min(cases, key=lambda key: (cases[key][side][window], key))
    return name, cases[name][side][window]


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
        deck += recorded_source(node, list(zip(ctimes[keep], values[keep])))
    deck += recorded_source("d", points)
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


def sweep_shifts(predicted, direction=0):
    """Shifts of one replay sweep in FINE_STEP: SWEEP_WIDTH either side of a predicted failure point, or,
    widened, four times that below (direction -1) or above (+1) the last sweep's end."""
    if not np.isfinite(predicted):
        raise MeasurementError("no failure point to sweep about")
    low, high = {0: (-SWEEP_WIDTH, SWEEP_WIDTH), -1: (-4 * SWEEP_WIDTH, 0.0), 1: (0.0, 4 * SWEEP_WIDTH)}[direction]
    return np.arange(predicted + low, predicted + high + FINE_STEP / 2, FINE_STEP)


def search(conditions, folder, recorded, raws):
    """The failure point of every stage and side: one sweep about the point the raw window predicts,
    moved down or up while it does not bracket the failure."""
    labels = sorted(raws)
    found = {}
    pending = {label: (raws[label] - REQUIRED[label.split("_")[1]], 0) for label in labels}
    for attempt in range(WIDENINGS + 1):
        jobs, plans = [], {}
        for label, (centre, direction) in sorted(pending.items()):
            stage, side = label.split("_")
            # Give every shift to both flops, since consecutive tests alternate between them
            shifts = np.repeat(sweep_shifts(centre, direction), 2)
            name = "replay_%s_%d" % (label, attempt)
            deck, plan = replay_deck(conditions, recorded[label], stage, side, raws[label], shifts, name)
            jobs.append((deck, name, folder))
            plans[label] = (name, plan, shifts)
        lanedecks.run_decks(jobs, "stage_timing replay", REPLAYS)
        pending = {}
        for label, (name, plan, shifts) in plans.items():
            shifts, right, flops = judge_replay(ngspice.read_table(Path(folder) / ("%s.dat" % name)), plan,
                                                conditions["vdd"])
            first = [right[flops == flop][0] for flop in (0, 1)]
            if not all(first):
                pending[label] = (shifts.min(), -1)
                print("stage_timing: %s replay fails from its first shift, %+.1f ps; sweeping below"
                      % (label, shifts.min() * 1e12), flush=True)
                continue
            if right.all():
                pending[label] = (shifts.max(), 1)
                print("stage_timing: %s replay passes to its last shift, %+.1f ps; sweeping above"
                      % (label, shifts.max() * 1e12), flush=True)
                continue
            passed, failed = weaker_flop(shifts, right, flops)
            print("stage_timing: %s replay passes at %+.1f ps and fails at %+.1f ps, %.1f ps of the stage's own"
                  % (label, passed * 1e12, failed * 1e12, (raws[label] - passed) * 1e12), flush=True)
            found[label] = passed
        if not pending:
            return found
    raise MeasurementError("no replay sweep brackets the failure point of %s" % ", ".join(sorted(pending)))
