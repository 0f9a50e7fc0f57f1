#!/usr/bin/env python3
"""Sampler offset under mismatch"""

import json
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches", ROOT / "tb"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import blocks  # noqa: E402
import lanedecks  # noqa: E402
from zss import measure, mismatch, ngspice  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

# Fixed-seed mismatch run: each device of both slicers of a seed takes its own draw
SIGMA = 0.015
SEEDS = tuple(range(1, 19))
SEED_BASE = 7100
SLICERS = ("rise", "fall")
LANES = 9

# Codes at both ends of every carry of the binary bank, so that the added offsets follow the bank's steps
NOMINAL_TRIMS = (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, -1, -2, -3, -4, -7, -8, -15, -16, -31, -32, -63)
CARRIES = ((1, 2), (3, 4), (7, 8), (15, 16), (31, 32))
REACH_TRIMS = (0, 63, -63)

# Loops are (decisions, first step in volts)
NOMINAL_LOOP = (10, 0.1)
UNTRIMMED_LOOP = (6, 0.064)
FIRST_TRIM_LOOP = (7, 0.032)
RESIDUAL_LOOP = (6, 0.016)
SCALE_SPAN_MV = 10.0
DECK_SLICERS = 12
WORKERS = 2
CALIBRATION_SEED = 31

# Calibrations on tables refined at the codes each one ends on; the count stops the bench short of
# convergence, so a run that needs more says so
CALIBRATIONS = 4

# Worst residual that the specification allows, to mark the seeds that miss it
LIMIT_MV = 12.0


class BenchError(measure.MeasurementError):
    pass


def cell_name(seed, slicer):
    return "zss_slicer_s%02d%s" % (seed, slicer[0])


def mismatched_cells(netlist_text):
    """Both slicers of every seed as subcircuits of their own; returns the text and the cell names."""
    lines = mismatch.subckt(netlist_text, "zss_slicer")
    count = len(mismatch.devices(lines))
    text = "* slicers with threshold mismatch, %g mV sigma a device\n" % (SIGMA * 1e3)
    names = []
    for seed in SEEDS:
        for index, slicer in enumerate(SLICERS):
            name = cell_name(seed, slicer)
            text += mismatch.with_mismatch(lines, name, mismatch.draw([SEED_BASE, seed, index], count, SIGMA))
            names.append(name)
    return text, names


def reach(loop):
    """How far the bench loop can move its input from the centre, and its last step."""
    steps, first_step = loop
    return first_step * (2 - 2.0 ** (1 - steps)), first_step / 2 ** (steps - 1)


def beyond_reach(trips, centres, loop):
    """Which trip points lie at the end of the loop's reach, where the loop saturates."""
    span, last = reach(loop)
    return [not np.isfinite(trip) or abs(trip - centre) > span - 2 * last for trip, centre in zip(trips, centres)]


def expected_trip(trim):
    """A start for the loop near the trip point of a trim; a positive trim lowers the trip point."""
    return -0.1 * trim / 63


