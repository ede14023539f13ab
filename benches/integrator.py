"""Integrator bench: bias_gen and vref_gen feeding one integrator, loaded by its slicer, at one corner.

win_b, dump and sclk come from window_gen, wired as path 0 of the lane, and the path's trim_dac
sits on the outputs at code 0. The four quadrature phases at 3.2 GHz come from PWL sources
through the divider's two-stage output buffer, loaded as the divider's outputs are in the
lane, the other three paths' window_gen included.
bias_gen's 6.4 GHz lck leaves through the same buffer onto the slice's lck wire, as in
benches/blocks.py. The held value is read where the slicer decides, at sclk's rising crossing.

A short timing run measures the window's delay after the phases. One transfer run then
carries the level sweep, a mid-window step and a PRBS7 pattern, with dq's changes placed
on the measured windows.
"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import measure, prbs, spice  # noqa: E402

UI = 78.125e-12
CYCLE = 4 * UI
CLOCK_EDGE = 10e-12
DATA_EDGE = 20e-12
ENABLE_AT = 0.2e-9
FIRST_WINDOW = 6e-9
CLOCK_PERIOD = 2 * UI       # controller clock of bias_gen, 6.4 GHz
SMALL_LEVEL = 0.01
SWEEP_LEVELS = [-0.19, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.19]
MARGIN_LEVELS = [-0.19, 0.0, 0.19]
# (preceding level, level) pairs: each level follows both signs of the bit before its window
HISTORY_PAIRS = [(0.19, 0.05), (-0.19, 0.05), (0.19, -0.05), (-0.19, -0.05)]
STEP_LEVEL = 0.15
PATTERN_WINDOWS = 40        # full-swing PRBS7 at the pad, every fourth bit on this path's window
PATTERN_SEED = 0x5A
TIMING_FIRST = 0.6e-9       # first window of the short timing run
TIMING_CYCLES = 2
LEVEL_TOLERANCE = 0.01      # window average of dq less vref against its intended level
ALIGN_TOLERANCE = 3e-12     # dq change against the window edge it is placed on

PROBES = ["v(en)", "v(pbias)", "v(win_b)", "v(dump)", "v(sclk)", "v(dq)", "v(vref)", "v(outp)", "v(outn)",
          "v(xi.win)", "v(xi.ddq)", "v(xi.tail)",
          "@n.xi.ninputdq[ids]", "@n.xi.ninputdq[gm]",
          "@n.xi.ntail_drain_end[ids]", "@n.xi.ntail_drain_end[gm]", "i(vdd)", "i(vddq)"]


# Measurement

def crossings(time, signal, level, rising):
    """Times where SIGNAL crosses LEVEL in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def window_mean(time, signal, start, stop):
    """Time average of SIGNAL from START to STOP."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (stop - start)


def small_signal_gain(input_low, held_low, input_high, held_high):
    """Held difference over input difference between two nearby levels."""
    if input_high == input_low:
        raise ValueError("the two levels are equal")
    return (held_high - held_low) / (input_high - input_low)


def linearity_error_pct(inputs, held, gain, offset):
    """Worst deviation from offset + gain * input, in percent of the straight line's value.

    The level at zero input carries no information about slope and is skipped.
    """
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if inputs.shape != held.shape or inputs.size < 2:
        raise ValueError("inputs and held values must pair up")
    line = gain * inputs
    use = np.abs(inputs) > 1e-3
    if not use.any():
        raise ValueError("no level away from zero")
    return 100 * np.max(np.abs(held[use] - offset - line[use]) / np.abs(line[use]))


def worst_held(held_positive, held_negative):
    """Smaller held magnitude of the two signs, negative when either has the wrong sign."""
    return min(held_positive, -held_negative)


def step_error_pct(held_step, held_low, held_high):
    """Held value of a mid-window step against half the sum of the two steady levels.

    The error is in percent of half the span between the two levels.
    """
    half_span = (held_high - held_low) / 2
    if half_span <= 0:
        raise ValueError("the high level must hold above the low level")
    return 100 * (held_step - (held_low + held_high) / 2) / half_span


def moving_mean(time, signal, span):
    """Mean of SIGNAL over the SPAN before each sample, the first SPAN left as it is."""
    if span <= 0:
        raise ValueError("span must be positive")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    earlier = np.interp(time - span, time, cumulative)
    result = (cumulative - earlier) / span
    early = time < time[0] + span
    result[early] = signal[early]
    return result


def history_change(held_after_positive, held_after_negative):
    """Largest change of a held value with the same input when the preceding input flips sign."""
    after_positive = np.asarray(held_after_positive, dtype=float)
    after_negative = np.asarray(held_after_negative, dtype=float)
    if after_positive.shape != after_negative.shape or after_positive.size == 0:
        raise ValueError("held values must pair up")
    return np.max(np.abs(after_positive - after_negative))


def smallest_slope_ratio(inputs, held, gain):
    """Smallest slope between neighbouring levels of the transfer, over the small-signal gain.

    Negative when the transfer turns back, so a value above zero means it is monotonic.
    """
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    order = np.argsort(inputs)
    steps = np.diff(inputs[order])
    if inputs.size < 2 or np.any(steps <= 0):
        raise ValueError("levels must be distinct")
    return np.min(np.diff(held[order]) / steps) / gain


def settle_time(time, signal, start, final, tolerance):
    """Time from START until SIGNAL stays within TOLERANCE of FINAL."""
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(time) - 1:
        raise ValueError("the signal never settles within the data")
    return time[outside[-1] + 1] - start


def saturation_margin(source_drain, current, transconductance):
    """Source-drain voltage less the saturation voltage estimated as 2 ID / gm."""
    current = np.abs(current)
    if np.any(transconductance <= 0):
        raise ValueError("transconductance must be positive")
    return source_drain - 2 * current / transconductance


def level_error(measured, intended):
    """Largest difference between measured and intended levels, window by window."""
    measured = np.asarray(measured, dtype=float)
    intended = np.asarray(intended, dtype=float)
    if measured.shape != intended.shape or measured.size == 0:
        raise ValueError("measured and intended levels must pair up")
    if not np.all(np.isfinite(measured)):
        raise ValueError("a measured level is not a number")
    return np.max(np.abs(measured - intended))


def nearest_offsets(edges, references, reach):
    """Signed time from each of REFERENCES to the nearest of EDGES, which must lie within REACH."""
    edges = np.asarray(edges, dtype=float)
    offsets = []
    for reference in references:
        if edges.size == 0:
            raise ValueError("no edges")
        nearest = edges[np.argmin(np.abs(edges - reference))]
        if abs(nearest - reference) > reach:
            raise ValueError(f"no edge within {reach:.3g} s of {reference:.4g} s")
        offsets.append(nearest - reference)
    return np.array(offsets)


def window_delays(falls, rises, first):
    """Mean delays of the measured window's opening and closing after the phases' nominal times."""
    falls = np.asarray(falls, dtype=float)
    rises = np.asarray(rises, dtype=float)
    if falls.size == 0 or falls.shape != rises.shape:
        raise ValueError("openings and closings must pair up")
    nominal = first + CYCLE * np.arange(falls.size)
    opening = falls - nominal
    closing = rises - (nominal + UI)
    if np.ptp(opening) > UI / 4 or np.ptp(closing) > UI / 4:
        raise ValueError("the windows do not follow the phases cycle by cycle")
    # ss delays the windows by more than a UI, and under 2 UI no cycle is taken for the next
    if not (0 < np.mean(opening) < 2 * UI and 0 < np.mean(closing) < 2 * UI):
        raise ValueError("the windows do not follow the phases cycle by cycle")
    return np.mean(opening), np.mean(closing)


# Stimulus

def phase_edges(first, cycles, vdd):
    """Start levels and edges of p0 to p3, window m opening at FIRST + m CYCLE.

    p0 to p3 are high for 2 UI from 0, 1, 2 and 3 UI after a window's nominal opening
    (p3 from 1 UI before it). Before the first window they rest with p1 and p2 high,
    which window_gen decodes as dump, so the outputs are held at 0 V while bias_gen settles.
    """
    starts = [0.0, vdd, vdd, 0.0]
    edges = [[], [(first - UI, 0.0)], [(first, 0.0)], []]
    for m in range(cycles):
        opening = first + m * CYCLE
        for k, rise in enumerate((opening, opening + UI, opening + 2 * UI, opening - UI)):
            edges[k] += [(rise, vdd), (rise + 2 * UI, 0.0)]
    return starts, edges


def cell_includes(folder):
    """Include line of the bench's cells."""
    path = spice.netlist(folder, ["bias_gen", "vref_gen", "window_gen", "integrator", "trim_dac", "slicer"])
    return f".include {path}"


