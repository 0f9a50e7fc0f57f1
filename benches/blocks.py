"""Block decks of the model"""

import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import sparse
from scipy.sparse import linalg as sparse_linalg

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import duty_trim  # noqa: E402
import lanedecks  # noqa: E402
import zq_calibration  # noqa: E402
from lanedecks import NEIGHBOUR_EDGE, START, STROBE, UI  # noqa: E402
from model import compare, eye, read, view  # noqa: E402
from model.edges import EdgePair, SerialEdges, runs_before, waveform  # noqa: E402
from slicerdecks import SLICER_STEP, TRIM_MAGNITUDES, VREF_CODE, offset_deck, trim_tables, trip_points  # noqa: E402
from zss import measure, ngspice  # noqa: E402
from zss.prbs import prbs7  # noqa: E402
from zss.stimulus import level_line, pwl_bits, pwl_clock, pwl_line  # noqa: E402

WORKERS = 3
GRID = 0.5e-12
MEMORY_EDGE = 20e-12
DELAY_CODES = read.SIMULATED_CODES
DRIFT_CODES = (0, 128, 255)
OTHER_TEMPERATURE = {"ss": {0: 105, 105: 0}, "ff": {0: 105, 105: 0}}

# Strobe periods a code is held, and how far ahead of its window it is applied; the first edge of a
# window leaves the line (660 ps at ss_105c) before the next code arrives
CODE_PERIODS = 4
CODE_ADVANCE = STROBE

# The write edges are fitted to a pattern that holds every change of the fit (each bit position, run
# class and direction) exactly WRITE_COPIES times, 172 bits in all. It leaves more unknowns than bits at
# each instant of the UI, so the responses of one direction are drawn towards their mean with weight
# WRITE_SHRINK, and harder in the UI before their change, which at ss_0c and ss_105c did not settle
# otherwise. Elsewhere runs of bits let each edge settle before the next one starts.
WRITE_COPIES = 2
WRITE_SEED = 0
WRITE_SHRINK = 0.3
WRITE_LEAD_SHRINK = 3.0
DRIVER_SPAN = 3 * UI
FAR_SPAN = 5 * UI
FIT_STEP = 1e-12

# Bit k of the stream is launched by write phase k mod 4, and each change takes the edge pair of its
# position and of the run of equal bits before it (one, two, three, four or more). The run classes are
# needed because at ss_105c the driver's pad crosses up to 5 ps later after a run of four or more
# equal bits than superposed edges predict. Each response may begin a UI before its change, since an
# edge followed at once by another comes out differently from one followed by a run.
POSITIONS = 4
RUN_CLASSES = 4
FIT_LEAD = UI
CROSSTALK_RUN = 5
READ_RUN = 5

# The varactor line stops on a 4 ps maximum step at ff_0c ("timestep too small"), so its decks take 3 ps
LINE_STEP = 3e-12

# Aperture sweep: DQ edges from APERTURE_FIRST after each slicer clock crossing, APERTURE_STEP apart.
# It reaches 30 ps because with every wire load doubled the slicer at ss_0c takes its bit more than
# 22 ps after its clock.
APERTURE_FIRST = -6e-12
APERTURE_STEP = 3e-12
APERTURE_POINTS = 13
REPLAY_EVERY = 10
SWEEP_FIRST = -7e-12
SWEEP_POINTS = 15
SWEEP_CODES = (0, 128, 255)
WARM_PERIODS = 4

TRAIN_SKEW_PS = lanedecks.READ_SKEW_UI * UI * 1e12
TRAIN_SWEEP = 8


class BlocksError(measure.MeasurementError):
    pass


def fixed_load(node):
    """The driver's fixed load on node: 150 fF of pad in parallel with 50 ohm to VDD/2."""
    return "Cfix_{0} {0} 0 150f\nRfix_{0} {0} fix_{0}_mid 50\nVfix_{0} fix_{0}_mid 0 {{vdd/2}}\n".format(node)


# Edge responses

def edge_pair(times, values, changes, start, stop, quiet=False):
    """Mean rising and falling response over the given (instant, rising) changes, as an EdgePair.

    Each response runs from instant + start to instant + stop on a GRID step. A quiet pair (a
    crosstalk path) takes one level for low and high.
    """
    grid = start + GRID * np.arange(int(round((stop - start) / GRID)) + 1)
    rises = [measure.sample(times, values, instant + grid) for instant, rising in changes if rising]
    falls = [measure.sample(times, values, instant + grid) for instant, rising in changes if not rising]
    if not rises or not falls:
        raise BlocksError("an edge pair needs at least one rising and one falling change")
    rise, fall = np.mean(rises, axis=0), np.mean(falls, axis=0)
    if quiet:
        low = high = float(np.mean([rise[0], rise[-1], fall[0], fall[-1]]))
    else:
        low, high = (rise[0] + fall[-1]) / 2, (rise[-1] + fall[0]) / 2
    return EdgePair(GRID, rise, fall, low, high, start=start)


def prbs_pattern(count, seed, lead=8, tail=6):
    """Zeros, count bits of PRBS7 and zeros again, whole nibbles."""
    bits = [0] * lead + [int(bit) for bit in prbs7(count, seed=seed)] + [0] * tail
    return bits + [0] * (-len(bits) % 4)


def change_slots(bits, positions=POSITIONS, runs=RUN_CLASSES):
    """The fit's slot of each change of bits, as (bit index, slot); slot 2*(runs*position + class) is a
    rising change and the next one a falling change, class 0 following a single bit."""
    bits = np.asarray(bits)
    changes = np.nonzero(np.diff(bits))[0] + 1
    classes = np.minimum(runs_before(bits), runs)[changes] - 1
    return changes, 2 * (runs * (changes % positions) + classes) + (bits[changes] == 0)


def covering_pattern(copies=WRITE_COPIES, seed=WRITE_SEED, lead=8, tail=6):
    """Zeros, runs of ones and zeros that hold every slot of the fit exactly copies times, and zeros
    again, whole nibbles.

    Runs of one to four bits are drawn at random among those whose change is still needed; a draw
    that gets stuck starts again.
    """
    generator = np.random.default_rng(seed)
    slots = 2 * POSITIONS * RUN_CLASSES

    def slot(end, run, level):
        return 2 * (RUN_CLASSES * (end % POSITIONS) + min(run, RUN_CLASSES) - 1) + level

    # Start over until every slot is met and the last change falls
    while True:
        needed = np.full(slots, copies)
        needed[slot(lead, RUN_CLASSES, 0)] -= 1
        end, level, runs = lead, 1, []
        while needed.sum() > 0:
            choices = [run for run in range(1, RUN_CLASSES + 1) if needed[slot(end + run, run, level)] > 0]
            if not choices:
                break
            run = int(generator.choice(choices))
            needed[slot(end + run, run, level)] -= 1
            runs.append(run)
            end += run
            level ^= 1
        if needed.sum() == 0 and level == 0:
            break

    bits = [0] * lead
    for index, run in enumerate(runs):
        bits += [1 - index % 2] * run
    bits += [0] * tail
    return bits + [0] * (-len(bits) % 4)


