"""ZQ calibration on a view of the block"""

import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import slicerdecks  # noqa: E402
import lanedecks  # noqa: E402
from zss import driver, measure, mismatch, ngspice  # noqa: E402
from zss.stimulus import level_line  # noqa: E402

CODES = driver.CODE_MAX + 1
LEG_NAMES = [str(leg) for leg in range(driver.LEGS)] + ["f2", "f1", "f0"]

# External resistor, its 1 % taken against the corner
RESISTOR_OHM = {"ss": 404.0, "tt": 400.0, "ff": 396.0}

# One fixed draw of threshold mismatch on every device of the comparator
SIGMA = 0.015
MISMATCH_SEED = (7300, 1)

# Trim magnitudes simulated for the tables, and the bench loop (decisions, first step in volts)
TRIM_CODES = (0, 4, 12, 63, -4, -12, -63)
TRIM_LOOP = (9, 0.0625)
NOISE_MV = 3.0
WORKERS = 2

# Largest difference between the replica legs' view and the whole block at the codes it is checked at
VIEW_CHECK_MV = 0.5

RUNNER = ROOT / "tb" / "writecal_on_model.py"


class ZqError(measure.MeasurementError):
    pass


def resistor_ohm(conditions):
    """The ZQ resistor at the corner: 404 ohm at the slow corners, 396 at the fast ones, 400 at tt."""
    process = conditions.get("process")
    if process not in RESISTOR_OHM:
        raise ZqError("no ZQ resistor value for process %r" % (process,))
    return RESISTOR_OHM[process]


def code_nodes(prefix):
    return ["%s%s" % (prefix, name) for name in LEG_NAMES]


# Replica legs

REPLICAS = {
    # name: (output device, resistor, gate prefix, output node)
    "zq_pad_up": ("Nzup", "Rzu", "zug", "zq"),
    "zq_node_up": ("Nnup", "Rnu", "nug", "node"),
    "zq_node_down": ("Nndo", "Rnd", "ndg", "node"),
}


def replica_cells(netlist_text):
    """The three replicas' output legs out of zss_zq, each as a subcircuit with its leg gates as ports.

    Every leg's gate comes from a static gate of the block, at a rail in DC, so the legs driven
    from the rails carry the same currents as in the block. The DC view is taken on these alone,
    because an operating point of the whole block costs a second or more, and the comparator and
    the gates load the compared nodes with gate inputs only.
    """
    lines = mismatch.subckt(netlist_text, "zss_zq")
    text = ""
    for name, (device, resistor, gate, output) in REPLICAS.items():
        body = []
        for leg in LEG_NAMES:
            found = [line for line in lines if line.split()[:1] in ([device + leg], [resistor + leg])]
            kinds = sorted(line.split()[0][0].upper() for line in found)
            if kinds != ["N", "R"]:
                raise ZqError("zss_zq has no single %s%s device and %s%s resistor" % (device, leg, resistor, leg))
            for line in found:
                words = line.split()
                if words[0][0].upper() == "N" and words[2] != gate + leg:
                    raise ZqError("%s is not gated by %s%s" % (words[0], gate, leg))
                if words[0][0].upper() == "R" and output not in words[1:3]:
                    raise ZqError("%s does not reach %s" % (words[0], output))
            body += found
        ports = " ".join([output] + code_nodes(gate) + ["vdd", "vss"])
        text += ".subckt %s %s\n%s\n.ends %s\n" % (name, ports, "\n".join(body), name)
    return text


def gate_sources(prefix, control, pull_up):
    """Leg gates that follow a swept code on node control, through 100 ohm: low for an enabled
    pull-up leg, high for an enabled pull-down leg."""
    text = ""
    for leg, node in enumerate(code_nodes(prefix)):
        if leg < driver.LEGS:
            on = "v(%s) > %g" % (control, 8 * leg + 7.5)
        else:
            weight = 1 << (driver.LEGS + 2 - leg)
            on = "floor((v(%s) + 0.5) / %d) - 2 * floor((v(%s) + 0.5) / %d) > 0.5" % (control, weight, control,
                                                                                       2 * weight)
        levels = ("0", "vdd") if pull_up else ("vdd", "0")
        text += "B%s %s_src 0 V = '%s ? %s : %s'\nR%s %s_src %s 100\n" % (node, node, on, levels[0], levels[1],
                                                                          node, node, node)
    return text


def static_gates(code, pull_up):
    """Gate nodes of a fixed code: the rails' names."""
    levels = driver.leg_levels(code)
    return " ".join(("0" if on else "vdd") if pull_up else ("vdd" if on else "0") for on in levels)


