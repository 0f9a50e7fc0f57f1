"""Latency bench measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import latency  # noqa: E402

UI = latency.UI
START = latency.START
VDD = 0.7
STEP = 1e-12
WORD = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0]


def digital(times, changes, first, low=0.0, high=VDD, ramp=10e-12):
    """A logic waveform that starts at level first and goes to each (time, level) of changes,
    with linear ramps centred on the change times."""
    points = [(0.0, high if first else low)]
    for time, level in changes:
        before = points[-1][1]
        points += [(time - ramp / 2, before), (time + ramp / 2, high if level else low)]
    return np.interp(times, [t for t, _ in points], [v for _, v in points])


def toggling(times, edges, first=0, **kwargs):
    return digital(times, [(edge, (first + index + 1) % 2) for index, edge in enumerate(edges)], first, **kwargs)


def nibbles_of(bits):
    assert len(bits) % 4 == 0
    return [sum(bit << index for index, bit in enumerate(bits[start:start + 4])) for start in range(0, len(bits), 4)]


# Words in nibble streams

@pytest.mark.parametrize("lead", [0, 1, 3, 6])
def test_find_word_gives_its_first_bit(lead):
    print("16-bit word after %d zeros: found at bit %d" % (lead, lead))
    bits = [0] * lead + WORD
    bits += [0] * (-len(bits) % 4 + 4)
    assert latency.find_word(nibbles_of(bits), WORD) == lead


def test_find_word_fails_on_a_missing_repeated_or_garbled_word():
    print("a flipped bit, a repeated word, a nibble out of range and a short word must fail")
    flipped = list(WORD)
    flipped[9] ^= 1
    with pytest.raises(latency.LatencyError):
        latency.find_word(nibbles_of(flipped), WORD)
    with pytest.raises(latency.LatencyError):
        latency.find_word(nibbles_of(WORD + WORD), WORD)
    for nibble in (16, -1, 2.5):
        with pytest.raises(latency.LatencyError):
            latency.find_word(nibbles_of(WORD) + [nibble], WORD)
    with pytest.raises(latency.LatencyError):
        latency.find_word(nibbles_of(WORD), WORD[:15])


@pytest.mark.parametrize("lead, nibble", [(0, 3), (1, 4), (3, 4), (4, 4), (5, 5)])
def test_taking_edge_is_the_nibble_with_the_last_bit(lead, nibble):
    print("word from bit %d: its last bit is in nibble %d" % (lead, nibble))
    bits = [0] * lead + WORD
    bits += [0] * (-len(bits) % 4 + 4)
    taken = [(1000 + 500 * index, value) for index, value in enumerate(nibbles_of(bits))]
    assert latency.taking_edge(taken, WORD, 0) == 1000 + 500 * nibble

    # Nibbles up to the given time are not searched
    with pytest.raises(latency.LatencyError):
        latency.taking_edge(taken, WORD, 1000 + 500 * (lead // 4))


def test_taking_edge_searches_only_the_burst_span():
    print("a repeat of the word after the span is ignored, and a word wholly after it is not found")
    bits = WORD + [0] * 4 + WORD
    taken = [(1000 + 500 * index, value) for index, value in enumerate(nibbles_of(bits))]
    assert latency.taking_edge(taken, WORD, 0, span=3000) == 2500
    with pytest.raises(latency.LatencyError):
        latency.taking_edge(taken, WORD, 0, span=10000)
    with pytest.raises(latency.LatencyError):
        latency.taking_edge(taken, WORD, 0, span=2000)


def test_periodic_word_found_twice():
    print("0x8888 after a zero nibble is found at bits 1 and 5, so taking_edge fails and taking_edges gives both")
    periodic = latency.word_bits(0x8888)
    bits = [0] * 4 + [1, 0, 0, 0] * 4 + [1, 1, 0, 0]
    taken = [(1000 + 500 * index, value) for index, value in enumerate(nibbles_of(bits))]
    assert latency.taking_edges(taken, periodic, 0) == [3000, 3500]
    with pytest.raises(latency.LatencyError):
        latency.taking_edge(taken, periodic, 0)


def test_burst_edges_place_a_periodic_lane_by_the_others():
    print("lanes at 4000 ps place a lane found at 3500 and 4000 ps, or at 4000 and 4500 ps, at 4000 ps")
    for candidates in ([[4000], [3500, 4000], [4000]], [[4000, 4500], [4000], [4000]]):
        assert latency.burst_edges(candidates) == [4000, 4000, 4000]
        assert latency.burst_edges(candidates[::-1]) == [4000, 4000, 4000]


def test_burst_edges_fail_without_a_single_lane_or_a_near_candidate():
    print("every lane ambiguous, a lane with nothing near the others, two near candidates or a missing word fail")
    for candidates in ([[3500, 4000], [4000, 4500]], [[4000], [4500, 5000]], [[4000], [3900, 4100]],
                       [[4000], []]):
        with pytest.raises(latency.LatencyError):
            latency.burst_edges(candidates)


# Edges

def test_first_crossing_after_a_reference():
    print("pad rises 359 ps and falls 1359 ps after a 1250 ps reference")
    times = np.arange(0.0, 4e-9, STEP)
    wave = toggling(times, [1609e-12, 2609e-12])
    assert latency.first_crossing(times, wave, VDD / 2, +1, 1250e-12) == pytest.approx(1609e-12, abs=0.2e-12)
    assert latency.first_crossing(times, wave, VDD / 2, -1, 1250e-12) == pytest.approx(2609e-12, abs=0.2e-12)
    with pytest.raises(latency.LatencyError):
        latency.first_crossing(times, wave, VDD / 2, +1, 1700e-12)


def test_nearest_edge_within_a_tolerance():
    edges = [750e-12, 1250e-12, 1750e-12]
    assert latency.nearest(edges, 1260e-12, UI) == 1250e-12
    with pytest.raises(latency.LatencyError):
        latency.nearest(edges, 1500e-12, UI)
    with pytest.raises(latency.LatencyError):
        latency.nearest([], 1500e-12, UI)


def test_paired_source_counts_edges_from_the_start():
    print("outputs 650 ps after sources 250 ps apart: output 7 comes from source 7, not the nearest one")
    sources = 1e-9 + 250e-12 * np.arange(16)
    outputs = sources[:12] + 650e-12
    assert latency.paired_source(sources, outputs, outputs[7]) == pytest.approx(sources[7])
    assert latency.paired_source(sources, outputs, outputs[0]) == pytest.approx(sources[0])

    # A missed or an added output edge, or a time that is no output edge, fails
    with pytest.raises(latency.LatencyError):
        latency.paired_source(sources, np.delete(outputs, 5), outputs[7])
    with pytest.raises(latency.LatencyError):
        latency.paired_source(sources, np.sort(np.append(outputs, 2.3e-9)), outputs[7])
    with pytest.raises(latency.LatencyError):
        latency.paired_source(sources, outputs, outputs[7] + 10e-12)
    with pytest.raises(latency.LatencyError):
        latency.paired_source(sources[:4], outputs, outputs[2])


def test_whole_ui():
    assert latency.whole_ui(15 * UI + 1e-12) == 15
    assert latency.whole_ui(-3 * UI) == -3
    with pytest.raises(latency.LatencyError):
        latency.whole_ui(15.3 * UI)


@pytest.mark.parametrize("rise, fall, skew", [(635e-12, 629e-12, -55.5e-12), (629e-12, 635e-12, -55.5e-12),
                                              (570e-12, 570e-12, 7.5e-12), (1270e-12, 1258e-12, -48.5e-12),
                                              (437.5e-12, 437.5e-12, 0.0)])
def test_mid_bit_skew(rise, fall, skew):
    print("slicer clocks %.1f and %.1f ps after the pad: DQ %.1f ps after RDQS" % (rise * 1e12, fall * 1e12,
                                                                                 skew * 1e12))
    assert latency.mid_bit_skew(rise, fall) == pytest.approx(skew, abs=1e-15)
    with pytest.raises(latency.LatencyError):
        latency.mid_bit_skew(-rise, fall)


def test_worst_picks_the_largest_in_either_order():
    cases = [("rise", 359e-12), ("fall", 357e-12)]
    assert latency.worst(cases) == ("rise", 359e-12)
    assert latency.worst(cases[::-1]) == ("rise", 359e-12)
    for bad in ([], [("rise", 1.0), ("fall", math.nan)]):
        with pytest.raises(latency.LatencyError):
            latency.worst(bad)


# Logic runs

def stream_events(lanes_bits, first_edge, period, lane_delays):
    """Events (time, rclk, rd_q) of lanes whose rclk rises at first_edge + k*period + delay, each rising
    edge taking the next nibble of that lane's bits; rd_q changes on the falling edge before it."""
    changes = []
    for lane, (bits, delay) in enumerate(zip(lanes_bits, lane_delays)):
        for index, value in enumerate(nibbles_of(bits)):
            rise = first_edge + index * period + delay
            changes.append((rise - period / 2, lane, 0, value))
            changes.append((rise, lane, 1, None))
    rclk = q = 0
    events = []
    for time, lane, level, value in sorted(changes, key=lambda change: change[0]):
        rclk = rclk & ~(1 << lane) | level << lane
        if value is not None:
            q = q & ~(0xF << 4 * lane) | value << 4 * lane
        events.append([time, rclk, q])
    return events


