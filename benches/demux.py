"""Bench of the retimer and the demux, clocked by the divider.

ck and ckb (6.4 GHz) and rst are sources with 20 ps edges, each buffered by a kit
inverter. Supplies and sources ramp from 0 V with rst high, because the operating point
failed at slow process and 0 C. rst falls while ck is static and low, then ck starts and
the divider makes p0 to p3. A short first run finds when p0 first rises. Slicer outputs d0 to d3 are
sources behind 2-fin kit inverters, placed from that time. Each decision lands 1.2, 1.5
or 1.8 UI after its phase rises, in an order that gives every path every pair of
successive delays, so the slicer's delay spread of 0.3 UI either way is covered. rx
words are compared with a PRBS7 pattern at the documented latency, sampled on the
falling ck_rd2 edge where the logic captures them.

Loads, scaled by cscale like every ideal capacitor:
  ck, ckb: 4 fF of wire (read_slice.sp)
  p0 to p3: 4 fF of wire (read_slice.sp) and 1.7 fF for four window_gen inputs
  d0 to d3: 2 fF of wire (read_slice.sp)
  r0 to r3: 1 fF of wire (read_slice.sp)
  rx0 to rx7: 2.5 fF, 10 um of wire and a capture flip-flop (estimate)
  ck_rd2, ck_rd4: 5 fF, 20 um of wire and the clock tree's root buffer (estimate)

Figures: errors and words, latency_ui (first rising p0 edge to the ck_rd2 edge that
launches bits 0 to 7), setup_ps and hold_ps (valid window of the worst rx bit about the
falling ck_rd2 edge, 50 % crossings), quarter_errors (words where ck_rd4 is not high
during an even word or low during an odd one), power_uw (retimer and demux).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from readslice import measure, prbs, spice  # noqa: E402

UI = 78.125e-12
EDGE = 20e-12
STEP = 0.5e-12
RAMP = 100e-12
RELEASE = 250e-12
START = 400e-12
LATENCY_UI = 11
WORDS = 16
# first word 11011110: mixed and not a palindrome
SEED = 0x5A
SLICER_DELAYS_UI = (1.2, 1.5, 1.8)
# order-2 de Bruijn sequence over the three delays
DE_BRUIJN = (0, 0, 1, 0, 2, 1, 1, 2, 2)


# Measurement

def launch_edge(rising, start, latency_ui, ui=UI):
    """Index of the rising edge nearest START + LATENCY_UI, with edges 8 UI apart."""
    rising = np.asarray(rising, float)
    if rising.size == 0:
        raise ValueError("no rising edge")
    index = int(np.argmin(np.abs(rising - (start + latency_ui * ui))))
    if abs(rising[index] - start - latency_ui * ui) > 4 * ui:
        raise ValueError(f"no rising edge within 4 UI of {latency_ui} UI")
    return index


def valid_window(time, signal, level, edge):
    """Time from the last crossing before EDGE and to the first after it (inf if none)."""
    changes = np.sort(np.concatenate([measure.edges(time, signal, level, rising=True),
                                      measure.edges(time, signal, level, rising=False)]))
    before, after = changes[changes <= edge], changes[changes > edge]
    setup = edge - before[-1] if before.size else np.inf
    hold = after[0] - edge if after.size else np.inf
    return setup, hold


def worst_window(time, signals, level, edges):
    """Smallest setup and hold over every signal and edge. Fails if either stays open."""
    setups, holds = [], []
    for signal in signals:
        for edge in edges:
            setup, hold = valid_window(time, signal, level, edge)
            setups.append(setup)
            holds.append(hold)
    setup, hold = min(setups, default=np.inf), min(holds, default=np.inf)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise ValueError("no transition bounds the valid window")
    return setup, hold


# Deck

def slicer_delays(count, path):
    """Slicer delay in UI of each decision of a path, every pair of successive values."""
    return [SLICER_DELAYS_UI[DE_BRUIJN[(decision + 2 * path) % len(DE_BRUIJN)]]
            for decision in range(count)]


def inverter(name, a, y, fins):
    """Kit inverter with contacted junctions."""
    junctions = spice.junctions(fins)
    return [f"n{name}_p {y} {a} vdd vdd pmos_lvt l=20n nfin={fins} {junctions}",
            f"n{name}_n {y} {a} 0 0 nmos_lvt l=20n nfin={fins} {junctions}"]


def pwl_source(name, node, changes, initial):
    """Source of the complement of a logic waveform, CHANGES as (time, level), ramped in."""
    points, level = [(0.0, 0), (RAMP, 1 - initial)], 1 - initial
    for when, bit in changes:
        if 1 - bit != level:
            points += [(when - EDGE / 2, level), (when + EDGE / 2, 1 - bit)]
            level = 1 - bit
    text = " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in points)
    return f"v{name} {node} 0 pwl({text})"


def deck(header, cells, bits, phase_delay, tstop):
    lines = ["* retimer and demux bench", f".include {header}", f".include {cells}",
             f"vsupply vdd 0 pwl(0 0 {RAMP:.6e} {{vdd}})",
             f"vdut vdd_dut 0 pwl(0 0 {RAMP:.6e} {{vdd}})"]
    # rst falls while ck is low, then ck runs from START
    lines.append(pwl_source("rst", "rst_source", [(RELEASE, 0)], 1))
    lines += inverter("rst", "rst_source", "rst", 2)
    edges = int((tstop - START) / UI) + 1
    ck = [(START + k * UI, 1 - k % 2) for k in range(edges)]
    lines.append(pwl_source("ck", "ck_source", ck, 0))
    lines.append(pwl_source("ckb", "ckb_source", [(when, 1 - level) for when, level in ck], 1))
    lines += inverter("ck", "ck_source", "ck", 6) + inverter("ckb", "ckb_source", "ckb", 6)
    lines += ["cck ck 0 {4f*wire*cscale}", "cckb ckb 0 {4f*wire*cscale}",
              "xdivider vdd 0 ck ckb rst p0 p1 p2 p3 divider"]
    lines += [f"cp{k} p{k} 0 {{(4f*wire+1.7f)*cscale}}" for k in range(4)]
    # bit n is decided on path n mod 4
    for k in range(4):
        decisions = range(k, len(bits), 4)
        delays = slicer_delays(len(decisions), k)
        changes = [(START + phase_delay + (n + delay) * UI, int(bits[n]))
                   for n, delay in zip(decisions, delays)]
        lines.append(pwl_source(f"d{k}", f"d_source{k}", changes, 0))
        lines += inverter(f"d{k}", f"d_source{k}", f"d{k}", 2)
        lines.append(f"cd{k} d{k} 0 {{2f*wire*cscale}}")
    slicers = " ".join(f"d{k}" for k in range(4))
    phases = " ".join(f"p{k}" for k in range(4))
    retimed = " ".join(f"r{k}" for k in range(4))
    outputs = " ".join(f"rx{k}" for k in range(8))
    lines += [f"xretimer vdd_dut 0 {slicers} {phases} {retimed} retimer",
              f"xdemux vdd_dut 0 {retimed} {phases} rst {outputs} ck_rd2 ck_rd4 demux"]
    lines += [f"cr{k} r{k} 0 {{1f*wire*cscale}}" for k in range(4)]
    lines += [f"crx{k} rx{k} 0 {{2.5f*cscale}}" for k in range(8)]
    lines += ["cck_rd2 ck_rd2 0 {5f*cscale}", "cck_rd4 ck_rd4 0 {5f*cscale}"]
    vectors = ["v(p0)", "v(ck_rd2)", "v(ck_rd4)"] + [f"v(rx{k})" for k in range(8)]
    vectors.append("i(vdut)")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.1e} {tstop:.6e} uic",
              "wrdata demux.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, bits, phase_delay, tstop):
    header = spice.header(folder)
    cells = spice.netlist(folder, ["divider", "retimer", "demux"])
    spice.run(deck(header, cells, bits, phase_delay, tstop), folder, name)
    table = spice.read(folder / "demux.txt")
    spice.reaches(table["time"], tstop, name)
    return table


def main():
    folder = spice.workdir("demux")
    vdd = spice.corner()["vdd"]
    level = vdd / 2
    # one more word than is checked, so every checked word's hold ends at a launch
    bits = prbs.prbs7(8 * (WORDS + 1), SEED)
    words = bits.reshape(-1, 8)
    if len({tuple(word) for word in words}) != len(words):
        raise SystemExit("pattern words are not all different")

    # first run: when p0 first rises after ck starts
    table = simulate(folder, "demux_phase", bits, 0.0, START + 3 * UI)
    first = measure.edges(table["time"], table["v(p0)"], level, rising=True)
    if first.size != 1:
        raise SystemExit(f"p0 rose {first.size} times in the first run, not once")
    phase_delay = first[0] - START

    tstop = START + phase_delay + (LATENCY_UI + 8 * WORDS + 2) * UI
    table = simulate(folder, "demux", bits, phase_delay, tstop)
    time = table["time"]
    start = measure.edges(time, table["v(p0)"], level, rising=True)[0]
    clock = table["v(ck_rd2)"]
    rising = measure.edges(time, clock, level, rising=True)
    falling = measure.edges(time, clock, level, rising=False)
    index = launch_edge(rising, start, LATENCY_UI)
    launches = rising[index:index + WORDS]
    if launches.size < WORDS:
        raise SystemExit(f"{launches.size} launches of {WORDS}")
    captures = np.array([falling[falling > edge][0] for edge in launches])
    outputs = [table[f"v(rx{k})"] for k in range(8)]
    received = np.stack([measure.sample(time, wave, captures, level) for wave in outputs],
                        axis=1).reshape(-1)
    errors, compared = measure.compare(bits[:8 * WORDS], received, 0)
    quarter = measure.sample(time, table["v(ck_rd4)"], captures, level)
    quarter_errors, _ = measure.compare(np.arange(WORDS) % 2 == 0, quarter, 0)
    setup, hold = worst_window(time, outputs, level, captures)
    # whole ck_rd4 periods from the first launch
    periods = int((time[-1] - launches[0]) // (16 * UI))
    if periods < 1:
        raise SystemExit("run shorter than one ck_rd4 period after the first launch")
    energy = measure.energy_per_bit(time, table["i(vdut)"], vdd, 16 * periods,
                                    launches[0], launches[0] + 16 * periods * UI)
    power = energy * 1e-12 / UI

    print(f"errors = {errors}")
    print(f"words = {compared // 8}")
    print(f"quarter_errors = {quarter_errors}")
    print(f"latency_ui = {(launches[0] - start) / UI:.3f}")
    print(f"setup_ps = {setup * 1e12:.1f}")
    print(f"hold_ps = {hold * 1e12:.1f}")
    print(f"power_uw = {power * 1e6:.1f}")
    return 1 if errors or quarter_errors else 0


if __name__ == "__main__":
    sys.exit(main())
