"""PRBS generators of the DRAM bench.

Fibonacci shift registers after ITU-T O.150: the new bit is the XOR of the two tapped
stages, it is shifted in at stage 1 and it is also the output bit. Stage i of the seed is
bit i-1, so the seed holds the n bits sent just before the first output, the latest in bit 0.
"""

import numpy as np

# polynomial x^n + x^m + 1 as (n, m)
PRBS7 = (7, 6)
PRBS9 = (9, 5)
PRBS11 = (11, 9)

SEED_PRBS7 = 0x7F
SEED_PRBS9 = 0x1FF
SEED_PRBS11 = 0x7FF


def prbs(polynomial, count, seed):
    """COUNT bits of the sequence of POLYNOMIAL = (n, m) from SEED, as a uint8 array."""
    order, tap = polynomial
    if not 0 < tap < order:
        raise ValueError(f"bad polynomial {polynomial}")
    mask = (1 << order) - 1
    if not 0 < seed <= mask:
        raise ValueError(f"seed {seed:#x} of PRBS{order} must be nonzero and fit in {order} bits")
    if count < 0:
        raise ValueError(f"negative bit count {count}")
    bits = np.empty(count, dtype=np.uint8)
    state = seed
    for index in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits


def prbs7(count, seed=SEED_PRBS7):
    return prbs(PRBS7, count, seed)


def prbs9(count, seed=SEED_PRBS9):
    return prbs(PRBS9, count, seed)


def prbs11(count, seed=SEED_PRBS11):
    return prbs(PRBS11, count, seed)
