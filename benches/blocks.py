"""Blocks bench: the runs that feed the peak-distortion model at one corner, then the model.

Three ngspice runs, at most two at a time:
  pulses    one-UI pulses on the victim, a first and a second neighbour through the
            interposer into the pad's real load (disabled tx_driver, cal_switch off, four
            integrators, bias, reference and the strobe receiver on the strobe pins)
  transfer  integrator and trim_dac with window_gen and the slicer as load, the phases
            through a copy of the divider's output buffer: bias settling from en, held outp
            less outn at sclk's rise against constant levels of dq less vref, then at
            dq = vref with the trim code stepped through every signed code
  strobe    the whole read slice at code 0 with two more strobe receivers, clock selects and
            delay lines at codes 128 and 255 on the same pins: fixed delay, code step, window
            widths

The model's lane parameters then drive the logic's idle exit in Icarus (benches/logic.py,
tests/logic/wake.py) at 12.8 and 6.4 Gb/s, and the wake count takes the RTL's latency from
that run.
"""

import argparse
import importlib.util
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import budget, eye, pulses, statistical  # noqa: E402
from readslice import measure, sources, spice, trim  # noqa: E402

# the logic bench, by path, as tests/logic holds a folder of the same name
_LOGIC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(_LOGIC)
_LOGIC.loader.exec_module(logic_bench)

UI = sources.UI
CYCLE = 4 * UI
CELLS = ["vref_gen", "bias_gen", "strobe_rx", "clock_select", "delay_line", "divider", "window_gen",
         "integrator", "trim_dac", "slicer", "retimer", "demux", "tx_driver", "cal_switch"]
TOP = spice.CIRCUITS / "read_slice.sp"
RAMP = 100e-12
CLOCK_EDGE = 10e-12

# Steps of at most 2 ps: against 1 ps at tt the worst-case held eye moved by 0.4 mV, the fixed
# delay by 0.5 ps and the code step by 0.001 ps, and the three runs took 58 % of the CPU time.
STEP = "2p"

# Pulse run
PULSE_START = 3.0e-9
PULSE_SPAN_UI = 24
PULSE_LEAD_UI = 2
PULSE_LINES = {"victim": "v", "first_neighbour": "n1", "second_neighbour": "n2"}

# Transfer run
ENABLE_AT = 0.5e-9
PHASES_FROM = 0.2e-9
SETTLE_LEVEL = 0.1
SETTLE_CYCLES = 24
SETTLE_TOLERANCE = 0.05
DATA_EDGE = 20e-12
DQ_BAND = 2e-3              # dq within 2 mV of its window average through the window
TRANSFER_LEVELS = [-0.24, -0.21, -0.18, -0.15, -0.12, -0.09, -0.06, -0.03, -0.01,
                   0.0, 0.01, 0.03, 0.06, 0.09, 0.12, 0.15, 0.18, 0.21, 0.24]
# Trim codes at dq = vref after the levels, one window each, -31 to -1 and then +1 to +31.
# Code 0 is read on the level at 0 V, where the DAC has sat at code 0 since power-up,
# because at code 0 its sum and side nodes fall towards 0 V and a window at code 0 after a
# code with current takes part of their charge (doc/calibration.md). -31 follows the
# largest level, whose history moves its first window, and +1 the sign change: those codes
# are held for three windows, the last is read, and the last two must agree within
# SETTLED_STEPS of a step.
TRIM_CODES = trim.signed_codes()
TRIM_HOLD = {-31: 3, 1: 3}
SETTLED_STEPS = 0.1
TRIM_WINDOWS = [code for code in TRIM_CODES if code != 0 for _ in range(TRIM_HOLD.get(code, 1))]
CODE_EDGE = 20e-12                  # register outputs' edges on the trim pins
CODE_LEAD = 1.25 * UI               # code changes this long before dq's, after the decision

# Strobe run
RELEASE = 0.8e-9
STROBE_START = 1.0e-9
STROBE_BITS = 20
STROBE_TAIL_UI = 10
SETTLED_WINDOWS = 3
SETTLED_SPREAD = 1e-12
EXTRA_CODES = (128, 255)

# Model
PHASES = np.round(np.arange(-0.5, 0.5001, 0.01), 3)
LANE_BITS = 640
LANE_FIRST_COMPARED = 32
LANE_COMPARED = 512

# Lane parameters of each locked corner, which `make parameters` copies to model/lane_parameters/
BUILT_PARAMETERS = ROOT / "build" / "lane_parameters"
BUILD_COMMAND = "signoff sim signoff/read_slice.toml blocks"


# Deck pieces

def supplies():
    return [f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})", f"vddq vddq 0 pwl(0 0 {RAMP:.4e} {{vddq}})"]


def subcircuit_ports(name):
    """Port names of a subcircuit in circuits/."""
    text = (spice.CIRCUITS / f"{name}.sp").read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not match:
        raise spice.SimulationError(f"no .subckt {name} in circuits/{name}.sp")
    return match.group(1).replace("\n+", " ").split()


