#!/usr/bin/env python3
# Margins with every wire load doubled

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from zss.rst import list_table  # noqa: E402
RUNS = ROOT / "build" / "wire2x"
OUTPUT = ROOT / "doc" / "wire2x.rst"

CORNERS = ["ss_0c", "ss_105c"]
WIREX = [1, 2]
BENCHES = ["lane", "model", "delayline", "offset", "latency"]
SCRIPTS = {"lane": "lane", "model": "lane", "delayline": "delayline", "offset": "offset", "latency": "latency"}
# Source folders that a bench never reads: the delay-line bench runs its own decks alone
UNREAD = {"delayline": ("rtl/", "tb/", "model/")}
IMPORT_LINE = re.compile(r"^\s*(?:from|import)\s+(\w+)", re.M)

# Label, source, bench, printed figure, decimals
ROWS = [
    ("Write eye height at the far-end pad (mV)", "schematic", "lane", "write_eye_height_mv", 1),
    ("Write eye width at the far-end pad (UI)", "schematic", "lane", "write_eye_width_ui", 3),
    ("Write timing margin at 1e-15 (UI)", "model", "model", "write_margin_ui", 3),
    ("Write bits compared", "schematic", "lane", "write_bits", 0),
    ("Write bit errors", "schematic", "lane", "write_errors", 0),
    ("Read bits compared", "schematic", "lane", "read_bits", 0),
    ("Read bit errors", "schematic", "lane", "read_errors", 0),
    ("Read setup at the slicer inputs (ps)", "schematic", "lane", "read_setup_ps", 1),
    ("Read hold at the slicer inputs (ps)", "schematic", "lane", "read_hold_ps", 1),
    ("Strobe delay range (UI)", "schematic", "delayline", "range_ui", 3),
    ("Least delay step (ps)", "schematic", "delayline", "min_step_ps", 2),
    ("Largest delay step (ps)", "schematic", "delayline", "max_step_ps", 2),
    ("Offset after trim, worst seed (mV)", "schematic", "offset", "trimmed_max_mv", 2),
    ("Largest trim step (mV)", "schematic", "offset", "trim_step_max_mv", 2),
    ("Trim reach, positive codes (mV)", "schematic", "offset", "trim_range_pos_mv", 1),
    ("Trim reach, negative codes (mV)", "schematic", "offset", "trim_range_neg_mv", 1),
    ("Read latency, strobe pad to word register (ns)", "logic and schematic", "latency", "read_ns", 3),
    ("Write latency, word register to pad (ns)", "logic and schematic", "latency", "write_ns", 3),
    ("Energy, write bit plus read bit (pJ)", "schematic", "lane", "energy_pj", 3),
    ("Driver overlay, rms share of swing (%)", "model vs schematic", "lane", "driver_overlay_pct", 2),
    ("Channel overlay, rms share of swing (%)", "model vs schematic", "lane", "channel_overlay_pct", 2),
    ("Write eye height error (%)", "model vs schematic", "lane", "height_error_pct", 2),
    ("Write eye width error (%)", "model vs schematic", "lane", "width_error_pct", 2),
]

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*?)\s*$")
FAILED = "run failed"


class TableError(Exception):
    pass


