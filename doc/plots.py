#!/usr/bin/env python3
# Datasheet plots

import os
import sys
import tempfile
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zss import measure, ngspice  # noqa: E402

UI = 125e-12
LANE_RUN = ROOT / "build/signoff/zamstrobeslice.sim.lane/spec/lane/tt/lane/write/write.dat"


def channel_loss():
    """Insertion loss of the victim line, 50 ohm in and out, neighbours terminated."""
    print("channel loss: ngspice .ac of bench/chan_3line.sp", flush=True)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for model, label in (("chan_3line_bare", "line alone"), ("chan_3line", "with 150 fF pads")):
        deck = ("* channel loss plot\n" + ngspice.bench_model("chan_3line") +
                "Vin src 0 ac 2\nRin src vn 50\nRout vf 0 50\n"
                "Ran an 0 50\nRaf af 0 50\nRbn bn 0 50\nRbf bf 0 50\n"
                "xline vn an bn vf af bf %s\n" % model +
                ".control\nset wr_singlescale\nset wr_vecnames\nac lin 200 0.05g 10g\n"
                "let loss = -db(v(vf))\nwrdata loss.dat loss\n" + ngspice.CONTROL_END + ".endc\n.end\n")
        with tempfile.TemporaryDirectory() as folder:
            ngspice.run(deck, "loss", folder)
            table = ngspice.read_table(Path(folder) / "loss.dat")
        axes.plot(table["frequency"] / 1e9, table["loss"], label=label)
    axes.axvline(4, color="grey", linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("4 mm interposer line, victim (bench model)")
    axes.legend()
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/channel_loss.png", dpi=110)


def write_eye(run):
    """Write eye at the far-end pad from a typical-corner lane run."""
    if not run.exists():
        raise SystemExit("no lane run at %s: run 'make lane' first" % run)
    print("write eye: %s" % run, flush=True)
    table = ngspice.read_table(run)
    times, far = table["time"], table["v(dq_far)"]
    strobe = table["v(wdqs_t_far)"] - table["v(wdqs_c_far)"]
    instants = measure.crossings(times, strobe, 0.0) + UI / 2
    instants = instants[(instants > 2e-9) & (instants < times[-1] - 2 * UI)]
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for centre in instants:
        keep = (times > centre - UI) & (times < centre + UI)
        axes.plot((times[keep] - centre) / UI, far[keep] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlim(-1, 1)
    axes.set_xlabel("time from the die's sampling instant (UI)")
    axes.set_ylabel("far-end pad (mV)")
    axes.set_title("Write eye, tt, neighbours switching (schematic)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/write_eye_tt.png", dpi=110)


if __name__ == "__main__":
    os.chdir(ROOT)
    channel_loss()
    write_eye(Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else LANE_RUN)
    print("plots written to doc/", flush=True)