def instance(label, cell, **nets):
    """Instance line that wires each port by name, vss to ground, failing on a port it lacks."""
    ports = subcircuit_ports(cell)
    unwired = [port for port in ports if port != "vss" and port not in nets]
    if unwired:
        raise spice.SimulationError(f"{cell} has ports {unwired} that the bench does not wire")
    return f"{label} " + " ".join("0" if port == "vss" else nets[port] for port in ports) + f" {cell}"


def local_clock():
    """The controller's free-running 6.4 GHz clock for bias_gen, and the clock buffer's subcircuit.

    lck leaves through the same buffer as the divider's phases. Two kit inverters of 2 and 3 fins
    swung it only from 0.06 to 0.48 V at ss with every wire load doubled, where bias_gen's
    switched capacitor then left the tails nearly without current.
    """
    period = 2 * UI
    return spice.phase_driver() + [
        f"vlck lck_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {period / 2 - CLOCK_EDGE:.4e} {period:.6e})",
        "xlck lck_source lck vdd 0 phase_driver", "cw_lck lck 0 {4f*wire*cscale}"]


def local_complement():
    """lckb, the complement of local_clock's lck through the same buffer, for clock_select."""
    period = 2 * UI
    return [f"vlckb lckb_source 0 pulse({{vdd}} 0 0 {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {period / 2 - CLOCK_EDGE:.4e} {period:.6e})",
            "xlckb lckb_source lckb vdd 0 phase_driver"]


def bias(label="xbias"):
    return instance(label, "bias_gen", vdd="vdd", en="en", lck="lck", pbias="pbias", nbias="nbias")


def integrator(label, window, dump, outp, outn):
    return instance(label, "integrator", vdd="vdd", dq="dq", vref="vref", win_b=window, dump=dump,
                    half="half", pbias="pbias", outp=outp, outn=outn)


def control(folder_file, probes, stop, step=STEP):
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {step} {stop:.6e} 0 {step} uic",
            *probes[0], f"wrdata {folder_file} " + " ".join(probes[1]), ".endc", ".end"]


# Pulse run

def pulse_deck(folder):
    spacing = (PULSE_SPAN_UI + PULSE_LEAD_UI) * UI
    starts = {line: PULSE_START + index * spacing for index, line in enumerate(PULSE_LINES)}
    stop = starts["second_neighbour"] + (PULSE_SPAN_UI + 1) * UI
    lines = ["* blocks bench: pulse responses at the pad",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, CELLS)}",
             f".include {sources.CHANNEL}"]
    lines += supplies() + [".ic v(vref)={vddq/2}"] + local_clock()

    # DRAM side: one-UI pulses, the other lines held low, a strobe step with the victim's pulse
    for line, name in PULSE_LINES.items():
        lines += sources.driver(name, [1], starts[line], UI, "{vddq}", "0")
    lines += [f"rdram_{name} dram_{name} 0 {sources.DRIVER_RESISTANCE:g}" for name in ("p1", "p2")]
    lines += sources.driver("rdqs_t", [1], starts["victim"], UI, "{vddq}", "0", initial=0, final=None)
    lines += sources.driver("rdqs_c", [0], starts["victim"], UI, "{vddq}", "0", initial=1, final=None)
    lines += ["xinterposer dram_n2 dram_n1 dram_v dram_p1 dram_p2 dq_n2 dq_n1 dq dq_p1 dq_p2 0 interposer",
              "xline_rdqs_t dram_rdqs_t rdqs_t 0 interposer_line",
              "xline_rdqs_c dram_rdqs_c rdqs_c 0 interposer_line"]

    # pad load: path 0 integrating with its outputs held by dump, the other three shut, cal low.
    # ck and ckb carry the 4 fF wire of read_slice.sp and about 1 fF of clock_select input.
    lines += ["ven en 0 pwl(0 0 {:.4e} {{vdd}})".format(RAMP), "rhalf half 0 200",
              instance("xvref", "vref_gen", vddq="vddq", vref="vref", cal="0"), bias(),
              instance("xstrobe", "strobe_rx", vdd="vdd", rdqs_t="rdqs_t", rdqs_c="rdqs_c", en="en",
                       ck="ck", ckb="ckb"),
              "cload_ck ck 0 {5f*wire*cscale}", "cload_ckb ckb 0 {5f*wire*cscale}",
              instance("xdriver", "tx_driver", vdd="vdd", vddq="vddq", d="txd", oe="oe", dq="dq",
                       **{f"seg{bit}": f"seg{bit}" for bit in range(8)}),
              "voe oe 0 0", "vtxd txd 0 0",
              instance("xcal_switch", "cal_switch", vdd="vdd", cal="0", dq="dq", vref="vref")]
    lines += [f"vseg{bit} seg{bit} 0 0" for bit in range(8)]
    for path in range(4):
        window = "0" if path == 0 else "vdd"
        lines += [f"rwin_b{path} win_b{path} {window} 200", f"rdump{path} dump{path} vdd 200",
                  integrator(f"xintegrator{path}", f"win_b{path}", f"dump{path}", f"outp{path}", f"outn{path}")]
    lines += ["cw_dq dq 0 {10f*wire*cscale}", "cw_vref vref 0 {10f*wire*cscale}",
              "cw_pbias pbias 0 {6f*wire*cscale}"]
    lines += control("pulses.txt", (["let dq_less_vref = v(dq) - v(vref)",
                                     "let strobe = v(rdqs_t) - v(rdqs_c)"],
                                    ["dq_less_vref", "strobe"]), stop)
    return "\n".join(lines) + "\n", starts, stop


