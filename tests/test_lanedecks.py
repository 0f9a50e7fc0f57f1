"""Lane deck measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

from zss import measure

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lanedecks  # noqa: E402

VDD = 0.7
UI = lanedecks.UI
STEP = 1e-12
CONDITIONS = {"vdd": VDD, "vmem": VDD}


def square(times, edges, first_high=False, ramp=10e-12):
    """A rail-to-rail waveform toggling at the given times, with linear ramps centred on them."""
    level = np.full(times.shape, VDD if first_high else 0.0)
    for count, edge in enumerate(edges):
        rising = (count % 2 == 0) != first_high
        part = np.clip((times - edge + ramp / 2) / ramp, 0.0, 1.0)
        level = np.where(times > edge - ramp / 2, VDD * (part if rising else 1.0 - part), level)
    return level


def nrz(times, bits, start, ui=UI, ramp=10e-12):
    """NRZ bits from start, as square() with an edge wherever the bit changes."""
    edges = [start + k * ui for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    return square(times, edges, first_high=bool(bits[0]), ramp=ramp)


def level_of(deck, node):
    """The level that a held() control gives its node: the flop's output inverts the source."""
    for line in deck.splitlines():
        if line.startswith("Vh%s " % node):
            return line.split()[3] == "0"
    raise AssertionError("no source for %s" % node)


def test_codes_are_checked():
    print("trained codes in range pass, missing or out of range fail")
    good = {"delay_code": 41, "trim_rise": -63, "trim_fall": 63, "vref_code": 32}
    assert lanedecks.check_codes(good) == good
    for name, value in (("delay_code", 256), ("trim_rise", -64), ("trim_fall", 64), ("vref_code", 64),
                        ("delay_code", 41.5), ("vref_code", True)):
        with pytest.raises(ValueError):
            lanedecks.check_codes(dict(good, **{name: value}))
    with pytest.raises(ValueError):
        lanedecks.check_codes({key: value for key, value in good.items() if key != "vref_code"})


def test_trim_sign_and_magnitude():
    print("trim +37 and -37: same magnitude lines, tsign high for the negative code")
    for trim, sign in ((37, False), (-37, True), (0, False)):
        deck = lanedecks.held_trim("rsign", "r", trim)
        assert level_of(deck, "rsign") is sign
        magnitude = sum(level_of(deck, "r%d" % bit) << bit for bit in range(6))
        assert magnitude == abs(trim)


def test_code_lines_from_cells_or_bench():
    print("delay code 41 on c0..c7 through flop outputs and through 100 ohm")
    cells = lanedecks.held_code("c", 41, 8)
    assert sum(level_of(cells, "c%d" % bit) << bit for bit in range(8)) == 41
    assert cells.count("flop_output") == 8
    bench = lanedecks.held_code("c", 41, 8, cell=False)
    assert "flop_output" not in bench and bench.count(" 100\n") == 8
    assert "Vc0 c0_src 0 {vdd}" in bench and "Vc1 c1_src 0 0" in bench


