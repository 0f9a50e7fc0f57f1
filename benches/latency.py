#!/usr/bin/env python3
# Read and write latency

import json
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT), str(HERE)]

import blocks  # noqa: E402
import lanedecks  # noqa: E402
from lanedecks import START, STROBE, UI  # noqa: E402
from zss import measure, ngspice  # noqa: E402
from zss.prbs import prbs7  # noqa: E402
from zss.stimulus import pwl_bits, pwl_clock, pwl_line  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

WORD_BITS = 16
NIBBLE_BITS = 4
READ_CODE = 255
MEMORY_EDGE = 20e-12

# Strobe periods before the word's first bit. The die's preamble is 12, and any even count leaves the
# divider in the same state at the first bit. Four let the first delayed strobe edge, 5.5 UI late at
# code 255, reach the slicers before the word's first bit has passed.
PREAMBLE_PERIODS = 4

# Strobe-domain time after the first bit that the read deck covers: 16 bits, half a strobe period to
# the 1:2 stage, up to a whole divided period to the next rclk edge, and rclk's own delay
READ_SPAN = 24 * UI

# Write bits: idle low, a nibble that starts high, a run of ones, a nibble that starts low. Only the
# first bit of each timed nibble counts, and the pad crosses within its UI.
WRITE_BITS = [0] * 4 + [1, 0, 1, 1] + [1] * 4 + [0, 1, 0, 0] + [0] * 4
WRITE_STARTS = ((4, +1), (12, -1))

LOGIC_MODULE = "latency_cases"

# The logic's flow constraints, whose windows for the quarter-rate bits the read deck's change times must lie in
CONSTRAINTS = ROOT / "flow" / "zss_byte.sdc"

# A burst's nibbles reach the logic within this time of its first bit at the pad: the strobe path
# (under 0.8 ns), 16 bits (2 ns) and a divided strobe period, with room to spare
BURST_SPAN_PS = 4000

# Lanes trained alike take a burst's word at the same rclk edge, within half a divided strobe period
LANE_SPREAD_PS = 250


class LatencyError(measure.MeasurementError):
    pass


def say(text):
    print(text, flush=True)


# Measurements

def bits_of(nibbles):
    """The bit stream of a sequence of 4-bit values, bit 0 of each first."""
    stream = []
    for value in nibbles:
        if int(value) != value or not 0 <= value < 16:
            raise LatencyError("nibble %r is not a 4-bit value" % (value,))
        stream += [(int(value) >> bit) & 1 for bit in range(NIBBLE_BITS)]
    return stream


def word_starts(nibbles, word):
    """Positions of a word's first bit in the stream that a sequence of nibbles carries, wherever it is found."""
    word = [int(bit) for bit in word]
    if len(word) != WORD_BITS or any(bit not in (0, 1) for bit in word):
        raise LatencyError("a word is 16 bits of 0 and 1")
    stream = bits_of(nibbles)
    return [start for start in range(len(stream) - WORD_BITS + 1) if stream[start:start + WORD_BITS] == word]


def find_word(nibbles, word):
    """Position of a word's first bit in the stream that a sequence of nibbles carries.

    The word must appear exactly once, so a missing, garbled or ambiguous stream fails.
    """
    found = word_starts(nibbles, word)
    if len(found) != 1:
        raise LatencyError("the word %s is in the stream %d times" % ("".join(map(str, word)), len(found)))
    return found[0]


def word_bits(value):
    return [(int(value) >> beat) & 1 for beat in range(WORD_BITS)]


