#!/usr/bin/env python3
# Byte logic through the stock flow

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from zss.usage import cpu_seconds  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "zss_byte.sdc"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "zss_byte"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


LANES = 9


def parse_report(text):
    """Slacks in ns by (corner, check), the logic cell count, the die size and the largest load on a
    lane's rclk input in fF from report.tcl's output."""
    unit = None
    cap_unit = None
    slacks = {}
    loads = {}
    cells = None
    die = None
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("zss_"):
            continue
        try:
            if words[0] == "zss_time_unit" and len(words) == 2:
                unit = float(words[1])
            elif words[0] == "zss_slack" and len(words) == 4:
                key = (words[1], words[2])
                if key in slacks:
                    raise FlowError("slack %s %s printed twice" % key)
                slacks[key] = float(words[3])
            elif words[0] == "zss_cap_unit" and len(words) == 2:
                cap_unit = float(words[1])
            elif words[0] == "zss_rclk_load" and len(words) == 3:
                lane = int(words[1])
                if lane in loads:
                    raise FlowError("load of rclk[%d] printed twice" % lane)
                loads[lane] = float(words[2])
            elif words[0] == "zss_cells" and len(words) == 2:
                cells = int(words[1])
            elif words[0] == "zss_die_um" and len(words) == 3:
                die = (float(words[1]), float(words[2]))
            else:
                raise FlowError("unknown report line: %s" % line)
        except ValueError:
            raise FlowError("unreadable report line: %s" % line) from None

    if unit is None or not 1e-15 <= unit <= 1e-9:
        raise FlowError("the report gives no time unit")
    expected = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slacks) != expected:
        raise FlowError("the report lacks slacks for %s" % sorted(expected - set(slacks)))
    if cells is None or cells <= 0 or die is None:
        raise FlowError("the report gives no cell count or die size")
    if cap_unit is None or not 1e-18 <= cap_unit <= 1e-12:
        raise FlowError("the report gives no capacitance unit")
    if sorted(loads) != list(range(LANES)) or min(loads.values()) <= 0:
        raise FlowError("the report gives rclk loads for lanes %s, not 0 to %d" % (sorted(loads), LANES - 1))

    result = {}
    for key, value in slacks.items():
        ns = value * unit * 1e9
        # The timer prints a huge slack when no path is constrained
        if abs(ns) > 1e3:
            raise FlowError("no constrained path for %s %s" % key)
        result[key] = ns
    return result, cells, die, max(loads.values()) * cap_unit * 1e15


def parse_derate(sdc_text):
    """Least derate in percent over early and late cell and net delays, from the timer's own SDC."""
    factors = {(edge, kind): 1.0 for edge in ("early", "late") for kind in ("cell", "net")}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        edge = None
        kinds = []
        value = None
        for word in words[1:]:
            if word in ("-early", "-late"):
                edge = word[1:]
            elif word == "-cell_delay":
                kinds.append("cell")
            elif word == "-net_delay":
                kinds.append("net")
            elif word in ("-rise", "-fall", "-clock", "-data"):
                raise FlowError("derate split by edge or path: %s" % line)
            else:
                try:
                    value = float(word)
                except ValueError:
                    raise FlowError("unreadable derate: %s" % line) from None
        if edge is None or value is None or value <= 0:
            raise FlowError("unreadable derate: %s" % line)
        for kind in kinds or ["cell", "net"]:
            factors[(edge, kind)] = value
    margins = [factors[("late", kind)] - 1.0 for kind in ("cell", "net")]
    margins += [1.0 - factors[("early", kind)] for kind in ("cell", "net")]
    return max(0.0, 100.0 * min(margins))


def count_violations(log_text):
    """Violations left by the detailed router: the count after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    return int(counts[-1])


def count_untimed(text):
    """Ports and pins that OpenSTA's check_setup finds untimed, from the lines between the check's marks."""
    if "zss_check_begin" not in text or "zss_check_end" not in text:
        raise FlowError("the constraint check did not run to its end")
    body = text.split("zss_check_begin", 1)[1].split("zss_check_end", 1)[0]
    total = 0
    for line in body.splitlines():
        if not line.strip() or line.startswith((" ", "\t")):
            continue
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) .+\.", line.strip())
        if not match:
            raise FlowError("unread constraint check line: %s" % line)
        total += int(match.group(1))
    return total


def thread_count():
    """Threads for the flow's tools: NUM_CORES if set, else every core of the machine."""
    value = os.environ.get("NUM_CORES") or str(os.cpu_count() or 1)
    if not value.isdigit() or int(value) < 1:
        raise FlowError("NUM_CORES must be a positive whole number, not %r" % value)
    return int(value)


def stage_cpu(log_text):
    """User plus system CPU seconds that a stage log of the flow records."""
    times = re.findall(r"CPU time: user ([0-9.]+) sys ([0-9.]+)", log_text)
    if not times:
        raise FlowError("the stage log gives no CPU time")
    return sum(float(user) + float(system) for user, system in times)


