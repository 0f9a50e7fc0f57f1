"""Calibration and training of the byte against a view, as the lane and the logic bench use them."""

from analog import LANES, centre_error_ui, trim_offset_mv
from harness import START_TRAIN, TIMEOUT, Byte, say

# Skews of lanes 1 to 8 in UI, fixed and different; lane 0 takes the bench's skew
OTHER_SKEWS_UI = (-0.20, 0.15, -0.10, 0.05, 0.20, -0.05, 0.10, -0.15)

# Lanes 1 to 8 of a byte routed to match, in ps from lane 0, all within 4 ps
MATCHED_SKEWS_PS = (1.5, -1.5, 0.5, -0.5, 2.0, -2.0, 1.0, -1.0)
TRAIN_LIMIT_CYCLES = 4000


def lane_skews(view, skew_ps, matched=False):
    if matched:
        return [skew_ps] + [skew_ps + offset for offset in MATCHED_SKEWS_PS]
    return [skew_ps] + [fraction * view["ui_ps"] for fraction in OTHER_SKEWS_UI]


async def train(byte, limit_cycles=TRAIN_LIMIT_CYCLES):
    """Calibrate and train with UI_CODES at reset; returns the codes read back, the status flags and the errors."""
    view = byte.view
    await byte.write(TIMEOUT, 64)
    await byte.command(START_TRAIN)
    state = await byte.wait_status(("train_done", "train_fail", "strobe_timeout"), limit_cycles)
    if state is None:
        raise RuntimeError("training did not finish in %d word clocks" % limit_cycles)
    codes = await byte.codes()
    codes["flags"] = {name: state[name] for name in ("train_done", "train_fail", "strobe_timeout",
                                                      "cal_fail", "read_during_cal")}
    skews = byte.analog.skews
    codes["skews_ps"] = list(skews)
    codes["centre_error_ui"] = [centre_error_ui(view, code, skew) for code, skew in
                                zip(codes["delay_codes"], skews)]
    residual = []
    for lane in range(LANES):
        rise, fall = byte.analog.offsets[lane]
        residual.append(max(abs(rise + trim_offset_mv(view, codes["trim_rise"][lane])),
                            abs(fall + trim_offset_mv(view, codes["trim_fall"][lane]))))
    codes["residual_mv"] = residual
    return codes


def run_record(codes):
    """One run as the training runner writes it."""
    return {
        "skews_ps": codes["skews_ps"],
        "delay_codes": codes["delay_codes"],
        "trim_rise": codes["trim_rise"],
        "trim_fall": codes["trim_fall"],
        "vref_code": codes["vref_code"],
        "slip": codes["slip"],
        "capture_phase": codes["capture_phase"],
        "cal_fail": [rise or fall for rise, fall in zip(codes["cal_fail_rise"], codes["cal_fail_fall"])],
        "training_clocks": codes["training_clocks"],
        "centre_error_ui": codes["centre_error_ui"],
        "flags": dict(codes["flags"], word_latency=codes["word_latency"], lane_fail=codes["lane_fail"]),
    }


async def train_once(dut, view, skew_ps, seed, strobe_offset_ps=0, matched=False):
    """Reset the byte, then calibrate and train it at one skew of lane 0."""
    byte = Byte(dut, view, lane_skews(view, skew_ps, matched), seed=seed, strobe_offset_ps=strobe_offset_ps)
    await byte.start()
    try:
        codes = await train(byte)
    finally:
        byte.loop.cancel()
    worst = max(abs(error) for error in codes["centre_error_ui"])
    say("  flags %s" % codes["flags"])
    say("  skew %+7.2f ps: %s in %d word clocks, codes %s, worst centre error %.3f UI"
        % (skew_ps, "done" if codes["flags"]["train_done"] else "FAILED", codes["training_clocks"],
           codes["delay_codes"], worst))
    return codes
