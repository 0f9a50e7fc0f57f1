#!/usr/bin/env python3
"""CPU time of a sign-off run by bench"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Plan's CPU figures by bench, CPU-minutes over all of a run's settings
PLAN_MINUTES = {"flow": 110, "stage_timing": 60}

CPU_LINE = re.compile(r"^cpu_s = (\S+)\s*$", re.M)


class TableError(Exception):
    pass


@dataclass
class Run:
    bench: str
    point: str
    cpu_s: float | None
    wall_s: float


def read_run(folder):
    """A bench run's last printed cpu_s and its wall time, from the start of its command to its log's last write."""
    folder = Path(folder)
    log, command = folder / "command.log", folder / "command.log.cmd"
    if not log.is_file() or not command.is_file():
        raise TableError("%s holds no command.log and command.log.cmd" % folder)
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    wall = log.stat().st_mtime - command.stat().st_mtime
    if wall < 0:
        raise TableError("%s ends before its command was written" % log)

    # A run that stopped before its end prints no cpu_s, and the table names it as stopped
    if not found:
        return Run(folder.parent.name, folder.name, None, wall)
    try:
        cpu = float(found[-1])
    except ValueError:
        raise TableError("%s: cpu_s is not a number (%r)" % (log, found[-1])) from None
    return Run(folder.parent.name, folder.name, cpu, wall)


def runs(spec_folder):
    """Every bench run under a run's spec folder (spec/BENCH/POINT/command.log)."""
    folders = sorted(path.parent for path in Path(spec_folder).glob("*/*/command.log"))
    if not folders:
        raise TableError("no bench run under %s" % spec_folder)
    return [read_run(folder) for folder in folders]


def by_bench(found):
    """Bench, runs, CPU-s of the runs that printed it, the longest run's wall and the runs that stopped, largest
    CPU first."""
    table = {}
    for run in found:
        count, cpu, longest, stopped = table.get(run.bench, (0, 0.0, 0.0, 0))
        if run.cpu_s is None:
            table[run.bench] = (count + 1, cpu, longest, stopped + 1)
        else:
            table[run.bench] = (count + 1, cpu + run.cpu_s, max(longest, run.wall_s), stopped)
    return sorted(((bench, *values) for bench, values in table.items()), key=lambda row: -row[2])


def rst(rows, faults=None):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Runs", "     - CPU (s), all runs", "     - Plan (CPU-minutes)",
             "     - Longest run, wall (s)"]
    total = 0.0
    for bench, count, cpu, longest, stopped in rows + ([("planted faults", *faults)] if faults else []):
        plan = PLAN_MINUTES.get(bench)
        runs = "%d (%d stopped with no cpu_s)" % (count, stopped) if stopped else "%d" % count
        lines += ["   * - %s" % (bench if bench == "planted faults" else "``%s``" % bench), "     - %s" % runs,
                  "     - %.0f" % cpu, "     - %s" % ("" if plan is None else plan), "     - %.0f" % longest]
        total += cpu
    lines += ["   * - whole run", "     -", "     - %.0f (%.0f CPU-minutes)" % (total, total / 60), "     - 450",
              "     -"]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, e.g. build/signoff/zamstrobeslice")
    options = parser.parse_args(argv)
    folder = Path(options.run)
    try:
        rows = by_bench(runs(folder / "spec"))
        fault_runs = [run for path in sorted(folder.glob("faults/*/run")) for run in runs(path / "spec")]
    except TableError as error:
        print("cputable: %s" % error, file=sys.stderr)
        return 1
    faults = None
    if fault_runs:
        faults = by_bench([Run("planted faults", run.point, run.cpu_s, run.wall_s) for run in fault_runs])[0][1:]
    print(rst(rows, faults))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
