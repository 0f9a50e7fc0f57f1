"""Edge responses and their superposition"""

import numpy as np

from zss import measure


class EdgeError(ValueError):
    pass


class EdgePair:
    """A path's response to a rising and to a falling input edge at t = 0.

    rise and fall are sampled on the uniform grid start + k*dt (seconds); start may be negative
    so that the part before the input edge is kept. rise goes from low to high and fall from
    high to low, and both must have settled at both ends to within settle of the swing. For a
    crosstalk path low and high are the same quiet level. Garbled or non-finite input raises.
    """

    def __init__(self, dt, rise, fall, low, high, start=0.0, settle=0.05):
        rise = np.asarray(rise, dtype=float)
        fall = np.asarray(fall, dtype=float)
        if not (np.isfinite(dt) and dt > 0):
            raise EdgeError("dt must be a positive number, got %r" % (dt,))
        if rise.ndim != 1 or rise.shape != fall.shape or rise.size < 4:
            raise EdgeError("rise and fall must be 1-D arrays of the same length, four points or more")
        if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
            raise EdgeError("edge responses hold NaN or infinity")
        if not all(np.isfinite(value) for value in (low, high, start)) or high < low:
            raise EdgeError("low, high and start must be finite with high >= low")

        # check the settled ends
        scale = max(high - low, np.ptp(rise), np.ptp(fall))
        ends = [(rise[0], low), (rise[-1], high), (fall[0], high), (fall[-1], low)]
        worst = max(abs(value - level) for value, level in ends)
        if worst > settle * scale:
            raise EdgeError("edge responses have not settled: %.3g V off at an end (limit %.3g V)"
                            % (worst, settle * scale))

        self.dt = float(dt)
        self.start = float(start)
        self.low = float(low)
        self.high = float(high)
        self.rise = rise
        self.fall = fall

    @classmethod
    def sampled(cls, dt, start, stop, rise_times, rise_values, fall_times, fall_values, low, high,
                settle=0.05):
        """An EdgePair resampled from two simulated traces whose input edge lies at t = 0.

        The traces may be on any rising time grid (as ngspice writes them) that covers start..stop;
        a trace that does not, or holds NaN, raises measure.MeasurementError.
        """
        grid = np.minimum(start + dt * np.arange(int(round((stop - start) / dt)) + 1), stop)
        rise = measure.sample(rise_times, rise_values, grid)
        fall = measure.sample(fall_times, fall_values, grid)
        return cls(dt, rise, fall, low, high, start=start, settle=settle)

    @property
    def swing(self):
        return self.high - self.low

    @property
    def times(self):
        return self.start + self.dt * np.arange(self.rise.size)

    @property
    def stop(self):
        return self.start + self.dt * (self.rise.size - 1)

    def rise_step(self, tau):
        """Change caused by a rising edge, tau seconds after it (0 before, the swing once settled)."""
        return np.interp(tau, self.times, self.rise - self.low, left=0.0, right=self.swing)

    def fall_step(self, tau):
        """Change caused by a falling edge, tau seconds after it (0 before, minus the swing once settled)."""
        return np.interp(tau, self.times, self.fall - self.high, left=0.0, right=-self.swing)

    def crossing(self, level):
        """Mean time at which the rise and the fall first cross level (the edge's own reference)."""
        found = []
        for values, sign in ((self.rise, 1), (self.fall, -1)):
            above = values > level
            index = np.nonzero(above[1:] != above[:-1])[0]
            if index.size == 0:
                raise EdgeError("the %s response never crosses %.4g V" % ("rising" if sign > 0 else "falling", level))
            i = index[0]
            found.append(self.start + self.dt * (i + (level - values[i]) / (values[i + 1] - values[i])))
        return float(np.mean(found))

    def slope(self, level):
        """Least of the rise's and the fall's slopes (V/s, magnitude) where they first cross level."""
        slopes = []
        for values in (self.rise, self.fall):
            above = values > level
            index = np.nonzero(above[1:] != above[:-1])[0]
            if index.size == 0:
                raise EdgeError("an edge never crosses %.4g V" % level)
            i = index[0]
            slopes.append(abs(values[i + 1] - values[i]) / self.dt)
        return float(min(slopes))


