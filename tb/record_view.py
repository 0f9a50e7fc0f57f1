#!/usr/bin/env python3
"""Record a model view from a model bench run into tests/cases."""

import datetime
import json
import sys
from pathlib import Path

TB = Path(__file__).resolve().parent
sys.path.insert(0, str(TB))

from analog import load_view  # noqa: E402


def record(run, target, command):
    """Copy the one view below a run folder to target, its generator naming the command and the run."""
    found = sorted(Path(run).rglob("view_*.json"))
    if len(found) != 1:
        raise SystemExit("expected one view below %s, found %d" % (run, len(found)))
    view = load_view(str(found[0]))
    view["generator"] = "recorded by %s on %s from %s (%s)" % (command, datetime.date.today().isoformat(),
                                                                found[0], view["generator"])
    Path(target).write_text(json.dumps(view, indent=1) + "\n")
    print("recorded %s" % target, flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: record_view.py RUN_FOLDER TARGET.json COMMAND")
    record(*sys.argv[1:])
