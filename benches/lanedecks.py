"""Transistor lane decks and their judges."""

import re
from concurrent.futures import ThreadPoolExecutor, as_completed

import numpy as np

from zss import kitcells, measure, ngspice
from zss.prbs import prbs7
from zss.stimulus import level_line, pwl_bits, pwl_clock, pwl_line


UI = 125e-12
STROBE = 2 * UI
PHASE_PERIOD = 4 * UI
BITS = 140
PATTERN = prbs7(127)

# Memory die skew of DQ against RDQS, so the trained code has work to do
READ_SKEW_UI = 0.2

# RTL launch of the nibble after the rising edge of ph180
NIBBLE_LAUNCH = 100e-12

# Memory die's fixed delay from a WDQS crossing to its DQ sampling instant
WDQS_SAMPLE_DELAY = 0.5 * UI

START = 1.0e-9
# The bench's hold on Vref lets go this long before the first strobe edge
VREF_RELEASE = START - 0.1e-9
SOURCE_EDGE = 12e-12
NEIGHBOUR_EDGE = 20e-12
LOAD_STAGES = 8
MAX_STEP = 4e-12
RETRY_STEPS = (3e-12, 2e-12)

# The read deck stops with "timestep too small" at the first strobe edge out of the line with a 4 ps
# maximum step, whichever way its statics are driven, so it runs at 3 ps. At ff_0c it stopped at 3 ps as
# well, after 290 CPU-s, and passed at 2 ps, so that corner starts there.
READ_STEP = 3e-12
READ_STEP_FF_0C = 2e-12


def read_step(conditions):
    """Largest time step of the read deck at a corner."""
    return READ_STEP_FF_0C if conditions["name"] == "ff_0c" else READ_STEP

PHASES = ("ph0", "ph90", "ph180", "ph270")

# The bench's write phases are out of quadrature: ph90 and ph270 arrive this late against ph0 and ph180
PHASE_ERROR = 3e-12

# Strobe periods of the drive comparison, and the edges averaged at its end
DRIVE_PERIODS = 12
DRIVE_EDGES = 4


def bits_of(code, width):
    return [(code >> index) & 1 for index in range(width)]


def check_codes(codes):
    """The trained codes as plain ints, or an error naming the one that is missing or out of range."""
    limits = {"delay_code": (0, 255), "trim_rise": (-63, 63), "trim_fall": (-63, 63), "vref_code": (0, 63)}
    checked = {}
    for name, (low, high) in limits.items():
        if name not in codes:
            raise ValueError("trained codes lack %s" % name)
        value = codes[name]
        if isinstance(value, bool) or int(value) != value or not low <= value <= high:
            raise ValueError("%s = %r is not an integer from %d to %d" % (name, value, low, high))
        checked[name] = int(value)
    return checked


def supplies(names):
    """A supply rail and one ammeter a block, so energy is counted block by block."""
    text = "Vsupply vdd 0 {vdd}\nVmem vmem 0 {vmem}\n"
    for name in names:
        text += "Vi%s vdd vdd_%s 0\n" % (name, name)
    return text


def run_deck(deck, name, folder):
    """Run one deck, and again where ASAP7 stops it for a known reason.

    A failed operating point (the delay line's zero-biased varactors, at ff_0c) is run again from
    zero with uic. A run that stops on "timestep too small" (the write and read decks at a
    3 or 4 ps maximum step at ff_0c) is run again at each shorter step of RETRY_STEPS until one passes.
    """
    steps = [float(step) * 1e-12 for step in re.findall(r"^tran \S+ \S+ 0 ([0-9.]+)p", deck, flags=re.MULTILINE)]
    if len(steps) != 1:
        raise ngspice.SimulationError("deck %s has no single tran line" % name)
    retries = [step for step in RETRY_STEPS if step < steps[0] - 1e-15]
    while True:
        try:
            return ngspice.run(deck, name, folder)
        except ngspice.SimulationError as error:
            text = str(error).lower()
            if "timestep too small" not in text:
                raise
            if "initial timepoint" in text and " uic" not in deck:
                print("%s has no operating point, run again from zero" % name, flush=True)
                deck = re.sub(r"^(tran \S+ \S+ 0 \S+)$", r"\g<1> uic", deck, flags=re.MULTILINE)
            elif retries:
                step = retries.pop(0)
                print("%s stopped on its time step, run again at %g ps" % (name, step * 1e12), flush=True)
                deck = re.sub(r"^(tran \S+ \S+ 0 )[0-9.]+p", r"\g<1>%gp" % (step * 1e12), deck, flags=re.MULTILINE)
            else:
                raise