class SerialEdges:
    """Edge pairs of a serialiser's output, one for each bit position and run class.

    A change at bit k takes pairs[k mod positions][class - 1], where the class is the number of equal
    bits before the change, capped at the number of run classes (the last class holds that many
    bits or more). Every pair must lie on the same grid and settle to the same low and high levels,
    so that a change leaves the line where the next change's pair expects it.
    """

    def __init__(self, pairs, tolerance=1e-6):
        try:
            pairs = tuple(tuple(row) for row in pairs)
        except TypeError:
            raise EdgeError("pairs must be a table of EdgePairs, one row for each position") from None
        if not pairs or not pairs[0] or any(len(row) != len(pairs[0]) for row in pairs) \
                or not all(isinstance(pair, EdgePair) for row in pairs for pair in row):
            raise EdgeError("pairs must be a full table of EdgePairs, one row for each position")
        first = pairs[0][0]
        limit = tolerance * max(first.swing, 1e-12)
        for pair in (pair for row in pairs for pair in row):
            if pair.dt != first.dt or pair.start != first.start or pair.rise.size != first.rise.size:
                raise EdgeError("the pairs lie on different grids")
            if abs(pair.low - first.low) > limit or abs(pair.high - first.high) > limit:
                raise EdgeError("the pairs settle to different levels")
        self.pairs = pairs

    @property
    def positions(self):
        return len(self.pairs)

    @property
    def runs(self):
        return len(self.pairs[0])

    def pair(self, position, run):
        """The pair of a change at a bit position after run equal bits."""
        return self.pairs[position % self.positions][min(max(run, 1), self.runs) - 1]

    dt = property(lambda self: self.pairs[0][0].dt)
    start = property(lambda self: self.pairs[0][0].start)
    stop = property(lambda self: self.pairs[0][0].stop)
    times = property(lambda self: self.pairs[0][0].times)
    low = property(lambda self: self.pairs[0][0].low)
    high = property(lambda self: self.pairs[0][0].high)
    swing = property(lambda self: self.pairs[0][0].swing)

    def crossing(self, level):
        """Mean of every pair's crossing of level."""
        return float(np.mean([pair.crossing(level) for row in self.pairs for pair in row]))

    def slope(self, level):
        """Least of every pair's slope at level."""
        return float(min(pair.slope(level) for row in self.pairs for pair in row))


def table(edges):
    """The pairs of an EdgePair (one position, one run class) or of SerialEdges, by position and run class."""
    if isinstance(edges, EdgePair):
        return ((edges,),)
    if isinstance(edges, SerialEdges):
        return edges.pairs
    raise EdgeError("edges must be an EdgePair or SerialEdges, got %r" % type(edges).__name__)


def runs_before(bits, before=0):
    """The number of equal bits before each bit (the bits before bit 0 all hold before, counted as many)."""
    bits = np.asarray(bits, dtype=int)
    runs = np.empty(bits.size, dtype=int)
    run = bits.size + 1
    previous = before
    for k, bit in enumerate(bits):
        runs[k] = run
        run = run + 1 if bit == previous else 1
        previous = bit
    return runs


def waveform(edges, bits, ui, start, times, before=0, position=0):
    """Double-edge superposition of a bit stream, evaluated at times.

    Bit k begins at start + k*ui; before that the line holds the level of bit `before`. Every
    0-to-1 change adds the rising response at its instant and every 1-to-0 change the falling one,
    with SerialEdges each of the pair of its position (position + k for bit k) and run class.
    """
    pairs = table(edges)
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or bits.size == 0 or not np.all(np.isin(bits, (0, 1))) or before not in (0, 1):
        raise EdgeError("bits must be a non-empty list of 0 and 1")
    if not ui > 0:
        raise EdgeError("UI must be positive")
    times = np.asarray(times, dtype=float)
    previous = np.concatenate(([before], bits[:-1]))
    runs = np.minimum(runs_before(bits, before), len(pairs[0]))
    values = np.full(times.shape, edges.high if before else edges.low)
    for k in np.nonzero(bits != previous)[0]:
        pair = pairs[(position + k) % len(pairs)][runs[k] - 1]
        tau = times - (start + k * ui)
        values = values + (pair.rise_step(tau) if bits[k] else pair.fall_step(tau))
    return values


def pulse(edges, ui, position=0):
    """Single-bit pulse (a 1 between zeros, beginning at t = 0 at position) on the edges' own grid,
    one UI longer.

    Returns (times, values).
    """
    times = edges.start + edges.dt * np.arange(edges.times.size + int(np.ceil(ui / edges.dt)))
    return times, waveform(edges, [1, 0], ui, 0.0, times, position=position)
