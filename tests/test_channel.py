"""Channel model and channel helpers."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zss import channel, ngspice  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
UI = 125e-12
EDGE = 20e-12


def trapezoid(time, start, width, ramp):
    """A unit pulse whose edges are linear ramps centred on start and start + width."""
    points = [start - ramp / 2, start + ramp / 2, start + width - ramp / 2, start + width + ramp / 2]
    return np.interp(time, points, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def one_pole_pulse(time, start, width, ramp, tau):
    """The exact response of a one-pole low-pass to the trapezoid above."""

    def ramp_response(t):
        t = np.maximum(t, 0.0)
        return (t - tau * (1 - np.exp(-t / tau))) / ramp

    first = start - ramp / 2
    second = start + width - ramp / 2
    return (ramp_response(time - first) - ramp_response(time - first - ramp)
            - ramp_response(time - second) + ramp_response(time - second - ramp))


# one-pole low-pass and pure delay

def test_filtered_one_pole_matches_closed_form():
    print("one-pole low-pass against its closed form")
    step = 1e-12
    time = np.arange(20000) * step
    tau = 1 / (2 * np.pi * 2e9)
    source = trapezoid(time, 1e-9, UI, channel.ramp_for_edge(EDGE))
    freq = np.fft.rfftfreq(time.size, step)
    transfer = 1 / (1 + 2j * np.pi * freq * tau)

    result = channel.filtered(time, source, freq, transfer)
    expected = one_pole_pulse(time, 1e-9, UI, channel.ramp_for_edge(EDGE), tau)
    error = np.max(np.abs(result - expected)) / np.max(expected)
    print("peak %.4f, error %.3f %% of peak" % (np.max(expected), 100 * error))
    assert 0.5 < np.max(expected) < 0.8
    assert error < 0.01


def test_filtered_delay_has_the_right_sign():
    print("pure 50 ps delay")
    step = 1e-12
    time = np.arange(4000) * step
    source = trapezoid(time, 1e-9, UI, channel.ramp_for_edge(EDGE))
    freq = np.fft.rfftfreq(time.size, step)

    result = channel.filtered(time, source, freq, np.exp(-2j * np.pi * freq * 50e-12))
    shift = channel.crossing(time, result, 0.5) - channel.crossing(time, source, 0.5)
    print("shift %.2f ps" % (shift * 1e12))
    assert shift == pytest.approx(50e-12, abs=0.5e-12)


def test_filtered_rejects_garbled_input():
    time = np.arange(100) * 1e-12
    source = np.zeros(100)
    freq = np.fft.rfftfreq(100, 1e-12)
    transfer = np.ones(freq.size, dtype=complex)
    with pytest.raises(ValueError, match="source has"):
        channel.filtered(time, source[:-1], freq, transfer)
    with pytest.raises(ValueError, match="uniform"):
        channel.filtered(time ** 1.5, source, freq, transfer)
    with pytest.raises(ValueError, match="ascending"):
        channel.filtered(time, source, freq[::-1], transfer)
    with pytest.raises(ValueError, match="finite"):
        channel.filtered(time, source, freq, np.full(freq.size, np.nan, dtype=complex))
    with pytest.raises(ValueError, match="first bin"):
        channel.filtered(time, source, freq[2:] + 1e9, transfer[2:])
    with pytest.raises(ValueError, match="same length"):
        channel.filtered(time, source, freq, transfer[:-1])


# waveform measures

def test_worst_peak_keeps_the_larger_magnitude_in_either_order():
    assert channel.worst_peak([0.0, 0.03, -0.05, 0.01]) == pytest.approx(-0.05)
    assert channel.worst_peak([0.0, -0.05, 0.03, 0.01]) == pytest.approx(-0.05)
    assert channel.worst_peak([0.0, 0.05, -0.03]) == pytest.approx(0.05)
    assert channel.worst_peak([0.0, -0.03, 0.05]) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        channel.worst_peak([])
    with pytest.raises(ValueError):
        channel.worst_peak([0.1, np.nan])


def test_plateau_is_the_window_mean():
    time = np.linspace(0, 100e-12, 101)
    values = time / 100e-12
    assert channel.plateau(time, values, 20e-12, 60e-12) == pytest.approx(0.4)
    assert channel.plateau(time, values, 20.5e-12, 40.5e-12) == pytest.approx(0.305)
    with pytest.raises(ValueError, match="not inside"):
        channel.plateau(time, values, 50e-12, 150e-12)
    with pytest.raises(ValueError, match="not inside"):
        channel.plateau(time, values, 60e-12, 20e-12)
    with pytest.raises(ValueError, match="same length"):
        channel.plateau(time, values[:-1], 20e-12, 60e-12)


def test_crossing_finds_both_directions():
    time = np.linspace(0, 100e-12, 101)
    values = np.interp(time, [0, 20e-12, 40e-12, 60e-12, 80e-12], [0, 0, 1, 1, 0])
    assert channel.crossing(time, values, 0.25) == pytest.approx(25e-12)
    assert channel.crossing(time, values, 0.25, rising=False) == pytest.approx(75e-12)
    with pytest.raises(ValueError, match="never crosses"):
        channel.crossing(time, values, 1.5)


def test_pwl_bits_has_20_ps_edges_on_the_boundaries():
    assert channel.ramp_for_edge(20e-12) == pytest.approx(33.333e-12, rel=1e-4)
    text = channel.pwl_bits([0, 1, 1, 0], UI, EDGE, 0.7, start=100e-12)
    numbers = [float(word) for word in text[4:-1].split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    print(text)
    assert points[0] == (0.0, 0.0)
    assert points[1][1] == 0.0 and points[2][1] == pytest.approx(0.7)
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(100e-12 + UI)
    assert (points[3][0] + points[4][0]) / 2 == pytest.approx(100e-12 + 3 * UI)
    assert points[4][1] == 0.0
    with pytest.raises(ValueError):
        channel.pwl_bits([0, 2], UI, EDGE, 0.7)
    with pytest.raises(ValueError):
        channel.pwl_bits([0, 1], 20e-12, EDGE, 0.7)
    with pytest.raises(ValueError):
        channel.ramp_for_edge(0)


# channel pulse against the FFT of its S21

def test_channel_pulse_matches_fft_of_s21(tmp_path):
    ramp = channel.ramp_for_edge(EDGE)
    start = 100e-12
    pwl = "pwl(0 0 %g 0 %g 1 %g 1 %g 0)" % (start - ramp / 2, start + ramp / 2,
                                              start + UI - ramp / 2, start + UI + ramp / 2)
    deck = "".join([
        "* channel pulse and S21\n",
        ".include %s\n" % (PDK / "models/ngspice/7nm_TT.pm"),
        ngspice.bench_model("chan_3line"),
        "Vsrc src 0 %s ac 1\n" % pwl,
        "Rsrc src vn 50\n",
        "Rload vf 0 50\n",
        "Ran an 0 50\nRaf af 0 50\nRbn bn 0 50\nRbf bf 0 50\n",
        "Xline vn an bn vf af bf chan_3line\n",
        ".control\n",
        "set wr_singlescale\n",
        "set wr_vecnames\n",
        "tran 0.25p 2n 0 0.25p\n",
        "wrdata pulse.txt v(vf)\n",
        "ac lin 1000 100meg 100g\n",
        "let s21 = 2*v(vf)/v(src)\n",
        "let s21_real = real(s21)\n",
        "let s21_imag = imag(s21)\n",
        "wrdata s21.txt s21_real s21_imag\n",
        ngspice.CONTROL_END,
        ".endc\n",
        ".end\n",
    ])

    print("simulating pulse and S21 of the victim line")
    ngspice.run(deck, "pulse", tmp_path, timeout=120)
    pulse = ngspice.read_table(tmp_path / "pulse.txt")
    s21 = ngspice.read_table(tmp_path / "s21.txt")

    # the 50 ohm source halves the matched S21
    step = 1e-12
    time = np.arange(10000) * step
    source = trapezoid(time, start, UI, ramp)
    transfer = (s21["s21_real"] + 1j * s21["s21_imag"]) / 2
    predicted = channel.filtered(time, source, s21["frequency"], transfer)

    # compare over the simulated 2 ns
    window = time <= 2e-9
    simulated = np.interp(time[window], pulse["time"], pulse["v(vf)"])
    peak = np.max(simulated)
    error = np.max(np.abs(simulated - predicted[window])) / peak
    print("pulse peak %.4f V at %.1f ps, FFT error %.2f %% of peak"
          % (peak, 1e12 * time[window][np.argmax(simulated)], 100 * error))
    assert 0.3 < peak < 0.5
    assert error < 0.03
