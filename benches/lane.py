"""Transistor read lane: PRBS7 from the DRAM bench through the interposer into the read slice.

The lane runs as four read bursts side by side, each from the settled idle lane through its
own preamble. They are the read bursts of a lane whose bias stays on through idle.
Burst b sends the sequences from bit 128·b on, so over the four bursts every bit of PRBS7
meets each of the four paths. The window phase, each path's window width and the bit that
path 0 takes first come from settled windows of the bursts themselves, and the received
words are compared at that one alignment, with no search.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import eye, pulses  # noqa: E402
from readslice import measure, sources, spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from clocking import STEERING_DEVICES, paths_integrating_windows  # noqa: E402

BENCHES = Path(__file__).resolve().parent
COMMITTED_PARAMETERS = BENCHES.parent / "model" / "lane_parameters"

UI = sources.UI
CELLS = ["vref_gen", "bias_gen", "strobe_rx", "clock_select", "delay_line", "divider", "window_gen",
         "integrator", "trim_dac", "slicer", "retimer", "demux", "tx_driver", "cal_switch"]
TRIM_PINS = [f"sign{path}" for path in range(4)] + [f"trim{path}_{bit}" for path in range(4) for bit in range(5)]
TOP = spice.CIRCUITS / "read_slice.sp"

# Bench timing
# The bursts are the read bursts of a lane whose bias stays on through idle, as the
# architecture's run plan budgets them. A settling run of the same deck powers the lane up
# idle (supplies ramped, en high, rst high, strobe static) until bias_gen has settled, and
# every burst starts from that run's last state of every node in the slice.
RAMP = 100e-12            # settling run: supplies rise from 0 V
ENABLE = 0.15e-9          # settling run: en rises once the supplies are up
SETTLE_PERIODS = 32       # settling run: 5 ns, lck periods so that lck's phase carries on
SETTLE_WINDOW = 1e-9      # settling run: pbias and nbias must be still over its last ns
SETTLE_TOLERANCE = 0.1e-3
RELEASE = 50e-12          # burst: rst falls while the strobe is static
START = 0.2e-9            # burst: first strobe edge and first data bit at the DRAM
WORD = 8
LEAD_IN_WORDS = 2         # the word before the data and the preamble word of the first windows
COMPARED_WORDS = 16       # 128 bits a burst
TAIL_BITS = 2             # after the last compared word's bits, for its sample at ck_rd2
BURSTS = 4
BURST_BITS = WORD * COMPARED_WORDS
MAX_FIRST_BIT = 12        # bits allowed for the strobe path's fixed delay
SETTLED_WINDOWS = 6       # windows of path 0 after release before phases are read
BURST_STEP = "2p"         # largest time step of the bursts (doc/lane.md)
# Newton's tolerances in the bursts, by default reltol 1e-3, vntol 1 uV and abstol 1 pA (doc/lane.md)
BURST_TOLERANCES = "reltol=5e-3 vntol=1e-4 abstol=1e-9"
LCK_PERIOD = 2 * UI

# The demux launches the word that starts with path 0's first window this many words
# after its first ck_rd2 edge (doc/blocks.md, measured by benches/demux.py).
DEMUX_FIRST_WORD = 1


def burst_bits(rotation):
    """Bits a burst sends: path 0's first window takes bit ROTATION, then the lead-in and compared words.

    The training's rotation is the bit that path 0 takes first (doc/logic.md), and a lane that
    takes a later one gives too few words and stops the bench.
    """
    if not 0 <= rotation < MAX_FIRST_BIT:
        raise spice.SimulationError(f"rotation {rotation} puts path 0's first window beyond the bench's allowance")
    return rotation + WORD * (LEAD_IN_WORDS + COMPARED_WORDS) + TAIL_BITS


def controls(code, settling, stop, half=0):
    """Register outputs: static levels of the logic, and en and rst from logic inverters.

    In the settling run the supplies rise from 0 V, en rises at idle exit and rst stays
    high. In a burst the supplies and en stay where the settling run left them, and rst falls.
    """
    lines = ["* register outputs"]
    for bit in range(8):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vcode{bit} code{bit} 0 {level}")
    lines += [f"vhalf half 0 {'{vdd}' if half else '0'}",
              "voe oe 0 0", "vtxd txd 0 0", "vcal cal 0 0"]
    lines += [f"vseg{bit} seg{bit} 0 0" for bit in range(8)]
    lines += ["* offset trims at code 0"] + [f"v{pin} {pin} 0 0" for pin in TRIM_PINS]
    if settling:
        enable = f"pwl(0 {{vdd}} {ENABLE:.4e} {{vdd}} {ENABLE + 20e-12:.4e} 0)"
        reset = "0"
        logic_supply = f"pwl(0 0 {RAMP:.4e} {{vdd}})"
    else:
        enable = "0"
        reset = f"pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 20e-12:.4e} {{vdd}})"
        logic_supply = "{vdd}"
    lines += ["* en from a logic inverter, rising at idle exit after power-up",
              f"ven_b en_b 0 {enable}",
              f"nen_p en en_b vdd_logic vdd_logic pmos_lvt l=20n nfin=2 {spice.junctions(2)}",
              f"nen_n en en_b 0 0 nmos_lvt l=20n nfin=2 {spice.junctions(2)}"]
    lines += ["* rst from a logic inverter",
              f"vrst_b rst_b 0 {reset}",
              f"nrst_p rst rst_b vdd_logic vdd_logic pmos_lvt l=20n nfin=2 {spice.junctions(2)}",
              f"nrst_n rst rst_b 0 0 nmos_lvt l=20n nfin=2 {spice.junctions(2)}",
              f"vdd_logic vdd_logic 0 {logic_supply}"]
    lines += ["* controller's free-running 6.4 GHz clock for bias_gen and clock_select and its complement,",
              "* each through the blocks bench's clock buffer, their last buffers counted in the read energy",
              *lck_source(stop), *lck_source(stop, complement=True),
              "xlck lck_source lck vdd 0 phase_driver", "xlckb lckb_source lckb vdd 0 phase_driver",
              *spice.phase_driver()]
    lines += ["* clock_select passes the strobe", "vlocal local 0 0"]
    return lines


def lck_delay():
    """Time of lck's first rise, the same in the settling run and in the bursts.

    lck takes the data's edge time and its corners fall on the data's, as when its corners
    were breakpoints (doc/lane.md), so its phase against the data is the one the figures were
    taken at. The settling run lasts whole lck periods, so a burst's lck carries on from it.
    That needs lck low at the start of a period, as it is before its first rise.
    """
    delay = (START - sources.EDGE / 2) % LCK_PERIOD
    if delay + UI + sources.EDGE > LCK_PERIOD:
        raise ValueError(f"lck's delay {delay:.3e} s leaves lck high at the start of a burst")
    return delay


def lck_source(stop, complement=False):
    """lck's source until STOP, or lckb's, behavioural like the data's (readslice.sources.pwl_source)."""
    low, high = (1, 0) if complement else (0, 1)
    points = [(0.0, low)]
    rise = lck_delay()
    while rise < stop:
        points += [(rise, low), (rise + sources.EDGE, high), (rise + UI, high), (rise + UI + sources.EDGE, low)]
        rise += LCK_PERIOD
    name = "lckb" if complement else "lck"
    return sources.pwl_source(name, f"{name}_source", "0", points, "{vdd}", breakpoints=False)


