#!/usr/bin/env python3
"""Trip spread with clock-buffer mismatch"""

import os
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import lanedecks  # noqa: E402
import stage_timing  # noqa: E402
from lanedecks import STROBE  # noqa: E402
from zss import measure, mismatch, ngspice  # noqa: E402
from zss.measure import MeasurementError  # noqa: E402
from zss.stimulus import pwl_line, pwl_strobe  # noqa: E402
from zss.usage import cpu_seconds  # noqa: E402

CELLS = ("zss_slicer", "zss_div2", "zss_des2")

# Clock buffers that take a draw: each slicer's own, and the divider's matched pair
BUFFERS = {"zss_slicer": ("Nclkinvn", "Nclkinvp", "Nsamplen", "Nsamplep"),
           "zss_div2": ("Nclkinvn", "Nclkinvp", "Nclkn", "Nclkp", "Nclkbinvn", "Nclkbinvp", "Nclkbn", "Nclkbp")}
SIGMA = 0.015
SEED_BASE = 7300
SEEDS = (1, 2)
WORKERS = 2

# Trims of each case (a negative trim sets tsign)
TRIMS = (0, 63, -63)

# Schedule of stage_timing without its stage test, with two more tests a combination, so that each
# loop's last step is 0.025 mV
TESTS = 6
SLOTS = [slot for slot in stage_timing.decision_schedule(TESTS) if slot[0] != "stage"]
LEAD = stage_timing.LEAD
SIDES = (("r", "clk", "rise"), ("f", "clkb", "fall"))


class StudyError(MeasurementError):
    pass


def corner_of(run):
    """Conditions of a corner from a signoff run folder's header, with the schematics as netlist."""
    header = (Path(run) / "header.spice").resolve()
    if not header.is_file():
        raise StudyError("no header.spice in %s" % run)
    values = {}
    for line in header.read_text().splitlines():
        if line.startswith(".param ") and "=" in line:
            name, value = line[len(".param "):].split("=", 1)
            values[name.strip()] = float(value)
    if "vdd" not in values:
        raise StudyError("no vdd in %s" % header)
    return {"name": Path(run).name, "vdd": values["vdd"], "vmem": values.get("vmem", values["vdd"]),
            "wirex": values.get("wirex", 1.0), "header": header}


def buffer_cells(netlist_text, seed, offset=0.0, case=""):
    """Copies of the slicer (rise, fall) and the divider whose clock buffers carry the seed's draws;
    seed 0 leaves them without mismatch. The slicers' input pairs also take the threshold shift that
    cancels offset (a trip point in volts), as stage_timing gives a slicer at full-scale trim, and
    case ends the copies' names. Returns the text and the three cell names."""
    text, names = "", []
    for index, (cell, suffix) in enumerate((("zss_slicer", "r"), ("zss_slicer", "f"), ("zss_div2", "d"))):
        lines = mismatch.subckt(netlist_text, cell)
        indices = mismatch.devices(lines)
        devices = [lines[position].split()[0] for position in indices]
        missing = [name for name in BUFFERS[cell] if name not in devices]
        if missing:
            raise StudyError("%s has no %s" % (cell, ", ".join(missing)))
        shifts = np.zeros(len(indices))
        if seed:
            draws = mismatch.draw([SEED_BASE, seed, index], len(BUFFERS[cell]), SIGMA)
            for name, shift in zip(BUFFERS[cell], draws):
                shifts[devices.index(name)] = shift
        if cell == "zss_slicer" and offset:
            for pair in stage_timing.INPUT_PAIRS:
                for name, side in zip(pair, (1.0, -1.0)):
                    if name in devices:
                        position = devices.index(name)
                        kind = stage_timing.device_type(lines[indices[position]])
                        shifts[position] += side * stage_timing.LOWERING[kind] * offset / 2
        name = "%s_c%02d%s%s" % (cell, seed, suffix, case)
        text += mismatch.with_mismatch(lines, name, shifts)
        names.append(name)
    return text, names


def instance(conditions, number, cells, level, start):
    """Both slicers, the divider and both stages on clocks of their own, from an ideal strobe through
    a copy of the delay line's output inverters; each slicer on the schedule of stage_timing."""
    vdd = conditions["vdd"]
    rise, fall, divider = cells
    text = ""
    for clock, inverted in (("clk", False), ("clkb", True)):
        node = "%s%d" % (clock, number)
        text += ("Na_{0}n {0}_a {1}_src 0 0 nmos_rvt l=20n nfin=2\n"
                 "Na_{0}p {0}_a {1}_src vdd vdd pmos_rvt l=20n nfin=2\n"
                 "Nout_{0}n {0} {0}_a 0 0 nmos_rvt l=20n nfin=4\nNout_{0}p {0} {0}_a vdd vdd pmos_rvt l=20n nfin=4\n"
                 "C{0} {0} 0 {{0.15f*wirex*cscale}}\n").format(node, "strobeb" if inverted else "strobe")
    for (side, clock, output), cell in zip(SIDES, (rise, fall)):
        text += "x{2}{0} din_{1}{0}_ vref {3}{0} cal tsign t5 t4 t3 t2 t1 t0 {2}{0} {2}b{0} vdd 0 {4}\n".format(
            number, side, output, clock, cell)
    text += "xdiv{0} clk{0} clkb{0} rstb div{0} divb{0} master{0} masterb{0} vdd 0 {1}\n".format(number, divider)
    text += ("xdesr{0} rise{0} master{0} masterb{0} q0_{0} q2_{0} vdd 0 zss_des2\n"
             "xdesf{0} fall{0} div{0} divb{0} q1_{0} q3_{0} vdd 0 zss_des2\n").format(number)
    for side, clock, output in SIDES:
        text += stage_timing.schedule_lines("%s%d_" % (side, number), "%s%d" % (clock, number),
                                            "%s%d" % (output, number), level, start, vdd, SLOTS)
    text += lanedecks.slicer_start(("xrise%d" % number, "xfall%d" % number), level, vdd)
    return text


