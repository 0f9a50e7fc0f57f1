"""Analog side of the byte for the logic testbench, driven by a model view."""

import heapq
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.view import ViewError, read_view, validate  # noqa: E402
from writecal import DUTY_CODES, ZQ_CODES, validate_duty, validate_zq  # noqa: E402
from zss.prbs import prbs7  # noqa: E402

LANES = 9
WORD_PS = 2000
LCLK_PS = 500
PREAMBLE_UI = 24           # as long as the postamble, so a single word passes the capture
POSTAMBLE_UI = 24          # 12 strobe cycles after the last bit of a burst
PRBS = prbs7(127)

# First-lane figures by corner: strobe delay at code 0 (ps) and code range (UI)
DATASHEET = {
    "tt": (281.0, 1.75),
    "ss_0c": (398.0, 1.89),
    "ss_105c": (423.0, 2.08),
    "ff_0c": (227.0, 1.61),
    "ff_105c": (244.0, 1.77),
}


# Driver leg resistance by corner (ohm), pull-up and pull-down, from the driver's first sizing
LEG_OHM = {
    "tt": (290.0, 270.0),
    "ss_0c": (400.0, 372.0),
    "ss_105c": (395.0, 380.0),
    "ff_0c": (252.0, 236.0),
    "ff_105c": (262.0, 250.0),
}
VDD_MV = 700.0


class AnalogError(RuntimeError):
    pass


def synthetic_view(corner, offset_rise_mv=0.0, offset_fall_mv=0.0, trim_step_mv=2.0, eye_ui=0.9,
                   rise_less_fall_ps=3.0, dq_ps=15.0, ui_ps=125.0):
    """A view built from the first lane's datasheet figures, for use until recorded views exist."""
    if corner not in DATASHEET:
        raise ViewError("no datasheet figures for corner %r" % corner)
    delay0, range_ui = DATASHEET[corner]
    codes = np.arange(256)
    rise = delay0 + codes * range_ui * ui_ps / 255.0
    margin = (1.0 - eye_ui) / 2.0 * ui_ps
    magnitude = trim_step_mv * np.arange(64)
    return validate({
        "generator": "tb/analog.py synthetic view from the first lane's datasheet, %s" % corner,
        "corner": corner,
        "ui_ps": ui_ps,
        "strobe_rise_ps": rise.tolist(),
        "strobe_fall_ps": (rise - rise_less_fall_ps).tolist(),
        "dq_ps": dq_ps,
        "read_eye_ps": [margin, ui_ps - margin],
        "read_eye_1e15_ps": [margin + 0.1 * ui_ps, ui_ps - margin - 0.1 * ui_ps],
        "trim_mv": magnitude.tolist(),
        "trim_neg_mv": (-magnitude).tolist(),
        "offset_mv": {"rise": offset_rise_mv, "fall": offset_fall_mv},
        "noise_mv": 3.0,
    })


def synthetic_zq(corner="tt", resistor_ohm=400.0, offset_mv=12.0, trim_step_mv=2.0, noise_mv=3.0):
    """A ZQ section from ideal leg resistances: replicas at 1/8 width, eighths of a leg per code."""
    if corner not in LEG_OHM:
        raise ViewError("no leg resistance for corner %r" % corner)
    up_leg, down_leg = (8.0 * ohms for ohms in LEG_OHM[corner])
    eighths = np.arange(ZQ_CODES) / 8.0
    up_siemens = eighths / up_leg
    down_siemens = eighths / down_leg
    pad = VDD_MV * up_siemens / (up_siemens + 1.0 / resistor_ohm)
    total = up_siemens[:, None] + down_siemens[None, :]
    node = np.where(total > 0, VDD_MV * up_siemens[:, None] / np.where(total > 0, total, 1.0), VDD_MV / 2)
    magnitude = trim_step_mv * np.arange(64)
    return validate_zq({
        "resistor_ohm": resistor_ohm,
        "mid_mv": VDD_MV / 2,
        "up_pad_mv": pad.tolist(),
        "down_node_mv": node.tolist(),
        "offset_mv": offset_mv,
        "trim_mv": magnitude.tolist(),
        "trim_neg_mv": (-magnitude).tolist(),
        "noise_mv": noise_mv,
    })


