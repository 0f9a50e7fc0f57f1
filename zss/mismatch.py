"""Threshold mismatch for fixed-seed runs"""

import numpy as np


class MismatchError(RuntimeError):
    pass


def joined_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """One subcircuit of a netlist, from its .subckt line to its .ends line, as a list of lines."""
    lines = joined_lines(text)
    heads = [index for index, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(heads) != 1:
        raise MismatchError("the netlist holds %d subcircuits named %s" % (len(heads), name))
    for index in range(heads[0] + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return lines[heads[0]:index + 1]
        if lines[index].lower().startswith(".subckt"):
            break
    raise MismatchError("subcircuit %s has no end" % name)


def devices(lines):
    """Indices of the transistor lines (names starting with N) of a subcircuit."""
    return [index for index, line in enumerate(lines) if line[:1] in "Nn" and len(line.split()) > 5]


def draw(seed, count, sigma):
    """count threshold shifts from a Gaussian of sigma, fixed by the seed."""
    if sigma <= 0 or count <= 0:
        raise MismatchError("need a positive sigma and device count")
    return np.random.default_rng(seed).normal(0.0, sigma, count)


def with_mismatch(lines, name, shifts):
    """A copy of a subcircuit under a new name, each transistor with its own delvtrand (volts)."""
    indices = devices(lines)
    if not indices:
        raise MismatchError("subcircuit %s has no transistor" % lines[0].split()[1])
    if len(shifts) != len(indices):
        raise MismatchError("%d shifts for %d transistors" % (len(shifts), len(indices)))
    if any("delvtrand" in lines[index].lower() for index in indices):
        raise MismatchError("subcircuit %s already sets delvtrand" % lines[0].split()[1])
    head = lines[0].split()
    copy = [" ".join([head[0], name] + head[2:])] + list(lines[1:-1]) + [".ends %s" % name]
    for index, shift in zip(indices, shifts):
        copy[index] += " delvtrand=%.6g" % shift
    return "\n".join(copy) + "\n"
