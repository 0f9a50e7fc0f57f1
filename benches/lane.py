#!/usr/bin/env python3
# PRBS7 lane at one corner

import resource
from concurrent.futures import ThreadPoolExecutor
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zss import measure, ngspice  # noqa: E402
from zss.driver import pick_legs  # noqa: E402
from zss.prbs import prbs7  # noqa: E402
from zss.stimulus import level_line, pwl_bits, pwl_clock, pwl_line  # noqa: E402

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
SOURCE_EDGE = 12e-12
NEIGHBOUR_EDGE = 20e-12
DELAY_CODES = [0, 64, 128, 192, 255]

# Each code is held long enough for one edge to cross the whole line
CODE_WINDOW = 6 * STROBE
VREF_CODE = 32
LOAD_STAGES = 8


def bits_of(code, width):
    return [(code >> index) & 1 for index in range(width)]


def supplies(names):
    """A supply rail and one ammeter a block, so energy is counted block by block."""
    text = "Vsupply vdd 0 {vdd}\nVmem vmem 0 {vmem}\n"
    for name in names:
        text += "Vi%s vdd vdd_%s 0\n" % (name, name)
    return text


def include_levels():
    return "".join(".include %s\n" % (ngspice.ROOT / "spice" / name) for name in ("zss_wrpath.sp", "zss_rdpath.sp"))


def include_bench():
    return ngspice.bench_model("chan_3line") + ngspice.bench_model("mem_die") + ngspice.bench_model("dly_input")


def control(stop, vectors, name):
    # Zero-biased varactors of the delay line need a shunt for the operating point
    return (".option rshunt=1e9\n.control\nset wr_singlescale\nset wr_vecnames\n"
            "tran 0.5p %gp 0 2p\nwrdata %s.dat %s\n%s.endc\n.end\n"
            % (stop * 1e12, name, " ".join(vectors), ngspice.CONTROL_END))


# Write lane

def write_deck(conditions, legs, data, neighbour_a, neighbour_b):
    vdd = conditions["vdd"]
    stop = START + (len(data) + 6) * UI
    deck = "* write lane\n" + ngspice.preamble(conditions) + include_bench() + include_levels()
    deck += supplies(["ser_dq", "drv_dq", "ser_wdqs", "drv_wdqs"])

    # Bench phases at 2 GHz, ph0 rising at START
    for index, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        first = START + index * UI - PHASE_PERIOD
        deck += pwl_line(name, name, pwl_clock(PHASE_PERIOD, first, stop, 0.0, vdd, SOURCE_EDGE), series=100)

    # Nibbles launched from ph180, bit 4n+k in window k of phase cycle n
    nibbles = len(data) // 4
    launch = START - 2 * UI + NIBBLE_LAUNCH
    for lane_bit in range(4):
        stream = [data[4 * nibble + lane_bit] for nibble in range(nibbles)]
        points = pwl_bits(stream, PHASE_PERIOD, launch, 0.0, vdd, SOURCE_EDGE)
        deck += pwl_line("d%d" % lane_bit, "d%d" % lane_bit, points, series=100)

    # Static controls
    deck += level_line("oe", "oe", "{vdd}")
    for index in range(8):
        deck += level_line("s%d" % index, "s%d" % index, "{vdd}" if index < legs else "0")
    deck += level_line("one", "one", "{vdd}") + level_line("zero", "zero", "0")

    # DQ and the write strobe pair
    deck += ("xdq d0 d1 d2 d3 ph0 ph90 ph180 ph270 oe s0 s1 s2 s3 s4 s5 s6 s7 dq_pad vdd_ser_dq vdd_drv_dq 0 zss_wrpath\n"
             "xwdqst one zero one zero ph0 ph90 ph180 ph270 oe s0 s1 s2 s3 s4 s5 s6 s7 wdqs_t_pad vdd_ser_wdqs vdd_drv_wdqs 0 zss_wrpath\n"
             "xwdqsc zero one zero one ph0 ph90 ph180 ph270 oe s0 s1 s2 s3 s4 s5 s6 s7 wdqs_c_pad vdd_ser_wdqs vdd_drv_wdqs 0 zss_wrpath\n")

    # Neighbours from bench drivers, one aligned and one half a UI late
    serial = START + 50e-12
    deck += pwl_line("na", "na", pwl_bits(neighbour_a, UI, serial, 0.0, vdd, NEIGHBOUR_EDGE), series=50)
    deck += pwl_line("nb", "nb", pwl_bits(neighbour_b, UI, serial + UI / 2, 0.0, vdd, NEIGHBOUR_EDGE), series=50)

    # Interposer and memory die pads
    deck += ("xline dq_pad na nb dq_far na_far nb_far chan_3line\n"
             "xwdqs_t wdqs_t_pad wdqs_t_far chan_1line\nxwdqs_c wdqs_c_pad wdqs_c_far chan_1line\n"
             "xrx_dq dq_far mem_die_rx\nxrx_na na_far mem_die_rx\nxrx_nb nb_far mem_die_rx\n"
             "xrx_t wdqs_t_far mem_die_rx\nxrx_c wdqs_c_far mem_die_rx\n")
    vectors = ["v(dq_far)", "v(wdqs_t_far)", "v(wdqs_c_far)", "v(dq_pad)",
               "i(viser_dq)", "i(vidrv_dq)", "i(viser_wdqs)", "i(vidrv_wdqs)"]
    return deck + control(stop, vectors, "write"), stop