def run_pulses(folder):
    folder.mkdir(parents=True, exist_ok=True)
    text, starts, stop = pulse_deck(folder)
    spice.run(text, folder, "pulses")
    table = spice.read(folder / "pulses.txt", ["time", "dq_less_vref", "strobe"])
    spice.reaches(table["time"], stop, "pulse run")
    crossing = measure.edges(table["time"], table["strobe"], 0.0, rising=True)
    crossing = crossing[crossing > starts["victim"]]
    if crossing.size != 1:
        raise spice.SimulationError(f"the strobe step crossed {crossing.size} times at the pad")
    strobe_delay = crossing[0] - starts["victim"]
    pulses.write_side_file(folder, spice.corner_name(), "pulses.txt", "dq_less_vref", UI,
                           PULSE_SPAN_UI, PULSE_LEAD_UI, strobe_delay, starts)
    return pulses.read_pulses(folder)


# Transfer run

def phase_lines(first, cycles, vdd):
    """p0 to p3 through the divider's output buffer, loaded as in the lane.

    pk rises k UI after p0 and stays high for 2 UI. Each phase carries 4 fF of wire, 2.5 fF of
    retimer and demux gates (estimate) and the window_gen of the three other paths, whose
    outputs carry 3 fF each for the integrator, slicer and dump loads, as in benches/integrator.py.
    """
    lines = []
    for k in range(4):
        edges = []
        for cycle in range(-1, cycles + 1):
            rise = first + cycle * CYCLE + k * UI
            edges += [(rise, vdd), (rise + 2 * UI, 0)]
        lines += [f"vphase{k} phase_source{k} 0 {spice.edge_pwl(edges, 0, CLOCK_EDGE)}",
                  f"xphase{k} phase_source{k} p{k} vdd 0 phase_driver",
                  f"cw_p{k} p{k} 0 {{4f*wire*cscale}}", f"cload_p{k} p{k} 0 {{2.5f*cscale}}"]
    for path in (1, 2, 3):
        pins = {name: f"p{(path + shift) % 4}" for name, shift in (("pm1", -1), ("pk", 0), ("pp1", 1), ("pp2", 2))}
        lines.append(instance(f"xwindow{path}", "window_gen", vdd="vdd", win_b=f"win_b{path}",
                              sclk=f"sclk{path}", dump=f"dump{path}", **pins))
        lines += [f"cload_{net}{path} {net}{path} 0 {{3f*cscale}}" for net in ("win_b", "sclk", "dump")]
    return lines


def transfer_changes(levels, first, middle):
    """(time, dq) of each level's change, in the idle quarter 3 UI after a window's nominal opening."""
    return [(first + (index - 1) * CYCLE + 3 * UI, middle + level) for index, level in enumerate(levels)]


def code_times(changes):
    """Times of the trim code changes, one for each code window."""
    return [time - CODE_LEAD for time in changes[-len(TRIM_WINDOWS):]]


def trim_sources(changes, vdd):
    """sign and code0 to code4 of the trim DAC as PWL sources: code 0 until the code windows.

    The code of each window changes CODE_LEAD before its dq change, after the decision on
    the window before, so the DAC's nodes have 2 UI to settle.
    """
    times = code_times(changes)
    pins = [trim.pins(code) for code in TRIM_WINDOWS]
    lines = []
    for name, level in [("sign", lambda pin: pin[0])] + [(f"code{bit}", lambda pin, bit=bit: (pin[1] >> bit) & 1)
                                                         for bit in range(5)]:
        edges, value = [], 0
        for time, pin in zip(times, pins):
            if level(pin) != value:
                value = level(pin)
                edges.append((time, vdd * value))
        lines.append(f"vtrim_{name} trim_{name} 0 {spice.edge_pwl(edges, 0, CODE_EDGE)}")
    return lines