def fitted_edges(times, values, bits, start, ui, span, step=FIT_STEP):
    """The one rising and one falling response that fit a waveform of a bit stream best, as an EdgePair.

    The same fit as fitted_serial with one bit position and one run class.
    """
    return fitted_serial(times, values, bits, start, ui, span, positions=1, runs=1, step=step).pairs[0][0]


def fitted_serial(times, values, bits, start, ui, span, positions=POSITIONS, runs=RUN_CLASSES, lead=0.0,
                  step=FIT_STEP, shrink=0.0, lead_shrink=0.0):
    """The rising and falling responses of each bit position and run class that fit a waveform best.

    The waveform is taken as the double-edge superposition of the bits (bit k begins at start + k*ui,
    bit 0 low and held low before it): each change adds the response of its direction, of its
    position k mod positions and of the run of equal bits before it (1 to runs, the last class
    holding longer runs too), zero until lead before the change and settled span after it. Every
    response settles to one swing. The responses on a grid of step, the low level and the swing are the
    least-squares solution over the whole waveform from the start of bit 0. With shrink, each
    response also pays shrink times its squared distance from the mean of its direction's responses,
    which pins down responses that the bits alone leave loose; lead_shrink replaces shrink before the
    change. Returns SerialEdges.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 8 or not np.all(np.isin(bits, (0, 1))) or bits[0] != 0:
        raise BlocksError("a fit needs eight or more bits of 0 and 1, the first 0")
    if positions < 1 or runs < 1:
        raise BlocksError("a fit needs one or more bit positions and run classes")
    if not (shrink >= 0 and lead_shrink >= 0):
        raise BlocksError("a fit's shrink weights must be 0 or more")
    changes, slots = change_slots(bits, positions, runs)
    for slot in range(2 * positions * runs):
        if not np.any(slots == slot):
            raise BlocksError("the bits hold no %s change at position %d after a run of %d%s" % (
                ("rising", "falling")[slot % 2], slot // (2 * runs), slot // 2 % runs + 1,
                " or more" if slot // 2 % runs == runs - 1 else ""))
    stop = start + bits.size * ui
    grid = np.arange(start, min(stop, np.asarray(times)[-1]), step)
    if grid.size < 2 or grid[-1] < start + (changes[-1] * ui + span):
        raise BlocksError("the waveform ends before the last response settles")
    observed = measure.sample(times, values, grid)

    # Columns: low level, swing, then each slot's response from lead before its change to the last
    # step before span after it; from span on a response holds plus or minus the swing
    points = int(round((span + lead) / step))
    rows = [np.arange(grid.size)]
    columns = [np.zeros(grid.size, dtype=int)]
    weights = [np.ones(grid.size)]
    for change, slot in zip(changes, slots):
        offset = 2 + points * slot
        settled = -1.0 if slot % 2 else 1.0
        tau = np.round((grid - start - change * ui + lead) / step, 6)
        inside = np.nonzero((tau >= 0) & (tau < points))[0]
        whole = np.floor(tau[inside]).astype(int)
        part = tau[inside] - whole
        last = whole == points - 1
        beyond = np.nonzero(tau >= points)[0]
        rows += [inside, inside[~last], inside[last], beyond]
        columns += [offset + whole, offset + whole[~last] + 1, np.ones(np.count_nonzero(last), dtype=int),
                    np.ones(beyond.size, dtype=int)]
        weights += [1.0 - part, part[~last], settled * part[last], np.full(beyond.size, settled)]

    # Shrink rows: each response point less the mean of its direction's, times the root of its weight
    count = grid.size
    if shrink > 0 or lead_shrink > 0:
        members = positions * runs
        index = np.arange(points)
        root = np.sqrt(np.where(index * step < lead, lead_shrink, shrink))
        for direction in range(2):
            first = 2 + points * (direction + 2 * np.arange(members))
            for slot_first in first:
                rows += [count + index] * (members + 1)
                columns += [column + index for column in first] + [slot_first + index]
                weights += [-root / members] * members + [root]
                count += points
        observed = np.concatenate((observed, np.zeros(count - grid.size)))
    design = sparse.csr_matrix((np.concatenate(weights), (np.concatenate(rows), np.concatenate(columns))),
                               shape=(count, 2 + 2 * positions * runs * points))

    # The normal equations are sparse, as each response meets only the changes near its own
    try:
        factor = sparse_linalg.splu((design.T @ design).tocsc(), permc_spec="MMD_AT_PLUS_A")
    except RuntimeError:
        raise BlocksError("the bits do not pin down every response") from None
    solution = factor.solve(design.T @ observed)
    if not np.all(np.isfinite(solution)):
        raise BlocksError("the bits do not pin down every response")
    low, swing = solution[0], solution[1]
    responses = solution[2:].reshape(positions, runs, 2, points)
    pairs = [[EdgePair(step, np.append(low + rise, low + swing), np.append(low + swing + fall, low), low, low + swing,
                       start=-lead) for rise, fall in row] for row in responses]
    return SerialEdges(pairs)


def bit_changes(changes, first, spacing=UI):
    """(instant, rising) of pattern changes whose bit k begins at first + k*spacing."""
    return [(first + index * spacing, rising) for index, rising in changes]


def write_deck(conditions, drive, data, neighbour_a, neighbour_b, name):
    """The DQ serialiser and driver into the interposer line, with bench neighbours and the die's pads."""
    vdd = conditions["vdd"]
    stop = START + (len(data) + 2) * UI
    deck = "* %s\n" % name + ngspice.preamble(conditions) + lanedecks.include_bench() + lanedecks.include_levels()
    deck += lanedecks.supplies(["ser", "drv"])
    deck += lanedecks.write_sources(conditions, data, stop, ammeters=False) + lanedecks.write_statics(drive)
    deck += "xdq d0 d1 d2 d3 ph0 ph90 ph180 ph270 %s oe %s dq_pad vdd_ser vdd_drv 0 zss_wrpath\n" % (
        lanedecks.DUTY_NODES, lanedecks.DRIVER_NODES)
    for index, (node, bits) in enumerate((("na", neighbour_a), ("nb", neighbour_b))):
        points = pwl_bits(bits, UI, lanedecks.neighbour_start(index), 0.0, vdd, NEIGHBOUR_EDGE)
        deck += pwl_line(node, node, points, series=50)
    deck += ("xline dq_pad na nb dq_far na_far nb_far chan_3line\n"
             "xrx_dq dq_far mem_die_rx\nxrx_na na_far mem_die_rx\nxrx_nb nb_far mem_die_rx\n")
    return deck + lanedecks.control(stop, ["v(dq_far)", "v(dq_pad)"], name)