def judge_write(table, conditions):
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

    # Energy over whole bits, write strobe shared by nine bits
    first, last = instants[2], instants[-3]
    count = len(instants) - 5
    own = sum(measure.energy(times, table[name], vdd, first, last) for name in ("i(viser_dq)", "i(vidrv_dq)"))
    shared = sum(measure.energy(times, table[name], vdd, first, last) for name in ("i(viser_wdqs)", "i(vidrv_wdqs)"))
    return {
        "write_errors": errors,
        "write_bits": compared,
        "write_eye_height_mv": height * 1e3,
        "write_eye_width_ui": width,
        "write_sample_offset_ps": centre * 1e12,
        "write_energy_pj": (own + shared / 9) / count * 1e12,
    }


# Strobe path and read lane

def read_blocks(conditions, code, legs):
    """The controller's read side: pad, strobe receiver, its load, and one bit's read path."""
    text = level_line("lclk", "lclk", "0") + level_line("cal", "cal", "0") + level_line("en", "en", "{vdd}")
    text += level_line("zero", "zero", "0") + level_line("din", "din", "0")
    for index, bit in enumerate(bits_of(code, 8)):
        text += level_line("c%d" % index, "c%d" % index, "{vdd}" if bit else "0")
    for index, bit in enumerate(bits_of(VREF_CODE, 6)):
        text += level_line("v%d" % index, "v%d" % index, "{vdd}" if bit else "0")
    for index in range(8):
        text += level_line("s%d" % index, "s%d" % index, "{vdd}" if index < legs else "0")

    # High-Z driver on the DQ pad
    text += "xdrv din zero s0 s1 s2 s3 s4 s5 s6 s7 dq_pad vdd_drv 0 zss_drv\n"

    # Strobe receiver with the other eight delay lines as loads
    text += "xdqsrx rdqs_t_pad rdqs_c_pad lclk cal en strobe strobeb vdd_dqsrx 0 zss_dqsrx\n"
    for index in range(LOAD_STAGES):
        text += "xload%d strobe load%d vdd_load 0 dly_input\n" % (index, index)
    text += "xpath dq_pad strobe c0 c1 c2 c3 c4 c5 c6 c7 v5 v4 v3 v2 v1 v0 zero zero zero zero zero zero zero zero\n"
    text += "+ zero zero zero zero zero zero zero rstb q0 q1 q2 q3\n"
    text += "+ vdd_dly vdd_vref vdd_slicer vdd_div vdd_des 0 zss_rdpath\n"
    return text


