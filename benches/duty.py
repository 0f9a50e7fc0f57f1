#!/usr/bin/env python3
"""Write duty trim"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import lanedecks  # noqa: E402
import zq_calibration  # noqa: E402
from duty_trim import (VIEW_CODES, DutyError, bracket, code_table, comparator_trips, decisions,  # noqa: E402
                       detector_cells, detector_view, falling, judge_pair, logic_result, pair_deck, show, trip_deck)
from zss import measure, mismatch, ngspice  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

# Codes simulated after the logic's trim: zero, then the logic's code
UNTRIMMED_CODE = 0

# Whole-detector check at the logic's trim: inputs every 0.5 mV about the view's trip point
CHECK_OFFSETS = (-1.25e-3, -0.75e-3, -0.25e-3, 0.25e-3, 0.75e-3, 1.25e-3)
CHECK_LIMIT = 1e-3


def largest_step(codes, splits):
    """Largest split change of one code: each carry simulated, and each span's mean step between them."""
    codes = np.asarray(codes, dtype=float)
    splits = np.asarray(splits, dtype=float)
    if codes.size < 2 or codes.shape != splits.shape or np.any(np.diff(codes) <= 0):
        raise DutyError("steps need two or more rising codes, one split each")
    return float(np.max(np.abs(np.diff(splits)) / np.diff(codes)))


def detector_check(conditions, folder, common, trim, expected, name="detector_check"):
    """The whole detector's trip points at one trim, straight and swapped, from one deck of detectors at
    inputs every 0.5 mV about the expected (straight, swapped) trip points; (straight, swapped) in volts.

    A trip point outside the inputs tried is over 1 mV from the expected one, and fails.
    """
    folder = Path(folder)
    include = folder / "detector_mm.sp"
    include.write_text(detector_cells(conditions["netlist"].read_text()))
    inputs = [(centre + offset, swapped, trim) for swapped, centre in zip((False, True), expected)
              for offset in CHECK_OFFSETS]
    deck, first = trip_deck(conditions, inputs, common, ".include %s\n" % include, name)
    lanedecks.run_deck(deck, name, folder)
    fractions = decisions(ngspice.read_table(folder / ("%s.dat" % name)), len(inputs), first, conditions["vdd"])
    found = []
    for index, centre in enumerate(expected):
        part = fractions[index * len(CHECK_OFFSETS):(index + 1) * len(CHECK_OFFSETS)]
        if part[0] >= 0.5 or part[-1] < 0.5:
            raise DutyError("the detector's trip point at trim %+d is over %.2f mV from the view's %.3f mV "
                            "(decisions %s)" % (trim, CHECK_OFFSETS[-1] * 1e3, centre * 1e3, np.round(part, 2)))
        low, high = bracket(centre + CHECK_OFFSETS[0], centre + CHECK_OFFSETS[-1],
                            [centre + offset for offset in CHECK_OFFSETS[1:-1]], part[1:-1])
        found.append((low + high) / 2)
    return tuple(found)


