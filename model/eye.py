"""Peak-distortion and statistical eyes"""

from dataclasses import dataclass

import numpy as np
from scipy.special import erfc, ndtri

from model.edges import table

RJ_RMS = 0.5e-12
NOISE_RMS = 3e-3
SOURCE_BER = 1e-3
TARGET_BER = 1e-15
SETUP_HOLD = 15e-12


class EyeError(ValueError):
    pass


def q_of_ber(ber):
    """Gaussian Q (in sigmas) of a tail probability."""
    ber = np.asarray(ber, dtype=float)
    if np.any((ber <= 0) | (ber >= 0.5)):
        raise EyeError("BER must lie in (0, 0.5)")
    return -ndtri(ber)


def ber_of_q(q):
    """Tail probability beyond q sigmas."""
    return 0.5 * erfc(np.asarray(q, dtype=float) / np.sqrt(2.0))


@dataclass
class Eye:
    """An eye at one BER (0 for the noise-free worst case).

    left, right and centre are sampling instants in seconds after the victim's bit begins at its
    input (t = 0 of its EdgePair); a closed eye has width 0 (or less, once extrapolated).
    """
    height: float
    width_ui: float
    left: float
    right: float
    centre: float
    ber: float


def worst_eye(victim, ui, threshold, aggressors=(), step=None):
    """Noise-free peak-distortion eye: the worst pattern of the victim and of every aggressor.

    The victim is an EdgePair or SerialEdges; with SerialEdges a bit at each position is judged
    with its own pairs and the bits around it with theirs, each change with the pair of the run
    before it, and the eye is the worst of the positions at each sampling instant after the bit
    begins. aggressors is a list of (EdgePair, offset) with the aggressor's bit k beginning at
    offset + k*ui, its data independent of the victim's.
    """
    phases = _phases(victim, ui, step, margin=0.0)
    crosstalk_low = crosstalk_high = 0.0
    for edges, offset in _checked(aggressors):
        low, high = _bounds(edges, ui, phases, offset, fixed=None, base=0.0)
        crosstalk_low = crosstalk_low + low
        crosstalk_high = crosstalk_high + high

    # take the worst position
    margin = opening = np.inf
    for position in range(len(table(victim))):
        lowest, _ = _bounds(victim, ui, phases, 0.0, fixed=1, base=victim.low, position=position)
        _, highest = _bounds(victim, ui, phases, 0.0, fixed=0, base=victim.low, position=position)
        lowest = lowest + crosstalk_low
        highest = highest + crosstalk_high
        margin = np.minimum(margin, np.minimum(lowest - threshold, threshold - highest))
        opening = np.minimum(opening, lowest - highest)

    # find the open run
    left, right = _open_run(phases, margin)
    if left is None:
        centre = float(phases[np.argmax(margin)])
        return Eye(0.0, 0.0, centre, centre, centre, 0.0)
    inside = (phases >= left) & (phases <= right)
    height = float(np.max(opening[inside])) if inside.any() else 0.0
    return Eye(max(height, 0.0), (right - left) / ui, left, right, (left + right) / 2, 0.0)