def run_decks(jobs, label, workers=3, judge=None):
    """Run (deck, name, folder) jobs side by side, at most workers at once; returns the logs by name.

    judge(name, log), where given, runs on each deck as it ends. The first deck that fails, or that
    judge rejects, kills the decks still running, because the bench has failed already.
    """
    logs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {pool.submit(run_deck, deck, name, folder): name for deck, name, folder in jobs}
        try:
            for run in as_completed(runs):
                name = runs[run]
                logs[name] = run.result()
                if judge:
                    judge(name, logs[name])
                print("%s: %s done" % (label, name), flush=True)
        except BaseException:
            # Kill the decks still running; leaving the pool waits for them, so the failure is the bench's last line
            pool.shutdown(wait=False, cancel_futures=True)
            ngspice.stop_all()
            raise
    return {name: logs[name] for _, name, _ in jobs}


def vref_level(vdd, code):
    """The Vref tap of a code: 64 taps from 0.25 to 0.75 VDD."""
    return vdd * (0.25 + 0.5 * code / 63)


# The read eye's centre, VMEM/2, for a memory supply within 5 % of 0.70 V, with 10 mV either side
USABLE_VREF = (0.32, 0.38)


def usable_taps(vdd):
    """The Vref taps at both ends of the usable range at a controller supply: the highest tap at or
    under its low end and the lowest at or over its high end."""
    low, high = USABLE_VREF
    codes = [code for code in range(64) if vref_level(vdd, code) <= low + 1e-9]
    upper = [code for code in range(64) if vref_level(vdd, code) >= high - 1e-9]
    if not codes or not upper:
        raise ValueError("the taps at %.3f V do not span %.2f to %.2f V" % (vdd, low, high))
    return codes[-1], upper[0]


def include_levels():
    return "".join(".include %s\n" % (ngspice.ROOT / "spice" / name) for name in ("zss_wrpath.sp", "zss_rdpath.sp"))


def include_bench():
    models = "".join(ngspice.bench_model(name) for name in ("chan_3line", "mem_die", "dly_input", "flop_output"))
    return models + kitcells.include(names=(kitcells.FLOP, RCLK_ROOT))


def control(stop, vectors, name, step=MAX_STEP, uic=False):
    # Zero-biased varactors of the delay line need a shunt for the operating point
    return (".option rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "tran 0.5p %gp 0 %gp%s\nwrdata %s.dat %s\n%s.endc\n.end\n"
            % (stop * 1e12, step * 1e12, " uic" if uic else "", name, " ".join(vectors), ngspice.CONTROL_END))