def deck(conditions, tap, trim, start, seeds, include, name):
    vdd = conditions["vdd"]
    level = lanedecks.vref_level(vdd, tap)
    stop = LEAD + 0.2e-9 + (len(SLOTS) + 2) * STROBE
    text = "* trip spread with clock-buffer mismatch\n" + ngspice.preamble(conditions)
    text += ngspice.bench_model("flop_output") + include
    text += "Vsupply vdd 0 {vdd}\nVvref vref 0 %.6g\n" % level
    text += lanedecks.held("cal", False) + lanedecks.held_trim("tsign", "t", trim)
    text += pwl_line("rstb", "rstb_in", [(0.0, vdd), (LEAD / 2, vdd), (LEAD / 2 + 10e-12, 0.0)])
    text += "Xhrstb rstb_in rstb vdd 0 flop_output\n"

    # The strobe's complement drives clkb, as the delay line's pass gate and inverter do
    clock = pwl_strobe(STROBE, LEAD, stop, 0.0, vdd, 20e-12, stage_timing.RDQS_DUTY)
    text += pwl_line("strobe", "strobe_src", clock)
    text += pwl_line("strobeb", "strobeb_src", pwl_strobe(STROBE, LEAD, stop, 0.0, vdd, 20e-12,
                                                         stage_timing.RDQS_DUTY, inverted=True))
    text += stage_timing.run_line()
    vectors = []
    for number, (seed, cells) in enumerate(seeds):
        text += instance(conditions, number, cells, level, start)
        vectors += ["v(%s%d)" % (node, number) for node in ("clk", "clkb", "rise", "fall", "div")]
        vectors += ["v(count_%s%d_)" % (side, number) for side in "rf"]
        vectors += ["v(xrise%d.sample)" % number, "v(xfall%d.sample)" % number]
    text = text.replace(".nodeset", ".ic")
    return text + stage_timing.TIGHT + lanedecks.control(stop, vectors, name, stage_timing.TRIP_STEP, uic=True)


def judge(table, vdd, number, start):
    """Each slicer's four trip points (divider state, previous decision) and its decision margin."""
    times = table["time"]
    steps = stage_timing.loop_steps(SLOTS)
    tests = [index for index in sorted(steps) if SLOTS[index][0] == "test"]
    opening = [index for index in sorted(steps) if SLOTS[index][0] == "start"]
    found = {}
    for side, clock, output in SIDES:
        column = {key: table["v(%s)" % key] for key in ("%s%d" % (clock, number), "%s%d" % (output, number),
                                                       "div%d" % number, "count_%s%d_" % (side, number),
                                                       "x%s%d.sample" % (output, number))}
        instants = stage_timing.decision_instants(times, column["%s%d" % (clock, number)],
                                                  column["count_%s%d_" % (side, number)], vdd, len(SLOTS))
        out = column["%s%d" % (output, number)]
        decided = (measure.sample(times, out, instants + 0.9 * STROBE) > vdd / 2).astype(int)
        previous = (measure.sample(times, out, instants) > vdd / 2).astype(int)
        divider = (measure.sample(times, column["div%d" % number], instants - STROBE / 4) > vdd / 2).astype(int)
        for index in tests + opening:
            forced = SLOTS[index - 1]
            if forced[0] != "force" or previous[index] != int(forced[1] > 0):
                raise StudyError("slicer %s%d decided %d before test %d, not the forced %s"
                                 % (side, number, previous[index], index, forced))
        opened = stage_timing.loop_trip(start, [steps[index] for index in opening], decided[opening])
        trips = stage_timing.trip_combinations([SLOTS[index][1] for index in tests], previous[tests], divider[tests],
                                               decided[tests], [steps[index] for index in tests], opened)
        margin = stage_timing.decision_margin(times, out, column["x%s%d.sample" % (output, number)], vdd,
                                              instants[0], instants[-1] + STROBE)
        found[side] = (trips, margin)
    return found