class StatisticalEye:
    """Statistical eye from the distribution of ISI and crosstalk, with random jitter and noise.

    Every pattern of the victim's and of each aggressor's bits weighs the same, the noise (V rms)
    is added to the sample and the jitter (s rms) moves the sampling instant. With SerialEdges
    each bit position has its own distributions, and the bathtub holds the worst position's BER
    against the sampling instant; an eye is read from it down to SOURCE_BER.
    Extrapolation is Q-scale (Gaussian tail): below SOURCE_BER each edge moves in by (Q(ber) - Q(SOURCE_BER)) * sigma_time.
    sigma_time is the rms sum of the jitter and of the noise over the victim's slower edge slope
    at the threshold; the height loses 2 (Q(ber) - Q(SOURCE_BER)) * noise.
    """

    def __init__(self, victim, ui, threshold, aggressors=(), jitter=RJ_RMS, noise=NOISE_RMS, step=None,
                 resolution=None):
        if not (np.isfinite(jitter) and jitter >= 0 and np.isfinite(noise) and noise >= 0):
            raise EyeError("jitter and noise must be finite and not negative")
        aggressors = _checked(aggressors)
        self.ui = ui
        self.threshold = threshold
        self.jitter = jitter
        self.noise = noise
        self.sigma_time = float(np.hypot(jitter, noise / victim.slope(threshold)))
        self.phases = _phases(victim, ui, step, margin=8 * jitter)
        if resolution is None:
            resolution = victim.swing / 1000
        if not resolution > 0:
            raise EyeError("voltage resolution must be positive")

        # add the aggressors and the noise to each position
        others = [_distribution(edges, ui, self.phases, offset, None, 0.0, resolution) for edges, offset in aggressors]
        if noise > 0:
            others.append(_Distribution.gaussian(noise, resolution, len(self.phases)))
        self.ones = []
        self.zeros = []
        for position in range(len(table(victim))):
            ones = _distribution(victim, ui, self.phases, 0.0, 1, victim.low, resolution, position)
            zeros = _distribution(victim, ui, self.phases, 0.0, 0, victim.low, resolution, position)
            for other in others:
                ones = ones.plus(other)
                zeros = zeros.plus(other)
            self.ones.append(ones)
            self.zeros.append(zeros)

        # spread the BER by the jitter and keep the worst position
        self.ber = np.max([_spread(self.phases, 0.5 * (ones.below(threshold) + zeros.above(threshold)), jitter)
                           for ones, zeros in zip(self.ones, self.zeros)], axis=0)

    def bathtub(self):
        """(phases, ber): the BER against the sampling instant in seconds."""
        return self.phases, self.ber

    def at(self, ber=TARGET_BER):
        """The eye at a BER, read from the bathtub down to SOURCE_BER and extrapolated in Q below it."""
        if not 0 < ber < 0.5:
            raise EyeError("BER must lie in (0, 0.5), got %r" % (ber,))
        source = max(ber, SOURCE_BER)
        eye = self._read(source)
        if ber >= SOURCE_BER:
            return eye
        extra = float(q_of_ber(ber) - q_of_ber(SOURCE_BER))
        shift = extra * self.sigma_time
        left, right = eye.left + shift, eye.right - shift
        height = eye.height - 2 * extra * self.noise
        return Eye(height, (right - left) / self.ui, left, right, (left + right) / 2, ber)

    def _read(self, ber):
        level = np.log10(ber)
        margin = level - np.log10(np.maximum(self.ber, 1e-300))
        left, right = _open_run(self.phases, margin)
        if left is None:
            centre = float(self.phases[np.argmin(self.ber)])
            return Eye(0.0, 0.0, centre, centre, centre, ber)

        # take the height between quantiles
        inside = (self.phases >= left) & (self.phases <= right)
        opening = np.min([ones.quantile(ber) - zeros.quantile(1 - ber) for ones, zeros in zip(self.ones, self.zeros)],
                         axis=0)
        height = float(np.max(opening[inside])) if inside.any() else 0.0
        return Eye(max(height, 0.0), (right - left) / self.ui, left, right, (left + right) / 2, ber)


def statistical_eye(victim, ui, threshold, aggressors=(), jitter=RJ_RMS, noise=NOISE_RMS, step=None):
    """StatisticalEye of a victim EdgePair or SerialEdges and its (EdgePair, offset) aggressors at a threshold."""
    return StatisticalEye(victim, ui, threshold, aggressors, jitter, noise, step)


def write_margin_ui(width_ui_at_1e15, ui, setup_hold=SETUP_HOLD):
    """Timing margin in UI: the eye width at 1e-15 less the receiver's setup plus hold."""
    if not (np.isfinite(width_ui_at_1e15) and ui > 0 and setup_hold >= 0):
        raise EyeError("width, UI and setup-and-hold must be finite, UI positive")
    return float(width_ui_at_1e15 - setup_hold / ui)


def _checked(aggressors):
    checked = []
    for item in aggressors:
        try:
            edges, offset = item
        except (TypeError, ValueError):
            raise EyeError("an aggressor is an (EdgePair, offset) pair") from None
        if not np.isfinite(offset):
            raise EyeError("aggressor offset must be finite")
        checked.append((edges, float(offset)))
    return checked


def _phases(victim, ui, step, margin):
    """Sampling instants from one UI before to one UI after the peak of the victim's pulse (at its
    first position, after a long run)."""
    if not ui > 0:
        raise EyeError("UI must be positive")
    if victim.swing <= 0:
        raise EyeError("the victim has no swing")
    step = max(victim.dt, ui / 250) if step is None else step
    pair = table(victim)[0][-1]
    times = pair.start + pair.dt * np.arange(pair.rise.size + int(np.ceil(ui / pair.dt)))
    pulse = pair.rise_step(times) + pair.fall_step(times - ui)
    peak = times[np.argmax(pulse)]
    count = int(np.ceil((ui + margin) / step))
    return peak + step * np.arange(-count, count + 1)


