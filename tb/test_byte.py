"""Named cases of the logic bench, on zss_byte with its analog side from a model view."""

import json
import os
import random

import cocotb
from cocotb.triggers import Edge, FallingEdge, RisingEdge

from analog import (LANES, PRBS, WORD_PS, centre_error_ui, load_view, synthetic_duty, synthetic_zq, trim_offset_mv,
                    trim_signed, ui_in_codes)
from harness import (CAL_FAIL, CLEAR_FLAGS, CLEAR_PRBS, CONTROL, DRIVE, DUTY, LATENCY, PRBS as PRBS_REG, START_CAL,
                     START_RECENTRE, START_TRAIN, STATUS, TIMEOUT, TRIM, UI_CODES, Byte, flags, now_ps, say)
from training import lane_skews, train
from writecal import duty_balance, duty_root, duty_signed, ideal_down, ideal_up
from writecal import trim_offset_mv as zq_trim_offset_mv
from writecal import trim_offset_mv as duty_trim_offset_mv

CASE_LIMIT_US = 400
CENTRE_LIMIT_UI = 0.05
WCLK_EDGE_PS = 1250         # first rising edge of wclk in tb/zss_tb.sv
LOAD_MARGIN_PS = 250        # half a strobe-domain period from the word register's edge


def view_for(corner):
    """The recorded view of a corner when the bench was given one, else the synthetic one."""
    recorded = json.loads(os.environ.get("ZSS_VIEWS", "{}"))
    return load_view(recorded.get(corner, corner))


def check(condition, text):
    say(("  ok    " if condition else "  MISS  ") + text)
    return bool(condition)


def finish(name, results):
    passed = all(results)
    say("case %s: %s" % (name, "pass" if passed else "FAIL"))
    assert passed, "case %s failed" % name


def lane_word(word, lane):
    return word >> 16 * lane & 0xFFFF


def word_of(lanes):
    return sum(value << 16 * lane for lane, value in enumerate(lanes))


def beats_of(lanes):
    """Beat-major bytes (DQ lanes 0..7) of a lane-major word."""
    return [sum((lanes[lane] >> beat & 1) << lane for lane in range(8)) for beat in range(16)]


def lanes_of(beats, dbi=None):
    lanes = [sum((beats[beat] >> lane & 1) << beat for beat in range(16)) for lane in range(8)]
    return lanes + [dbi if dbi is not None else 0]


def dbi_encode(beats, last_sent):
    """DBI-AC: a beat is inverted when more than four of its bits toggle against the beat sent before."""
    sent, invert, previous = [], 0, last_sent
    for index, beat in enumerate(beats):
        if bin(beat ^ previous).count("1") > 4:
            beat ^= 0xFF
            invert |= 1 << index
        sent.append(beat)
        previous = beat
    return sent, invert


async def started(dut, corner="tt"):
    """The byte out of reset with its analog side running, untrained."""
    byte = Byte(dut, view_for(corner), [0.0] * LANES)
    await byte.start()
    return byte


async def trained(dut, corner="tt", skew_ps=0.0, seed=1, strobe_offset_ps=0, skews=None):
    view = view_for(corner)
    byte = Byte(dut, view, skews or lane_skews(view, skew_ps), seed=seed, strobe_offset_ps=strobe_offset_ps)
    await byte.start()
    codes = await train(byte)
    say("  trained at %s: done %s, %d word clocks, codes %s, slips %s, phase %d, latency %d"
        % (view["corner"], codes["flags"]["train_done"], codes["training_clocks"], codes["delay_codes"],
           codes["slip"], codes["capture_phase"], codes["word_latency"]))
    return byte, codes


async def collect_nibbles(dut, store, times=None):
    """The nibble of every ph180 period, as held just before the edge that ends it."""
    while True:
        await RisingEdge(dut.ph180)
        store.append(int(dut.wr_nibble.value))
        if times is not None:
            times.append(now_ps())


def lane_streams(nibbles):
    streams = [[] for _ in range(LANES)]
    for value in nibbles:
        for lane in range(LANES):
            nibble = value >> 4 * lane & 0xF
            streams[lane].extend(nibble >> bit & 1 for bit in range(4))
    return streams


def find(stream, pattern):
    for start in range(len(stream) - len(pattern) + 1):
        if stream[start:start + len(pattern)] == pattern:
            return start
    return -1


async def send_words(dut, words):
    for word in words:
        await RisingEdge(dut.wclk)
        dut.wr_data.value = word
        dut.wr_valid.value = 1
    await RisingEdge(dut.wclk)
    dut.wr_valid.value = 0
    dut.wr_data.value = 0


async def read_and_compare(byte, words, gap=0):
    """Issue reads of these memory words; the data read must equal them in order."""
    before = len(byte.reads)
    await byte.read_words(words, gap)
    got = await byte.wait_reads(before + len(words), 60)
    data = [value for _, value in got[before:]]
    expected = [word_of(lanes[:8]) for lanes in words]
    return data == expected, data, expected


def random_words(rng, count):
    return [[rng.getrandbits(16) for _ in range(LANES)] for _ in range(count)]


