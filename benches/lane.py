#!/usr/bin/env python3
# PRBS7 lane at one corner

import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import blocks  # noqa: E402
import lanedecks  # noqa: E402
from zss import measure, ngspice  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

MODES = ("model", "lane")
STROBE_SWEEP_CORNERS = ("ss_0c", "ff_0c")


def show(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value), flush=True)


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print("usage: lane.py model|lane", file=sys.stderr)
        return 2
    mode = argv[1]
    started = time.time()
    conditions = ngspice.corner()
    print("%s at %s on the %g mm line" % (mode, conditions["name"], ngspice.channel_length_mm()), flush=True)

    # Blocks, model and training on the model
    figures, state = blocks.model_phase(conditions, conditions["dir"] / "model", sweep=mode == "model",
                                        driver=mode == "lane")
    show(figures)

    # Read sampling instant on transistors, one slow and one fast corner
    if mode == "model" and conditions["name"] in STROBE_SWEEP_CORNERS:
        show(blocks.strobe_sweep(conditions, conditions["dir"] / "strobe_sweep", state))

    # Transistor lane at the trained codes, then the model against it
    if mode == "lane":
        result = lanedecks.run_lane(conditions, conditions["dir"] / "lane", blocks.lane_codes(state),
                                    state["drive"], blocks.fixed_load)
        show(result["figures"])
        show(blocks.correlate(state, result))

    show({"cpu_s": cpu_seconds(), "wall_s": time.time() - started})
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ngspice.SimulationError, measure.MeasurementError) as error:
        print("lane failed: %s" % error, file=sys.stderr)
        sys.exit(1)