def _cursors(edges, ui, phases, offset, position=0):
    """Bit indices whose edges reach the phases, with the rising and falling steps of each.

    Bit 0 lies at position, so bit i takes the pairs of position + i. The steps are indexed by
    bit, run class and phase.
    """
    pairs = table(edges)
    first = int(np.floor((phases[0] - offset - edges.stop) / ui)) - 1
    last = int(np.ceil((phases[-1] - offset - edges.start) / ui)) + 1
    indices = np.arange(first, last + 1)
    tau = phases[None, :] - offset - indices[:, None] * ui
    shape = (indices.size, len(pairs[0]), phases.size)
    rise = np.empty(shape)
    fall = np.empty(shape)
    for index, row in enumerate(pairs):
        rows = (position + indices) % len(pairs) == index
        for run, pair in enumerate(row):
            rise[rows, run] = pair.rise_step(tau[rows])
            fall[rows, run] = pair.fall_step(tau[rows])
    return indices, rise, fall


def _runs(steps):
    """Run classes after each run class once the bit repeats: one longer, the last one kept."""
    runs = steps.shape[1]
    return [min(run + 1, runs - 1) for run in range(runs)]


def _bounds(edges, ui, phases, offset, fixed, base, position=0):
    """Least and largest value over all patterns, with bit 0 (at position) held at fixed (None for free).

    The states are the level and the run class of the last bit; the first bit may have any run.
    """
    indices, rise, fall = _cursors(edges, ui, phases, offset, position)
    runs = rise.shape[1]
    lowest = np.array([np.full((runs, phases.size), base), np.full((runs, phases.size), base + edges.swing)])
    highest = lowest.copy()
    if fixed is not None and indices[0] == 0:
        lowest[1 - fixed], highest[1 - fixed] = np.inf, -np.inf
    longer = _runs(rise)
    for row in range(1, indices.size):
        new_low = np.full_like(lowest, np.inf)
        new_high = np.full_like(highest, -np.inf)
        for b, steps in ((0, fall[row]), (1, rise[row])):
            for run in range(runs):
                new_low[b, longer[run]] = np.minimum(new_low[b, longer[run]], lowest[b, run])
                new_high[b, longer[run]] = np.maximum(new_high[b, longer[run]], highest[b, run])
            new_low[b, 0] = np.minimum(new_low[b, 0], np.min(lowest[1 - b] + steps, axis=0))
            new_high[b, 0] = np.maximum(new_high[b, 0], np.max(highest[1 - b] + steps, axis=0))
        if fixed is not None and indices[row] == 0:
            new_low[1 - fixed], new_high[1 - fixed] = np.inf, -np.inf
        lowest, highest = new_low, new_high
    return lowest.min(axis=(0, 1)), highest.max(axis=(0, 1))


class _Distribution:
    """A probability mass on the grid origin + j*resolution, one row for each phase."""

    def __init__(self, origin, resolution, mass):
        self.origin = origin
        self.resolution = resolution
        self.mass = mass

    @classmethod
    def gaussian(cls, sigma, resolution, rows):
        half = int(np.ceil(8 * sigma / resolution))
        edges = (np.arange(-half, half + 2) - 0.5) * resolution
        cells = np.diff(0.5 * erfc(-edges / (sigma * np.sqrt(2.0))))
        return cls(-half * resolution, resolution, np.tile(cells / cells.sum(), (rows, 1)))

    @property
    def values(self):
        return self.origin + self.resolution * np.arange(self.mass.shape[1])

    def plus(self, other):
        """Distribution of the sum of two independent variables."""
        size = self.mass.shape[1] + other.mass.shape[1] - 1
        length = 1 << int(np.ceil(np.log2(size)))
        product = np.fft.rfft(self.mass, length, axis=1) * np.fft.rfft(other.mass, length, axis=1)
        mass = np.clip(np.fft.irfft(product, length, axis=1)[:, :size], 0.0, None)
        return _Distribution(self.origin + other.origin, self.resolution, mass)

    def below(self, level):
        """Probability of a value below level in each row, counting a cell in proportion."""
        position = np.clip((level - self.origin) / self.resolution + 0.5, 0, self.mass.shape[1])
        whole = int(np.floor(position))
        part = position - whole
        below = self.mass[:, :whole].sum(axis=1)
        if whole < self.mass.shape[1]:
            below = below + part * self.mass[:, whole]
        return below / self.mass.sum(axis=1)

    def above(self, level):
        return 1.0 - self.below(level)

    def quantile(self, probability):
        """Value below which the given probability lies, in each row."""
        cumulative = np.cumsum(self.mass, axis=1) / self.mass.sum(axis=1, keepdims=True)
        upper = self.values + self.resolution / 2
        return np.array([np.interp(probability, row, upper) for row in cumulative])