def main():
    started = time.time()
    conditions = ngspice.corner()
    folder = conditions["dir"] / "duty"
    print("duty: %s, ph90 and ph270 %.1f ps late" % (conditions["name"], lanedecks.PHASE_ERROR * 1e12), flush=True)

    # Driver codes from the logic's ZQ calibration, then the view and the logic's duty trim, as the lane and
    # model run them
    drive = zq_calibration.zq_codes(conditions, folder / "zq")
    print("duty: driver codes %(up)d and %(down)d eighths of a leg" % drive, flush=True)
    state = detector_view(conditions, folder, drive)
    result = logic_result(state)
    code, trim = int(result["code"]), int(result["trim"])
    print("write_codes_cpu_s = %.1f" % cpu_seconds(), flush=True)

    # Untrimmed and trimmed pairs, with the comparator alone at the logic's trim
    runs = state["runs"]
    simulated = [UNTRIMMED_CODE] + ([code] if code != UNTRIMMED_CODE else [])
    jobs = [(pair_deck(conditions, dict(state["drive"], duty=value), "pair_%+d" % value,
                       trim if value == code else 0), "pair_%+d" % value, folder) for value in simulated]
    lanedecks.run_decks(jobs, "duty check", workers=2)
    runs.update({value: judge_pair(ngspice.read_table(folder / ("pair_%+d.dat" % value)), conditions)
                 for value in simulated})
    show({value: runs[value] for value in simulated})
    falling(runs)
    at_trim = comparator_trips(conditions, folder, state["common"], [trim], "comparator_trimmed")[trim]

    # Whole detector at the logic's trim, straight and swapped, against the view's trip points
    positive, negative = state["trims"]
    table = positive[trim] if trim >= 0 else negative[-trim]
    predicted = -(state["offset"] + table)
    straight_trip, swapped_trip = detector_check(conditions, folder, state["common"], trim, (predicted, predicted))
    difference = max(abs(straight_trip - predicted), abs(swapped_trip - predicted))
    print("duty: trip points at trim %+d: detector %.3f mV straight and %.3f mV swapped, the view %.3f mV, "
          "the comparator alone %.3f mV" % (trim, straight_trip * 1e3, swapped_trip * 1e3, predicted * 1e3,
                                            at_trim * 1e3), flush=True)

    codes = sorted(runs)
    splits = {value: runs[value]["split"] for value in codes}
    gain = (runs[-15]["mean"] - runs[15]["mean"]) / (splits[-15] - splits[15])
    ripple_volts = max(run["ripple"] for run in runs.values())
    interpolated = code_table(VIEW_CODES, [splits[value] for value in VIEW_CODES])
    residual = -(straight_trip + swapped_trip) / 2
    print("untrimmed_error_ps = %.3f" % (abs(splits[0]) * 1e12))
    print("untrimmed_split_ps = %.3f" % (splits[0] * 1e12))
    print("trim_range_pos_ps = %.3f" % ((splits[0] - splits[15]) * 1e12))
    print("trim_range_neg_ps = %.3f" % ((splits[-15] - splits[0]) * 1e12))
    print("trim_range_ps = %.3f" % (min(splits[0] - splits[15], splits[-15] - splits[0]) * 1e12))
    print("step_ps = %.3f" % (largest_step(codes, [splits[value] for value in codes]) * 1e12))
    print("step_mean_ps = %.3f" % ((splits[-15] - splits[15]) / 30 * 1e12))
    print("interpolation_error_ps = %.3f" % (max(abs(interpolated[value + 15] - splits[value])
                                                 for value in codes) * 1e12))
    print("detector_gain_mv_per_ps = %.3f" % (gain * 1e-9))
    print("ripple_mv = %.4f" % (ripple_volts * 1e3))
    print("ripple_ps = %.4f" % (ripple_volts / gain * 1e12))
    print("filter_tau_ns = %.2f" % (state["poles"][0] * 1e9))
    print("filter_second_tau_ns = %.2f" % (state["poles"][1] * 1e9))
    print("comparator_trip_mv = %.3f" % (state["trips"][0] * 1e3))
    print("detector_trip_untrimmed_mv = %.3f" % (state["detector"][0] * 1e3))
    print("comparator_trip_trimmed_mv = %.3f" % (at_trim * 1e3))
    print("detector_offset_mv = %.3f" % (state["offset"] * 1e3))
    print("detector_offset_ps = %.3f" % (state["offset"] / gain * 1e12))
    print("detector_trim_step_mv = %.3f" % (positive[1] * 1e3))
    print("detector_trim_reach_pos_mv = %.3f" % (positive[-1] * 1e3))
    print("detector_trim_reach_neg_mv = %.3f" % (negative[-1] * 1e3))
    print("detector_trim = %d" % trim)
    print("detector_trip_straight_mv = %.3f" % (straight_trip * 1e3))
    print("detector_trip_swapped_mv = %.3f" % (swapped_trip * 1e3))
    print("view_difference_mv = %.3f" % (difference * 1e3))
    print("detector_residual_mv = %.3f" % (residual * 1e3))
    print("detector_residual_ps = %.3f" % (residual / gain * 1e12))
    print("trim_table_error_mv = %.3f" % ((residual - state["offset"] - table) * 1e3))
    print("straight_code = %d" % result["straight"])
    print("swapped_code = %d" % result["swapped"])
    print("duty_code = %d" % code)
    print("trimmed_split_ps = %.3f" % (runs[code]["split"] * 1e12))
    print("error_ps = %.3f" % (abs(runs[code]["split"]) * 1e12))
    print("codes_simulated = %d" % len(runs))
    print("wall_s = %.1f" % (time.time() - started))
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    if difference > CHECK_LIMIT:
        raise DutyError("the whole detector trips %.3f mV from its comparator alone at trim %+d"
                        % (difference * 1e3, trim))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasurementError, mismatch.MismatchError) as error:
        print("duty failed: %s" % error, file=sys.stderr)
        sys.exit(1)
