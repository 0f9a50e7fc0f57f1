"""Slicer trip-point loops"""

import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import lanedecks  # noqa: E402
from lanedecks import UI  # noqa: E402
from zss import measure, ngspice  # noqa: E402
from zss.stimulus import pwl_clock, pwl_line  # noqa: E402

VREF_CODE = 32

# Trim magnitudes simulated with each sign, and the bisection that finds each trip point
TRIM_MAGNITUDES = (0, 16, 63)
TRIM_STEPS = 9
TRIM_SPAN = 0.25
SLICER_PERIOD = 2 * UI
SLICER_STEP = 2e-12


class SlicerError(measure.MeasurementError):
    pass


def offset_deck(conditions, codes, cells=None, centres=None, steps=TRIM_STEPS, first_step=TRIM_SPAN / 4,
                extra="", name="offset", tap=VREF_CODE):
    """Slicers side by side, each on an input pair that a bench loop moves by halving steps.

    codes are the deck's signed trims (a positive code sets tsign and raises the trip point), cells
    the subcircuit of each slicer (zss_slicer by default) and centres the start of each DQ less Vref
    (by default 0 at code 0 and 0.1 V towards the trip point otherwise). After each decision the loop
    steps its input towards the trip point, starting at first_step, so the input after the last step
    is the trip point within the last step. The loop is bench stimulus: its behavioural current
    source charges a 1 pF store that sets the difference of DQ and Vref. Both move about the Vref
    tap, so the trim acts at the common mode of calibration, where DQ is tied to Vref; moving DQ
    alone shifts the common mode with the trip point and bends the trim's curve. Vref is driven
    through 100 ohm, so that it settles between decisions; through the 1 kohm of the Vref ladder
    it lagged each step and moved the trip points by up to 3 mV. extra holds lines such as the
    .include of the cells, name names the data file and tap is the Vref tap.
    """
    vdd = conditions["vdd"]
    level = lanedecks.vref_level(vdd, tap)
    cells = cells or ["zss_slicer"] * len(codes)
    if centres is None:
        centres = [0.0 if code == 0 else np.sign(code) * (TRIM_SPAN / 2 - 0.025) for code in codes]
    if not len(cells) == len(centres) == len(codes):
        raise SlicerError("one cell and one centre for each trim code")
    # The slicers decide once before the loop's first decision. The first decision after the start
    # came out the same way on every slicer at ss_0c with doubled wire loads, so each loop stepped
    # away from a trip point just inside its start and ended at the start.
    deck = "* slicer offset against trim\n" + ngspice.preamble(conditions)
    deck += lanedecks.include_bench() + extra + lanedecks.supplies(["slicer"])
    deck += lanedecks.held("zero", False) + lanedecks.held("one", True) + lanedecks.held("cal", False)
    text, first, stop = loop_sources(vdd, steps, first_step)
    deck += text
    for index, (code, cell, centre) in enumerate(zip(codes, cells, centres)):
        magnitude = " ".join("one" if (abs(code) >> bit) & 1 else "zero" for bit in range(5, -1, -1))
        deck += loop_inputs(index, vdd, level, centre, 25, "100f")
        deck += "xslicer{0} dq{0} ref{0} clk{0} cal {1} {2} q{0} qb{0} vdd_slicer 0 {3}\n".format(
            index, "one" if code >= 0 else "zero", magnitude, cell)
    vectors = ["v(diff%d)" % index for index in range(len(codes))] + ["v(clk_src)"]
    return deck + lanedecks.control(stop, vectors, name, SLICER_STEP), first