def view_deck(conditions, ohm, cells):
    """Replica legs over every code: the pad against the resistor, the node for every pull-down
    code, and both replicas forced at half swing."""
    vdd = conditions["vdd"]
    deck = "* ZQ replica view\n" + ngspice.preamble(conditions) + ngspice.bench_model("zq_resistor") + cells
    deck += "Vsupply vdd 0 %g\nVcode code 0 0\nVhalf half 0 %g\n" % (vdd, vdd / 2)
    deck += gate_sources("ug", "code", True) + gate_sources("dg", "code", False)
    up = " ".join(code_nodes("ug"))
    deck += "Xpad zq %s vdd 0 zq_pad_up\nXresistor zq 0 zq_resistor rzq=%g\n" % (up, ohm)
    deck += "Xupforced fup %s vdd 0 zq_node_up\nVmup half fup 0\n" % up
    deck += "Xdownforced fdown %s vdd 0 zq_node_down\nVmdown fdown half 0\n" % " ".join(code_nodes("dg"))
    for down in range(CODES):
        deck += "Xup%d node%d %s vdd 0 zq_node_up\nXdown%d node%d %s vdd 0 zq_node_down\n" % (
            down, down, up, down, down, static_gates(down, False))
    vectors = ["v(zq)", "i(vmup)", "i(vmdown)"] + ["v(node%d)" % down for down in range(CODES)]
    deck += (".control\nset wr_singlescale\nset wr_vecnames\ndc Vcode 0 %d 1\nwrdata zq_view.txt %s\n%s.endc\n.end\n"
             % (CODES - 1, " ".join(vectors), ngspice.CONTROL_END))
    return deck


def read_view(table, vdd):
    """up_pad_mv, down_node_mv and the replicas' resistance at half swing from the view deck's table."""
    codes = table.get("v-sweep")
    if codes is None or len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise ZqError("the view deck did not sweep codes 0 to %d" % (CODES - 1))
    up_pad = table["v(zq)"] * 1e3
    down_node = np.array([table["v(node%d)" % down] for down in range(CODES)]).T * 1e3
    # Both forcing sources take current in at their negative side, so an enabled replica reads negative
    up_amps, down_amps = -table["i(vmup)"][1:], -table["i(vmdown)"][1:]
    if np.any(up_amps <= 0) or np.any(down_amps <= 0):
        raise ZqError("a replica at a code above 0 does not pull towards its rail at half swing")
    up_ohm = np.concatenate(([np.inf], (vdd / 2) / up_amps))
    down_ohm = np.concatenate(([np.inf], (vdd / 2) / down_amps))
    return up_pad, down_node, up_ohm, down_ohm


# Whole block check

def block_deck(conditions, ohm, up, down):
    """The whole block: the pad compared at code up, the node at up and down, and a block with en low
    and every code on, whose supply current is the static current."""
    vdd = conditions["vdd"]
    ones = " ".join(["one"] * len(LEG_NAMES))

    def codes(value):
        return " ".join("one" if on else "zero" for on in driver.leg_levels(value))

    deck = "* ZQ block operating points\n" + ngspice.preamble(conditions)
    deck += ngspice.bench_model("zq_resistor") + ngspice.bench_model("flop_output")
    deck += "Vsupply vdd 0 %g\nVioff vdd vdd_off 0\n" % vdd
    deck += lanedecks.held("one", True) + lanedecks.held("zero", False) + lanedecks.held("clk", False)
    trim = "zero zero zero zero zero zero zero"
    deck += "Xpad zqa one zero zero %s %s %s clk cmpa vdd 0 zss_zq\nXra zqa 0 zq_resistor rzq=%g\n" % (
        trim, codes(up), codes(down), ohm)
    deck += "Xnode zqb one zero one %s %s %s clk cmpb vdd 0 zss_zq\nXrb zqb 0 zq_resistor rzq=%g\n" % (
        trim, codes(up), codes(down), ohm)
    deck += "Xoff zqc zero zero zero %s %s %s clk cmpc vdd_off 0 zss_zq\nXrc zqc 0 zq_resistor rzq=%g\n" % (
        trim, ones, ones, ohm)
    deck += (".control\nop\nprint v(zqa) v(xnode.node) v(xpad.mid) v(xnode.mid) i(vioff)\n%s.endc\n.end\n"
             % ngspice.CONTROL_END)
    return deck


