"""Serialiser edges: bit positions and run classes"""

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
from model.edges import EdgeError, EdgePair, SerialEdges, runs_before, table, waveform  # noqa: E402
from model.eye import StatisticalEye, worst_eye  # noqa: E402

UI = 125e-12
DT = 0.25e-12
SWING = 0.7
CASE = ROOT / "tests" / "cases" / "write_edges_ss_105c.csv"

# Eye height and width of the short fit against the 508-bit fit, %
SHORT_FIT_AGREEMENT_PCT = 2.0


def delayed_pair(delay, ramp=DT, fall_delay=None, start=-20e-12, length=2 * UI, tail=0.0):
    """Edges that ramp from delay (the fall from fall_delay) over ramp; tail adds a slow part."""
    times = start + DT * np.arange(int(round(length / DT)))
    fall_delay = delay if fall_delay is None else fall_delay
    shapes = []
    for at in (delay, fall_delay):
        shape = np.clip((times - at) / ramp, 0, 1)
        if tail:
            shape = (1 - tail) * shape + tail * np.clip((times - at) / (UI / 2), 0, 1)
        shapes.append(shape)
    return EdgePair(DT, SWING * shapes[0], SWING * (1 - shapes[1]), 0.0, SWING, start=start)


def serial(delays, **options):
    """SerialEdges of ideal edges, delays[position][run class] late."""
    return SerialEdges([[delayed_pair(delay, **options) for delay in row] for row in delays])


# runs and the table of pairs

def test_runs_before_count_equal_bits():
    runs = runs_before([0, 0, 1, 1, 1, 0, 1], before=0)
    print("runs before each bit:", list(runs))
    assert list(runs[3:]) == [1, 2, 3, 1]
    assert min(runs[:3]) >= 7
    assert list(runs_before([1, 0], before=0)) == [3, 1]


def test_waveform_takes_the_pair_of_position_and_run():
    print("position 1 late by 10 ps, a change after two or more equal bits late by 4 ps more")
    edges = serial([[0.0, 4e-12], [10e-12, 14e-12]])
    bits = [0, 1, 0, 0, 1, 1, 1, 0]

    # bit 1 (position 1, after a long run), bit 2 (position 0, after one), bit 4 (position 0, after two),
    # bit 7 (position 1, after three)
    for bit, late in ((1, 14e-12), (2, 0.0), (4, 4e-12), (7, 14e-12)):
        instant = bit * UI + late
        before, after = waveform(edges, bits, UI, 0.0, np.array([instant - 1e-12, instant + 1e-12]))
        print("bit %d changes at %.1f ps: %.3f V then %.3f V" % (bit, instant * 1e12, before, after))
        assert (before, after) == pytest.approx((bits[bit - 1] * SWING, bits[bit] * SWING))

    # bit 0 at position 1 after a long run changes 14 ps late
    moved = waveform(edges, [1, 0], UI, 0.0, np.array([13e-12, 15e-12]), position=1)
    assert list(moved) == pytest.approx([0.0, SWING])


def test_one_pair_is_one_position_and_one_class():
    pair = delayed_pair(3e-12)
    assert table(pair) == ((pair,),)
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    times = np.linspace(-UI, 9 * UI, 300)
    assert np.allclose(waveform(SerialEdges([[pair]]), bits, UI, 0.0, times), waveform(pair, bits, UI, 0.0, times))


def test_slope_is_the_least_and_crossing_the_mean():
    for ramps in ((20e-12, 40e-12), (40e-12, 20e-12)):
        edges = SerialEdges([[delayed_pair(0.0, ramp=ramps[0])], [delayed_pair(10e-12, ramp=ramps[1])]])
        assert edges.slope(SWING / 2) == pytest.approx(SWING / 40e-12, rel=1e-6)
        assert edges.crossing(SWING / 2) == pytest.approx(5e-12 + (ramps[0] + ramps[1]) / 4, abs=1e-15)


