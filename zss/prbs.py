"""PRBS patterns."""

import numpy as np


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as a list of 0/1, from a non-zero seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be 1 to 127, not %r" % seed)
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)