def main(argv):
    if len(argv) < 2:
        print("usage: trip_spread.py RUN_FOLDER... (signoff run folders whose header.spice sets the corner)",
              file=sys.stderr)
        return 2
    started = time.time()
    netlist_text = "".join((HERE.parent / "spice" / ("%s.sp" % cell)).read_text() for cell in CELLS)
    jobs, plans = [], []
    for run in argv[1:]:
        conditions = corner_of(run)
        folder = (HERE.parent / "build" / "trip_spread" / conditions["name"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.sp"
        netlist.write_text(netlist_text)
        conditions["netlist"] = netlist
        # The bench-clock decks of stage_timing write their copy of the kit's flop into the run folder
        os.environ["SIGNOFF_DIR"] = str(folder)
        taps = lanedecks.usable_taps(conditions["vdd"])
        cases = [(tap, trim) for tap in taps for trim in TRIMS]

        # Offset that each full-scale trim sets at calibration's common mode, on the slicer without mismatch
        full = [case for case in cases if case[1]]
        lanedecks.run_deck(stage_timing.trip_deck(conditions, full, "offsets"), "offsets", folder)
        found = stage_timing.trip_points(ngspice.read_table(folder / "offsets.dat"),
                                         [stage_timing.expected_trip(trim) for _, trim in full],
                                         stage_timing.TRIP_LOOP, [str(index) for index in range(len(full))])
        offsets = dict(zip(full, found))
        offsets.update({case: 0.0 for case in cases if not case[1]})
        print("trip_spread: %s full-scale trims set %s" % (conditions["name"], ", ".join(
            "tap %d trim %+d %+.1f mV" % (tap, trim, offsets[(tap, trim)] * 1e3) for tap, trim in full)), flush=True)

        # Copies for every case and seed, and where each case's loops start, from DQ moved alone
        text, copies = "", {}
        for tap, trim in cases:
            for seed in (0,) + SEEDS:
                case = "_" + stage_timing.case_name(tap, trim)
                cells, names = buffer_cells(netlist_text, seed, offsets[(tap, trim)], case)
                text += cells
                copies[(tap, trim, seed)] = names
        include = folder / "buffer_cells.sp"
        include.write_text(text)
        extra = ".include %s\n" % include
        plain = [copies[case + (0,)][0] for case in cases]
        lanedecks.run_deck(stage_timing.trip_deck(conditions, cases, "starts", plain, 1.0, extra), "starts", folder)
        found = stage_timing.trip_points(ngspice.read_table(folder / "starts.dat"), [0.0] * len(cases),
                                         stage_timing.TRIP_LOOP, [str(index) for index in range(len(cases))])
        starts = dict(zip(cases, found))

        # One deck a case and seed, since a deck's cost grows faster than its size
        for tap, trim in cases:
            for seed in (0,) + SEEDS:
                name = "%s_seed%d" % (stage_timing.case_name(tap, trim), seed)
                cells = [(seed, copies[(tap, trim, seed)])]
                jobs.append((deck(conditions, tap, trim, starts[(tap, trim)], cells, extra, name), name, folder))
                plans.append((conditions, tap, trim, seed, starts[(tap, trim)], folder / ("%s.dat" % name)))
        print("trip_spread: %s, taps %s, trims %s, seeds 0 (none) and %s, %g mV sigma on %s" % (
            conditions["name"], taps, TRIMS, ", ".join(map(str, SEEDS)), SIGMA * 1e3,
            "; ".join("%s %s" % (cell, " ".join(devices)) for cell, devices in BUFFERS.items())), flush=True)
    lanedecks.run_decks(jobs, "trip_spread", WORKERS)

    worst, margins = {}, {}
    for conditions, tap, trim, seed, start, data in plans:
        table = ngspice.read_table(data)
        for side, (trips, margin) in judge(table, conditions["vdd"], 0, start).items():
            points = [trip for trip, _, _ in trips.values()]
            spread = max(points) - min(points)
            key = (conditions["name"], seed > 0)
            worst[key] = max(worst.get(key, 0.0), spread)
            margins[conditions["name"]] = min(margins.get(conditions["name"], 1.0), margin)
            print("trip_spread: %s tap %d trim %+d seed %d slicer %s trips %s mV, spread %.3f mV, "
                  "decision margin %.1f ps" % (conditions["name"], tap, trim, seed, side.upper(), " ".join(
                      "%+.3f (div %d, after %d)" % (trip * 1e3, state, before)
                      for trip, state, before in trips.values()), spread * 1e3, margin * 1e12), flush=True)
    for (corner, seeded), spread in sorted(worst.items()):
        print("%s_%s_spread_mv = %.3f" % (corner, "mismatch" if seeded else "nominal", spread * 1e3))
    for corner, margin in sorted(margins.items()):
        print("%s_decision_margin_ps = %.1f" % (corner, margin * 1e12))
    print("wall_s = %.1f" % (time.time() - started))
    print("cpu_s = %.1f" % cpu_seconds(), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (ngspice.SimulationError, MeasurementError, mismatch.MismatchError) as error:
        print("trip_spread failed: %s" % error, file=sys.stderr)
        sys.exit(1)
