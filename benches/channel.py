#!/usr/bin/env python3
# Interposer channel loss and delay

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zss import ngspice  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

FIGURES = ("loss_db", "td_ps")


def deck():
    """The channel deck with its bench model included by full path and the end-of-run mark added."""
    text = (ROOT / "benches" / "channel.sp").read_text()
    text = text.replace(".include ../bench/chan_3line.sp\n", ngspice.bench_model("chan_3line"))
    return text.replace(".endc", ngspice.CONTROL_END + ".endc")


def main():
    folder = Path(ngspice.corner()["dir"]) / "channel"
    print("channel: ac sweep of the victim line", flush=True)
    values = ngspice.measures(ngspice.run(deck(), "channel", folder))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ngspice.SimulationError("channel run printed no %s" % ", ".join(missing))
    for name in FIGURES:
        print("%s = %.6g" % (name, values[name]))
    print("cpu_s = %.3f" % cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print("channel failed: %s" % error, file=sys.stderr)
        sys.exit(1)