def vref_start(conditions, code, instance, folder, load=0.0):
    """.ic lines that start every node of a zss_vref instance at its operating point for a code.

    The ladder charges its decoupling capacitor with a 9 ns time constant, so a deck that starts
    from zero, or sets only the output, holds Vref millivolts under its tap for its whole run. The
    operating point comes from a deck of the ladder alone, whose code lines are driven as the lane's,
    with load (amperes) drawn from its output where the deck's slicers draw a steady current.
    """
    deck = "* vref operating point\n" + ngspice.preamble(conditions) + ngspice.bench_model("flop_output")
    deck += "Vsupply vdd 0 {vdd}\n" + held_code("v", code, 6)
    deck += "xvref v5 v4 v3 v2 v1 v0 vref vdd 0 zss_vref\nIload vref 0 DC %.6g\n" % load
    deck += ".control\nop\nprint all\n%s.endc\n.end\n" % ngspice.CONTROL_END
    log = ngspice.run(deck, "vref_start", folder)
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(xvref\.[\w.#]+|vref)\s*=\s*([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "vref" not in values or not any(key.startswith("xvref.") for key in values):
        raise ngspice.SimulationError("the Vref operating point deck printed no ladder nodes")
    target = vref_level(conditions["vdd"], code)
    if abs(values["vref"] - target) > 1e-3:
        raise ngspice.SimulationError("Vref code %d sits at %.4f V, not at its tap %.4f V" % (code, values["vref"], target))
    nodes = {key[len("xvref."):]: value for key, value in values.items() if key.startswith("xvref.")}
    outside = instance.rsplit(".", 1)[0] + "." if "." in instance else ""
    lines = [".ic v(%s.%s)=%.6g" % (instance, node, value) for node, value in sorted(nodes.items())
             if "#" not in node]
    lines.append(".ic v(%svref)=%.6g" % (outside, values["vref"]))
    return "\n".join(lines) + "\n"


def vref_hold(level, release, node="vref"):
    """A bench source that holds Vref at level through a 10 ohm switch until release, then lets go.

    Started from zero, the blocks pull Vref about 8 mV under its tap, and the ladder takes nanoseconds
    to bring it back. The product's ladder has settled long before a read, so the hold stands for that
    time and lets go before the first strobe edge. With the hold, the read deck at ff_0c also finds
    the operating point that it missed without one.
    """
    if not release > 0 or not level > 0:
        raise measure.MeasurementError("a Vref hold needs a positive level and release time")
    return ("Vhold vref_hold 0 {0:g}\n".format(level)
            + pwl_line("holdctl", "hold", [(0.0, 1.0), (release, 1.0), (release + 10e-12, 0.0)])
            + "Shold vref_hold %s hold 0 vref_switch\n" % node
            + ".model vref_switch sw vt=0.5 vh=0.05 ron=10 roff=1e12\n")


def slicer_start(instances, level, vdd):
    """.ic lines for the input gates of slicers on Vref, which would otherwise take their charge from
    Vref's decoupling capacitor when a deck starts from zero (calb low opens the calibration gate)."""
    return "".join(".ic v(%s.ref_gate)=%g v(%s.data_gate)=%g v(%s.calb)=%g\n"
                   % (instance, level, instance, level, instance, vdd) for instance in instances)


def held(node, high):
    """A static control from the output stage of the logic's flop, its input held at the other level.

    The nodeset is needed: without it the read deck's operating point fails at ss_0c, gmin and
    source stepping both stalling in the delay line's varactors.
    """
    level, other = ("{vdd}", "0") if high else ("0", "{vdd}")
    return "Vh%s %s_in 0 %s\nXh%s %s_in %s vdd 0 flop_output\n.nodeset v(%s)=%s\n" % (
        node, node, other, node, node, node, node, level)


def held_code(prefix, code, width, cell=True):
    """Static code lines prefix0 (LSB) upward, from flop outputs or from 100 ohm bench sources."""
    text = ""
    for index, bit in enumerate(bits_of(code, width)):
        node = "%s%d" % (prefix, index)
        text += held(node, bit) if cell else level_line(node, node, "{vdd}" if bit else "0")
    return text


def held_trim(sign_node, prefix, trim):
    """A slicer trim as sign and six-bit magnitude; a negative trim (the logic's bit 6) sets tsign."""
    return held(sign_node, trim < 0) + held_code(prefix, abs(trim), 6)


def write_sources(conditions, data, stop, ammeters=True):
    """Bench phases at 2 GHz (ph0 rising at START, ph90 and ph270 PHASE_ERROR late) and the nibbles
    launched from ph180.

    With ammeters, each phase reaches the DQ serialiser through its own ammeter (phN_dq) and the
    two WDQS serialisers through another (phN_wdqs), so the charge drawn by each can be counted.
    """
    vdd = conditions["vdd"]
    text = ""
    for index, name in enumerate(PHASES):
        first = START + index * UI - PHASE_PERIOD + (PHASE_ERROR if index % 2 else 0.0)
        text += pwl_line(name, name, pwl_clock(PHASE_PERIOD, first, stop, 0.0, vdd, SOURCE_EDGE), series=100)
        if ammeters:
            text += "Vc%s_dq %s %s_dq 0\nVc%s_wdqs %s %s_wdqs 0\n" % (name, name, name, name, name, name)

    # Bit 4n+k goes in window k of phase cycle n
    nibbles = len(data) // 4
    launch = START - 2 * UI + NIBBLE_LAUNCH
    for lane_bit in range(4):
        stream = [data[4 * nibble + lane_bit] for nibble in range(nibbles)]
        points = pwl_bits(stream, PHASE_PERIOD, launch, 0.0, vdd, SOURCE_EDGE)
        text += pwl_line("d%d" % lane_bit, "d%d" % lane_bit, points, series=100)
    return text


# Driver code lines, pull-up then pull-down: eight whole legs, then the 1/2, 1/4 and 1/8 legs
DRIVER_NODES = " ".join(["pu%d" % leg for leg in range(8)] + ["puf2", "puf1", "puf0"]
                        + ["pd%d" % leg for leg in range(8)] + ["pdf2", "pdf1", "pdf0"])
DUTY_NODES = "dsign dm3 dm2 dm1 dm0"
DRIVER_CODE_MAX = 71
DUTY_CODE_MAX = 15

# The logic's reset values: six legs each way and no duty trim
RESET_DRIVE = {"up": 48, "down": 48, "duty": 0}


def leg_selects(code):
    """The eleven select levels of a driver code in eighths of a leg: code // 8 whole legs as a
    thermometer from leg 0, then the 1/2, 1/4 and 1/8 legs from the code's bits 2, 1 and 0."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= DRIVER_CODE_MAX:
        raise ValueError("driver code %r is not an integer from 0 to %d" % (code, DRIVER_CODE_MAX))
    code = int(code)
    return [leg < code >> 3 for leg in range(8)] + [bool(code >> bit & 1) for bit in (2, 1, 0)]


def check_drive(drive):
    """The write side's codes (pull-up, pull-down, duty) as plain ints, or an error naming the bad one."""
    checked = {}
    for name, low, high in (("up", 0, DRIVER_CODE_MAX), ("down", 0, DRIVER_CODE_MAX),
                            ("duty", -DUTY_CODE_MAX, DUTY_CODE_MAX)):
        if name not in drive:
            raise ValueError("write codes lack %s" % name)
        value = drive[name]
        if isinstance(value, bool) or int(value) != value or not low <= value <= high:
            raise ValueError("%s = %r is not an integer from %d to %d" % (name, value, low, high))
        checked[name] = int(value)
    return checked


def held_drive(drive):
    """Driver and duty code lines from the logic's flops."""
    drive = check_drive(drive)
    levels = leg_selects(drive["up"]) + leg_selects(drive["down"])
    text = "".join(held(node, level) for node, level in zip(DRIVER_NODES.split(), levels))
    magnitude = abs(drive["duty"])
    text += held("dsign", drive["duty"] < 0)
    return text + "".join(held("dm%d" % bit, bool(magnitude >> bit & 1)) for bit in (3, 2, 1, 0))


def write_statics(drive):
    return held("oe", True) + held("one", True) + held("zero", False) + held_drive(drive)


# Write lane

def write_deck(conditions, drive, data, neighbour_a, neighbour_b):
    vdd = conditions["vdd"]
    stop = START + (len(data) + 6) * UI
    deck = "* write lane\n" + ngspice.preamble(conditions) + include_bench() + include_levels()
    deck += supplies(["ser_dq", "drv_dq", "ser_wdqs", "drv_wdqs"])
    deck += write_sources(conditions, data, stop) + write_statics(drive)

    # DQ and the write strobe pair
    selects = "%s oe %s" % (DUTY_NODES, DRIVER_NODES)
    deck += ("xdq d0 d1 d2 d3 ph0_dq ph90_dq ph180_dq ph270_dq %s dq_pad vdd_ser_dq vdd_drv_dq 0 zss_wrpath\n"
             "xwdqst one zero one zero ph0_wdqs ph90_wdqs ph180_wdqs ph270_wdqs %s wdqs_t_pad "
             "vdd_ser_wdqs vdd_drv_wdqs 0 zss_wrpath\n"
             "xwdqsc zero one zero one ph0_wdqs ph90_wdqs ph180_wdqs ph270_wdqs %s wdqs_c_pad "
             "vdd_ser_wdqs vdd_drv_wdqs 0 zss_wrpath\n" % (selects, selects, selects))

    # The duty detector idles on the strobe pads, its clock held low
    deck += "xdet wdqs_t_pad wdqs_c_pad %s det_q vdd 0 zss_dcdet\n" % " ".join(["zero"] * 10)

    # Neighbours from bench drivers, one aligned and one half a UI late
    deck += pwl_line("na", "na", pwl_bits(neighbour_a, UI, neighbour_start(0), 0.0, vdd, NEIGHBOUR_EDGE), series=50)
    deck += pwl_line("nb", "nb", pwl_bits(neighbour_b, UI, neighbour_start(1), 0.0, vdd, NEIGHBOUR_EDGE), series=50)

    # Interposer and memory die pads
    deck += ("xline dq_pad na nb dq_far na_far nb_far chan_3line\n"
             "xwdqs_t wdqs_t_pad wdqs_t_far chan_1line\nxwdqs_c wdqs_c_pad wdqs_c_far chan_1line\n"
             "xrx_dq dq_far mem_die_rx\nxrx_na na_far mem_die_rx\nxrx_nb nb_far mem_die_rx\n"
             "xrx_t wdqs_t_far mem_die_rx\nxrx_c wdqs_c_far mem_die_rx\n")
    vectors = ["v(dq_far)", "v(wdqs_t_far)", "v(wdqs_c_far)", "v(dq_pad)",
               "i(viser_dq)", "i(vidrv_dq)", "i(viser_wdqs)", "i(vidrv_wdqs)"]
    vectors += ["i(vc%s_%s)" % (name, side) for name in PHASES for side in ("dq", "wdqs")]
    return deck + control(stop, vectors, "write"), stop


def neighbour_start(index):
    """Time at which bit 0 of neighbour a (index 0) or b (index 1) starts at its bench source."""
    return START + 50e-12 + index * UI / 2


def charging_energy(times, current, volts, start, stop):
    """Energy that a CMOS buffer on a rail of volts spends to push this current into its load.

    Only the charge that flows in counts: over whole cycles the net v*i of a capacitive input is
    near zero because the charge comes back, while a buffer draws every charge from its rail and
    dumps it to ground.
    """
    times, current = np.asarray(times, dtype=float), np.asarray(current, dtype=float)
    if current.shape != times.shape:
        raise measure.MeasurementError("current needs one value for each time")
    return measure.energy(times, np.clip(current, 0.0, None), volts, start, stop)


def judge_write(table, conditions, data, neighbours):
    times = table["time"]
    vdd, vmem = conditions["vdd"], conditions["vmem"]

    # Memory die samples DQ half a UI after each WDQS crossing
    strobe = table["v(wdqs_t_far)"] - table["v(wdqs_c_far)"]
    instants = measure.crossings(times, strobe, 0.0) + WDQS_SAMPLE_DELAY
    instants = instants[(instants > START + 4 * UI) & (instants < START + (BITS - 1) * UI)]
    received = (measure.sample(times, table["v(dq_far)"], instants) > vmem / 2).astype(int)
    shift, errors, compared = measure.compare_bits(received, PATTERN)
    labels = np.tile(PATTERN, len(received) // 127 + 2)[shift:shift + len(received)]
    inner = slice(2, len(instants) - 2)
    height, width, centre = measure.eye(times, table["v(dq_far)"], instants[inner], labels[inner], vmem / 2, UI)

    # Energy over whole bits, write strobe and its phases shared by nine bits
    first, last = instants[2], instants[-3]
    count = len(instants) - 5
    own = sum(measure.energy(times, table[name], vdd, first, last) for name in ("i(viser_dq)", "i(vidrv_dq)"))
    shared = sum(measure.energy(times, table[name], vdd, first, last) for name in ("i(viser_wdqs)", "i(vidrv_wdqs)"))
    clock = sum(charging_energy(times, table["i(vc%s_dq)" % name], vdd, first, last)
                + charging_energy(times, table["i(vc%s_wdqs)" % name], vdd, first, last) / 9 for name in PHASES)
    figures = {
        "write_errors": errors,
        "write_bits": compared,
        "write_eye_height_mv": height * 1e3,
        "write_eye_width_ui": width,
        "write_sample_offset_ps": centre * 1e12,
        "write_energy_pj": (own + shared / 9) / count * 1e12,
        "clock_energy_pj": clock / count * 1e12,
    }
    waveforms = {
        "times": times,
        "far_end": table["v(dq_far)"],
        "pad": table["v(dq_pad)"],
        "ui": UI,
        "threshold": vmem / 2,
        "instants": instants,
        "victim": {"bits": np.asarray(data), "start": START},
        "neighbours": [{"bits": np.asarray(bits), "start": neighbour_start(index)}
                       for index, bits in enumerate(neighbours)],
    }
    return figures, waveforms


# Driver alone into the model's fixed load

def driver_deck(conditions, drive, data, load):
    """ser4 and the driver at the lane's codes, phases and nibbles as in the write lane, into load("pad")."""
    stop = START + (len(data) + 6) * UI
    deck = "* driver alone\n" + ngspice.preamble(conditions) + include_bench() + include_levels()
    deck += supplies(["ser", "drv"])
    deck += write_sources(conditions, data, stop, ammeters=False) + write_statics(drive)
    deck += "xdq d0 d1 d2 d3 ph0 ph90 ph180 ph270 %s oe %s pad vdd_ser vdd_drv 0 zss_wrpath\n" % (DUTY_NODES,
                                                                                            DRIVER_NODES)
    deck += load("pad")
    return deck + control(stop, ["v(pad)"], "driver"), stop


# Read lane

# The routed logic's load on a lane's rclk input: the clock tree's root buffer, which the flow's clock
# tree synthesis makes a BUFx24 on every lane, and the extracted wire from the port to it, at most
# 2.6 fF in the routed byte, taken as 3 fF and spread with the corner's capacitance. The flow row
# rclk_routed_load holds the routed load (pin and wire) within this one's 5.2 fF.
RCLK_ROOT = "BUFx24_ASAP7_75t_R"
RCLK_WIRE = 3e-15


def rclk_load(node):
    """The routed logic on one lane's rclk: its root buffer's input behind the extracted wire."""
    return "Crclk_wire %s 0 {%gf*cscale}\nxrclk_root %s vdd 0 rclk_tree %s\n" % (node, RCLK_WIRE * 1e15, node,
                                                                                RCLK_ROOT)


def read_blocks(drive, codes, cell=True):
    """The controller's read side: pad, strobe receiver, its load, and one bit's read path."""
    text = held("lclk", False) + held("cal", False) + held("en", True) + held("zero", False) + held("din", False)
    text += held_code("c", codes["delay_code"], 8, cell) + held_code("v", codes["vref_code"], 6)
    text += held_trim("rsign", "r", codes["trim_rise"]) + held_trim("fsign", "f", codes["trim_fall"])
    text += held_drive(drive)

    # High-Z driver on the DQ pad
    text += "xdrv din zero %s dq_pad vdd_drv 0 zss_drv\n" % DRIVER_NODES

    # Strobe receiver with the other eight delay lines as loads
    text += "xdqsrx rdqs_t_pad rdqs_c_pad lclk cal en strobe strobeb vdd_dqsrx 0 zss_dqsrx\n"
    for index in range(LOAD_STAGES):
        text += "xload%d strobe load%d vdd_load 0 dly_input\n" % (index, index)
    text += "xpath dq_pad strobe c0 c1 c2 c3 c4 c5 c6 c7 v5 v4 v3 v2 v1 v0 cal\n"
    text += "+ rsign r5 r4 r3 r2 r1 r0 fsign f5 f4 f3 f2 f1 f0 rstb q0 q1 q2 q3 rclk\n"
    text += "+ vdd_dly vdd_vref vdd_slicer vdd_div vdd_des 0 zss_rdpath\n"

    # The word-side flops' D pins, their clocks held low so the master latch is open
    for index in range(4):
        text += "xflop%d 0 q%d qn%d vdd 0 DFFHQNx1_ASAP7_75t_R\n" % (index, index, index)
    return text + rclk_load("rclk")


def memory_die(conditions, data, neighbour_a, neighbour_b, stop):
    """RDQS edge-aligned from the memory die, DQ and neighbours later by the bench skew, through the lines."""
    vmem = conditions["vmem"]
    skew = READ_SKEW_UI * UI
    clock = pwl_clock(STROBE, START, stop, 0.0, vmem, 20e-12)
    text = pwl_line("rt", "rdqs_t_data", clock) + pwl_line("rc", "rdqs_c_data", [(t, vmem - v) for t, v in clock])
    text += pwl_line("dq", "dq_data", pwl_bits(data, UI, skew, 0.0, vmem, 20e-12))
    text += pwl_line("na", "na_data", pwl_bits(neighbour_a, UI, skew, 0.0, vmem, 20e-12))
    text += pwl_line("nb", "nb_data", pwl_bits(neighbour_b, UI, skew + UI / 2, 0.0, vmem, 20e-12))
    text += ("xmdq dq_data dq_far mem_die_drv\nxmna na_data na_far mem_die_drv\nxmnb nb_data nb_far mem_die_drv\n"
             "xmrt rdqs_t_data rdqs_t_far mem_die_drv\nxmrc rdqs_c_data rdqs_c_far mem_die_drv\n"
             "xline dq_pad na_pad nb_pad dq_far na_far nb_far chan_3line\n"
             "xrdqs_t rdqs_t_pad rdqs_t_far chan_1line\nxrdqs_c rdqs_c_pad rdqs_c_far chan_1line\n")
    return text


def reset_release(conditions):
    """The divider's reset from a flop output, released before the preamble."""
    vdd = conditions["vdd"]
    points = [(0.0, vdd), (START / 2, vdd), (START / 2 + SOURCE_EDGE, 0.0)]
    return pwl_line("rstb", "rstb_in", points) + "Xhrstb rstb_in rstb vdd 0 flop_output\n"


def read_deck(conditions, codes, drive, data, neighbour_a, neighbour_b, stop, folder):
    deck = "* read lane\n" + ngspice.preamble(conditions) + include_bench() + include_levels()
    deck += supplies(["drv", "dqsrx", "load", "dly", "vref", "slicer", "div", "des"])
    deck += read_blocks(drive, codes) + reset_release(conditions)
    deck += memory_die(conditions, data, neighbour_a, neighbour_b, stop)

    # Start Vref at its tap: where the operating point fails and the run starts from zero, the ladder
    # charges its decoupling capacitor for longer than the whole run
    level = vref_level(conditions["vdd"], codes["vref_code"])
    deck += vref_start(conditions, codes["vref_code"], "xpath.xvref", folder)
    deck += vref_hold(level, VREF_RELEASE, "xpath.vref")
    deck += slicer_start(("xpath.xrise", "xpath.xfall"), level, conditions["vdd"])
    vectors = ["v(dq_pad)", "v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(xpath.clk)", "v(xpath.clkb)", "v(xpath.master)",
               "v(xpath.div)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(xpath.vref)"]
    vectors += ["i(vi%s)" % name for name in ("drv", "dqsrx", "load", "dly", "vref", "slicer", "div", "des")]
    return deck + control(stop, vectors, "read", read_step(conditions))


def vref_at_first_instant(table, conditions, code):
    """Vref less its tap at the first rising crossing of slicer R's clock."""
    times = table["time"]
    instants = measure.crossings(times, table["v(xpath.clk)"], conditions["vdd"] / 2, +1)
    instants = instants[instants > START]
    if not instants.size:
        raise measure.MeasurementError("the read deck's slicer clock never rises")
    return float(measure.sample(times, table["v(xpath.vref)"], instants[:1])[0]) - vref_level(conditions["vdd"], code)


def setup_hold(times, signal, reference, instants):
    """Least setup and hold of a signal against its reference at the sampling instants, in seconds.

    Setup runs from the last crossing of the two before an instant, hold to the next crossing after
    it; PRBS7 holds a level for at most seven bits, so crossings are looked for within eight UI.
    """
    signal = np.asarray(signal, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if reference.shape != signal.shape:
        raise measure.MeasurementError("reference needs one value for each sample of the signal")
    return measure.margins(measure.crossings(times, signal - reference, 0.0), instants, 8 * UI)


def judge_read(table, conditions):
    times = table["time"]
    vdd, vmem = conditions["vdd"], conditions["vmem"]

    # Each 1:2 stage output is read a quarter of a divided period after its capture edge
    streams = []
    for output, clock, direction in (("v(q0)", "v(xpath.master)", +1), ("v(q2)", "v(xpath.master)", -1),
                                      ("v(q1)", "v(xpath.div)", +1), ("v(q3)", "v(xpath.div)", -1)):
        edges = measure.crossings(times, table[clock], vdd / 2, direction)
        edges = edges[(edges > START + 4 * STROBE) & (edges < times[-1] - PHASE_PERIOD / 4)]
        values = measure.sample(times, table[output], edges + PHASE_PERIOD / 4) > vdd / 2
        streams.append((edges, values.astype(int)))
    received = measure.interleave(streams)
    shift, errors, compared = measure.compare_bits(received, PATTERN)

    # Setup and hold at the slicers over the bits compared: a stage takes a slicer's bit half a strobe
    # period after the slicer samples, so the instants run from a strobe period before the first capture
    first_capture = min(edges[0] for edges, _ in streams)
    last_capture = max(edges[-1] for edges, _ in streams)
    windows = []
    for clock in ("v(xpath.clk)", "v(xpath.clkb)"):
        instants = measure.crossings(times, table[clock], vdd / 2, +1)
        instants = instants[(instants > first_capture - STROBE) & (instants < last_capture)]
        windows.append(setup_hold(times, table["v(dq_pad)"], table["v(xpath.vref)"], instants))

    # Read eye at the controller pad, labelled by the bits sent
    skew = READ_SKEW_UI * UI
    pad = table["v(dq_pad)"]
    sent = np.tile(PATTERN, 3)
    count = int((times[-1] - 2 * UI) / UI)
    centres = skew + (np.arange(count) + 0.5) * UI + 30e-12
    keep = (centres > START + 4 * UI) & (centres < times[-1] - 2 * UI)
    height, width, _ = measure.eye(times, pad, centres[keep], sent[:count][keep], vmem / 2, UI)

    # Energy of this bit, strobe receiver shared by nine bits; the other lines' inputs are theirs
    first, last = START + 8 * UI, times[-1] - 2 * UI
    bits = (last - first) / UI
    own = sum(measure.energy(times, table["i(vi%s)" % name], vdd, first, last)
              for name in ("drv", "dly", "vref", "slicer", "div", "des"))
    shared = measure.energy(times, table["i(vidqsrx)"], vdd, first, last)
    return {
        "read_errors": errors,
        "read_bits": compared,
        "read_setup_ps": float(min(setup for setup, _ in windows)) * 1e12,
        "read_hold_ps": float(min(hold for _, hold in windows)) * 1e12,
        "read_eye_width_ui": width,
        "read_eye_height_mv": height * 1e3,
        "read_energy_pj": (own + shared / 9) / bits * 1e12,
    }


# Cell drive against bench drive of the delay code (V4)

def drive_deck(conditions, code):
    """Two loaded delay lines on one strobe receiver at one code, one coded from flop outputs, one via 100 ohm."""
    vdd = conditions["vdd"]
    stop = START + DRIVE_PERIODS * STROBE
    deck = "* delay code drive\n" + ngspice.preamble(conditions) + include_bench()
    deck += supplies(["dqsrx", "load", "dly", "slicer", "div"])
    deck += held("lclk", False) + held("cal", False) + held("en", True) + held("zero", False)
    deck += level_line("vref", "vref", "{vdd/2}") + level_line("din", "din", "0")
    deck += pwl_line("rstb", "rstb", [(0.0, 0.0), (START / 2, 0.0), (START / 2 + SOURCE_EDGE, vdd)], series=100)

    # Receiver, seven line inputs, and the two loaded lines
    deck += "xdqsrx rdqs_t_pad rdqs_c_pad lclk cal en strobe strobeb vdd_dqsrx 0 zss_dqsrx\n"
    for index in range(LOAD_STAGES - 1):
        deck += "xload%d strobe load%d vdd_load 0 dly_input\n" % (index, index)
    for side, cell in (("cell", True), ("bench", False)):
        deck += held_code("%s_c" % side, code, 8, cell)
        lines = ("xdly_{s} strobe {c} clk_{s} clkb_{s} vdd_dly 0 zss_dly\n"
                 "xrise_{s} din vref clk_{s} cal zero zero zero zero zero zero zero rise_{s} riseb_{s} "
                 "vdd_slicer 0 zss_slicer\n"
                 "xfall_{s} din vref clkb_{s} cal zero zero zero zero zero zero zero fall_{s} fallb_{s} "
                 "vdd_slicer 0 zss_slicer\n"
                 "xdiv_{s} clk_{s} clkb_{s} rstb div_{s} divb_{s} master_{s} masterb_{s} rclk_{s} vdd_div 0 zss_div2\n")
        deck += lines.format(s=side, c=" ".join("%s_c%d" % (side, index) for index in range(8)))

    # Memory die strobe through its lines
    vmem = conditions["vmem"]
    clock = pwl_clock(STROBE, START, stop, 0.0, vmem, 20e-12)
    deck += pwl_line("rt", "rdqs_t_data", clock) + pwl_line("rc", "rdqs_c_data", [(t, vmem - v) for t, v in clock])
    deck += ("xmrt rdqs_t_data rdqs_t_far mem_die_drv\nxmrc rdqs_c_data rdqs_c_far mem_die_drv\n"
             "xrdqs_t rdqs_t_pad rdqs_t_far chan_1line\nxrdqs_c rdqs_c_pad rdqs_c_far chan_1line\n")
    return deck + control(stop, ["v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(clk_cell)", "v(clk_bench)"], "drive")


def judge_drive(table, conditions):
    """Strobe delay from the RDQS pad to each line's rising clock over the last edges, and cell less bench."""
    times = table["time"]
    vdd = conditions["vdd"]
    pad = measure.crossings(times, table["v(rdqs_t_pad)"] - table["v(rdqs_c_pad)"], 0.0, +1)
    starts = pad[-DRIVE_EDGES - 2:-2]
    delays = {}
    for side in ("cell", "bench"):
        clock = measure.crossings(times, table["v(clk_%s)" % side], vdd / 2, +1)
        delays[side] = float(np.mean(measure.paired_delays(pad, clock, starts)))
    return {
        "v4_strobe_delay_ps": delays["cell"] * 1e12,
        "v4_delay_change_ps": (delays["cell"] - delays["bench"]) * 1e12,
    }


# The whole lane

def run_lane(conditions, folder, codes, drive, load):
    """Run the transistor lane at the trained codes and the driver alone into load; return lane_result.

    lane_result holds "figures" (what the lane measured, by name), "write" (the write run's far-end
    and pad waveforms on "times", the bits of the victim and of neighbours a and b with the "start"
    of bit 0, bit k starting at start + k*ui, and the die's sampling instants) and "driver" (the
    driver-alone pad waveform into the fixed load, its bits and start). The victim's start is the
    ph0 edge that opens bit 0; a neighbour's is the centre of its bench source's first edge.
    """
    codes = check_codes(codes)
    drive = check_drive(drive)
    print("lane codes: delay %(delay_code)d, trim rise %(trim_rise)d, trim fall %(trim_fall)d, "
          "vref %(vref_code)d" % codes + ", driver up %(up)d and down %(down)d eighths, duty %(duty)d" % drive,
          flush=True)
    data = np.tile(PATTERN, 2)[:BITS]
    neighbour_a = np.tile(prbs7(127, seed=0x25), 2)[:BITS + 24]
    neighbour_b = np.tile(prbs7(127, seed=0x5A), 2)[:BITS + 24]

    # The memory die sends on past the end of the read run, so every captured bit is a real one
    write, _ = write_deck(conditions, drive, data, neighbour_a, neighbour_b)
    stop = START + BITS * UI
    read = read_deck(conditions, codes, drive, np.tile(PATTERN, 2)[:BITS + 24], neighbour_a, neighbour_b, stop,
                     folder / "read" / "vref")
    driver, _ = driver_deck(conditions, drive, data, load)
    drive = drive_deck(conditions, codes["delay_code"])

    # Longest decks first, three at a time
    run_decks([(deck, name, folder / name) for deck, name in
               ((write, "write"), (read, "read"), (driver, "driver"), (drive, "drive"))], "lane deck")

    figures, waveforms = judge_write(ngspice.read_table(folder / "write" / "write.dat"), conditions, data,
                                     (neighbour_a, neighbour_b))
    table = ngspice.read_table(folder / "read" / "read.dat")
    figures.update(judge_read(table, conditions))
    figures["read_vref_first_mv"] = vref_at_first_instant(table, conditions, codes["vref_code"]) * 1e3
    print("lane read: Vref is %+.3f mV from its tap at the first sampling instant" % figures["read_vref_first_mv"],
          flush=True)
    figures.update(judge_drive(ngspice.read_table(folder / "drive" / "drive.dat"), conditions))
    figures["energy_pj"] = figures["write_energy_pj"] + figures["read_energy_pj"] + figures["clock_energy_pj"]
    table = ngspice.read_table(folder / "driver" / "driver.dat")
    alone = {"times": table["time"], "pad": table["v(pad)"], "bits": data, "start": START, "ui": UI}
    return {"figures": figures, "write": waveforms, "driver": alone}