def read_deck(conditions, code, legs, data, neighbour_a, neighbour_b, stop):
    vmem = conditions["vmem"]
    deck = "* read lane\n" + ngspice.preamble(conditions) + include_bench() + include_levels()
    deck += supplies(["drv", "dqsrx", "load", "dly", "vref", "slicer", "div", "des"])
    deck += read_blocks(conditions, code, legs)

    # Divider reset released before the preamble
    deck += pwl_line("rstb", "rstb", [(0.0, 0.0), (START / 2, 0.0), (START / 2 + SOURCE_EDGE, conditions["vdd"])],
                     series=100)

    # Memory die: RDQS edge-aligned, DQ and neighbours later by the bench skew
    skew = READ_SKEW_UI * UI
    deck += pwl_line("rt", "rdqs_t_data", pwl_clock(STROBE, START, stop, 0.0, vmem, 20e-12))
    deck += pwl_line("rc", "rdqs_c_data", [(t, vmem - v) for t, v in pwl_clock(STROBE, START, stop, 0.0, vmem, 20e-12)])
    deck += pwl_line("dq", "dq_data", pwl_bits(data, UI, skew, 0.0, vmem, 20e-12))
    deck += pwl_line("na", "na_data", pwl_bits(neighbour_a, UI, skew, 0.0, vmem, 20e-12))
    deck += pwl_line("nb", "nb_data", pwl_bits(neighbour_b, UI, skew + UI / 2, 0.0, vmem, 20e-12))
    deck += ("xmdq dq_data dq_far mem_die_drv\nxmna na_data na_far mem_die_drv\nxmnb nb_data nb_far mem_die_drv\n"
             "xmrt rdqs_t_data rdqs_t_far mem_die_drv\nxmrc rdqs_c_data rdqs_c_far mem_die_drv\n"
             "xline dq_pad na_pad nb_pad dq_far na_far nb_far chan_3line\n"
             "xrdqs_t rdqs_t_pad rdqs_t_far chan_1line\nxrdqs_c rdqs_c_pad rdqs_c_far chan_1line\n")
    vectors = ["v(dq_pad)", "v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(xpath.clk)", "v(xpath.master)", "v(xpath.div)",
               "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(xpath.vref)"]
    vectors += ["i(vi%s)" % name for name in ("drv", "dqsrx", "load", "dly", "vref", "slicer", "div", "des")]
    return deck + control(stop, vectors, "read")