def make_command(work):
    """The stock flow's make, for this design in its own work folder."""
    return ["make", "-C", os.environ["FLOW_HOME"], "DESIGN_CONFIG=%s" % CONFIG, "WORK_HOME=%s" % work,
            "NUM_CORES=%d" % thread_count()]


def make_variables(work, names):
    """Values of the flow's make variables for this design."""
    command = make_command(work) + ["-s"] + ["print-%s" % name for name in names]
    output = subprocess.run(command, capture_output=True, text=True)
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(":")
        values[name.strip()] = value.split()
    missing = [name for name in names if not values.get(name)]
    if output.returncode != 0 or missing:
        raise FlowError("the flow gives no %s" % ", ".join(missing or names))
    return values


def make(work, target, logs):
    """One target of the stock flow, with each stage listed when its log appears."""
    command = make_command(work) + [str(target)]
    with open(work / "flow.log", "a") as log:
        # Let the tools' idle threads sleep rather than spin, because the sign-off run's benches share the cores
        environment = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
        seen = {path.name for path in logs.glob("*.log")} if logs.exists() else set()
        start = time.time()
        while process.poll() is None:
            time.sleep(5)
            for path in sorted(logs.glob("*.log")) if logs.exists() else []:
                if path.name not in seen and ".tmp." not in path.name:
                    seen.add(path.name)
                    print("flow: %s at %.0f s" % (path.stem, time.time() - start), flush=True)
    if process.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow stopped (exit %d):\n%s" % (process.returncode, "\n".join(tail)))


def openroad(script, environment, log):
    """An OpenROAD script in batch, its output kept in log."""
    run = subprocess.run(["openroad", "-no_init", "-exit", str(script)], env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(run.stdout)
    if run.returncode != 0:
        raise FlowError("%s stopped (exit %d), see %s" % (script.name, run.returncode, log))
    return run.stdout


def main(argv):
    only_constraints = argv[1:] == ["constraints"]
    if argv[1:] not in ([], ["constraints"]):
        raise FlowError("usage: flow.py [constraints]")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    logs = work / "logs" / "asap7" / DESIGN / "base"
    results = work / "results" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    libraries = make_variables(work, ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
    environment = dict(os.environ, ZSS_SLOW_LIBS=" ".join(libraries["SLOW_LIB_FILES"]),
                       ZSS_FAST_LIBS=" ".join(libraries["FAST_LIB_FILES"]), ZSS_SDC=str(SDC))

    # Synthesise at the slow corner and check the constraints on its netlist
    print("flow: synthesis of %s in %s on %d threads" % (DESIGN, work, thread_count()), flush=True)
    make(work, "synth", logs)
    environment["ZSS_ODB"] = str(results / "1_synth.odb")
    untimed = count_untimed(openroad(ROOT / "flow" / "constraints.tcl", environment, work / "constraints.log"))
    print("untimed = %d" % untimed)
    if only_constraints:
        print("cpu_s = %.1f" % cpu_seconds())
        return
    if untimed:
        raise FlowError("the constraints leave %d ports or pins untimed (see %s), so the byte is not placed"
                        % (untimed, work / "constraints.log"))

    # Place, build the clock trees, route and extract
    make(work, logs / "6_report.log", logs)
    environment.update(ZSS_ODB=str(results / "6_final.odb"), ZSS_SPEF=str(results / "6_final.spef"),
                       ZSS_APPLIED_SDC=str(work / "applied.sdc"), ZSS_PLACEMENT=str(work / "placement.csv"))
    for name in ("ZSS_ODB", "ZSS_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError("the flow left no %s" % environment[name])
    if not (reports / "5_route_drc.rpt").is_file():
        raise FlowError("the detailed router left no DRC report")

    # Time both corners on the extracted wires
    print("flow: timing at the slow and fast corners with extracted wires", flush=True)
    report = openroad(REPORT, environment, work / "report.log")
    slacks, cells, die, rclk_load = parse_report(report)
    derate = parse_derate((work / "applied.sdc").read_text())
    violations = count_violations((logs / "5_2_route.log").read_text())

    # List the CPU time of every stage from its log
    total = 0.0
    for path in sorted(logs.glob("*.log")):
        if ".tmp." not in path.name:
            seconds = stage_cpu(path.read_text())
            total += seconds
            print("flow: %s took %.0f CPU-s" % (path.stem, seconds))
    print("flow: stages took %.0f CPU-s" % total)

    for corner in CORNERS:
        print("setup_slack_%s_ns = %.4f" % (corner, slacks[(corner, "setup")]))
        print("hold_slack_%s_ns = %.4f" % (corner, slacks[(corner, "hold")]))
    print("derate_pct = %.2f" % derate)
    print("route_violations = %d" % violations)
    print("rclk_load_ff = %.3f" % rclk_load)
    print("cells = %d" % cells)
    print("die_um2 = %.1f" % (die[0] * die[1]))
    print("cpu_s = %.1f" % cpu_seconds())


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FlowError, OSError, KeyError) as error:
        print("flow failed: %s" % error, file=sys.stderr)
        sys.exit(1)
