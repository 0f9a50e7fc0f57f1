"""Kit standard cells for bench decks"""

import os
import re
import threading
from pathlib import Path

KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.cdl"
FLOP = "DFFHQNx1_ASAP7_75t_R"
DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$")


class KitError(RuntimeError):
    pass


def cell_text(name, netlist=KIT_NETLIST):
    """One cell of the kit's CDL netlist, its devices renamed N* for the osdi models.

    The kit names its devices MM*, and ngspice takes an OSDI device only under a name that starts with
    N. The drawn width is dropped because the fin count sets it.
    """
    netlist = Path(netlist)
    if not netlist.exists():
        raise KitError("kit netlist %s not found" % netlist)
    lines = netlist.read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if line.upper().split()[:2] == [".SUBCKT", name.upper()]]
    if len(heads) != 1:
        raise KitError("%s holds %d cells named %s" % (netlist, len(heads), name))
    body = []
    for line in lines[heads[0] + 1:]:
        if line.upper().startswith(".ENDS"):
            break
        match = DEVICE.match(line)
        if not match:
            raise KitError("%s: line of %s not read: %r" % (netlist, name, line))
        fins = re.search(r"\bnfin=(\d+)", match.group(7))
        if not fins:
            raise KitError("%s: device without a fin count: %r" % (netlist, line))
        body.append("N%s %s %s %s %s %s l=20n nfin=%s" % (match.group(1), *match.group(2, 3, 4, 5, 6), fins.group(1)))
    else:
        raise KitError("%s: cell %s has no end" % (netlist, name))
    if not body:
        raise KitError("%s: cell %s is empty" % (netlist, name))
    return "\n".join([lines[heads[0]].replace(".SUBCKT", ".subckt")] + body + [".ends %s" % name]) + "\n"


def include(folder=None, names=(FLOP,)):
    """An .include line for a run-time copy of kit cells, written into the run folder.

    Decks that run side by side share the folder, so the copy is replaced in one step.
    """
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise KitError("no run folder for the kit cells (SIGNOFF_DIR unset)")
    text = "* run-time copy of kit cells from %s\n" % KIT_NETLIST + "".join(cell_text(name) for name in names)
    target = Path(folder) / "kit_cells.sp"
    if not (target.exists() and target.read_text() == text):
        partial = target.with_name("kit_cells.sp.%d.%d" % (os.getpid(), threading.get_ident()))
        partial.write_text(text)
        os.replace(partial, target)
    return ".include %s\n" % target
