"""Block measurements of the model"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import blocks  # noqa: E402
import slicerdecks  # noqa: E402
from model.edges import EdgePair, waveform  # noqa: E402
from zss import measure  # noqa: E402
from zss.prbs import prbs7  # noqa: E402

UI = blocks.UI
STROBE = blocks.STROBE
VDD = 0.7
STEP = 0.1e-12


def ramp(times, instant, length, low, high):
    """A linear step from low to high, centred on instant, lasting length."""
    return low + (high - low) * np.clip((times - instant) / length + 0.5, 0.0, 1.0)


def toggles(times, edges, ramp_length=10e-12, first_high=False):
    """A rail-to-rail waveform that changes at each of the given instants in turn."""
    level = np.full(times.shape, VDD if first_high else 0.0)
    for count, edge in enumerate(edges):
        rising = (count % 2 == 0) != first_high
        step = ramp(times, edge, ramp_length, 0.0, VDD) if rising else ramp(times, edge, ramp_length, VDD, 0.0)
        level = np.where(times > edge - ramp_length / 2, step, level)
    return level


# Edge responses

def test_edge_pair_averages_the_responses_of_each_direction():
    times = np.arange(0.0, 2e-9, STEP)

    # Rises 30 and 34 ps late, falls 50 ps late, each a 20 ps ramp from 0.2 to 0.6 V
    changes = [(200e-12, True), (600e-12, False), (1000e-12, True), (1400e-12, False)]
    values = np.full(times.shape, 0.2)
    for (instant, rising), delay in zip(changes, (30e-12, 50e-12, 34e-12, 50e-12)):
        late = times > instant
        step = ramp(times, instant + delay, 20e-12, 0.0, 0.4)
        values = np.where(late, values + (step if rising else -step), values)
    edges = blocks.edge_pair(times, values, changes, 0.0, 300e-12)
    assert edges.low == pytest.approx(0.2, abs=1e-9)
    assert edges.high == pytest.approx(0.6, abs=1e-9)
    assert edges.rise[-1] > edges.rise[0] and edges.fall[-1] < edges.fall[0]
    assert edges.crossing(0.4) == pytest.approx((32e-12 + 50e-12) / 2, abs=0.05e-12)


def test_edge_pair_needs_both_directions_and_a_clean_trace():
    times = np.arange(0.0, 1e-9, STEP)
    values = ramp(times, 300e-12, 20e-12, 0.0, 0.5)
    with pytest.raises(blocks.BlocksError):
        blocks.edge_pair(times, values, [(250e-12, True)], 0.0, 200e-12)
    values[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        blocks.edge_pair(times, values, [(250e-12, True), (600e-12, False)], 0.0, 200e-12)


def test_prbs_pattern_is_framed_by_zeros_in_whole_nibbles():
    bits = blocks.prbs_pattern(20, 0x41)
    assert len(bits) % 4 == 0 and bits[:8] == [0] * 8 and bits[28:34] == [0] * 6
    assert bits[8:28] == list(prbs7(20, seed=0x41))


def test_fitted_edges_recover_known_responses():
    grid = np.arange(0.0, 500e-12, 1e-12)
    rise = 0.1 + 0.5 * (1 - np.exp(-np.clip(grid - 60e-12, 0, None) / 25e-12))
    fall = 0.6 - 0.45 * (1 - np.exp(-np.clip(grid - 70e-12, 0, None) / 20e-12)) \
        - 0.05 * (1 - np.exp(-np.clip(grid - 70e-12, 0, None) / 80e-12))
    known = EdgePair(1e-12, rise, fall, 0.1, 0.6)
    bits = blocks.prbs_pattern(40, 0x41)
    times = np.arange(0.0, 2e-9 + len(bits) * UI, 0.5e-12)
    values = waveform(known, bits, UI, 1e-9, times)
    edges = blocks.fitted_edges(times, values, bits, 1e-9, UI, 4 * UI)
    assert edges.low == pytest.approx(0.1, abs=1e-4) and edges.high == pytest.approx(0.6, abs=1e-3)
    assert np.max(np.abs(edges.rise[:480] - rise[:480])) < 2e-3
    assert np.max(np.abs(edges.fall[:480] - fall[:480])) < 2e-3


def test_fitted_edges_fail_on_bits_that_leave_a_response_open():
    times = np.arange(0.0, 6e-9, 1e-12)
    with pytest.raises(blocks.BlocksError):
        blocks.fitted_edges(times, np.zeros(times.size), [0] * 8 + [1] * 3 + [0] * 12, 1e-9, UI, 5 * UI)
    with pytest.raises(blocks.BlocksError):
        blocks.fitted_edges(times, np.zeros(times.size), [1] * 8 + [0] * 12, 1e-9, UI, 2 * UI)
    with pytest.raises(blocks.BlocksError):
        blocks.fitted_edges(times[:3000], np.zeros(3000), blocks.prbs_pattern(40, 0x41), 1e-9, UI, 2 * UI)


def test_edge_time_is_the_mean_20_to_80_time():
    edges = EdgePair(1e-12, ramp(np.arange(200) * 1e-12, 100e-12, 30e-12, 0.0, 1.0),
                     ramp(np.arange(200) * 1e-12, 100e-12, 40e-12, 1.0, 0.0), 0.0, 1.0)
    assert blocks.edge_time(edges, 0.2, 0.8) == pytest.approx((18e-12 + 24e-12) / 2, abs=0.01e-12)


def test_patterns_step_one_path_at_a_time():
    first, second, changes_a, changes_b = blocks.crosstalk_pattern(5)
    assert changes_a == [(4, True), (9, False)] and changes_b == [(14, True), (19, False)]
    assert first.sum() == 5 and second.sum() == 5 and not np.any(first * second)
    patterns, changes = blocks.read_pattern(5)
    for bits, change in zip(patterns, changes):
        assert bits[change[0][0]] == 1 and bits[change[0][0] - 1] == 0 and bits[change[1][0]] == 0


# Strobe timing

def strobe_table(flight, rise, fall, windows, period=blocks.CODE_PERIODS):
    """Pad pair and slicer clocks whose delays change once a window."""
    times = np.arange(0.0, blocks.START + (windows * period + 4) * STROBE, STEP)
    count = windows * period
    pad_rises = blocks.START + flight + STROBE * np.arange(count)
    pad_falls = pad_rises + UI
    pad = toggles(times, np.sort(np.concatenate((pad_rises, pad_falls))))
    window = np.arange(count) // period
    clock_edges = np.sort(np.concatenate((pad_rises + np.asarray(rise)[window], pad_falls + np.asarray(fall)[window])))
    clock = toggles(times, clock_edges)
    return {"time": times, "v(rdqs_t_pad)": pad, "v(rdqs_c_pad)": VDD - pad, "v(clk)": clock,
            "v(clkb)": VDD - clock}


def test_strobe_timing_pairs_edges_longer_than_a_period():
    rise = [400e-12, 420e-12, 445e-12]
    fall = [395e-12, 425e-12, 441e-12]
    table = strobe_table(40e-12, rise, fall, 3)
    starts = [blocks.START + index * blocks.CODE_PERIODS * STROBE for index in range(3)]
    found_rise, found_fall, flight = blocks.strobe_timing(table, VDD, starts)
    assert found_rise == pytest.approx(rise, abs=0.05e-12)
    assert found_fall == pytest.approx(fall, abs=0.05e-12)
    assert flight == pytest.approx(40e-12, abs=0.05e-12)


def test_strobe_timing_ignores_crossings_from_a_start_at_zero():
    rise = [400e-12, 420e-12]
    fall = [395e-12, 425e-12]
    table = strobe_table(40e-12, rise, fall, 2)
    times = table["time"]

    # A pad that settles from an opposite start, and a clock with an extra pulse near time 0
    early = times < 20e-12
    table["v(rdqs_t_pad)"] = np.where(early, 0.0, table["v(rdqs_t_pad)"])
    table["v(rdqs_c_pad)"] = np.where(early, VDD, table["v(rdqs_c_pad)"])
    table["v(rdqs_t_pad)"] = np.where(times < 10e-12, VDD, table["v(rdqs_t_pad)"])
    table["v(clk)"] = np.where((times > 30e-12) & (times < 60e-12), VDD, table["v(clk)"])
    starts = [blocks.START + index * blocks.CODE_PERIODS * STROBE for index in range(2)]
    found_rise, found_fall, _ = blocks.strobe_timing(table, VDD, starts)
    assert found_rise == pytest.approx(rise, abs=0.05e-12)
    assert found_fall == pytest.approx(fall, abs=0.05e-12)


def test_strobe_timing_fails_on_a_missing_clock():
    table = strobe_table(40e-12, [400e-12] * 2, [400e-12] * 2, 2)
    table["v(clk)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        blocks.strobe_timing(table, VDD, [blocks.START])


def test_clock_edges_start_where_clk_is_low():
    table = strobe_table(40e-12, [400e-12] * 3, [390e-12] * 3, 3)
    rises = measure.crossings(table["time"], table["v(rdqs_t_pad)"] - table["v(rdqs_c_pad)"], 0.0, +1)
    grid, clock, inverse, half = blocks.clock_edges(table, VDD, rises, blocks.START + 5 * STROBE)
    assert grid[0] == pytest.approx(-STROBE / 4) and clock[0] == 0.0 and inverse[0] == VDD
    assert np.interp(0.0, grid, clock) == pytest.approx(VDD / 2, abs=0.01)
    assert half == pytest.approx(UI - 10e-12, abs=0.05e-12)


def test_sparse_points_keep_the_waveform():
    grid = np.arange(0.0, 250e-12, 0.5e-12)
    values = VDD / (1 + np.exp(-(grid - 60e-12) / 4e-12)) - VDD / (1 + np.exp(-(grid - 190e-12) / 5e-12))
    keep = blocks.sparse_points(values, 1e-3 * VDD)
    assert keep.size < grid.size / 3
    assert np.max(np.abs(np.interp(grid, grid[keep], values[keep]) - values)) < 0.02


# Sampling instant

def test_flip_lag_is_the_middle_of_the_gap_in_either_order():
    lags = np.arange(-4, 22, 2) * 1e-12
    rising = (lags <= 8e-12).astype(int)
    assert blocks.flip_lag(lags, rising, np.zeros(lags.size)) == pytest.approx(9e-12)
    falling = 1 - (lags <= 14e-12).astype(int)
    order = np.random.default_rng(3).permutation(lags.size)
    assert blocks.flip_lag(lags[order], falling[order], np.ones(lags.size)) == pytest.approx(15e-12)


def test_flip_lag_fails_without_one_clean_flip():
    lags = np.arange(5) * 1e-12
    with pytest.raises(blocks.BlocksError):
        blocks.flip_lag(lags, [1, 1, 1, 1, 1], np.zeros(5))
    with pytest.raises(blocks.BlocksError):
        blocks.flip_lag(lags, [1, 0, 1, 0, 0], np.zeros(5))
    with pytest.raises(blocks.BlocksError):
        blocks.flip_lag(lags, [1, 2, 0, 0, 0], np.zeros(5))
    with pytest.raises(blocks.BlocksError):
        blocks.flip_lag(lags, [1, 0, 0], np.zeros(5))


def test_sweep_decisions_measure_lags_after_the_clock():
    times = np.arange(0.0, 3e-9, STEP)
    clock_rises = 500e-12 + STROBE * np.arange(6)
    clock = toggles(times, np.sort(np.concatenate((clock_rises, clock_rises + UI))))
    lags = np.array([-6, -2, 2, 6, 10, 14]) * 1e-12
    dq_edges = np.sort(np.concatenate((clock_rises + lags, clock_rises + UI + lags)))
    dq = toggles(times, dq_edges, ramp_length=30e-12)

    # A slicer that samples 5 ps after its clock holds the new bit for lags below 5 ps
    held = np.zeros(times.shape)
    for instant, lag in zip(clock_rises, lags):
        held = np.where(times > instant + 40e-12, float(lag < 5e-12) * VDD, held)
    table = {"time": times, "v(din)": dq, "v(clk)": clock, "v(rise)": held}
    found, decisions = blocks.sweep_decisions(table, VDD, VDD / 2, "v(din)", "v(clk)", "v(rise)", True, 400e-12, 6)
    assert found == pytest.approx(lags, abs=0.05e-12)
    assert list(decisions) == [1, 1, 1, 0, 0, 0]
    assert blocks.flip_lag(found, decisions, np.zeros(6)) == pytest.approx(4e-12, abs=0.05e-12)
    with pytest.raises(blocks.BlocksError):
        blocks.sweep_decisions(table, VDD, VDD / 2, "v(din)", "v(clk)", "v(rise)", True, 400e-12, 7)


def test_period_decisions_count_from_the_parked_start():
    times = np.arange(0.0, 2e-9, STEP)
    rises = 300e-12 + STROBE * np.arange(5)
    clock = toggles(times, np.sort(np.concatenate((rises, rises + UI))))
    output = np.where((times > rises[3] + 30e-12) & (times < rises[4]), VDD, 0.0)
    table = {"time": times, "v(clk)": clock, "v(rise)": output}
    assert list(blocks.period_decisions(table, VDD, "v(clk)", "v(rise)", [2, 3])) == [0, 1]
    with pytest.raises(blocks.BlocksError):
        blocks.period_decisions(table, VDD, "v(clk)", "v(rise)", [5])


# Slicer offset

def test_trip_points_read_the_settled_input():
    first = 60e-12
    times = np.arange(0.0, first + slicerdecks.TRIM_STEPS * slicerdecks.SLICER_PERIOD, 1e-12)
    settle = first + (slicerdecks.TRIM_STEPS - 0.5) * slicerdecks.SLICER_PERIOD
    table = {"time": times, "v(diff0)": np.where(times < settle, 0.03, 0.01),
             "v(diff1)": np.where(times < settle, 0.0, -0.04)}
    assert slicerdecks.trip_points(table, 2, first) == pytest.approx([0.01, -0.04])
    with pytest.raises(KeyError):
        slicerdecks.trip_points(table, 3, first)


def test_trim_tables_hold_offsets_added_to_the_input():
    magnitudes = np.array(slicerdecks.TRIM_MAGNITUDES)
    positive = 0.002 + 0.0025 * magnitudes
    negative = 0.002 - 0.0015 * magnitudes
    low, high, offset = slicerdecks.trim_tables(magnitudes, positive, negative)
    codes = np.arange(64)
    assert low == pytest.approx(0.0015 * codes, abs=1e-9)
    assert high == pytest.approx(-0.0025 * codes, abs=1e-9)
    assert offset == pytest.approx(-0.002)


def test_trim_tables_fail_on_bad_input():
    magnitudes = np.array(slicerdecks.TRIM_MAGNITUDES)
    good = 0.0025 * magnitudes
    with pytest.raises(slicerdecks.SlicerError):
        slicerdecks.trim_tables(magnitudes, good[::-1], -good)
    with pytest.raises(slicerdecks.SlicerError):
        slicerdecks.trim_tables([0, 4, 16, 62], good, -good)
    with pytest.raises(slicerdecks.SlicerError):
        slicerdecks.trim_tables(magnitudes, np.where(magnitudes == 16, np.nan, good), -good)


# Correlation

def square_edges(swing=0.35, low=0.175, delay=40e-12, length=20e-12):
    grid = np.arange(0.0, 400e-12, 0.5e-12)
    return EdgePair(0.5e-12, ramp(grid, delay, length, low, low + swing), ramp(grid, delay, length, low + swing, low),
                    low, low + swing)


def test_driver_overlay_is_rms_over_swing():
    edges = square_edges()
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0])
    times = np.arange(0.0, 4e-9, 1e-12)
    run = {"times": times, "bits": bits, "start": 0.5e-9, "ui": UI}
    model = waveform(edges, bits, UI, 0.5e-9, times, before=1)
    run["pad"] = model
    assert blocks.driver_overlay(edges, run) == pytest.approx(0.0, abs=1e-9)
    run["pad"] = model + 0.007
    assert blocks.driver_overlay(edges, run) == pytest.approx(2.0, rel=1e-6)


def write_run(victim, crosstalk, bits, neighbours, extra=0.0):
    times = np.arange(0.0, 1e-9 + (len(bits) + 4) * UI, 1e-12)
    write = {"times": times, "ui": UI, "threshold": 0.35, "victim": {"bits": bits, "start": 0.5e-9},
             "neighbours": [{"bits": item, "start": 0.55e-9 + index * UI / 2} for index, item in enumerate(neighbours)]}
    total = waveform(victim, bits, UI, 0.5e-9, times, before=int(bits[0]))
    for edges, neighbour in zip(crosstalk, write["neighbours"]):
        total = total + waveform(edges, neighbour["bits"], UI, neighbour["start"], times,
                                 before=int(neighbour["bits"][0])) - edges.low
    write["far_end"] = total + extra
    delay = victim.crossing(0.35)
    write["instants"] = 0.5e-9 + delay + (np.arange(len(bits)) + 0.5) * UI
    return write


def test_channel_overlay_adds_crosstalk_as_a_change_from_quiet():
    victim = square_edges(swing=0.7, low=0.0, delay=100e-12, length=30e-12)
    grid = np.arange(0.0, 400e-12, 0.5e-12)
    bump = 0.05 * np.exp(-((grid - 80e-12) / 20e-12) ** 2)
    crosstalk = [EdgePair(0.5e-12, 0.02 + bump, 0.02 - bump, 0.02, 0.02) for _ in range(2)]
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 30)
    neighbours = [rng.integers(0, 2, 34) for _ in range(2)]
    write = write_run(victim, crosstalk, bits, neighbours)
    assert blocks.channel_overlay(victim, crosstalk, write) == pytest.approx(0.0, abs=1e-9)
    write = write_run(victim, crosstalk, bits, neighbours, extra=0.014)
    assert blocks.channel_overlay(victim, crosstalk, write) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(blocks.BlocksError):
        blocks.channel_overlay(victim, crosstalk[:1], write)


def test_eye_errors_compare_like_with_like():
    victim = square_edges(swing=0.7, low=0.0, delay=100e-12, length=30e-12)
    bits = np.random.default_rng(7).integers(0, 2, 40)
    write = write_run(victim, [], bits, [])
    (model_height, model_width), (height, width) = blocks.eye_errors(victim, [], write)
    assert model_height == pytest.approx(height) and model_width == pytest.approx(width)
    assert height == pytest.approx(0.7, abs=0.01)
    write["far_end"] = 0.35 + 0.5 * (write["far_end"] - 0.35)
    (model_height, _), (height, _) = blocks.eye_errors(victim, [], write)
    assert height == pytest.approx(model_height / 2, abs=0.005)


def test_eye_labels_follow_the_far_end_delay():
    bits = [0, 1, 1, 0]
    instants = 1e-9 + 100e-12 + (np.arange(4) + 0.5) * UI
    assert list(blocks.eye_labels(instants, bits, 1e-9, UI, 100e-12)) == bits
    with pytest.raises(blocks.BlocksError):
        blocks.eye_labels(instants + UI, bits, 1e-9, UI, 100e-12)


def test_correlate_fails_when_the_lane_labels_its_eye_otherwise():
    victim = square_edges(swing=0.7, low=0.0, delay=100e-12, length=30e-12)
    bits = np.random.default_rng(9).integers(0, 2, 40)
    write = write_run(victim, [], bits, [])
    driver = {"times": write["times"], "pad": write["far_end"], "bits": bits, "start": 0.5e-9, "ui": UI}
    state = {"blocks": {"driver": victim, "far": victim, "crosstalk": []}}
    _, (height, _) = blocks.eye_errors(victim, [], write)
    figures = blocks.correlate(state, {"write": write, "driver": driver,
                                       "figures": {"write_eye_height_mv": height * 1e3}})
    assert figures["height_error_pct"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(blocks.BlocksError):
        blocks.correlate(state, {"write": write, "driver": driver,
                                 "figures": {"write_eye_height_mv": height * 1e3 + 5}})


# Deck pieces

def test_fixed_load_is_150_ff_and_50_ohm_to_half_vdd():
    text = blocks.fixed_load("pad")
    assert "Cfix_pad pad 0 150f" in text
    assert "Rfix_pad pad fix_pad_mid 50" in text
    assert "Vfix_pad fix_pad_mid 0 {vdd/2}" in text


def test_lane_codes_take_lane_0():
    run = {"delay_codes": [41, 50], "trim_rise": [-3, 0], "trim_fall": [2, 0], "vref_code": [32, 31]}
    assert blocks.lane_codes({"training": run}) == {"delay_code": 41, "trim_rise": -3, "trim_fall": 2,
                                                    "vref_code": 32}



def test_run_deck_retries_a_stopped_run_at_shorter_steps(monkeypatch):
    decks = []

    def fake(deck, name, folder):
        decks.append(deck)
        if len(decks) < 3:
            raise blocks.ngspice.SimulationError("deck failed\ndoAnalyses: TRAN:  Timestep too small; time = 2e-09")
        return "log"

    monkeypatch.setattr(blocks.ngspice, "run", fake)
    deck = "* deck\n.control\ntran 0.5p 7250p 0 4p\nwrdata x.dat v(a)\n.endc\n"
    assert blocks.lanedecks.run_deck(deck, "x", ".") == "log"
    assert "tran 0.5p 7250p 0 3p\n" in decks[1] and "tran 0.5p 7250p 0 2p\n" in decks[2]


@pytest.mark.parametrize("message, deck", [
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-09", "* deck\ntran 0.5p 1000p 0 2p\n"),
    ("deck failed\nError: no such vector", "* deck\ntran 0.5p 1000p 0 4p\n"),
])
def test_run_deck_passes_a_failure_on_once_retries_are_spent(monkeypatch, message, deck):
    def fake(deck, name, folder):
        raise blocks.ngspice.SimulationError(message)

    monkeypatch.setattr(blocks.ngspice, "run", fake)
    with pytest.raises(blocks.ngspice.SimulationError):
        blocks.lanedecks.run_deck(deck, "x", ".")
    with pytest.raises(blocks.ngspice.SimulationError):
        blocks.lanedecks.run_deck("* deck without a transient\n", "x", ".")


def test_run_deck_starts_from_zero_without_an_operating_point(monkeypatch):
    decks = []

    def fake(deck, name, folder):
        decks.append(deck)
        if len(decks) == 1:
            raise blocks.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; initial timepoint: node s0")
        return "log"

    monkeypatch.setattr(blocks.ngspice, "run", fake)
    assert blocks.lanedecks.run_deck("* deck\ntran 0.5p 7250p 0 3p\n", "x", ".") == "log"
    assert "tran 0.5p 7250p 0 3p uic\n" in decks[1]


# Training of a matched byte

def matched_view():
    codes = np.arange(256)
    return {"ui_ps": 125.0, "dq_ps": 20.0, "read_eye_1e15_ps": [20.0, 105.0],
            "strobe_rise_ps": list(300.0 + codes), "strobe_fall_ps": list(302.0 + codes)}


def matched_run(done, clocks, codes, skews, errors):
    return {"flags": {"train_done": done}, "training_clocks": clocks, "delay_codes": codes, "skews_ps": skews,
            "centre_error_ui": errors}


def test_matched_figures_take_the_worst_run_in_either_order():
    print("rise 60 ps and fall 62 ps into the bit at skew 0, 35 and 37 ps at skew 25, window 20 to 105 ps")
    centred = matched_run(True, 1400, [30, 30], [0.0, 0.0], [0.01, -0.02])
    early = matched_run(False, 0, [30, 30], [0.0, 25.0], [0.01, -0.21])
    slow = matched_run(True, 1550, [30], [0.0], [0.0])
    for runs in ([centred, early, slow], [slow, early, centred]):
        figures = blocks.matched_figures(matched_view(), runs)
        assert figures["matched_failed_runs"] == 1
        assert figures["matched_training_clocks"] == 1550
        assert figures["matched_centre_error_ui"] == pytest.approx(0.21)
        assert figures["matched_read_margin_ui"] == pytest.approx(15 / 125)
    figures = blocks.matched_figures(matched_view(), [centred])
    assert figures["matched_failed_runs"] == 0
    assert figures["matched_read_margin_ui"] == pytest.approx(40 / 125)


def test_matched_figures_fail_on_a_garbled_result():
    view = matched_view()
    with pytest.raises(blocks.BlocksError):
        blocks.matched_figures(view, [])
    with pytest.raises(blocks.BlocksError):
        blocks.matched_figures(view, [{"flags": {"train_done": True}, "delay_codes": [30], "skews_ps": [0.0]}])
    with pytest.raises(blocks.BlocksError):
        blocks.matched_figures(view, [matched_run(True, 1400, [30, 31], [0.0], [0.0])])
    with pytest.raises(blocks.BlocksError):
        blocks.matched_figures(view, [matched_run(True, "many", [30], [0.0], [0.0])])
