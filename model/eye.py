"""Held eye of the integrate-and-dump receiver from pulse responses.

The pad voltage less vref for bits b[line][m] on the five coupled lines is

    x(t) = low_level + sum over lines and bits of b[line][m] * p_line(t - m ui)

and the path that takes bit n holds

    held[n] = (1 / ui) * integral of g(x(t)) over its window, from t_n to t_n + ui
    t_n = strobe_delay + (n + phase) * ui

where g is the integrator's held output against a constant input. Peak-distortion analysis
picks the bits from the linear cursors

    c[line][k] = (1 / ui) * integral of p_line(t) from t_k to t_k + ui

so bit m of a line adds c[line][n - m] to the window average of bit n.
"""

from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve

# Victim, its first neighbours n1 and p1, and its second neighbours n2 and p2: the worst
# line of a byte sits in the middle of the 8 DQ and DBI.
BYTE_LINES = ("victim", "first_neighbour", "first_neighbour", "second_neighbour", "second_neighbour")
BYTE_NAMES = ("v", "n1", "p1", "n2", "p2")
DBI_MOST_TOGGLES = 4
WINDOW_SAMPLES = 128


@dataclass
class Worst:
    """Worst 1 and worst 0 of one window phase, in held volts and linear input volts."""
    held_one: float
    held_zero: float
    input_one: float
    input_zero: float
    bits_one: np.ndarray     # [line, k], bit -k of each byte line
    bits_zero: np.ndarray
    cursors: np.ndarray      # [line, k]
    indices: np.ndarray      # k

    @property
    def eye(self):
        return self.held_one - self.held_zero

    @property
    def input_eye(self):
        return self.input_one - self.input_zero


def window_average(time, wave, start, ui):
    """(1 / ui) * integral of wave over [start, start + ui], by the trapezoid rule."""
    edges = np.array([start, start + ui])
    inside = time[(time > edges[0]) & (time < edges[1])]
    points = np.concatenate(([edges[0]], inside, [edges[1]]))
    values = np.interp(points, time, wave, left=0.0, right=0.0)
    return float(np.trapezoid(values, points) / ui)


def cursor_range(pulses, phase):
    """Cursor indices k whose windows overlap the pulse record."""
    first = int(np.floor((pulses.time[0] - pulses.strobe_delay) / pulses.ui - phase)) - 1
    last = int(np.ceil((pulses.time[-1] - pulses.strobe_delay) / pulses.ui - phase)) + 1
    return np.arange(first, last + 1)


def cursors(pulses, line, phase):
    """c[k] of one line for k in cursor_range, as an array and the indices."""
    indices = cursor_range(pulses, phase)
    wave = pulses.response(line)
    step = np.diff(pulses.time)
    integral = np.concatenate(([0.0], np.cumsum((wave[1:] + wave[:-1]) / 2 * step)))
    edges = pulses.strobe_delay + (np.append(indices, indices[-1] + 1) + phase) * pulses.ui
    area = np.interp(edges, pulses.time, integral)
    return np.diff(area) / pulses.ui, indices


def byte_cursors(pulses, phase):
    """Cursors of the five byte lines, [line, k], with k from the returned indices."""
    table = {line: cursors(pulses, line, phase) for line in set(BYTE_LINES)}
    return np.array([table[line][0] for line in BYTE_LINES]), table["victim"][1]


