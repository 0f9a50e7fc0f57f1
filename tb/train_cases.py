"""cocotb test of the training runner: reads its settings from the environment."""

import json
import os

import cocotb

from analog import load_view
from harness import say
from training import run_record, train_once


@cocotb.test()
async def train_on_view(dut):
    view = load_view(json.loads(os.environ["ZSS_VIEW_JSON"]))
    skews = json.loads(os.environ["ZSS_SKEWS"])
    seed = int(os.environ.get("ZSS_SEED", "1"))
    matched = os.environ.get("ZSS_MATCHED") == "1"
    runs = []
    for index, skew in enumerate(skews):
        say("training run %d of %d at %s" % (index + 1, len(skews), view["corner"]))
        codes = await train_once(dut, view, skew, seed + index, matched=matched)
        runs.append(run_record(codes))
    with open(os.environ["ZSS_RUNS"], "w") as handle:
        json.dump(runs, handle)