def deck(folder, corner, dq_source, first, cycles, enable_source, tstop):
    vdd = corner["vdd"]
    starts, edges = phase_edges(first, cycles, vdd)
    phases = "\n".join(f"vphase{k} phase_source{k} 0 {spice.edge_pwl(edges[k], starts[k], CLOCK_EDGE)}\n"
                        f"xphase{k} phase_source{k} p{k} supply 0 phase_driver\n"
                        f"cw_p{k} p{k} 0 {{4f*wire*cscale}}\n"
                        f"cload_p{k} p{k} 0 {{2.5f*cscale}}" for k in range(4))
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    probes = " ".join(PROBES)
    phase_driver = "\n".join(spice.phase_driver())
    return f"""* integrator bench
.include {spice.header(folder)}
{cell_includes(folder)}
* Each phase and lck leave through a copy of the divider's output buffer (readslice/spice.py),
* because the bench driver's 3-fin stage on the phase load widened the window by 6 ps at ss.
{phase_driver}

vdd vdd 0 {{vdd}}
vddq vddq 0 {{vddq}}
vdrive supply 0 {{vdd}}
vslicer vdd_slicer 0 {{vdd}}
vwindow vdd_window 0 {{vdd}}

* enable and half through source resistance
ven enable_source 0 {enable_source}
ren enable_source en 200
rhalf half 0 200

* quadrature phases and the controller clock through the phase driver, as in benches/blocks.py.
* lck carries the slice's 4 fF of wire. Each phase carries the lane's 4 fF of wire, 2.5 fF of
* retimer and demux gates (estimate) and the three other window_gen instances below.
{phases}
vlck lck_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.6e})
xlck lck_source lck supply 0 phase_driver
cw_lck lck 0 {{4f*wire*cscale}}

* dq from the 40 ohm bench driver
vdq dq_source 0 {dq_source}
rdq dq_source dq 40

xb vdd 0 en lck pbias nbias bias_gen
xr vddq 0 vref 0 vref_gen
* path 0 of the lane, with its local wires
xw vdd_window 0 p3 p0 p1 p2 win_b sclk dump window_gen
cw_win_b win_b 0 {{1f*wire*cscale}}
cw_sclk sclk 0 {{1f*wire*cscale}}
cw_dump dump 0 {{1f*wire*cscale}}
xi vdd 0 dq vref win_b dump half pbias outp outn integrator
* the path's trim DAC at code 0, its load on the outputs and on pbias
xt vdd 0 pbias win_b 0 0 0 0 0 0 outp outn trim_dac

* paths 1 to 3 load the phases, their outputs on the integrator inverter, slicer and dump loads
xw1 vdd_window 0 p0 p1 p2 p3 win_b1 sclk1 dump1 window_gen
xw2 vdd_window 0 p1 p2 p3 p0 win_b2 sclk2 dump2 window_gen
xw3 vdd_window 0 p2 p3 p0 p1 win_b3 sclk3 dump3 window_gen
cload_win_b1 win_b1 0 {{3f*cscale}}
cload_win_b2 win_b2 0 {{3f*cscale}}
cload_win_b3 win_b3 0 {{3f*cscale}}
cload_sclk1 sclk1 0 {{3f*cscale}}
cload_sclk2 sclk2 0 {{3f*cscale}}
cload_sclk3 sclk3 0 {{3f*cscale}}
cload_dump1 dump1 0 {{3f*cscale}}
cload_dump2 dump2 0 {{3f*cscale}}
cload_dump3 dump3 0 {{3f*cscale}}

* the slicer that decides on the held value, with the retimer's input on its outputs
xs vdd_slicer 0 outp outn sclk q qb slicer
cq q 0 {{1f*cscale}}
cqb qb 0 {{1f*cscale}}

* The first Newton step of the operating point meets nodes that only leakage defines
* and reports a singular matrix, so the operating point goes straight to gmin stepping.
.option noopiter

* Steps of at most 1 ps: against 0.5 ps the gain moved by 0.02 % and no held value or margin
* by more than 0.4 mV at tt, and the bench took half the CPU time.
.control
set wr_singlescale
set wr_vecnames
save {probes}
tran 1p {tstop:.6e}
wrdata result.txt {probes}
.endc
.end
"""


