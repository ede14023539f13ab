"""Figures of the lane's transistor simulation.

Every function takes numpy arrays as the lane writes them with wrdata: a time vector,
sorted and finite, and waveforms of the same length. Input that is missing, empty,
unsorted, mismatched or holds NaN raises ValueError, so a check that cannot be made is
never a pass or a zero.
"""

import numbers

import numpy as np


def _vector(name, values):
    """One-dimensional finite float array."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} has shape {array.shape}, not one dimension")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _time(values):
    """Time vector, at least two points, never decreasing."""
    time = _vector("t", values)
    if time.size < 2:
        raise ValueError("t needs at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("t is not sorted")
    if time[-1] <= time[0]:
        raise ValueError("t spans no time")
    return time


def _waveform(name, values, time):
    """Waveform on the time vector."""
    array = _vector(name, values)
    if array.size != time.size:
        raise ValueError(f"{name} has {array.size} points, t has {time.size}")
    return array


def _scalar(name, value):
    """Finite number."""
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, np.ndarray)):
        raise ValueError(f"{name} is not a number: {value!r}")
    array = np.asarray(value, dtype=float)
    if array.size != 1 or not np.isfinite(array).all():
        raise ValueError(f"{name} is not one finite number: {value!r}")
    return float(array.reshape(-1)[0])


def _integer(name, value):
    """Integer, not a bool."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} is not an integer: {value!r}")
    return int(value)


def _bits(name, values):
    """Array of 0 and 1."""
    array = _vector(name, values)
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


def edges(t, v, level, rising=True):
    """Times where v crosses level upward (or downward), by linear interpolation.

    A sample equal to level counts as above it, so a touch of the level gives one rising
    and one falling crossing.
    """
    time = _time(t)
    wave = _waveform("v", v, time)
    level = _scalar("level", level)
    above = wave >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(t, v, times, level):
    """Logic values of v at the given times: 1 above level, else 0."""
    time = _time(t)
    wave = _waveform("v", v, time)
    times = _vector("times", times)
    level = _scalar("level", level)
    if times.min() < time[0] or times.max() > time[-1]:
        raise ValueError("times fall outside t")
    return (np.interp(times, time, wave) > level).astype(int)


def word_bits(t, rx, ck, level):
    """Received bit stream: rx0 to rx7 at every falling edge of ck, rx0 first in a word."""
    time = _time(t)
    if rx is None:
        raise ValueError("rx is missing")
    if len(rx) != 8:
        raise ValueError(f"rx holds {len(rx)} waveforms, not 8")
    clock = _waveform("ck", ck, time)
    strobes = edges(time, clock, level, rising=False)
    if strobes.size == 0:
        raise ValueError("ck has no falling edge")
    words = [sample(time, _waveform(f"rx{bit}", wave, time), strobes, level)
             for bit, wave in enumerate(rx)]
    return np.stack(words, axis=1).reshape(-1)


def compare(sent, received, offset):
    """Errors and bits compared: received[i] against sent[(i + offset) % len(sent)].

    sent is one period of the pattern. Only the given alignment is compared.
    """
    sent = _bits("sent", sent)
    received = _bits("received", received)
    offset = _integer("offset", offset)
    expected = sent[(np.arange(received.size) + offset) % sent.size]
    return int(np.count_nonzero(received != expected)), int(received.size)


def held_values(t, outp, outn, sclk, level):
    """outp less outn at each rising edge of sclk, and the edge times."""
    time = _time(t)
    difference = _waveform("outp", outp, time) - _waveform("outn", outn, time)
    decisions = edges(time, _waveform("sclk", sclk, time), level, rising=True)
    if decisions.size == 0:
        raise ValueError("sclk has no rising edge")
    return np.interp(decisions, time, difference), decisions


def held_eye(values, bits):
    """Lowest held value of the 1 bits less the highest of the 0 bits."""
    values = _vector("values", values)
    bits = _bits("bits", bits)
    if bits.size != values.size:
        raise ValueError(f"bits has {bits.size} entries, values has {values.size}")
    if bits.all() or not bits.any():
        raise ValueError("bits need both 1s and 0s for an eye")
    return float(values[bits == 1].min() - values[bits == 0].max())


def worst_path(eyes):
    """Smallest eye of several paths and its index (the first on a tie)."""
    eyes = _vector("eyes", eyes)
    index = int(np.argmin(eyes))
    return float(eyes[index]), index


def _bit_times(bits, times, ui):
    """Sent bits, their start times spaced by one ui, and the ui."""
    bits = _bits("bits", bits)
    times = _vector("times", times)
    ui = _scalar("ui", ui)
    if ui <= 0:
        raise ValueError(f"ui is {ui}, not positive")
    if bits.size != times.size:
        raise ValueError(f"bits has {bits.size} entries, times has {times.size}")
    if bits.size < 2 or np.all(bits == bits[0]):
        raise ValueError("bits need a transition")
    if np.any(np.abs(np.diff(times) - ui) > 1e-3 * ui):
        raise ValueError("times are not consecutive bits one ui apart")
    return bits, times, ui