def synthetic_duty(root_code=3.3, mv_per_code=1.4, offset_mv=22.0, trim_step_mv=1.5, noise_mv=1.0, tau_ns=10.0):
    """A duty section whose even/odd split crosses zero at root_code; 2.8 mV/ps and 0.5 ps a code by default."""
    codes = np.array(DUTY_CODES, dtype=float)
    straight = -mv_per_code * (codes - root_code)
    magnitude = trim_step_mv * np.arange(64)
    return validate_duty({
        "codes": list(DUTY_CODES),
        "straight_mv": straight.tolist(),
        "swapped_mv": (-straight).tolist(),
        "offset_mv": offset_mv,
        "trim_mv": magnitude.tolist(),
        "trim_neg_mv": (-magnitude).tolist(),
        "noise_mv": noise_mv,
        "tau_ns": tau_ns,
    })


def load_view(source):
    """A validated view from a JSON path, a dict, or a corner name for a synthetic view."""
    if isinstance(source, dict):
        return validate(source)
    if isinstance(source, str) and source in DATASHEET:
        return synthetic_view(source)
    return read_view(source)


def trim_offset_mv(view, trim):
    """Input-referred offset added by a signed trim code (-63..63)."""
    if not -63 <= trim <= 63:
        raise AnalogError("trim %d outside -63..63" % trim)
    return view["trim_neg_mv"][-trim] if trim < 0 else view["trim_mv"][trim]


def trim_code(signed):
    """The 7-bit register form (bit 6 the negative sign) of a signed trim."""
    return (0x40 | -signed) if signed < 0 else signed


def trim_signed(code):
    """The signed trim of a 7-bit register code."""
    magnitude = code & 0x3F
    return -magnitude if code & 0x40 else magnitude


def ui_in_codes(view):
    """Codes in one UI, from the mean step of the rising strobe delay."""
    rise = view["strobe_rise_ps"]
    return int(round(view["ui_ps"] * 255.0 / (rise[255] - rise[0])))


def sampled_bit_index(view, instant_ps, skew_ps):
    """The DQ bit a sample at this instant sees, and its phase within that bit (ps)."""
    offset = instant_ps - skew_ps - view["dq_ps"]
    bit = math.floor(offset / view["ui_ps"])
    return bit, offset - bit * view["ui_ps"]


def code_passes(view, code, skew_ps):
    """Whether both slicers sample inside the read eye at this code, as a training trial sees it."""
    left, right = view["read_eye_ps"]
    for table, crossing in (("strobe_rise_ps", 0.0), ("strobe_fall_ps", view["ui_ps"])):
        _, phase = sampled_bit_index(view, crossing + view[table][code], skew_ps)
        if not left <= phase <= right:
            return False
    return True


def centre_error_ui(view, code, skew_ps):
    """Mean sampling instant of both slicers at this code against the centre of the read eye, in UI."""
    ui = view["ui_ps"]
    centre = sum(view["read_eye_ps"]) / 2.0
    errors = []
    for table, crossing in (("strobe_rise_ps", 0.0), ("strobe_fall_ps", ui)):
        _, phase = sampled_bit_index(view, crossing + view[table][code], skew_ps)
        errors.append((phase - centre + ui / 2.0) % ui - ui / 2.0)
    return sum(errors) / 2.0 / ui