def test_charging_energy_counts_charge_in():
    print("triangle pulses of 2 fC in and out at 0.7 V: 1.4 fJ a pulse in, none back")
    times = np.arange(0.0, 2e-9, STEP)
    current = np.zeros_like(times)
    for centre in (300e-12, 1300e-12):
        current += 100e-6 * np.clip(1 - np.abs(times - centre) / 20e-12, 0.0, None)
        current -= 100e-6 * np.clip(1 - np.abs(times - centre - 500e-12) / 20e-12, 0.0, None)
    energy = lanedecks.charging_energy(times, current, VDD, 0.0, times[-1])
    assert energy == pytest.approx(2 * 2e-15 * VDD, rel=1e-3)
    assert lanedecks.charging_energy(times, -current, VDD, 0.0, times[-1]) == pytest.approx(energy, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        lanedecks.charging_energy(times, current[:-1], VDD, 0.0, times[-1])
    with pytest.raises(measure.MeasurementError):
        lanedecks.charging_energy(times, current, VDD, 0.0, 3e-9)


def test_setup_hold_known_answer_both_orders():
    print("crossings at 100, 225, 400 ps; instants 160 and 330 ps")
    times = np.arange(0.0, 600e-12, STEP)
    signal = square(times, [100e-12, 225e-12, 400e-12])
    reference = np.full(times.shape, VDD / 2)
    setup, hold = lanedecks.setup_hold(times, signal, reference, [160e-12, 330e-12])
    assert setup == pytest.approx(60e-12, abs=0.5e-12)
    assert hold == pytest.approx(65e-12, abs=0.5e-12)
    assert lanedecks.setup_hold(times, signal, reference, [330e-12, 160e-12]) == pytest.approx((setup, hold))

    # a reference above the crossing level moves the rising crossing later and the falling one earlier
    shifted = lanedecks.setup_hold(times, signal, reference + 0.1 * VDD, [160e-12])
    assert shifted[0] == pytest.approx(59e-12, abs=0.5e-12)
    assert shifted[1] == pytest.approx(64e-12, abs=0.5e-12)


def test_setup_hold_bad_input_fails():
    times = np.arange(0.0, 600e-12, STEP)
    signal = square(times, [100e-12, 225e-12])
    reference = np.full(times.shape, VDD / 2)
    with pytest.raises(measure.MeasurementError):
        lanedecks.setup_hold(times, signal, reference[:-1], [160e-12])
    with pytest.raises(measure.MeasurementError):
        lanedecks.setup_hold(times, np.zeros_like(times), reference, [160e-12])
    with pytest.raises(measure.MeasurementError):
        lanedecks.setup_hold(times, signal, reference, [])
    signal[10] = np.nan
    with pytest.raises(measure.MeasurementError):
        lanedecks.setup_hold(times, signal, reference, [160e-12])


def drive_table(cell_delay, bench_delay):
    times = np.arange(0.0, lanedecks.START + lanedecks.DRIVE_PERIODS * lanedecks.STROBE, STEP)
    rises = [lanedecks.START + k * lanedecks.STROBE for k in range(lanedecks.DRIVE_PERIODS)]
    edges = sorted(rises + [rise + lanedecks.UI for rise in rises])
    true = square(times, edges)
    table = {"time": times, "v(rdqs_t_pad)": true, "v(rdqs_c_pad)": VDD - true}
    for side, delay in (("cell", cell_delay), ("bench", bench_delay)):
        table["v(clk_%s)" % side] = square(times, [edge + delay for edge in edges if edge + delay < times[-1]])
    return table


def test_drive_change_known_answer_and_sign():
    print("lines 310 and 305 ps behind the pad, longer than a strobe period")
    figures = lanedecks.judge_drive(drive_table(310e-12, 305e-12), CONDITIONS)
    assert figures["v4_strobe_delay_ps"] == pytest.approx(310, abs=0.2)
    assert figures["v4_delay_change_ps"] == pytest.approx(5, abs=0.2)
    swapped = lanedecks.judge_drive(drive_table(305e-12, 310e-12), CONDITIONS)
    assert swapped["v4_delay_change_ps"] == pytest.approx(-5, abs=0.2)


def test_drive_missing_clock_fails():
    table = drive_table(310e-12, 305e-12)
    table["v(clk_bench)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError):
        lanedecks.judge_drive(table, CONDITIONS)
    del table["v(clk_cell)"]
    with pytest.raises(KeyError):
        lanedecks.judge_drive(table, CONDITIONS)


def write_table(flip=None):
    """A write run with a clean far-end PRBS7, WDQS toggling each UI, and constant currents."""
    stop = lanedecks.START + (lanedecks.BITS + 6) * UI
    times = np.arange(0.0, stop, STEP)
    data = np.tile(lanedecks.PATTERN, 2)[:lanedecks.BITS].copy()
    far = data.copy()
    if flip is not None:
        far[flip] ^= 1
    start = lanedecks.START + 30e-12
    strobe = square(times, [start + k * UI for k in range(lanedecks.BITS + 4)])
    table = {"time": times, "v(dq_far)": nrz(times, far, start), "v(dq_pad)": nrz(times, data, start - 30e-12),
             "v(wdqs_t_far)": strobe, "v(wdqs_c_far)": VDD - strobe}
    amps = {"i(viser_dq)": 10e-6, "i(vidrv_dq)": 20e-6, "i(viser_wdqs)": 90e-6, "i(vidrv_wdqs)": 180e-6}
    for name in lanedecks.PHASES:
        amps["i(vc%s_dq)" % name] = 1e-6
        amps["i(vc%s_wdqs)" % name] = 18e-6
    for name, value in amps.items():
        table[name] = np.full(times.shape, value)
    return table, data


def test_write_judge_counts_bits_eye_and_energy():
    print("clean PRBS7 at the far end, 0.7 V, 10 ps edges, constant currents")
    table, data = write_table()
    figures, waves = lanedecks.judge_write(table, CONDITIONS, data, (data, data))
    assert figures["write_errors"] == 0 and figures["write_bits"] >= 127
    assert figures["write_eye_height_mv"] == pytest.approx(700, abs=1)
    # the eye at half swing closes only at the crossings themselves
    assert figures["write_eye_width_ui"] == pytest.approx(1.0, abs=0.01)

    # own 30 uA plus 270 uA shared by nine, phases 4 uA own plus 72 uA shared by nine
    assert figures["write_energy_pj"] == pytest.approx(VDD * 60e-6 * UI * 1e12, rel=0.02)
    assert figures["clock_energy_pj"] == pytest.approx(VDD * 12e-6 * UI * 1e12, rel=0.02)
    assert waves["victim"]["start"] == lanedecks.START
    assert waves["neighbours"][1]["start"] - waves["neighbours"][0]["start"] == pytest.approx(UI / 2)


def test_write_judge_sees_an_error_and_a_missing_trace():
    table, data = write_table(flip=60)
    figures, _ = lanedecks.judge_write(table, CONDITIONS, data, (data, data))
    assert figures["write_errors"] == 1
    del table["i(vcph90_wdqs)"]
    with pytest.raises(KeyError):
        lanedecks.judge_write(table, CONDITIONS, data, (data, data))


def read_table(rise_shift, fall_shift, flip=None):
    """A read run: DQ at the pad, both slicer clocks at the bit centres plus a shift, and 1:2 stage
    outputs that carry the sent bits in the order of their capture edges."""
    stop = lanedecks.START + lanedecks.BITS * UI
    times = np.arange(0.0, stop, STEP)
    sent = np.tile(lanedecks.PATTERN, 3)
    first = lanedecks.READ_SKEW_UI * UI + 30e-12
    count = int((stop - first) / UI)
    table = {"time": times, "v(dq_pad)": nrz(times, sent[:count], first),
             "v(xpath.vref)": np.full(times.shape, VDD / 2)}
    for name, shift, parity in (("v(xpath.clk)", rise_shift, 0), ("v(xpath.clkb)", fall_shift, 1)):
        rises = [first + (k + 0.5) * UI + shift for k in range(parity, count, 2)]
        table[name] = square(times, sorted(rises + [rise + UI for rise in rises]))

    # capture edge j takes bit j; master rises on j = 0 mod 4, div on 1, master falls on 2, div on 3
    origin = 300e-12
    edges = np.arange(int((stop - origin) / UI)) * UI + origin
    table["v(xpath.master)"] = square(times, [edge for j, edge in enumerate(edges) if j % 4 in (0, 2)])
    table["v(xpath.div)"] = square(times, [edge for j, edge in enumerate(edges) if j % 4 in (1, 3)])
    bits = sent[:len(edges)].copy()
    if flip is not None:
        bits[flip] ^= 1
    for name, stream in (("v(q0)", 0), ("v(q1)", 1), ("v(q2)", 2), ("v(q3)", 3)):
        taken = bits[stream::4]
        table[name] = nrz(times, taken, edges[stream] + 5e-12, ui=4 * UI)
    amps = {"drv": 1e-6, "dly": 20e-6, "vref": 30e-6, "slicer": 10e-6, "div": 5e-6, "des": 4e-6,
            "dqsrx": 90e-6, "load": 500e-6}
    for name, value in amps.items():
        table["i(vi%s)" % name] = np.full(times.shape, value)
    return table


def test_read_judge_setup_hold_bits_and_energy():
    print("rise slicer 10 ps late, fall slicer 5 ps early: setup 57.5 ps (fall), hold 52.5 ps (rise)")
    figures = lanedecks.judge_read(read_table(10e-12, -5e-12), CONDITIONS)
    assert figures["read_errors"] == 0 and figures["read_bits"] >= 127
    assert figures["read_setup_ps"] == pytest.approx(57.5, abs=0.5)
    assert figures["read_hold_ps"] == pytest.approx(52.5, abs=0.5)
    swapped = lanedecks.judge_read(read_table(-5e-12, 10e-12), CONDITIONS)
    assert (swapped["read_setup_ps"], swapped["read_hold_ps"]) == pytest.approx((57.5, 52.5), abs=0.5)

    # own 70 uA and the strobe receiver's 90 uA by nine; the other lines' inputs are theirs
    assert figures["read_energy_pj"] == pytest.approx(VDD * 80e-6 * UI * 1e12, rel=0.01)
    assert figures["read_eye_height_mv"] == pytest.approx(700, abs=1)


def test_read_judge_sees_an_error_and_a_missing_trace():
    table = read_table(0.0, 0.0, flip=70)
    assert lanedecks.judge_read(table, CONDITIONS)["read_errors"] == 1
    del table["v(xpath.clkb)"]
    with pytest.raises(KeyError):
        lanedecks.judge_read(table, CONDITIONS)


def test_vref_taps_span_a_quarter_to_three_quarters():
    assert lanedecks.vref_level(0.7, 0) == pytest.approx(0.175)
    assert lanedecks.vref_level(0.7, 63) == pytest.approx(0.525)
    assert lanedecks.vref_level(0.665, 32) == pytest.approx(0.665 * (0.25 + 16 / 63))


def test_decks_run_side_by_side_and_a_failure_stops_the_lot(monkeypatch):
    def fake(deck, name, folder):
        if "broken" in deck:
            raise lanedecks.ngspice.SimulationError("deck failed\nError: no such vector")
        return "log of %s in %s" % (name, folder)

    stops = []
    monkeypatch.setattr(lanedecks.ngspice, "run", fake)
    monkeypatch.setattr(lanedecks.ngspice, "stop_all", lambda: stops.append(True))
    jobs = [("* a\ntran 0.5p 10p 0 4p\n", "a", "fa"), ("* b\ntran 0.5p 10p 0 4p\n", "b", "fb")]
    assert lanedecks.run_decks(jobs, "test") == {"a": "log of a in fa", "b": "log of b in fb"}
    assert list(lanedecks.run_decks(jobs[::-1], "test")) == ["b", "a"]
    assert not stops
    with pytest.raises(lanedecks.ngspice.SimulationError):
        lanedecks.run_decks(jobs + [("* broken\ntran 0.5p 10p 0 4p\n", "c", "fc")], "test")
    assert stops == [True]


def test_a_rejected_deck_stops_the_lot(monkeypatch):
    stops, judged = [], []

    def judge(name, log):
        judged.append(name)
        if name == "b":
            raise lanedecks.measure.MeasurementError("slicer took 8 of 8 bits wrongly")

    monkeypatch.setattr(lanedecks.ngspice, "run", lambda deck, name, folder: "log of %s" % name)
    monkeypatch.setattr(lanedecks.ngspice, "stop_all", lambda: stops.append(True))
    jobs = [("* a\ntran 0.5p 10p 0 4p\n", "a", "fa"), ("* b\ntran 0.5p 10p 0 4p\n", "b", "fb")]
    assert lanedecks.run_decks(jobs[:1], "test", judge=judge) == {"a": "log of a"}
    assert not stops
    with pytest.raises(lanedecks.measure.MeasurementError, match="8 of 8"):
        lanedecks.run_decks(jobs, "test", workers=1, judge=judge)
    assert stops == [True]
    assert "b" in judged


def test_vref_at_the_first_sampling_instant():
    vdd = 0.7
    times = np.linspace(0, 2e-9, 2001)
    clock = np.where((times > 1.2e-9) & (times < 1.3e-9), vdd, 0.0)
    level = lanedecks.vref_level(vdd, 40)
    vref = level - 0.004 + 0.002 * times / 2e-9
    table = {"time": times, "v(xpath.clk)": clock, "v(xpath.vref)": vref}
    found = lanedecks.vref_at_first_instant(table, {"vdd": vdd}, 40)
    assert found == pytest.approx(-0.004 + 0.002 * 1.2e-9 / 2e-9, abs=2e-6)
    table["v(xpath.clk)"] = np.zeros_like(times)
    with pytest.raises(measure.MeasurementError):
        lanedecks.vref_at_first_instant(table, {"vdd": vdd}, 40)


def test_slicer_start_sets_every_input_gate():
    text = lanedecks.slicer_start(("xpath.xrise", "xpath.xfall"), 0.35, 0.7)
    assert text.count(".ic") == 2
    for node in ("xpath.xrise.ref_gate)=0.35", "xpath.xfall.data_gate)=0.35", "xpath.xrise.calb)=0.7"):
        assert node in text


def test_vref_hold_lets_go_at_its_release():
    lines = lanedecks.vref_hold(0.5513, 300e-12).splitlines()
    assert "Vhold vref_hold 0 0.5513" in lines
    switch = [line.split() for line in lines if line.startswith("Shold")][0]
    assert switch[1:5] == ["vref_hold", "vref", "hold", "0"]
    control = [line for line in lines if line.startswith("Vholdctl")][0]
    values = control[control.index("(") + 1:control.index(")")].split()
    times = [float(text.rstrip("p")) * 1e-12 for text in values[0::2]]
    levels = [float(text) for text in values[1::2]]
    assert np.interp(299e-12, times, levels) > 0.55
    assert np.interp(311e-12, times, levels) < 0.45
    assert np.interp(150e-12, times, levels) > 0.55
    with pytest.raises(measure.MeasurementError):
        lanedecks.vref_hold(0.5513, 0.0)
    with pytest.raises(measure.MeasurementError):
        lanedecks.vref_hold(float("nan"), 300e-12)




def test_vref_hold_reaches_a_node_inside_the_read_path():
    lines = lanedecks.vref_hold(0.35, 0.9e-9, "xpath.vref").splitlines()
    switch = [line.split() for line in lines if line.startswith("Shold")][0]
    assert switch[1:3] == ["vref_hold", "xpath.vref"]
    assert lanedecks.VREF_RELEASE < lanedecks.START


def test_read_step_is_shorter_at_ff_0c_only():
    assert lanedecks.read_step({"name": "ff_0c"}) == pytest.approx(2e-12)
    assert lanedecks.read_step({"name": "tt"}) == pytest.approx(3e-12)
    assert lanedecks.read_step({"name": "ff_105c"}) == pytest.approx(3e-12)


def test_usable_taps_at_each_supply():
    assert lanedecks.usable_taps(0.665) == (29, 41)
    assert lanedecks.usable_taps(0.70) == (26, 37)
    assert lanedecks.usable_taps(0.735) == (23, 34)


def test_usable_taps_contain_the_range():
    for vdd in (0.665, 0.70, 0.735):
        low, high = lanedecks.usable_taps(vdd)
        assert lanedecks.vref_level(vdd, low) <= 0.32 < lanedecks.vref_level(vdd, low + 1)
        assert lanedecks.vref_level(vdd, high - 1) < 0.38 <= lanedecks.vref_level(vdd, high)


def test_usable_taps_fail_where_the_ladder_cannot_reach():
    with pytest.raises(ValueError):
        lanedecks.usable_taps(0.45)
    with pytest.raises(ValueError):
        lanedecks.usable_taps(1.6)
