"""Testbench harness of zss_byte: APB, controller ports and the analog side of tb/analog.py."""

import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

TB = Path(__file__).resolve().parent
if str(TB) not in sys.path:
    sys.path.insert(0, str(TB))

from analog import LANES, WORD_PS, Analog, trim_signed  # noqa: E402
from writecal import DutyDetector, ZqComparator, duty_signed, twos_signed  # noqa: E402

CONTROL, COMMAND, STATUS, CAL_FAIL = 0x00, 0x04, 0x08, 0x0C
DRIVE, TIMEOUT, UI_CODES, LATENCY, CLOCKS, LANE_FAIL, DUTY = 0x10, 0x14, 0x18, 0x1C, 0x20, 0x24, 0x28
LANE, TRIM, PRBS = 0x40, 0x80, 0xC0

START_CAL, START_TRAIN, START_RECENTRE, CLEAR_FLAGS, CLEAR_PRBS, START_ZQ, START_DUTY = 1, 2, 4, 8, 16, 32, 64

STATUS_BITS = ("cal_busy", "train_busy", "cal_due", "read_during_cal", "strobe_timeout", "train_done",
               "train_fail", "cal_fail", "zq_busy", "zq_fail", "duty_busy", "duty_fail")

# Longest sequences in word clocks, with margin: ZQ about 1050, duty about 1760
ZQ_LIMIT_CYCLES = 1500
DUTY_LIMIT_CYCLES = 2500


def say(text):
    print(text, flush=True)


def now_ps():
    return int(get_sim_time("ps"))


def flags(status):
    return {name: bool(status >> index & 1) for index, name in enumerate(STATUS_BITS)}