def test_rising_nibbles_take_one_lane():
    events = stream_events([[1, 0, 0, 0, 0, 1, 0, 0], [0, 0, 1, 0, 0, 0, 0, 1]], 1000, 500, [0, 100])
    assert latency.rising_nibbles(events, 0) == [(1000, 1), (1500, 2)]
    assert latency.rising_nibbles(events, 1) == [(1100, 4), (1600, 8)]


def logic_read(load_at, lanes_delay=100):
    """A logic run with one word read on two lanes; lane 0's word ends in the nibble taken at 3000 ps."""
    other = [1 - bit for bit in WORD]
    lanes = [sum(bit << beat for beat, bit in enumerate(word)) for word in (WORD, other)]
    lead = [0, 1, 1, 0, 1, 1]
    bits = [lead + word + [0, 1] for word in (WORD, other)]
    events = stream_events(bits, 500, 500, [0, lanes_delay])
    expected = lanes[0] | lanes[1] << 16
    loads = [[edge, expected if edge >= load_at else 0x1234] for edge in range(1250, 12000, 2000)]
    return {"events": events, "bursts": [{"first_ps": 600, "lanes": lanes}], "loads": loads}


def test_read_cycles_from_the_completing_edge_to_the_word_register():
    print("lane 0 completes the word at 3000 ps, lane 1 at 3100 ps, the register loads at 5250 ps")
    words = latency.read_cycles(logic_read(5250), lanes=2)
    assert words == [{"rtl_ps": 2250, "lane_spread_ps": 100, "wclk_edges": 2}]

    # The earliest lane counts, whichever lane it is
    words = latency.read_cycles(logic_read(5250, lanes_delay=-100), lanes=2)
    assert words == [{"rtl_ps": 2350, "lane_spread_ps": 100, "wclk_edges": 2}]