def transfer_deck(folder, corner):
    vdd, middle = corner["vdd"], corner["vddq"] / 2
    levels = [SETTLE_LEVEL] * SETTLE_CYCLES + TRANSFER_LEVELS + [0.0] * len(TRIM_WINDOWS)
    first = PHASES_FROM + CYCLE
    cycles = len(levels) + 1
    stop = first + cycles * CYCLE
    changes = transfer_changes(levels, first, middle)
    source = spice.edge_pwl([(time, f"{value:.6g}") for time, value in changes], f"{middle:.6g}", DATA_EDGE)
    lines = ["* blocks bench: integrator transfer with the slicer as load",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, CELLS)}"]
    lines += supplies() + [".ic v(vref)={vddq/2}"] + local_clock()
    lines += phase_lines(first, cycles, vdd)
    lines += [f"ven_source en_source 0 {spice.edge_pwl([(ENABLE_AT, vdd)], 0, 20e-12)}", "ren en_source en 200",
              "rhalf half 0 200",
              f"vdq dq_source 0 {source}", "rdq dq_source dq 40",
              instance("xvref", "vref_gen", vddq="vddq", vref="vref", cal="0"), bias(),
              instance("xwindow", "window_gen", vdd="vdd", pm1="p3", pk="p0", pp1="p1", pp2="p2",
                       win_b="win_b", sclk="sclk", dump="dump"),
              integrator("xintegrator", "win_b", "dump", "outp", "outn"),
              instance("xtrim", "trim_dac", vdd="vdd", pbias="pbias", win_b="win_b", sign="trim_sign",
                       outp="outp", outn="outn", **{f"code{bit}": f"trim_code{bit}" for bit in range(5)}),
              instance("xslicer", "slicer", vdd="vdd", inp="outp", inn="outn", sclk="sclk", q="q", qb="qb"),
              "cw_win_b win_b 0 {1f*wire*cscale}", "cw_sclk sclk 0 {1f*wire*cscale}",
              "cw_dump dump 0 {1f*wire*cscale}", "cw_outp outp 0 {0.5f*wire*cscale}",
              "cw_outn outn 0 {0.5f*wire*cscale}", "cw_q q 0 {2f*wire*cscale}",
              "cw_qb qb 0 {0.15f*wire*cscale}", "cw_pbias pbias 0 {6f*wire*cscale}",
              "cw_dq dq 0 {10f*wire*cscale}", "cw_vref vref 0 {10f*wire*cscale}"]
    lines += trim_sources([time for time, _ in changes], vdd)
    lines += control("transfer.txt", ([], ["v(en)", "v(dq)", "v(vref)", "v(win_b)", "v(sclk)",
                                          "v(outp)", "v(outn)"]), stop)
    return "\n".join(lines) + "\n", levels, [time for time, _ in changes], stop


def level_windows(time, win_b, dq, vdd, changes, edge=DATA_EDGE, band=DQ_BAND):
    """Opening and closing of the window that takes each dq change, the first to open after it.

    dq must change over its whole edge while win_b is high, and stay within BAND of its window
    average from the opening to the closing. The next change must come after the closing, so
    a missing window, which would leave two changes to one window, fails as well.
    """
    falls = measure.edges(time, win_b, vdd / 2, rising=False)
    rises = measure.edges(time, win_b, vdd / 2, rising=True)
    changes = np.asarray(changes, dtype=float)
    windows = []
    for index, change in enumerate(changes):
        begin, end = change - edge / 2, change + edge / 2
        named = f"the dq change at {change * 1e9:.3f} ns"
        if begin < time[0]:
            raise spice.SimulationError(f"{named} starts before the run")
        edge_inside = np.any((falls >= begin) & (falls <= end)) or np.any((rises >= begin) & (rises <= end))
        if np.interp(begin, time, win_b) <= vdd / 2 or edge_inside:
            raise spice.SimulationError(f"{named} falls inside a window")
        opening = falls[falls > end]
        if opening.size == 0:
            raise spice.SimulationError(f"no window opens after {named}")
        closing = rises[rises > opening[0]]
        if closing.size == 0:
            raise spice.SimulationError(f"the window after {named} never closes")
        fall, rise = opening[0], closing[0]
        if index + 1 < len(changes) and changes[index + 1] - edge / 2 <= rise:
            raise spice.SimulationError(f"{named} has no window of its own before the next change")
        inside = (time > fall) & (time < rise)
        values = np.concatenate(([np.interp(fall, time, dq)], dq[inside], [np.interp(rise, time, dq)]))
        average = eye.window_average(time, dq, fall, rise - fall)
        if np.max(np.abs(values - average)) > band:
            raise spice.SimulationError(f"dq had not settled when the window after {named} opened")
        windows.append((fall, rise))
    return np.array(windows)


def held_at_decisions(table, vdd, windows):
    """Window averages of dq less vref, and outp less outn at the first rising sclk after each window opens.

    That rise must come within a cycle of the opening, so a missing decision fails.
    """
    time = table["time"]
    decisions = measure.edges(time, table["v(sclk)"], vdd / 2, rising=True)
    difference = table["v(outp)"] - table["v(outn)"]
    pad = table["v(dq)"] - table["v(vref)"]
    rows = []
    for fall, rise in windows:
        decision = decisions[decisions > fall]
        if decision.size == 0 or decision[0] > fall + CYCLE:
            raise spice.SimulationError(f"no slicer decision after the window at {fall * 1e9:.3f} ns")
        average = eye.window_average(time, pad, fall, rise - fall)
        rows.append((fall, average, decision[0], float(np.interp(decision[0], time, difference))))
    return np.array(rows)