class Byte:
    """The byte with its analog side; start() resets it and runs the strobe edges."""

    def __init__(self, dut, view, skews_ps, seed=1, strobe_offset_ps=0, latency_ps=4000, writecal=None):
        self.dut = dut
        self.view = view
        self.analog = Analog(view, skews_ps, seed, strobe_offset_ps, latency_ps)
        writecal = writecal or {}
        self.zq = ZqComparator(writecal["zq"], seed + 7) if "zq" in writecal else None
        self.duty = DutyDetector(writecal["duty"], seed + 8) if "duty" in writecal else None
        self.cycle = 0
        self.reads = []
        self.loop = None

    # Clocked harness

    def state(self):
        dut = self.dut
        codes = int(dut.dly_code.value)
        rise = int(dut.trim_rise.value)
        fall = int(dut.trim_fall.value)
        return {
            "codes": [codes >> 8 * lane & 0xFF for lane in range(LANES)],
            "trim_rise": [trim_signed(rise >> 7 * lane & 0x7F) for lane in range(LANES)],
            "trim_fall": [trim_signed(fall >> 7 * lane & 0x7F) for lane in range(LANES)],
            "cal": int(dut.cal.value),
            "div_rst": int(dut.div_rst.value),
            "mem_rd": int(dut.mem_rd.value),
            "mem_train_rd": int(dut.mem_train_rd.value),
        }

    async def run_analog(self):
        """Once a word clock, just after its edge: plan the strobe edges, then drive them."""
        dut = self.dut
        await RisingEdge(dut.wclk)
        await Timer(1, unit="ps")
        while True:
            start = now_ps()
            self.cycle += 1
            if int(dut.rd_valid.value):
                self.reads.append((self.cycle, int(dut.rd_data.value)))
            self.analog.plan(start, start + WORD_PS, self.state())
            self.write_side()
            for time, rclk, q in self.analog.due(start + WORD_PS):
                if time > now_ps():
                    await Timer(time - now_ps(), unit="ps")
                dut.rclk.value = rclk
                dut.rd_q.value = q
            await Timer(start + WORD_PS - now_ps(), unit="ps")

    def write_side(self):
        """ZQ comparator and duty detector outputs for this word clock, from the codes after its edge."""
        dut = self.dut
        if self.zq is not None:
            dut.zq_cmp.value = self.zq.decide(int(dut.zq_en.value), int(dut.zq_cal.value), int(dut.zq_sel.value),
                                              int(dut.zq_up.value), int(dut.zq_down.value),
                                              int(dut.zq_trim.value))
        if self.duty is not None:
            dut.dcdet_q.value = self.duty.step(int(dut.dcdet_en.value), int(dut.dcdet_swap.value),
                                               duty_signed(int(dut.duty_code.value)), int(dut.dcdet_cal.value),
                                               trim_signed(int(dut.dcdet_trim.value)))

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        for _ in range(reset_cycles):
            await RisingEdge(dut.wclk)
        self.loop = cocotb.start_soon(self.run_analog())
        await RisingEdge(dut.wclk)
        dut.rst_n.value = 1
        for _ in range(2):
            await RisingEdge(dut.wclk)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.wclk)

    # APB

    async def transfer(self, address, data=None):
        """One APB transfer, a write when data is given; the read data and pslverr."""
        dut = self.dut
        await RisingEdge(dut.wclk)
        dut.psel.value = 1
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        dut.penable.value = 0
        await RisingEdge(dut.wclk)
        dut.penable.value = 1
        await FallingEdge(dut.wclk)
        value = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        await RisingEdge(dut.wclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value, error

    async def write(self, address, data):
        return (await self.transfer(address, data))[1]

    async def read(self, address, with_error=False):
        value, error = await self.transfer(address)
        return (value, error) if with_error else value

    async def status(self):
        return flags(await self.read(STATUS))

    async def command(self, bits):
        await self.write(COMMAND, bits)

    async def wait_status(self, names, limit_cycles, poll=8):
        """Poll STATUS until one of the named flags is set; the flags, or None at the limit."""
        start = self.cycle
        while self.cycle - start < limit_cycles:
            state = await self.status()
            if any(state[name] for name in names):
                return state
            await self.cycles(poll)
        return None

    async def wait_clear(self, name, limit_cycles, poll=8):
        """Poll STATUS until the named flag is clear; the flags, or None at the limit."""
        start = self.cycle
        while self.cycle - start < limit_cycles:
            state = await self.status()
            if not state[name]:
                return state
            await self.cycles(poll)
        return None

    async def wait_idle(self, limit_cycles):
        start = self.cycle
        while self.cycle - start < limit_cycles:
            state = await self.status()
            if not state["cal_busy"] and not state["train_busy"]:
                return state
            await self.cycles(4)
        return None

    # Codes

    async def codes(self):
        """Every code the logic holds, read over APB."""
        result = {"delay_codes": [], "slip": [], "vref_code": [], "trim_rise": [], "trim_fall": [],
                  "widths": []}
        for lane in range(LANES):
            value = await self.read(LANE + 4 * lane)
            result["delay_codes"].append(value & 0xFF)
            result["slip"].append(value >> 8 & 0xF)
            result["vref_code"].append(value >> 12 & 0x3F)
            value = await self.read(TRIM + 4 * lane)
            result["trim_rise"].append(trim_signed(value & 0x7F))
            result["trim_fall"].append(trim_signed(value >> 8 & 0x7F))
            result["widths"].append(value >> 16 & 0xFF)
        cal_fail = await self.read(CAL_FAIL)
        result["cal_fail_rise"] = [bool(cal_fail >> 2 * lane & 1) for lane in range(LANES)]
        result["cal_fail_fall"] = [bool(cal_fail >> 2 * lane + 1 & 1) for lane in range(LANES)]
        latency = await self.read(LATENCY)
        result["word_latency"] = latency >> 8 & 0xF
        result["capture_phase"] = latency >> 12 & 3
        clocks = await self.read(CLOCKS)
        result["training_clocks"] = clocks & 0xFFFF
        result["recentre_clocks"] = clocks >> 16
        result["lane_fail"] = await self.read(LANE_FAIL)
        return result

    async def set_lane(self, lane, delay=None, slip=None, vref=None):
        value = await self.read(LANE + 4 * lane)
        if delay is not None:
            value = value & ~0xFF | delay
        if slip is not None:
            value = value & ~0xF00 | slip << 8
        if vref is not None:
            value = value & ~0x3F000 | vref << 12
        await self.write(LANE + 4 * lane, value)

    async def drive_codes(self):
        """Pull-up and pull-down codes and the ZQ comparator trim, read over APB."""
        value = await self.read(DRIVE)
        return value & 0x7F, value >> 8 & 0x7F, trim_signed(value >> 16 & 0x7F)

    async def duty_codes(self):
        """Duty code, the lowest codes of the straight and swapped searches and the detector's trim, read
        over APB."""
        value = await self.read(DUTY)
        return (duty_signed(value & 0x1F), twos_signed(value >> 8 & 0x3F, 6), twos_signed(value >> 16 & 0x3F, 6),
                trim_signed(value >> 24 & 0x7F))

    async def run_zq(self, limit_cycles=ZQ_LIMIT_CYCLES):
        """Start the ZQ calibration and wait for it; its results as read back."""
        start = self.cycle
        await self.command(START_ZQ)
        state = await self.wait_clear("zq_busy", limit_cycles, poll=2)
        if state is None:
            raise AssertionError("the ZQ calibration did not end within %d word clocks" % limit_cycles)
        clocks = self.cycle - start
        up, down, trim = await self.drive_codes()
        return {"up": up, "down": down, "trim": trim, "fail": state["zq_fail"], "clocks": clocks}

    async def run_duty(self, limit_cycles=DUTY_LIMIT_CYCLES):
        """Start the duty trim and wait for it; its results as read back."""
        start = self.cycle
        await self.command(START_DUTY)
        state = await self.wait_clear("duty_busy", limit_cycles, poll=2)
        if state is None:
            raise AssertionError("the duty trim did not end within %d word clocks" % limit_cycles)
        clocks = self.cycle - start
        code, straight, swapped, trim = await self.duty_codes()
        return {"code": code, "straight": straight, "swapped": swapped, "trim": trim, "fail": state["duty_fail"],
                "clocks": clocks}

    # Controller ports

    async def read_words(self, words, gap=0):
        """Queue the memory's words and issue one read command for each."""
        dut = self.dut
        for word in words:
            self.analog.memory.words.append(list(word))
        for _ in words:
            await RisingEdge(dut.wclk)
            dut.rd_req.value = 1
            await RisingEdge(dut.wclk)
            dut.rd_req.value = 0
            for _ in range(gap):
                await RisingEdge(dut.wclk)

    async def wait_reads(self, count, limit_cycles):
        start = self.cycle
        while len(self.reads) < count and self.cycle - start < limit_cycles:
            await RisingEdge(self.dut.wclk)
        return self.reads[:count]