def test_read_cycles_fail_without_a_load_or_a_word():
    with pytest.raises(latency.LatencyError):
        latency.read_cycles(logic_read(20000), lanes=2)
    with pytest.raises(latency.LatencyError):
        latency.read_cycles(logic_read(1250), lanes=2)
    run = logic_read(5250)
    run["bursts"][0]["lanes"][0] ^= 1 << 7
    with pytest.raises(latency.LatencyError):
        latency.read_cycles(run, lanes=2)
    with pytest.raises(latency.LatencyError):
        latency.read_cycles(dict(run, bursts=[]), lanes=2)


def logic_write(starts, taken=1250):
    """Two lanes of launched nibbles, every 500 ps from 250 ps; lane k's word leaves from nibble starts[k]."""
    words = [sum(bit << beat for beat, bit in enumerate(WORD)), 0xFFFF ^ sum(bit << beat for beat, bit
                                                                           in enumerate(WORD))]
    launches = []
    for index in range(12):
        value = 0
        for lane, start in enumerate(starts):
            position = index - start
            if 0 <= position < 4:
                value |= (words[lane] >> 4 * position & 0xF) << 4 * lane
        launches.append([250 + 500 * index, value])
    return {"words": [words[0] | words[1] << 16], "taken_ps": [taken], "launches": launches}


def test_write_cycles_to_the_launch_of_the_first_nibble():
    print("word taken at 1250 ps, first nibble launched at 1750 ps")
    assert latency.write_cycles(logic_write([3, 3]), lanes=2) == [{"rtl_ps": 500, "ph180_edges": 1}]
    assert latency.write_cycles(logic_write([5, 5]), lanes=2) == [{"rtl_ps": 1500, "ph180_edges": 3}]


def test_write_cycles_fail_on_split_lanes_or_a_missing_word():
    with pytest.raises(latency.LatencyError):
        latency.write_cycles(logic_write([3, 4]), lanes=2)
    with pytest.raises(latency.LatencyError):
        latency.write_cycles(logic_write([3, 3], taken=4000), lanes=2)
    record = logic_write([3, 3])
    record["launches"][4][1] ^= 0x10
    with pytest.raises(latency.LatencyError):
        latency.write_cycles(record, lanes=2)


