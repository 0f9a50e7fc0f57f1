#!/usr/bin/env python3
"""Logic bench: synthesis check, every named case of the byte, and the Icarus reset test."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
for path in (str(ROOT), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)

from analog import load_view  # noqa: E402
from sim import SimulationError, build, run, sources  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

CASES = ("reset", "write_order", "read_order_and_alignment", "dbi_both_ways", "prbs_injected_error",
         "register_access", "calibration_converges", "calibration_fails", "deskew_nine_skews",
         "skew_sweep_ff_0c", "strobe_offsets", "single_read_idle_strobe", "writes_with_strobe_parked",
         "vref_write_then_read_during_cal", "stuck_strobe", "recentring", "train_with_prbs_check",
         "codes_handed_over", "failed_calibration_keeps_cal_due", "vref_write_recalibrates_lane",
         "failed_recalibration_tried_once", "second_vref_write_recalibrates", "zq_converges", "zq_out_of_reach",
         "duty_converges", "duty_never_flips")
VIEW_NAME = re.compile(r"view_(\w+)\.json$")


class BenchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


def synthesis(folder):
    """Yosys synthesis of zss_byte; the cell count, or BenchError when a check fails."""
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    script = ("read_slang %s --top zss_byte; synth -top zss_byte; check -assert; "
              "select -assert-none t:$dlatch t:$_DLATCH*; stat" % " ".join(rtl))
    log = folder / "yosys.log"
    with open(log, "w") as handle:
        done = subprocess.run(["yosys", "-p", script], stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError("yosys failed (check -assert or the latch check), see %s" % log)
    counts = re.findall(r"^\s+(\d+) cells$", text, re.MULTILINE)
    if not counts:
        raise BenchError("no cell count in %s" % log)
    return int(counts[-1])


def reset_test(folder, files=None):
    """The plain Icarus reset test; the count of unknown output bits after reset."""
    binary = folder / "reset_test.vvp"
    files = files or sources() + [TB / "zss_reset_test.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "zss_reset_test"] +
                              [str(path) for path in files], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("reset test did not compile:\n%s" % compiled.stderr)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    found = re.search(r"reset_unknown_outputs = (\d+)", ran.stdout)
    if ran.returncode != 0 or not found or "reset test done" not in ran.stdout:
        raise BenchError("reset test did not finish:\n%s%s" % (ran.stdout, ran.stderr))
    for line in ran.stdout.splitlines():
        if line.startswith("unknown"):
            say("  " + line)
    return int(found.group(1))


def views(paths):
    """Recorded views by corner; each is read and validated here so that a bad file stops the bench."""
    recorded = {}
    for path in paths:
        path = Path(path).resolve()
        match = VIEW_NAME.search(path.name)
        if not match:
            raise BenchError("a view file must be named view_<corner>.json: %s" % path)
        view = load_view(str(path))
        if view["corner"] != match.group(1):
            raise BenchError("%s holds corner %s" % (path, view["corner"]))
        recorded[view["corner"]] = str(path)
    return recorded


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("views", nargs="*", help="recorded views, tests/cases/view_<corner>.json")
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args(argv)
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        recorded = views(args.views)
        for corner, path in sorted(recorded.items()):
            say("view %s: %s" % (corner, path))
        if not recorded:
            say("no recorded views given: the cases use views built from the first lane's datasheet")

        say("synthesis of zss_byte in yosys")
        cells = synthesis(folder)
        say("synth_cells = %d" % cells)

        say("Icarus reset test")
        unknown = reset_test(folder)

        say("building the byte testbench in %s" % folder)
        runner = build(folder / "sim")
        cases = args.case or list(CASES)
        say("running %d cases" % len(cases))
        outcome = run(runner, "test_byte", folder / "sim", testcases=cases,
                      environment={"ZSS_VIEWS": json.dumps(recorded)}, name="cases")
    except (BenchError, SimulationError, ValueError, OSError) as error:
        say("logic bench could not run: %s" % error)
        say("cpu_s = %.1f" % cpu_seconds())
        return 1

    missing = [case for case in cases if case not in outcome]
    failing = [case for case in cases if not outcome.get(case, False)]
    for case in cases:
        say("case %-34s %s" % (case, "pass" if outcome.get(case) else "FAIL"))
    say("failures = %d" % len(failing))
    say("cases = %d" % (len(cases) - len(missing)))
    say("reset_unknown_outputs = %d" % unknown)
    say("failing cases: %s" % (", ".join(failing) if failing else "none"))
    say("wall_s = %.0f" % (time.time() - start))
    say("cpu_s = %.1f" % cpu_seconds())
    return 2 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