def worst_bits(table, indices, victim_bit, toggles=None):
    """Bits that push the victim's window average furthest toward the wrong side.

    A worst 1 (victim_bit 1) takes every other bit whose cursor is negative, a worst 0 every
    bit whose cursor is positive. With toggles set, at most that many of the byte lines may
    change between adjacent bits (the DBI-AC bound), and the best legal pattern is found by
    dynamic programming over the 32 states of the five lines.
    """
    table = np.asarray(table, dtype=float)
    main = int(np.flatnonzero(indices == 0)[0])
    sign = 1.0 if victim_bit else -1.0
    cost = sign * table
    if toggles is None:
        bits = (cost < 0).astype(int)
        bits[0, main] = victim_bit
        return bits

    lines, count = table.shape
    states = np.arange(2 ** lines)
    state_bits = (states[:, None] >> np.arange(lines)[None, :]) & 1
    toggled = np.array([[bin(a ^ b).count("1") for b in states] for a in states])
    allowed = toggled <= toggles
    step_cost = state_bits @ cost
    step_cost[state_bits[:, 0] != victim_bit, main] = np.inf

    total = step_cost[:, 0].copy()
    came_from = np.zeros((len(states), count), dtype=int)
    for k in range(1, count):
        options = np.where(allowed, total[:, None], np.inf)
        came_from[:, k] = np.argmin(options, axis=0)
        total = options[came_from[:, k], states] + step_cost[:, k]
    state = int(np.argmin(total))
    path = [state]
    for k in range(count - 1, 0, -1):
        state = came_from[state, k]
        path.append(state)
    return state_bits[path[::-1]].T.copy()


def byte_wave(pulses, bits, indices, times):
    """x(t) of the byte lines at TIMES around bit 0, from bits [line, k] of bit -k."""
    wave = np.full(np.shape(times), pulses.low_level)
    for line, row in zip(BYTE_LINES, bits):
        response = pulses.response(line)
        for k, bit in zip(indices, row):
            if bit:
                wave += np.interp(times + k * pulses.ui, pulses.time, response, left=0.0, right=0.0)
    return wave


def held_of_wave(transfer, wave):
    """(1 / ui) * integral of g(x) over a window sampled at WINDOW_SAMPLES + 1 even points."""
    return float(np.trapezoid(transfer(wave)) / (len(wave) - 1))


def window_times(pulses, phase, bit=0):
    start = pulses.strobe_delay + (bit + phase) * pulses.ui
    return start + np.linspace(0.0, pulses.ui, WINDOW_SAMPLES + 1)


def worst_case(pulses, transfer, phase, toggles=None):
    """Worst 1 and worst 0 at a window phase, held through the transfer."""
    table, indices = byte_cursors(pulses, phase)
    times = window_times(pulses, phase)
    held, linear, picks = {}, {}, {}
    for bit in (1, 0):
        bits = worst_bits(table, indices, bit, toggles)
        picks[bit] = bits
        linear[bit] = pulses.low_level + float(np.sum(bits * table))
        held[bit] = held_of_wave(transfer, byte_wave(pulses, bits, indices, times))
    return Worst(held[1], held[0], linear[1], linear[0], picks[1], picks[0], table, indices)


def bathtub(pulses, transfer, limit, phases, toggles=None):
    """Worst-case held eye at each phase, the width of the span at or above LIMIT and its centre.

    The span is the run of phases around the best eye, so a second opening elsewhere does
    not widen it. Width is in UI, zero when no phase reaches the limit.
    """
    phases = np.asarray(phases, dtype=float)
    eyes = np.array([worst_case(pulses, transfer, phase, toggles).eye for phase in phases])
    return eyes, *open_span(phases, eyes, limit)


def open_span(phases, eyes, limit):
    """Width and centre of the run of phases around the largest eye that stays at or above LIMIT."""
    best = int(np.argmax(eyes))
    if eyes[best] < limit:
        return 0.0, float(phases[best])
    low = high = best
    while low > 0 and eyes[low - 1] >= limit:
        low -= 1
    while high < len(eyes) - 1 and eyes[high + 1] >= limit:
        high += 1
    left = _crossing(phases, eyes, limit, low, low - 1)
    right = _crossing(phases, eyes, limit, high, high + 1)
    return float(right - left), float((left + right) / 2)


def _crossing(phases, eyes, limit, inside, outside):
    """Phase where the eye meets the limit between an open and a closed sample."""
    if outside < 0 or outside >= len(phases):
        return phases[inside]
    fraction = (eyes[inside] - limit) / (eyes[inside] - eyes[outside])
    return phases[inside] + fraction * (phases[outside] - phases[inside])