def read_figures(text, origin="log"):
    """Every 'name = number' line of a bench log; a name printed twice must agree."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            figures[name] = word
            continue
        if name in figures and figures[name] != number:
            raise TableError("%s prints %s twice, as %s and %s" % (origin, name, figures[name], word))
        figures[name] = number
    return figures


def figure(figures, name, origin):
    """One figure as a finite number; a missing or garbled one fails."""
    if name not in figures:
        raise TableError("%s has no figure %s" % (origin, name))
    number = figures[name]
    if isinstance(number, str) or not math.isfinite(number):
        raise TableError("%s prints %s = %s, which is not a number" % (origin, name, number))
    return number


def read_status(path):
    """Exit code, start and end of a run from its RUN.status."""
    if not path.is_file():
        raise TableError("run missing: no %s" % path)
    words = path.read_text().split()
    if len(words) != 3 or not re.fullmatch(r"\d+", words[0]):
        raise TableError("can't read %s" % path)
    return int(words[0]), words[1], words[2]


def read_sources(path):
    if not path.is_file():
        raise TableError("run missing: no %s" % path)
    sources = {}
    for line in path.read_text().splitlines():
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise TableError("can't read %s" % path)
        sources[parts[1]] = parts[0]
    return sources


def failure(text):
    """Why a run ended with a non-zero exit code, from signoff's own output."""
    crash = re.search(r"exited with \d+: (.*?)(?:; see |$)", text, re.M)
    if crash:
        return crash.group(1)
    rows = re.finditer(r"^row (\S+), (?!met\b|measured\b)([^:]*):", text, re.M)
    unmet = ["%s %s" % match.groups() for match in rows]
    if unmet:
        return "row " + ", ".join(unmet)
    return "no reason given in its log"


def read_run(folder, bench, corner, wirex):
    """Status, figures and sources of one run of make wire2x."""
    stem = folder / bench / ("%s-x%d" % (corner, wirex))
    origin = "%s/%s" % (bench, stem.name)
    status, started, ended = read_status(stem.with_suffix(".status"))
    log = stem.with_suffix(".log")
    if not log.is_file():
        raise TableError("run missing: no %s" % log)
    logs = sorted((stem / "spec" / bench).glob("*/command.log"))
    if len(logs) > 1:
        raise TableError("%s holds %d runs, not one" % (origin, len(logs)))
    if not logs and status == 0:
        raise TableError("run missing: %s ended with exit 0 and left no command.log" % origin)
    figures = read_figures(logs[0].read_text(), origin) if logs else None
    return {"status": status, "started": started, "ended": ended, "figures": figures,
            "reason": failure(log.read_text()) if status else "",
            "sources": read_sources(stem.with_suffix(".sources")),
            "folder": stem.relative_to(ROOT) if stem.is_relative_to(ROOT) else stem, "origin": origin}


def read_runs(folder):
    runs = {}
    for bench in BENCHES:
        for corner in CORNERS:
            for wirex in WIREX:
                runs[bench, corner, wirex] = read_run(folder, bench, corner, wirex)
                print("wire2x: read %s at %s, wirex %d" % (bench, corner, wirex), flush=True)
    return runs


def bench_modules(script, folder=ROOT / "benches"):
    """The modules of benches/ that a bench script imports, itself included."""
    found, waiting = set(), [script]
    while waiting:
        name = waiting.pop()
        path = folder / (name + ".py")
        if name in found or not path.is_file():
            continue
        found.add(name)
        waiting += IMPORT_LINE.findall(path.read_text())
    return found


def check_pairs(runs):
    """A 1x run is compared only with a 2x run of the same sources.

    Another bench's own script in benches/ that this bench does not import is allowed to differ, so an
    edit elsewhere between the two runs does not void the pair. A pair with a run that printed none of
    its figures compares nothing and is not checked.
    """
    for bench in BENCHES:
        modules = bench_modules(SCRIPTS[bench])
        names = [name for _, _, row_bench, name, _ in ROWS if row_bench == bench]
        for corner in CORNERS:
            pair = [runs[bench, corner, wirex] for wirex in WIREX]
            if any(all(value(run, name) == FAILED for name in names) for run in pair):
                continue
            single, double = (run["sources"] for run in pair)
            differ = sorted(path for path in set(single) | set(double) if single.get(path) != double.get(path)
                            and not (re.fullmatch(r"benches/\w+\.py", path) and Path(path).stem not in modules)
                            and not path.startswith(UNREAD.get(bench, ())))
            if differ:
                raise TableError("%s at %s: the 1x and 2x runs started from different sources (%s); run the pair "
                                 "again" % (bench, corner, ", ".join(differ[:6]) + (" ..." if len(differ) > 6 else "")))