# Runs

def simulate(folder, name, text, tstop):
    spice.run(text, folder, name)
    data = spice.read(folder / "result.txt", PROBES)
    spice.reaches(data["time"], tstop, name)
    (folder / "result.txt").rename(folder / f"{name}.txt")
    return data


def windows(data, vdd, count):
    falls = crossings(data["time"], data["v(win_b)"], vdd / 2, rising=False)
    rises = crossings(data["time"], data["v(win_b)"], vdd / 2, rising=True)
    rises = rises[rises > falls[0]] if falls.size else rises
    if falls.size < count or rises.size < count:
        raise spice.SimulationError(f"found {falls.size} windows of {count}")
    return falls[:count], rises[:count]


def following(edges, times, name):
    """The first of EDGES within half a UI either side of each of TIMES."""
    found = []
    for time in times:
        near = edges[(edges > time - UI / 2) & (edges < time + UI / 2)]
        if near.size == 0:
            raise spice.SimulationError(f"no {name} within half a UI of {time:.4g} s")
        found.append(near[0])
    return np.array(found)


def held_values(data, falls, rises, vdd):
    """Window average of dq less vref, and outp less outn where the slicer decides."""
    time = data["time"]
    difference = data["v(outp)"] - data["v(outn)"]
    inputs = [window_mean(time, data["v(dq)"] - data["v(vref)"], a, b) for a, b in zip(falls, rises)]
    decisions = following(crossings(time, data["v(sclk)"], vdd / 2, rising=True), rises, "sclk rise")
    held = [np.interp(t, time, difference) for t in decisions]
    return np.array(inputs), np.array(held)


