"""Write duty trim on a view of the detector"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import lanedecks  # noqa: E402
import slicerdecks  # noqa: E402
from slicerdecks import SlicerError, trim_tables  # noqa: E402
from zss import measure, mismatch, ngspice  # noqa: E402
from zss.stimulus import pwl_clock, pwl_line  # noqa: E402

UI = lanedecks.UI
PERIOD = lanedecks.PHASE_PERIOD
START = lanedecks.START
CODES = tuple(range(-lanedecks.DUTY_CODE_MAX, lanedecks.DUTY_CODE_MAX + 1))

# Codes simulated on transistors for the view: both ends
VIEW_CODES = (-15, 15)

# The pair runs this long before its crossings count, then whole serialiser periods are measured.
# Against 0.5 ns and three periods at tt, these moved the split by under 0.004 ps and the pad mean by
# under 0.02 mV at codes -15, 0, 10 and 15.
SETTLE = 0.375e-9
MEASURED_PERIODS = 1
DECK_STEP = 2e-12

# Detector ladder in zss_dcdet before rscale and cscale: first R and C, then second R and C
LADDER = (10e3, 1e-12, 40e3, 250e-15)

# The trim reach that whole detectors measure
WIDE_TRIM = 16

# Comparator under mismatch: one fixed draw on every device
SIGMA = 0.015
MISMATCH_SEED = (7300, 1)
NOISE_MV = 3.0

# The whole detector tripped 4.1 mV under its comparator alone at tt untrimmed, and its trim moved it
# about 6 % further, the clocked comparator's kickback averaging into the filter's high impedance. So
# the trip points at trims 0, +-4 and +-16 come from whole detectors, and the comparator alone gives the
# shape of the trim out to 63. Trims 4 and 16 take the view within 0.5 mV of a whole detector at the
# logic's trims (4 to 6), where 0 and 16 alone left 1.0 mV at ss_105c, because the binary bank
# is not smooth between them. Each round tries three inputs inside the last bracket, which they cut in
# four.
VIEW_MAGNITUDES = (0, 4, 16, 63)
WHOLE_TRIMS = (0, 4, -4, 16, -16)
TRIP_SPAN = 0.012
TRIP_POINTS = 3
TRIP_ROUNDS = 3

TRIP_CYCLES = 3
TRIP_COUNTED = 2
TRIP_STEP = 3e-12
CLOCK_PERIOD = 500e-12

RUNNER = ROOT / "tb" / "writecal_on_model.py"
LOGIC_SEED = 1


class DutyError(measure.MeasurementError):
    pass


# Measurements

def even_odd_split(times, true, complement, start, periods):
    """Mean even UI less mean odd UI of a strobe pair, over whole periods of its data one zero one zero.

    An even UI runs from a rising crossing of true less complement to the next falling one, and an
    odd UI from there to the next rising one. The first rising crossing after start opens the first
    of periods whole serialiser periods (two strobe cycles each). Returns the split and the rising
    crossings that bound the periods, in seconds.
    """
    times = np.asarray(times, dtype=float)
    difference = np.asarray(true, dtype=float) - np.asarray(complement, dtype=float)
    rising = measure.crossings(times, difference, 0.0, +1)
    falling = measure.crossings(times, difference, 0.0, -1)
    rising = rising[rising > start]
    cycles = 2 * periods
    if rising.size < cycles + 1:
        raise DutyError("%d rising crossings after %.3f ns, %d needed" % (rising.size, start * 1e9, cycles + 1))
    rising = rising[:cycles + 1]
    even, odd = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < last)]
        if inside.size != 1:
            raise DutyError("%d falling crossings between rising ones at %.1f and %.1f ps"
                            % (inside.size, first * 1e12, last * 1e12))
        even.append(inside[0] - first)
        odd.append(last - inside[0])
    even, odd = np.array(even), np.array(odd)
    if np.any(np.abs(even - UI) > 0.3 * UI) or np.any(np.abs(odd - UI) > 0.3 * UI):
        raise DutyError("UIs of %.1f to %.1f ps are not 125 ps strobe halves"
                        % (min(even.min(), odd.min()) * 1e12, max(even.max(), odd.max()) * 1e12))
    return float(even.mean() - odd.mean()), rising


def period_mean(times, values, first, last):
    """Mean of a waveform from first to last, by the trapezoid rule with both ends interpolated."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 2 or not np.all(np.isfinite(values)):
        raise DutyError("a mean needs one finite value for each time")
    if not times[0] <= first < last <= times[-1]:
        raise DutyError("the periods from %.1f to %.1f ps are not inside the run" % (first * 1e12, last * 1e12))
    inside = (times > first) & (times < last)
    grid = np.concatenate(([first], times[inside], [last]))
    level = np.interp(grid, times, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (last - first))