def block_values(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(v\(zqa\)|v\(xnode\.node\)|v\(xpad\.mid\)|v\(xnode\.mid\)|i\(vioff\))\s*=\s*(\S+)",
                         line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if len(values) != 5:
        raise ZqError("the block deck printed %d of its 5 values" % len(values))
    return values


# Comparator offset and trim

def one_copy(netlist_text, name):
    """The netlist's subcircuit name as text, which may appear more than once when a bench lists both a
    block and a cell that the block instantiates; the copies must then be the same."""
    pattern = re.compile(r"^\.subckt\s+%s\s.*?^\.ends\b[^\n]*$" % re.escape(name), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    copies = {match.group(0).strip() for match in pattern.finditer(netlist_text)}
    if len(copies) > 1:
        raise ZqError("the netlist holds differing copies of %s" % name)
    return copies.pop() if copies else ""


def comparator_cell(netlist_text):
    """The comparator with one fixed draw of threshold mismatch on every device, as zss_slicer_zq."""
    lines = mismatch.subckt(one_copy(netlist_text, "zss_slicer"), "zss_slicer")
    shifts = mismatch.draw(list(MISMATCH_SEED), len(mismatch.devices(lines)), SIGMA)
    return mismatch.with_mismatch(lines, "zss_slicer_zq", shifts)


def offset_deck(conditions, codes, centres, loop, extra, name):
    """Comparators on input pairs about VDD/2 that a bench loop moves by halving steps.

    The deck is the slicer offset deck of the block runs with the common mode at VDD/2, where
    the ZQ comparator works. codes are signed trims (a positive code sets tsign and raises the
    trip point), centres the start of each input less reference. Each comparator has its own trim
    lines from 100 ohm bench sources, since flop outputs shared by seven comparators moved the
    untrimmed trip point by 1 mV.
    """
    vdd = conditions["vdd"]
    steps, first_step = loop
    deck = "* ZQ comparator offset against trim\n" + ngspice.preamble(conditions)
    deck += lanedecks.include_bench() + extra + lanedecks.supplies(["comparator"])
    deck += lanedecks.held("cal", False)
    text, first, stop = slicerdecks.loop_sources(vdd, steps, first_step)
    deck += text
    for index, (code, centre) in enumerate(zip(codes, centres)):
        deck += level_line("sign%d" % index, "sign%d" % index, "{vdd}" if code > 0 else "0")
        deck += lanedecks.held_code("trim%d_" % index, abs(code), 6, cell=False)
        magnitude = " ".join("trim%d_%d" % (index, bit) for bit in range(5, -1, -1))
        deck += slicerdecks.loop_inputs(index, vdd, vdd / 2, centre, 100, "500f")
        deck += "xcomparator{0} dq{0} ref{0} clk{0} cal {1} {2} q{0} qb{0} vdd_comparator 0 zss_slicer_zq\n".format(
            index, "sign%d" % index, magnitude)
    vectors = ["v(diff%d)" % index for index in range(len(codes))] + ["v(clk_src)"]
    return deck + lanedecks.control(stop, vectors, name, slicerdecks.SLICER_STEP), first


def trips(folder, name, centres, first, loop):
    """Trip points of a loop deck; a trip point at the end of the loop's reach fails."""
    steps, first_step = loop
    values = slicerdecks.trip_points(ngspice.read_table(Path(folder) / ("%s.dat" % name)), len(centres), first, steps)
    span, last = first_step * (2 - 2.0 ** (1 - steps)), first_step / 2 ** (steps - 1)
    for value, centre in zip(values, centres):
        if not np.isfinite(value) or abs(value - centre) > span - 2 * last:
            raise ZqError("a trip point of %s lies at the end of its loop's reach (%+.1f mV from %+.1f mV)"
                          % (name, (value - centre) * 1e3, centre * 1e3))
    return values


# View and logic

def write_view(path, conditions, ohm, mid_mv, up_pad, down_node, offset_mv, trim_mv, trim_neg_mv):
    view = {
        "generator": "benches/zq_calibration.py at %s" % conditions["name"],
        "corner": conditions["name"],
        "zq": {
            "resistor_ohm": ohm,
            "mid_mv": float(mid_mv),
            "up_pad_mv": [float(value) for value in up_pad],
            "down_node_mv": [[float(value) for value in row] for row in down_node],
            "offset_mv": float(offset_mv),
            "trim_mv": [float(value) for value in trim_mv],
            "trim_neg_mv": [float(value) for value in trim_neg_mv],
            "noise_mv": NOISE_MV,
        },
    }
    Path(path).write_text(json.dumps(view, indent=1))
    return view


def run_logic(view_path, folder, runner=None):
    """The logic's ZQ sequence in Icarus against the view; returns its zq result."""
    runner = runner or RUNNER
    folder = Path(folder)
    out = folder / "writecal.json"
    if out.exists():
        out.unlink()
    if not Path(runner).exists():
        raise ZqError("the logic's runner %s is missing" % runner)
    command = [sys.executable, str(runner), "--view", str(view_path), "--out", str(out), "--seed", "1",
               "--build", str(folder / "build")]
    print("zq: %s" % " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print("logic| %s" % line.rstrip().replace(" = ", ": "), flush=True)
    if process.wait() != 0:
        raise ZqError("the logic's runner failed (exit %d)" % process.returncode)
    return read_result(out)


def read_result(path):
    """The zq part of the runner's result, checked."""
    try:
        result = json.loads(Path(path).read_text())["zq"]
        checked = {"up": result["up"], "down": result["down"], "trim": result["trim"], "fail": result["fail"],
                   "clocks": result["clocks"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ZqError("the logic's result %s is unreadable: %s" % (path, error)) from None
    for name, low, high in (("up", 0, CODES - 1), ("down", 0, CODES - 1), ("trim", -63, 63), ("clocks", 1, 10 ** 9)):
        value = checked[name]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ZqError("the logic's %s = %r is not an integer from %d to %d" % (name, value, low, high))
    if not isinstance(checked["fail"], (bool, int)) or checked["fail"] not in (0, 1):
        raise ZqError("the logic's fail flag %r is not 0 or 1" % (checked["fail"],))
    checked["fail"] = int(checked["fail"])
    return checked


def calibrate(conditions, folder):
    """Simulate the block's view at the corner, run the logic's ZQ sequence on it, and return
    (result, details), result being the runner's zq part."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = conditions["vdd"]
    ohm = resistor_ohm(conditions)
    netlist = conditions["netlist"].read_text()
    print("zq: view at %s, %.3f V, resistor %.0f ohm" % (conditions["name"], vdd, ohm), flush=True)

    # Comparator loop and replica view side by side
    cell = folder / "comparator_zq.sp"
    cell.write_text("* ZQ comparator with threshold mismatch, %g mV sigma a device\n%s"
                    % (SIGMA * 1e3, comparator_cell(netlist)))
    extra = ".include %s\n" % cell
    centres = [0.1 * code / 63 for code in TRIM_CODES]
    loop_deck, first = offset_deck(conditions, TRIM_CODES, centres, TRIM_LOOP, extra, "zq_trim")
    cells = replica_cells(netlist)
    jobs = [(loop_deck, "zq_trim", folder), (view_deck(conditions, ohm, cells), "zq_view", folder)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(ngspice.run, deck, name, where) for deck, name, where in jobs]
        for run in runs:
            run.result()

    up_pad, down_node, up_replica, down_replica = read_view(ngspice.read_table(folder / "zq_view.txt"), vdd)
    found = trips(folder, "zq_trim", centres, first, TRIM_LOOP)
    count = len(TRIM_CODES) // 2 + 1
    positive, negative, offset = slicerdecks.trim_tables(
        [abs(code) for code in TRIM_CODES[:count]], found[:count], np.concatenate(([found[0]], found[count:])))
    print("zq: comparator trip points %s mV at trims %s" % (
        ", ".join("%+.2f" % (value * 1e3) for value in found), ", ".join("%+d" % code for code in TRIM_CODES)),
        flush=True)

    # Whole block at the codes nearest the balance, for its divider and as a check of the legs' view
    up = int(np.argmin(np.abs(up_pad - 500 * vdd)))
    down = int(np.argmin(np.abs(down_node[up] - 500 * vdd)))
    values = block_values(ngspice.run(block_deck(conditions, ohm, up, down), "zq_block", folder))
    mid_mv = values["v(xpad.mid)"] * 1e3
    check = max(abs(values["v(zqa)"] * 1e3 - up_pad[up]), abs(values["v(xnode.node)"] * 1e3 - down_node[up][down]))
    print("zq: block at up %d and down %d: pad %.2f mV, node %.2f mV, mid %.2f mV, the legs' view %.3f mV off"
          % (up, down, values["v(zqa)"] * 1e3, values["v(xnode.node)"] * 1e3, mid_mv, check), flush=True)
    if check > VIEW_CHECK_MV:
        raise ZqError("the replica legs' view is %.3f mV off the whole block at up %d and down %d"
                      % (check, up, down))

    view_path = folder / "zq_view.json"
    write_view(view_path, conditions, ohm, mid_mv, up_pad, down_node, offset * 1e3, positive * 1e3, negative * 1e3)
    result = run_logic(view_path, folder)
    details = {"ohm": ohm, "mid_mv": mid_mv, "offset_mv": offset * 1e3, "trim_mv": positive * 1e3,
               "trim_neg_mv": negative * 1e3, "up_replica": up_replica, "down_replica": down_replica,
               "check_mv": check, "off_current_a": values["i(vioff)"], "extra": extra,
               "mid_node_mv": values["v(xnode.mid)"] * 1e3}
    return result, details


def zq_codes(conditions, folder):
    """The driver's pull-up and pull-down codes that the logic's ZQ calibration finds at the corner."""
    result, _ = calibrate(conditions, folder)
    if result["fail"]:
        raise ZqError("the logic flagged its ZQ calibration as failed (up %d, down %d)" % (result["up"], result["down"]))
    return {"up": result["up"], "down": result["down"]}