class Memory:
    """The memory die: read bursts at a fixed latency, PRBS7 on every lane during training reads."""

    def __init__(self, ui_ps, strobe_offset_ps, latency_ps, seed):
        self.ui = ui_ps
        self.strobe_offset = strobe_offset_ps
        self.latency = latency_ps
        self.rng = np.random.default_rng(seed)
        self.words = []                 # queued read words, each 9 lane words of 16 bits
        self.bursts = []                # [first bit, end bit, lane bits (9 x n) or None for PRBS]
        self.training_end = None
        self.flips = set()              # (lane, PRBS bit index) sent inverted
        self.stuck_from = None          # strobe parked from this time on, whatever is asked
        self.reads = 0

    def first_bit(self, command_ps):
        """First bit of a burst commanded at this word clock edge, on a rising strobe crossing.

        The strobe offset delays the whole burst against the word clock, as the memory's access time does.
        """
        bit = math.ceil((command_ps + self.latency) / self.ui)
        return bit + (bit & 1)

    def read(self, command_ps):
        lanes = self.words.pop(0) if self.words else self.rng.integers(0, 1 << 16, LANES).tolist()
        bits = np.array([[(word >> beat) & 1 for beat in range(16)] for word in lanes], dtype=np.int8)
        first = self.first_bit(command_ps)
        self.bursts.append([first, first + 16, bits])
        self.reads += 1

    def train(self, command_ps, active):
        """Extend the PRBS stream by one word while the training read is asked for."""
        if active and self.training_end is None:
            first = self.first_bit(command_ps)
            self.training_end = first + 16
            self.bursts.append([first, first + 16, None])
        elif active:
            self.training_end += 16
            self.bursts[self.training_burst()][1] = self.training_end
        elif self.training_end is not None:
            self.training_end = None

    def training_burst(self):
        for index in range(len(self.bursts) - 1, -1, -1):
            if self.bursts[index][2] is None:
                return index
        raise AnalogError("no training burst")

    def bit(self, lane, index):
        """The bit the memory drives on a lane, or None where it drives no burst."""
        for first, end, bits in self.bursts:
            if first <= index < end:
                if bits is None:
                    position = index - first
                    value = int(PRBS[position % 127])
                    return value ^ 1 if (lane, position) in self.flips else value
                return int(bits[lane][index - first])
        return None

    def strobe_toggles(self, crossing, time_ps):
        """Whether RDQS crosses at crossing k (rising at even k)."""
        if self.stuck_from is not None and time_ps >= self.stuck_from:
            return False
        for first, end, _ in self.bursts:
            if first - PREAMBLE_UI <= crossing < end + POSTAMBLE_UI:
                return True
        return False

    def forget_before(self, crossing):
        self.bursts = [burst for burst in self.bursts if burst[1] + POSTAMBLE_UI > crossing]