def _intervals(time, difference):
    """Times where difference is below zero and where it is at or above, as (start, end) arrays."""
    above = difference >= 0
    rising = edges(time, difference, 0.0, rising=True)
    falling = edges(time, difference, 0.0, rising=False)
    first, last = time[:1], time[-1:]
    below = (np.concatenate([first if not above[0] else [], falling]),
             np.concatenate([rising, last if not above[-1] else []]))
    over = (np.concatenate([first if above[0] else [], rising]),
            np.concatenate([falling, last if above[-1] else []]))
    return below, over


def pad_eye_span(t, dq, vref, bits, times, ui):
    """Sampling phases where every sent 1 has dq above vref and every 0 below, in UI.

    bits are consecutive sent bits and times their starts at the pad, so phase 0 is the
    start of each bit. The result is the longest span (start, end) of phases, or None when
    no phase reads every bit right. The phases scanned run from -0.5 to 1.5 UI, and an eye
    that reaches either end means that the times do not match the pad, which raises.

    The span is taken rather than counting one crossing for each transition because it is
    the eye that a sampler at a fixed phase against the probed vref sees: a runt bit that
    never crosses closes it, and a glitch or ringing closes exactly the phases it spoils
    instead of closing the whole eye or none of it. It needs no rule that assigns a
    crossing to a transition, so a late crossing cannot be credited to the wrong one.
    """
    time = _time(t)
    difference = _waveform("dq", dq, time) - _waveform("vref", vref, time)
    bits, times, ui = _bit_times(bits, times, ui)
    low, high = -0.5 * ui, 1.5 * ui
    if times[0] + low < time[0] or times[-1] + high > time[-1]:
        raise ValueError("t does not cover the bits from half a UI before to 1.5 UI after")
    below, over = _intervals(time, difference)
    spoiled = []
    for bit, start in zip(bits, times):
        # wrong-level stretches that overlap this bit's scanned phases
        begin, end = below if bit == 1 else over
        overlap = (end > start + low) & (begin < start + high)
        spoiled += zip(begin[overlap] - start, end[overlap] - start)
    best = None
    cursor = low
    for begin, end in sorted(spoiled):
        if begin > cursor and (best is None or begin - cursor > best[1] - best[0]):
            best = (cursor, begin)
        cursor = max(cursor, end)
    if cursor < high and (best is None or high - cursor > best[1] - best[0]):
        best = (cursor, high)
    if best is None:
        return None
    if best[0] <= low or best[1] >= high:
        raise ValueError("the eye reaches the end of the scanned phases, so times do not match the pad")
    return best[0] / ui, best[1] / ui


def pad_eye_width(t, dq, vref, bits, times, ui):
    """Width of pad_eye_span in UI, 0 for a closed eye."""
    span = pad_eye_span(t, dq, vref, bits, times, ui)
    return 0.0 if span is None else float(span[1] - span[0])


def channel_delay(t, dq, vref, bits, times, initial=None):
    """Delay to the pad: first crossing of dq through vref less its sent transition's time.

    bits are the sent bits and times their starts at the DRAM, the 50 % point of each edge.
    initial is the level sent before the first bit, if known, so that bit 0 can be the
    first transition. The crossing taken is the first of the transition's sense after it
    leaves the DRAM, and the pad must still hold the level before it at that time.
    """
    time = _time(t)
    difference = _waveform("dq", dq, time) - _waveform("vref", vref, time)
    bits = _bits("bits", bits)
    times = _vector("times", times)
    if bits.size != times.size:
        raise ValueError(f"bits has {bits.size} entries, times has {times.size}")
    if initial is not None:
        if bits.size < 2:
            raise ValueError("bits need two entries to place the initial level")
        bits = np.concatenate([_bits("initial", [initial]), bits])
        times = np.concatenate([[2 * times[0] - times[1]], times])
    change = np.flatnonzero(np.diff(bits) != 0)
    if change.size == 0:
        raise ValueError("bits need a transition")
    first = change[0] + 1
    boundary = times[first]
    if not time[0] <= boundary <= time[-1]:
        raise ValueError("the first transition falls outside t")
    if (np.interp(boundary, time, difference) >= 0) != (bits[first - 1] == 1):
        raise ValueError("the pad does not hold the bit before the first transition")
    crossings = edges(time, difference, 0.0, rising=bool(bits[first]))
    crossings = crossings[crossings > boundary]
    if crossings.size == 0:
        raise ValueError("the pad never follows the first transition")
    return float(crossings[0] - boundary)


