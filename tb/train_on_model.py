#!/usr/bin/env python3
"""Train the byte's RTL against a model view: calibration, deskew, word alignment, capture phase."""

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

from analog import load_view  # noqa: E402
from sim import SimulationError, run_for_result  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402


def skews(view, skew_ps, sweep):
    """Lane 0's skews: the one given, or one UI in equal steps centred on zero."""
    if sweep:
        if sweep < 2:
            raise ValueError("a sweep needs at least 2 steps")
        ui = view["ui_ps"]
        return [-ui / 2 + ui * (index + 0.5) / sweep for index in range(sweep)]
    return [skew_ps]


def train(view_path, out_path, skew_ps=0.0, sweep=None, seed=1, build_dir=None, matched=False):
    """Run the training and write the result JSON; returns it. Raises on any failure to run."""
    view = load_view(view_path)
    runs_wanted = skews(view, skew_ps, sweep)
    print("training at %s, %d run(s), lanes %s, UI_CODES at reset" % (
        view["corner"], len(runs_wanted), "matched" if matched else "spread"), flush=True)
    runs = run_for_result("train_cases", build_dir, {
        "ZSS_VIEW_JSON": json.dumps(view),
        "ZSS_SKEWS": json.dumps(runs_wanted),
        "ZSS_SEED": str(seed),
        "ZSS_MATCHED": "1" if matched else "0",
    }, "ZSS_RUNS", "train", "zss_train_")
    if len(runs) != len(runs_wanted):
        raise SimulationError("expected %d runs, got %d" % (len(runs_wanted), len(runs)))
    result = {"view": str(view_path), "runs": runs,
              "worst_training_clocks": max(entry["training_clocks"] for entry in runs)}
    Path(out_path).write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", required=True, help="view JSON, or a corner name for a synthetic view")
    parser.add_argument("--out", required=True, help="result JSON")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--skew-ps", type=float, default=0.0, help="lane 0's DQ-to-RDQS skew")
    group.add_argument("--sweep", type=int, help="sweep lane 0's skew over one UI in this many steps")
    parser.add_argument("--matched", action="store_true",
                        help="lanes 1 to 8 within 2 ps of lane 0, as in a byte routed to match")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--build", help="build folder (default: a new temporary folder)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        result = train(args.view, args.out, args.skew_ps, args.sweep, args.seed, args.build, args.matched)
    except Exception as error:  # noqa: BLE001 - any failure to run exits non-zero
        print("training failed to run: %s" % error, file=sys.stderr, flush=True)
        return 1
    failed = sum(1 for entry in result["runs"] if not entry["flags"]["train_done"])
    worst = max(abs(value) for entry in result["runs"] for value in entry["centre_error_ui"])
    print("runs = %d" % len(result["runs"]), flush=True)
    print("failed_runs = %d" % failed, flush=True)
    print("worst_training_clocks = %d" % result["worst_training_clocks"], flush=True)
    print("worst_centre_error_ui = %.3f" % worst, flush=True)
    print("wall_s = %.1f" % (time.time() - start), flush=True)
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