def crosstalk_pattern(run, lead=4):
    """Neighbour bits: a steps up and down, then b does; returns (a bits, b bits, a changes, b changes)."""
    count = lead + 4 * run + 2
    first = np.zeros(count, dtype=int)
    second = np.zeros(count, dtype=int)
    first[lead:lead + run] = 1
    second[lead + 2 * run:lead + 3 * run] = 1
    changes = lambda start: [(start, True), (start + run, False)]
    return first, second, changes(lead), changes(lead + 2 * run)


def read_deck(conditions, drive, dq, neighbour_a, neighbour_b):
    """The die's DQ and neighbours through the line into the controller pad, loaded as on reads."""
    vdd = conditions["vdd"]
    stop = (len(dq) + 2) * UI
    deck = "* read edges\n" + ngspice.preamble(conditions) + lanedecks.include_bench()
    deck += lanedecks.supplies(["drv", "slicer"])
    deck += "".join(lanedecks.held(node, False) for node in ("zero", "cal", "clk", "clkb"))
    deck += lanedecks.held_drive(drive)
    deck += level_line("vref", "vref", "%g" % lanedecks.vref_level(vdd, VREF_CODE))

    # High-Z driver and both slicers, held in precharge, on the DQ pad
    deck += "xdrv zero zero %s dq_pad vdd_drv 0 zss_drv\n" % lanedecks.DRIVER_NODES
    for side, clock in (("rise", "clk"), ("fall", "clkb")):
        deck += ("x{0} dq_pad vref {1} cal zero zero zero zero zero zero zero {0} {0}b vdd_slicer 0 zss_slicer\n"
                 .format(side, clock))
    deck += lanedecks.memory_die(conditions, dq, neighbour_a, neighbour_b, stop)
    return deck + lanedecks.control(stop, ["v(dq_pad)"], "read")


def read_pattern(run, lead=8):
    """DQ steps up and down, then neighbour a, then b; returns the three bit lists and their changes."""
    count = lead + 6 * run + 2
    patterns = [np.zeros(count, dtype=int) for _ in range(3)]
    changes = []
    for index, bits in enumerate(patterns):
        first = lead + 2 * index * run
        bits[first:first + run] = 1
        changes.append([(first, True), (first + run, False)])
    return patterns, changes


# Strobe timing

def flop_code(prefix, codes, window, first, vdd):
    """Code lines stepped once a window from flop outputs, code k applied from first + k*window."""
    text = ""
    for bit in range(8):
        # The flop output inverts, so its input carries the complement
        stream = [1 - ((code >> bit) & 1) for code in codes]
        node = "%s%d" % (prefix, bit)
        text += pwl_line("h" + node, node + "_in", pwl_bits(stream, window, first, 0.0, vdd, 10e-12))
        text += "Xh%s %s_in %s vdd 0 flop_output\n" % (node, node, node)
    return text


def strobe_deck(conditions, codes=DELAY_CODES, temperature=None):
    """RDQS from the die through its lines, the receiver with the byte's line inputs, and one loaded
    delay line stepped through codes."""
    vdd, vmem = conditions["vdd"], conditions["vmem"]
    window = CODE_PERIODS * STROBE
    stop = START + window * len(codes)
    name = "strobe" if temperature is None else "strobe_%gc" % temperature
    deck = "* strobe timing\n" + ngspice.preamble(conditions)
    if temperature is not None:
        deck += ".temp %g\n" % temperature
    deck += lanedecks.include_bench() + lanedecks.supplies(["dqsrx", "load", "dly", "slicer", "div"])
    deck += lanedecks.held("din", False) + flop_code("c", codes, window, START - CODE_ADVANCE, vdd)
    deck += strobe_path(conditions, "din") + rdqs_lines(vmem, stop)
    vectors = ["v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(clk)", "v(clkb)"]
    return deck + lanedecks.control(stop, vectors, name, LINE_STEP), name


def strobe_path(conditions, din):
    """The strobe receiver with the byte's other line inputs, one delay line on codes c0 to c7, its two
    slicers on din and the divider, with their static controls."""
    text = "".join(lanedecks.held(node, level) for node, level in
                   (("lclk", False), ("cal", False), ("en", True), ("zero", False)))
    text += level_line("vref", "vref", "%g" % lanedecks.vref_level(conditions["vdd"], VREF_CODE)) + lanedecks.reset_release(conditions)
    text += "xdqsrx rdqs_t_pad rdqs_c_pad lclk cal en strobe strobeb vdd_dqsrx 0 zss_dqsrx\n"
    for index in range(lanedecks.LOAD_STAGES):
        text += "xload%d strobe load%d vdd_load 0 dly_input\n" % (index, index)
    text += ("xdly strobe c0 c1 c2 c3 c4 c5 c6 c7 clk clkb vdd_dly 0 zss_dly\n"
             "xrise {0} vref clk cal zero zero zero zero zero zero zero rise riseb vdd_slicer 0 zss_slicer\n"
             "xfall {0} vref clkb cal zero zero zero zero zero zero zero fall fallb vdd_slicer 0 zss_slicer\n"
             "xdiv clk clkb rstb div divb master masterb rclk vdd_div 0 zss_div2\n").format(din)
    return text


def rdqs_lines(vmem, stop):
    """RDQS from the die, rising at START + k*STROBE, through its two lines."""
    clock = pwl_clock(STROBE, START, stop, 0.0, vmem, MEMORY_EDGE)
    text = pwl_line("rt", "rdqs_t_data", clock) + pwl_line("rc", "rdqs_c_data", [(t, vmem - v) for t, v in clock])
    return text + ("xmrt rdqs_t_data rdqs_t_far mem_die_drv\nxmrc rdqs_c_data rdqs_c_far mem_die_drv\n"
                   "xrdqs_t rdqs_t_pad rdqs_t_far chan_1line\nxrdqs_c rdqs_c_pad rdqs_c_far chan_1line\n")


def parked(crossings):
    """Crossings from half a strobe period before the die's first edge on.

    A deck that starts from zero (uic) crosses on its way to the parked levels, and one such
    crossing more on the pad than on a clock would pair every later edge with the wrong one.
    """
    crossings = np.asarray(crossings, dtype=float)
    return crossings[crossings > START - STROBE / 2]


def strobe_timing(table, vdd, window_starts):
    """Delays from the RDQS pad crossings to the slicer clocks, and from the die to the pad.

    Returns (rise, fall, pad): rise runs from each window's first rising pad crossing to the rising
    clk crossing of the same count (slicer R), fall from the first falling pad crossing to the rising
    clkb crossing (slicer F), and pad is the mean delay from the die's strobe edges to the pad crossings.
    """
    times = table["time"]
    pad = table["v(rdqs_t_pad)"] - table["v(rdqs_c_pad)"]
    rises = parked(measure.crossings(times, pad, 0.0, +1))
    falls = parked(measure.crossings(times, pad, 0.0, -1))
    clock = parked(measure.crossings(times, table["v(clk)"], vdd / 2, +1))
    inverse = parked(measure.crossings(times, table["v(clkb)"], vdd / 2, +1))
    rise = measure.paired_delays(rises, clock, window_starts)
    fall = measure.paired_delays(falls, inverse, window_starts)

    # The die's edges are centred on START + k*UI
    crossings = np.sort(np.concatenate((rises, falls)))
    launches = START + np.round((crossings - START) / UI) * UI
    flight = crossings - launches
    if crossings.size < 4 or np.ptp(flight) > UI / 4:
        raise BlocksError("RDQS pad crossings do not follow the die's edges")
    return rise, fall, float(np.mean(flight))