def path_of_bits(bits, first_bit, paths=4):
    """Path that decides each bit: (bit - first_bit) mod paths, first_bit one path 0 decides."""
    bits = _vector("bits", bits)
    if np.any(bits != np.round(bits)):
        raise ValueError("bits are not whole bit indices")
    first_bit = _integer("first_bit", first_bit)
    paths = _integer("paths", paths)
    if paths < 1:
        raise ValueError(f"paths is {paths}, not positive")
    return np.mod(bits.astype(int) - first_bit, paths)


def decision_faults(decided, path, first_bit, first, last, paths=4):
    """Compared bits one path missed, decided more than once, or took from another path.

    decided holds the bit index of each decision of the path. The compared bits run from
    first to last - 1, and the path owns those with (bit - first_bit) mod paths == path.
    Returns a dict of index arrays under missing, repeated and stray.
    """
    decided = _vector("decided", decided)
    if np.any(decided != np.round(decided)):
        raise ValueError("decided holds indices that are not whole bits")
    path = _integer("path", path)
    first = _integer("first", first)
    last = _integer("last", last)
    if not 0 <= path < _integer("paths", paths):
        raise ValueError(f"path {path} is not one of {paths} paths")
    if last <= first:
        raise ValueError(f"no compared bits from {first} to {last}")
    decided = decided.astype(int)
    compared = decided[(decided >= first) & (decided < last)]
    every = np.arange(first, last)
    owned = every[path_of_bits(every, first_bit, paths) == path]
    found, counts = np.unique(compared, return_counts=True)
    return {"missing": np.setdiff1d(owned, found),
            "repeated": found[(counts > 1) & np.isin(found, owned)],
            "stray": np.setdiff1d(found, owned)}


def path_decisions(decided, path, first_bit, first, last, paths=4):
    """Mask of the decisions on compared bits, after checking the path made each one once.

    Raises ValueError naming the bits of any fault that decision_faults finds, so a dropped
    or extra decision never passes silently.
    """
    faults = decision_faults(decided, path, first_bit, first, last, paths)
    found = {name: bits.tolist() for name, bits in faults.items() if bits.size}
    if found:
        raise ValueError(f"path {path} decisions over bits {first} to {last - 1}: {found}")
    decided = np.asarray(decided, dtype=float)
    return (decided >= first) & (decided < last)


def path_coverage(bursts, period=127, paths=4):
    """How often each bit of the pattern's period met each path over the bursts.

    bursts holds (first_bit, bits) for each burst: the pattern indices of the bits it
    compares, and the index of a bit that path 0 decides in it. Bit n meets path
    (n - first_bit) mod paths. Returns counts of shape (period, paths), row n mod period.
    """
    period = _integer("period", period)
    paths = _integer("paths", paths)
    if period < 1:
        raise ValueError(f"period is {period}, not positive")
    if bursts is None or len(bursts) == 0:
        raise ValueError("bursts is missing")
    counts = np.zeros((period, paths), dtype=int)
    for number, burst in enumerate(bursts):
        if len(burst) != 2:
            raise ValueError(f"burst {number} is not (first_bit, bits)")
        first_bit, bits = burst
        taken = path_of_bits(bits, first_bit, paths)
        np.add.at(counts, (np.mod(np.round(bits).astype(int), period), taken), 1)
    return counts


def coverage_holes(counts):
    """(bit, path) pairs of a path_coverage table that never met, as rows of an array."""
    if counts is None:
        raise ValueError("counts is missing")
    counts = np.asarray(counts)
    if counts.ndim != 2 or counts.size == 0 or not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("counts is not a table of whole counts")
    return np.argwhere(counts == 0)


def energy_per_bit(t, current, voltage, bits, t0, t1):
    """Energy drawn from a supply between t0 and t1 per bit, in pJ.

    current is ngspice's current through the source, negative while the source delivers,
    so the energy is the integral of -current * voltage. voltage is a waveform on t or
    one number.
    """
    time = _time(t)
    current = _waveform("current", current, time)
    if np.ndim(voltage) == 0:
        voltage = np.full(time.size, _scalar("voltage", voltage))
    else:
        voltage = _waveform("voltage", voltage, time)
    bits = _integer("bits", bits)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if bits <= 0:
        raise ValueError(f"bits is {bits}, not positive")
    if not time[0] <= t0 < t1 <= time[-1]:
        raise ValueError(f"t0 {t0} and t1 {t1} do not lie in order inside t")
    inside = (time > t0) & (time < t1)
    grid = np.concatenate([[t0], time[inside], [t1]])
    power = -np.interp(grid, time, current) * np.interp(grid, time, voltage)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(energy / bits * 1e12)
