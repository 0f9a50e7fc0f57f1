"""Running ngspice decks from command benches."""

import os
import subprocess
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, as a dict of the environment's values."""
    required = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in required if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vmem": float(os.environ.get("SIGNOFF_VMEM", os.environ["SIGNOFF_VDD"])),
        "rscale": float(os.environ.get("SIGNOFF_RSCALE", "1")),
        "cscale": float(os.environ.get("SIGNOFF_CSCALE", "1")),
        "wirex": float(os.environ.get("SIGNOFF_WIREX", "1")),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
    }


def preamble(conditions):
    """Lines that every deck starts with after its title: models, corner and cells."""
    return ".include %s\n.include %s\n" % (conditions["header"], conditions["netlist"])


# Interposer lengths that bench/chan_3line.sp is built for
CHANNEL_LENGTHS_MM = (4.0,)


def channel_length_mm(environment=None):
    """The line length that signoff asks for (SIGNOFF_CHANMM), which must be one the bench model builds.

    Outside signoff the variable is unset and the built length serves. Any other length stops the bench,
    so that a row held on another length can never pass on this one's run.
    """
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_CHANMM")
    if text is None:
        return CHANNEL_LENGTHS_MM[0]
    try:
        length = float(text)
    except ValueError:
        raise SimulationError("unreadable channel length SIGNOFF_CHANMM=%r" % text) from None
    if length not in CHANNEL_LENGTHS_MM:
        raise SimulationError("the %g mm channel is not built yet (bench/chan_3line.sp builds %s mm)"
                              % (length, " and ".join("%g" % built for built in CHANNEL_LENGTHS_MM)))
    return length


def bench_model(name):
    """An .include line for a bench model in bench/; the channel's length is checked first."""
    if name.startswith("chan_3line"):
        channel_length_mm()
    return ".include %s\n" % (ROOT / "bench" / (name + ".sp"))


def write_spiceinit(folder):
    """Put the start-up file in a run folder.

    Decks that run side by side share a folder, so the file is replaced in one step: an ngspice that
    starts while another thread rewrites it would otherwise read it empty and load no models.
    """
    text = "set num_threads=1\nosdi %s\n" % OSDI
    target = Path(folder) / ".spiceinit"
    if target.exists() and target.read_text() == text:
        return
    partial = target.with_name(".spiceinit.%d.%d" % (os.getpid(), threading.get_ident()))
    partial.write_text(text)
    os.replace(partial, target)


# Children still running, so that a failed bench can stop the decks beside it
_LIVE = set()
_LIVE_LOCK = threading.Lock()
_STOPPING = threading.Event()


def stop_all():
    """Kill every deck still running and refuse new ones, so that a bench that has failed ends at once."""
    _STOPPING.set()
    with _LIVE_LOCK:
        for process in _LIVE:
            process.kill()


def _run_timed(command, folder, handle, timeout):
    """Run a command to its end and return its exit code (None after a time-out) and its CPU seconds.

    The CPU time is this child's own, from wait4, so decks that run side by side in threads are each
    counted once.
    """
    with _LIVE_LOCK:
        if _STOPPING.is_set():
            raise SimulationError("not started, because the bench has stopped")
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _LIVE.add(process)
    timer = threading.Timer(timeout, process.kill)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timed_out = not timer.is_alive()
        timer.cancel()
        with _LIVE_LOCK:
            _LIVE.discard(process)
    process.returncode = os.waitstatus_to_exitcode(status)
    return (None if timed_out else process.returncode), usage.ru_utime + usage.ru_stime


def run(deck_text, name, folder, timeout=3600):
    """Run one deck in batch mode and return its log; fail on any error or an unfinished run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    print("ngspice %s" % deck, flush=True)
    with open(log, "w") as handle:
        returncode, seconds = _run_timed(["ngspice", "-b", deck.name], folder, handle, timeout)
    print("ngspice %s took %.1f CPU-s" % (name, seconds), flush=True)
    if returncode is None:
        raise SimulationError("%s stopped after its time-out of %d s" % (deck, timeout))
    text = log.read_text(errors="replace")
    # ASAP7 runs can abort with exit code 0, so the log must show the end of the run
    problems = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
                or "simulation interrupted" in line.lower() or "simulation(s) aborted" in line.lower()]
    if returncode != 0 or problems or "ZSS_DONE" not in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise SimulationError("%s failed (exit %d)\n%s" % (deck, returncode, tail))
    return text


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError("no data file %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError("garbled data file %s" % path)
    return {name: data[:, index] for index, name in enumerate(names)}


def measures(text):
    """The 'name = value' lines of a log, as floats; .meas lines keep their first number."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip()
        if not key or " " in key:
            continue
        try:
            values[key] = float(parts[1].split()[0])
        except (ValueError, IndexError):
            continue
    return values


CONTROL_END = "echo ZSS_DONE\n"