def value(run, name):
    """A run's figure, or FAILED where the run failed and left none."""
    if run["figures"] is None:
        return FAILED
    if name not in run["figures"] and run["status"] != 0:
        return FAILED
    return figure(run["figures"], name, run["origin"])


def cells(runs, bench, name, decimals, corner):
    """1x, 2x and the change at one corner, as text."""
    single, double = (value(runs[bench, corner, wirex], name) for wirex in WIREX)
    if FAILED in (single, double):
        return [FAILED if item == FAILED else "%.*f" % (decimals, item) for item in (single, double)] + [FAILED]
    change = double - single
    return ["%.*f" % (decimals, single), "%.*f" % (decimals, double), "%+.*f" % (decimals, change)]


def table_rows(runs):
    rows = []
    for label, source, bench, name, decimals in ROWS:
        row = [label, source]
        for corner in CORNERS:
            row += cells(runs, bench, name, decimals, corner)
        rows.append(row)
    return rows


def run_rows(runs):
    rows = []
    for (bench, corner, wirex), run in runs.items():
        cpu = value(run, "cpu_s")
        rows.append(["``%s``" % bench, corner, "%d×" % wirex, str(run["status"]),
                     cpu if cpu == FAILED else "%.0f" % cpu, "``%s``" % run["folder"]])
    return rows


def render(runs):
    started = min(run["started"] for run in runs.values())
    ended = max(run["ended"] for run in runs.values())
    failed = [key for key, run in runs.items() if run["status"] != 0]
    lines = [".. Generated by doc/wire2x.py from the runs of make wire2x in build/wire2x, made from %s to %s. "
             "Do not edit." % (started, ended), ""]
    lines += ["Every local net of the blocks carries 0.15 fF × wirex × cscale of wire load. Nothing analog is drawn "
              "on this kit, so the study of a layout is every wire load doubled (wirex = 2). The table gives each "
              "margin at the two slow corners with the wire loads as estimated (1×) and doubled (2×), and the "
              "change. Each figure comes from its own bench run, one a bench, corner and wirex, in "
              "``build/wire2x/BENCH/CORNER-xWIREX`` (for example ``build/wire2x/lane/ss_0c-x2``). A 1× run is "
              "compared only with a 2× run that started from the same sources, apart from files that its bench "
              "does not read.", ""]
    header = ["Figure", "Source"]
    for corner in CORNERS:
        header += ["%s 1×" % corner, "%s 2×" % corner, "Change"]
    lines += list_table(header, table_rows(runs))
    lines += ["The lane's bit counts, eyes, setup and hold and energy come from the ``lane`` bench, which trains "
              "the logic on the model of its own corner and wire load and runs the transistor lane at the codes "
              "that it found. The bit counts say only that these bits were carried without error, and prove no "
              "low error rate. The write timing margin is the model's estimate at 1e-15 with 0.5 ps rms random "
              "jitter and 3 mV rms noise. The last four rows hold the model, built from the blocks of the same run, "
              "against the transistor lane. The latency adds the RTL cycles in Icarus to the transistor delays. "
              "The CPU time and exit code of each run are below.", ""]
    if failed:
        lines += ["These runs ended with a non-zero exit code, and a figure that a run did not print reads "
                  "\"%s\":" % FAILED, ""]
        lines += ["- ``%s`` at %s, %d× (%s)" % (*key, runs[key]["reason"]) for key in failed] + [""]
    lines += list_table(["Bench", "Corner", "Wire loads", "Exit", "CPU (s)", "Run folder"], run_rows(runs))
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else RUNS
    output = Path(argv[2]) if len(argv) > 2 else OUTPUT
    runs = read_runs(folder)
    check_pairs(runs)
    output.write_text(render(runs))
    print("wire2x: wrote %s" % output, flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TableError as error:
        print("wire2x failed: %s" % error, file=sys.stderr)
        sys.exit(1)
