"""Latency cases of the byte"""

import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from analog import LANES, load_view
from harness import Byte, now_ps, say
from training import train

# Strobe-to-word-clock offsets one strobe period apart over a word clock, since the wait for the word
# register moves with the offset; skew and seed of the logic bench's read case. Every lane takes the
# same skew, so that all nine train alike and load together.
OFFSETS_PS = tuple(range(0, 2000, 250))
SKEW_PS = 12.0
SEED = 40
WRITE_WORDS = 3
SINGLE_READS = 2
STREAM_READS = 3
READ_LIMIT_CYCLES = 60


def store(name, value):
    path = Path(os.environ["ZSS_LATENCY_OUT"])
    results = json.loads(path.read_text()) if path.exists() else {}
    results[name] = value
    path.write_text(json.dumps(results))


async def after_rising(clock, register, samples):
    """Each rising edge of clock with the value that register holds after it, read at the falling edge."""
    while True:
        await RisingEdge(clock)
        edge = now_ps()
        await FallingEdge(clock)
        samples.append((edge, int(register.value)))


@cocotb.test()
async def write_latency(dut):
    view = load_view(os.environ["ZSS_LATENCY_VIEW"])
    byte = Byte(dut, view, [0.0] * LANES, seed=SEED)
    await byte.start()
    rng = random.Random(SEED)
    words = [rng.getrandbits(128) for _ in range(WRITE_WORDS)]
    launches = []
    monitor = cocotb.start_soon(after_rising(dut.ph180, dut.wr_nibble, launches))

    # Put each word on the port after an edge, so that the next edge takes it
    await RisingEdge(dut.wclk)
    taken = []
    for word in words:
        dut.wr_data.value = word
        dut.wr_valid.value = 1
        await RisingEdge(dut.wclk)
        taken.append(now_ps())
    dut.wr_valid.value = 0
    dut.wr_data.value = 0
    await byte.cycles(6)
    monitor.cancel()
    byte.loop.cancel()
    say("write: %d words taken at %s ps, %d ph180 edges recorded" % (len(words), taken, len(launches)))
    store("write", {"words": words, "taken_ps": taken, "launches": launches})


async def read_one_by_one(byte, words):
    """Each word as its own burst: the next read waits until the last one has returned."""
    for word in words:
        count = len(byte.reads) + 1
        await byte.read_words([word])
        got = await byte.wait_reads(count, READ_LIMIT_CYCLES)
        if len(got) < count:
            raise AssertionError("a single read did not return within %d word clocks" % READ_LIMIT_CYCLES)
        await byte.cycles(20)


@cocotb.test(timeout_time=800, timeout_unit="us")
async def read_latency(dut):
    view = load_view(os.environ["ZSS_LATENCY_VIEW"])
    rng = random.Random(SEED)
    runs = []
    for offset in OFFSETS_PS:
        say("read: training with the strobe %d ps after the word clock" % offset)
        byte = Byte(dut, view, [SKEW_PS] * LANES, seed=SEED, strobe_offset_ps=offset)
        await byte.start()
        codes = await train(byte)
        if not codes["flags"]["train_done"]:
            raise AssertionError("training failed at offset %d ps: %s" % (offset, codes["flags"]))

        # Log the strobe-domain edges and the bursts from here on
        analog = byte.analog
        events, bursts = [], []
        due, read = analog.due, analog.memory.read

        def logged_due(until, due=due, events=events):
            out = due(until)
            events.extend(out)
            return out

        def logged_read(command_ps, read=read, memory=analog.memory, bursts=bursts):
            read(command_ps)
            first, _, bits = memory.bursts[-1]
            bursts.append({"first_ps": first * memory.ui + memory.strobe_offset,
                           "lanes": [sum(int(bit) << beat for beat, bit in enumerate(lane)) for lane in bits]})

        analog.due = logged_due
        analog.memory.read = logged_read
        loads = []
        monitor = cocotb.start_soon(after_rising(dut.wclk, dut.dut.capture.word, loads))

        # Read single words, then a stream of back-to-back words
        single = [[rng.getrandbits(16) for _ in range(LANES)] for _ in range(SINGLE_READS)]
        stream = [[rng.getrandbits(16) for _ in range(LANES)] for _ in range(STREAM_READS)]
        await read_one_by_one(byte, single)
        count = len(byte.reads) + len(stream)
        await byte.read_words(stream)
        await byte.wait_reads(count, READ_LIMIT_CYCLES)
        await byte.cycles(20)
        monitor.cancel()
        byte.loop.cancel()

        returned = [value for _, value in byte.reads]
        expected = [sum(lanes[lane] << 16 * lane for lane in range(8)) for lanes in single + stream]
        say("read: offset %d ps, phase %d, word latency %d, codes %s, %d of %d words returned right"
            % (offset, codes["capture_phase"], codes["word_latency"], codes["delay_codes"],
               sum(a == b for a, b in zip(returned, expected)), len(expected)))
        runs.append({"offset_ps": offset, "capture_phase": codes["capture_phase"],
                     "word_latency": codes["word_latency"], "delay_codes": codes["delay_codes"],
                     "slips": codes["slip"], "returned_right": returned == expected,
                     "bursts": bursts, "events": events, "loads": loads})
    store("read", runs)