def top_instance():
    ports = (["vdd", "0", "vddq", "dq", "rdqs_t", "rdqs_c", "en", "rst", "half"]
             + [f"code{bit}" for bit in range(8)] + ["oe", "txd"] + [f"seg{bit}" for bit in range(8)]
             + [f"rx{bit}" for bit in range(8)] + ["ck_rd2", "ck_rd4", "lck", "lckb", "local", "cal"] + TRIM_PINS)
    return "xslice " + " ".join(ports) + " read_slice"


def loads():
    """The deserialiser's flip-flop inputs on rx and its clock pins on ck_rd2 and ck_rd4."""
    lines = [f"crx{bit} rx{bit} 0 {{1f*cscale}}" for bit in range(8)]
    lines += ["cck_rd2 ck_rd2 0 {4f*cscale}", "cck_rd4 ck_rd4 0 {2f*cscale}"]
    return lines


def switch_probes(path):
    """The gate of path's steering switches, their currents and the input pair's currents."""
    integrator = f"xslice.xintegrator{path}"
    return ([f"v({integrator}.win)"]
            + [f"@n.{integrator}.{device}[ids]" for device in STEERING_DEVICES])


def probes():
    names = ["v(dq)", "v(xslice.vref)", "v(rdqs_t)", "v(rdqs_c)", "v(ck_rd2)"]
    names += [f"v(rx{bit})" for bit in range(8)]
    for path in range(4):
        names += [f"v(xslice.outp{path})", f"v(xslice.outn{path})", f"v(xslice.sclk{path})",
                  f"v(xslice.win_b{path})"] + switch_probes(path)
    return names + ["i(vdd)", "i(vddq)"]