# Deck judges

def write_table(delays):
    """ph180 from its bench source and the pad's first-bit crossings after the launching edges."""
    times = np.arange(0.0, 4.5e-9, STEP)
    ph180 = toggling(times, [START - 2 * UI + k * UI for k in range(0, 24, 2)])
    (first, _), (second, _) = latency.WRITE_STARTS
    rise = START - 2 * UI + first * UI + delays[0]
    fall = START - 2 * UI + second * UI + delays[1]
    return {"time": times, "v(ph180)": ph180, "v(dq_pad)": toggling(times, [rise, fall])}


def test_write_delays_from_the_launching_edge():
    print("pad crosses 359 ps after the ph180 edge of a rising first bit, 358 ps for a falling one")
    delays = latency.write_delays(write_table((359e-12, 358e-12)), VDD)
    assert [label.split()[0] for label, _ in delays] == ["rising", "falling"]
    assert [delay for _, delay in delays] == pytest.approx([359e-12, 358e-12], abs=0.3e-12)


def test_write_delays_fail_without_a_crossing():
    table = write_table((359e-12, 358e-12))
    table["v(dq_pad)"] = np.zeros_like(table["time"])
    with pytest.raises(latency.LatencyError):
        latency.write_delays(table, VDD)


# Each rd_q bit moves this long after the rclk edge in the synthetic read run
BIT_DELAYS = (20e-12, 150e-12, 270e-12, 390e-12)


def read_table(master_delay=653e-12, clock_delay=635e-12, flight=40e-12, drop=None, bit_delays=BIT_DELAYS):
    """A read run: RDQS at the pad from START, the slicer clocks, rclk toggling on each falling pad edge
    from a high level after reset, and rd_q carrying the sent bits in nibbles that each rclk edge
    takes, bit k moving bit_delays[k] after it, the word completing at rclk edge 5."""
    times = np.arange(0.0, 5e-9, STEP)
    edges = START + flight + UI * np.arange(40)
    rises, falls = edges[0::2], edges[1::2]
    strobe = toggling(times, edges)
    bits = [int(bit) for bit in latency.prbs7(48)]
    skew = latency.mid_bit_skew(clock_delay, clock_delay)
    table = {"time": times, "v(rdqs_t_pad)": strobe, "v(rdqs_c_pad)": VDD - strobe,
             "v(xpath.clk)": toggling(times, edges + clock_delay),
             "v(xpath.clkb)": toggling(times, edges + clock_delay, first=1),
             "v(dq_pad)": digital(times, [(START + flight + skew + k * UI, bit) for k, bit in enumerate(bits)], 0),
             "v(xpath.vref)": np.full(times.shape, VDD / 2)}

    # rclk up at reset, then a toggle for each falling pad edge
    toggles = list(falls + master_delay)
    if drop is not None:
        del toggles[drop]
    table["v(rclk)"] = toggling(times, [600e-12] + toggles)
    rclk = toggles[1::2]

    # Each rclk edge takes bits 4j to 4j+3 of the stream, each bit moving at its own delay after it
    stream = bits[2:]
    for index in range(4):
        changes = [(edge + bit_delays[index], stream[4 * (j + 1) + index]) for j, edge in enumerate(rclk)]
        table["v(q%d)" % index] = digital(times, changes, stream[index])
    return table, bits, rises, falls


def test_read_delays_pair_the_completing_rclk_edge_with_its_pad_edge():
    print("word from stream bit 6 completes at rclk edge 5 = falling pad edge 11, 15 UI after the first bit")
    table, bits, rises, falls = read_table()
    found = latency.read_delays(table, VDD, bits)
    assert found["first"] == pytest.approx(rises[latency.PREAMBLE_PERIODS], abs=0.5e-12)
    assert found["source"] == pytest.approx(falls[11], abs=0.5e-12)
    assert found["edge"] - found["source"] == pytest.approx(653e-12, abs=0.5e-12)
    assert latency.whole_ui(found["source"] - found["first"]) == 15
    assert found["logic_hold"] == pytest.approx(20e-12, abs=0.5e-12)
    assert found["logic_setup"] == pytest.approx(110e-12, abs=0.5e-12)
    for (early, late), delay in zip(found["bits"], BIT_DELAYS):
        assert early == pytest.approx(delay, abs=0.5e-12)
        assert late == pytest.approx(delay, abs=0.5e-12)
    assert found["slicer_setup"] == pytest.approx(62.5e-12, abs=0.5e-12)
    assert found["slicer_hold"] == pytest.approx(62.5e-12, abs=0.5e-12)

    # A longer master delay moves only the transistor part
    table, bits, _, falls = read_table(master_delay=703e-12)
    found = latency.read_delays(table, VDD, bits)
    assert found["edge"] - found["source"] == pytest.approx(703e-12, abs=0.5e-12)
    assert found["source"] == pytest.approx(falls[11], abs=0.5e-12)


