#!/usr/bin/env python3
# Area of the slice

import datetime
import gzip
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from zss.rst import list_table  # noqa: E402
OUTPUT = ROOT / "doc" / "area.rst"
LOG_FOLDER = ROOT / "build" / "area"

# Grid of the kit's design rule manual (FIN.S.1 and GATE.S.1)
FIN_PITCH_NM = 27
GATE_PITCH_NM = 54

# The kit's 7.5-track cells are 270 nm (10 fin pitches) tall with an N and a P row, and draw every
# device as fingers of 3 fins, so a finger takes one gate pitch of a 5-fin-pitch half row.
FINS_PER_FINGER = 3
HALF_ROW_NM = 5 * FIN_PITCH_NM

# Stated assumptions for what the kit does not hold
UTILISATION = 0.70
SHEET_OHMS = 400.0
RESISTOR_WIDTH_UM = 0.2
RESISTOR_HEAD_SQUARES = 2
CAP_DENSITY_FF_UM2 = 2.0

BLOCKS = ["zss_ser4", "zss_drv", "zss_dqsrx", "zss_dly", "zss_slicer", "zss_vref", "zss_div2", "zss_des2", "zss_zq",
          "zss_dcdet"]

# Instances a DQ bit holds, with the byte's shared blocks at one ninth (8 DQ and DBI)
BITS_A_BYTE = 9
OWN = {"zss_ser4": 1, "zss_drv": 1, "zss_dly": 1, "zss_vref": 1, "zss_slicer": 2, "zss_div2": 1, "zss_des2": 2,
       "zss_dqsrx": 0, "zss_zq": 0, "zss_dcdet": 0}

# The comparators of zss_zq and zss_dcdet are zss_slicer instances, counted with the slicers
SHARED = {"zss_ser4": 2, "zss_drv": 2, "zss_dqsrx": 1, "zss_zq": 1, "zss_dcdet": 1, "zss_slicer": 2}

