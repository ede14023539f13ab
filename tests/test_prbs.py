"""PRBS generators: period, run lengths, first bits, recurrence and bad seeds."""

import numpy as np
import pytest

from readslice import prbs

CASES = [(prbs.PRBS7, prbs.SEED_PRBS7), (prbs.PRBS9, prbs.SEED_PRBS9), (prbs.PRBS11, prbs.SEED_PRBS11)]


def runs(bits):
    """(level, length) of every run of one period read as a circle."""
    start = np.flatnonzero(bits != np.roll(bits, 1))[0]
    turned = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(np.r_[turned, 1 - turned[-1]]) != 0) + 1
    lengths = np.diff(np.r_[0, edges])
    return list(zip(turned[np.r_[0, edges[:-1]]], lengths))


@pytest.mark.parametrize("polynomial, seed", CASES)
def test_period(polynomial, seed):
    order = polynomial[0]
    period = 2 ** order - 1
    bits = prbs.prbs(polynomial, 2 * period + 5, seed)
    assert np.array_equal(bits[:period + 5], bits[period:])
    for shift in range(1, period):
        if period % shift == 0:
            assert not np.array_equal(bits[:period - shift], bits[shift:period])
    assert bits[:period].sum() == 2 ** (order - 1)


@pytest.mark.parametrize("polynomial, seed", CASES)
def test_run_lengths(polynomial, seed):
    order = polynomial[0]
    found = runs(prbs.prbs(polynomial, 2 ** order - 1, seed))
    for level in (0, 1):
        lengths = [length for value, length in found if value == level]
        longest = order if level == 1 else order - 1
        assert max(lengths) == longest and lengths.count(longest) == 1
        for length in range(1, order - 1):
            assert lengths.count(length) == 2 ** (order - length - 2)


@pytest.mark.parametrize("polynomial, seed", CASES)
def test_recurrence(polynomial, seed):
    order, tap = polynomial
    bits = prbs.prbs(polynomial, 300, seed)
    index = np.arange(order, 300)
    assert np.array_equal(bits[index], bits[index - order] ^ bits[index - tap])


def test_first_bits():
    assert prbs.prbs7(16).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs.prbs9(12).tolist() == [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1]
    # all-ones seed: taps 11 and 9 see the seed for nine bits
    assert prbs.prbs11(20).tolist() == [0] * 9 + [1, 1] + [0] * 7 + [1, 1]
    assert prbs.prbs7(8, seed=0x01).tolist() == [0, 0, 0, 0, 0, 1, 1, 0]


def test_other_seed_is_a_rotation():
    reference = prbs.prbs7(254)
    other = prbs.prbs7(127, seed=0x35)
    matches = [shift for shift in range(127) if np.array_equal(reference[shift:shift + 127], other)]
    assert len(matches) == 1 and matches[0] != 0


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=seed)


def test_zero_seed_fails_for_every_order():
    for polynomial, _ in CASES:
        with pytest.raises(ValueError):
            prbs.prbs(polynomial, 10, 0)
