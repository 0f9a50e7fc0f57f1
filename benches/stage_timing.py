#!/usr/bin/env python3
# Slicer to 1:2 stage timing

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from zss import ngspice  # noqa: E402
from zss.measure import MeasurementError, crossings  # noqa: E402
from zss.prbs import prbs7  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

STROBE_PERIOD = 250e-12
STROBE_START = 250e-12
RESET_RELEASE = 0.9e-9
CYCLES = 30
CHECK_FROM = 1.5e-9
VREF_CODE = 32
OVERDRIVES = (0.010, 0.350)
RECORDED = ["strobe", "strobe_b", "slicer_r", "slicer_f", "m", "mb", "q", "qb",
            "r_q0", "r_q1", "f_q0", "f_q1", "vref"]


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


def bit_errors(time, output, clock_edges, decision_edges, bits, level, delay):
    """Compare a stage output, read delay after each of its sampling edges, with the bit
    decided at the last decision edge before that sampling edge."""
    errors = checked = 0
    for edge in clock_edges:
        earlier = np.nonzero(np.asarray(decision_edges) < edge)[0]
        if not len(earlier):
            continue
        expected = bits[earlier[-1]]
        if expected is None:
            continue
        value = np.interp(edge + delay, time, output) > level
        checked += 1
        errors += int(value != bool(expected))
    return checked, errors


def data_source(name, node, times, levels):
    """A PWL data source through 100 ohm, changing with 10 ps edges at the given times."""
    points = ["0 %.6g" % levels[0]]
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        points.append("%.6g %.6g %.6g %.6g" % (when, before, when + 10e-12, after))
    return "V%s %s_source 0 pwl(%s)\nR%s %s_source %s 100\n" % (name, node, " ".join(points), name, node, node)


def build_deck(conditions, bits_r, bits_f, folder):
    vdd = conditions["vdd"]
    vref = vdd * (0.25 + 0.5 * VREF_CODE / 63)
    stop = STROBE_START + CYCLES * STROBE_PERIOD
    rises = [STROBE_START + 5e-12 + k * STROBE_PERIOD for k in range(CYCLES)]

    # each slicer's input changes in the middle of its own precharge phase
    # Both inputs start at 10 mV of overdrive. The operating point at t = 0, where slicer F
    # evaluates, did not converge at ss_0c and ff_105c with its input near 0 V.
    levels_r = [vref + (1 if b else -1) * OVERDRIVES[k % 2] for k, b in enumerate(bits_r)]
    levels_f = [vref + (1 if b else -1) * OVERDRIVES[k % 2] for k, b in enumerate(bits_f)]
    times_r = [rise - STROBE_PERIOD / 4 for rise in rises]
    times_f = [rise + STROBE_PERIOD / 4 for rise in rises]

    code = "".join("Vcode%d code%d 0 %g\n" % (b, b, vdd if (VREF_CODE >> b) & 1 else 0) for b in range(6))
    text = "* slicer to stage timing\n" + ngspice.preamble(conditions)
    text += "Vdd vdd 0 %g\nVss vss 0 0\n" % vdd
    text += "Vstrobe strobe_source 0 pulse(0 %g %g 10p 10p 115p 250p)\n" % (vdd, STROBE_START)
    text += "Vstrobe_b strobe_b_source 0 pulse(%g 0 %g 10p 10p 115p 250p)\n" % (vdd, STROBE_START)
    text += "Rstrobe strobe_source strobe 100\nRstrobe_b strobe_b_source strobe_b 100\n"
    text += "Vrstb rstb_source 0 pwl(0 0 %g 0 %g %g)\nRrstb rstb_source rstb 100\n" % (
        RESET_RELEASE, RESET_RELEASE + 10e-12, vdd)
    text += code + "Vcal cal 0 0\nVtrim trim 0 0\n"
    text += data_source("din_r", "din_r", times_r, levels_r)
    text += data_source("din_f", "din_f", times_f, levels_f)
    text += "Xvref code5 code4 code3 code2 code1 code0 vref vdd vss zss_vref\n"
    text += "Xslicer_r din_r vref strobe cal trim trim trim trim trim trim trim slicer_r slicer_r_b vdd vss zss_slicer\n"
    text += "Xslicer_f din_f vref strobe_b cal trim trim trim trim trim trim trim slicer_f slicer_f_b vdd vss zss_slicer\n"
    text += "Xdiv2 strobe strobe_b rstb q qb m mb vdd vss zss_div2\n"
    text += "Xdes2_r slicer_r m mb r_q0 r_q1 vdd vss zss_des2\n"
    text += "Xdes2_f slicer_f q qb f_q0 f_q1 vdd vss zss_des2\n"

    # load each stage output like a register input
    for node in ("r_q0", "r_q1", "f_q0", "f_q1"):
        text += "Cload_%s %s 0 0.5f\n" % (node, node)

    text += ".tran 0.5p %g\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n" % stop
    text += "wrdata %s %s\n" % (folder / "stage_timing.txt", " ".join("v(%s)" % n for n in RECORDED))
    text += ngspice.CONTROL_END + ".endc\n.end\n"
    return text


