#!/usr/bin/env python3
# Placement picture of the routed byte

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLACEMENT = ROOT / "build" / "flow" / "flow" / "placement.csv"
PICTURE = ROOT / "doc" / "floorplan.png"

# Blocks by instance name, first match wins
BLOCKS = (
    ("train.search", "deskew search", "#1f77b4"),
    ("train.", "training sequencer and checkers", "#aec7e8"),
    ("ofscal", "offset calibration", "#ff7f0e"),
    ("gather", "4:16 gather", "#2ca02c"),
    ("capture", "word capture", "#98df8a"),
    ("regs.", "registers", "#9467bd"),
    ("dbi.", "DBI", "#8c564b"),
    ("serialiser", "16:4 serialisers", "#d62728"),
    ("check", "PRBS checkers", "#e377c2"),
)
OTHER = ("buffers and other logic", "#c7c7c7")


def block_of(name):
    """Block label and colour of an instance, by the hierarchy kept in its flat name."""
    for key, label, colour in BLOCKS:
        if key in name:
            return label, colour
    return OTHER


def main(argv):
    source = Path(argv[1]) if len(argv) > 1 else PLACEMENT
    run = argv[2] if len(argv) > 2 else "make flow"
    if not source.is_file():
        raise SystemExit("floorplan: no placement at %s; run make flow first" % source)
    groups = {}
    extent = [float("inf"), float("inf"), 0.0, 0.0]
    with open(source) as table:
        for row in csv.DictReader(table):
            box = [float(row[key]) for key in ("x0_um", "y0_um", "x1_um", "y1_um")]
            label, colour = block_of(row["name"])
            groups.setdefault((label, colour), []).append(Rectangle(box[:2], box[2] - box[0], box[3] - box[1]))
            extent = [min(extent[0], box[0]), min(extent[1], box[1]), max(extent[2], box[2]), max(extent[3], box[3])]
    if not groups:
        raise SystemExit("floorplan: %s lists no cells" % source)

    figure, axes = plt.subplots(figsize=(5.6, 4.2), dpi=100)
    for (label, colour), patches in sorted(groups.items(), key=lambda item: -len(item[1])):
        axes.add_collection(PatchCollection(patches, facecolor=colour, edgecolor="none", label=label))
    axes.set_xlim(extent[0], extent[2])
    axes.set_ylim(extent[1], extent[3])
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title("zss_byte placed and routed on ASAP7 (%s)" % run, fontsize=9)
    handles = [plt.Rectangle((0, 0), 1, 1, color=colour) for (_, colour) in groups]
    axes.legend(handles, [label for (label, _) in groups], fontsize=6, loc="upper left",
                bbox_to_anchor=(1.01, 1.0), frameon=False)
    figure.tight_layout()
    figure.savefig(PICTURE, bbox_inches="tight")
    print("floorplan: %d cells drawn in %s" % (sum(len(item) for item in groups.values()), PICTURE))


if __name__ == "__main__":
    main(sys.argv)
