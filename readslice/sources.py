"""Deck lines of the DRAM side of a read bench: drivers, patterns and the interposer.

Each driver is a PWL voltage source behind an ideal, unscaled 40 ohm bench resistor. Its
open-circuit voltage swings 0 V to vddq with linear edges of 20 ps from 0 to 100 %, centred
on the bit boundary, so the 50 % point of the source is the boundary itself. The victim
sends PRBS7, the first neighbours PRBS9 (n1) and PRBS11 (p1) from the fixed seeds of
readslice.prbs, and the second neighbours are held low through 40 ohm. Data are low before
the start time and after the last bit.

The strobe rdqs_t and rdqs_c comes from two drivers of the same kind through two
interposer_line instances. It is static (rdqs_t low, rdqs_c high) until the start time,
then every bit boundary is a strobe edge: rdqs_t rises at the start of bit 0, falls at the
start of bit 1, and so on, for the bits and a tail of extra edges after them.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from readslice import prbs

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "interposer.sp"

UI = 78.125e-12
EDGE = 20e-12
DRIVER_RESISTANCE = 40.0
TAIL = 8

RECEIVERS = {"v": "dq", "n1": "dq_n1", "p1": "dq_p1", "n2": "dq_n2", "p2": "dq_p2",
             "rdqs_t": "rdqs_t", "rdqs_c": "rdqs_c"}


@dataclass
class DramRun:
    lines: list        # deck lines
    bits: np.ndarray   # victim bits
    times: np.ndarray  # start of each victim bit at the DRAM source, s
    stop: float        # last strobe edge, s


def pwl_points(levels, start, ui=UI, edge=EDGE, initial=0, final=0):
    """(time, level) corners of a waveform that takes LEVELS[k] (0 or 1) from start + k ui.

    The level is INITIAL before START and FINAL after the last bit (None holds the last level).
    """
    levels = [int(level) for level in levels] + ([] if final is None else [final])
    if any(level not in (0, 1) for level in levels + [initial]):
        raise ValueError("levels must be 0 or 1")
    if edge >= ui or start < edge / 2:
        raise ValueError(f"edge {edge} must be shorter than ui {ui} and start {start} at least half an edge")
    points = [(0.0, initial)]
    level = initial
    for index, new in enumerate(levels):
        if new != level:
            boundary = start + index * ui
            points += [(boundary - edge / 2, level), (boundary + edge / 2, new)]
            level = new
    return points


def pwl_source(name, node, ground, points, high, breakpoints=True):
    """Voltage source lines; HIGH is a number or a brace expression such as {vddq}.

    With BREAKPOINTS false the source is behavioural, HIGH times a pwl() of time with the
    same corners. ngspice sets no breakpoint at its corners, so the time step does not fall
    to a tenth after each of them, and the waveform at every time point is the same.
    """
    def value(level):
        if level == 0:
            return "0"
        return high if isinstance(high, str) else f"{high:.6g}"

    if not breakpoints:
        scale = high if isinstance(high, str) else f"{high:.6g}"
        # pwl() needs two points, and holds its last level after them
        held = list(points) + [(points[-1][0] + 1.0, points[-1][1])]
        pairs = [f"{time:.6e}, {level:d}" for time, level in held]
        rows = [f"b{name} {node} {ground} v={scale}*pwl(time,"]
        for first in range(0, len(pairs), 6):
            last = first + 6 >= len(pairs)
            rows.append("+ " + ", ".join(pairs[first:first + 6]) + ("" if last else ","))
        rows.append("+ )")
        return rows
    pairs = [f"{time:.6e} {value(level)}" for time, level in points]
    rows = [f"v{name} {node} {ground} pwl("]
    for first in range(0, len(pairs), 6):
        rows.append("+ " + " ".join(pairs[first:first + 6]))
    rows.append("+ )")
    return rows


def driver(name, levels, start, ui, high, ground, initial=0, final=0, breakpoints=True):
    """PWL source behind the 40 ohm bench resistor, driving node dram_NAME."""
    points = pwl_points(levels, start, ui, EDGE, initial, final)
    rows = pwl_source(f"dram_{name}", f"dram_{name}_source", ground, points, high, breakpoints)
    rows.append(f"rdram_{name} dram_{name}_source dram_{name} {DRIVER_RESISTANCE:g}")
    return rows


def patterns(count, first=0):
    """COUNT bits of the victim (v) and first neighbours (n1, p1) from bit FIRST of each sequence."""
    if first < 0:
        raise ValueError(f"first bit {first} must not be negative")
    return {"v": prbs.prbs7(first + count)[first:], "n1": prbs.prbs9(first + count)[first:],
            "p1": prbs.prbs11(first + count)[first:]}


def dram(start, count, ui=UI, vddq="{vddq}", receivers=None, ground="0", include=True, tail=TAIL,
         first=0, breakpoints=True):
    """Deck lines of the DRAM, interposer and strobe lines for one run.

    Returns the lines with the victim's COUNT bits and the time each bit starts at the DRAM.
    RECEIVERS maps v, n1, p1, n2, p2, rdqs_t and rdqs_c to the receiver-end nodes. Every
    pattern starts at bit FIRST of its sequence, so a read burst can continue the sequences.
    BREAKPOINTS false writes behavioural sources (pwl_source).
    """
    if count < 1:
        raise ValueError(f"bit count {count} must be positive")
    nodes = dict(RECEIVERS, **(receivers or {}))
    sent = patterns(count, first)
    victim = sent["v"]
    strobe = np.arange(count + tail) % 2 == 0
    rows = [f"* DRAM bench: 40 ohm drivers, {EDGE * 1e12:g} ps edges 0 to 100 %, data from "
            f"{start * 1e12:g} ps, {count} bits at {ui * 1e12:g} ps"]
    if include:
        rows.append(f".include {CHANNEL}")
    for name, bits in sent.items():
        rows += driver(name, bits, start, ui, vddq, ground, breakpoints=breakpoints)
    for name in ("n2", "p2"):
        rows.append(f"rdram_{name} dram_{name} {ground} {DRIVER_RESISTANCE:g}")
    rows += driver("rdqs_t", strobe, start, ui, vddq, ground, initial=0, final=None, breakpoints=breakpoints)
    rows += driver("rdqs_c", ~strobe, start, ui, vddq, ground, initial=1, final=None, breakpoints=breakpoints)
    lines = ["n2", "n1", "v", "p1", "p2"]
    rows.append("xinterposer " + " ".join(f"dram_{n}" for n in lines) + " "
                + " ".join(nodes[n] for n in lines) + f" {ground} interposer")
    for name in ("rdqs_t", "rdqs_c"):
        rows.append(f"xline_{name} dram_{name} {nodes[name]} {ground} interposer_line")
    times = start + np.arange(count) * ui
    return DramRun(rows, victim, times, start + (count + tail - 1) * ui)