def settle_time(decisions, held, enable_at, tolerance):
    """Time from en to the first decision after which every held value stays within tolerance."""
    final = np.mean(held[-4:])
    outside = np.flatnonzero(np.abs(held - final) > tolerance * abs(final))
    if outside.size and outside[-1] >= len(held) - 4:
        raise ValueError("the held value never settles within the run")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return max(0.0, float(decisions[first] - enable_at))


def run_transfer(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    text, levels, changes, stop = transfer_deck(folder, corner)
    spice.run(text, folder, "transfer")
    table = spice.read(folder / "transfer.txt")
    spice.reaches(table["time"], stop, "transfer run")
    vdd = corner["vdd"]
    windows = level_windows(table["time"], table["v(win_b)"], table["v(dq)"], vdd, changes)
    rows = held_at_decisions(table, vdd, windows)
    enable_at = measure.edges(table["time"], table["v(en)"], vdd / 2, rising=True)[0]
    settle = rows[:SETTLE_CYCLES]
    sweep = rows[SETTLE_CYCLES:SETTLE_CYCLES + len(TRANSFER_LEVELS)]
    codes = rows[SETTLE_CYCLES + len(TRANSFER_LEVELS):]
    if len(codes) != len(TRIM_WINDOWS):
        raise spice.SimulationError(f"{len(codes)} code windows of {len(TRIM_WINDOWS)}")
    if np.any(np.abs(sweep[:, 1] - np.array(TRANSFER_LEVELS)) > 0.01) or np.any(np.abs(codes[:, 1]) > 0.01):
        raise spice.SimulationError("a window average of dq less vref is more than 10 mV off its level")
    transfer = pulses.Transfer(sweep[:, 1], sweep[:, 3])
    settling = settle_time(settle[:, 2], settle[:, 3], enable_at, SETTLE_TOLERANCE)
    previous = rows[SETTLE_CYCLES + len(TRANSFER_LEVELS) - 1:-1]
    for time, before, window in zip(code_times(changes), previous, codes):
        if time - CODE_EDGE / 2 <= before[2] or time + CODE_EDGE / 2 >= window[0]:
            raise spice.SimulationError(f"the trim code change at {time * 1e9:.3f} ns does not fall "
                                        "between a decision and the next window")
    held = trim.last_of_each(TRIM_WINDOWS, codes[:, 3])
    held[0] = [sweep[TRANSFER_LEVELS.index(0.0), 3]]
    trimmed = trim.figures(TRIM_CODES, [held[code][-1] for code in TRIM_CODES], transfer.gain())
    for code, values in sorted(held.items()):
        print(f"trim code {code:+d}: held {', '.join(f'{1e3 * value:.3f}' for value in values)} mV")
    for code, values in sorted(held.items()):
        if len(values) > 1 and abs(values[-1] - values[-2]) > SETTLED_STEPS * trimmed["step_mean"] * transfer.gain():
            raise spice.SimulationError(f"trim code {code:+d} has not settled in {len(values)} windows")
    return transfer, settling, trimmed


# Strobe run

KNOWN_TOP_PORTS = ["vdd", "vss", "vddq", "dq", "rdqs_t", "rdqs_c", "en", "rst", "half",
                   *[f"code{bit}" for bit in range(8)], "oe", "txd", *[f"seg{bit}" for bit in range(8)],
                   *[f"rx{bit}" for bit in range(8)], "ck_rd2", "ck_rd4", "lck", "lckb", "local", "cal",
                   *[f"sign{path}" for path in range(4)],
                   *[f"trim{path}_{bit}" for path in range(4) for bit in range(5)]]


def top_instance():
    """read_slice with each port on the net of its own name, vss on ground."""
    ports = subcircuit_ports("read_slice")
    unknown = [port for port in ports if port not in KNOWN_TOP_PORTS]
    if unknown:
        raise spice.SimulationError(f"read_slice has ports this bench does not drive: {unknown}")
    return "xslice " + " ".join("0" if port == "vss" else port for port in ports) + " read_slice"


def strobe_deck(folder):
    stop = STROBE_START + (STROBE_BITS + STROBE_TAIL_UI) * UI
    strobe = np.arange(STROBE_BITS) % 2 == 0
    lines = ["* blocks bench: strobe path at codes 0, 128 and 255",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, CELLS)}",
             f".include {TOP}",
             f".include {sources.CHANNEL}"]
    lines += supplies() + [".ic v(xslice.vref)={vddq/2}"] + local_clock() + local_complement()
    lines += sources.driver("rdqs_t", strobe, STROBE_START, UI, "{vddq}", "0", initial=0, final=None)
    lines += sources.driver("rdqs_c", ~strobe, STROBE_START, UI, "{vddq}", "0", initial=1, final=None)
    lines += ["xline_rdqs_t dram_rdqs_t rdqs_t 0 interposer_line",
              "xline_rdqs_c dram_rdqs_c rdqs_c 0 interposer_line",
              "vdq dq_source 0 {vddq/2}", "rdq dq_source dq 40"]

    # register outputs and rst from a logic inverter
    lines += [f"vcode{bit} code{bit} 0 0" for bit in range(8)]
    lines += ["vhalf half 0 0", "ven en 0 pwl(0 0 {:.4e} {{vdd}})".format(RAMP), "voe oe 0 0", "vtxd txd 0 0",
              "vlocal local 0 0", "vcal cal 0 0"]
    lines += [f"vseg{bit} seg{bit} 0 0" for bit in range(8)]
    lines += [f"v{pin} {pin} 0 0" for pin in KNOWN_TOP_PORTS if pin.startswith(("sign", "trim"))]
    lines += [f"vrst_b rst_b 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 20e-12:.4e} {{vdd}})",
              f"nrst_p rst rst_b vdd vdd pmos_lvt l=20n nfin=2 {spice.junctions(2)}",
              f"nrst_n rst rst_b 0 0 nmos_lvt l=20n nfin=2 {spice.junctions(2)}"]
    lines += [top_instance()]
    lines += [f"crx{bit} rx{bit} 0 {{1f*cscale}}" for bit in range(8)]
    lines += ["cck_rd2 ck_rd2 0 {4f*cscale}", "cck_rd4 ck_rd4 0 {2f*cscale}"]

    # two more strobe paths on the same pins, loaded as the slice loads its own
    for code in EXTRA_CODES:
        pins = {f"code{bit}": "vdd" if (code >> bit) & 1 else "0" for bit in range(8)}
        lines += [instance(f"xstrobe{code}", "strobe_rx", vdd="vdd", rdqs_t="rdqs_t", rdqs_c="rdqs_c",
                           en="en", ck=f"ck{code}", ckb=f"ckb{code}"),
                  instance(f"xselect{code}", "clock_select", vdd="vdd", ck=f"ck{code}", ckb=f"ckb{code}",
                           lck="lck", lckb="lckb", cal="local", cko=f"cks{code}", ckob=f"cksb{code}"),
                  instance(f"xdelay{code}", "delay_line", vdd="vdd", cki=f"cks{code}", ckib=f"cksb{code}",
                           half="0", cko=f"cko{code}", ckob=f"ckob{code}", **pins),
                  f"cw_ck{code} ck{code} 0 {{4f*wire*cscale}}", f"cw_ckb{code} ckb{code} 0 {{4f*wire*cscale}}",
                  f"cload_cko{code} cko{code} 0 {{2f*cscale+4f*wire*cscale}}",
                  f"cload_ckob{code} ckob{code} 0 {{2f*cscale+4f*wire*cscale}}"]
    probes = (["let strobe = v(rdqs_t) - v(rdqs_c)"],
              ["strobe", "v(xslice.ckd)"] + [f"v(cko{code})" for code in EXTRA_CODES]
              + [f"v(xslice.win_b{path})" for path in range(4)])
    lines += control("strobe.txt", probes, stop)
    return "\n".join(lines) + "\n", stop