def loop_sources(vdd, steps, first_step):
    """The clock of a trip-point loop, a decision a slicer period, and its step pulses between decisions,
    each moving the stores by half the one before; (text, first decision, stop)."""
    first = 60e-12 + SLICER_PERIOD
    stop = first + steps * SLICER_PERIOD
    text = pwl_line("clk", "clk_src", pwl_clock(SLICER_PERIOD, first - SLICER_PERIOD, stop, 0.0, vdd, 10e-12))
    points = [(0.0, 0.0)]
    for step in range(steps):
        begin = first + step * SLICER_PERIOD + 0.52 * SLICER_PERIOD
        amps = first_step / 2 ** step * 1e-12 / 42e-12
        points += [(begin, 0.0), (begin + 2e-12, amps), (begin + 42e-12, amps), (begin + 44e-12, 0.0)]
    return text + pwl_line("step", "step", points), first, stop


def loop_inputs(index, vdd, common, centre, dq_ohm, ref_farads):
    """One comparator's store, which the loop steps towards its trip point, and the input pair about
    common that it sets (dq through dq_ohm, ref with ref_farads scaled by cscale), with its clock."""
    return ("Cstore{0} store{0} 0 1p\nRstore{0} store{0} 0 1e12\n"
            "Bstore{0} 0 store{0} I = 'v(step) * (v(q{0}) > {1:g} ? -1 : 1)'\n"
            "Ediff{0} diff{0} 0 VOL = '{2:g} + v(store{0})'\n"
            "Edq{0} dq{0}_src 0 VOL = '{3:g} + v(diff{0}) / 2'\nRdq{0} dq{0}_src dq{0} {4:g}\n"
            "Cdq{0} dq{0} 0 150f\n"
            "Eref{0} ref{0}_src 0 VOL = '{3:g} - v(diff{0}) / 2'\nRref{0} ref{0}_src ref{0} 100\n"
            "Cref{0} ref{0} 0 {{{5}*cscale}}\nRclk{0} clk_src clk{0} 100\n"
            .format(index, vdd / 2, centre, common, dq_ohm, ref_farads))


def trip_points(table, count, first, steps=TRIM_STEPS):
    """Each slicer's trip point, DQ less Vref, once the last step has settled."""
    instant = first + (steps - 0.1) * SLICER_PERIOD
    return np.array([float(measure.sample(table["time"], table["v(diff%d)" % index], [instant])[0])
                     for index in range(count)])


def trim_tables(magnitudes, positive, negative):
    """The view's trim tables and untrimmed offset from the trip points of a few trim magnitudes.

    positive and negative are the trip points (input less vref where the decision turns to 1) at
    those magnitudes with tsign high and low; both start at magnitude 0. The view holds the offset
    that each code adds to the input, so a positive offset makes the slicer decide 1 at vref: the
    offset is minus the trip point. tsign high raises the trip point and is the logic's negative
    code (bit 6 of its trim), so trim_neg_mv holds the negative offsets of tsign high and trim_mv the
    positive ones of tsign low. Each code adds one unit of capacitance, so the trip point follows a
    smooth monotonic curve in code: a monotone cubic through the simulated magnitudes.
    Returns (trim_mv table, trim_neg_mv table, untrimmed offset), in volts.
    """
    magnitudes = np.asarray(magnitudes, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if magnitudes.ndim != 1 or magnitudes.size < 3 or magnitudes[0] != 0 or magnitudes[-1] != 63 \
            or np.any(np.diff(magnitudes) <= 0):
        raise SlicerError("trim magnitudes must rise from 0 to 63")
    if positive.shape != magnitudes.shape or negative.shape != magnitudes.shape:
        raise SlicerError("one trip point for each magnitude and sign")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise SlicerError("trip points must be finite")
    trip = (positive[0] + negative[0]) / 2
    up, down = positive - trip, trip - negative
    for name, values in (("positive", up), ("negative", down)):
        if np.any(np.diff(values) <= 0):
            raise SlicerError("the %s trim does not move the trip point monotonically: %s mV"
                              % (name, np.round(values * 1e3, 2)))
    codes = np.arange(64)
    up[0] = down[0] = 0.0
    return PchipInterpolator(magnitudes, down)(codes), -PchipInterpolator(magnitudes, up)(codes), float(-trip)