def column(table, name):
    for key in (name, "v(%s)" % name):
        if key in table:
            return table[key]
    raise MeasurementError("no column %s in the simulation data" % name)


def main():
    conditions = ngspice.corner()
    folder = conditions["dir"] / "stage_timing"
    vdd = conditions["vdd"]
    half = vdd / 2

    # run the two slicers, the divider and both stages together
    bits = [int(bit) for bit in prbs7(2 * CYCLES, seed=0x5A)]
    bits_r, bits_f = bits[:CYCLES], bits[CYCLES:]
    print("stage timing at %s, %d strobe cycles" % (conditions["name"], CYCLES), flush=True)
    deck = build_deck(conditions, bits_r, bits_f, folder)
    ngspice.run(deck, "stage_timing", folder)
    table = ngspice.read_table(folder / "stage_timing.txt")
    time = column(table, "time")

    # find edges after the divider has left reset
    waves = {name: column(table, name) for name in RECORDED}
    strobe_rise = crossings(time, waves["strobe"], half, +1)
    strobe_fall = crossings(time, waves["strobe"], half, -1)
    edges = {name: crossings(time, waves[name], half, +1) for name in ("m", "mb", "q", "qb")}
    edges = {name: e[e > CHECK_FROM] for name, e in edges.items()}
    slicer_r = crossings(time, waves["slicer_r"], half)
    slicer_f = crossings(time, waves["slicer_f"], half)

    # measure each slicer-to-stage margin
    window = STROBE_PERIOD
    r_clock = np.sort(np.concatenate([edges["m"], edges["mb"]]))
    f_clock = np.sort(np.concatenate([edges["q"], edges["qb"]]))
    r_setup, r_hold = margins(slicer_r, r_clock, window)
    f_setup, f_hold = margins(slicer_f, f_clock, window)

    # check the stage outputs against the bits sent
    delay = STROBE_PERIOD / 2
    checked = errors = 0
    for output, clock, decisions, sent in (("r_q0", edges["m"], strobe_rise, bits_r),
                                           ("r_q1", edges["mb"], strobe_rise, bits_r),
                                           ("f_q0", edges["q"], strobe_fall, bits_f),
                                           ("f_q1", edges["qb"], strobe_fall, bits_f)):
        count, wrong = bit_errors(time, waves[output], clock, decisions, sent, half, delay)
        print("%s: %d bits checked, %d wrong" % (output, count, wrong), flush=True)
        checked += count
        errors += wrong

    # measure the reference disturbance at every sampling instant
    instants = np.concatenate([strobe_rise, strobe_fall])
    instants = instants[instants > CHECK_FROM]
    settled = np.interp(CHECK_FROM, time, waves["vref"])
    kick = np.max(np.abs(np.interp(instants, time, waves["vref"]) - settled))

    print("r_setup_ps = %.1f" % (r_setup * 1e12))
    print("r_hold_ps = %.1f" % (r_hold * 1e12))
    print("f_setup_ps = %.1f" % (f_setup * 1e12))
    print("f_hold_ps = %.1f" % (f_hold * 1e12))
    print("stage_bits = %d" % checked)
    print("stage_errors = %d" % errors)
    print("vref_kick_mv = %.3f" % (kick * 1e3))
    if checked == 0:
        raise MeasurementError("no stage output was checked")
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print("stage_timing failed: %s" % error, file=sys.stderr)
        sys.exit(1)