def strobe_delays(conditions, folder):
    """Absolute delay from the RDQS pad crossing to the rising slicer's clock, at a few codes.

    The deck holds the strobe lines, the receiver with its nine loads, and one delay line loaded by
    both slicers and the divider; the DQ side is left out to keep the run short.
    """
    vdd, vmem = conditions["vdd"], conditions["vmem"]
    period = CODE_WINDOW
    stop = START + period * len(DELAY_CODES)
    deck = "* strobe path\n" + ngspice.preamble(conditions) + include_bench()
    deck += supplies(["dqsrx", "load", "dly", "slicer", "div"])
    deck += level_line("lclk", "lclk", "0") + level_line("cal", "cal", "0") + level_line("en", "en", "{vdd}")
    deck += level_line("zero", "zero", "0") + level_line("vref", "vref", "{vdd/2}") + level_line("din", "din", "0")

    # Codes stepped once a window, a strobe period before the window's first edge
    for index in range(8):
        stream = [(code >> index) & 1 for code in DELAY_CODES]
        points = pwl_bits(stream, period, START - STROBE, 0.0, vdd, SOURCE_EDGE)
        deck += pwl_line("c%d" % index, "c%d" % index, points, series=100)
    deck += pwl_line("rstb", "rstb", [(0.0, 0.0), (START / 2, 0.0), (START / 2 + SOURCE_EDGE, vdd)], series=100)

    # Strobe receiver, the byte's other line inputs, and one loaded line
    deck += "xdqsrx rdqs_t_pad rdqs_c_pad lclk cal en strobe strobeb vdd_dqsrx 0 zss_dqsrx\n"
    for index in range(LOAD_STAGES):
        deck += "xload%d strobe load%d vdd_load 0 dly_input\n" % (index, index)
    deck += ("xdly strobe c0 c1 c2 c3 c4 c5 c6 c7 clk clkb vdd_dly 0 zss_dly\n"
             "xrise din vref clk cal zero zero zero zero zero zero zero rise riseb vdd_slicer 0 zss_slicer\n"
             "xfall din vref clkb cal zero zero zero zero zero zero zero fall fallb vdd_slicer 0 zss_slicer\n"
             "xdiv clk clkb rstb div divb master masterb vdd_div 0 zss_div2\n")

    # Memory die strobe through its lines
    deck += pwl_line("rt", "rdqs_t_data", pwl_clock(STROBE, START, stop, 0.0, vmem, 20e-12))
    deck += pwl_line("rc", "rdqs_c_data", [(t, vmem - v) for t, v in pwl_clock(STROBE, START, stop, 0.0, vmem, 20e-12)])
    deck += ("xmrt rdqs_t_data rdqs_t_far mem_die_drv\nxmrc rdqs_c_data rdqs_c_far mem_die_drv\n"
             "xrdqs_t rdqs_t_pad rdqs_t_far chan_1line\nxrdqs_c rdqs_c_pad rdqs_c_far chan_1line\n")
    deck += control(stop, ["v(rdqs_t_pad)", "v(rdqs_c_pad)", "v(clk)"], "strobe")
    ngspice.run(deck, "strobe", folder)
    table = ngspice.read_table(folder / "strobe.dat")
    times = table["time"]
    pad = measure.crossings(times, table["v(rdqs_t_pad)"] - table["v(rdqs_c_pad)"], 0.0, +1)
    clock = measure.crossings(times, table["v(clk)"], vdd / 2, +1)
    return measure.paired_delays(pad, clock, [START + index * period for index in range(len(DELAY_CODES))])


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
        "read_eye_width_ui": width,
        "read_eye_height_mv": height * 1e3,
        "read_energy_pj": (own + shared / 9) / bits * 1e12,
    }


def main():
    started = time.time()
    conditions = ngspice.corner()
    folder = conditions["dir"] / "lane"
    print("lane at %s" % conditions["name"], flush=True)
    data = np.tile(PATTERN, 2)[:BITS]
    neighbour_a = np.tile(prbs7(127, seed=0x25), 2)[:BITS + 24]
    neighbour_b = np.tile(prbs7(127, seed=0x5A), 2)[:BITS + 24]

    # Driver leg count nearest 50 ohms
    legs, resistance = pick_legs(conditions, folder / "driver")
    values = [ohm for side in resistance.values() for ohm in side.values()]
    print("legs = %d" % legs)
    print("driver_rout_min_ohm = %.2f" % min(values))
    print("driver_rout_max_ohm = %.2f" % max(values))

    # Write lane, run beside the strobe centring and the read lane
    deck, _ = write_deck(conditions, legs, data, neighbour_a, neighbour_b)
    with ThreadPoolExecutor(max_workers=1) as pool:
        write_run = pool.submit(ngspice.run, deck, "write", folder / "write")

        # Strobe centring from the absolute strobe delay
        delays = strobe_delays(conditions, folder / "strobe")
        for code, delay in zip(DELAY_CODES, delays):
            print("strobe delay code %d: %.1f ps" % (code, delay * 1e12))
        targets = [READ_SKEW_UI * UI + UI / 2 + k * UI for k in range(8)]
        code = measure.nearest_code(DELAY_CODES, delays, targets)
        print("delay_code = %d" % code)

        # Read lane
        stop = START + BITS * UI
        # The memory die sends on past the end of the run, so every captured bit is a real one
        sent = np.tile(PATTERN, 2)[:BITS + 24]
        ngspice.run(read_deck(conditions, code, legs, sent, neighbour_a, neighbour_b, stop), "read", folder / "read")
        read = judge_read(ngspice.read_table(folder / "read" / "read.dat"), conditions)
        write_run.result()
    write = judge_write(ngspice.read_table(folder / "write" / "write.dat"), conditions)

    figures = dict(write)
    figures.update(read)
    figures["energy_pj"] = write["write_energy_pj"] + read["read_energy_pj"]
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
