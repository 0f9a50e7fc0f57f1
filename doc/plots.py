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
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
import lanedecks  # noqa: E402
from model import eye  # noqa: E402
from zss import measure, ngspice  # noqa: E402

UI = 125e-12
LANE_RUN = ROOT / "build/lane/tt"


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


def only(pattern, folder):
    """The one file below folder that matches pattern."""
    found = sorted(Path(folder).rglob(pattern))
    if len(found) != 1:
        raise SystemExit("expected one %s below %s, found %d: run 'make lane' first" % (pattern, folder, len(found)))
    return found[0]


def write_eye(run):
    """Write eye at the far-end pad from a typical-corner lane run."""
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


def bathtub(model_run, vmem):
    """The model's write bathtub at the far-end pad, counted down to 1e-3 and extrapolated in Q below."""
    print("bathtub: %s" % model_run, flush=True)
    _, far, crosstalk = blocks.write_edges(model_run)
    aggressors = [(edges, lanedecks.neighbour_start(index) - blocks.START) for index, edges in enumerate(crosstalk)]
    statistical = eye.statistical_eye(far, UI, vmem / 2, aggressors)
    phases, ber = statistical.bathtub()
    counted = ber >= eye.SOURCE_BER
    levels = np.logspace(np.log10(eye.SOURCE_BER), -16, 40)
    edges = [statistical.at(level) for level in levels]
    centre = statistical.at(eye.TARGET_BER).centre
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogy((phases - centre) / UI, np.where(counted, ber, np.nan), color="tab:blue", label="counted")
    axes.semilogy([(item.left - centre) / UI for item in edges], levels, color="tab:orange", label="extrapolated in Q")
    axes.semilogy([(item.right - centre) / UI for item in edges], levels, color="tab:orange")
    axes.axhline(eye.TARGET_BER, color="grey", linestyle=":")
    axes.set_ylim(1e-16, 1)
    axes.set_xlabel("sampling instant from the eye centre (UI)")
    axes.set_ylabel("BER")
    axes.set_title("Write bathtub at tt, 0.5 ps RJ, 3 mV noise (model)")
    axes.legend(loc="lower center")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/write_bathtub_tt.png", dpi=110)


def training_trace(view_path, result_path):
    """Pass and fail of lane 0 against its delay code, as the model gives them, with the trained code."""
    print("training trace: %s" % result_path, flush=True)
    sys.path.insert(0, str(ROOT / "tb"))
    import analog  # noqa: E402
    import json  # noqa: E402

    view = analog.load_view(view_path)
    run = json.loads(Path(result_path).read_text())["runs"][0]
    skew = run["skews_ps"][0]
    codes = np.arange(256)
    passing = [analog.code_passes(view, code, skew) for code in codes]
    figure, axes = plt.subplots(figsize=(5, 2.6))
    axes.step(codes, passing, where="mid", color="tab:blue")
    axes.axvline(run["delay_codes"][0], color="tab:red", label="trained code %d" % run["delay_codes"][0])
    axes.set_yticks([0, 1], ["fail", "pass"])
    axes.set_xlabel("delay code of lane 0")
    axes.set_title("Training trace, tt, skew %.0f ps (model and logic)" % skew)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/training_trace_tt.png", dpi=110)


if __name__ == "__main__":
    os.chdir(ROOT)
    lane_run = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else LANE_RUN
    channel_loss()
    write_eye(only("write.dat", lane_run))
    model_run = only("view_tt.json", lane_run).parent
    bathtub(model_run, 0.70)
    training_trace(model_run / "view_tt.json", model_run / "train_skewps_25.json")
    print("plots written to doc/", flush=True)