def deck(folder, bits, stop, code, first=0, settled=None, step=BURST_STEP, tolerances=BURST_TOLERANCES):
    """One read burst that sends the sequences from bit FIRST, or the settling run.

    A burst holds every node of the slice at its value in the file SETTLED, the settling
    run's last state, while ngspice solves its operating point, with the supplies and en at
    their levels. The settling run (SETTLED None) starts at 0 V, because the operating point
    of the whole lane does not converge, ramps the supplies, raises en and holds rst with
    the strobe static, until STOP. vref starts at its final value there, as after a long
    time powered, because its decoupling would take 75 ns to charge. Both take behavioural
    sources and the bursts' step and tolerances unless told otherwise (doc/lane.md).
    """
    settling = settled is None
    run = sources.dram(START + (stop if settling else 0), bits, first=first, breakpoints=False)
    kind = "settling run of the idle lane" if settling else f"burst from bit {first}, {bits} bits"
    lines = [f"* read lane, {kind}",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, CELLS)}",
             f".include {TOP}"]
    if settling:
        lines += [f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})", f"vddq vddq 0 pwl(0 0 {RAMP:.4e} {{vddq}})",
                  ".ic v(xslice.vref)={vddq/2}"]
    else:
        lines += ["vdd vdd 0 {vdd}", "vddq vddq 0 {vddq}", f".include {settled}"]
    lines += run.lines + controls(code, settling, stop) + [top_instance()] + loads()
    if tolerances is not None:
        lines.append(f".options {tolerances}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    if settling:
        lines += [f"tran {step} {stop:.6e} {stop - SETTLE_WINDOW - 10e-12:.6e} {step} uic", "rusage all",
                  "wrdata settling.txt all"]
    else:
        lines += ["save " + " ".join(probes()),
                  f"tran {step} {stop:.6e} 0 {step}", "rusage all",
                  "wrdata lane.txt " + " ".join(probes())]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", run


def settle(folder, code, step=BURST_STEP, tolerances=BURST_TOLERANCES):
    """Settling run of the idle lane; writes FOLDER/settled.spice, the .ic of its last state.

    Returns the file, the run's log, and the largest move of pbias or nbias over the run's
    last SETTLE_WINDOW, each taken as its mean over two lck periods at either end.
    """
    folder.mkdir(parents=True, exist_ok=True)
    stop = SETTLE_PERIODS * LCK_PERIOD
    text, _ = deck(folder, 1, stop, code, step=step, tolerances=tolerances)
    log = spice.run(text, folder, "settling")
    table = spice.read(folder / "settling.txt", ["xslice.pbias", "xslice.nbias"])
    t = table["time"]
    spice.reaches(t, stop, "settling run")
    drift = settle_drift(t, [table["xslice.pbias"], table["xslice.nbias"]], stop)
    path = folder / "settled.spice"
    path.write_text(initial_conditions(table))
    return path, log, drift


def settle_drift(t, waves, stop):
    """Largest move of any wave's time mean from the window's first two lck periods to its last two.

    bias_gen divides lck by two, so its ripple repeats every two lck periods.
    """
    span = 2 * LCK_PERIOD
    if t[0] > stop - SETTLE_WINDOW + 1e-15 or t[-1] < stop * (1 - 1e-9) or t.size < 100:
        raise spice.SimulationError("the settling run's data do not cover the window that judges its bias")
    early = np.linspace(stop - SETTLE_WINDOW, stop - SETTLE_WINDOW + span, 2001)
    late = np.linspace(stop - span, stop, 2001)
    return max(abs(np.mean(np.interp(late, t, wave)) - np.mean(np.interp(early, t, wave))) for wave in waves)


def initial_conditions(table):
    """.ic lines that hold every node inside the slice at its value at the last time point.

    The burst's operating point is solved with these nodes held, so every charge in the
    slice starts where the settling run left it. The channel, the sources and the bench's
    logic are left to that operating point: the lines are idle, and a held node at either
    end of a line inductor would force a current through it.
    """
    names = [name for name in table if name.startswith("xslice.") and "#" not in name]
    if not names:
        raise spice.SimulationError("the settling run wrote no node voltages of the slice")
    lines = ["* last state of the slice in the settling run, written by benches/lane.py"]
    lines += [f".ic v({name})={table[name][-1]:.9g}" for name in names]
    return "\n".join(lines) + "\n"


def window_timing(t, table, vdd):
    """First bit of path 0, window phase, widths and the first settled window's start.

    Path 0's window i after release covers bit n0 + 4i. Its phase is the time from the
    strobe's crossing at the start of that bit to the window's start, in UI. n0 and the
    phase come from settled windows, and the first window must give the same n0.
    """
    difference = table["v(rdqs_t)"] - table["v(rdqs_c)"]
    strobe = np.sort(np.concatenate([measure.edges(t, difference, 0.0, rising=True),
                                     measure.edges(t, difference, 0.0, rising=False)]))
    strobe = strobe[strobe > START]
    starts = measure.edges(t, table["v(xslice.win_b0)"], vdd / 2, rising=False)
    starts = starts[starts > RELEASE + 20e-12]
    if strobe.size < 2 * MAX_FIRST_BIT or starts.size <= SETTLED_WINDOWS + 4:
        raise spice.SimulationError("too few strobe crossings or windows at path 0")
    window = np.arange(starts.size)
    position = (starts - strobe[0]) / UI - 4 * window
    settled = position[SETTLED_WINDOWS:-1]
    first_bit = int(np.round(np.median(settled)))
    first_window_bit = int(np.round(position[0]))
    if first_window_bit != first_bit:
        raise spice.SimulationError(f"the first window takes bit {first_window_bit} and the settled "
                                    f"windows bit {first_bit}")
    if not 0 <= first_bit < MAX_FIRST_BIT:
        raise spice.SimulationError(f"path 0 takes bit {first_bit} first, beyond the bench's allowance")
    covered = first_bit + 4 * window[SETTLED_WINDOWS:-1]
    covered = covered[covered < strobe.size]
    phase = (starts[SETTLED_WINDOWS:SETTLED_WINDOWS + covered.size] - strobe[covered]) / UI

    widths = []
    for path in range(4):
        wave = table[f"v(xslice.win_b{path})"]
        falls = measure.edges(t, wave, vdd / 2, rising=False)
        rises = measure.edges(t, wave, vdd / 2, rising=True)
        falls = falls[falls > starts[SETTLED_WINDOWS]]
        width = []
        for fall in falls:
            after = rises[rises > fall]
            if after.size:
                width.append(after[0] - fall)
        if len(width) < 4:
            raise spice.SimulationError(f"path {path} has {len(width)} settled windows")
        widths.append(np.array(width))
    return first_bit, float(np.mean(phase)), widths, starts[SETTLED_WINDOWS]


def integrating_timing(t, table, vdd, start):
    """Each path's integrating windows from START on, and the two levels of win that bound them.

    The integrator integrates while its steering switches pass the pair's current, and
    their gate is the integrator's win node. The switches take half of their share at
    win's opening level on its rise and stop at its closing level on its fall. Each level
    is the median over every path's windows of win at those points, taken only at window
    edges that dq does not cross vref near, and every window is measured on win at the two levels.
    Returns the widths of each path and the opening and closing levels.
    """
    pad = table["v(dq)"] - table["v(xslice.vref)"]
    data_edges = np.concatenate([measure.edges(t, pad, 0.0, rising=True), measure.edges(t, pad, 0.0, rising=False)])
    paths = [[table[name] for name in switch_probes(path)] for path in range(4)]
    widths, opening, closing = paths_integrating_windows(t, paths, vdd, start, UI, data_edges)
    for path, width in enumerate(widths):
        if width.size < 4:
            raise spice.SimulationError(f"path {path} has {width.size} settled integrating windows")
    return widths, opening, closing


def window_parts(widths, ui):
    """Mean window less one UI over the four paths, and half the excess of paths 0 and 2 over 1 and 3.

    A duty error at the divider input makes alternate windows long and short, which the
    second part holds. The first holds what the four paths share.
    """
    if len(widths) != 4:
        raise ValueError(f"{len(widths)} paths, four expected")
    means = [float(np.mean(width)) for width in widths]
    return float(np.mean(means) - ui), float((means[0] + means[2] - means[1] - means[3]) / 4)


def clock_delay(folder, code):
    """Settled delay from the strobe's crossing at a bit's start to path 0's window on it.

    A short run of the same deck from its own settling run, with a step of at most 1 ps and
    the default tolerances, for choosing codes and for the strobe phase bench.
    """
    bits = MAX_FIRST_BIT + 4 * (SETTLED_WINDOWS + 6)
    stop = START + bits * UI
    settled, _, _ = settle(folder / "settling", code, "1p", None)
    text, _ = deck(folder, bits, stop, code, settled=settled, step="1p", tolerances=None)
    spice.run(text, folder, "clock")
    table = spice.read(folder / "lane.txt", probes())
    spice.reaches(table["time"], stop, "clock run")
    first_bit, phase, _, _ = window_timing(table["time"], table, spice.corner()["vdd"])
    return (first_bit + phase) * UI, first_bit


def command(arguments, folder, name):
    """Run one of the project's benches as a child in FOLDER, keeping its output in NAME.log."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable] + arguments, cwd=BENCHES.parent, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"{name} failed: {(result.stderr or result.stdout).strip()[-400:]}")
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (-?\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"expected one line {name} = N, found {len(found)}")
    return int(found[0])


def train(folder):
    """Block runs and the model at this corner, then the logic's training on the model.

    Returns the delay code and rotation that the logic found, and the block run's folder,
    whose pulse files the model reads again for the comparison with the lane.
    """
    command([str(BENCHES / "blocks.py")], folder, "blocks")
    blocks = folder / "blocks"
    parameters = blocks / "lane_parameters.toml"
    if not parameters.is_file():
        raise spice.SimulationError(f"the blocks bench wrote no {parameters}")
    result = command([str(BENCHES / "logic.py"), "--train", spice.corner_name(),
                      "--parameters", str(parameters)], folder, "train")
    return figure(result, "delay_code"), figure(result, "rotation"), blocks


def parameters_current(built, committed):
    """1 when the committed lane parameters equal the ones just built, 0 when they differ."""
    built, committed = Path(built), Path(committed)
    for path in (built, committed):
        if not path.is_file():
            raise spice.SimulationError(f"no lane parameters at {path}")
    return int(built.read_text() == committed.read_text())


def model_eye(blocks, bursts, phase, bits):
    """The model's held eye on the lane's own sent bits at the lane's window phase, BITS a burst."""
    channel = pulses.read_pulses(blocks / "pulses")
    transfer = pulses.read_transfer(blocks)
    held, sent = [], []
    for first, burst in bursts:
        lines = sources.patterns(bits, first)
        values = eye.sequence_held(channel, transfer, lines["v"], lines, phase)
        held.append(values[burst["compared"]])
        sent.append(lines["v"][burst["compared"]])
    return eye.sequence_eye(np.concatenate(held), np.concatenate(sent))


def compare_words(received, sent, rotation, name="the burst"):
    """Errors and the indices of the sent bits compared with the received words.

    The lead-in words are dropped, and the next COMPARED_WORDS are compared at the trained
    rotation, never at the measured first bit.
    """
    offset = rotation + WORD * (LEAD_IN_WORDS - DEMUX_FIRST_WORD)
    received = received[WORD * LEAD_IN_WORDS:WORD * (LEAD_IN_WORDS + COMPARED_WORDS)]
    if len(received) < BURST_BITS:
        raise spice.SimulationError(f"{name} gave {len(received)} bits, {BURST_BITS} expected")
    expected = sent[offset:offset + len(received)]
    if len(expected) != len(received):
        raise spice.SimulationError(f"{name} sent {len(expected)} bits to compare with {len(received)}")
    return int(np.count_nonzero(received != expected)), np.arange(offset, offset + len(received))


def held_bits(t, table, vdd, first_bit, reference, first, last):
    """Each path's held outp less outn at its slicer's decisions on bits FIRST to LAST - 1.

    Returns {path: (values, bit indices)}. A decision k UI after REFERENCE, the start of
    path 0's settled window on bit first_bit + 4·SETTLED_WINDOWS, holds the bit that began
    k - 1 UI after it. Each path must decide each of its bits exactly once.
    """
    reference_bit = first_bit + 4 * SETTLED_WINDOWS
    held = {}
    for path in range(4):
        values, times = measure.held_values(t, table[f"v(xslice.outp{path})"], table[f"v(xslice.outn{path})"],
                                            table[f"v(xslice.sclk{path})"], vdd / 2)
        index = reference_bit + np.round((times - reference) / UI).astype(int) - 1
        keep = measure.path_decisions(index, path, first_bit, first, last)
        held[path] = (values[keep], index[keep])
    return held


def solver_counts(log):
    """Newton iterations and time points of a transient, from ngspice's rusage in LOG."""
    counts = []
    for name in ("Transient iterations", "Transient timepoints"):
        found = re.findall(rf"^{name} = (\d+)\s*$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise spice.SimulationError(f"expected one line '{name} = N' in the ngspice log, found {len(found)}")
        counts.append(int(found[0]))
    return tuple(counts)


def simulated_bits(run, t):
    """Sent bits whose whole UI at the DRAM lies inside the simulated time."""
    return int(np.count_nonzero(run.times + UI <= t[-1] + 1e-3 * UI))


def analyse(folder, run, stop, first, rotation, vdd, vddq):
    """Errors, held values, pad eye and energy of one burst."""
    table = spice.read(folder / "lane.txt", probes())
    spice.reaches(table["time"], stop, f"burst from bit {first}")
    t = table["time"]
    first_bit, phase, win_b_widths, reference = window_timing(t, table, vdd)
    widths, opening, closing = integrating_timing(t, table, vdd, reference)

    after = t > RELEASE
    received = measure.word_bits(t[after], [table[f"v(rx{bit})"][after] for bit in range(8)],
                                 table["v(ck_rd2)"][after], vdd / 2)
    errors, compared = compare_words(received, run.bits, rotation, f"burst from bit {first}")

    # held values at each slicer's decision, each mapped to the bit its window covered
    held = {path: (values, run.bits[index], index)
            for path, (values, index) in held_bits(t, table, vdd, first_bit, reference,
                                                   int(compared[0]), int(compared[-1]) + 1).items()}

    # pad eye and energy over the compared bits
    t0 = START + compared[0] * UI
    t1 = START + (compared[-1] + 1) * UI
    dq, vref = table["v(dq)"], table["v(xslice.vref)"]
    delay = measure.channel_delay(t, dq, vref, run.bits, run.times, initial=0)
    width = measure.pad_eye_width(t, dq, vref, run.bits[compared], run.times[compared] + delay, UI)
    energy = (measure.energy_per_bit(t, table["i(vdd)"], vdd, len(compared), t0, t1)
              + measure.energy_per_bit(t, table["i(vddq)"], vddq, len(compared), t0, t1))
    return {"first_bit": first_bit, "phase": phase, "widths": widths, "win_b_widths": win_b_widths,
            "levels": (opening, closing), "errors": errors,
            "bits": len(compared), "simulated_bits": simulated_bits(run, t),
            "compared": compared, "held": held, "pad_width": width, "energy": energy}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the held eye of the four paths to this PNG")
    parser.add_argument("--jobs", type=int, default=BURSTS, help="bursts run at a time")
    args = parser.parse_args()

    folder = spice.workdir("lane")
    code, rotation, blocks = train(folder)

    # the logic bench of the sign-off run trains on the committed parameters of this corner
    name = spice.corner_name()
    if spice.locked_as_it_stands(name):
        current = parameters_current(blocks / "lane_parameters.toml", COMMITTED_PARAMETERS / f"{name}.toml")
        print(f"parameters_current = {current}")
    else:
        print(f"parameters_current not judged: {name} with its parameters moved has no committed view")
    vdd = spice.corner()["vdd"]
    vddq = spice.corner()["vddq"]
    bits = burst_bits(rotation)
    stop = START + bits * UI

    # the idle lane settles once, then four bursts side by side from its last state
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    settled, settling_log, drift = settle(folder / "settling", code)
    print(f"settling_drift_mv = {drift * 1e3:.3f}")
    if drift > SETTLE_TOLERANCE:
        raise spice.SimulationError(f"pbias or nbias still moved {drift * 1e3:.3f} mV over the settling "
                                    f"run's last {SETTLE_WINDOW * 1e9:g} ns")
    firsts = [BURST_BITS * burst for burst in range(BURSTS)]
    folders, runs = [], []
    for first in firsts:
        burst_folder = folder / f"burst{first}"
        burst_folder.mkdir(parents=True, exist_ok=True)
        text, run = deck(burst_folder, bits, stop, code, first, settled)
        folders.append((burst_folder, text))
        runs.append(run)
    with ThreadPoolExecutor(args.jobs) as pool:
        logs = list(pool.map(lambda job: spice.run(job[1], job[0], "lane"), folders))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    settling_iterations, settling_points = solver_counts(settling_log)
    iterations, points = np.sum([solver_counts(log) for log in logs], axis=0)
    bursts = [analyse(burst_folder, run, stop, first, rotation, vdd, vddq)
              for (burst_folder, _), run, first in zip(folders, runs, firsts)]

    # the bursts share one timing
    first_bit = bursts[0]["first_bit"]
    phases = [burst["phase"] for burst in bursts]
    if any(burst["first_bit"] != first_bit for burst in bursts) or np.ptp(phases) > 0.05:
        raise spice.SimulationError(f"bursts disagree on timing: first bits "
                                    f"{[burst['first_bit'] for burst in bursts]}, phases {phases}")
    missed = len(measure.coverage_holes(measure.path_coverage(
        [(first + burst["first_bit"], first + burst["compared"]) for burst, first in zip(bursts, firsts)])))
    if missed:
        raise spice.SimulationError(f"{missed} pairs of PRBS7 bit and path were never compared")

    errors = sum(burst["errors"] for burst in bursts)
    compared = sum(burst["bits"] for burst in bursts)
    simulated = sum(burst["simulated_bits"] for burst in bursts)
    eyes = []
    for path in range(4):
        values = np.concatenate([burst["held"][path][0] for burst in bursts])
        sent = np.concatenate([burst["held"][path][1] for burst in bursts])
        eyes.append(measure.held_eye(values, sent))
        print(f"held_eye_path{path}_mv = {eyes[-1] * 1e3:.2f}")
    worst, worst_index = measure.worst_path(eyes)
    widths = [np.concatenate([burst["widths"][path] for burst in bursts]) for path in range(4)]
    win_b_widths = [np.concatenate([burst["win_b_widths"][path] for burst in bursts]) for path in range(4)]
    for path in range(4):
        print(f"window_width_path{path}_ps = {np.mean(widths[path]) * 1e12:.2f}")
        print(f"win_b_width_path{path}_ps = {np.mean(win_b_widths[path]) * 1e12:.2f}")
    width_error = max(np.max(np.abs(width - UI)) for width in widths)
    win_b_error = max(np.max(np.abs(width - UI)) for width in win_b_widths)
    common, alternate = window_parts(widths, UI)
    opening, closing = np.mean([burst["levels"] for burst in bursts], axis=0) / vdd

    model = model_eye(blocks, list(zip(firsts, bursts)), float(np.mean(phases)), bits)
    print(f"model_held_eye_mv = {model * 1e3:.2f}")
    print(f"model_error_pct = {abs(model - worst) / worst * 100:.2f}")
    print(f"code = {code}")
    print(f"rotation = {rotation}")
    print(f"first_bit = {first_bit}")
    print(f"window_phase_ui = {np.mean(phases):.3f}")
    print(f"window_width_error_ps = {width_error * 1e12:.2f}")
    print(f"window_common_error_ps = {common * 1e12:.2f}")
    print(f"window_alternate_ps = {alternate * 1e12:.2f}")
    print(f"window_open_level_vdd = {opening:.3f}")
    print(f"window_close_level_vdd = {closing:.3f}")
    print(f"win_b_width_error_ps = {win_b_error * 1e12:.2f}")
    print(f"simulated_bits = {simulated}")
    print(f"cpu_seconds_per_bit = {cpu / simulated:.3f}")
    print(f"cpu_seconds = {cpu:.0f}")
    print(f"newton_iterations = {iterations + settling_iterations}")
    print(f"time_points = {points + settling_points}")
    print(f"settling_newton_iterations = {settling_iterations}")
    print(f"settling_time_points = {settling_points}")
    print(f"uncovered_bit_paths = {missed}")
    print(f"bits = {compared}")
    print(f"errors = {errors}")
    print(f"held_eye_mv = {worst * 1e3:.2f}")
    print(f"held_eye_worst_path = {worst_index}")
    print(f"pad_eye_width_ui = {min(burst['pad_width'] for burst in bursts):.4f}")
    print(f"read_energy_pj = {np.mean([burst['energy'] for burst in bursts]):.4f}")

    if args.plot:
        plot({path: (np.concatenate([burst["held"][path][0] for burst in bursts]),
                     np.concatenate([burst["held"][path][1] for burst in bursts])) for path in range(4)},
             args.plot)


def plot(held, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 4, figsize=(8, 2.6), sharey=True)
    for k, axis in enumerate(axes):
        values, sent = held[k]
        for bit, colour in ((1, "tab:blue"), (0, "tab:red")):
            chosen = values[sent == bit] * 1e3
            axis.plot(np.full(len(chosen), bit) + np.linspace(-0.2, 0.2, len(chosen)), chosen, ".",
                      color=colour, markersize=3)
        axis.axhline(0, color="0.5", linewidth=0.5)
        axis.set_title(f"path {k}", fontsize=9)
        axis.set_xticks([0, 1])
        axis.set_xlabel("bit sent", fontsize=8)
    axes[0].set_ylabel("held outp - outn (mV)", fontsize=8)
    figure.suptitle(f"Held integrator outputs at the decision, {spice.corner_name()} schematic lane", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