def ladder(rscale=1.0, cscale=1.0):
    """Numerator and denominator of the detector's two-pole ladder, and its two time constants."""
    first_r, first_c, second_r, second_c = LADDER
    r1, r2 = first_r * rscale, second_r * rscale
    c1, c2 = first_c * cscale, second_c * cscale
    denominator = [r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2, 1.0]
    poles = np.roots(denominator)
    return [1.0], denominator, sorted((-1.0 / poles).real, reverse=True)


def ripple(times, values, first, last, rscale=1.0, cscale=1.0, points=4096):
    """Largest departure from its mean (volts) of the ladder's periodic response to the waveform.

    The waveform from first to last is taken as one period of a periodic input, so first and last
    must bound whole periods.
    """
    if not last > first:
        raise DutyError("the ripple needs a window of positive length")
    grid = first + (last - first) * np.arange(points) / points
    level = np.interp(grid, np.asarray(times, dtype=float), np.asarray(values, dtype=float))
    spectrum = np.fft.rfft(level)
    frequencies = np.fft.rfftfreq(points, (last - first) / points)
    numerator, denominator, _ = ladder(rscale, cscale)
    _, response = signal.freqs(numerator, denominator, worN=2 * np.pi * frequencies)
    output = np.fft.irfft(spectrum * response, points)
    return float(np.max(np.abs(output - output.mean())))


def code_table(codes, values):
    """A value at every code -15..15, linear between the simulated codes, which must include both ends."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.size < 2 or np.any(np.diff(codes) <= 0) \
            or codes[0] != CODES[0] or codes[-1] != CODES[-1] or not np.all(np.isfinite(values)):
        raise DutyError("a code table needs rising codes from -15 to 15 and one finite value each")
    return np.interp(np.array(CODES, dtype=float), codes, values)


# Decks

def pair_deck(conditions, drive, name, trim=0):
    """WDQS_t and WDQS_c from two write paths at one duty code, through their lines to the die's pads,
    with the detector's filter on the controller's pads and its comparator at a signed trim."""
    stop = START + SETTLE + (MEASURED_PERIODS + 1) * PERIOD
    deck = "* write strobe pair\n" + ngspice.preamble(conditions) + lanedecks.include_bench()
    deck += ".include %s\n" % (ngspice.ROOT / "spice" / "zss_wrpath.sp")
    deck += lanedecks.supplies(["ser", "drv", "det"])
    deck += lanedecks.write_sources(conditions, [0, 0, 0, 0], stop, ammeters=False)
    deck += lanedecks.write_statics(drive)

    # Strobe pair, detector clock parked
    selects = "%s oe %s" % (lanedecks.DUTY_NODES, lanedecks.DRIVER_NODES)
    deck += ("xwdqst one zero one zero ph0 ph90 ph180 ph270 %s wdqs_t_pad vdd_ser vdd_drv 0 zss_wrpath\n"
             "xwdqsc zero one zero one ph0 ph90 ph180 ph270 %s wdqs_c_pad vdd_ser vdd_drv 0 zss_wrpath\n"
             % (selects, selects))
    deck += lanedecks.held("detclk", False) + lanedecks.held("cal", False)
    deck += "xdet wdqs_t_pad wdqs_c_pad detclk cal zero %s det_q vdd_det 0 zss_dcdet\n" % trim_nodes(trim)
    deck += ("xwdqs_t wdqs_t_pad wdqs_t_far chan_1line\nxwdqs_c wdqs_c_pad wdqs_c_far chan_1line\n"
             "xrx_t wdqs_t_far mem_die_rx\nxrx_c wdqs_c_far mem_die_rx\n")
    vectors = ["v(wdqs_t_pad)", "v(wdqs_c_pad)", "v(wdqs_t_far)", "v(wdqs_c_far)"]
    return deck + lanedecks.control(stop, vectors, name, DECK_STEP)


def judge_pair(table, conditions):
    """Split at the die's pads, and the mean and ripple of the pad difference that the filter takes."""
    times = table["time"]
    split, _ = even_odd_split(times, table["v(wdqs_t_far)"], table["v(wdqs_c_far)"], START + SETTLE,
                              MEASURED_PERIODS)
    pad_split, edges = even_odd_split(times, table["v(wdqs_t_pad)"], table["v(wdqs_c_pad)"], START + SETTLE,
                                      MEASURED_PERIODS)
    difference = table["v(wdqs_t_pad)"] - table["v(wdqs_c_pad)"]
    first, last = edges[0], edges[-1]
    return {
        "split": split,
        "pad_split": pad_split,
        "mean": period_mean(times, difference, first, last),
        "common": period_mean(times, (table["v(wdqs_t_pad)"] + table["v(wdqs_c_pad)"]) / 2, first, last),
        "ripple": ripple(times, difference, first, last, conditions["rscale"], conditions["cscale"]),
    }