def delay_from_end(launches, arrivals, name):
    """Mean delay of the last SETTLED_WINDOWS edges, pairing the last launch with the last arrival.

    At ss the slow lines swallow the strobe's first edge, so edges are counted back from
    the end of the burst, which every line has settled by.
    """
    if len(arrivals) > len(launches):
        raise spice.SimulationError(f"{name} gave {len(arrivals)} edges for {len(launches)} strobe edges")
    if len(arrivals) < SETTLED_WINDOWS:
        raise spice.SimulationError(f"{name}: only {len(arrivals)} edges")
    last = arrivals[-SETTLED_WINDOWS:] - launches[-SETTLED_WINDOWS:]
    if np.ptp(last) > SETTLED_SPREAD:
        raise spice.SimulationError(f"{name} has not settled: last delays {np.round(last * 1e12, 2)} ps")
    return float(np.mean(last))


def settled_delay(launches, arrivals, after, name):
    """Mean of the last SETTLED_WINDOWS delays from launch n to arrival n, counted from AFTER.

    The first windows after release run late while the delay line's nodes settle, so only
    the last ones count, and they must agree within SETTLED_SPREAD.
    """
    arrivals = arrivals[arrivals > after]
    count = min(len(launches), len(arrivals))
    if count < SETTLED_WINDOWS + 2:
        raise spice.SimulationError(f"{name}: only {count} edges to pair")
    delays = arrivals[:count] - launches[:count]
    last = delays[-SETTLED_WINDOWS:]
    if np.ptp(last) > SETTLED_SPREAD:
        raise spice.SimulationError(f"{name} has not settled: last delays {np.round(last * 1e12, 2)} ps")
    return float(np.mean(last)), delays