# Cases

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def reset(dut):
    byte = await started(dut)
    outputs = {"mem_rd": 0, "mem_train_rd": 0, "rd_valid": 0, "wr_nibble": 0, "drv_oe": 0, "cal": 0,
               "div_rst": 1, "dly_code": 0, "trim_rise": 0, "trim_fall": 0, "drv_up": 48, "drv_down": 48,
               "wdqs_run": 0, "zq_en": 0, "zq_cal": 0, "zq_sel": 0, "zq_up": 0, "zq_down": 0, "zq_trim": 0,
               "duty_code": 0, "dcdet_en": 0, "dcdet_cal": 0, "dcdet_swap": 0, "dcdet_trim": 0,
               "vref_code": sum(32 << 6 * lane for lane in range(LANES)), "rd_data": 0, "pready": 1}
    results = []
    for name, value in outputs.items():
        handle = getattr(dut, name).value
        known = handle.is_resolvable
        results.append(check(known and int(handle) == value,
                             "%s after reset is %s (expected %#x)" % (name, handle, value)))
    status = await byte.read(STATUS)
    results.append(check(status == 0, "status after reset is %#x" % status))
    byte.loop.cancel()
    finish("reset", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def write_order(dut):
    byte = await started(dut)
    rng = random.Random(11)
    words = [rng.getrandbits(128) for _ in range(6)]
    nibbles, times = [], []
    monitor = cocotb.start_soon(collect_nibbles(dut, nibbles, times))
    await RisingEdge(dut.wclk)
    first_edge = now_ps()
    await send_words(dut, words)
    await byte.cycles(6)
    monitor.cancel()
    streams = lane_streams(nibbles)
    starts = []
    for lane in range(8):
        pattern = [lane_word(word, lane) >> beat & 1 for word in words for beat in range(16)]
        starts.append(find(streams[lane], pattern))
    results = [check(all(start >= 0 for start in starts) and len(set(starts)) == 1,
                     "every DQ lane sends its 16 bits a word, bit 0 first, lanes together (offsets %s)"
                     % starts)]
    launch = times[starts[0] // 4] - 500 if starts[0] >= 0 else 0
    results.append(check(starts[0] % 4 == 0 and (launch - first_edge) % WORD_PS == 500,
                         "each word leaves from the ph180 edge after a word clock edge"))
    results.append(check(not any(streams[8]), "DBI lane stays low with DBI off"))
    say("  write latency: first nibble leaves %d ps after the word clock edge that takes the word"
        % (launch - first_edge - WORD_PS))
    byte.loop.cancel()
    finish("write_order", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def read_order_and_alignment(dut):
    byte, codes = await trained(dut, "tt", skew_ps=-20.0, seed=3)
    rng = random.Random(5)
    words = random_words(rng, 8)
    same, data, expected = await read_and_compare(byte, words)
    results = [check(codes["flags"]["train_done"], "training done")]
    results.append(check(same, "eight back-to-back reads return the memory's words in order"))
    if not same:
        say("  got      %s" % [hex(value) for value in data])
        say("  expected %s" % [hex(value) for value in expected])
    same, data, expected = await read_and_compare(byte, random_words(rng, 3), gap=3)
    results.append(check(same, "three reads with gaps return the memory's words"))
    byte.loop.cancel()
    finish("read_order_and_alignment", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def dbi_both_ways(dut):
    byte, codes = await trained(dut, "tt", seed=4)
    await byte.write(CONTROL, 1)
    rng = random.Random(7)

    # Write: beats with every toggle count from 0 to 8
    data_words, beats_all = [], []
    previous = 0
    for _ in range(4):
        beats = []
        for _ in range(16):
            count = rng.randrange(9)
            mask = sum(1 << bit for bit in rng.sample(range(8), count))
            previous ^= mask
            beats.append(previous)
        beats_all.append(beats)
        data_words.append(word_of(lanes_of(beats)[:8]))
    nibbles = []
    monitor = cocotb.start_soon(collect_nibbles(dut, nibbles))
    await send_words(dut, data_words)
    await byte.cycles(6)
    monitor.cancel()
    streams = lane_streams(nibbles)
    last_sent = 0
    expected_lanes = [[] for _ in range(LANES)]
    for beats in beats_all:
        sent, invert = dbi_encode(beats, last_sent)
        last_sent = sent[-1]
        for lane, value in enumerate(lanes_of(sent, invert)):
            expected_lanes[lane].extend(value >> beat & 1 for beat in range(16))
    starts = [find(streams[lane], expected_lanes[lane]) for lane in range(LANES)]
    results = [check(all(start >= 0 for start in starts) and len(set(starts)) == 1,
                     "written DQ and DBI lanes follow DBI-AC (offsets %s)" % starts)]

    # Read: the memory sends DBI-encoded words, the controller gets the data back
    words, expected = [], []
    for _ in range(6):
        beats = [rng.getrandbits(8) for _ in range(16)]
        invert = rng.getrandbits(16)
        sent = [beat ^ (0xFF if invert >> index & 1 else 0) for index, beat in enumerate(beats)]
        words.append(lanes_of(sent, invert))
        expected.append(word_of(lanes_of(beats)[:8]))
    before = len(byte.reads)
    await byte.read_words(words)
    got = await byte.wait_reads(before + len(words), 60)
    data = [value for _, value in got[before:]]
    results.append(check(data == expected, "read words are inverted back where DBI is set"))
    if data != expected:
        say("  got      %s" % [hex(value) for value in data])
        say("  expected %s" % [hex(value) for value in expected])
    byte.loop.cancel()
    finish("dbi_both_ways", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def prbs_injected_error(dut):
    byte, codes = await trained(dut, "tt", seed=6)
    results = []

    # Generator: PRBS7 on every DQ lane
    nibbles = []
    monitor = cocotb.start_soon(collect_nibbles(dut, nibbles))
    await byte.write(CONTROL, 4)
    await byte.cycles(20)
    await byte.write(CONTROL, 0)
    monitor.cancel()
    streams = lane_streams(nibbles)
    pattern = [int(bit) for bit in PRBS[:60]]
    results.append(check(all(find(streams[lane], pattern) >= 0 for lane in range(8)),
                         "the generator sends PRBS7 on every DQ lane"))

    # Checker: one bit flipped on lane 5 after lock
    byte.analog.memory.flips = {(5, 300)}
    await byte.write(CONTROL, 8)
    await byte.cycles(60)
    counts = [await byte.read(PRBS_REG + 4 * lane) for lane in range(LANES)]
    results.append(check(counts == [0, 0, 0, 0, 0, 1, 0, 0, 0], "error counts %s: one on lane 5" % counts))
    await byte.command(CLEAR_PRBS)
    await byte.cycles(4)
    counts = [await byte.read(PRBS_REG + 4 * lane) for lane in range(LANES)]
    results.append(check(counts == [0] * LANES, "counts cleared by command"))
    await byte.write(CONTROL, 0)
    byte.loop.cancel()
    finish("prbs_injected_error", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def register_access(dut):
    byte = await started(dut)
    results = []
    drive = await byte.read(DRIVE)
    duty = await byte.read(DUTY)
    results.append(check(drive == 0x3030 and duty & 0x1F == 0, "DRIVE resets to %#x and DUTY's code to %d"
                         % (drive, duty & 0x1F)))
    for address, value, mask in ((CONTROL, 0x33, 0x0F), (DRIVE, 0xFF2D35, 0x7F7F), (TIMEOUT, 0x5A, 0xFF),
                                 (UI_CODES, 0x1C3, 0x1FF), (LATENCY, 0x2705, 0x3F0F), (DUTY, 0x13, 0x1F)):
        await byte.write(address, value)
        back = await byte.read(address)
        results.append(check(back & mask == value & mask, "register %#04x reads back %#x" % (address, back)))
    await byte.cycles(1)
    results.append(check(int(dut.drv_up.value) == 0x35 and int(dut.drv_down.value) == 0x2D and
                         duty_signed(int(dut.duty_code.value)) == -3,
                         "driver codes %d and %d and duty code %d reach the write path"
                         % (int(dut.drv_up.value), int(dut.drv_down.value), duty_signed(int(dut.duty_code.value)))))
    results.append(check(await byte.read(DRIVE) >> 16 == 0, "the ZQ comparator trim ignores writes"))
    await byte.write(CONTROL, 0)

    # Lane codes; the new Vref taps start a recalibration of every lane
    for lane in range(LANES):
        value = (lane * 7 + 3) | ((lane + 1) & 0xF) << 8 | (20 + lane) << 12
        await byte.write(0x40 + 4 * lane, value)
    status = flags(await byte.read(STATUS))
    results.append(check(status["cal_due"], "a Vref write sets cal_due"))
    before = await byte.read(STATUS)
    await byte.write(STATUS, 0xFF)
    status = await byte.read(STATUS)
    results.append(check(before == status == 0x05, "status ignores writes (reads %#x before, %#x after, "
                         "lane 0 under recalibration)" % (before, status)))
    results.append(check(await byte.wait_idle(1000) is not None, "the recalibrations end"))

    # Trims, once no calibration overwrites them
    for lane in range(LANES):
        trims = (lane + 0x41) | (lane + 2) << 8
        await byte.write(TRIM + 4 * lane, trims)
    for lane in range(LANES):
        value = (lane * 7 + 3) | ((lane + 1) & 0xF) << 8 | (20 + lane) << 12
        back = await byte.read(0x40 + 4 * lane)
        trims = await byte.read(TRIM + 4 * lane)
        results.append(check(back == value and trims & 0x7F7F == (lane + 0x41) | (lane + 2) << 8,
                             "lane %d codes %#x, trims %#x" % (lane, back, trims & 0x7F7F)))
    codes = int(dut.dly_code.value)
    results.append(check([codes >> 8 * lane & 0xFF for lane in range(LANES)] ==
                         [lane * 7 + 3 for lane in range(LANES)], "delay codes reach the delay lines"))
    rise = int(dut.trim_rise.value)
    results.append(check(trim_signed(rise >> 14 & 0x7F) == -3, "lane 2 rising trim reaches its slicer as -3"))
    _, error = await byte.read(0x2C, with_error=True)
    results.append(check(error == 1, "the first address past DUTY answers with pslverr"))
    _, error = await byte.read(0x3C, with_error=True)
    results.append(check(error == 1, "an unmapped address answers with pslverr"))
    _, error = await byte.read(0x42, with_error=True)
    results.append(check(error == 1, "a misaligned address answers with pslverr"))
    _, error = await byte.read(0x40 + 4 * LANES, with_error=True)
    results.append(check(error == 1, "a lane beyond the ninth answers with pslverr"))
    byte.loop.cancel()
    finish("register_access", results)


async def calibrate(dut, rise_offsets, fall_offsets, seed):
    view = view_for("tt")
    byte = Byte(dut, view, [0.0] * LANES, seed=seed)
    byte.analog.offsets = list(zip(rise_offsets, fall_offsets))
    await byte.start()
    start = byte.cycle
    await byte.command(START_CAL)
    await byte.cycles(4)
    state = await byte.wait_idle(400)
    clocks = byte.cycle - start
    codes = await byte.codes()
    byte.loop.cancel()
    return view, state, clocks, codes


def step_mv(view, trim):
    """The trim step next to a signed code, in mV."""
    table = view["trim_neg_mv"] if trim < 0 else view["trim_mv"]
    magnitude = min(abs(trim), 62)
    return abs(table[magnitude + 1] - table[magnitude])


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def calibration_converges(dut):
    values = [10.0, -10.0, 23.0, -23.0, 95.0, -95.0]
    view = view_for("tt")
    half_step = abs(view["trim_mv"][1] - view["trim_mv"][0]) / 2
    values += [half_step, -half_step, 0.0]
    rise = values
    fall = list(reversed(values))
    view, state, clocks, codes = await calibrate(dut, rise, fall, seed=21)
    results = [check(state is not None, "calibration finished in %d word clocks" % clocks)]
    for lane in range(LANES):
        for slicer, offsets, fails in (("rise", rise, codes["cal_fail_rise"]),
                                       ("fall", fall, codes["cal_fail_fall"])):
            trim = codes["trim_" + slicer][lane]
            residual = offsets[lane] + trim_offset_mv(view, trim)
            step = step_mv(view, trim)
            results.append(check(not fails[lane] and abs(residual) <= step,
                                 "lane %d %s: offset %+6.1f mV, trim %+3d, residual %+5.2f mV (step %.2f), flag %s"
                                 % (lane, slicer, offsets[lane], trim, residual, step, fails[lane])))
    finish("calibration_converges", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def calibration_fails(dut):
    view = view_for("tt")
    beyond = max(view["trim_mv"][63], -view["trim_neg_mv"][63]) + 4.0
    rise = [130.0, -130.0, beyond, -beyond, 10.0, -10.0, 0.0, 130.0, -23.0]
    fall = [-130.0, 130.0, -beyond, beyond, -10.0, 10.0, 0.0, 23.0, -130.0]
    view, state, clocks, codes = await calibrate(dut, rise, fall, seed=22)
    results = [check(state is not None, "calibration ended in %d word clocks, no hang" % clocks)]
    for lane in range(LANES):
        for slicer, offsets, fails in (("rise", rise, codes["cal_fail_rise"]),
                                       ("fall", fall, codes["cal_fail_fall"])):
            trim = codes["trim_" + slicer][lane]
            out_of_range = offsets[lane] + trim_offset_mv(view, 63 if offsets[lane] < 0 else -63)
            out_of_range = out_of_range * offsets[lane] > 0
            if out_of_range:
                results.append(check(fails[lane] and abs(trim) == 63 and trim * offsets[lane] < 0,
                                     "lane %d %s: offset %+6.1f mV flags cal_fail at full scale (trim %+d)"
                                     % (lane, slicer, offsets[lane], trim)))
            else:
                results.append(check(not fails[lane], "lane %d %s: offset %+6.1f mV, no flag (trim %+d)"
                                     % (lane, slicer, offsets[lane], trim)))
    finish("calibration_fails", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def deskew_nine_skews(dut):
    view = view_for("tt")
    skews = [fraction * view["ui_ps"] for fraction in (0.23, -0.20, 0.15, -0.10, 0.05, 0.20, -0.05, 0.10,
                                                       -0.15)]
    byte, codes = await trained(dut, "tt", seed=8, skews=skews)
    results = [check(codes["flags"]["train_done"], "training done in %d word clocks"
                     % codes["training_clocks"])]
    for lane in range(LANES):
        error = codes["centre_error_ui"][lane]
        results.append(check(abs(error) <= CENTRE_LIMIT_UI, "lane %d skew %+6.1f ps: code %d, %+.3f UI from "
                             "the eye centre" % (lane, skews[lane], codes["delay_codes"][lane], error)))
    byte.loop.cancel()
    finish("deskew_nine_skews", results)


@cocotb.test(timeout_time=4 * CASE_LIMIT_US, timeout_unit="us")
async def skew_sweep_ff_0c(dut):
    view = view_for("ff_0c")
    ui = view["ui_ps"]
    results = []
    worst_error, worst_clocks = 0.0, 0
    for index in range(8):
        skew = -ui / 2 + ui * (index + 0.5) / 8
        byte, codes = await trained(dut, "ff_0c", skew_ps=skew, seed=30 + index)
        byte.loop.cancel()
        error = max(codes["centre_error_ui"], key=abs)
        worst_error = max(worst_error, abs(error))
        worst_clocks = max(worst_clocks, codes["training_clocks"])
        results.append(check(codes["flags"]["train_done"] and abs(error) <= CENTRE_LIMIT_UI and
                             codes["training_clocks"] <= 2000,
                             "skew %+6.1f ps: codes %s, worst %+.3f UI, %d word clocks"
                             % (skew, codes["delay_codes"], error, codes["training_clocks"])))
    say("  worst centre error %.3f UI, worst training clocks %d" % (worst_error, worst_clocks))
    finish("skew_sweep_ff_0c", results)


async def collect_loads(dut, store):
    """Times at which any lane's 4:16 word loads."""
    while True:
        await Edge(dut.dut.load_toggles)
        store.append(now_ps())


@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def strobe_offsets(dut):
    results = []
    rng = random.Random(9)
    words = random_words(rng, 4)
    for offset in (0, 500, 1000, 1500):
        byte, codes = await trained(dut, "tt", skew_ps=12.0, seed=40, strobe_offset_ps=offset)
        loads = []
        monitor = cocotb.start_soon(collect_loads(dut, loads))
        same, data, expected = await read_and_compare(byte, words)
        monitor.cancel()
        byte.loop.cancel()
        error = max(codes["centre_error_ui"], key=abs)
        margin = min(min((time - WCLK_EDGE_PS) % WORD_PS, -(time - WCLK_EDGE_PS) % WORD_PS) for time in loads)
        results.append(check(codes["flags"]["train_done"] and same and abs(error) <= CENTRE_LIMIT_UI,
                             "strobe %4d ps after the word clock: phase %d, latency %d, words %s, worst %+.3f UI"
                             % (offset, codes["capture_phase"], codes["word_latency"],
                                "equal" if same else "WRONG", error)))
        results.append(check(margin >= LOAD_MARGIN_PS, "  lane words load %d ps or more from a word clock edge"
                             % margin))
    finish("strobe_offsets", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def single_read_idle_strobe(dut):
    byte, codes = await trained(dut, "tt", seed=10)
    rng = random.Random(12)
    results = []
    for attempt in range(2):
        await byte.cycles(30)
        parked = int(dut.div_rst.value) == 1 and not byte.analog.memory.bursts
        before_reads = byte.analog.memory.reads
        same, data, expected = await read_and_compare(byte, random_words(rng, 1))
        await byte.cycles(30)
        parked_after = int(dut.div_rst.value) == 1
        results.append(check(parked and same and parked_after and byte.analog.memory.reads == before_reads + 1,
                             "single read %d: strobe parked before and after, word %s"
                             % (attempt + 1, "equal" if same else "WRONG")))
    status = flags(await byte.read(STATUS))
    results.append(check(not status["strobe_timeout"], "no time-out"))
    byte.loop.cancel()
    finish("single_read_idle_strobe", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def writes_with_strobe_parked(dut):
    byte = await started(dut)
    rng = random.Random(13)
    await send_words(dut, [rng.getrandbits(128) for _ in range(200)])
    status = flags(await byte.read(STATUS))
    toggles = len(byte.analog.memory.bursts)
    byte.loop.cancel()
    finish("writes_with_strobe_parked", [check(not status["strobe_timeout"] and toggles == 0,
                                               "200 word clocks of writes, strobe parked: no time-out")])


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def vref_write_then_read_during_cal(dut):
    byte, codes = await trained(dut, "tt", seed=14)
    view = byte.view
    rng = random.Random(15)
    results = []
    latency = codes["word_latency"]

    # Lane 3's slicer R out of the trim's reach at the new tap, so that its recalibration fails
    kept = byte.analog.offsets[3]
    byte.analog.offsets[3] = (max(view["trim_mv"][63], -view["trim_neg_mv"][63]) + 4.0, kept[1])
    await byte.set_lane(3, vref=40)
    status = flags(await byte.read(STATUS))
    results.append(check(status["cal_due"], "a Vref write sets cal_due"))
    await byte.wait_idle(600)
    status = flags(await byte.read(STATUS))
    before = len(byte.reads)
    start = byte.cycle
    same, data, expected = await read_and_compare(byte, random_words(rng, 1))
    arrival = byte.reads[before][0] - start if len(byte.reads) > before else -1
    results.append(check(status["cal_due"] and same and arrival <= latency + 4,
                         "a read with cal_due set returns its word after %d word clocks (trained latency %d): "
                         "it did not wait" % (arrival, latency)))
    byte.analog.offsets[3] = kept
    await byte.command(START_CAL)
    await byte.cycles(6)
    await byte.read_words(random_words(rng, 1))
    state = await byte.wait_idle(400)
    status = flags(await byte.read(STATUS))
    results.append(check(state is not None and status["read_during_cal"],
                         "a read during calibration raises read_during_cal"))
    results.append(check(not status["cal_due"], "calibration clears cal_due"))
    results.append(check(not status["strobe_timeout"], "the lost read raises no time-out"))
    byte.loop.cancel()
    finish("vref_write_then_read_during_cal", results)


async def preset_codes(byte):
    codes = [17 * lane + 5 for lane in range(LANES)]
    for lane in range(LANES):
        await byte.set_lane(lane, delay=codes[lane])
        await byte.write(TRIM + 4 * lane, (lane + 1) | (0x40 | lane + 2) << 8)
    return codes


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def stuck_strobe(dut):
    view = view_for("tt")
    results = []

    # Training with RDQS never toggling
    byte = Byte(dut, view, lane_skews(view, 0.0))
    byte.analog.memory.stuck_from = 0
    await byte.start()
    codes = await preset_codes(byte)
    await byte.write(TIMEOUT, 64)
    start = byte.cycle
    await byte.command(START_TRAIN)
    state = await byte.wait_status(("train_done", "train_fail", "strobe_timeout"), 600, poll=1)
    read = await byte.codes()
    results.append(check(state is not None and state["strobe_timeout"] and not state["train_done"],
                         "stuck RDQS: strobe_timeout after %d word clocks, training not done"
                         % (byte.cycle - start)))
    results.append(check(read["delay_codes"] == codes, "delay codes unchanged %s" % read["delay_codes"]))
    byte.loop.cancel()

    # Calibration with no local clock
    byte = Byte(dut, view, lane_skews(view, 0.0))
    byte.analog.lclk_running = False
    await byte.start()
    await preset_codes(byte)
    before = await byte.codes()
    start = byte.cycle
    await byte.command(START_CAL)
    state = await byte.wait_status(("strobe_timeout",), 200, poll=1)
    elapsed = byte.cycle - start
    read = await byte.codes()
    results.append(check(state is not None and elapsed <= 66 + 6,
                         "no lclk: strobe_timeout %d word clocks after the command (APB polling included)"
                         % elapsed))
    results.append(check(read["trim_rise"] == before["trim_rise"] and read["trim_fall"] == before["trim_fall"],
                         "trims unchanged"))
    byte.loop.cancel()

    # RDQS stops in the middle of the deskew sweep
    byte = Byte(dut, view, lane_skews(view, 0.0))
    await byte.start()
    codes = await preset_codes(byte)
    await byte.write(UI_CODES, ui_in_codes(view))
    await byte.command(START_TRAIN)
    await byte.cycles(300)
    byte.analog.memory.stuck_from = byte.cycle * WORD_PS
    state = await byte.wait_status(("train_done", "train_fail", "strobe_timeout"), 600, poll=1)
    read = await byte.codes()
    results.append(check(state is not None and state["strobe_timeout"] and not state["train_done"],
                         "RDQS stopped mid-sweep: strobe_timeout, training aborted"))
    results.append(check(read["delay_codes"] == codes, "delay codes unchanged %s" % read["delay_codes"]))
    await byte.command(CLEAR_FLAGS)
    status = flags(await byte.read(STATUS))
    results.append(check(not status["strobe_timeout"], "clear_flags clears strobe_timeout"))
    byte.loop.cancel()
    finish("stuck_strobe", results)


def eye_left_skew(view, code):
    """Lane skew that puts the rising slicer at the left edge of the read eye at this code."""
    ui = view["ui_ps"]
    skew = view["strobe_rise_ps"][code] - view["dq_ps"] - view["read_eye_ps"][0]
    return (skew + ui / 2) % ui - ui / 2


async def recentre(byte, shift_ps):
    byte.analog.delay_shift_ps = shift_ps
    start = byte.cycle
    await byte.command(START_RECENTRE)
    state = await byte.wait_status(("train_done", "train_fail", "strobe_timeout"), 1500, poll=4)
    codes = await byte.codes()
    view = byte.view
    errors = [centre_error_ui(view, code, skew - shift_ps)
              for code, skew in zip(codes["delay_codes"], byte.analog.skews)]
    return state, codes, errors, byte.cycle - start


@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def recentring(dut):
    view = view_for("ss_0c")
    results = []

    # Strobe delay moves by 25 ps after training
    byte, codes = await trained(dut, "ss_0c", skew_ps=10.0, seed=50)
    state, after, errors, elapsed = await recentre(byte, 25.0)
    results.append(check(state is not None and state["train_done"] and
                         max(abs(error) for error in errors) <= CENTRE_LIMIT_UI,
                         "25 ps later: codes %s -> %s, worst %+.3f UI"
                         % (codes["delay_codes"], after["delay_codes"], max(errors, key=abs))))
    say("  re-centring cost: %d word clocks by the logic's count, %d with APB polling"
        % (after["recentre_clocks"], elapsed))
    same, _, _ = await read_and_compare(byte, random_words(random.Random(16), 4))
    results.append(check(same, "reads after re-centring return the memory's words"))
    byte.loop.cancel()

    # Trained with the window's left edge near code 0, then pushed below it
    skews = lane_skews(view, eye_left_skew(view, 12))
    byte, codes = await trained(dut, "ss_0c", seed=51, skews=skews)
    width = codes["widths"][0]
    left = codes["delay_codes"][0] - width // 2
    state, after, errors, elapsed = await recentre(byte, 25.0)
    results.append(check(left < 25.0 / ((view["strobe_rise_ps"][255] - view["strobe_rise_ps"][0]) / 255),
                         "lane 0 trained at code %d with width %d: the left edge leaves the range"
                         % (codes["delay_codes"][0], width)))
    results.append(check(state is not None and state["train_done"] and
                         max(abs(error) for error in errors) <= CENTRE_LIMIT_UI,
                         "one edge out of range: lane 0 code %d -> %d, worst %+.3f UI"
                         % (codes["delay_codes"][0], after["delay_codes"][0], max(errors, key=abs))))
    say("  re-centring cost: %d word clocks by the logic's count" % after["recentre_clocks"])
    same, _, _ = await read_and_compare(byte, random_words(random.Random(17), 4))
    results.append(check(same, "reads after re-centring return the memory's words"))
    byte.loop.cancel()
    finish("recentring", results)


# Hand-over of codes, recalibration and the PRBS check

@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def train_with_prbs_check(dut):
    view = view_for("tt")
    byte = Byte(dut, view, lane_skews(view, -20.0), seed=3)
    await byte.start()
    reference = await train(byte)
    say("  trained without the check: slips %s, phase %d, latency %d"
        % (reference["slip"], reference["capture_phase"], reference["word_latency"]))

    # Train again with the PRBS check on
    await byte.write(CONTROL, 8)
    codes = await train(byte)
    say("  trained with the check:    slips %s, phase %d, latency %d"
        % (codes["slip"], codes["capture_phase"], codes["word_latency"]))
    results = [check(codes["flags"]["train_done"], "training with the PRBS check on is done")]
    results.append(check((codes["slip"], codes["capture_phase"], codes["word_latency"]) ==
                         (reference["slip"], reference["capture_phase"], reference["word_latency"]),
                         "slips, capture phase and word latency equal those trained without the check"))

    # The check runs on once training has ended
    await byte.cycles(60)
    counts = [await byte.read(PRBS_REG + 4 * lane) for lane in range(LANES)]
    results.append(check(counts == [0] * LANES, "the check counts no error after training (%s)" % counts))

    # Reads after the check is turned off
    await byte.write(CONTROL, 0)
    await byte.cycles(30)
    same, data, expected = await read_and_compare(byte, random_words(random.Random(18), 8))
    results.append(check(same, "eight reads after training return the memory's words"))
    if not same:
        say("  got      %s" % [hex(value) for value in data[:2]])
        say("  expected %s" % [hex(value) for value in expected[:2]])
    byte.loop.cancel()
    finish("train_with_prbs_check", results)


async def record_codes(byte, store):
    """Codes at the analog side and the sequencer's drive flags, sampled in the middle of every word clock."""
    dut = byte.dut
    while True:
        await FallingEdge(dut.wclk)
        state = byte.state()
        slips = int(dut.dut.slips.value)
        store.append({
            "codes": state["codes"],
            "trims": (state["trim_rise"], state["trim_fall"]),
            "slips": [slips >> 4 * lane & 0xF for lane in range(LANES)],
            "phase": int(dut.dut.phase.value),
            "cal": state["cal"],
            "cal_busy": int(dut.dut.cal_busy.value),
            "drive_codes": int(dut.dut.drive_codes.value),
            "drive_alignment": int(dut.dut.drive_alignment.value),
        })


def other_values(records, flag, field, final):
    """Clocks from the last one in which a sequence drives the field on that show another value than final."""
    driven = [index for index, record in enumerate(records) if record[flag]]
    if not driven:
        return None
    return [index - driven[-1] for index in range(driven[-1], len(records)) if records[index][field] != final]


def flat(value):
    if isinstance(value, (list, tuple)):
        return [item for part in value for item in flat(part)]
    return [value]


def hand_over(records, flag, field, final, before, text):
    wrong = other_values(records, flag, field, final)
    changed = sum(old != new for old, new in zip(flat(before), flat(final)))
    return check(wrong == [], "%s: %s final from the sequence's last clock on (%s; the commit changes %d values)"
                 % (text, field, "no clock with another value" if wrong == [] else
                    "other values %s clocks after it" % wrong, changed))


@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def codes_handed_over(dut):
    view = view_for("tt")
    byte = Byte(dut, view, lane_skews(view, 12.0), seed=60)
    byte.analog.offsets = [(12.0 - 3.0 * lane, -8.0 + 2.5 * lane) for lane in range(LANES)]
    await byte.start()
    records = []
    monitor = cocotb.start_soon(record_codes(byte, records))
    results = []

    # Calibration commit
    await preset_codes(byte)
    before = await byte.codes()
    records.clear()
    await byte.command(START_CAL)
    await byte.cycles(4)
    state = await byte.wait_idle(400)
    after = await byte.codes()
    results.append(check(state is not None, "calibration ended"))
    results.append(hand_over(records, "cal_busy", "trims", (after["trim_rise"], after["trim_fall"]),
                             (before["trim_rise"], before["trim_fall"]), "calibration commit"))

    # Training commit, from codes, slips and phase that training will change
    await preset_codes(byte)
    for lane in range(LANES):
        await byte.set_lane(lane, slip=9)
    await byte.write(LATENCY, 2 | 3 << 8 | 1 << 12)
    before = await byte.codes()
    records.clear()
    codes = await train(byte)
    results.append(check(codes["flags"]["train_done"], "training done"))
    results.append(hand_over(records, "cal_busy", "trims", (codes["trim_rise"], codes["trim_fall"]),
                             (before["trim_rise"], before["trim_fall"]), "training's calibration commit"))
    results.append(hand_over(records, "drive_codes", "codes", codes["delay_codes"], before["delay_codes"],
                             "training commit"))
    results.append(hand_over(records, "drive_alignment", "slips", codes["slip"], before["slip"],
                             "training commit"))
    results.append(hand_over(records, "drive_alignment", "phase", codes["capture_phase"],
                             before["capture_phase"], "training commit"))

    # Re-centring commit after the strobe delay has moved
    before = codes
    records.clear()
    state, after, errors, elapsed = await recentre(byte, 25.0)
    results.append(check(state is not None and state["train_done"], "re-centring done"))
    results.append(hand_over(records, "drive_codes", "codes", after["delay_codes"], before["delay_codes"],
                             "re-centring commit"))
    monitor.cancel()
    byte.loop.cancel()
    finish("codes_handed_over", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def failed_calibration_keeps_cal_due(dut):
    view = view_for("tt")
    beyond = max(view["trim_mv"][63], -view["trim_neg_mv"][63]) + 4.0
    byte = Byte(dut, view, [0.0] * LANES, seed=24)
    byte.analog.offsets[4] = (beyond, 0.0)
    await byte.start()
    results = []
    await byte.set_lane(4, vref=40)
    await byte.cycles(4)
    await byte.wait_idle(600)
    status = await byte.status()
    results.append(check(status["cal_due"], "a Vref write sets cal_due"))
    await byte.command(START_CAL)
    await byte.cycles(4)
    state = await byte.wait_idle(400)
    status = await byte.status()
    cal_fail = await byte.read(CAL_FAIL)
    results.append(check(state is not None and cal_fail == 1 << 8, "calibration fails on lane 4's slicer R "
                         "alone (CAL_FAIL %#x)" % cal_fail))
    results.append(check(status["cal_due"], "the failed calibration leaves cal_due set"))

    # A calibration that succeeds clears it
    byte.analog.offsets[4] = (10.0, 0.0)
    await byte.command(START_CAL)
    await byte.cycles(4)
    state = await byte.wait_idle(400)
    status = await byte.status()
    results.append(check(state is not None and not status["cal_fail"] and not status["cal_due"],
                         "a calibration with no failing slicer clears cal_due"))
    byte.loop.cancel()
    finish("failed_calibration_keeps_cal_due", results)


async def watch_cal(dut, starts):
    """Time of every rise of cal."""
    while True:
        await RisingEdge(dut.cal)
        starts.append(now_ps())


def residual_ok(view, offsets, rise, fall):
    """Whether both trims bring the slicers' offsets within a trim step of zero."""
    return all(abs(offset + trim_offset_mv(view, trim)) <= step_mv(view, trim)
               for offset, trim in zip(offsets, (rise, fall)))


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def vref_write_recalibrates_lane(dut):
    byte, codes = await trained(dut, "tt", seed=17)
    view = byte.view
    rng = random.Random(19)
    records, starts = [], []
    monitor = cocotb.start_soon(record_codes(byte, records))
    watcher = cocotb.start_soon(watch_cal(dut, starts))
    results = []

    # The common mode moves lane 3's offsets with its Vref
    shifted = (byte.analog.offsets[3][0] + 30.0, byte.analog.offsets[3][1] - 24.0)
    byte.analog.offsets[3] = shifted
    write_ps = now_ps()
    await byte.set_lane(3, vref=40)
    await byte.cycles(4)
    before = len(byte.reads)
    await byte.read_words(random_words(rng, 1))
    state = await byte.wait_idle(600)
    status = await byte.status()
    after = await byte.codes()
    results.append(check(len(starts) == 1 and starts[0] > write_ps, "the write starts %d calibration(s)"
                         % len(starts)))
    say("  lane 3 recalibrated in %d word clocks with cal high" % sum(record["cal"] for record in records))
    results.append(check(state is not None and status["read_during_cal"] and len(byte.reads) == before,
                         "the read before it ends is lost and raises read_during_cal"))
    rise, fall = after["trim_rise"][3], after["trim_fall"][3]
    results.append(check(residual_ok(view, shifted, rise, fall),
                         "lane 3 trims %+d and %+d for offsets %+.1f and %+.1f mV" % ((rise, fall) + shifted)))
    others = [lane for lane in range(LANES) if lane != 3]
    kept = all([record["trims"][0][lane] for lane in others] == [codes["trim_rise"][lane] for lane in others] and
               [record["trims"][1][lane] for lane in others] == [codes["trim_fall"][lane] for lane in others]
               for record in records)
    results.append(check(kept, "the other lanes' slicers keep their trims throughout"))
    results.append(check(not status["cal_due"] and not status["cal_fail"] and not status["strobe_timeout"],
                         "cal_due clears, no flag, no time-out"))
    start = byte.cycle
    same, data, expected = await read_and_compare(byte, random_words(rng, 2))
    arrival = byte.reads[-2][0] - start if same else -1
    results.append(check(same and arrival <= codes["word_latency"] + 4,
                         "reads after the recalibration return their words after %d word clocks" % arrival))
    monitor.cancel()
    watcher.cancel()
    byte.loop.cancel()
    finish("vref_write_recalibrates_lane", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def failed_recalibration_tried_once(dut):
    byte, codes = await trained(dut, "tt", seed=18)
    view = byte.view
    rng = random.Random(20)
    beyond = max(view["trim_mv"][63], -view["trim_neg_mv"][63]) + 4.0
    starts = []
    watcher = cocotb.start_soon(watch_cal(dut, starts))
    results = []

    # Lane 6's slicer R beyond the trim's reach after the write
    byte.analog.offsets[6] = (beyond, byte.analog.offsets[6][1])
    await byte.set_lane(6, vref=44)

    # A long idle, broken by single reads every 400 word clocks
    returned = 0
    for _ in range(6):
        await byte.cycles(400)
        same, _, _ = await read_and_compare(byte, random_words(rng, 1))
        returned += same
    status = await byte.status()
    cal_fail = await byte.read(CAL_FAIL)
    results.append(check(len(starts) == 1, "the recalibration ran %d time(s) in 2400 word clocks" % len(starts)))
    results.append(check(cal_fail >> 12 & 1 and status["cal_due"], "it flags lane 6's slicer R and leaves "
                         "cal_due set (CAL_FAIL %#x)" % cal_fail))
    results.append(check(returned == 6 and not status["read_during_cal"] and not status["strobe_timeout"],
                         "%d of 6 reads in the idle return their words, no flag" % returned))
    start = byte.cycle
    same, _, _ = await read_and_compare(byte, random_words(rng, 1))
    arrival = byte.reads[-1][0] - start if same else -1
    results.append(check(same and arrival <= codes["word_latency"] + 4,
                         "a read with cal_due set returns its word after %d word clocks" % arrival))
    watcher.cancel()
    byte.loop.cancel()
    finish("failed_recalibration_tried_once", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def second_vref_write_recalibrates(dut):
    byte, codes = await trained(dut, "tt", seed=21)
    view = byte.view
    starts = []
    watcher = cocotb.start_soon(watch_cal(dut, starts))
    results = []

    # First write, then a second one while the lane's calibration runs
    byte.analog.offsets[2] = (byte.analog.offsets[2][0] + 20.0, byte.analog.offsets[2][1] + 20.0)
    await byte.set_lane(2, vref=40)
    await byte.cycles(40)
    running = int(dut.cal.value) == 1
    second = (byte.analog.offsets[2][0] - 50.0, byte.analog.offsets[2][1] + 25.0)
    byte.analog.offsets[2] = second
    write_ps = now_ps()
    await byte.set_lane(2, vref=50)
    await byte.cycles(600)
    state = await byte.wait_idle(400)
    status = await byte.status()
    after = await byte.codes()
    results.append(check(running, "the first write starts a calibration"))
    results.append(check(len(starts) == 2 and starts[-1] > write_ps,
                         "the second write starts another one (%d in all)" % len(starts)))
    rise, fall = after["trim_rise"][2], after["trim_fall"][2]
    results.append(check(state is not None and residual_ok(view, second, rise, fall),
                         "lane 2 trims %+d and %+d for the second offsets %+.1f and %+.1f mV"
                         % ((rise, fall) + second)))
    results.append(check(not status["cal_due"] and not status["cal_fail"] and not status["strobe_timeout"],
                         "cal_due clears, no flag, no time-out"))
    watcher.cancel()
    byte.loop.cancel()
    finish("second_vref_write_recalibrates", results)


# Write-side calibration

async def write_side(dut, writecal, seed, corner="tt"):
    """The byte out of reset with a ZQ block and a duty detector from these sections."""
    byte = Byte(dut, view_for(corner), [0.0] * LANES, seed=seed, writecal=writecal)
    await byte.start()
    return byte


def within_step(found, ideal):
    return ideal is not None and abs(found - ideal) <= 1


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def zq_converges(dut):
    results = []
    for corner, offset, seed in (("tt", 12.0, 51), ("ff_0c", -9.0, 52)):
        zq = synthetic_zq(corner, offset_mv=offset)
        byte = await write_side(dut, {"zq": zq}, seed)
        result = await byte.run_zq()
        byte.loop.cancel()
        up_ideal = ideal_up(zq)
        down_ideal = ideal_down(zq, result["up"])
        residual = offset + zq_trim_offset_mv(zq, result["trim"])
        step = abs(zq["trim_mv"][1] - zq["trim_mv"][0])
        results.append(check(not result["fail"], "%s: ZQ ended in %d word clocks, no zq_fail"
                             % (corner, result["clocks"])))
        results.append(check(abs(residual) <= step, "%s: comparator offset %+.1f mV, trim %+d, residual %+.2f mV "
                             "(step %.1f)" % (corner, offset, result["trim"], residual, step)))
        results.append(check(within_step(result["up"], up_ideal), "%s: pull-up code %d against the tables' %s"
                             % (corner, result["up"], up_ideal)))
        results.append(check(within_step(result["down"], down_ideal), "%s: pull-down code %d against the tables' "
                             "%s at that pull-up code" % (corner, result["down"], down_ideal)))
        results.append(check(int(dut.drv_up.value) == result["up"] and int(dut.drv_down.value) == result["down"]
                             and not int(dut.zq_en.value), "%s: the drivers take both codes, replicas off"
                             % corner))
    finish("zq_converges", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def zq_out_of_reach(dut):
    zq = synthetic_zq("tt", resistor_ohm=40.0)
    byte = await write_side(dut, {"zq": zq}, 53)
    await byte.write(DRIVE, 50 | 45 << 8)
    result = await byte.run_zq()
    byte.loop.cancel()
    results = [check(result["fail"], "a 40 ohm resistor sets zq_fail after %d word clocks (highest pad "
                     "voltage %.0f mV)" % (result["clocks"], max(zq["up_pad_mv"])))]
    results.append(check(result["up"] == 50 and result["down"] == 45, "DRIVE keeps codes %d and %d"
                         % (result["up"], result["down"])))
    results.append(check(int(dut.drv_up.value) == 50 and int(dut.drv_down.value) == 45,
                         "drv_up %d and drv_down %d unchanged" % (int(dut.drv_up.value), int(dut.drv_down.value))))

    # A comparator offset beyond the trim's reach stops the calibration before the searches
    zq = synthetic_zq("tt", offset_mv=-200.0)
    byte = await write_side(dut, {"zq": zq}, 57)
    result = await byte.run_zq()
    byte.loop.cancel()
    results.append(check(result["fail"] and result["trim"] == 63 and result["up"] == result["down"] == 48,
                         "a -200 mV comparator offset sets zq_fail at trim %+d after %d word clocks, codes %d and %d "
                         "kept" % (result["trim"], result["clocks"], result["up"], result["down"])))
    finish("zq_out_of_reach", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def duty_converges(dut):
    results = []
    for root, offset, noise, seed in ((3.3, 24.0, 1.0, 54), (-2.6, -31.0, 1.0, 55), (0.5, 20.5, 3.0, 58)):
        duty = synthetic_duty(root_code=root, offset_mv=offset, noise_mv=noise)
        byte = await write_side(dut, {"duty": duty}, seed)
        result = await byte.run_duty()
        byte.loop.cancel()
        balance = duty_balance(duty)
        residual = offset + duty_trim_offset_mv(duty, result["trim"])
        step = abs(duty["trim_mv"][1] - duty["trim_mv"][0])
        untrimmed = [value + offset > 0 for value in duty["straight_mv"]]
        results.append(check(not result["fail"], "offset %+.1f mV: duty trim ended in %d word clocks, no duty_fail "
                             "(untrimmed, the straight search %s)" % (offset, result["clocks"],
                                                                     "flips" if any(untrimmed) and not all(untrimmed) else "never flips")))
        results.append(check(abs(residual) <= step, "offset %+.1f mV: detector trim %+d, residual %+.2f mV (step %.1f)"
                             % (offset, result["trim"], residual, step)))
        results.append(check(abs(result["code"] - balance) <= 1, "offset %+.1f mV: straight %+d, swapped %+d, "
                             "code %+d against %+d nearest zero split (root %+.2f)"
                             % (offset, result["straight"], result["swapped"], result["code"], balance,
                                duty_root(duty))))
        middle = (result["straight"] + result["swapped"]) // 2
        results.append(check(abs(result["code"] - middle) <= 1, "the code is within one of the searches' mean %+d"
                             % middle))
        results.append(check(duty_signed(int(dut.duty_code.value)) == result["code"] and
                             not int(dut.dcdet_en.value) and not int(dut.dcdet_cal.value)
                             and trim_signed(int(dut.dcdet_trim.value)) == result["trim"],
                             "the serialisers take the code, detector off, its trim on the port"))
    finish("duty_converges", results)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def duty_never_flips(dut):
    results = []

    # A split beyond the code range, and a detector offset beyond the trim's reach
    for root, offset, seed, what in ((24.0, 2.0, 56, "a split zero at code +24"),
                                     (0.0, 150.0, 59, "a 150 mV detector offset")):
        duty = synthetic_duty(root_code=root, offset_mv=offset)
        byte = await write_side(dut, {"duty": duty}, seed)
        await byte.write(DUTY, 0x13)
        result = await byte.run_duty()
        byte.loop.cancel()
        results.append(check(result["fail"], "%s sets duty_fail after %d word clocks (trim %+d, straight %+d, "
                             "swapped %+d)" % (what, result["clocks"], result["trim"], result["straight"],
                                               result["swapped"])))
        results.append(check(result["code"] == -3 and duty_signed(int(dut.duty_code.value)) == -3,
                             "duty code stays -3 (register %+d, port %+d)"
                             % (result["code"], duty_signed(int(dut.duty_code.value)))))
    finish("duty_never_flips", results)