def one_subckt(netlist_text, name):
    """A subcircuit's lines where the netlist defines it once, or several times alike.

    A cell that instantiates another brings that one's definition along, so the bench's netlist holds
    zss_slicer once for itself and once for zss_dcdet.
    """
    lines = mismatch.joined_lines(netlist_text)
    heads = [index for index, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    copies = []
    for head in heads:
        ends = [index for index in range(head + 1, len(lines)) if lines[index].lower().startswith(".ends")]
        if not ends:
            raise DutyError("subcircuit %s has no end" % name)
        copies.append(lines[head:ends[0] + 1])
    if not copies:
        raise DutyError("the netlist holds no subcircuit %s" % name)
    if any(copy != copies[0] for copy in copies[1:]):
        raise DutyError("the netlist holds %d different subcircuits named %s" % (len(copies), name))
    return copies[0]


def detector_cells(netlist_text):
    """The detector and its comparator with one fixed mismatch draw, as zss_dcdet_mm and zss_slicer_mm."""
    slicer = one_subckt(netlist_text, "zss_slicer")
    text = "* duty detector with threshold mismatch, %g mV sigma a device\n" % (SIGMA * 1e3)
    text += mismatch.with_mismatch(slicer, "zss_slicer_mm",
                                   mismatch.draw(list(MISMATCH_SEED), len(mismatch.devices(slicer)), SIGMA))
    detector = one_subckt(netlist_text, "zss_dcdet")
    body = []
    for line in detector[1:-1]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "zss_slicer":
            line = " ".join(words[:-1] + ["zss_slicer_mm"])
        body.append(line)
    if sum(line.endswith(" zss_slicer_mm") for line in body) != 1:
        raise DutyError("zss_dcdet holds no single zss_slicer")
    head = detector[0].split()
    return text + "\n".join([" ".join([head[0], "zss_dcdet_mm"] + head[2:])] + body + [".ends zss_dcdet_mm"]) + "\n"


def trim_nodes(trim):
    """The detector's tsign and t5 to t0 for a signed trim; a negative trim (the logic's bit 6) sets tsign."""
    if isinstance(trim, bool) or int(trim) != trim or not -63 <= trim <= 63:
        raise DutyError("trim %r is not an integer from -63 to 63" % (trim,))
    bits = ["one" if abs(int(trim)) >> bit & 1 else "zero" for bit in range(5, -1, -1)]
    return " ".join(["one" if trim < 0 else "zero"] + bits)


def trip_deck(conditions, inputs, common, include, name):
    """Detectors side by side, each with its filter's inputs at DC, clocked for TRIP_CYCLES decisions.

    inputs holds (comparator input in volts, swapped, signed trim); a swapped detector takes the input
    the other way round at its pads, so every detector decides 1 when its comparator input is over its
    trip point. The transient starts at the operating point, so the filters start settled.
    """
    vdd = conditions["vdd"]
    first = 100e-12
    stop = first + TRIP_CYCLES * CLOCK_PERIOD
    deck = "* duty detector trip point\n" + ngspice.preamble(conditions) + lanedecks.include_bench() + include
    deck += lanedecks.supplies(["det"])

    # Trip points move by about 1 mV within ngspice's default tolerance
    deck += ".option reltol=1e-4\n"
    deck += lanedecks.held("zero", False) + lanedecks.held("one", True) + lanedecks.held("cal", False)
    deck += pwl_line("clk", "clk_src", pwl_clock(CLOCK_PERIOD, first, stop, 0.0, vdd, 12e-12))
    for index, (value, swapped, trim) in enumerate(inputs):
        pads = -value if swapped else value
        deck += ("Vp{0} p{0}_src 0 {1:.6g}\nRp{0} p{0}_src p{0} 100\nVn{0} n{0}_src 0 {2:.6g}\nRn{0} n{0}_src n{0} 100\n"
                 "Rclk{0} clk_src clk{0} 100\n"
                 "xdet{0} p{0} n{0} clk{0} cal {3} {4} q{0} vdd_det 0 zss_dcdet_mm\n"
                 .format(index, common + pads / 2, common - pads / 2, "one" if swapped else "zero", trim_nodes(trim)))
    vectors = ["v(q%d)" % index for index in range(len(inputs))]
    return deck + lanedecks.control(stop, vectors, name, TRIP_STEP), first


def decisions(table, count, first, vdd):
    """Fraction of ones among each detector's last TRIP_COUNTED decisions, read just before each clock."""
    instants = first + CLOCK_PERIOD * (np.arange(TRIP_CYCLES - TRIP_COUNTED, TRIP_CYCLES) + 0.95)
    return np.array([float(np.mean(measure.sample(table["time"], table["v(q%d)" % index], instants) > vdd / 2))
                     for index in range(count)])


def bracket(low, high, values, fractions):
    """The part of the bracket from low to high, cut at the inputs tried, where the decisions turn from 0 to 1.

    The bracket's ends are taken as decided: 0 at low and 1 at high.
    """
    values = np.concatenate(([low], np.asarray(values, dtype=float), [high]))
    fractions = np.concatenate(([0.0], np.asarray(fractions, dtype=float), [1.0]))
    if values.size != fractions.size or np.any(np.diff(values) <= 0):
        raise DutyError("a bracket needs rising inputs inside it, one fraction each")
    ones = np.nonzero(fractions >= 0.5)[0]
    if np.any(fractions[ones[0]:] < 0.5):
        raise DutyError("the comparator's decisions do not rise with its input: %s" % np.round(fractions, 2))
    return float(values[ones[0] - 1]), float(values[ones[0]])


def common_tap(vdd, common):
    """The Vref tap, fractional, whose level is the common mode."""
    return (common / vdd - 0.25) * 63 / 0.5


def comparator_trips(conditions, folder, common, trims, name="comparator"):
    """Trip points (volts of comparator input) of the detector's comparator alone at each signed trim, by
    the slicer's loop deck with both inputs about the pads' common mode; a dict by trim.

    The filter and the swap carry no DC current, so at DC the detector trips where its comparator does.
    The detector's trim t is the slicer's code -t, since a negative trim sets tsign. A trip point at the
    end of its loop's reach fails.
    """
    folder = Path(folder)
    include = folder / "detector_mm.sp"
    include.write_text(detector_cells(conditions["netlist"].read_text()))
    codes = [-int(trim) for trim in trims]
    centres = [0.0 if code == 0 else np.sign(code) * (slicerdecks.TRIM_SPAN / 2 - 0.025) for code in codes]
    deck, first = slicerdecks.offset_deck(conditions, codes, ["zss_slicer_mm"] * len(codes), centres,
                                     extra=".include %s\n" % include, name=name,
                                     tap=common_tap(conditions["vdd"], common))
    lanedecks.run_deck(deck, name, folder)
    values = slicerdecks.trip_points(ngspice.read_table(folder / ("%s.dat" % name)), len(codes), first)
    return reached(values, centres, trims)


def reached(values, centres, trims, steps=None, first_step=None):
    """The trip points by trim, failing any that is not finite or lies at the end of the loop's reach."""
    steps = steps or slicerdecks.TRIM_STEPS
    first_step = first_step or slicerdecks.TRIM_SPAN / 4
    span, last = first_step * (2 - 2.0 ** (1 - steps)), first_step / 2 ** (steps - 1)
    values = np.asarray(values, dtype=float)
    if values.shape != (len(trims),) or len(centres) != len(trims):
        raise DutyError("one trip point and one centre for each trim")
    for value, centre, trim in zip(values, centres, trims):
        if not np.isfinite(value) or abs(value - centre) > span - 2 * last:
            raise DutyError("the comparator's trip point at trim %+d lies at the end of its loop's reach "
                            "(%+.1f mV from %+.1f mV)" % (trim, (value - centre) * 1e3, centre * 1e3))
    return {int(trim): float(value) for trim, value in zip(trims, values)}


def trip_points(conditions, folder, common, centres, label="trip"):
    """Whole-detector trip points (volts of comparator input) of each (swapped, signed trim) in centres, by
    rounds of decks that search them all side by side from TRIP_SPAN about each centre; a dict by search.

    A trip point at either end of its span, where the search could not tell it from one beyond, fails.
    """
    folder = Path(folder)
    include = folder / "detector_mm.sp"
    include.write_text(detector_cells(conditions["netlist"].read_text()))
    brackets = {search: (centre - TRIP_SPAN, centre + TRIP_SPAN) for search, centre in centres.items()}
    for round_index in range(TRIP_ROUNDS):
        inputs = []
        for search, (low, high) in brackets.items():
            inputs += [(value,) + search for value in np.linspace(low, high, TRIP_POINTS + 2)[1:-1]]
        name = "%s_%d" % (label, round_index)
        deck, first = trip_deck(conditions, inputs, common, ".include %s\n" % include, name)
        lanedecks.run_deck(deck, name, folder)
        fractions = decisions(ngspice.read_table(folder / ("%s.dat" % name)), len(inputs), first, conditions["vdd"])
        for search in brackets:
            part = [index for index, item in enumerate(inputs) if item[1:] == search]
            brackets[search] = bracket(*brackets[search], [inputs[index][0] for index in part], fractions[part])
        print("duty: %s round %d, %s" % (label, round_index, ", ".join(
            "%s trim %+d %.3f to %.3f mV" % ("swapped" if swapped else "straight", trim,
                                             brackets[(swapped, trim)][0] * 1e3, brackets[(swapped, trim)][1] * 1e3)
            for swapped, trim in brackets)), flush=True)
    for search, (low, high) in brackets.items():
        if low <= centres[search] - TRIP_SPAN + 1e-9 or high >= centres[search] + TRIP_SPAN - 1e-9:
            raise DutyError("the detector's trip point %s at trim %+d is over %.0f mV from %.3f mV" % (
                "swapped" if search[0] else "straight", search[1], TRIP_SPAN * 1e3, centres[search] * 1e3))
    return {search: (low + high) / 2 for search, (low, high) in brackets.items()}


def scaled_trips(whole, comparator, reach=WIDE_TRIM):
    """Detector trip points by signed trim: the whole detector's at 0 and +-reach, and beyond them the
    comparator's own trim shape, scaled on each sign by the ratio of the two at reach."""
    try:
        found = {trim: float(value) for trim, value in whole.items()}
        base = comparator[0]
        for sign in (1, -1):
            ratio = (whole[sign * reach] - whole[0]) / (comparator[sign * reach] - base)
            if not 0.5 < ratio < 2.0:
                raise DutyError("the detector's trim moves its trip point %.2f times as far as its comparator's "
                                "at trim %+d" % (ratio, sign * reach))
            for trim in comparator:
                if sign * trim > reach:
                    found[trim] = whole[0] + ratio * (comparator[trim] - base)
    except KeyError as error:
        raise DutyError("no trip point at trim %+d" % error.args[0]) from None
    return found


def detector_trims(trips, magnitudes=VIEW_MAGNITUDES):
    """The view's trim tables (volts of offset by magnitude, positive and negative trims) from the comparator's
    trip points by signed trim at the simulated magnitudes of each sign, a monotone cubic between them."""
    try:
        positive, negative, _ = trim_tables(magnitudes, [trips[-magnitude] for magnitude in magnitudes],
                                            [trips[magnitude] for magnitude in magnitudes])
    except KeyError as error:
        raise DutyError("no trip point at trim %+d" % error.args[0]) from None
    except SlicerError as error:
        raise DutyError("the detector's trim tables: %s" % error) from None
    return positive, negative


# Logic

def write_view(path, corner, straight, offset, tau, trims):
    """The detector's view for the logic: comparator input at every code, both ways, and the offset that
    each trim adds, in mV. trims holds the positive and negative tables in volts, 64 values each."""
    straight = np.asarray(straight, dtype=float) * 1e3
    if straight.shape != (len(CODES),) or not np.all(np.isfinite(straight)):
        raise DutyError("the view needs a finite comparator input at each of the %d codes" % len(CODES))
    positive, negative = (np.asarray(table, dtype=float) * 1e3 for table in trims)
    if positive.shape != (64,) or negative.shape != (64,) or not (np.all(np.isfinite(positive))
                                                                  and np.all(np.isfinite(negative))):
        raise DutyError("the view needs 64 finite trim offsets of each sign")
    if positive[0] != 0 or negative[0] != 0 or np.any(np.diff(positive) <= 0) or np.any(np.diff(negative) >= 0):
        raise DutyError("the trim tables must start at 0 and move away from it with the magnitude")
    view = {
        "generator": "benches/duty_trim.py at %s" % corner,
        "corner": corner,
        "duty": {
            "codes": list(CODES),
            "straight_mv": [round(float(value), 4) for value in straight],
            "swapped_mv": [round(float(-value), 4) for value in straight],
            "offset_mv": round(float(offset * 1e3), 4),
            "trim_mv": [round(float(value), 4) for value in positive],
            "trim_neg_mv": [round(float(value), 4) for value in negative],
            "noise_mv": NOISE_MV,
            "tau_ns": round(float(tau * 1e9), 3),
        },
    }
    Path(path).write_text(json.dumps(view, indent=1))
    return view


def run_logic(view, folder):
    """The logic's duty sequence on the view; its result, or an error where it fails or flags a failure."""
    if not RUNNER.exists():
        raise DutyError("the logic's runner %s is missing" % RUNNER)
    out = folder / "logic_result.json"
    if out.exists():
        out.unlink()
    build = folder / "logic"
    build.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(RUNNER), "--view", str(view), "--out", str(out), "--seed", str(LOGIC_SEED),
               "--build", str(build)]
    print("duty: %s" % " ".join(command), flush=True)
    with open(folder / "logic.log", "w") as handle:
        finished = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if finished.returncode != 0 or not out.exists():
        raise DutyError("the logic's duty sequence failed (exit %d), see %s" % (finished.returncode,
                                                                             folder / "logic.log"))
    result = json.loads(out.read_text()).get("duty")
    if not isinstance(result, dict) or "code" not in result:
        raise DutyError("the logic's result holds no duty code")
    if result.get("fail"):
        raise DutyError("the logic flagged its duty search as failed: %s" % result)
    code = result["code"]
    if isinstance(code, bool) or int(code) != code or not CODES[0] <= code <= CODES[-1]:
        raise DutyError("the logic's duty code %r is not an integer from -15 to 15" % (code,))
    trim = result.get("trim")
    if isinstance(trim, bool) or not isinstance(trim, int) or not -63 <= trim <= 63:
        raise DutyError("the logic's detector trim %r is not an integer from -63 to 63" % (trim,))
    return result