def test_driver_overlay_of_serial_edges_on_their_own_waveform():
    edges = serial([[0.0, 4e-12], [6e-12, 2e-12]], ramp=20e-12)
    bits = np.random.default_rng(3).integers(0, 2, 40)
    times = np.arange(0.0, 7e-9, 1e-12)
    run = {"times": times, "bits": bits, "start": 0.5e-9, "ui": UI,
           "pad": waveform(edges, bits, UI, 0.5e-9, times, before=int(bits[0]))}
    assert blocks.driver_overlay(edges, run) == pytest.approx(0.0, abs=1e-9)

    # one pair for every position is no longer exact
    assert blocks.driver_overlay(edges.pairs[0][0], run) > 1.0


@pytest.mark.parametrize("change", ["empty", "ragged", "grid", "level", "type"])
def test_garbled_serial_edges_raise(change):
    good = delayed_pair(0.0)
    rows = {"empty": [], "ragged": [[good, good], [good]], "grid": [[good], [delayed_pair(0.0, start=-10e-12)]],
            "level": [[good], [EdgePair(DT, good.rise + 0.01, good.fall + 0.01, 0.01, SWING + 0.01, start=good.start)]],
            "type": [[good], ["pair"]]}[change]
    with pytest.raises(EdgeError):
        SerialEdges(rows)
    with pytest.raises(EdgeError):
        table("pair")


# eyes over positions and runs

def test_worst_eye_intersects_the_positions():
    print("positions late by 0, 4, 1 and 2 ps: common eye from 4 ps to one UI")
    for delays in ([0.0, 4e-12, 1e-12, 2e-12], [2e-12, 1e-12, 4e-12, 0.0]):
        found = worst_eye(serial([[delay] for delay in delays]), UI, SWING / 2, step=DT)
        print("delays %s ps: %.2f to %.2f ps, %.4f UI" % (np.round(np.array(delays) * 1e12), found.left * 1e12,
                                                      found.right * 1e12, found.width_ui))
        assert found.width_ui == pytest.approx((UI - 4e-12) / UI, abs=2 * DT / UI)
        assert found.height == pytest.approx(SWING)


def test_worst_eye_takes_the_late_change_after_a_run():
    print("a change after two or more equal bits is 5 ps late: the eye loses 5 ps")
    for delays in ([[0.0, 5e-12]], [[5e-12, 0.0]]):
        found = worst_eye(serial(delays), UI, SWING / 2, step=DT)
        print("run delays %s ps: width %.4f UI" % (np.round(np.array(delays[0]) * 1e12), found.width_ui))
        assert found.width_ui == pytest.approx((UI - 5e-12) / UI, abs=2 * DT / UI)


def brute_bounds(edges, phases, position, fixed, before_bits=5, after_bits=2):
    """Least and largest value over every pattern around bit 0 at position, by whole streams."""
    lowest = np.full(phases.size, np.inf)
    highest = np.full(phases.size, -np.inf)
    for bits in itertools.product((0, 1), repeat=before_bits + 1 + after_bits):
        if bits[before_bits] != fixed:
            continue
        for before in (0, 1):
            values = waveform(edges, bits, UI, -before_bits * UI, phases, before=before,
                              position=position - before_bits)
            lowest = np.minimum(lowest, values)
            highest = np.maximum(highest, values)
    return lowest, highest


def test_worst_eye_matches_every_pattern_at_every_position():
    print("slow tails, four positions and two run classes against every pattern of eight bits")
    edges = serial([[0.0, 6e-12], [3e-12, 9e-12], [1e-12, 2e-12], [4e-12, 5e-12]], ramp=30e-12, tail=0.2)
    found = worst_eye(edges, UI, SWING / 2)
    phases = np.linspace(found.left - 8e-12, found.right + 8e-12, 90)
    margin = np.full(phases.size, np.inf)
    for position in range(4):
        ones, _ = brute_bounds(edges, phases, position, 1)
        _, zeros = brute_bounds(edges, phases, position, 0)
        margin = np.minimum(margin, np.minimum(ones - SWING / 2, SWING / 2 - zeros))
    open_phases = phases[margin > 0]
    step = phases[1] - phases[0]
    print("model %.2f..%.2f ps, patterns %.2f..%.2f ps" % (found.left * 1e12, found.right * 1e12,
                                                           open_phases[0] * 1e12, open_phases[-1] * 1e12))
    assert open_phases[0] - step < found.left < open_phases[0]
    assert open_phases[-1] < found.right < open_phases[-1] + step


