"""Model against transistor figures"""

import numpy as np


class CompareError(ValueError):
    pass


def overlay_pct(times, model, reference, swing, start, stop):
    """RMS difference of two waveforms on the same times over [start, stop], in percent of swing."""
    times = np.asarray(times, dtype=float)
    model = np.asarray(model, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if times.ndim != 1 or times.shape != model.shape or times.shape != reference.shape or times.size < 2:
        raise CompareError("times, model and reference must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise CompareError("waveform holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise CompareError("times must rise")
    if not (np.isfinite(swing) and swing > 0):
        raise CompareError("swing must be positive")
    if not times[0] <= start < stop <= times[-1]:
        raise CompareError("window %.4g..%.4g s is not inside %.4g..%.4g s" % (start, stop, times[0], times[-1]))

    # Integrate over time so that a dense stretch of the grid weighs no more than a sparse one.
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    square = np.interp(grid, times, model - reference) ** 2
    mean = np.sum((square[1:] + square[:-1]) * np.diff(grid)) / 2 / (stop - start)
    return float(100 * np.sqrt(mean) / swing)


def error_pct(model, reference):
    """Signed error of a model figure against its reference, in percent of the reference."""
    if not (np.isfinite(model) and np.isfinite(reference)):
        raise CompareError("figures must be finite")
    if reference == 0:
        raise CompareError("reference figure is zero")
    return float(100 * (model - reference) / abs(reference))