def run_strobe(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    text, stop = strobe_deck(folder)
    spice.run(text, folder, "strobe")
    table = spice.read(folder / "strobe.txt")
    spice.reaches(table["time"], stop, "strobe run")
    time, vdd = table["time"], corner["vdd"]
    strobe = measure.edges(time, table["strobe"], 0.0, rising=True)
    strobe = strobe[strobe > STROBE_START]

    # path 0's window falls every 4 UI, two strobe periods
    falls = measure.edges(time, table["v(xslice.win_b0)"], vdd / 2, rising=False)
    fixed, first_delays = settled_delay(strobe[::2], falls, RELEASE + 20e-12, "path 0's window")

    # each delay line's last edges against the strobe's last edges
    def line_delay(name, label):
        edges = measure.edges(time, table[name], vdd / 2, rising=True)
        return delay_from_end(strobe, edges[edges > STROBE_START], label)

    code_zero = line_delay("v(xslice.ckd)", "code 0")
    delays = {0: fixed}
    for code in EXTRA_CODES:
        delays[code] = fixed + line_delay(f"v(cko{code})", f"code {code}") - code_zero

    widths = []
    for path in range(4):
        wave = table[f"v(xslice.win_b{path})"]
        falls = measure.edges(time, wave, vdd / 2, rising=False)
        rises = measure.edges(time, wave, vdd / 2, rising=True)
        falls = falls[falls > RELEASE + 20e-12]
        pairs = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
        if len(pairs) < SETTLED_WINDOWS + 1:
            raise spice.SimulationError(f"path {path} has only {len(pairs)} whole windows")
        widths.append(np.mean([rise - fall for fall, rise in pairs[-SETTLED_WINDOWS:]]))
    return {"delays": delays, "first_delay": float(first_delays[0]), "widths": np.array(widths)}


# Model

def lane_eye(channel, transfer, phases):
    """Held eye on the lane's patterns over the compared bits at each phase."""
    sent = sources.patterns(LANE_BITS)
    victim = sent["v"]
    held = eye.sequence_held(channel, transfer, victim, sent, phases)
    compared = slice(LANE_FIRST_COMPARED, LANE_FIRST_COMPARED + LANE_COMPARED)
    return np.array([eye.sequence_eye(row[compared], victim[compared]) for row in held])


def run_model(channel, transfer, settling, trimmed, strobe, corner, folder):
    figures = {}
    eyes, width, centre = eye.bathtub(channel, transfer, budget.HELD_EYE_LIMIT, PHASES)
    worst = eye.worst_case(channel, transfer, centre)
    worst_dbi = eye.worst_case(channel, transfer, centre, eye.DBI_MOST_TOGGLES)
    statistical_eye = statistical.statistical_eye(channel, transfer, centre)
    pad_width = eye.pad_eye_width(channel)

    lane_eyes = lane_eye(channel, transfer, PHASES)
    lane_width, lane_centre = eye.open_span(PHASES, lane_eyes, 0.0)
    lane_held = float(lane_eye(channel, transfer, np.array([lane_centre]))[0])

    delays = strobe["delays"]
    code_step = (delays[255] - delays[0]) / 255
    window_error = float(np.max(np.abs(strobe["widths"] - UI)))
    if code_step <= 0:
        raise spice.SimulationError("code 255 is not slower than code 0")
    centre_code = int(round(((centre * UI - delays[0]) % UI) / code_step))

    voltage = budget.voltage_budget(corner["vddq"], worst, transfer.gain())
    timing = budget.timing_budget(UI, pad_width, width, window_error, budget.DELAY_STEP)
    report = [f"# Model budgets, {spice.corner_name()}, from benches/blocks.py", "",
              budget.table("voltage", "mV", voltage), "", budget.table("timing", "ps", timing), ""]
    report += ["| window phase (UI) | worst-case held eye (mV) | held eye, lane patterns (mV) |", "|---|---|---|"]
    report += [f"| {phase:+.2f} | {1e3 * value:.1f} | {1e3 * lane:.1f} |"
               for phase, value, lane in zip(PHASES, eyes, lane_eyes)]
    (folder / "budget.md").write_text("\n".join(report) + "\n")
    for name, value in voltage + timing:
        print(f"# {name}: {value:.1f}")

    figures.update({
        "transfer_gain": transfer.gain(),
        "held_mv_at_200mv": 1e3 * min(transfer(0.2) - transfer(0.0), transfer(0.0) - transfer(-0.2)),
        "bias_settle_ns": 1e9 * settling,
        "strobe_delay_ps": 1e12 * channel.strobe_delay,
        "fixed_delay_ps": 1e12 * delays[0],
        "first_window_delay_ps": 1e12 * strobe["first_delay"],
        "code_step_ps": 1e12 * code_step,
        "code128_step_error_ps": 1e12 * (delays[128] - delays[0] - 128 * code_step),
        "window_width_error_ps": 1e12 * window_error,
        "pad_eye_width_ui": pad_width,
        "worst_eye_mv": 1e3 * worst.eye,
        "worst_eye_dbi_mv": 1e3 * worst_dbi.eye,
        "budget_margin_mv": 1e3 * budget.budget_margin(worst.eye, transfer.gain()),
        "worst_one_mv": 1e3 * worst.held_one,
        "worst_zero_mv": 1e3 * worst.held_zero,
        "isi_crosstalk_mv": 1e3 * (corner["vddq"] / 2 - worst.input_eye / 2),
        "eye_1e12_mv": 1e3 * statistical_eye.held,
        "bathtub_width_ui": width,
        "bathtub_centre_ui": centre,
        "centre_code": centre_code,
        "lane_pattern_eye_mv": 1e3 * lane_held,
        "lane_pattern_width_ui": lane_width,
        "trim_step_max_mv": 1e3 * trimmed["step_max"],
        "trim_step_min_mv": 1e3 * trimmed["step_min"],
        "trim_step_mean_mv": 1e3 * trimmed["step_mean"],
        "trim_range_mv": 1e3 * trimmed["range"],
        "trim_monotonic": trimmed["monotonic"],
        "trim_worst_step_code": trimmed["worst_step_code"],
    })
    parameters = {
        "fixed_delay_ps": round(1e12 * delays[0], 2),
        "code_step_ps": round(1e12 * code_step, 4),
        "eye_width_ui": round(lane_width, 3),
        "held_eye_mv": round(1e3 * lane_held, 2),
        "trim_step_mv": round(1e3 * trimmed["step_mean"], 3),
        "trim_range_mv": round(1e3 * trimmed["range"], 2),
        "centre_phase_ui": round(centre, 3),
    }
    return figures, parameters


# Idle exit in Icarus

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rtl_wake(folder, name, parameters, rtl=ROOT / "rtl"):
    """The logic's idle exit in Icarus at both rates on the lane parameters just built.

    Returns the word clocks to the first error-free word at each rate and BIAS_WAIT's
    reset value, from the run, and the CPU seconds it took.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "lane_parameters.toml"
    path.write_text(budget.parameters_text({name: parameters}, "benches/blocks.py for its idle exit in Icarus"))
    before = children_cpu()
    latency = logic_bench.wake(folder, name, path, rtl)
    return latency, children_cpu() - before


def wake_count(settling, latency):
    """The model's wake count from the bias settling and the RTL's latencies of one run."""
    return budget.wake_words(settling, [latency[rate] for rate in logic_bench.WAKE_RATES],
                             latency["bias_wait"])


# Runs

def simulate(folder, corner):
    """The three block runs, at most two at a time, and the CPU seconds they took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(2) as pool:
        # the transfer run, the longest since it steps the trim codes, starts first
        transfer_job = pool.submit(run_transfer, folder / "transfer", corner)
        strobe_job = pool.submit(run_strobe, folder / "strobe", corner)
        pulse_job = pool.submit(run_pulses, folder / "pulses")
        channel = pulse_job.result()
        transfer, settling, trimmed = transfer_job.result()
        strobe = strobe_job.result()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    pulses.write_transfer(folder, transfer, f"held outp less outn at sclk's rise against dq less vref, "
                                            f"{spice.corner_name()}, benches/blocks.py")
    return channel, pulses.read_transfer(folder), settling, trimmed, strobe, cpu


def built_parameters(name):
    """build/lane_parameters/NAME.toml for a locked corner as it stands, else None.

    A run with a corner parameter moved (--at wire=2) or at a crossed corner builds no view,
    because its parameters are not the corner's.
    """
    return BUILT_PARAMETERS / f"{name}.toml" if spice.locked_as_it_stands(name) else None


def publish(path, text):
    """Write PATH whole, so two runs of one corner at once never leave half a file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, path)


def measure_corner():
    corner = spice.corner()
    built = built_parameters(spice.corner_name())
    # a failed run must leave no view of an earlier one
    if built is not None:
        built.unlink(missing_ok=True)
    folder = spice.workdir("blocks")
    channel, transfer, settling, trimmed, strobe, cpu = simulate(folder, corner)
    figures, parameters = run_model(channel, transfer, settling, trimmed, strobe, corner, folder)
    latency, wake_cpu = rtl_wake(folder / "wake", spice.corner_name(), parameters)
    parameters["wake_words"] = wake_count(settling, latency)
    figures.update({
        "rtl_wake_full_words": latency["full"],
        "rtl_wake_half_words": latency["half"],
        "rtl_bias_wait_words": latency["bias_wait"],
        "wake_words": parameters["wake_words"],
    })
    text = budget.parameters_text({spice.corner_name(): parameters},
                                  f"benches/blocks.py ({BUILD_COMMAND} --corner {spice.corner_name()})")
    (folder / "lane_parameters.toml").write_text(text)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["block_runs_cpu_seconds"] = cpu
    figures["rtl_wake_cpu_seconds"] = wake_cpu
    figures["cpu_seconds"] = own.ru_utime + own.ru_stime + children_cpu()
    print(f"corner {spice.corner_name()}: model on schematic block runs, RTL latency from Icarus")
    print("# wake_words counts from idle exit and leaves out the DRAM's read latency")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if built is not None:
        publish(built, text)
    return parameters


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.parse_args()
    measure_corner()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, pulses.PulseFileError, ValueError, IndexError,
            subprocess.TimeoutExpired) as error:
        print(f"blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)