class Analog:
    """Strobe receiver, delay lines, slicers, dividers and 1:2 stages of the nine lanes.

    plan() is called once a word clock period with the logic's outputs of that period and
    schedules every strobe-domain edge that follows from them; due() hands back the edges in
    time order, as rclk and rd_q of all lanes.
    """

    def __init__(self, view, skews_ps, seed=1, strobe_offset_ps=0, latency_ps=4000, lclk_offset_ps=130):
        self.view = view
        if len(skews_ps) != LANES:
            raise AnalogError("need %d skews, got %d" % (LANES, len(skews_ps)))
        self.skews = [float(skew) for skew in skews_ps]
        self.ui = view["ui_ps"]
        self.rise = view["strobe_rise_ps"]
        self.fall = view["strobe_fall_ps"]
        self.eye = view["read_eye_ps"]
        self.rng = np.random.default_rng(seed)
        self.memory = Memory(self.ui, strobe_offset_ps, latency_ps, seed + 1)
        self.strobe_offset = strobe_offset_ps
        self.lclk_offset = lclk_offset_ps
        self.lclk_running = True
        self.delay_shift_ps = 0.0       # extra strobe delay, as from a change of temperature
        self.offsets = [(view["offset_mv"]["rise"], view["offset_mv"]["fall"])] * LANES
        self.tables = None              # per lane, rise and fall offsets (mV) at trims -63..63
        self.divider = [0] * LANES
        self.samples = [[] for _ in range(LANES)]
        self.ready = [None] * LANES
        self.last_event = [0] * LANES
        self.events = []
        self.sequence = 0
        self.rclk = 0
        self.q = 0
        self.next_crossing = None
        self.next_lclk = None
        self.decisions = 0

    # Slicer behaviour

    def decision(self, lane, slicer, trim):
        """Slicer decision with its input tied to Vref: 1 when offset, trim and noise sum above 0.

        The offset at the trim comes from the lane's own table where tables are set, else from the
        view's trim table and the lane's untrimmed offset.
        """
        if self.tables is not None:
            offset = self.tables[lane][slicer][trim + 63]
        else:
            offset = self.offsets[lane][slicer] + trim_offset_mv(self.view, trim)
        self.decisions += 1
        return int(offset + self.view["noise_mv"] * self.rng.standard_normal() > 0.0)

    def sample(self, lane, instant_ps):
        """Sampled DQ bit: the bit sent when the instant lies in the read eye, else a random bit.

        The strobe offset moves DQ with RDQS, as both leave the memory together.
        """
        bit, phase = sampled_bit_index(self.view, instant_ps - self.strobe_offset, self.skews[lane])
        value = self.memory.bit(lane, bit)
        if value is None or not self.eye[0] <= phase <= self.eye[1]:
            return int(self.rng.integers(0, 2))
        return value

    # Edge scheduling

    def schedule(self, lane, time_ps, level, q):
        # Keep each lane's edges in order when a code change shortens the delay
        time_ps = max(int(round(time_ps)), self.last_event[lane] + 1)
        self.last_event[lane] = time_ps
        self.sequence += 1
        heapq.heappush(self.events, (time_ps, self.sequence, lane, level, q))

    def receiver_edge(self, time_ps, rising, state, lclk):
        """One edge out of the strobe receiver, from RDQS or, in calibration, from lclk."""
        for lane in range(LANES):
            code = state["codes"][lane]
            delay = (self.rise if rising else self.fall)[code] + self.delay_shift_ps
            if lclk:
                trim = state["trim_rise" if rising else "trim_fall"][lane]
                value = self.decision(lane, 0 if rising else 1, trim)
            else:
                value = self.sample(lane, time_ps + delay)
            if not rising:
                self.samples[lane].append(value)
                continue
            if state["div_rst"]:
                self.samples[lane] = []
                continue
            self.divider[lane] ^= 1
            if self.divider[lane]:
                complete = self.samples[lane]
                self.ready[lane] = complete if len(complete) == 4 else None
                self.samples[lane] = [value]
                self.schedule(lane, time_ps + delay, 1, None)
            else:
                self.samples[lane].append(value)
                q = self.ready[lane]
                self.ready[lane] = None
                self.schedule(lane, time_ps + delay, 0, q)

    def plan(self, start_ps, end_ps, state):
        """Schedule the strobe edges of [start, end) from the logic's outputs of that period.

        state holds codes[9], trim_rise[9], trim_fall[9] (signed), cal, div_rst, mem_rd and
        mem_train_rd, as the logic drives them during the period.
        """
        if state["mem_rd"]:
            self.memory.read(start_ps + WORD_PS)
        self.memory.train(start_ps + WORD_PS, state["mem_train_rd"])

        # Hold the dividers low while the logic resets them, dropping the edges still in the lines
        if state["div_rst"]:
            self.events = [event for event in self.events if event[0] < start_ps]
            heapq.heapify(self.events)
            for lane in range(LANES):
                self.last_event[lane] = min(self.last_event[lane], start_ps - 1)
                if self.divider[lane] or self.rclk >> lane & 1:
                    self.divider[lane] = 0
                    self.schedule(lane, start_ps, 0, None)
                self.samples[lane] = []
                self.ready[lane] = None

        edges = []
        if state["cal"]:
            if self.lclk_running:
                first = math.ceil((start_ps - self.lclk_offset) / (LCLK_PS / 2))
                time = self.lclk_offset + first * LCLK_PS / 2
                while time < end_ps:
                    edges.append((time, first % 2 == 0, True))
                    first += 1
                    time = self.lclk_offset + first * LCLK_PS / 2
        else:
            first = math.ceil((start_ps - self.strobe_offset) / self.ui)
            time = self.strobe_offset + first * self.ui
            while time < end_ps:
                if self.memory.strobe_toggles(first, time):
                    edges.append((time, first % 2 == 0, False))
                first += 1
                time = self.strobe_offset + first * self.ui
            self.memory.forget_before(first - 64)
        for time, rising, lclk in edges:
            self.receiver_edge(time, rising, state, lclk)

    def due(self, until_ps):
        """Pop the edges up to this time: a list of (time, rclk vector, rd_q vector)."""
        out = []
        while self.events and self.events[0][0] < until_ps:
            time = self.events[0][0]
            while self.events and self.events[0][0] == time:
                _, _, lane, level, q = heapq.heappop(self.events)
                if q is not None:
                    nibble = q[0] | q[1] << 1 | q[2] << 2 | q[3] << 3
                    self.q = (self.q & ~(0xF << 4 * lane)) | nibble << 4 * lane
                self.rclk = (self.rclk & ~(1 << lane)) | level << lane
            out.append((time, self.rclk, self.q))
        return out