def test_statistical_eye_keeps_the_worst_position():
    print("no noise or jitter, positions late by 0 and 6 ps: the 1e-3 eye is 6 ps short")
    for delays in ([0.0, 6e-12], [6e-12, 0.0]):
        statistical = StatisticalEye(serial([[delay] for delay in delays]), UI, SWING / 2, jitter=0.0, noise=0.0,
                                     step=DT)
        width = statistical.at(1e-3).width_ui
        phases, ber = statistical.bathtub()
        print("delays %s ps: width %.4f UI, BER %.3f at 3 ps" % (np.round(np.array(delays) * 1e12), width,
                                                             ber[np.argmin(np.abs(phases - 3e-12))]))
        assert width == pytest.approx((UI - 6e-12) / UI, abs=2 * DT / UI)

        # the late position still holds the bit before, which differs half the time
        assert ber[np.argmin(np.abs(phases - 3e-12))] == pytest.approx(0.5, abs=1e-6)


# the fit

def test_fitted_serial_recovers_each_pair():
    print("four positions and four run classes, each pair late by its own amount, from four PRBS7 periods")
    delays = [[(3 * position + run) * 1e-12 for run in range(4)] for position in range(4)]
    known = serial(delays, ramp=20e-12, tail=0.3, start=-UI, length=4 * UI)
    bits = blocks.prbs_pattern(4 * 127, 0x41)
    times = np.arange(0.0, 2e-9 + len(bits) * UI, 0.5e-12)
    values = waveform(known, bits, UI, 1e-9, times)
    fitted = blocks.fitted_serial(times, values, bits, 1e-9, UI, 3 * UI, 4, 4, lead=UI)
    worst = max(np.max(np.abs(np.interp(fitted.times, pair.times, pair.rise) - fit.rise))
                for row, fit_row in zip(known.pairs, fitted.pairs) for pair, fit in zip(row, fit_row))
    print("low %.4f V, high %.4f V, worst rise error %.2g V" % (fitted.low, fitted.high, worst))
    assert fitted.low == pytest.approx(0.0, abs=1e-4) and fitted.high == pytest.approx(SWING, abs=1e-3)
    assert worst < 2e-3
    assert fitted.pairs[2][3].crossing(SWING / 2) - fitted.pairs[0][0].crossing(SWING / 2) == \
        pytest.approx(9e-12, abs=0.2e-12)


def test_fitted_serial_fails_on_bits_that_miss_a_pair():
    times = np.arange(0.0, 12e-9, 1e-12)
    with pytest.raises(blocks.BlocksError, match="position 1"):
        blocks.fitted_serial(times, np.zeros(times.size), blocks.prbs_pattern(40, 0x41), 1e-9, UI, 2 * UI, 4, 1)
    values = np.zeros(times.size)
    values[5000] = np.nan
    with pytest.raises(blocks.measure.MeasurementError):
        blocks.fitted_serial(times, values, blocks.prbs_pattern(4 * 127, 0x41)[:60], 1e-9, UI, 2 * UI, 1, 1)
    with pytest.raises(blocks.BlocksError):
        blocks.fitted_serial(times, np.zeros(times.size), blocks.prbs_pattern(40, 0x41), 1e-9, UI, 2 * UI, 0, 1)



# the short write pattern

def counted_changes(bits):
    """(position, run before, rising) of every change, counted bit by bit."""
    found = []
    run = 99
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            run += 1
            continue
        found.append((index % 4, min(run, 4), bits[index] == 1))
        run = 1
    return found