def test_read_delays_fail_on_a_missed_master_toggle_or_a_wrong_word():
    table, bits, _, _ = read_table(drop=3)
    with pytest.raises(latency.LatencyError):
        latency.read_delays(table, VDD, bits)
    table, bits, _, _ = read_table()
    bits[latency.PREAMBLE_PERIODS * 2 + 5] ^= 1
    with pytest.raises(latency.LatencyError):
        latency.read_delays(table, VDD, bits)


def test_read_delays_give_each_bit_its_own_change_times():
    print("q0 to q3 moving 60, 180, 300 and 420 ps after rclk: each bit's window is its own delay")
    delays = (60e-12, 180e-12, 300e-12, 420e-12)
    table, bits, _, _ = read_table(bit_delays=delays)
    found = latency.read_delays(table, VDD, bits)
    assert [early for early, _ in found["bits"]] == pytest.approx(delays, abs=0.5e-12)
    assert found["logic_hold"] == pytest.approx(60e-12, abs=0.5e-12)
    assert found["logic_setup"] == pytest.approx(80e-12, abs=0.5e-12)


# The flow constraints' windows for rd_q

SDC_LINE = "set bit_changes {{12 52} {144 182} {266 311} {386 439}}\n"


def test_constraint_windows_read_the_flow_constraints():
    print("the windows of q0 to q3 in ps, from the line that sets them, and from the project's own constraints")
    windows = latency.constraint_windows("# rd_q\n" + SDC_LINE + "set other 1\n")
    flat = [end for window in windows for end in window]
    assert flat == pytest.approx([12e-12, 52e-12, 144e-12, 182e-12, 266e-12, 311e-12, 386e-12, 439e-12])
    assert len(latency.constraint_windows(latency.CONSTRAINTS.read_text())) == 4


@pytest.mark.parametrize("text", ["", SDC_LINE + SDC_LINE, "set bit_changes {{12 52} {144 182} {266 311}}\n",
                                  "set bit_changes {{12 52} {144 182} {266 311} {439 386}}\n",
                                  "set bit_changes {{12 52} {144 182} {266 311} {386 x}}\n"])
def test_constraint_windows_fail_on_a_missing_repeated_short_or_garbled_line(text):
    with pytest.raises(latency.LatencyError):
        latency.constraint_windows(text)


def test_change_delays_after_the_latest_edge():
    print("changes at 10, 520 and 1030 ps after edges at 0, 500 and 1000 ps: 10, 20 and 30 ps; one before"
          " the first edge and one a period after the last are dropped")
    edges = [0.0, 500e-12, 1000e-12]
    found = latency.change_delays([1030e-12, -5e-12, 10e-12, 520e-12, 1600e-12], edges, 500e-12)
    assert sorted(found) == pytest.approx([10e-12, 20e-12, 30e-12])
    with pytest.raises(latency.LatencyError):
        latency.change_delays([10e-12], [], 500e-12)


def test_window_margin_is_the_least_distance_inside_either_end():
    windows = [(12e-12, 52e-12), (144e-12, 182e-12)]
    print("q0 20 to 40 ps and q1 150 to 180 ps: 2 ps left at q1's late end, in either order of the bits")
    assert latency.window_margin([(20e-12, 40e-12), (150e-12, 180e-12)], windows) == pytest.approx(2e-12)
    assert latency.window_margin([(150e-12, 180e-12), (20e-12, 40e-12)], windows[::-1]) == pytest.approx(2e-12)
    print("q0 changing 7 ps after the edge lies 5 ps outside its window")
    assert latency.window_margin([(7e-12, 40e-12), (150e-12, 180e-12)], windows) == pytest.approx(-5e-12)
    with pytest.raises(latency.LatencyError):
        latency.window_margin([(20e-12, 40e-12)], windows)