def tail_margin(data, vdd, start, stop):
    """Worst source-drain margin of the tail over one window."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    margin = saturation_margin(vdd - data["v(xi.tail)"][inside], data["@n.xi.ntail_drain_end[ids]"][inside],
                               data["@n.xi.ntail_drain_end[gm]"][inside])
    return np.min(margin)


def main():
    corner = spice.corner()
    vdd, vddq = corner["vdd"], corner["vddq"]
    folder = spice.workdir("integrator")
    middle = vddq / 2

    enable = spice.edge_pwl([(ENABLE_AT, vdd)], 0.0, DATA_EDGE)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # Window times come from a short timing run of the same deck, so that the transfer run
    # places dq's changes on the measured windows and stays one ngspice run.
    timing_stop = TIMING_FIRST + TIMING_CYCLES * CYCLE
    timing = simulate(folder, "timing", deck(folder, corner, spice.edge_pwl([], middle, DATA_EDGE), TIMING_FIRST,
                                             TIMING_CYCLES, enable, timing_stop), timing_stop)
    open_delay, close_delay = window_delays(*windows(timing, vdd, TIMING_CYCLES), TIMING_FIRST)
    print(f"window opens {1e12 * open_delay:.1f} ps after p2 falls and closes {1e12 * close_delay:.1f} ps "
          "after p1 rises (timing run)")

    # One run carries the sweep, the step and the pattern, so that bias_gen settles only once.
    # sweep: small signal, levels, history pairs, then dq at 0 V for a whole window
    levels = [-SMALL_LEVEL, SMALL_LEVEL] + SWEEP_LEVELS + [level for pair in HISTORY_PAIRS for level in pair]
    values = [middle + level for level in levels] + [0.0]
    cycles = len(values)
    # a level that follows a history pair's preceding level starts where its window opens,
    # as a bit boundary of the lane does; every other level starts half a cycle earlier
    first_pair = 2 + len(SWEEP_LEVELS)
    aligned = {first_pair + 2 * k + 1 for k in range(len(HISTORY_PAIRS))}
    changes = [(FIRST_WINDOW + (k if k in aligned else k - 0.5) * CYCLE + open_delay, value)
               for k, value in enumerate(values)]

    # step: a window at the low level, then the low level, the step at the window's middle
    # and the high level, each in its own window
    step_first = cycles + 1
    opening = FIRST_WINDOW + step_first * CYCLE
    changes.append((opening - 1.5 * CYCLE + open_delay, middle - STEP_LEVEL))
    changes.append((opening + CYCLE + (open_delay + UI + close_delay) / 2, middle + STEP_LEVEL))

    # pattern: full-swing PRBS7 from a window before its first, every fourth bit on a window
    pattern_first = step_first + 4
    bits = prbs.prbs7(4 * PATTERN_WINDOWS + 8, PATTERN_SEED)
    bit_start = FIRST_WINDOW + pattern_first * CYCLE - 4 * UI + open_delay
    changes.append((bit_start, vddq * bits[0]))
    changes += [(bit_start + k * UI, vddq * bits[k]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]

    dq_source = spice.edge_pwl(changes[1:], values[0], DATA_EDGE)
    total = pattern_first + PATTERN_WINDOWS
    tstop = FIRST_WINDOW + total * CYCLE
    data = simulate(folder, "transfer", deck(folder, corner, dq_source, FIRST_WINDOW, total, enable, tstop), tstop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    time = data["time"]
    pad = data["v(dq)"] - data["v(vref)"]
    all_falls, all_rises = windows(data, vdd, total)
    all_inputs, all_held = held_values(data, all_falls, all_rises, vdd)
    falls, rises, inputs, held = (array[:cycles] for array in (all_falls, all_rises, all_inputs, all_held))
    if level_error(inputs, np.array(values) - middle) > LEVEL_TOLERANCE:
        raise spice.SimulationError("a window average of dq less vref is more than 10 mV off its level")
    for k in sorted(aligned):
        boundary = crossings(time, data["v(dq)"], (values[k - 1] + values[k]) / 2, rising=values[k] > values[k - 1])
        if abs(nearest_offsets(boundary, falls[k:k + 1], UI / 2)[0]) > ALIGN_TOLERANCE:
            raise spice.SimulationError(f"the history level of window {k} does not change where its window opens")

    gain = small_signal_gain(inputs[0], held[0], inputs[1], held[1])
    sweep = slice(2, 2 + len(SWEEP_LEVELS))
    zero = 2 + SWEEP_LEVELS.index(0.0)
    linearity = linearity_error_pct(inputs[sweep], held[sweep], gain, held[zero])
    slope_ratio = smallest_slope_ratio(inputs[sweep], held[sweep], gain)
    held_190 = worst_held(held[2 + SWEEP_LEVELS.index(0.19)], held[2 + SWEEP_LEVELS.index(-0.19)])
    common_mode = np.interp(rises[zero], time, (data["v(outp)"] + data["v(outn)"]) / 2)

    # tail at vref and vref +- 190 mV
    tail_margins = {level: tail_margin(data, vdd, falls[2 + SWEEP_LEVELS.index(level)],
                                       rises[2 + SWEEP_LEVELS.index(level)]) for level in MARGIN_LEVELS}

    # held value after either sign of the preceding bit
    pair_held = held[first_pair:first_pair + 2 * len(HISTORY_PAIRS)].reshape(-1, 2)[:, 1]
    history = history_change(pair_held[0::2], pair_held[1::2])

    # on-side device where the dq = 0 V window closes at the steering switches
    last = cycles - 1
    closes = following(crossings(time, data["v(xi.win)"], vdd / 2, rising=False), rises[last:], "window close")
    end = closes[0]
    source_drain = np.interp(end, time, data["v(xi.tail)"] - data["v(xi.ddq)"])
    current = np.interp(end, time, data["@n.xi.ninputdq[ids]"])
    transconductance = np.interp(end, time, data["@n.xi.ninputdq[gm]"])
    onside_margin = saturation_margin(source_drain, current, transconductance)
    onside_output = np.interp(end, time, data["v(outn)"])

    # outputs where the next window starts, after dump and its release
    residue = max(max(abs(np.interp(t, time, data["v(outp)"])), abs(np.interp(t, time, data["v(outn)"])))
                  for t in falls[1:])
    residue_difference = max(abs(np.interp(t, time, data["v(outp)"] - data["v(outn)"])) for t in falls[1:])

    # supplies of the three blocks over whole cycles, drivers and slicer excluded
    begin, stop = falls[0], falls[0] + (cycles - 1) * CYCLE
    power = -(vdd * window_mean(time, data["i(vdd)"], begin, stop)
              + vddq * window_mean(time, data["i(vddq)"], begin, stop))

    # bias settling, 1 % of the final gate drive, on the mean over one clock period
    enable_at = crossings(time, data["v(en)"], vdd / 2, rising=True)[0]
    quiet = time < FIRST_WINDOW - 2 * UI
    pbias = moving_mean(time[quiet], data["v(pbias)"][quiet], CLOCK_PERIOD)
    final = window_mean(time, data["v(pbias)"], FIRST_WINDOW - 2 * UI - 4 * CLOCK_PERIOD, FIRST_WINDOW - 2 * UI)
    settle = settle_time(time[quiet], pbias, enable_at, final, 0.01 * (vdd - final))

    # mid-window step on the pin window measured above
    step = slice(step_first, step_first + 3)
    step_falls, step_rises, step_inputs, step_held = (array[step] for array in
                                                      (all_falls, all_rises, all_inputs, all_held))
    if level_error(step_inputs, [-STEP_LEVEL, 0.0, STEP_LEVEL]) > LEVEL_TOLERANCE:
        raise spice.SimulationError("a step window's average of dq less vref is more than 10 mV off its level")
    step_error = step_error_pct(step_held[1], step_held[0], step_held[2])
    step_middle = (step_falls[1] + step_rises[1]) / 2
    step_offset = nearest_offsets(crossings(time, pad, 0.0, rising=True), [step_middle], UI / 2)[0]

    # held eye of full-swing PRBS7 bits on the windows, the lane's held eye without the channel
    pattern = slice(pattern_first, pattern_first + PATTERN_WINDOWS)
    pattern_falls, pattern_rises, pattern_held = (array[pattern] for array in (all_falls, all_rises, all_held))
    sent = bits[4 + 4 * np.arange(PATTERN_WINDOWS)]
    middles = np.interp((pattern_falls + pattern_rises) / 2, time, pad)
    if level_error(middles, vddq * (sent - 0.5)) > LEVEL_TOLERANCE:
        raise spice.SimulationError("dq less vref at a pattern window's middle is more than 10 mV off its bit")
    changed = bits[4 + 4 * np.arange(PATTERN_WINDOWS)] != bits[3 + 4 * np.arange(PATTERN_WINDOWS)]
    bit_changes = np.sort(np.concatenate([crossings(time, pad, 0.0, rising=True),
                                          crossings(time, pad, 0.0, rising=False)]))
    if np.max(np.abs(nearest_offsets(bit_changes, pattern_falls[changed], UI / 2))) > ALIGN_TOLERANCE:
        raise spice.SimulationError("a pattern bit does not change where its window opens")
    pattern_eye = measure.held_eye(pattern_held, sent)

    # transfer against the straight line
    print(f"corner {spice.corner_name()}, schematic")
    print(f"{'input mV':>10} {'held mV':>10} {'line mV':>10} {'error %':>8}")
    for x, h in zip(inputs[sweep], held[sweep]):
        line = held[zero] + gain * x
        error = 100 * (h - line) / (gain * x) if abs(x) > 1e-3 else 0.0
        print(f"{1e3 * x:10.1f} {1e3 * h:10.1f} {1e3 * line:10.1f} {error:8.2f}")
    for level, margin in tail_margins.items():
        print(f"tail margin at vref {1e3 * level:+.0f} mV: {1e3 * margin:.1f} mV")

    figures = {
        "gain": gain,
        "held_mv_at_190mv": 1e3 * held_190,
        "linearity_error_pct": linearity,
        "slope_ratio_min": slope_ratio,
        "step_error_pct": step_error,
        "step_offset_ps": 1e12 * step_offset,
        "history_mv": 1e3 * history,
        "pattern_eye_mv": 1e3 * pattern_eye,
        "pattern_lowest_one_mv": 1e3 * np.min(pattern_held[sent == 1]),
        "pattern_highest_zero_mv": 1e3 * np.max(pattern_held[sent == 0]),
        "tail_margin_mv": 1e3 * min(tail_margins.values()),
        "onside_margin_mv": 1e3 * onside_margin,
        # the same figure under the name that signoff/read_slice.toml's integrator_headroom reads
        "onside_vds_margin_mv": 1e3 * onside_margin,
        "onside_output_mv": 1e3 * onside_output,
        "common_mode_mv": 1e3 * common_mode,
        "reset_residue_mv": 1e3 * residue,
        "reset_residue_difference_mv": 1e3 * residue_difference,
        "window_ps": 1e12 * (rises[zero] - falls[zero]),
        "power_uw": 1e6 * power,
        "bias_settle_ns": 1e9 * settle,
        "cpu_seconds": cpu,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, IndexError) as error:
        print(f"integrator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