def test_covering_pattern_holds_every_change_exactly_twice():
    bits = blocks.covering_pattern()
    counts = {}
    for change in counted_changes(bits):
        counts[change] = counts.get(change, 0) + 1
    print("%d bits, %d changes, %d kinds" % (len(bits), sum(counts.values()), len(counts)))
    assert len(bits) % 4 == 0 and bits[:8] == [0] * 8 and bits[-6:] == [0] * 6
    assert sorted(counts) == sorted(itertools.product(range(4), range(1, 5), (False, True)))
    assert set(counts.values()) == {blocks.WRITE_COPIES}
    assert len(bits) < 200
    assert blocks.covering_pattern() == bits


def test_change_slots_order_position_run_and_direction():
    bits = [0, 0, 0, 0, 1, 0, 0, 1, 1, 1, 0]
    changes, slots = blocks.change_slots(bits)
    print("changes at %s in slots %s" % (list(changes), list(slots)))
    # bit 4 rises at position 0 after four zeros, bit 5 falls at position 1 after one one, bit 7
    # rises at position 3 after two zeros, bit 10 falls at position 2 after three ones
    assert list(changes) == [4, 5, 7, 10]
    assert list(slots) == [2 * 3, 2 * 4 + 1, 2 * (12 + 1), 2 * (8 + 2) + 1]


def test_fit_without_a_change_of_the_pattern_fails():
    bits = blocks.covering_pattern()
    times = np.arange(0.0, 2e-9 + len(bits) * UI, 1e-12)
    changes, slots = blocks.change_slots(bits)

    # Fill the run before the last change of one slot, which loses that slot
    lost = [change for change, slot in zip(changes, slots) if slot == slots[3]]
    for change in lost:
        previous = changes[list(changes).index(change) - 1]
        bits = bits[:previous] + [bits[previous - 1]] * (change - previous) + bits[change:]
    with pytest.raises(blocks.BlocksError, match="hold no"):
        blocks.fitted_serial(times, np.zeros(times.size), bits, 1e-9, UI, 2 * UI, lead=UI, shrink=blocks.WRITE_SHRINK,
                                 lead_shrink=blocks.WRITE_LEAD_SHRINK)


def test_short_fit_needs_its_shrink_and_refuses_a_negative_one():
    far, _, _ = recorded()
    bits = blocks.covering_pattern()
    times = np.arange(0.0, 1e-9 + (len(bits) + 2) * UI, 1e-12)
    values = waveform(far, bits, UI, 1e-9, times)
    with pytest.raises(blocks.BlocksError, match="pin down"):
        blocks.fitted_serial(times, values, bits, 1e-9, UI, blocks.FAR_SPAN, lead=blocks.FIT_LEAD)
    with pytest.raises(blocks.BlocksError, match="shrink"):
        blocks.fitted_serial(times, values, bits, 1e-9, UI, blocks.FAR_SPAN, lead=blocks.FIT_LEAD, shrink=-0.01)


def test_shrink_keeps_responses_that_the_bits_pin_down():
    print("positions 0 and 2 late by 0 and 8 ps and the other way round, fitted with shrink on four PRBS7 periods")
    for late in ((0.0, 8e-12), (8e-12, 0.0)):
        delays = [[late[0]] * 4, [0.0] * 4, [late[1]] * 4, [0.0] * 4]
        known = serial(delays, ramp=20e-12, start=-UI, length=4 * UI)
        bits = blocks.prbs_pattern(4 * 127, 0x41)
        times = np.arange(0.0, 2e-9 + len(bits) * UI, 1e-12)
        values = waveform(known, bits, UI, 1e-9, times)
        fitted = blocks.fitted_serial(times, values, bits, 1e-9, UI, 3 * UI, lead=UI, shrink=blocks.WRITE_SHRINK,
                                 lead_shrink=blocks.WRITE_LEAD_SHRINK)
        moved = fitted.pairs[2][0].crossing(SWING / 2) - fitted.pairs[0][0].crossing(SWING / 2)
        print("late %s ps: fitted %.2f ps" % (np.round(np.array(late) * 1e12), moved * 1e12))
        # The shrink takes about a tenth off a difference that the bits pin down
        assert moved == pytest.approx(0.92 * (late[1] - late[0]), abs=0.4e-12)