def first_crossing(times, values, level, direction, after):
    """The first crossing of level in one direction after a given time."""
    found = measure.crossings(times, values, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise LatencyError("no %s crossing of %.3g V after %.1f ps"
                           % ("rising" if direction > 0 else "falling", level, after * 1e12))
    return float(found[0])


def nearest(edges, target, tolerance):
    """The edge nearest a nominal time, which must lie within tolerance of it."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise LatencyError("no edges")
    edge = float(edges[np.argmin(np.abs(edges - target))])
    if abs(edge - target) > tolerance:
        raise LatencyError("no edge within %.1f ps of %.1f ps" % (tolerance * 1e12, target * 1e12))
    return edge


def paired_source(sources, outputs, output):
    """The source edge that caused an output edge, by count: both lists start from a parked state.

    Every pair must show the same delay within half a UI, so that an edge missed or added on
    either side fails rather than shifts the pairing.
    """
    sources = np.asarray(sources, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size == 0 or outputs.size > sources.size:
        raise LatencyError("%d output edges for %d source edges" % (outputs.size, sources.size))
    delays = outputs - sources[:outputs.size]
    if np.ptp(delays) > UI / 2 or delays.min() <= 0:
        raise LatencyError("output edges do not follow their sources: delays %.1f to %.1f ps"
                           % (delays.min() * 1e12, delays.max() * 1e12))
    index = int(np.argmin(np.abs(outputs - output)))
    if abs(outputs[index] - output) > 1e-15:
        raise LatencyError("%.1f ps is not one of the output edges" % (output * 1e12))
    return float(sources[index])


def whole_ui(interval, ui=UI, tolerance=0.05):
    """An interval as a whole count of UI, which it must be within tolerance."""
    count = int(round(interval / ui))
    if abs(interval / ui - count) > tolerance:
        raise LatencyError("%.2f UI is not a whole count of UI" % (interval / ui))
    return count


def mid_bit_skew(rise_delay, fall_delay, ui=UI):
    """DQ launch after RDQS at the die that puts both slicers' clocks in the middle of a bit, in (-ui/2, ui/2]."""
    if not (rise_delay > 0 and fall_delay > 0):
        raise LatencyError("strobe delays must be positive")
    skew = ((rise_delay + fall_delay) / 2 - ui / 2) % ui
    return skew - ui if skew > ui / 2 else skew


def constraint_windows(text):
    """The windows (earliest, latest), in seconds after the rising rclk edge, in which the flow constraints
    let q0 to q3 change: the line `set bit_changes {{e0 l0} {e1 l1} {e2 l2} {e3 l3}}` in ps."""
    lines = [line for line in text.splitlines() if line.split()[:2] == ["set", "bit_changes"]]
    if len(lines) != 1:
        raise LatencyError("the constraints set bit_changes %d times" % len(lines))
    match = re.fullmatch(r"set bit_changes \{((?:\s*\{-?[0-9.]+ -?[0-9.]+\})+)\s*\}\s*", lines[0].strip())
    if not match:
        raise LatencyError("bit_changes not read: %r" % lines[0])
    windows = [(float(low) * 1e-12, float(high) * 1e-12)
               for low, high in re.findall(r"\{(-?[0-9.]+) (-?[0-9.]+)\}", match.group(1))]
    if len(windows) != NIBBLE_BITS or any(low >= high for low, high in windows):
        raise LatencyError("bit_changes holds %s, not four windows of q0 to q3" % (windows,))
    return windows


def change_delays(changes, edges, period):
    """Each change's time after the latest rclk edge at or before it. Changes before the first edge or
    a period or more after their edge belong to no counted edge and are left out."""
    changes = np.sort(np.asarray(changes, dtype=float))
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size == 0:
        raise LatencyError("no rclk edges")
    index = np.searchsorted(edges, changes, side="right") - 1
    kept = index >= 0
    delays = changes[kept] - edges[index[kept]]
    return delays[delays < period]


def bit_windows(changes_by_bit, edges, period=2 * STROBE):
    """(earliest, latest) change of each rd_q bit, from its change times, after the rising rclk edge before it."""
    found = []
    for index, changes in enumerate(changes_by_bit):
        delays = change_delays(changes, edges, period)
        if delays.size == 0:
            raise LatencyError("q%d does not change after the rclk edges" % index)
        found.append((float(delays.min()), float(delays.max())))
    return found


def window_margin(found, windows):
    """Least distance of the change times inside the constraint windows; negative where one lies outside."""
    if len(found) != len(windows):
        raise LatencyError("%d bits measured for %d windows" % (len(found), len(windows)))
    return min(min(early - low, high - late) for (early, late), (low, high) in zip(found, windows))


def worst(cases):
    """The label and value of the largest of (label, value) cases."""
    cases = list(cases)
    if not cases:
        raise LatencyError("no cases to pick a worst from")
    values = [value for _, value in cases]
    if not all(np.isfinite(values)):
        raise LatencyError("a case has no finite value")
    return cases[int(np.argmax(values))]


# Logic counts in Icarus

def rising_nibbles(events, lane):
    """(time, nibble) of one lane at each rising rclk edge, from (time, rclk vector, rd_q vector) events."""
    previous = 0
    taken = []
    for time_ps, rclk, q in events:
        if (rclk >> lane) & 1 and not (previous >> lane) & 1:
            taken.append((time_ps, (q >> NIBBLE_BITS * lane) & 0xF))
        previous = rclk
    return taken


def taking_edges(taken, word, after, span=BURST_SPAN_PS):
    """Times of the rclk edges whose nibble completes the word, one for each place where the word is
    found among the nibbles taken within a span after a time. Later words and training data could
    repeat a 16-bit word, so the search stops at the end of the burst's span."""
    later = [(time_ps, value) for time_ps, value in taken if after < time_ps <= after + span]
    starts = word_starts([value for _, value in later], word)
    return sorted({later[(start + WORD_BITS - 1) // NIBBLE_BITS][0] for start in starts})


def taking_edge(taken, word, after, span=BURST_SPAN_PS):
    """Time of the rclk edge whose nibble completes the word. Every place where the word is found must end
    in that one nibble, so a word found at two places one nibble or more apart fails."""
    edges = taking_edges(taken, word, after, span)
    if len(edges) != 1:
        raise LatencyError("the word %s is in the stream %d times" % ("".join(map(str, word)), len(edges)))
    return edges[0]


def burst_edges(candidates, tolerance=LANE_SPREAD_PS):
    """One taking edge for each lane of a burst, from each lane's candidate edges.

    A word whose bits repeat every nibble (0x8888, say) can also be found one nibble off when the bits
    around it continue the pattern. Every lane of a burst trains alike, so such a lane takes the
    candidate within the tolerance of the median of the lanes that find their word once. A lane with no
    candidate or more than one there, or a burst in which no lane finds its word once, fails.
    """
    if any(not edges for edges in candidates):
        raise LatencyError("a lane's word is not in its stream")
    single = [edges[0] for edges in candidates if len(edges) == 1]
    if not single:
        raise LatencyError("no lane finds its word exactly once")
    reference = float(np.median(single))
    chosen = []
    for edges in candidates:
        near = [edge for edge in edges if abs(edge - reference) <= tolerance]
        if len(near) != 1:
            raise LatencyError("a lane finds its word at %s, %d of them within %g ps of the other lanes' %g ps"
                               % (edges, len(near), tolerance, reference))
        chosen.append(near[0])
    return chosen


def load_time(loads, expected, after):
    """The first word clock edge after a time at which the word register holds the expected word."""
    for time_ps, value in loads:
        if time_ps > after and value == expected:
            return time_ps
    raise LatencyError("the word register never holds %x after %d ps" % (expected, after))


def count_between(edges, first, last):
    return sum(1 for edge in edges if first < edge <= last)


def read_cycles(run, lanes=9):
    """For each word read in one logic run: the time from the earliest lane's rclk edge that completes
    the word to the word clock edge that loads the word register, and the edges counted between."""
    events = [tuple(event) for event in run["events"]]
    taken = [rising_nibbles(events, lane) for lane in range(lanes)]
    words = []
    for burst in run["bursts"]:
        expected = sum(value << WORD_BITS * lane for lane, value in enumerate(burst["lanes"]))
        edges = burst_edges([taking_edges(taken[lane], word_bits(burst["lanes"][lane]), burst["first_ps"])
                             for lane in range(lanes)])
        loaded = load_time([tuple(load) for load in run["loads"]], expected, burst["first_ps"])
        first = min(edges)
        if loaded <= max(edges):
            raise LatencyError("the word register holds a word before its last bit arrived")
        words.append({
            "rtl_ps": loaded - first,
            "lane_spread_ps": max(edges) - first,
            "wclk_edges": count_between([time_ps for time_ps, _ in run["loads"]], first, loaded),
        })
    if not words:
        raise LatencyError("the logic run read no word")
    return words


def write_cycles(record, lanes=8):
    """For each word written: the time from the word clock edge that takes it to the ph180 edge that
    launches its first nibble, on every DQ lane, and the ph180 edges counted between."""
    launches = [tuple(launch) for launch in record["launches"]]
    edges = [time_ps for time_ps, _ in launches]
    words = []
    for word, taken in zip(record["words"], record["taken_ps"]):
        firsts = set()
        later = [(time_ps, value) for time_ps, value in launches if time_ps >= taken]
        for lane in range(lanes):
            nibbles = [(value >> NIBBLE_BITS * lane) & 0xF for _, value in later]
            start = find_word(nibbles, word_bits(word >> WORD_BITS * lane))
            if start % NIBBLE_BITS:
                raise LatencyError("lane %d sends its word from bit %d of a nibble" % (lane, start % NIBBLE_BITS))
            firsts.add(later[start // NIBBLE_BITS][0])
        if len(firsts) != 1:
            raise LatencyError("DQ lanes launch one word at different edges: %s" % sorted(firsts))
        launch = firsts.pop()
        words.append({"rtl_ps": launch - taken, "ph180_edges": count_between(edges, taken, launch)})
    if not words:
        raise LatencyError("the logic run wrote no word")
    return words


def run_logic(out):
    """Build the byte in Icarus and run the latency cases; 0 when both ran and passed."""
    sys.path.insert(0, str(ROOT / "tb"))
    from sim import SimulationError, build, run

    out = Path(out).resolve()
    if out.exists():
        out.unlink()
    try:
        runner = build(out.parent / "sim")
        outcome = run(runner, LOGIC_MODULE, out.parent / "sim", name="latency",
                      environment={"ZSS_LATENCY_VIEW": os.environ["ZSS_LATENCY_VIEW"], "ZSS_LATENCY_OUT": str(out)})
    except SimulationError as error:
        say("logic run failed: %s" % error)
        return 1
    for case, passed in sorted(outcome.items()):
        say("case %s: %s" % (case, "pass" if passed else "FAIL"))
    return 0 if outcome and all(outcome.values()) and out.exists() else 1


class Logic:
    """The logic run as a child process, its lines relayed as progress."""

    def __init__(self, corner, folder):
        folder.mkdir(parents=True, exist_ok=True)
        self.out = folder / "latency.json"
        environment = dict(os.environ, ZSS_LATENCY_VIEW=corner)
        self.process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "logic", str(self.out)],
                                        cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True)
        self.relay = threading.Thread(target=self.forward, daemon=True)
        self.relay.start()

    def forward(self):
        # The simulator's own lines are not this bench's figures
        for line in self.process.stdout:
            print("logic| %s" % line.rstrip().replace(" = ", ": "), flush=True)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()

    def result(self):
        code = self.process.wait()
        self.relay.join()
        if code != 0:
            raise LatencyError("the logic run failed (exit %d)" % code)
        try:
            return json.loads(self.out.read_text())
        except (OSError, ValueError) as error:
            raise LatencyError("logic results %s unreadable: %s" % (self.out, error)) from None


# Write path

def write_deck(conditions, drive, bits):
    """The DQ serialiser and driver from the bench phases into the line, loaded as in the write lane."""
    stop = START + (len(bits) + 2) * UI
    deck = "* write latency\n" + ngspice.preamble(conditions) + lanedecks.include_bench() + lanedecks.include_levels()
    deck += lanedecks.supplies(["ser", "drv"])
    deck += lanedecks.write_sources(conditions, bits, stop, ammeters=False) + lanedecks.write_statics(drive)
    deck += "xdq d0 d1 d2 d3 ph0 ph90 ph180 ph270 %s oe %s dq_pad vdd_ser vdd_drv 0 zss_wrpath\n" % (
        lanedecks.DUTY_NODES, lanedecks.DRIVER_NODES)

    # Hold the neighbours quiet and load the far ends with the die's pads
    deck += "Vna na_src 0 0\nRna na_src na 50\nVnb nb_src 0 0\nRnb nb_src nb 50\n"
    deck += ("xline dq_pad na nb dq_far na_far nb_far chan_3line\n"
             "xrx_dq dq_far mem_die_rx\nxrx_na na_far mem_die_rx\nxrx_nb nb_far mem_die_rx\n")
    return deck + lanedecks.control(stop, ["v(ph180)", "v(dq_pad)"], "write")


def write_delays(table, vdd, starts=WRITE_STARTS):
    """Delay from the ph180 edge that launches each timed nibble to the pad's mid-swing crossing of
    its first bit, as (label, delay) for each of the starts (first bit, direction)."""
    times = table["time"]
    edges = measure.crossings(times, table["v(ph180)"], vdd / 2, +1)
    delays = []
    for first, direction in starts:
        # Nibble n leaves on the ph180 edge 2 UI before ph0 opens its bit 0
        launch = nearest(edges, START - 2 * UI + first * UI, UI)
        crossing = first_crossing(times, table["v(dq_pad)"], vdd / 2, direction, launch)
        delays.append(("%s first bit" % ("rising" if direction > 0 else "falling"), crossing - launch))
    return delays


# Read path

def memory_burst(conditions, bits, skew, stop):
    """RDQS from the die, parked low until START, and DQ bit k launched at START + skew + k*UI,
    through the lines; the neighbours are quiet."""
    vmem = conditions["vmem"]
    clock = pwl_clock(STROBE, START, stop, 0.0, vmem, MEMORY_EDGE)
    text = pwl_line("rt", "rdqs_t_data", clock) + pwl_line("rc", "rdqs_c_data", [(t, vmem - v) for t, v in clock])
    text += pwl_line("dq", "dq_data", pwl_bits(bits, UI, START + skew, 0.0, vmem, MEMORY_EDGE))
    text += "Vna na_data 0 0\nVnb nb_data 0 0\n"
    text += ("xmdq dq_data dq_far mem_die_drv\nxmna na_data na_far mem_die_drv\nxmnb nb_data nb_far mem_die_drv\n"
             "xmrt rdqs_t_data rdqs_t_far mem_die_drv\nxmrc rdqs_c_data rdqs_c_far mem_die_drv\n"
             "xline dq_pad na_pad nb_pad dq_far na_far nb_far chan_3line\n"
             "xrdqs_t rdqs_t_pad rdqs_t_far chan_1line\nxrdqs_c rdqs_c_pad rdqs_c_far chan_1line\n")
    return text


def read_deck(conditions, drive, skew, bits):
    vdd = conditions["vdd"]
    stop = START + 2 * PREAMBLE_PERIODS * UI + READ_SPAN
    codes = {"delay_code": READ_CODE, "trim_rise": 0, "trim_fall": 0, "vref_code": blocks.VREF_CODE}
    deck = "* read latency\n" + ngspice.preamble(conditions) + lanedecks.include_bench() + lanedecks.include_levels()
    deck += lanedecks.supplies(["drv", "dqsrx", "load", "dly", "vref", "slicer", "div", "des"])
    deck += lanedecks.read_blocks(drive, codes) + lanedecks.reset_release(conditions)
    deck += memory_burst(conditions, bits, skew, stop)
    deck += ".ic v(xpath.vref)=%g\n" % lanedecks.vref_level(vdd, blocks.VREF_CODE)
    vectors = ["v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(dq_pad)", "v(xpath.vref)", "v(xpath.clk)", "v(xpath.clkb)",
               "v(rclk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"]

    # Start from zero, because the operating point fails at ss_0c after taking as long as the run
    control = lanedecks.control(stop, vectors, "read", lanedecks.read_step(conditions))
    return deck + re.sub(r"^(tran \S+ \S+ 0 \S+)$", r"\1 uic", control, flags=re.MULTILINE)


def read_delays(table, vdd, bits):
    """The read path's timing from the RDQS pad edge of the word's first bit.

    rclk is the read path's output to the logic, on whose rising edge the four 1:2 outputs hold
    four bits in the logic's order (q0 earliest). Returns the RDQS pad edge of the first bit, the
    pad edge that caused the rclk edge taking the word's last bit, that rclk edge, the least setup
    and hold of rd_q at the logic and of DQ at the slicers around the word, and the earliest and
    latest change of each rd_q bit after the rclk edge before it over the whole run.
    """
    times = table["time"]

    # Drop the pad crossings before START, which a deck started from zero shows while it settles
    pad = table["v(rdqs_t_pad)"] - table["v(rdqs_c_pad)"]
    rises = measure.crossings(times, pad, 0.0, +1)
    falls = measure.crossings(times, pad, 0.0, -1)
    rises, falls = rises[rises > START], falls[falls > START]
    if rises.size <= PREAMBLE_PERIODS or falls.size == 0:
        raise LatencyError("RDQS toggled %d times at the pad" % rises.size)
    first = float(rises[PREAMBLE_PERIODS])

    # Pair each rclk toggle with a falling strobe edge, counting from the parked state
    toggles = measure.crossings(times, table["v(rclk)"], vdd / 2)
    toggles = toggles[toggles > falls[0]]
    rclk = measure.crossings(times, table["v(rclk)"], vdd / 2, +1)
    rclk = rclk[rclk > falls[0]]
    if rclk.size < 2:
        raise LatencyError("rclk rose %d times" % rclk.size)
    q = [table["v(q%d)" % index] for index in range(NIBBLE_BITS)]
    levels = [measure.sample(times, wave, rclk) > vdd / 2 for wave in q]
    nibbles = [sum(int(level[edge]) << index for index, level in enumerate(levels)) for edge in range(rclk.size)]
    start = find_word(nibbles, bits[2 * PREAMBLE_PERIODS:2 * PREAMBLE_PERIODS + WORD_BITS])
    last = (start + WORD_BITS - 1) // NIBBLE_BITS
    edge = float(rclk[last])
    source = paired_source(falls, toggles, edge)

    # Measure setup and hold at the logic over the edges that take the word, and at the slicers over its bits
    used = rclk[start // NIBBLE_BITS:last + 1]
    changes_by_bit = [measure.crossings(times, wave, vdd / 2) for wave in q]
    changes = np.sort(np.concatenate(changes_by_bit))
    logic_setup, logic_hold = measure.margins(changes, used, 4 * STROBE)
    # Each bit's change times after every rclk edge of the run: the word's four edges leave some bits unchanged
    bits_after = bit_windows(changes_by_bit, rclk)
    instants = np.sort(np.concatenate([measure.crossings(times, table[name], vdd / 2, +1)
                                       for name in ("v(xpath.clk)", "v(xpath.clkb)")]))
    dq = measure.crossings(times, table["v(dq_pad)"] - table["v(xpath.vref)"], 0.0)
    word_span = (dq > first - UI) & (dq < first + (WORD_BITS + 1) * UI)
    instants = instants[(instants > first - UI / 2) & (instants < first + (WORD_BITS + 1) * UI)]
    slicer_setup, slicer_hold = measure.margins(dq[word_span], instants, 8 * UI)
    return {"first": first, "source": source, "edge": edge, "logic_setup": logic_setup, "logic_hold": logic_hold,
            "slicer_setup": slicer_setup, "slicer_hold": slicer_hold, "bits": bits_after}


def show(name, value, form="%.4g"):
    print(("%s = " + form) % (name, value), flush=True)


def main():
    started = time.time()
    conditions = ngspice.corner()
    folder = conditions["dir"] / "latency"
    say("latency at %s, read code %d" % (conditions["name"], READ_CODE))

    # Start the logic run in Icarus
    say("logic: zss_byte in Icarus, its analog side from the view that tb/analog.py builds for %s out of the "
        "first lane's datasheet figures" % conditions["name"])
    logic = Logic(conditions["name"], folder / "logic")
    try:
        return measure_latency(conditions, folder, logic, started)
    finally:
        logic.stop()


def measure_latency(conditions, folder, logic, started):
    vdd = conditions["vdd"]

    # Time the strobe path alone at the read code
    strobe, strobe_name = blocks.strobe_deck(conditions, (READ_CODE,))
    lanedecks.run_deck(strobe, strobe_name, folder / "strobe")
    rise, fall, _ = blocks.strobe_timing(ngspice.read_table(folder / "strobe" / ("%s.dat" % strobe_name)), vdd, [START])
    skew = mid_bit_skew(rise[0], fall[0])

    # The write path runs at the logic's reset codes, six legs, which are weaker than the codes that the
    # ZQ calibration finds at the slow corners (60 to 65 eighths)
    drive = dict(lanedecks.RESET_DRIVE)
    say("write: driver codes %(up)d and %(down)d eighths of a leg, duty code %(duty)d" % drive)
    say("read: RDQS pad to slicer clocks at code %d, %.1f ps rising and %.1f ps falling, so DQ leaves the die "
        "%.1f ps after RDQS to be sampled mid-bit" % (READ_CODE, rise[0] * 1e12, fall[0] * 1e12, skew * 1e12))

    # Run the write path, and the read path with PRBS7 on DQ from the preamble on
    bits = [int(bit) for bit in prbs7(2 * PREAMBLE_PERIODS + int(READ_SPAN / UI) + 8)]
    lanedecks.run_decks([(read_deck(conditions, drive, skew, bits), "read", folder / "read"),
                         (write_deck(conditions, drive, WRITE_BITS), "write", folder / "write")], "latency", workers=2)
    write = write_delays(ngspice.read_table(folder / "write" / "write.dat"), vdd)
    for label, delay in write:
        say("write: ph180 edge to the pad's mid-swing crossing, %s: %.1f ps" % (label, delay * 1e12))
    read = read_delays(ngspice.read_table(folder / "read" / "read.dat"), vdd, bits)
    windows = constraint_windows(CONSTRAINTS.read_text())
    for index, ((early, late), (low, high)) in enumerate(zip(read["bits"], windows)):
        say("read: q%d changes %.1f to %.1f ps after the rising edge of zss_rdpath's rclk output; the logic's "
            "constraints allow %.0f to %.0f ps" % (index, early * 1e12, late * 1e12, low * 1e12, high * 1e12))
    strobe_ui = whole_ui(read["source"] - read["first"])
    transistor_read = read["edge"] - read["source"]
    say("read: the rclk edge that takes the word's last bit comes %.1f ps after the falling RDQS pad edge "
        "%d UI after the first bit's" % (transistor_read * 1e12, strobe_ui))

    # Take the logic counts, worst over the words and the strobe offsets
    result = logic.result()
    written = write_cycles(result["write"])
    _, write_logic = worst(("word %d" % index, word["rtl_ps"]) for index, word in enumerate(written))
    write_edges = max(word["ph180_edges"] for word in written if word["rtl_ps"] == write_logic)
    cases = []
    for run in result["read"]:
        if not run["returned_right"]:
            raise LatencyError("the logic returned wrong words at the strobe offset of %d ps" % run["offset_ps"])
        for index, word in enumerate(read_cycles(run)):
            say("logic: strobe offset %4d ps, capture phase %d, word %d: %.0f ps and %d word clock edges from "
                "the rclk edge that completes it to the word register" % (
                    run["offset_ps"], run["capture_phase"], index, word["rtl_ps"], word["wclk_edges"]))
            cases.append(((run["offset_ps"], word["wclk_edges"]), word["rtl_ps"]))
    (offset, wclk_edges), read_logic = worst(cases)
    say("logic: worst read at the strobe offset of %d ps. The offsets lie one strobe period apart, and the "
        "wait for the word register moves with the offset by up to one word clock." % offset)

    # Print the figures
    transistor_write = worst(write)[1]
    read_cycles_ns = strobe_ui * UI * 1e9 + read_logic * 1e-3
    write_cycles_ns = write_logic * 1e-3
    show("read_ns", read_cycles_ns + transistor_read * 1e9)
    show("write_ns", write_cycles_ns + transistor_write * 1e9)
    show("read_cycles_ns", read_cycles_ns)
    show("read_transistor_ps", transistor_read * 1e12, "%.1f")
    show("write_cycles_ns", write_cycles_ns)
    show("write_transistor_ps", transistor_write * 1e12, "%.1f")
    show("read_strobe_ui", strobe_ui, "%d")
    show("read_logic_ns", read_logic * 1e-3)
    show("read_wclk_edges", wclk_edges, "%d")
    show("read_worst_offset_ps", offset, "%d")
    show("write_ph180_edges", write_edges, "%d")
    show("read_code", READ_CODE, "%d")
    show("read_dq_skew_ps", skew * 1e12, "%.1f")
    show("driver_up_code", drive["up"], "%d")
    show("driver_down_code", drive["down"], "%d")
    show("read_logic_setup_ps", read["logic_setup"] * 1e12, "%.1f")
    show("read_logic_hold_ps", read["logic_hold"] * 1e12, "%.1f")
    for index, (early, late) in enumerate(read["bits"]):
        show("read_q%d_first_ps" % index, early * 1e12, "%.1f")
        show("read_q%d_last_ps" % index, late * 1e12, "%.1f")
    show("rd_q_window_margin_ps", window_margin(read["bits"], windows) * 1e12, "%.1f")
    show("read_slicer_setup_ps", read["slicer_setup"] * 1e12, "%.1f")
    show("read_slicer_hold_ps", read["slicer_hold"] * 1e12, "%.1f")
    show("wall_s", time.time() - started, "%.0f")
    show("cpu_s", cpu_seconds(), "%.1f")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["logic"]:
        sys.exit(run_logic(sys.argv[2]))
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasurementError, OSError) as error:
        print("latency failed: %s" % error, file=sys.stderr)
        sys.exit(1)