def pad_eye_width(pulses, samples=256):
    """Worst-case eye width at vref on the pad, in UI.

    At the instant t = strobe_delay + tau of bit 0 the worst 1 is
    low_level + p_v(t) + every negative p_line(t - m ui) of the other bits and lines, and
    the worst 0 is low_level + every positive one. The eye is open where the worst 1 is
    above 0 and the worst 0 below it, and the width is the longest open run around the UI.
    """
    ui = pulses.ui
    times = pulses.strobe_delay + np.arange(samples) / samples * ui
    bits = np.arange(int(np.floor(pulses.time[0] / ui)) - 1, int(np.ceil(pulses.time[-1] / ui)) + 2)
    one = np.full(samples, pulses.low_level)
    zero = np.full(samples, pulses.low_level)
    for number, line in enumerate(BYTE_LINES):
        values = np.interp(times[None, :] - bits[:, None] * ui, pulses.time, pulses.response(line),
                           left=0.0, right=0.0)
        if number == 0:
            one += values[bits == 0][0]
            values = values[bits != 0]
        one += np.minimum(values, 0).sum(axis=0)
        zero += np.maximum(values, 0).sum(axis=0)
    opened = (one > 0) & (zero < 0)
    if opened.all():
        return 1.0
    if not opened.any():
        return 0.0
    rolled = np.roll(opened, -int(np.argmin(opened))).astype(int)
    changes = np.flatnonzero(np.diff(np.concatenate(([0], rolled, [0]))))
    return float(np.max(changes[1::2] - changes[::2]) / samples)


def sequence_held(pulses, transfer, victim_bits, neighbours, phase):
    """Held value of every victim bit of a sent sequence, [phase, bit] for an array of phases.

    neighbours maps n1, p1, n2 and p2 to their bits (a missing line is held low). Every line
    is low before bit 0, as at the start of a burst. Each line's x(t) is its bit train
    convolved with its pulse on the pulse record's grid.
    """
    victim_bits = np.asarray(victim_bits, dtype=int)
    count = len(victim_bits)
    lines = {"v": victim_bits}
    for name in BYTE_NAMES[1:]:
        bits = np.asarray(neighbours.get(name, np.zeros(count, dtype=int)), dtype=int)
        if len(bits) < count:
            raise ValueError(f"{name} has {len(bits)} bits, the victim {count}")
        lines[name] = bits[:count]
    step = pulses.time[1] - pulses.time[0]
    per_ui = int(round(pulses.ui / step))
    lead = int(round(-pulses.time[0] / step))
    if abs(per_ui * step - pulses.ui) > 1e-6 * pulses.ui or abs(lead * step + pulses.time[0]) > 1e-6 * step:
        raise ValueError("the pulse grid must hold a whole number of samples a UI from bit 0")

    before = 2 * per_ui
    samples = before + (count + 2) * per_ui + len(pulses.time)
    wave = np.full(samples, pulses.low_level)
    for name, line in zip(BYTE_NAMES, BYTE_LINES):
        train = np.zeros(samples)
        train[before + np.arange(count)[lines[name] == 1] * per_ui] = 1.0
        wave += fftconvolve(train, pulses.response(line))[lead:lead + samples]
    times = (np.arange(samples) - before) * step
    held = transfer(wave)
    integral = np.concatenate(([0.0], np.cumsum((held[1:] + held[:-1]) / 2 * step)))
    starts = pulses.strobe_delay + (np.arange(count)[None, :] + np.atleast_1d(phase)[:, None]) * pulses.ui
    if starts.min() < times[0]:
        raise ValueError("the first window starts more than two UI before bit 0")
    held = (np.interp(starts + pulses.ui, times, integral) - np.interp(starts, times, integral)) / pulses.ui
    return held if np.ndim(phase) else held[0]


def sequence_eye(held, bits):
    """Lowest held value of the 1 bits less the highest of the 0 bits."""
    held = np.asarray(held, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if held.shape != bits.shape or bits.all() or not bits.any():
        raise ValueError("need one held value a bit and both 1s and 0s")
    return float(held[bits == 1].min() - held[bits == 0].max())
