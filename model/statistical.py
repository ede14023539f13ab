"""Statistical eye of the held value at a target error rate.

Every bit of the victim's neighbours in time and of the four neighbour lines is 0 or 1 with
equal chance and independent, so the window average of the victim's bit 0 is

    x = low_level + b0 * c_v[0] + sum of b * c over every other (line, k)

and its density is the product of two-point factors, built by convolution on a grid. The
window phase moves by a Gaussian jitter, so the density is a mixture over phase offsets
weighted by the Gaussian, and Gaussian input noise is convolved in last. The inner levels
x1 (bit 1) and x0 (bit 0) are where each tail holds the target rate, and the held eye is
g(x1) - g(x0). Passing the window average through g, rather than each waveform, is exact
for a linear integrator and leaves the compression of the inner levels slightly low.
"""

from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

from model import eye

GRID_STEP = 20e-6
JITTER_SPAN = 8.0
JITTER_STEPS_PER_SIGMA = 4


@dataclass
class StatisticalEye:
    held: float        # g(x1) - g(x0), volts
    input_one: float   # x1
    input_zero: float  # x0
    rate: float


def shifted(density, value):
    """DENSITY moved up by VALUE on the grid, by linear interpolation between bins."""
    whole = int(np.floor(value / GRID_STEP))
    fraction = value / GRID_STEP - whole
    moved = np.zeros_like(density)
    for bins, share in ((whole, 1 - fraction), (whole + 1, fraction)):
        if bins >= 0:
            moved[bins:] += share * density[:len(density) - bins]
        else:
            moved[:bins] += share * density[-bins:]
    return moved


def two_point_density(values, grid):
    """Density on GRID of the sum of b * value over independent equiprobable bits b."""
    density = np.zeros_like(grid)
    density[np.argmin(np.abs(grid))] = 1.0 / GRID_STEP
    for value in values:
        density = 0.5 * density + 0.5 * shifted(density, value)
    return density


def tail_level(grid, below, rate):
    """Lowest grid level at which the cumulative share BELOW reaches RATE, interpolated."""
    index = int(np.searchsorted(below, rate))
    if index == 0 or index >= len(grid):
        raise ValueError(f"the rate {rate:g} lies outside the grid's density")
    fraction = (rate - below[index - 1]) / (below[index] - below[index - 1])
    return float(grid[index - 1] + fraction * (grid[index] - grid[index - 1]))


def statistical_eye(pulses, transfer, phase, jitter_rms=1e-12, noise_rms=1e-3, rate=1e-12):
    """Held eye at RATE for each bit value, at a window phase in UI."""
    if jitter_rms > 0:
        offsets = np.arange(-JITTER_SPAN, JITTER_SPAN + 1e-9, 1 / JITTER_STEPS_PER_SIGMA) * jitter_rms
        weights = norm.pdf(offsets / jitter_rms)
        weights /= weights.sum()
    else:
        offsets, weights = np.zeros(1), np.ones(1)

    spread = []
    for offset in offsets:
        table, indices = eye.byte_cursors(pulses, phase + offset / pulses.ui)
        main = table[0, indices == 0][0]
        others = np.delete(table.reshape(-1), int(np.flatnonzero(indices == 0)[0]))
        spread.append((main, others))
    reach = max(abs(pulses.low_level) + abs(main) + np.abs(others).sum() for main, others in spread)
    reach += 10 * noise_rms + 10 * GRID_STEP
    grid = np.arange(-np.ceil(reach / GRID_STEP), np.ceil(reach / GRID_STEP) + 1) * GRID_STEP

    one = np.zeros_like(grid)
    zero = np.zeros_like(grid)
    for weight, (main, others) in zip(weights, spread):
        density = two_point_density(others, grid)
        one += weight * shifted(density, pulses.low_level + main)
        zero += weight * shifted(density, pulses.low_level)
    if noise_rms > 0:
        kernel_grid = np.arange(-np.ceil(10 * noise_rms / GRID_STEP), np.ceil(10 * noise_rms / GRID_STEP) + 1)
        kernel = norm.pdf(kernel_grid * GRID_STEP / noise_rms)
        kernel /= kernel.sum()
        one = np.convolve(one, kernel, mode="same")
        zero = np.convolve(zero, kernel, mode="same")

    input_one = tail_level(grid, np.cumsum(one) / one.sum(), rate)
    input_zero = -tail_level(-grid[::-1], np.cumsum(zero[::-1]) / zero.sum(), rate)
    held = float(transfer(input_one) - transfer(input_zero))
    return StatisticalEye(held, input_one, input_zero, rate)