def clock_edges(table, vdd, rises, window_start):
    """One period of clk and clkb around the clk crossing paired with a window's first pad edge.

    Returns (times from a quarter period before that crossing, where clk is low, to three quarters
    after it, clk, clkb, delay from the clk crossing to the next rising clkb crossing).
    """
    times = table["time"]
    clock = parked(measure.crossings(times, table["v(clk)"], vdd / 2, +1))
    edge = int(np.searchsorted(parked(rises), window_start))
    if edge >= clock.size:
        raise BlocksError("no clk edge for the pad edge after %.4g s" % window_start)
    crossing = clock[edge]
    inverse = measure.crossings(times, table["v(clkb)"], vdd / 2, +1)
    inverse = inverse[inverse > crossing]
    if inverse.size == 0:
        raise BlocksError("clkb never rises after clk")
    grid = -STROBE / 4 + GRID * np.arange(int(round(STROBE / GRID)))
    return (grid, measure.sample(times, table["v(clk)"], crossing + grid),
            measure.sample(times, table["v(clkb)"], crossing + grid), float(inverse[0] - crossing))


# Sampling instant

def aperture_deck(conditions, clocks, edge_2080, lags, temperature=None):
    """Both slicers on a DQ input whose edges step across the sampling instants of replayed clocks.

    The clock pins take one period of clk and clkb as simulated on the strobe path, repeated, so each
    decision instant is known before the run; the sweep on the whole strobe path costs about twice
    as much and is left to the lane's strobe sweep. DQ rises lags[k] after the k-th rising clk
    crossing and falls lags[k] after the k-th rising clkb crossing, through a pad's impedance.
    """
    grid, clk, clkb, half = clocks
    vdd = conditions["vdd"]
    first = 2 * STROBE
    stop = first + (len(lags) + 1) * STROBE
    deck = "* slicer sampling instant\n" + ngspice.preamble(conditions)
    if temperature is not None:
        deck += ".temp %g\n" % temperature
    deck += lanedecks.include_bench() + lanedecks.supplies(["slicer"])
    deck += lanedecks.held("zero", False) + lanedecks.held("cal", False)
    deck += level_line("vref", "vref", "%g" % lanedecks.vref_level(vdd, VREF_CODE))

    # Replayed clocks, rising through vdd/2 at first + k*STROBE
    for node, values in (("clk", clk), ("clkb", clkb)):
        keep = sparse_points(values, 1e-3 * vdd, REPLAY_EVERY)
        points = " ".join("%.4fp %.5g" % ((first + t) * 1e12, v) for t, v in zip(grid[keep], values[keep]))
        deck += "V%s %s 0 PWL(0 %.5g %s %.4fp %.5g) r=%.4fp\n" % (
            node, node, values[0], points, (first + grid[0] + STROBE) * 1e12, values[0], (first + grid[0]) * 1e12)

    # DQ edges, rising for slicer R and falling for slicer F
    # DQ starts just above vref and falls before the sweep: with slicer F evaluating at the operating
    # point and its input near 0 V, the operating point fails at ss_0c.
    points = [(0.0, lanedecks.vref_level(vdd, VREF_CODE) + 0.01), (STROBE / 2, lanedecks.vref_level(vdd, VREF_CODE) + 0.01), (STROBE / 2 + 30e-12, 0.0)]
    full = edge_2080 / 0.6
    for k, lag in enumerate(lags):
        for instant, level in ((first + k * STROBE + lag, vdd), (first + k * STROBE + half + lag, 0.0)):
            points += [(instant - full / 2, vdd - level), (instant + full / 2, level)]
    deck += pwl_line("dq", "dq_src", points) + "Rdq dq_src din 25\nCdq din 0 150f\n"
    deck += ("xrise din vref clk cal zero zero zero zero zero zero zero rise riseb vdd_slicer 0 zss_slicer\n"
             "xfall din vref clkb cal zero zero zero zero zero zero zero fall fallb vdd_slicer 0 zss_slicer\n")
    name = "aperture" if temperature is None else "aperture_%gc" % temperature
    deck += lanedecks.control(stop, ["v(din)", "v(clk)", "v(clkb)", "v(rise)", "v(fall)"], name, SLICER_STEP)
    return deck, first, name


def sparse_points(values, tolerance, every=4):
    """Indices of a sampled waveform to replay it: every few samples while it moves faster than
    tolerance a sample, and the ends of each flat stretch."""
    values = np.asarray(values, dtype=float)
    moving = np.abs(np.gradient(values)) > tolerance
    keep = np.zeros(values.size, dtype=bool)
    keep[[0, -1]] = True
    keep[np.nonzero(moving)[0][::every]] = True
    edges = np.nonzero(np.diff(moving.astype(int)))[0]
    keep[edges] = keep[np.minimum(edges + 1, values.size - 1)] = True
    return np.nonzero(keep)[0]