def _distribution(edges, ui, phases, offset, fixed, base, resolution, position=0):
    """Distribution over all patterns (each bit 0 or 1 with equal weight), bit 0 (at position) held at fixed."""
    indices, rise, fall = _cursors(edges, ui, phases, offset, position)
    runs = rise.shape[1]

    # Size the grid from the bounds of the free patterns. Each partial sum is the value of the
    # pattern that stops changing at that bit, so it lies inside them.
    lowest, highest = (float(np.min(bound)) if index == 0 else float(np.max(bound))
                       for index, bound in enumerate(_bounds(edges, ui, phases, offset, None, base, position)))
    origin = np.floor(lowest / resolution) * resolution
    size = int(np.ceil((highest - origin) / resolution)) + 2
    rows = phases.size

    # Start from the first bit's level, its run classes as often as random bits give them
    share = np.array([0.5 ** (run + 1) for run in range(runs - 1)] + [0.5 ** (runs - 1)])
    mass = np.zeros((2, runs, rows, size))
    for b in (0, 1):
        mass[b] = share[:, None, None] * _shifted(_delta(rows, size), (base + b * edges.swing - origin) / resolution)
    mass *= 0.5
    if fixed is not None and indices[0] == 0:
        mass[fixed] *= 2.0
        mass[1 - fixed] = 0.0

    # add each later bit's edge
    longer = _runs(rise)
    for row in range(1, indices.size):
        new = np.zeros_like(mass)
        for b, steps in ((0, fall[row]), (1, rise[row])):
            for run in range(runs):
                new[b, longer[run]] += mass[b, run]
                new[b, 0] += _shifted(mass[1 - b, run], steps[run] / resolution)
        mass = new * 0.5
        if fixed is not None and indices[row] == 0:
            mass[fixed] *= 2.0
            mass[1 - fixed] = 0.0
    return _Distribution(origin, resolution, mass.sum(axis=(0, 1)))


def _delta(rows, size):
    mass = np.zeros((rows, size))
    mass[:, 0] = 1.0
    return mass


def _shifted(mass, cells):
    """Each row moved up by its own (fractional) number of cells, split between neighbours."""
    cells = np.broadcast_to(np.asarray(cells, dtype=float), (mass.shape[0],))
    whole = np.floor(cells).astype(int)
    part = cells - whole
    result = np.zeros_like(mass)

    # move every row at once where they share one shift (settled and future bits)
    if np.all(cells == cells[0]):
        _move(result, mass, whole[0], 1.0 - part[0])
        _move(result, mass, whole[0] + 1, part[0])
        return result
    for row in range(mass.shape[0]):
        _move(result[row], mass[row], whole[row], 1.0 - part[row])
        _move(result[row], mass[row], whole[row] + 1, part[row])
    return result


def _move(result, mass, move, weight):
    """Add weight times mass moved up by move cells along the last axis."""
    size = mass.shape[-1]
    if weight == 0 or abs(move) >= size:
        return
    if move >= 0:
        result[..., move:] += weight * mass[..., :size - move]
    else:
        result[..., :move] += weight * mass[..., -move:]


def _spread(phases, values, sigma):
    """Values averaged over a Gaussian timing offset, each phase cell weighted by its share."""
    if sigma == 0:
        return values.copy()
    step = phases[1] - phases[0]
    distance = phases[None, :] - phases[:, None]
    weights = 0.5 * (erfc(-(distance + step / 2) / (sigma * np.sqrt(2.0)))
                     - erfc(-(distance - step / 2) / (sigma * np.sqrt(2.0))))

    # hold the end values beyond the scan
    weights[:, 0] += 0.5 * erfc(-(phases[0] - step / 2 - phases) / (sigma * np.sqrt(2.0)))
    weights[:, -1] += 0.5 * erfc((phases[-1] + step / 2 - phases) / (sigma * np.sqrt(2.0)))
    return weights @ values


def _open_run(phases, margin):
    """Edges of the longest run with margin > 0, each interpolated to where the margin is 0."""
    good = margin > 0
    best = None
    start = None
    for index, flag in enumerate(list(good) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    if best is None:
        return None, None
    first, last = best[0], best[1] - 1
    left = phases[first]
    if first > 0:
        left = np.interp(0.0, [margin[first - 1], margin[first]], [phases[first - 1], phases[first]])
    right = phases[last]
    if last < phases.size - 1:
        right = np.interp(0.0, [margin[last + 1], margin[last]], [phases[last + 1], phases[last]])
    return float(left), float(right)