# Kit cells that the device rule is checked against
CHECK_CELLS = ["INVx1_ASAP7_75t_R", "INVx13_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]

# Flow's own dont-use list for ASAP7
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*"]
SLOW_LIBERTY = ["asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz",
                "asap7sc7p5t_OA_RVT_SS_nldm_211120.lib.gz", "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz",
                "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
CORNER_PARAMETERS = {"rscale": 1.0, "cscale": 1.0, "wirex": 1.0}


class AreaError(Exception):
    pass


def value(text):
    """A SPICE value or a braced expression of the corner parameters, at their nominal values."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    # Turn suffixed numbers into plain ones
    def plain(match):
        scale = SUFFIXES.get(match.group(2).lower(), None)
        if scale is None:
            raise AreaError("unknown suffix in %r" % text)
        return repr(float(match.group(1)) * scale)

    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpfa])(?![a-z])", plain, text,
                        flags=re.I)
    if not re.fullmatch(r"[\d.e+\-*/() a-z_]+", expression, re.I):
        raise AreaError("can't read the value %r" % text)
    try:
        number = eval(expression, {"__builtins__": {}}, dict(CORNER_PARAMETERS))
    except Exception as error:
        raise AreaError("can't read the value %r: %s" % (text, error))
    return float(number)


def subcircuit(text, name):
    """Devices, resistors, drawn capacitors and wire loads of one subcircuit, read from its netlist."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = None
    parts = {"devices": [], "resistors": [], "capacitors": [], "wire_loads": []}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            found = True
            continue
        if found is not True:
            continue
        if keyword == ".ends":
            found = False
            break
        kind = keyword[0]
        if kind in "mn":
            fins = [word for word in words if word.lower().startswith("nfin=")]
            if len(fins) != 1:
                raise AreaError("%s: device %s has no single nfin" % (name, words[0]))
            count = value(fins[0].split("=", 1)[1])
            if count < 1 or count != int(count):
                raise AreaError("%s: device %s has nfin=%s" % (name, words[0], fins[0]))
            parts["devices"].append((words[0], words[5] if len(words) > 5 else "", int(count)))
        elif kind == "r":
            parts["resistors"].append((words[0], value(" ".join(words[3:]))))
        elif kind == "c":
            entry = (words[0], value(" ".join(words[3:])))
            parts["wire_loads" if "wirex" in line.lower() else "capacitors"].append(entry)
        elif kind == "x" and words[-1].lower() == "zss_slicer":
            continue
        elif kind == "x":
            raise AreaError("%s holds the instance %s; list leaf blocks only" % (name, words[0]))
        elif not keyword.startswith("."):
            raise AreaError("%s: element %s is not counted" % (name, words[0]))
    if found is None:
        raise AreaError("no subcircuit %s" % name)
    if found is True:
        raise AreaError("subcircuit %s has no .ends" % name)
    return parts


def device_area_nm2(fins):
    """Footprint of one device on the kit's grid: a gate pitch a finger, and one more for its diffusion break."""
    fingers = math.ceil(fins / FINS_PER_FINGER)
    return (fingers + 1) * GATE_PITCH_NM * HALF_ROW_NM


def resistor_area_um2(ohms):
    """Assumed strip resistor, with its contact heads, at twice its width of pitch."""
    squares = ohms / SHEET_OHMS + RESISTOR_HEAD_SQUARES
    return squares * RESISTOR_WIDTH_UM * 2 * RESISTOR_WIDTH_UM


def capacitor_area_um2(farads):
    return farads * 1e15 / CAP_DENSITY_FF_UM2


def summary(parts):
    """Counts and area estimate of one block."""
    devices = parts["devices"]
    device_um2 = sum(device_area_nm2(fins) for _, _, fins in devices) * 1e-6
    resistor_um2 = sum(resistor_area_um2(ohms) for _, ohms in parts["resistors"])
    capacitor_um2 = sum(capacitor_area_um2(farads) for _, farads in parts["capacitors"])
    return {
        "transistors": len(devices),
        "fins": sum(fins for _, _, fins in devices),
        "resistors": len(parts["resistors"]),
        "ohms": sum(ohms for _, ohms in parts["resistors"]),
        "capacitors": len(parts["capacitors"]),
        "farads": sum(farads for _, farads in parts["capacitors"]),
        "wire_loads": len(parts["wire_loads"]),
        "device_um2": device_um2,
        "resistor_um2": resistor_um2,
        "capacitor_um2": capacitor_um2,
        "area_um2": device_um2 / UTILISATION + resistor_um2 + capacitor_um2,
    }


def per_bit(blocks):
    """Sum of the blocks of one DQ bit, the byte's shared blocks at one ninth."""
    total = {key: 0.0 for key in next(iter(blocks.values()))}
    for name, figures in blocks.items():
        share = OWN[name] + SHARED.get(name, 0) / BITS_A_BYTE
        for key in total:
            total[key] += share * figures[key]
    return total


def per_byte(blocks):
    total = {key: 0.0 for key in next(iter(blocks.values()))}
    for name, figures in blocks.items():
        share = OWN[name] * BITS_A_BYTE + SHARED.get(name, 0)
        for key in total:
            total[key] += share * figures[key]
    return total


def kit_check(pdk):
    """The device rule against the kit's own cells: (cell, devices, fins, rule area, LEF area) in um2."""
    netlist = pdk / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
    lef = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "lef" / "asap7sc7p5t_28_R_1x_220121a.lef"
    for path in (netlist, lef):
        if not path.is_file():
            raise AreaError("kit file missing: %s" % path)
    cells = netlist.read_text()
    sizes = dict((match.group(1), float(match.group(2)) * float(match.group(3)))
                 for match in re.finditer(r"MACRO (\S+)\s.*?SIZE ([\d.]+) BY ([\d.]+)", lef.read_text(), re.S))
    rows = []
    for cell in CHECK_CELLS:
        if cell not in sizes:
            raise AreaError("no LEF size for %s" % cell)
        figures = summary(subcircuit(cells, cell))
        rows.append((cell, figures["transistors"], figures["fins"], figures["device_um2"], sizes[cell]))
    return rows


def synthesise(folder, keep_hierarchy=False):
    """Yosys with read_slang on rtl/*.sv, mapped to the kit's slow-corner Liberty; (cells, area, sequential area),
    or with the hierarchy kept the cells and flops of each part (see part_figures)."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise AreaError("FLOW_HOME is not set, so the kit's Liberty can't be found")
    library = Path(flow) / "platforms" / "asap7" / "lib" / "NLDM"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise AreaError("no rtl/*.sv")
    if not shutil.which("yosys"):
        raise AreaError("yosys is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:

        # Unpack the Liberty files outside the repository, since ABC reads no gzip
        liberty = []
        for name in SLOW_LIBERTY:
            source = library / name
            if not source.is_file():
                raise AreaError("kit Liberty missing: %s" % source)
            target = Path(scratch) / name.replace(".gz", "")
            opener = gzip.open if name.endswith(".gz") else open
            with opener(source, "rb") as stream, open(target, "wb") as out:
                shutil.copyfileobj(stream, out)
            liberty.append(str(target))
        dont_use = " ".join("-dont_use %s" % pattern for pattern in DONT_USE)
        libraries = " ".join("-liberty %s" % path for path in liberty)
        report = Path(scratch) / "stat.json"
        script = "; ".join([
            "read_slang %s --top zss_byte%s" % (" ".join(sources), " --keep-hierarchy" if keep_hierarchy else ""),
            "synth -top zss_byte" + ("" if keep_hierarchy else " -flatten"),
            "dfflibmap -liberty %s %s" % (liberty[-1], dont_use),
            "abc %s %s" % (libraries, dont_use),
            "opt_clean",
            "tee -q -o %s stat -json %s" % (report, libraries),
            "tee -o %s stat %s" % (folder / "stat.txt", libraries),
        ])
        print("area: yosys on %d RTL files, slow-corner Liberty" % len(sources), flush=True)
        run = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script], cwd=ROOT,
                             capture_output=True, text=True)
        if run.returncode != 0:
            raise AreaError("yosys failed (%d); see %s" % (run.returncode, folder / "yosys.log"))
        if keep_hierarchy:
            return part_figures(report.read_text())
        return stat_figures(report.read_text())


def stat_figures(text):
    """Cell count and area of zss_byte from Yosys's stat -json."""
    try:
        modules = json.loads(text)["modules"]
    except (ValueError, KeyError) as error:
        raise AreaError("can't read Yosys's stat report: %s" % error)
    top = modules.get("\\zss_byte") or modules.get("zss_byte")
    if not top:
        raise AreaError("Yosys's stat report holds no zss_byte")
    try:
        cells, area = int(top["num_cells"]), float(top["area"])
    except (KeyError, TypeError, ValueError) as error:
        raise AreaError("Yosys's stat report lacks the cell count or area: %s" % error)
    if cells <= 0 or not area > 0:
        raise AreaError("Yosys reported %d cells and %g um2" % (cells, area))
    sequential = float(top.get("sequential_area", float("nan")))
    return cells, area, sequential


def module_part(name):
    """The part a module of the kept hierarchy belongs to: its source module, without Yosys's decorations."""
    name = name.lstrip("\\")
    if name.startswith("$paramod"):
        name = name.split("\\")[1] if "\\" in name else name
    return name.split("$")[0]


def part_figures(text):
    """Cells and flops of zss_byte by part, from Yosys's stat -json with the hierarchy kept.

    Returns {part: [instances, cells, flops]}, each part's figures being its own cells without those of
    the modules it instantiates, summed over its instances; the part "total" holds the whole byte. A
    PRBS7 checker inside another part (the trial checker's) counts with that part.
    """
    try:
        modules = json.loads(text)["modules"]
    except (ValueError, KeyError) as error:
        raise AreaError("can't read Yosys's stat report: %s" % error)
    names = {name.lstrip("\\"): name for name in modules}
    if "zss_byte" not in names:
        raise AreaError("Yosys's stat report holds no zss_byte")
    parts = {}

    # Walk the instances down from the top, counting each module's own cells once an instance
    def walk(name, depth, parent):
        if depth > 16:
            raise AreaError("hierarchy deeper than 16 below zss_byte")
        try:
            types = modules[names[name]]["num_cells_by_type"]
        except KeyError as error:
            raise AreaError("no cell counts for module %s: %s" % (name, error))
        part = module_part(name)
        if part == "zss_prbs7" and parent not in (None, "zss_byte"):
            part = parent
        own = flops = 0
        for cell, count in types.items():
            if cell.lstrip("\\") in names:
                for _ in range(int(count)):
                    walk(cell.lstrip("\\"), depth + 1, part)
            else:
                own += int(count)
                flops += int(count) if "DFF" in cell.upper() else 0
        figures = parts.setdefault(part, [0, 0, 0])
        figures[0] += 0 if part == parent else 1
        figures[1] += own
        figures[2] += flops

    walk("zss_byte", 0, None)
    parts["total"] = [1, sum(figures[1] for figures in parts.values()), sum(figures[2] for figures in parts.values())]
    if parts["total"][1] <= 0:
        raise AreaError("Yosys reported no cells in zss_byte")
    return parts


def render(blocks, bit, byte, check, logic, stamp):
    cells, logic_um2, sequential_um2 = logic
    lines = [".. Generated by doc/area.py (make area) on %s from spice/ and rtl/ at %s. Do not edit." % stamp, ""]

    lines += ["The slice is not drawn on this kit, so its area is an estimate from the schematic. Each device of "
              "the SPICE subcircuits is placed on the grid of the kit's \"ASAP7 PDK Design Rule Manual\" (release "
              "1p7), with a fin pitch of %d nm (FIN.S.1, table 3.3.1) and a gate pitch of %d nm (GATE.S.1, table "
              "3.4.1). A device of N fins is drawn as the kit's "
              "7.5-track cells draw theirs, as ceil(N/3) fingers of 3 fins, and each finger takes one gate pitch "
              "of a half row that is %d nm (5 fin pitches) tall. Each device adds one more gate pitch for its "
              "diffusion break. The devices are assumed to fill %d %% of their block, and the rest is left for "
              "wiring. The wire loads (0.15 fF on every local net) are parasitics and take no area."
              % (FIN_PITCH_NM, GATE_PITCH_NM, HALF_ROW_NM, round(UTILISATION * 100)), ""]

    lines += ["The kit holds no resistor or capacitor, so the ideal ones are sized by assumption. A resistor is a "
              "strip %.1f µm wide of %d Ω per square, with two squares of contact heads, at a pitch of twice its "
              "width. Its width is not checked against the driver's current. A capacitor is a stacked-finger metal "
              "capacitor of %.0f fF/µm². These three figures are assumptions, not kit data."
              % (RESISTOR_WIDTH_UM, SHEET_OHMS, CAP_DENSITY_FF_UM2), ""]

    lines += ["The device rule is checked against the kit's own cells below: their devices and fins are read from "
              "the kit's netlist, and their area from its LEF.", ""]
    lines += list_table(["Kit cell", "Devices", "Fins", "Rule (µm²)", "LEF (µm²)", "Rule / LEF"],
                   [[name, str(devices), str(fins), "%.4f" % rule, "%.4f" % drawn, "%.2f" % (rule / drawn)]
                    for name, devices, fins, rule, drawn in check])

    lines += ["Every count below is read from the subcircuits in ``spice/`` (schematic). Resistor and capacitor "
              "totals are at nominal values (rscale = cscale = 1).", ""]
    rows = []
    for name, figures in blocks.items():
        rows.append(["``%s``" % name, "%d" % figures["transistors"], "%d" % figures["fins"],
                     "%d" % figures["resistors"], "%.1f" % (figures["ohms"] / 1e3), "%d" % figures["capacitors"],
                     "%.1f" % (figures["farads"] * 1e15), "%d" % figures["wire_loads"],
                     "%.2f" % figures["device_um2"], "%.2f" % (figures["resistor_um2"] + figures["capacitor_um2"]),
                     "%.1f" % figures["area_um2"]])
    lines += list_table(["Block", "Transistors", "Fins", "Resistors", "R (kΩ)", "Capacitors", "C (fF)", "Wire loads",
                    "Devices (µm²)", "R and C (µm²)", "Block estimate (µm²)"], rows)

    lines += ["A DQ bit holds one ``zss_ser4``, ``zss_drv``, ``zss_dly``, ``zss_vref`` and ``zss_div2``, and two "
              "each of ``zss_slicer`` and ``zss_des2``. The byte (8 DQ and DBI, 9 bits) shares one ``zss_dqsrx``, "
              "the two ``zss_ser4`` and ``zss_drv`` pairs of WDQS_t/c, one ``zss_zq`` and one ``zss_dcdet``, so a "
              "bit counts them at one ninth, as its energy does. The comparators of ``zss_zq`` and ``zss_dcdet`` "
              "are ``zss_slicer`` instances, so their rows above leave them out and the byte counts two more "
              "slicers. The logic is synthesised for the whole byte.", ""]
    lines += list_table(["Figure", "A DQ bit", "The byte (9 bits)"], [
        ["Transistors (schematic)", "%.1f" % bit["transistors"], "%d" % round(byte["transistors"])],
        ["Fins (schematic)", "%.1f" % bit["fins"], "%d" % round(byte["fins"])],
        ["Device area on the grid (µm², estimate)", "%.2f" % bit["device_um2"], "%.1f" % byte["device_um2"]],
        ["Resistor area (µm², assumed density)", "%.2f" % bit["resistor_um2"], "%.1f" % byte["resistor_um2"]],
        ["Capacitor area (µm², assumed density)", "%.2f" % bit["capacitor_um2"], "%.1f" % byte["capacitor_um2"]],
        ["Analog area (µm², estimate)", "%.1f" % bit["area_um2"], "%.0f" % byte["area_um2"]],
        ["Logic cells (Yosys)", "%.0f" % (cells / BITS_A_BYTE), "%d" % cells],
        ["Logic cell area (µm², Yosys, slow Liberty)", "%.0f" % (logic_um2 / BITS_A_BYTE), "%.0f" % logic_um2],
        ["Slice (µm², estimate)", "%.0f" % (bit["area_um2"] + logic_um2 / BITS_A_BYTE),
         "%.0f" % (byte["area_um2"] + logic_um2)],
    ])

    lines += ["The logic's figures come from Yosys (``read_slang`` on ``rtl/*.sv``, top ``zss_byte``, ``synth "
              "-flatten``, then ``dfflibmap`` and ``abc`` on the kit's RVT Liberty at the slow corner, with the "
              "flow's dont-use list) and its ``stat -liberty``. They are the cell area after synthesis, before "
              "placement, buffering and timing repair, and %.0f µm² of it is flip-flops." % sequential_um2, ""]
    return "\n".join(lines)


def show_parts():
    """Print the logic's cells and flops by part, with the hierarchy kept."""
    parts = synthesise(LOG_FOLDER / "parts", keep_hierarchy=True)
    for name, (instances, cells, flops) in sorted(parts.items(), key=lambda item: -item[1][1]):
        print("area: part %-14s x%-2d %6d cells %5d flops" % (name, instances, cells, flops), flush=True)
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--parts"]:
        return show_parts()
    if argv:
        raise AreaError("usage: doc/area.py [--parts]")
    pdk = Path(os.environ.get("PDK_ROOT", ""))
    blocks = {}
    for name in BLOCKS:
        path = ROOT / "spice" / (name + ".sp")
        if not path.is_file():
            raise AreaError("block missing: %s" % path)
        blocks[name] = summary(subcircuit(path.read_text(), name))
        figures = blocks[name]
        print("area: %s %d transistors, %d fins, %.1f um2" % (name, figures["transistors"], figures["fins"],
                                                             figures["area_um2"]), flush=True)

    # Check the device rule against the kit's cells
    check = kit_check(pdk)
    for cell, _, _, rule, drawn in check:
        print("area: rule %.4f um2 against LEF %.4f um2 for %s" % (rule, drawn, cell), flush=True)

    # Synthesise the logic
    logic = synthesise(LOG_FOLDER)
    print("area: logic %d cells, %.1f um2" % logic[:2], flush=True)

    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "rtl"], cwd=ROOT, capture_output=True,
                             text=True)
    if revision.returncode != 0 or changed.returncode != 0:
        raise AreaError("git can't name the revision")
    stamp = (datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"),
             revision.stdout.strip() + (" with local changes" if changed.stdout.strip() else ""))
    OUTPUT.write_text(render(blocks, per_bit(blocks), per_byte(blocks), check, logic, stamp))
    print("area: wrote %s" % OUTPUT.relative_to(ROOT), flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AreaError as error:
        print("area failed: %s" % error, file=sys.stderr)
        sys.exit(1)
