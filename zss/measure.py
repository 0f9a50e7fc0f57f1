"""Measurements on simulated waveforms: crossings, bits, eyes, energy and code tables."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _waveform(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasurementError("a waveform needs equal 1-D time and value arrays of two points or more")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("waveform time is not monotonic")
    return times, values


def crossings(times, values, level, direction=0):
    """Times where the waveform crosses level, by linear interpolation.

    direction +1 keeps rising crossings, -1 falling ones, 0 both.
    """
    times, values = _waveform(times, values)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(times, values, instants):
    """Waveform values at the given instants, by linear interpolation."""
    times, values = _waveform(times, values)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < times[0] or instants.max() > times[-1]):
        raise MeasurementError("sampling instant outside the simulated time")
    return np.interp(instants, times, values)


def margins(data_edges, clock_edges, window):
    """Worst setup and hold between data transitions and sampling edges.

    Setup is a sampling edge less the last data transition within window before it,
    hold the first data transition within window after it less the edge.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = np.asarray(clock_edges, dtype=float)
    if len(clock_edges) == 0:
        raise MeasurementError("no sampling edges")
    if len(data_edges) == 0:
        raise MeasurementError("no data transitions")
    setups, holds = [], []
    for edge in clock_edges:
        before = data_edges[(data_edges <= edge) & (data_edges > edge - window)]
        after = data_edges[(data_edges > edge) & (data_edges < edge + window)]
        if len(before):
            setups.append(edge - before[-1])
        if len(after):
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise MeasurementError("no data transition near the sampling edges")
    return min(setups), min(holds)


def compare_bits(received, pattern):
    """Align received bits with a repeating pattern and count errors.

    Every cyclic shift of the pattern is tried and the one with the fewest errors is kept, so a
    missing or repeated bit shows as errors after the slip. Returns (shift, errors, compared).
    """
    received = np.asarray(received, dtype=int)
    pattern = np.asarray(pattern, dtype=int)
    if received.size == 0 or pattern.size == 0:
        raise MeasurementError("no bits to compare")
    if not np.all(np.isin(received, (0, 1))) or not np.all(np.isin(pattern, (0, 1))):
        raise MeasurementError("bits must be 0 or 1")
    repeats = received.size // pattern.size + 2
    reference = np.tile(pattern, repeats)
    best = None
    for shift in range(pattern.size):
        errors = int(np.count_nonzero(reference[shift:shift + received.size] != received))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best[0], best[1], int(received.size)


def eye(times, values, centres, bits, threshold, ui, points=125):
    """Inner eye of a labelled waveform.

    centres are the nominal centres of the bits, bits their sent values. Each bit is judged from
    one UI before its centre to one UI after, so the open region is found whole even when the
    nominal centres are off. The width is the longest run of phases at which every one lies above
    the threshold and every zero below; the height is the largest opening inside that run.
    Returns (height, width_ui, centre_shift).
    """
    centres = np.asarray(centres, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if centres.size != bits.size or centres.size < 4:
        raise MeasurementError("eye needs at least four labelled bits, one centre for each")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasurementError("eye needs both ones and zeros")
    if ui <= 0:
        raise MeasurementError("UI must be positive")
    times, values = _waveform(times, values)
    phases = ((np.arange(2 * points) + 0.5) / points - 1.0) * ui
    grid = sample(times, values, centres[:, None] + phases[None, :])
    ones = grid[bits == 1].min(axis=0)
    zeros = grid[bits == 0].max(axis=0)
    good = (ones > threshold) & (zeros < threshold)
    if not good.any():
        return 0.0, 0.0, 0.0
    first, last = _longest_run(good)
    height = float(np.max(ones[first:last] - zeros[first:last]))
    width = min((last - first) / points, 1.0)
    shift = float((phases[first] + phases[last - 1]) / 2.0)
    return max(height, 0.0), width, shift


def _longest_run(flags):
    best = (0, 0)
    start = None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    return best


def energy(times, current, volts, start, stop):
    """Energy drawn from a supply between start and stop (current into the circuit, positive)."""
    times, current = _waveform(times, current)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError("energy window outside the simulated time")
    keep = (times > start) & (times < stop)
    t = np.concatenate(([start], times[keep], [stop]))
    i = np.interp(t, times, current)
    return float(volts * np.trapezoid(i, t))


def code_steps(delays):
    """Range, least and largest step of a delay table indexed by code."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("a code table needs two or more finite delays")
    steps = np.diff(delays)
    return float(delays[-1] - delays[0]), float(steps.min()), float(steps.max())


def paired_delays(first, second, window_starts):
    """Delay from the first edge of each window to the edge of the same count in a second list.

    The n-th edge of second belongs to the n-th edge of first, so delays longer than the edge
    period are measured whole; this holds where both start from a parked state.
    """
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if second.size == 0 or second.size > first.size:
        raise MeasurementError("%d edges out for %d edges in" % (second.size, first.size))
    delays = []
    for start in window_starts:
        edge = int(np.searchsorted(first, start))
        if edge >= second.size:
            raise MeasurementError("the edge after %.1f ps came out of nothing" % (start * 1e12))
        delays.append(second[edge] - first[edge])
    return np.array(delays)


def nearest_code(codes, delays, targets):
    """The least code whose delay, interpolated between measured codes, is nearest a target in range."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.size != delays.size or np.any(np.diff(codes) <= 0):
        raise MeasurementError("a code table needs two or more rising codes, one delay each")
    every = np.arange(int(codes[0]), int(codes[-1]) + 1)
    table = np.interp(every, codes, delays)
    for target in sorted(targets):
        if table.min() <= target <= table.max():
            return int(every[np.argmin(np.abs(table - target))])
    raise MeasurementError("no code reaches a target: delays %s ps" % np.round(delays * 1e12, 1))


def interleave(streams):
    """Bits of several (times, values) streams merged in the order of their times."""
    pairs = []
    for times, values in streams:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=int)
        if times.shape != values.shape:
            raise MeasurementError("a stream needs one time for each bit")
        pairs += list(zip(times, values))
    if not pairs:
        raise MeasurementError("no bits to interleave")
    pairs.sort(key=lambda pair: pair[0])
    return np.array([value for _, value in pairs], dtype=int)
