"""Tests of the logic testbench's analog side."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

from analog import (LANES, POSTAMBLE_UI, PREAMBLE_UI, PRBS, Analog, AnalogError, Memory,  # noqa: E402
                    ViewError, centre_error_ui, code_passes, load_view, sampled_bit_index, synthetic_view, trim_code,
                    trim_offset_mv, trim_signed, ui_in_codes)
from zss.prbs import prbs7  # noqa: E402


def idle_state(**changes):
    state = {"codes": [0] * LANES, "trim_rise": [0] * LANES, "trim_fall": [0] * LANES, "cal": 0,
             "div_rst": 0, "mem_rd": 0, "mem_train_rd": 0}
    state.update(changes)
    return state


def run_periods(analog, states, start=1251):
    """Plan and drive one word clock period per state; the (time, rclk, q) edges."""
    edges = []
    for index, state in enumerate(states):
        begin = start + 2000 * index
        analog.plan(begin, begin + 2000, state)
        edges.extend(analog.due(begin + 2000))
    return edges


def centred_code(view, skew):
    return min(range(256), key=lambda code: abs(centre_error_ui(view, code, skew)))


def test_sampled_bit_known_answer():
    view = synthetic_view("tt", dq_ps=15.0)
    assert sampled_bit_index(view, 300.0, 10.0) == (2, pytest.approx(25.0))
    assert sampled_bit_index(view, 300.0, -10.0) == (2, pytest.approx(45.0))
    assert sampled_bit_index(view, 20.0, 10.0) == (-1, pytest.approx(120.0))


def test_centre_error_sign_and_scale():
    view = synthetic_view("tt")
    step = (view["strobe_rise_ps"][255] - view["strobe_rise_ps"][0]) / 255
    code = centred_code(view, 0.0)
    assert abs(centre_error_ui(view, code, 0.0)) < step / 125
    later = code + round(12.5 / step)
    assert centre_error_ui(view, later, 0.0) == pytest.approx(0.1, abs=0.01)
    assert centre_error_ui(view, code, 12.5) == pytest.approx(-0.1, abs=0.01)


def test_code_passes_inside_the_eye_only():
    view = synthetic_view("tt")
    step = (view["strobe_rise_ps"][255] - view["strobe_rise_ps"][0]) / 255
    code = centred_code(view, 0.0)
    half = (view["read_eye_ps"][1] - view["read_eye_ps"][0]) / 2
    assert code_passes(view, code, 0.0)
    assert code_passes(view, code + int((half - 3) / step), 0.0)
    assert not code_passes(view, code + int((half + 3) / step) + 1, 0.0)
    assert not code_passes(view, code, 62.5)


def test_ui_in_codes_and_trims():
    view = synthetic_view("tt")
    assert ui_in_codes(view) == round(255 / 1.75)
    assert ui_in_codes(synthetic_view("ff_0c")) == round(255 / 1.61)
    assert trim_offset_mv(view, 5) == pytest.approx(10.0)
    assert trim_offset_mv(view, -5) == pytest.approx(-10.0)
    for signed in (-63, -1, 0, 1, 40, 63):
        assert trim_signed(trim_code(signed)) == signed
    assert trim_code(-3) == 0x43
    with pytest.raises(AnalogError):
        trim_offset_mv(view, 64)


def test_garbled_view_fails(tmp_path):
    good = synthetic_view("ss_0c")
    for broken in ({k: v for k, v in good.items() if k != "dq_ps"},
                   dict(good, strobe_rise_ps=good["strobe_rise_ps"][:255]),
                   dict(good, noise_mv=float("nan")),
                   dict(good, read_eye_ps=[100.0, 10.0])):
        with pytest.raises(ViewError):
            load_view(broken)
    path = tmp_path / "view_tt.json"
    path.write_text(json.dumps(good)[:-20])
    with pytest.raises(ViewError):
        load_view(str(path))
    with pytest.raises(ViewError):
        load_view(str(tmp_path / "missing.json"))
    with pytest.raises(AnalogError):
        Analog(good, [0.0] * 8)


def test_memory_burst_window_and_data():
    memory = Memory(125.0, 300, 4000, seed=1)
    first = memory.first_bit(2000)
    assert first % 2 == 0 and first * 125.0 >= 6000 and (first - 2) * 125.0 < 6000
    assert 300 + first * 125.0 - 6000 == pytest.approx(300.0, abs=250.0)
    memory.words.append([0x8001] + [0] * 8)
    memory.read(2000)
    assert memory.bit(0, first) == 1 and memory.bit(0, first + 1) == 0 and memory.bit(0, first + 15) == 1
    assert memory.bit(1, first) == 0
    assert memory.bit(0, first - 1) is None and memory.bit(0, first + 16) is None
    assert memory.strobe_toggles(first - PREAMBLE_UI, 0)
    assert not memory.strobe_toggles(first - PREAMBLE_UI - 1, 0)
    assert memory.strobe_toggles(first + 16 + POSTAMBLE_UI - 1, 0)
    assert not memory.strobe_toggles(first + 16 + POSTAMBLE_UI, 0)
    memory.stuck_from = 100
    assert not memory.strobe_toggles(first, 200)


def test_memory_training_stream_is_prbs7_with_flips():
    memory = Memory(125.0, 0, 4000, seed=1)
    memory.flips = {(2, 40)}
    for _ in range(3):
        memory.train(2000, True)
    memory.train(8000, False)
    first = memory.first_bit(2000)
    assert list(PRBS) == list(prbs7(127))
    bits = [memory.bit(0, first + index) for index in range(48)]
    assert bits == [int(bit) for bit in prbs7(48)]
    assert memory.bit(2, first + 40) == 1 - int(PRBS[40])
    assert memory.bit(0, first + 48) is None


def test_read_word_reaches_q_in_order():
    view = synthetic_view("tt")
    skews = [0.0] * LANES
    analog = Analog(view, skews, seed=3)
    code = centred_code(view, 0.0)
    word = [0x1234 + 0x1111 * lane for lane in range(LANES)]
    analog.memory.words.append(word)
    states = [idle_state(codes=[code] * LANES, mem_rd=1)] + [idle_state(codes=[code] * LANES)] * 8
    edges = run_periods(analog, states)
    rises = [time for (time, rclk, _), (_, before, _) in zip(edges[1:], edges) if rclk & 1 and not before & 1]
    assert len(rises) == (PREAMBLE_UI + 16 + POSTAMBLE_UI) // 4 - 1
    assert all(b - a == 500 for a, b in zip(rises, rises[1:]))
    for lane in (0, 5):
        stream = []
        falls = [q >> 4 * lane & 0xF for (_, rclk, q), (_, before, _) in zip(edges[1:], edges)
                 if not rclk >> lane & 1 and before >> lane & 1]
        for nibble in falls:
            stream.extend(nibble >> bit & 1 for bit in range(4))
        pattern = [word[lane] >> bit & 1 for bit in range(16)]
        text = "".join(map(str, stream))
        assert "".join(map(str, pattern)) in text


def test_divider_reset_holds_rclk_low():
    view = synthetic_view("tt")
    analog = Analog(view, [0.0] * LANES)
    states = [idle_state(mem_train_rd=1)] * 6 + [idle_state(mem_train_rd=1, div_rst=1)] * 3
    edges = run_periods(analog, states)
    before = [rclk for time, rclk, _ in edges if time < 1251 + 6 * 2000]
    held = [rclk for time, rclk, _ in edges if time > 1251 + 6 * 2000]
    assert any(before) and not any(held)
    assert analog.divider == [0] * LANES and analog.rclk == 0


def test_calibration_decisions_follow_offset_and_trim():
    view = synthetic_view("tt", offset_rise_mv=50.0, offset_fall_mv=-50.0)
    analog = Analog(view, [0.0] * LANES, seed=4)
    edges = run_periods(analog, [idle_state(cal=1)] * 4)
    nibbles = {q & 0xF for _, _, q in edges if q}
    assert nibbles == {0b0101}
    analog = Analog(view, [0.0] * LANES, seed=4)
    analog.offsets = [(-50.0, 50.0)] * LANES
    edges = run_periods(analog, [idle_state(cal=1)] * 4)
    assert {q & 0xF for _, _, q in edges if q} == {0b1010}
    trimmed = idle_state(cal=1, trim_rise=[-25] * LANES, trim_fall=[25] * LANES)
    analog = Analog(view, [0.0] * LANES, seed=5)
    analog.offsets = [(50.0, -50.0)] * LANES
    edges = run_periods(analog, [trimmed] * 16)
    ones = sum(bin(q & 0xF).count("1") for _, rclk, q in edges if not rclk & 1)
    total = 4 * sum(1 for _, rclk, _ in edges if not rclk & 1)
    assert 0.3 < ones / total < 0.7
    analog.lclk_running = False
    late = [edge for edge in run_periods(analog, [idle_state(cal=1)] * 2, start=40000) if edge[0] > 41000]
    assert late == []


def test_sample_outside_eye_is_random_inside_is_data():
    view = synthetic_view("tt")
    analog = Analog(view, [0.0] * LANES, seed=6)
    analog.memory.train(0, True)
    for _ in range(10):
        analog.memory.train(0, True)
    first = analog.memory.first_bit(0)
    middle = (first + 5) * 125.0 + view["dq_ps"] + sum(view["read_eye_ps"]) / 2
    assert all(analog.sample(0, middle + 125.0 * n) == int(PRBS[5 + n]) for n in range(60))
    edge = (first + 5) * 125.0 + view["dq_ps"] + 1.0
    values = [analog.sample(0, edge + 125.0 * n) for n in range(60)]
    expected = [int(PRBS[5 + n]) for n in range(60)]
    assert 10 < sum(a != b for a, b in zip(values, expected)) < 50
