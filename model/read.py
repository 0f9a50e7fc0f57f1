"""Read strobe timing and read margin"""

import numpy as np

from model.eye import TARGET_BER, StatisticalEye, worst_eye

SIMULATED_CODES = (0, 64, 128, 192, 255)
CODES = 256


class ReadError(ValueError):
    pass


def strobe_table(codes, delays, count=CODES):
    """Delay of every code 0..count-1 from a few simulated codes (any one time unit).

    Every code adds one identical unit load and the delay is close to linear in total load, so the
    table is the straight line between neighbouring simulated codes. Against the recorded sweep at
    tt this is closer than a monotone cubic or a quadratic through the same codes, because what is
    left is a ripple of the low bits that no smooth curve through five codes can follow.
    """
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 2 or codes[0] != 0 or codes[-1] != count - 1 \
            or np.any(np.diff(codes) <= 0):
        raise ReadError("codes must rise from 0 to %d, one delay each" % (count - 1))
    if not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0):
        raise ReadError("delays must be finite and rise with code: %s" % np.round(delays, 2))
    return np.interp(np.arange(count), codes, delays)


def read_window(victim, ui, threshold, aggressors=(), ber=TARGET_BER, step=None):
    """Passing windows of the sampling instant for the die's pulse at the controller pad.

    Returns ((left, right) noise-free, (left, right) at ber) in seconds after the DQ bit begins
    at the pad, that is after the mean threshold crossing of the victim's rising and falling
    responses; aggressors are (EdgePair, offset) as in model.eye.
    """
    start = victim.crossing(threshold)
    worst = worst_eye(victim, ui, threshold, aggressors, step)
    extrapolated = StatisticalEye(victim, ui, threshold, aggressors, step=step).at(ber)
    return ((worst.left - start, worst.right - start),
            (extrapolated.left - start, extrapolated.right - start))


def sampling_instant(view, code, edge="rise", crossing_ps=0.0):
    """Sampling instant (ps) of a slicer for an RDQS pad crossing at crossing_ps."""
    return float(crossing_ps + _table(view, edge)[_code(code)])


def sampling_phase(view, code, skew_ps, edge="rise", strobe_ps=None):
    """Phase (ps, 0..UI) of a slicer's sampling instant within the DQ bit at the slicer input.

    strobe_ps replaces the view's table of that edge (another temperature's table, for the drift case).
    """
    table = _table(view, edge) if strobe_ps is None else _checked_table(strobe_ps, edge)
    return float((table[_code(code)] - skew_ps - view["dq_ps"]) % view["ui_ps"])


def read_margin_ui(view, code, skew_ps, strobe_rise_ps=None, strobe_fall_ps=None):
    """Margin at 1e-15 (UI) of the worse slicer of a lane at a trained code.

    The margin is the distance from the sampling phase to the nearer edge of read_eye_1e15_ps.
    Pass the strobe tables of the other temperature to read the lane trained at this one there (V2).
    """
    ui = view["ui_ps"]
    left, right = view["read_eye_1e15_ps"]
    margins = []
    for edge, table in (("rise", strobe_rise_ps), ("fall", strobe_fall_ps)):
        phase = sampling_phase(view, code, skew_ps, edge, table)

        # Try the phase one UI either way, because the window can straddle a bit boundary.
        margins.append(max(min(phase + shift - left, right - phase - shift) for shift in (-ui, 0.0, ui)))
    return float(min(margins) / ui)


def _code(code):
    if isinstance(code, bool) or int(code) != code or not 0 <= code < CODES:
        raise ReadError("code must be an integer 0..%d, got %r" % (CODES - 1, code))
    return int(code)


def _table(view, edge):
    if edge not in ("rise", "fall"):
        raise ReadError("edge must be rise or fall, got %r" % (edge,))
    return _checked_table(view["strobe_%s_ps" % edge], edge)


def _checked_table(table, edge):
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES,) or not np.all(np.isfinite(table)):
        raise ReadError("the %s strobe table must hold %d finite delays" % (edge, CODES))
    return table
