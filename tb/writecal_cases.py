"""cocotb test of the write calibration runner: reads its settings from the environment."""

import json
import os

import cocotb

from analog import DATASHEET, LANES, synthetic_view
from harness import Byte, say
from writecal import validate


@cocotb.test()
async def calibrate_on_view(dut):
    calibration = validate(json.loads(os.environ["ZSS_WRITECAL_JSON"]))
    seed = int(os.environ.get("ZSS_SEED", "1"))
    corner = calibration["corner"] if calibration["corner"] in DATASHEET else "tt"
    byte = Byte(dut, synthetic_view(corner), [0.0] * LANES, seed=seed, writecal=calibration)
    await byte.start()
    result = {}

    # Run ZQ, then the duty trim
    if "zq" in calibration:
        say("ZQ calibration at %s" % calibration["corner"])
        result["zq"] = await byte.run_zq()
        say("  %s" % result["zq"])
    if "duty" in calibration:
        say("duty trim at %s" % calibration["corner"])
        result["duty"] = await byte.run_duty()
        say("  %s" % result["duty"])
    byte.loop.cancel()
    with open(os.environ["ZSS_WRITECAL_OUT"], "w") as handle:
        json.dump(result, handle)
