#!/usr/bin/env python3
"""ZQ calibration"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from zq_calibration import calibrate, offset_deck, trips  # noqa: E402
from zss import driver, measure, mismatch, ngspice  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

# The loop that checks the comparator at the logic's trim (decisions, first step in volts)
RESIDUAL_LOOP = (8, 0.008)


def residual(conditions, folder, details, trim):
    """The comparator's offset at the logic's trim, simulated; the loop starts at the view's prediction."""
    predicted = details["offset_mv"] + (details["trim_neg_mv"][-trim] if trim < 0 else details["trim_mv"][trim])
    deck, first = offset_deck(conditions, [-trim], [-predicted * 1e-3], RESIDUAL_LOOP, details["extra"], "zq_residual")
    ngspice.run(deck, "zq_residual", folder)
    [trip] = trips(folder, "zq_residual", [-predicted * 1e-3], first, RESIDUAL_LOOP)
    return -trip * 1e3, predicted


def main():
    conditions = ngspice.corner()
    folder = conditions["dir"] / "zq"
    result, details = calibrate(conditions, folder)
    up, down, trim = result["up"], result["down"], result["trim"]
    print("zq: the logic found up %d, down %d, trim %+d in %d clocks%s" % (
        up, down, trim, result["clocks"], ", and flagged a failure" if result["fail"] else ""), flush=True)

    residual_mv, predicted_mv = residual(conditions, folder, details, trim)
    print("zq: comparator offset at trim %+d: %+.2f mV simulated, %+.2f mV in the view" % (
        trim, residual_mv, predicted_mv), flush=True)

    up_ohm, down_ohm = (None, None)
    if up > 0 and down > 0:
        up_ohm, down_ohm = driver.half_swing(conditions, folder / "driver", up, down)
    vdd = conditions["vdd"]
    print("resistor_ohm = %.1f" % details["ohm"])
    print("mid_mv = %.2f" % details["mid_mv"])
    print("mid_error_mv = %.3f" % (details["mid_mv"] - 500 * vdd))
    print("view_check_mv = %.3f" % details["check_mv"])
    print("off_current_na = %.2f" % (details["off_current_a"] * 1e9))
    print("offset_mv = %.2f" % details["offset_mv"])
    print("trim_range_mv = %.2f" % min(details["trim_mv"][63], -details["trim_neg_mv"][63]))
    print("comparator_trim = %d" % trim)
    print("residual_offset_mv = %.2f" % residual_mv)
    print("zq_clocks = %d" % result["clocks"])
    print("zq_fail = %d" % result["fail"])
    print("up_code = %d" % up)
    print("down_code = %d" % down)
    if up_ohm is None:
        print("zq: a zero code leaves the driver off, so it has no output resistance", flush=True)
        print("cpu_s = %.1f" % cpu_seconds(), flush=True)
        return 1
    print("replica_up_error_pct = %.2f" % (100 * (details["up_replica"][up] / 8 / up_ohm - 1)))
    print("replica_down_error_pct = %.2f" % (100 * (details["down_replica"][down] / 8 / down_ohm - 1)))
    print("up_ohm = %.2f" % up_ohm)
    print("down_ohm = %.2f" % down_ohm)
    print("impedance_error_pct = %.2f" % driver.impedance_error_pct(up_ohm, down_ohm))
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 1 if result["fail"] else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasurementError, mismatch.MismatchError) as error:
        print("zq bench failed: %s" % error, file=sys.stderr, flush=True)
        print("cpu_s = %.1f" % cpu_seconds(), flush=True)
        sys.exit(1)
