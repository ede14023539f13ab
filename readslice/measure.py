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


def pad_eye_width(t, v, level, ui, t_ref):
    """Eye width at level in UI: the largest gap between crossings folded onto one UI.

    Crossings of both senses are taken modulo ui from t_ref and placed on a circle, so
    the gap across the wrap counts like any other.
    """
    time = _time(t)
    wave = _waveform("v", v, time)
    ui = _scalar("ui", ui)
    t_ref = _scalar("t_ref", t_ref)
    if ui <= 0:
        raise ValueError(f"ui is {ui}, not positive")
    crossings = np.concatenate([edges(time, wave, level, True), edges(time, wave, level, False)])
    if crossings.size == 0:
        raise ValueError("v never crosses level")
    phase = np.sort(np.mod(crossings - t_ref, ui) / ui)
    gaps = np.append(np.diff(phase), phase[0] + 1.0 - phase[-1])
    return float(gaps.max())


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
