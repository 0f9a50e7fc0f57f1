"""Bench sources: PWL waveforms and source lines."""

import numpy as np


def pwl_bits(bits, ui, start, low, high, edge_2080, delays=None):
    """PWL points of an NRZ bit stream whose 20-80 % edge time is edge_2080.

    Bit k starts at start + k*ui (+ delays[k] where given) and the edge is centred there.
    """
    full = edge_2080 / 0.6
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        edge = start + index * ui + (delays[index] if delays is not None else 0.0)
        points.append((edge - full / 2, high if bits[index - 1] else low))
        points.append((edge + full / 2, high if bits[index] else low))
    return points


def pwl_clock(period, start, stop, low, high, edge_2080, first_high=True):
    """PWL points of a 50 % clock starting with a rising edge at start, parked low before it."""
    half = period / 2
    count = int(round((stop - start) / half))
    bits = [0] + [(index % 2 == 0) == first_high for index in range(count)]
    return pwl_bits([int(bit) for bit in bits], half, start - half, low, high, edge_2080)


def pwl_line(name, node, points, series=None):
    """A PWL voltage source, optionally behind a series resistor of the given ohms."""
    text = " ".join("%.3fp %.5g" % (time * 1e12, value) for time, value in points)
    inner = node + "_src" if series else node
    lines = ["V%s %s 0 PWL(%s)" % (name, inner, text)]
    if series:
        lines.append("R%s %s %s %g" % (name, inner, node, series))
    return "\n".join(lines) + "\n"


def level_line(name, node, value, series=100):
    """A static logic level behind a series resistor."""
    return "V%s %s_src 0 %s\nR%s %s_src %s %g\n" % (name, node, value, name, node, node, series)


def pwl_strobe(period, start, stop, low, high, edge_2080, duty=0.5, delay=0.0, inverted=False):
    """PWL points of a strobe that rises at start + delay + k*period and falls duty*period later.

    It is parked low before start (high when inverted, which also swaps every edge).
    """
    if not 0 < duty < 1 or period <= 0 or stop <= start:
        raise ValueError("a strobe needs a positive period, a duty between 0 and 1 and stop after start")
    full = edge_2080 / 0.6
    first, second = (high, low) if inverted else (low, high)
    points = [(0.0, first)]
    begin = start + delay
    count = int(np.ceil((stop - begin) / period))
    for index in range(count):
        for when, before, after in ((begin + index * period, first, second),
                                    (begin + (index + duty) * period, second, first)):
            points += [(when - full / 2, before), (when + full / 2, after)]
    return points