def pair_runs(conditions, folder, drive, codes, label, trim=0):
    """The pair deck at each code, two at a time; the judged figures by code."""
    jobs = [(pair_deck(conditions, dict(drive, duty=code), "pair_%+d" % code, trim), "pair_%+d" % code, folder)
            for code in codes]
    lanedecks.run_decks(jobs, label, workers=2)
    return {code: judge_pair(ngspice.read_table(folder / ("pair_%+d.dat" % code)), conditions) for code in codes}


def show(runs):
    for code, run in sorted(runs.items()):
        print("duty: code %+3d split %+.3f ps at the die, %+.3f ps at the pads, pad mean %+.3f mV" % (
            code, run["split"] * 1e12, run["pad_split"] * 1e12, run["mean"] * 1e3), flush=True)


def falling(runs):
    """Fail unless the split falls as the code rises."""
    codes = sorted(runs)
    splits = np.array([runs[code]["split"] for code in codes])
    if np.any(np.diff(splits) >= 0):
        raise DutyError("the split does not fall as the code rises: %s ps at codes %s"
                        % (np.round(splits * 1e12, 3), codes))


def detector_view(conditions, folder, drive):
    """Sweep, detector trip points and the view for the logic at the driver codes {"up", "down"}; the
    measured state."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drive = dict(drive, duty=0)
    lanedecks.check_drive(drive)

    # Strobe pair at both ends; the codes between follow the identical units linearly
    runs = pair_runs(conditions, folder, drive, VIEW_CODES, "duty sweep")
    show(runs)
    falling(runs)

    # Comparator alone at the pads' common mode, untrimmed and at a few trims of each sign
    common = np.mean([run["common"] for run in runs.values()])
    trims = [0] + [sign * magnitude for sign in (1, -1) for magnitude in VIEW_MAGNITUDES[1:]]
    print("duty: comparator trip points simulated at trims %s, %.1f mV common mode; the view's other trims "
          "are interpolated" % (", ".join("%+d" % trim for trim in trims), common * 1e3), flush=True)
    trips = comparator_trips(conditions, folder, common, trims)
    print("duty: comparator trip points %s mV" % ", ".join("%+.2f" % (trips[trim] * 1e3) for trim in trims),
          flush=True)

    # Whole detectors at the small trims, the comparator's trim shape beyond them
    whole = trip_points(conditions, folder, common, {(False, trim): trips[trim] for trim in WHOLE_TRIMS})
    detector = scaled_trips({trim: whole[(False, trim)] for trim in WHOLE_TRIMS}, trips)
    print("duty: detector trip points %s mV" % ", ".join("%+.2f" % (detector[trim] * 1e3) for trim in trims),
          flush=True)
    offset = -detector[0]
    trims = detector_trims(detector)

    _, _, poles = ladder(conditions["rscale"], conditions["cscale"])
    view = folder / "duty_view.json"
    write_view(view, conditions["name"], code_table(VIEW_CODES, [runs[code]["mean"] for code in VIEW_CODES]),
               offset, poles[0], trims)
    return {"runs": runs, "trips": trips, "detector": detector, "offset": offset, "trims": trims, "poles": poles, "common": common,
            "drive": drive, "view": view, "folder": folder}


def logic_result(state):
    """The logic's duty search on a detector view; its result."""
    result = run_logic(state["view"], state["folder"])
    print("duty: the logic trims the detector to %+d and keeps code %+d (straight %s, swapped %s)" % (
        result["trim"], result["code"], result.get("straight"), result.get("swapped")), flush=True)
    return result


def duty_code(conditions, folder, drive):
    """The logic's duty code at a corner for the driver codes {"up", "down"} in eighths of a leg."""
    return int(logic_result(detector_view(conditions, folder, drive))["code"])
