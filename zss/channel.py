"""Waveform and S21 helpers for the channel benches."""

import numpy as np

from zss.measure import crossings


def ramp_for_edge(edge_20_80):
    """The full length of a linear ramp whose 20 to 80 % part lasts edge_20_80."""
    if not edge_20_80 > 0:
        raise ValueError("edge must be positive, got %r" % (edge_20_80,))
    return edge_20_80 / 0.6


def pwl_bits(bits, ui, edge_20_80, high, start=0.0):
    """A PWL source text for an NRZ bit list, linear edges centred on the bit boundaries."""
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    ramp = ramp_for_edge(edge_20_80)
    if ramp >= ui:
        raise ValueError("edge of %g s does not fit in a UI of %g s" % (edge_20_80, ui))

    # hold each level up to the next boundary, then ramp across it
    points = [(0.0, bits[0] * high)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = start + index * ui
        points.append((boundary - ramp / 2, bits[index - 1] * high))
        points.append((boundary + ramp / 2, bits[index] * high))
    if points[1:] and points[1][0] <= 0:
        raise ValueError("start must leave room for the first edge")
    return "pwl(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def _uniform_step(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)):
        raise ValueError("%s must be a finite 1-D array of at least 4 points" % name)
    steps = np.diff(values)
    if steps[0] <= 0 or np.max(np.abs(steps - steps[0])) > 1e-6 * steps[0]:
        raise ValueError("%s must be uniform and ascending" % name)
    return values, steps[0]


def filtered(time, source, freq, transfer):
    """The source waveform passed through a transfer function known on a frequency grid.

    The source is treated as one period of a periodic signal, so it must be long
    enough for the response to settle. Above the last frequency the transfer is zero.
    """
    time, step = _uniform_step(time, "time")
    source = np.asarray(source, dtype=float)
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if source.shape != time.shape:
        raise ValueError("source has %d points for %d times" % (source.size, time.size))
    if not np.all(np.isfinite(source)):
        raise ValueError("source is not finite")
    if freq.ndim != 1 or freq.shape != transfer.shape or freq.size < 2:
        raise ValueError("freq and transfer must be 1-D arrays of the same length")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(transfer)) or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be finite and ascending, transfer finite")

    # put the transfer on the FFT grid of the source
    bins = np.fft.rfftfreq(time.size, step)
    if freq[0] > bins[1]:
        raise ValueError("transfer starts at %g Hz, above the first bin %g Hz" % (freq[0], bins[1]))
    sampled = np.interp(bins, freq, transfer.real, right=0.0) + 1j * np.interp(bins, freq, transfer.imag, right=0.0)

    # keep DC real, as a real system has it
    sampled[0] = sampled[0].real
    return np.fft.irfft(np.fft.rfft(source) * sampled, n=time.size)


def plateau(time, values, start, stop):
    """The mean of a waveform from start to stop, by trapezoidal integration."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of the same length")
    if not stop > start or start < time[0] or stop > time[-1]:
        raise ValueError("window %g..%g s is not inside %g..%g s" % (start, stop, time[0], time[-1]))
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    trace = np.interp(grid, time, values)
    return float(np.sum((trace[1:] + trace[:-1]) * np.diff(grid)) / 2 / (stop - start))


def worst_peak(values):
    """The sample of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a finite, non-empty 1-D array")
    return float(values[np.argmax(np.abs(values))])


def crossing(time, values, level, rising=True):
    """The first time a waveform crosses level in the given direction, interpolated."""
    found = crossings(time, values, level, +1 if rising else -1)
    if found.size == 0:
        raise ValueError("the waveform never crosses %g %s" % (level, "rising" if rising else "falling"))
    return float(found[0])
