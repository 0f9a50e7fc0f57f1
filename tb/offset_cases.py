"""cocotb test of the offset bench: calibration of the byte on measured slicer tables"""

import json
import os
from pathlib import Path

import cocotb

from analog import LANES, load_view
from harness import START_CAL, Byte, say

CAL_LIMIT_CYCLES = 400


@cocotb.test()
async def calibrate_on_tables(dut):
    view = load_view(os.environ["ZSS_CORNER"])
    groups = json.loads(Path(os.environ["ZSS_TABLES"]).read_text())
    seed = int(os.environ["ZSS_SEED"])
    results = []
    for index, tables in enumerate(groups):
        if len(tables) != LANES or any(len(table) != 127 for lane in tables for table in lane):
            raise ValueError("group %d needs %d lanes of two 127-entry tables" % (index, LANES))

        # Calibrate from reset, one seed a lane
        byte = Byte(dut, view, [0.0] * LANES, seed=seed + index)
        byte.analog.tables = tables
        await byte.start()
        start = byte.cycle
        await byte.command(START_CAL)
        await byte.cycles(4)
        state = await byte.wait_idle(CAL_LIMIT_CYCLES)
        if state is None:
            raise RuntimeError("calibration of group %d did not end in %d word clocks" % (index, CAL_LIMIT_CYCLES))
        codes = await byte.codes()
        byte.loop.cancel()
        say("group %d calibrated in %d word clocks: rise %s, fall %s"
            % (index, byte.cycle - start, codes["trim_rise"], codes["trim_fall"]))
        results.append({key: codes[key] for key in ("trim_rise", "trim_fall", "cal_fail_rise", "cal_fail_fall")})
    Path(os.environ["ZSS_RESULT"]).write_text(json.dumps(results))
