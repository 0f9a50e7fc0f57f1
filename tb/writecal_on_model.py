#!/usr/bin/env python3
"""Run the byte's ZQ calibration and duty trim against a write calibration view."""

import argparse
import json
import sys
import time
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
for path in (str(ROOT), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)

from sim import SimulationError, run_for_result  # noqa: E402
from writecal import SectionError, validate  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

ZQ_KEYS = ("up", "down", "trim", "fail", "clocks")
DUTY_KEYS = ("code", "straight", "swapped", "trim", "fail", "clocks")


def read_calibration(view):
    """A validated write calibration view from a dict or a JSON path."""
    if isinstance(view, dict):
        return validate(view)
    path = Path(view)
    if not path.is_file():
        raise SectionError("no view file %s" % path)
    try:
        return validate(json.loads(path.read_text()))
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SectionError("view %s is not JSON: %s" % (path, error)) from None


def check_result(result, calibration):
    """Every section asked for, with every field; raises SimulationError otherwise."""
    for name, keys in (("zq", ZQ_KEYS), ("duty", DUTY_KEYS)):
        if (name in calibration) != (name in result):
            raise SimulationError("the %s section was %s but %s" % (
                name, "asked for" if name in calibration else "not asked for",
                "not read back" if name in calibration else "read back"))
        if name in result and any(key not in result[name] for key in keys):
            raise SimulationError("the %s result lacks %s" % (name, [key for key in keys if key not in result[name]]))


def calibrate(view, out_path, seed=1, build_dir=None):
    """Run ZQ and then the duty trim as the view asks, write the result JSON and return it. Raises on any
    failure to run."""
    calibration = read_calibration(view)
    print("write calibration at %s: %s" % (calibration["corner"], ", ".join(
        name for name in ("zq", "duty") if name in calibration)), flush=True)
    result = run_for_result("writecal_cases", build_dir, {
        "ZSS_WRITECAL_JSON": json.dumps(calibration),
        "ZSS_SEED": str(seed),
    }, "ZSS_WRITECAL_OUT", "writecal", "zss_writecal_")
    check_result(result, calibration)
    Path(out_path).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", required=True, help="JSON with generator, corner and a zq and/or duty section")
    parser.add_argument("--out", required=True, help="result JSON")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--build", help="build folder (default: a new temporary folder)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        result = calibrate(args.view, args.out, args.seed, args.build)
    except Exception as error:  # noqa: BLE001 - any failure to run exits non-zero
        print("write calibration failed to run: %s" % error, file=sys.stderr, flush=True)
        return 1
    if "zq" in result:
        for key in ZQ_KEYS:
            print("zq_%s = %d" % (key, result["zq"][key]), flush=True)
    if "duty" in result:
        for key in DUTY_KEYS:
            print("duty_%s = %d" % (key, result["duty"][key]), flush=True)
    print("wall_s = %.1f" % (time.time() - start), flush=True)
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