def test_short_fit_matches_the_long_fit_of_the_slow_corner():
    print("the far end of the recorded 508-bit fit at ss_105c, superposed on the short pattern and fitted again")
    far, aggressors, header = recorded()
    ui, threshold = header["ui_ps"][0] * 1e-12, header["threshold_mv"][0] * 1e-3
    bits = blocks.covering_pattern()
    times = np.arange(0.0, 1e-9 + (len(bits) + 2) * ui, blocks.FIT_STEP)
    values = waveform(far, bits, ui, 1e-9, times)
    short = blocks.fitted_serial(times, values, bits, 1e-9, ui, blocks.FAR_SPAN, lead=blocks.FIT_LEAD,
                                 shrink=blocks.WRITE_SHRINK,
                                 lead_shrink=blocks.WRITE_LEAD_SHRINK)
    long, fitted = (worst_eye(edges, ui, threshold, aggressors) for edges in (far, short))
    height = 100 * (fitted.height / long.height - 1)
    width = 100 * (fitted.width_ui / long.width_ui - 1)
    print("508 bits %.1f mV %.4f UI, %d bits %.1f mV %.4f UI: %+.2f %% and %+.2f %%" % (
        long.height * 1e3, long.width_ui, len(bits), fitted.height * 1e3, fitted.width_ui, height, width))
    assert abs(height) < SHORT_FIT_AGREEMENT_PCT and abs(width) < SHORT_FIT_AGREEMENT_PCT


# recorded edges of a slow corner

def recorded():
    if not CASE.exists():
        pytest.fail("fixture %s missing; make it with tests/cases/make_write_edges.py" % CASE)
    header = {}
    lines = CASE.read_text().splitlines()
    for line in lines[1:]:
        if not line.startswith("#"):
            break
        name, value = line[1:].split("=")
        header[name.strip()] = [float(item) for item in value.split()]
    rows = [line for line in lines if not line.startswith("#")]
    names = rows[0].split(",")
    values = np.array([[float(item) for item in row.split(",")] for row in rows[1:]])
    if values.ndim != 2 or values.shape[1] != len(names):
        pytest.fail("fixture %s is garbled" % CASE)
    data = dict(zip(names, values.T))
    times = data["time_ps"] * 1e-12
    low, high = header["low_mv"][0] * 1e-3, header["high_mv"][0] * 1e-3

    def pair(rise, fall, low, high):
        return EdgePair(times[1] - times[0], data[rise] * 1e-3, data[fall] * 1e-3, low, high, start=times[0])

    positions = sorted({int(name.split("_")[1][1:]) for name in names if name.startswith("rise_p")})
    runs = sorted({int(name.split("_")[2][1:]) for name in names if name.startswith("rise_p")})
    far = SerialEdges([[pair("rise_p%d_r%d_mv" % (p, r), "fall_p%d_r%d_mv" % (p, r), low, high) for r in runs]
                       for p in positions])
    levels = [value * 1e-3 for value in header["neighbour_level_mv"]]
    aggressors = [(pair("rise_n%d_mv" % index, "fall_n%d_mv" % index, level, level), offset * 1e-12)
                  for index, (level, offset) in enumerate(zip(levels, header["neighbour_offsets_ps"]))]
    return far, aggressors, header


def test_recorded_slow_corner_eye_is_not_wider_than_the_transistors():
    far, aggressors, header = recorded()
    width = header["transistor_eye_width_ui"][0]
    found = worst_eye(far, header["ui_ps"][0] * 1e-12, header["threshold_mv"][0] * 1e-3, aggressors)
    print("model %.4f UI against %.3f UI of the transistor lane (%d positions, %d run classes)"
          % (found.width_ui, width, far.positions, far.runs))
    assert far.positions == 4
    assert found.width_ui <= width
    assert found.width_ui >= 0.95 * width
