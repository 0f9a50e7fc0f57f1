#!/usr/bin/env python3
"""Write edge fixture from a lane run"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import lanedecks  # noqa: E402
from model import eye  # noqa: E402
from model.edges import EdgePair, SerialEdges  # noqa: E402
from zss import ngspice  # noqa: E402
from zss.prbs import prbs7  # noqa: E402

STEP = 5e-12
TARGET = ROOT / "tests" / "cases" / "write_edges_ss_105c.csv"


def corner_vdd(run):
    """The supply that the run's header sets."""
    for line in (run / "header.spice").read_text().splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise SystemExit("no vdd in %s" % (run / "header.spice"))


def coarse(edges, times):
    """An EdgePair resampled onto times, holding its end levels outside its own grid."""
    rise = np.interp(times, edges.times, edges.rise)
    fall = np.interp(times, edges.times, edges.fall)
    return EdgePair(times[1] - times[0], rise, fall, edges.low, edges.high, start=times[0])


def main(argv):
    if len(argv) != 2:
        print("usage: make_write_edges.py RUN_FOLDER (a lane run at ss_105c)", file=sys.stderr)
        return 2
    run = Path(argv[1]).resolve()
    corner = run.name
    vdd = corner_vdd(run)
    print("write edges from %s (%s, vdd %g V)" % (run, corner, vdd), flush=True)

    # Fit the model's edges
    # The recorded run fitted four periods of PRBS7, without shrink
    _, far, crosstalk = blocks.write_edges(run / "model", bits=blocks.prbs_pattern(4 * 127, 0x41), shrink=0.0, lead_shrink=0.0)
    times = far.start + STEP * np.arange(int(round((far.stop - far.start) / STEP)) + 1)
    pairs = [[coarse(pair, times) for pair in row] for row in far.pairs]
    neighbours = [coarse(edges, times) for edges in crosstalk]

    # Measure the transistor eye as the lane does
    data = np.tile(lanedecks.PATTERN, 2)[:lanedecks.BITS]
    others = [np.tile(prbs7(127, seed=seed), 2)[:lanedecks.BITS + 24] for seed in (0x25, 0x5A)]
    table = ngspice.read_table(run / "lane" / "write" / "write.dat")
    figures, _ = lanedecks.judge_write(table, {"vdd": vdd, "vmem": vdd}, data, others)
    width, height = figures["write_eye_width_ui"], figures["write_eye_height_mv"]

    # Check what the coarser grid costs
    threshold = vdd / 2
    offsets = [lanedecks.neighbour_start(index) - lanedecks.START for index in range(len(crosstalk))]
    fine = eye.worst_eye(far, blocks.UI, threshold, list(zip(crosstalk, offsets)))
    kept = eye.worst_eye(SerialEdges(pairs), blocks.UI, threshold, list(zip(neighbours, offsets)))
    print("transistor eye %.3f UI %.1f mV; model %.4f UI on its own grid, %.4f UI at %g ps" % (
        width, height, fine.width_ui, kept.width_ui, STEP * 1e12), flush=True)

    # Write the responses in mV, one column each
    names = ["time_ps"]
    columns = [times * 1e12]
    for position, row in enumerate(pairs):
        for run_class, pair in enumerate(row):
            for side in ("rise", "fall"):
                names.append("%s_p%d_r%d_mv" % (side, position, run_class + 1))
                columns.append(getattr(pair, side) * 1e3)
    for index, edges in enumerate(neighbours):
        for side in ("rise", "fall"):
            names.append("%s_n%d_mv" % (side, index))
            columns.append(getattr(edges, side) * 1e3)
    lines = ["# made by python3 tests/cases/make_write_edges.py %s (far-end edges of the model phase, %s)"
             % (run.relative_to(ROOT) if run.is_relative_to(ROOT) else run, corner),
             "# threshold_mv = %.3f" % (threshold * 1e3),
             "# ui_ps = %.3f" % (blocks.UI * 1e12),
             "# low_mv = %.3f" % (far.low * 1e3),
             "# high_mv = %.3f" % (far.high * 1e3),
             "# neighbour_offsets_ps = %s" % " ".join("%.3f" % (offset * 1e12) for offset in offsets),
             "# neighbour_level_mv = %s" % " ".join("%.3f" % (edges.low * 1e3) for edges in crosstalk),
             "# transistor_eye_width_ui = %.3f" % width,
             "# transistor_eye_height_mv = %.3f" % height,
             ",".join(names)]
    for values in zip(*columns):
        lines.append("%g," % values[0] + ",".join("%.0f" % value for value in values[1:]))
    TARGET.write_text("\n".join(lines) + "\n")
    print("wrote %s (%d bytes)" % (TARGET, TARGET.stat().st_size), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