def flip_lag(lags, decisions, later):
    """The lag of the DQ edge at which a slicer stops seeing the new bit.

    lags are the DQ edges' delays after the sampling clock, decisions the bits taken, later the
    bit before each edge (the value a sample sees when the edge comes after it). Lags with the new
    bit must all lie below those with the old one; the flip is the middle of the gap.
    """
    lags = np.asarray(lags, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    later = np.asarray(later, dtype=int)
    if lags.ndim != 1 or lags.size < 2 or decisions.shape != lags.shape or later.shape != lags.shape:
        raise BlocksError("a sweep needs two or more lags, one decision and one old bit each")
    if not np.all(np.isin(decisions, (0, 1))) or not np.all(np.isin(later, (0, 1))):
        raise BlocksError("decisions and bits must be 0 or 1")
    new = decisions != later
    if new.all() or not new.any():
        raise BlocksError("the sweep from %.1f to %.1f ps never crosses the sampling instant"
                          % (lags.min() * 1e12, lags.max() * 1e12))
    seen, missed = lags[new].max(), lags[~new].min()
    if seen > missed:
        raise BlocksError("decisions are not ordered by lag: new bit at %.1f ps, old bit at %.1f ps"
                          % (seen * 1e12, missed * 1e12))
    return float((seen + missed) / 2)


def sweep_decisions(table, vdd, vref, dq, clock, output, rising, first, count):
    """Lags of DQ's vref crossings after each rising crossing of clock, and the slicer's bit after it.

    Only the count crossings from first on are used; each DQ crossing is the nearest one of the
    given direction, and the bit is read just before the clock falls, while the slicer holds it.
    """
    times = table["time"]
    instants = measure.crossings(times, table[clock], vdd / 2, +1)
    instants = instants[instants > first][:count]
    if instants.size < count:
        raise BlocksError("%s has %d rising crossings after %.4g s, not %d" % (clock, instants.size, first, count))
    edges = measure.crossings(times, table[dq], vref, +1 if rising else -1)
    nearest = edges[np.argmin(np.abs(edges[None, :] - instants[:, None]), axis=1)]
    decisions = (measure.sample(times, table[output], instants + 0.45 * STROBE) > vdd / 2).astype(int)
    return nearest - instants, decisions


# Model phase

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(conditions, folder, drive, drift=True, driver=True):
    """Every block deck of the model at the corner with the write side's codes; returns the measured
    responses and timings.

    With drift, the strobe timing is also simulated at the other end of the temperature range. With
    driver, the driver alone into its fixed load is simulated too, which only the lane's overlay needs.
    """
    vdd, vmem = conditions["vdd"], conditions["vmem"]
    folder = Path(folder)

    # Patterns
    write_bits = covering_pattern()
    quiet = np.zeros(len(write_bits) + 4, dtype=int)
    neighbour_a, neighbour_b, _, _ = crosstalk_pattern(CROSSTALK_RUN)
    (read_dq, read_a, read_b), read_changes = read_pattern(READ_RUN)
    signed = list(TRIM_MAGNITUDES) + [-magnitude for magnitude in TRIM_MAGNITUDES[1:]]
    other = OTHER_TEMPERATURE.get(conditions["process"], {}).get(int(round(conditions["temp"]))) if drift else None

    # Longest decks first
    strobe, strobe_name = strobe_deck(conditions)
    offset, offset_first = offset_deck(conditions, signed)
    jobs = [(write_deck(conditions, drive, write_bits, quiet, quiet, "far"), "far", folder / "far")]
    if driver:
        jobs.append((lanedecks.driver_deck(conditions, drive, write_bits, fixed_load)[0], "driver", folder / "driver"))
    jobs.append((strobe, strobe_name, folder / "strobe"))
    if other is not None:
        other_deck, other_name = strobe_deck(conditions, DRIFT_CODES, other)
        jobs.append((other_deck, other_name, folder / "strobe"))
    jobs += [(offset, "offset", folder / "offset"),
             (write_deck(conditions, drive, np.zeros(len(neighbour_a), dtype=int), neighbour_a, neighbour_b,
                         "crosstalk"), "crosstalk", folder / "crosstalk"),
             (read_deck(conditions, drive, read_dq, read_a, read_b), "read", folder / "read")]
    lanedecks.run_decks(jobs, "blocks", WORKERS)

    alone, far, crosstalk = write_edges(folder, driver=driver)

    # Read edges from the die's launch
    skew = lanedecks.READ_SKEW_UI * UI
    table = ngspice.read_table(folder / "read" / "read.dat")
    read_edges = [edge_pair(table["time"], table["v(dq_pad)"], bit_changes(changes, skew + shift), 0.0,
                            READ_RUN * UI, quiet=index > 0)
                  for index, (changes, shift) in enumerate(zip(read_changes, (0.0, 0.0, UI / 2)))]

    # Strobe timing at this temperature and the other one
    window = CODE_PERIODS * STROBE
    starts = [START + index * window for index in range(len(DELAY_CODES))]
    table = ngspice.read_table(folder / "strobe" / ("%s.dat" % strobe_name))
    rise, fall, flight = strobe_timing(table, vdd, starts)
    pad_rises = measure.crossings(table["time"], table["v(rdqs_t_pad)"] - table["v(rdqs_c_pad)"], 0.0, +1)
    clocks = {None: clock_edges(table, vdd, pad_rises, starts[DELAY_CODES.index(128)])}
    if other is not None:
        table = ngspice.read_table(folder / "strobe" / ("%s.dat" % other_name))
        rise_other, fall_other, _ = strobe_timing(table, vdd, starts[:len(DRIFT_CODES)])
        pad_rises = measure.crossings(table["time"], table["v(rdqs_t_pad)"] - table["v(rdqs_c_pad)"], 0.0, +1)
        clocks[other] = clock_edges(table, vdd, pad_rises, starts[DRIFT_CODES.index(128)])

    # Slicer offsets
    trips = trip_points(ngspice.read_table(folder / "offset" / "offset.dat"), len(signed), offset_first)
    count = len(TRIM_MAGNITUDES)
    trims = trim_tables(TRIM_MAGNITUDES, trips[:count], np.concatenate(([trips[0]], trips[count:])))

    # Sampling instant against the replayed clocks, at each temperature
    threshold = lanedecks.vref_level(vdd, VREF_CODE)
    edge_2080 = edge_time(read_edges[0], 0.2 * vmem, 0.8 * vmem)
    lags = APERTURE_FIRST + APERTURE_STEP * np.arange(APERTURE_POINTS)
    decks = {temperature: aperture_deck(conditions, edges, edge_2080, lags, temperature)
             for temperature, edges in clocks.items()}
    lanedecks.run_decks([(deck, name, folder / "aperture") for deck, _, name in decks.values()], "blocks", WORKERS)
    apertures = {}
    for temperature, (_, first, name) in decks.items():
        table = ngspice.read_table(folder / "aperture" / ("%s.dat" % name))
        apertures[temperature] = []
        for clock, output, rising in (("v(clk)", "v(rise)", True), ("v(clkb)", "v(fall)", False)):
            found, decisions = sweep_decisions(table, vdd, threshold, "v(din)", clock, output, rising,
                                               first - STROBE / 4, len(lags))
            apertures[temperature].append(flip_lag(found, decisions, np.full(len(lags), 0 if rising else 1)))
    drift = None if other is None else (other, rise_other, fall_other, apertures[other])

    return {"drive": drive, "driver": alone, "far": far, "crosstalk": crosstalk,
            "read": read_edges, "rise": rise, "fall": fall, "flight": flight, "drift": drift,
            "trims": trims, "trips": dict(zip(signed, trips)), "apertures": apertures[None], "edge_2080": edge_2080}


def write_edges(folder, driver=True, bits=None, shrink=WRITE_SHRINK, lead_shrink=WRITE_LEAD_SHRINK):
    """The driver's (None without driver), the far end's and each neighbour's edges from the write decks
    in folder, each from the start of its bit; bits are the write decks' pattern."""
    bits = covering_pattern() if bits is None else bits
    fitted = None
    if driver:
        table = ngspice.read_table(Path(folder) / "driver" / "driver.dat")
        fitted = fitted_serial(table["time"], table["v(pad)"], bits, START, UI, DRIVER_SPAN, lead=FIT_LEAD, shrink=shrink,
                               lead_shrink=lead_shrink)
    table = ngspice.read_table(Path(folder) / "far" / "far.dat")
    far = fitted_serial(table["time"], table["v(dq_far)"], bits, START, UI, FAR_SPAN, lead=FIT_LEAD, shrink=shrink,
                               lead_shrink=lead_shrink)
    table = ngspice.read_table(Path(folder) / "crosstalk" / "crosstalk.dat")
    crosstalk = [edge_pair(table["time"], table["v(dq_far)"], bit_changes(changes, lanedecks.neighbour_start(index)),
                           0.0, CROSSTALK_RUN * UI, quiet=True)
                 for index, changes in enumerate(crosstalk_pattern(CROSSTALK_RUN)[2:])]
    return fitted, far, crosstalk


def edge_time(edges, low, high):
    """Mean 20 to 80 % time of an EdgePair's rising and falling responses between low and high."""
    times = edges.times
    spans = []
    for values, sign in ((edges.rise, +1), (edges.fall, -1)):
        first = measure.crossings(times, values, low if sign > 0 else high, sign)
        last = measure.crossings(times, values, high if sign > 0 else low, sign)
        if first.size == 0 or last.size == 0:
            raise BlocksError("an edge does not pass both %.3g and %.3g V" % (low, high))
        spans.append(last[0] - first[0])
    return float(np.mean(spans))


def build_view(conditions, blocks):
    """The view of this corner from the block responses."""
    vdd = conditions["vdd"]
    threshold = lanedecks.vref_level(vdd, VREF_CODE)
    victim, neighbour_a, neighbour_b = blocks["read"]
    aggressors = [(neighbour_a, 0.0), (neighbour_b, UI / 2)]
    # Take the slicer's setup and hold out of the eye, the same 15 ps that the write margin allows the die
    window, window_1e15 = read.read_window(victim, UI, threshold, aggressors)
    window, window_1e15 = [(left + eye.SETUP_HOLD / 2, right - eye.SETUP_HOLD / 2) for left, right in (window, window_1e15)]
    pad = victim.crossing(threshold)
    rise = read.strobe_table(DELAY_CODES, blocks["rise"]) + blocks["apertures"][0]
    fall = read.strobe_table(DELAY_CODES, blocks["fall"]) + blocks["apertures"][1]
    positive, negative, offset = blocks["trims"]
    fields = {
        "generator": "benches/blocks.py model_phase at %s" % conditions["name"],
        "corner": conditions["name"],
        "ui_ps": UI * 1e12,
        "strobe_rise_ps": list(rise * 1e12),
        "strobe_fall_ps": list(fall * 1e12),
        "dq_ps": (pad - blocks["flight"]) * 1e12,
        "read_eye_ps": [value * 1e12 for value in window],
        "read_eye_1e15_ps": [value * 1e12 for value in window_1e15],
        "trim_mv": list(positive * 1e3),
        "trim_neg_mv": list(negative * 1e3),
        "offset_mv": {"rise": offset * 1e3, "fall": offset * 1e3},
        "noise_mv": eye.NOISE_RMS * 1e3,
    }
    return fields


def write_eyes(conditions, blocks):
    """Noise-free and 1e-15 write eyes at the far-end pad with both neighbours switching."""
    threshold = conditions["vmem"] / 2
    aggressors = [(edges, lanedecks.neighbour_start(index) - START)
                  for index, edges in enumerate(blocks["crosstalk"])]
    worst = eye.worst_eye(blocks["far"], UI, threshold, aggressors)
    extrapolated = eye.statistical_eye(blocks["far"], UI, threshold, aggressors).at(eye.TARGET_BER)
    return worst, extrapolated


def train(view_path, folder, extra):
    """Run the training runner against a view and return its result."""
    out = Path(folder) / ("train_%s.json" % "_".join(extra).replace("-", ""))
    command = [sys.executable, str(ROOT / "tb" / "train_on_model.py"), "--view", str(view_path),
               "--out", str(out), "--seed", "1"] + list(extra)
    print("blocks: %s" % " ".join(command), flush=True)

    # Relay the runner's lines as progress, so that its own figures are not read as this bench's
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print("train| %s" % line.rstrip().replace(" = ", ": "), flush=True)
    result = process.wait()
    if result != 0:
        raise BlocksError("training runner failed (exit %d): %s" % (result, " ".join(command)))
    try:
        trained = json.loads(out.read_text())
        runs = trained["runs"]
        worst = int(trained["worst_training_clocks"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BlocksError("training result %s unreadable: %s" % (out, error)) from None
    if not runs:
        raise BlocksError("training result %s holds no run" % out)
    return runs, worst


def matched_figures(view, runs):
    """Failed runs, worst word clocks, trained point and read margin over the runs of a matched byte.

    A run's figures take every lane at the code that training left and the lane's own skew.
    """
    if not runs:
        raise BlocksError("no matched training run")
    errors, margins = [], []
    try:
        failed = sum(1 for run in runs if not run["flags"]["train_done"])
        clocks = max(int(run["training_clocks"]) for run in runs)
        for run in runs:
            if len(run["delay_codes"]) != len(run["skews_ps"]) or not run["delay_codes"]:
                raise BlocksError("a matched run holds %d codes for %d skews" % (
                    len(run["delay_codes"]), len(run["skews_ps"])))
            errors.extend(abs(float(error)) for error in run["centre_error_ui"])
            margins.extend(read.read_margin_ui(view, int(code), float(skew))
                           for code, skew in zip(run["delay_codes"], run["skews_ps"]))
    except (KeyError, TypeError, ValueError) as error:
        raise BlocksError("matched training result unreadable: %s" % error) from None
    return {"matched_failed_runs": failed, "matched_training_clocks": clocks,
            "matched_centre_error_ui": max(errors), "matched_read_margin_ui": min(margins)}


def lane_codes(state):
    """Lane 0's codes of the training run at the lane's own skew."""
    run = state["training"]
    return {"delay_code": int(run["delay_codes"][0]), "trim_rise": int(run["trim_rise"][0]),
            "trim_fall": int(run["trim_fall"][0]), "vref_code": int(run["vref_code"][0])}


def write_codes(conditions, folder):
    """Driver and duty codes that the logic's ZQ calibration and duty trim find on this corner's own
    block runs."""
    folder = Path(folder)
    drive = zq_calibration.zq_codes(conditions, folder / "zq")

    # A duty trim that fails leaves the reset code, as the logic does, and the write eye shows the rest
    try:
        drive["duty"] = duty_trim.duty_code(conditions, folder / "duty", drive)
    except duty_trim.DutyError as error:
        print("blocks: the duty trim failed (%s), so the write side keeps duty code %d" % (
            error, lanedecks.RESET_DRIVE["duty"]), flush=True)
        drive["duty"] = lanedecks.RESET_DRIVE["duty"]
    print("blocks: the logic's driver codes, %(up)d and %(down)d eighths of a leg, and duty code %(duty)d"
          % drive, flush=True)
    return lanedecks.check_drive(drive)


def model_phase(conditions, folder, sweep=True, driver=False):
    """Simulate the blocks at the corner, build the model and its view, and train on it.

    With sweep, training also runs over a skew sweep for the worst training clocks, and the strobe
    is also timed at the other end of the temperature range for the margin after a drift; the lane
    needs neither. With driver, the driver alone is simulated and fitted for the lane's overlay.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = children_cpu()
    print("blocks: model phase at %s" % conditions["name"], flush=True)
    drive = write_codes(conditions, folder)
    blocks = simulate(conditions, folder, drive, drift=sweep, driver=driver)
    blocks_cpu = children_cpu() - cpu
    print("blocks: decks took %.0f CPU-s" % blocks_cpu, flush=True)

    # Write eye
    worst, extrapolated = write_eyes(conditions, blocks)
    margin = eye.write_margin_ui(extrapolated.width_ui, UI)
    print("blocks: write eye %.0f mV %.3f UI noise-free, %.0f mV %.3f UI at 1e-15" % (
        worst.height * 1e3, worst.width_ui, extrapolated.height * 1e3, extrapolated.width_ui), flush=True)

    # View of the read side
    fields = build_view(conditions, blocks)
    view_path = folder / ("view_%s.json" % conditions["name"])
    written = view.write_view(view_path, **fields)
    print("blocks: view %s, strobe %.1f to %.1f ps, DQ %.1f ps, read eye %.1f to %.1f ps" % (
        view_path, written["strobe_rise_ps"][0], written["strobe_rise_ps"][-1], written["dq_ps"],
        *written["read_eye_ps"]), flush=True)

    # Training on the model
    sweep_runs = None
    if sweep:
        sweep_runs, clocks = train(view_path, folder, ["--sweep", str(TRAIN_SWEEP)])
        matched, _ = train(view_path, folder, ["--sweep", str(TRAIN_SWEEP), "--matched"])
    own, own_clocks = train(view_path, folder, ["--skew-ps", "%g" % TRAIN_SKEW_PS])
    trained = own[0]
    code = int(trained["delay_codes"][0])
    read_margin = read.read_margin_ui(written, code, TRAIN_SKEW_PS)

    figures = {
        "driver_up_code": blocks["drive"]["up"],
        "driver_down_code": blocks["drive"]["down"],
        "duty_code": blocks["drive"]["duty"],
        "model_eye_height_mv": worst.height * 1e3,
        "model_eye_width_ui": worst.width_ui,
        "model_eye_1e15_height_mv": extrapolated.height * 1e3,
        "model_eye_1e15_width_ui": extrapolated.width_ui,
        "write_margin_ui": margin,
        "model_read_eye_ui": (written["read_eye_ps"][1] - written["read_eye_ps"][0]) / written["ui_ps"],
        "model_read_eye_1e15_ui": (written["read_eye_1e15_ps"][1] - written["read_eye_1e15_ps"][0])
        / written["ui_ps"],
        "read_margin_ui": read_margin,
        "lane_training_clocks": own_clocks,
        "trained_cal_fails": sum(bool(flag) for flag in trained["cal_fail"]),
        "trained_delay_code": code,
        "strobe_code0_ps": written["strobe_rise_ps"][0],
        "dq_ps": written["dq_ps"],
        "aperture_rise_ps": blocks["apertures"][0] * 1e12,
        "aperture_fall_ps": blocks["apertures"][1] * 1e12,
        "offset_untrimmed_mv": written["offset_mv"]["rise"],
        "trim_offset_max_mv": written["trim_mv"][-1],
        "trim_offset_min_mv": written["trim_neg_mv"][-1],
        "blocks_cpu_s": blocks_cpu,
    }
    if blocks["drift"] is not None:
        other, rise, fall, apertures = blocks["drift"]
        rise = (read.strobe_table(DRIFT_CODES, rise) + apertures[0]) * 1e12
        fall = (read.strobe_table(DRIFT_CODES, fall) + apertures[1]) * 1e12
        figures["read_drift_margin_ui"] = read.read_margin_ui(written, code, TRAIN_SKEW_PS, rise, fall)
        figures["strobe_drift_ps"] = rise[code] - written["strobe_rise_ps"][code]
        print("blocks: trained at %g C and read at %g C, margin %.3f UI" % (
            conditions["temp"], other, figures["read_drift_margin_ui"]), flush=True)
    if sweep:
        figures["training_clocks"] = clocks
        figures.update(matched_figures(written, matched))
    figures["model_phase_cpu_s"] = children_cpu() - cpu

    state = {"conditions": conditions, "folder": folder, "drive": blocks["drive"], "blocks": blocks,
             "view": written, "view_path": view_path, "training": trained, "sweep": sweep_runs,
             "write_eye": (worst, extrapolated)}
    return figures, state


# Model against the transistor lane

def driver_overlay(edges, run):
    """RMS of model less transistor pad voltage into the fixed load, bits 8 to last but one, % of swing."""
    times, bits, start, ui = run["times"], np.asarray(run["bits"]), run["start"], run["ui"]
    model = waveform(edges, bits, ui, start, times, before=int(bits[0]))
    return compare.overlay_pct(times, model, run["pad"], edges.swing, start + 8 * ui, start + (len(bits) - 1) * ui)


def far_end_model(victim, crosstalk, write):
    """The far-end pad voltage that the model builds from the victim's edges and each neighbour's crosstalk."""
    times, ui = write["times"], write["ui"]
    bits = np.asarray(write["victim"]["bits"])
    model = waveform(victim, bits, ui, write["victim"]["start"], times, before=int(bits[0]))
    if len(crosstalk) != len(write["neighbours"]):
        raise BlocksError("%d crosstalk paths for %d neighbours" % (len(crosstalk), len(write["neighbours"])))
    for edges, neighbour in zip(crosstalk, write["neighbours"]):
        aggressor = np.asarray(neighbour["bits"])
        model = model + waveform(edges, aggressor, ui, neighbour["start"], times, before=int(aggressor[0])) - edges.low
    return model


def channel_overlay(victim, crosstalk, write):
    """RMS of model less transistor far-end voltage of the write lane, bits 8 to last but two, % of swing."""
    start, ui, count = write["victim"]["start"], write["ui"], len(write["victim"]["bits"])
    model = far_end_model(victim, crosstalk, write)
    return compare.overlay_pct(write["times"], model, write["far_end"], victim.swing, start + 8 * ui,
                               start + (count - 2) * ui)


def eye_labels(instants, bits, start, ui, delay):
    """The bit sent at each sampling instant, bit k reaching the far end from start + k*ui + delay."""
    index = np.floor((np.asarray(instants, dtype=float) - start - delay) / ui).astype(int)
    if index.size == 0 or index.min() < 0 or index.max() >= len(bits):
        raise BlocksError("sampling instants lie outside the bits sent")
    return np.asarray(bits)[index]


def eye_errors(victim, crosstalk, write):
    """Noise-free eyes of model and transistors on the same bits and instants, as (model, transistor) pairs
    of (height, width)."""
    labels = eye_labels(write["instants"], write["victim"]["bits"], write["victim"]["start"], write["ui"],
                        victim.crossing(write["threshold"]))
    inner = slice(2, len(labels) - 2)
    instants, labels = write["instants"][inner], labels[inner]
    model = far_end_model(victim, crosstalk, write)
    found = [measure.eye(write["times"], values, instants, labels, write["threshold"], write["ui"])[:2]
             for values in (model, write["far_end"])]
    return found[0], found[1]


def correlate(state, lane_result):
    """The model's driver, channel and eye against the transistor lane at the same corner."""
    blocks = state["blocks"]
    write = lane_result["write"]
    if blocks["driver"] is None:
        raise BlocksError("the model phase ran without the driver alone, which the overlay needs")
    driver = driver_overlay(blocks["driver"], lane_result["driver"])
    channel = channel_overlay(blocks["far"], blocks["crosstalk"], write)
    (model_height, model_width), (height, width) = eye_errors(blocks["far"], blocks["crosstalk"], write)

    # The lane labels its eye by the bits it received, so both eyes must agree
    figures = lane_result.get("figures", {})
    if "write_eye_height_mv" in figures and abs(height * 1e3 - figures["write_eye_height_mv"]) > 1.0:
        raise BlocksError("the eye on the model's labels is %.1f mV, the lane's %.1f mV"
                          % (height * 1e3, figures["write_eye_height_mv"]))
    print("blocks: eye on the lane's bits, model %.0f mV %.3f UI, transistors %.0f mV %.3f UI" % (
        model_height * 1e3, model_width, height * 1e3, width), flush=True)
    return {
        "driver_overlay_pct": driver,
        "channel_overlay_pct": channel,
        "height_error_pct": abs(compare.error_pct(model_height, height)),
        "width_error_pct": abs(compare.error_pct(model_width, width)),
        "model_lane_eye_height_mv": model_height * 1e3,
        "model_lane_eye_width_ui": model_width,
    }


# Strobe sweep on the whole read path

def sweep_deck(conditions, drive, code, rise_lags, fall_lags):
    """The read path at one code with DQ from the die stepping across both slicers' sampling instants.

    DQ rises rise_lags[k] after the die's k-th rising RDQS edge and falls fall_lags[k] after the
    falling edge that follows it, through the interposer line into the loaded pad.
    """
    vmem = conditions["vmem"]
    stop = START + (len(rise_lags) + 1) * STROBE + max(max(rise_lags), max(fall_lags)) + UI
    deck = "* strobe sweep at code %d\n" % code + ngspice.preamble(conditions) + lanedecks.include_bench()
    deck += lanedecks.supplies(["drv", "dqsrx", "load", "dly", "slicer", "div"])
    deck += lanedecks.held_drive(drive)
    deck += lanedecks.held_code("c", code, 8) + strobe_path(conditions, "dq_pad")
    deck += "xdrv zero zero %s dq_pad vdd_drv 0 zss_drv\n" % lanedecks.DRIVER_NODES

    # DQ from the die, neighbours quiet
    full = MEMORY_EDGE / 0.6
    points = [(0.0, 0.0)]
    for k, (rise, fall) in enumerate(zip(rise_lags, fall_lags)):
        for instant, level in ((START + k * STROBE + rise, vmem), (START + k * STROBE + UI + fall, 0.0)):
            points += [(instant - full / 2, vmem - level), (instant + full / 2, level)]
    deck += pwl_line("dq", "dq_data", points) + "Vna na_data 0 0\nVnb nb_data 0 0\n"
    deck += ("xmdq dq_data dq_far mem_die_drv\nxmna na_data na_far mem_die_drv\nxmnb nb_data nb_far mem_die_drv\n"
             "xline dq_pad na_pad nb_pad dq_far na_far nb_far chan_3line\n")
    deck += rdqs_lines(vmem, stop)
    vectors = ["v(dq_pad)", "v(clk)", "v(clkb)", "v(rise)", "v(fall)"]
    return deck + lanedecks.control(stop, vectors, "sweep_%d" % code, LINE_STEP)


def period_decisions(table, vdd, clock, output, indices):
    """The slicer's bit after the given rising crossings of its clock, counted from the parked start."""
    times = table["time"]
    crossings = measure.crossings(times, table[clock], vdd / 2, +1)
    indices = np.asarray(indices, dtype=int)
    if indices.size == 0 or indices.max() >= crossings.size:
        raise BlocksError("%s rose %d times, short of crossing %d" % (clock, crossings.size, indices.max()))
    instants = crossings[indices] + 0.45 * STROBE
    return (measure.sample(times, table[output], instants) > vdd / 2).astype(int)


def strobe_sweep(conditions, folder, state):
    """Sampling instants of the transistor read path at a few codes against the model's."""
    folder = Path(folder)
    written = state["view"]
    offsets = SWEEP_FIRST + 1e-12 * np.arange(SWEEP_POINTS)
    steps = np.concatenate((np.full(WARM_PERIODS, offsets[0]), offsets))
    indices = WARM_PERIODS + np.arange(SWEEP_POINTS)

    # DQ launch after the RDQS launch at which the model puts each slicer's sampling instant
    expected = {}
    jobs = []
    for code in SWEEP_CODES:
        expected[code] = [(written["strobe_%s_ps" % edge][code] - written["dq_ps"]) * 1e-12
                          for edge in ("rise", "fall")]
        deck = sweep_deck(conditions, state["drive"], code, expected[code][0] + steps, expected[code][1] + steps)
        jobs.append((deck, "sweep_%d" % code, folder))
    print("blocks: strobe sweep at codes %s, %d steps of 1 ps" % (", ".join(map(str, SWEEP_CODES)), SWEEP_POINTS),
          flush=True)
    lanedecks.run_decks(jobs, "blocks", WORKERS)

    worst = 0.0
    figures = {}
    for code in SWEEP_CODES:
        table = ngspice.read_table(folder / ("sweep_%d.dat" % code))
        for side, clock, output, later in ((0, "v(clk)", "v(rise)", 0), (1, "v(clkb)", "v(fall)", 1)):
            decisions = period_decisions(table, conditions["vdd"], clock, output, indices)
            found = flip_lag(expected[code][side] + offsets, decisions, np.full(SWEEP_POINTS, later))
            error = found - expected[code][side]
            print("blocks: code %d %s slicer samples at %.1f ps, model %.1f ps" % (
                code, ("rising", "falling")[side], found * 1e12, expected[code][side] * 1e12), flush=True)
            figures["strobe_error_%d_%s_ps" % (code, ("rise", "fall")[side])] = error * 1e12
            worst = max(worst, abs(error))
    figures["strobe_model_error_ui"] = worst / UI
    return figures