def deck_parts(count):
    """(start, stop) of each deck's slicers: at most DECK_SLICERS a deck, in whole rounds of WORKERS
    decks where there are slicers enough, with sizes that differ by one at most."""
    if count < 1:
        raise BenchError("a trip deck needs a slicer")
    decks = -(-count // DECK_SLICERS)
    decks = min(count, -(-decks // WORKERS) * WORKERS)
    bounds = [round(count * number / decks) for number in range(decks + 1)]
    return list(zip(bounds[:-1], bounds[1:]))


def trip_decks(conditions, folder, groups, include):
    """Trip points of groups of (cell, trim, centre) slicers, each group with its own loop and Vref tap.

    groups holds (slicers, loop, label, tap); a group is shared out evenly over its decks, of at most
    DECK_SLICERS each, and every deck runs side by side. Returns, for each group, the trip points and
    whether each lies beyond the loop's reach.
    """
    jobs, parts = [], []
    for slicers, loop, label, tap in groups:
        steps, first_step = loop
        for number, (start, stop) in enumerate(deck_parts(len(slicers))):
            part = slicers[start:stop]
            cells, trims, centres = zip(*part)
            name = "%s_%d" % (label, number)
            deck, first = blocks.offset_deck(conditions, [-trim for trim in trims], list(cells), list(centres),
                                             steps, first_step, include, name, tap)
            jobs.append((deck, name, folder))
            parts.append((label, name, first, len(part), steps))
    lanedecks.run_decks(jobs, "offset", WORKERS)
    results = []
    for slicers, loop, label, _ in groups:
        trips = []
        for _, name, first, count, steps in [part for part in parts if part[0] == label]:
            table = ngspice.read_table(Path(folder) / ("%s.dat" % name))
            trips.extend(blocks.trip_points(table, count, first, steps))
        results.append((np.array(trips), beyond_reach(trips, [centre for _, _, centre in slicers], loop)))
    return results


def added_offsets(trips):
    """The offset (mV) that each trim -63..63 adds, from the trip points of the slicer without mismatch.

    The offset is minus the trip point. Each code adds one unit of capacitance, so the trip point
    follows a smooth monotonic curve in magnitude on each side: a monotone cubic through the points.
    """
    trips = dict(trips)
    if set(trips) != set(NOMINAL_TRIMS):
        raise BenchError("the added offsets need trip points at trims %s" % (NOMINAL_TRIMS,))
    magnitudes = sorted({abs(trim) for trim in NOMINAL_TRIMS})
    sides = {}
    for sign in (1, -1):
        added = np.array([trips[0] - trips[sign * magnitude] for magnitude in magnitudes])
        if np.any(np.diff(sign * added) <= 0):
            raise BenchError("the trim does not move the offset monotonically: %s mV" % np.round(added * 1e3, 2))
        sides[sign] = PchipInterpolator(magnitudes, added)
    return [1e3 * float(sides[-1](-trim) if trim < 0 else sides[1](trim)) for trim in range(-63, 64)]


def offset_table(added_mv, untrimmed_mv, trim=0, measured_mv=None):
    """A slicer's offset (mV) at every trim, from its own offset untrimmed and at one trim.

    The offset that each trim adds follows the curve of the slicer without mismatch, scaled so that
    the table passes through the offset measured at the given trim. A slicer's own mismatch changes
    how much each code adds, so the scale differs from seed to seed. Within SCALE_SPAN_MV of the
    untrimmed offset the loops' resolution would set the scale, so it stays 1.
    """
    if len(added_mv) != 127:
        raise BenchError("the added offsets need 127 trims")
    scale = 1.0
    if measured_mv is not None and abs(added_mv[trim + 63]) >= SCALE_SPAN_MV:
        scale = (measured_mv - untrimmed_mv) / added_mv[trim + 63]
        if not np.isfinite(scale) or scale <= 0:
            raise BenchError("trim %+d moves the offset from %.1f to %.1f mV, against the slicer without mismatch"
                             % (trim, untrimmed_mv, measured_mv))
    return [untrimmed_mv + scale * value for value in added_mv]


def neighbourhood(trim):
    """The codes beside a trim and the trim itself, within -63..63."""
    return [code for code in (trim - 1, trim, trim + 1) if -63 <= code <= 63]


def refined_table(added_mv, untrimmed_mv, measured):
    """A slicer's offset (mV) at every trim, through every offset measured on its transistors.

    measured maps trims to offsets; the untrimmed offset stands at trim 0 unless that trim was
    measured again. The curve of offset_table is scaled through the measured trim that adds the most,
    and what it misses at the measured trims is interpolated linearly between them and held beyond
    them, so the table passes through every measured offset.
    """
    points = {0: untrimmed_mv}
    points.update(measured)
    if any(not -63 <= trim <= 63 or not np.isfinite(value) for trim, value in points.items()):
        raise BenchError("measured offsets need finite values at trims -63..63")
    widest = max(points, key=lambda trim: abs(added_mv[trim + 63]))
    table = offset_table(added_mv, points[0], widest, points[widest])
    trims = sorted(points)
    misses = [points[trim] - table[trim + 63] for trim in trims]
    return [value + float(miss) for value, miss in zip(table, np.interp(np.arange(-63, 64), trims, misses))]


def beside(measured, trim, resolution_mv):
    """Offsets (mV) at the codes below and above a trim (None beyond -63..63), the larger step from
    the trim to them, and whether either lies nearer 0 than the trim's own by more than the two
    loops' resolution together."""
    if any(code not in measured for code in neighbourhood(trim)):
        raise BenchError("trim %+d lacks measured offsets beside it" % trim)
    own = measured[trim]
    below, above = (measured.get(trim + side) if -63 <= trim + side <= 63 else None for side in (-1, 1))
    values = [value for value in (below, above) if value is not None]
    step = max(abs(value - own) for value in values)
    nearer = any(abs(value) < abs(own) - 2 * resolution_mv for value in values)
    return below, above, step, nearer


def build_logic(folder):
    """The byte and its testbench compiled once in Icarus for every calibration; the runner and folder."""
    from sim import build

    build_dir = (Path(folder) / "calibration").resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    return build(build_dir), build_dir


def calibrate(logic, corner, tables, label):
    """The logic's calibration in Icarus, nine seeds a byte, on their tables; each slicer's trim and flag."""
    from sim import SimulationError, run

    lanes = [tables[index:index + 2] for index in range(0, len(tables), 2)]
    groups = [lanes[index:index + LANES] for index in range(0, len(lanes), LANES)]
    if any(len(group) != LANES for group in groups):
        raise BenchError("the seeds must fill whole bytes of %d lanes" % LANES)
    runner, build_dir = logic
    tables = build_dir / ("%s_tables.json" % label)
    result = build_dir / ("%s_result.json" % label)
    tables.write_text(json.dumps(groups))
    if result.exists():
        result.unlink()
    print("offset: calibrating %d groups of %d lanes in Icarus" % (len(groups), LANES), flush=True)
    outcome = run(runner, "offset_cases", build_dir, environment={
        "ZSS_CORNER": corner, "ZSS_TABLES": str(tables.resolve()), "ZSS_SEED": str(CALIBRATION_SEED),
        "ZSS_RESULT": str(result.resolve())}, name=label)
    if not all(outcome.values()) or not result.exists():
        raise SimulationError("the calibration run failed, see %s" % build_dir)
    trims, failed = [], []
    for group in json.loads(result.read_text()):
        for lane in range(LANES):
            trims += [group["trim_rise"][lane], group["trim_fall"][lane]]
            failed += [group["cal_fail_rise"][lane], group["cal_fail_fall"][lane]]
    return trims, failed


def main():
    started = time.time()
    conditions = ngspice.corner()
    folder = conditions["dir"] / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    print("offset: %s, %d seeds, %g mV sigma on every device of both slicers"
          % (conditions["name"], len(SEEDS), SIGMA * 1e3), flush=True)

    # Mismatched slicers
    text, names = mismatched_cells(conditions["netlist"].read_text())
    cells = folder / "mismatch_cells.sp"
    cells.write_text(text)
    include = ".include %s\n" % cells

    # The trim's full scale follows the common mode, so its reach is taken at the low end of the usable
    # Vref range and its steps, and the calibration, at the high end
    reach_tap, step_tap = lanedecks.usable_taps(conditions["vdd"])
    print("offset: reach at Vref tap %d, steps and calibration at tap %d" % (reach_tap, step_tap), flush=True)

    # Untrimmed trip points of every mismatched slicer, and the slicer without mismatch over its trims
    seeded = [(name, 0, 0.0) for name in names]
    plain = [("zss_slicer", trim, expected_trip(trim)) for trim in NOMINAL_TRIMS]
    reach_plain = [("zss_slicer", trim, expected_trip(trim)) for trim in REACH_TRIMS]
    groups = [(seeded, UNTRIMMED_LOOP, "untrimmed", step_tap), (plain, NOMINAL_LOOP, "nominal", step_tap),
              (reach_plain, NOMINAL_LOOP, "reach", reach_tap)]
    results = trip_decks(conditions, folder, groups, include)
    outside = [slicer[:2] + (label,) for (slicers, _, label, _), (_, flags) in zip(groups, results)
               for slicer, out in zip(slicers, flags) if out]
    if outside:
        raise BenchError("trip points beyond the loop's reach: %s"
                         % ", ".join("%s at trim %+d (%s)" % slicer for slicer in outside))
    (seed_trips, _), (plain_trips, _), (reach_trips, _) = results
    nominal = dict(zip(NOMINAL_TRIMS, -plain_trips * 1e3))
    reach_low = dict(zip(REACH_TRIMS, -reach_trips * 1e3))
    untrimmed = -seed_trips * 1e3
    added = added_offsets(zip(NOMINAL_TRIMS, plain_trips))

    # Calibrate on tables that follow the slicer without mismatch. Then time each slicer on its
    # transistors at the code it ended on and at both codes beside it, which its last comparison
    # weighs, and calibrate again on tables through every offset timed, until a calibration ends
    # where all of those codes have been timed.
    logic = build_logic(folder)
    tables = [offset_table(added, value) for value in untrimmed]
    measured = [{} for _ in names]
    history = []
    converged = False
    for calibration in range(1, CALIBRATIONS + 1):
        trims, failed = calibrate(logic, conditions["name"], tables, "calibration_%d" % calibration)
        previous = history[-1] if history else trims
        history.append(trims)
        wanted = [(index, code) for index, trim in enumerate(trims) for code in neighbourhood(trim)
                  if code not in measured[index]]
        print("offset: calibration %d moved %d trims, %d codes to time" % (
            calibration, sum(trim != before for trim, before in zip(trims, previous)), len(wanted)), flush=True)
        if not wanted:
            converged = True
            break
        slicers = [(names[index], code, -tables[index][code + 63] * 1e-3) for index, code in wanted]
        loop = FIRST_TRIM_LOOP if calibration == 1 else RESIDUAL_LOOP
        [(trips, beyond)] = trip_decks(conditions, folder, [(slicers, loop, "trimmed_%d" % calibration, step_tap)],
                                       include)
        if any(beyond):
            raise BenchError("trimmed offsets beyond the loop's reach: %s" % ", ".join(
                "%s at trim %+d" % (name, code) for (name, code, _), out in zip(slicers, beyond) if out))
        for (index, code), trip in zip(wanted, trips):
            measured[index][code] = -trip * 1e3
        tables = [refined_table(added, value, points) for value, points in zip(untrimmed, measured)]

    # Each slicer's code and its offsets beside it, all on transistors
    residual = np.array([points[trim] for points, trim in zip(measured, trims)])
    print("offset: seed slicer untrimmed_mv trims residual_mv below_mv above_mv cal_fail", flush=True)
    off_by_one = 0
    local_steps = []
    resolution = 1e3 * max(reach(loop)[1] for loop in (FIRST_TRIM_LOOP, RESIDUAL_LOOP))
    for index, name in enumerate(names):
        below, above, step, nearer = beside(measured[index], trims[index], resolution)
        local_steps.append(step)
        off_by_one += nearer
        print("offset: %2d %-4s %+7.2f %s %+6.2f %s %s %s%s%s" % (
            SEEDS[index // 2], SLICERS[index % 2], untrimmed[index],
            ",".join("%+d" % calibrated[index] for calibrated in history), residual[index],
            "%+6.2f" % below if below is not None else "  none", "%+6.2f" % above if above is not None else "  none",
            "cal_fail" if failed[index] else "", " NEARER_BESIDE" if nearer else "",
            " MISS" if abs(residual[index]) > LIMIT_MV else ""), flush=True)
    moved = sum(first != final for first, final in zip(history[0], trims))

    # Steps at both ends of each sign's first code and at its largest carry
    steps = [abs(nominal[sign * high] - nominal[sign * low]) for sign in (1, -1) for low, high in ((0, 1), (1, 2), (31, 32))]
    carries = [abs(nominal[sign * high] - nominal[sign * low]) for sign in (1, -1) for low, high in CARRIES]
    print("offset: steps at the carries %s" % ", ".join(
        "%+d to %+d: %.2f mV" % (sign * low, sign * high, abs(nominal[sign * high] - nominal[sign * low]))
        for sign in (1, -1) for low, high in CARRIES), flush=True)
    print("offset: added offset at trims %s" % ", ".join("%+d: %+.2f mV" % (trim, value - nominal[0])
                                                             for trim, value in nominal.items()), flush=True)
    print("offset: added offset at tap %d, trims %s" % (reach_tap, ", ".join(
        "%+d: %+.2f mV" % (trim, value - reach_low[0]) for trim, value in reach_low.items())), flush=True)
    print("seeds = %d" % len(SEEDS))
    print("reach_tap = %d" % reach_tap)
    print("step_tap = %d" % step_tap)
    print("sigma_device_mv = %.1f" % (SIGMA * 1e3))
    print("nominal_offset_mv = %.2f" % nominal[0])
    print("trim_range_pos_mv = %.2f" % (reach_low[63] - reach_low[0]))
    print("trim_range_neg_mv = %.2f" % (reach_low[-63] - reach_low[0]))
    print("trim_range_mv = %.2f" % min(reach_low[63] - reach_low[0], reach_low[0] - reach_low[-63]))
    print("trim_range_high_mv = %.2f" % min(nominal[63] - nominal[0], nominal[0] - nominal[-63]))
    print("trim_step_max_mv = %.2f" % max(steps))
    print("trim_carry_step_max_mv = %.2f" % max(carries))
    print("untrimmed_sigma_mv = %.2f" % np.std(untrimmed, ddof=1))
    print("untrimmed_max_mv = %.2f" % np.max(np.abs(untrimmed)))
    print("calibrations = %d" % len(history))
    print("calibration_converged = %d" % converged)
    print("trims_moved = %d" % moved)
    print("cal_fail_slicers = %d" % sum(failed))
    print("nearer_code_beside = %d" % off_by_one)
    print("trimmed_step_max_mv = %.2f" % max(local_steps))
    print("trimmed_max_mv = %.2f" % np.max(np.abs(residual)))
    print("wall_s = %.1f" % (time.time() - started))
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
