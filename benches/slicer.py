"""Slicer bench: decision time from 1 mV held, sign, kickback, input capacitance and energy.

The slicer decides on the held outputs of circuits/integrator.sp, fed from bias_gen and
vref_gen as in the lane, so it sees the integrator's output impedance and common mode.
win_b, sclk and dump come from window_gen, whose phases are complementary sources with
20 ps edges behind 500 ohm. dq comes from the 40 ohm bench driver and holds one level
from the middle of the idle UI before each window to the middle of the one after it.
Supplies ramp from 0 V, vref starts at its final value (its decoupling takes 75 ns to
charge) and the first SETTLE_CYCLES cycles (12 ns) let the bias settle, which took 9 ns at
ss from power-up.

Each sensitivity decision aims at a held difference of 1 mV at sclk's rising edge, and
follows a decision whose input is fixed at 10 mV or a full swing at the pad. A first run at
a guessed gain gives the held values, the integrator's gain is fitted from them, and each
aimed input is corrected by its shortfall over that gain. Later runs take each decision's
gain from how its held value moved with its input, until every held value is within
TOLERANCE of its aim. The full swings drive dq to a rail, so the 1 mV decision of the other
sign after each shows how well the dump clears a large input. Decision time runs from sclk
crossing vdd/2 to the later of q and qb crossing vdd/2 for the last time. Input
capacitance is taken by ac on the slicer alone with sclk low, the state the integrator
sees while it integrates, and includes the kickback cancellation capacitors.

q carries the retimer's input (0.2 fF, estimate) and 2 fF of wire, and qb 0.15 fF of
wire, as in read_slice.sp.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import spice  # noqa: E402

UI = 78.125e-12
PERIOD = 4 * UI
RAMP = 100e-12
ENABLE = 0.2e-9           # bias enabled once the supplies are up, as at idle exit
EDGE = 20e-12
SOURCE_OHMS = 500
SETTLE_CYCLES = 38
FIRST_PHASE = 300e-12
COMMON_MODES = (0.05, 0.15, 0.3)
STEP = 1e-3
SPACER = 10e-3
FULL = "full"
# Each 1 mV decision follows a fixed one, because the integrator's held value depends on
# the window before it, and an aimed predecessor would move it from run to run.
# Flips in both orders, repeats that must hold, and 1 mV after a full swing each way.
PLAN = ((1, SPACER), (-1, STEP), (-1, SPACER), (1, STEP),
        (-1, SPACER), (-1, STEP), (1, SPACER), (1, STEP),
        (1, FULL), (-1, STEP), (-1, FULL), (1, STEP))
TOLERANCE = 0.05
PASSES = 4
GAIN_GUESS = 1.0
# below this the integrator holds almost nothing, as when its bias has not started
MIN_GAIN = 0.1
PBIAS_DRIFT = 10e-3
LOAD_Q = "{(2f*wire+0.2f)*cscale}"
LOAD_QB = "{0.15f*wire*cscale}"


# Measurement

def waveform(time, wave):
    """Time and wave as float arrays, checked to be usable."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise ValueError(f"time {time.shape} and wave {wave.shape} do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, wave


def crossings(time, wave, level, start=-np.inf, stop=np.inf):
    """Times where WAVE crosses LEVEL within [START, STOP], either direction, interpolated."""
    time, wave = waveform(time, wave)
    above = wave - level
    index = np.nonzero((above[:-1] < 0) != (above[1:] < 0))[0]
    times = time[index] - above[index] * (time[index + 1] - time[index]) / (above[index + 1] - above[index])
    return times[(times >= start) & (times <= stop)]


def rising_edges(time, wave, level):
    """Times where WAVE rises through LEVEL."""
    time, wave = waveform(time, wave)
    above = wave - level
    index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    return time[index] - above[index] * (time[index + 1] - time[index]) / (above[index + 1] - above[index])


def decision_delay(time, q, qb, edge, level, stop):
    """Delay from EDGE until q and qb have both crossed LEVEL for the last time before STOP.

    None when either output stays on its side, as it does when the decision is missing.
    """
    found = [crossings(time, wave, level, edge, stop) for wave in (q, qb)]
    if any(len(times) == 0 for times in found):
        return None
    return max(times[-1] for times in found) - edge


def decided_sign(time, q, qb, moment, vdd):
    """+1 when q is high and qb low at MOMENT, -1 for the reverse, 0 otherwise."""
    time, q = waveform(time, q)
    time, qb = waveform(time, qb)
    high = np.interp(moment, time, q)
    low = np.interp(moment, time, qb)
    if high > 0.9 * vdd and low < 0.1 * vdd:
        return 1
    if high < 0.1 * vdd and low > 0.9 * vdd:
        return -1
    return 0


def disturbance(time, wave, reference, stop):
    """Largest departure of WAVE within [REFERENCE, STOP] from its value at REFERENCE."""
    time, wave = waveform(time, wave)
    if not time[0] <= reference < stop <= time[-1]:
        raise ValueError("disturbance window lies outside the waveform")
    inside = (time > reference) & (time < stop)
    values = np.concatenate((wave[inside], [np.interp(stop, time, wave)]))
    return float(np.max(np.abs(values - np.interp(reference, time, wave))))


def departure(time, wave, level, start, stop):
    """Largest distance of WAVE from LEVEL within [START, STOP]."""
    time, wave = waveform(time, wave)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("departure window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.max(np.abs(values - level)))


def supply_energy(time, current, vdd, start, stop):
    """Energy drawn from a supply of VDD whose source current is CURRENT (negative when sourcing)."""
    time, current = waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("energy window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(grid, time, current)
    return float(vdd * np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid)))


def capacitance(source_current_imaginary, frequency):
    """Capacitance seen by a 1 V ac source from the imaginary part of its branch current."""
    value = -float(source_current_imaginary) / (2 * np.pi * frequency)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"capacitance {value} is not positive")
    return value


def held_at(time, positive, negative, moments):
    """Difference and common mode of two held outputs at each of MOMENTS."""
    time, positive = waveform(time, positive)
    time, negative = waveform(time, negative)
    moments = np.asarray(moments, dtype=float)
    if moments.size == 0 or moments.min() < time[0] or moments.max() > time[-1]:
        raise ValueError("moments are missing or fall outside the waveform")
    high = np.interp(moments, time, positive)
    low = np.interp(moments, time, negative)
    return high - low, (high + low) / 2


def fitted_gain(inputs, held):
    """Slope of held against input by least squares, which must be positive."""
    inputs = np.asarray(inputs, dtype=float)
    held = np.asarray(held, dtype=float)
    if inputs.shape != held.shape or inputs.size < 2 or np.ptp(inputs) == 0:
        raise ValueError("a gain needs at least two different inputs with their held values")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(held))):
        raise ValueError("inputs or held values are not finite")
    gain = float(np.polyfit(inputs, held, 1)[0])
    if gain <= 0:
        raise ValueError(f"gain {gain} is not positive")
    return gain


def secant_gains(old_inputs, old_held, new_inputs, new_held, previous):
    """Gain of each decision from how its held value moved with its input between two runs.

    A decision whose input did not move, or whose held value moved against it, keeps its
    gain from PREVIOUS.
    """
    arrays = [np.asarray(values, dtype=float) for values in (old_inputs, old_held, new_inputs, new_held)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size == 0:
        raise ValueError("inputs and held values of both runs must pair up")
    previous = np.broadcast_to(np.asarray(previous, dtype=float), arrays[0].shape)
    if not all(np.all(np.isfinite(array)) for array in arrays + [previous]) or np.any(previous <= 0):
        raise ValueError("inputs, held values or gains are not finite and positive")
    moved = arrays[2] - arrays[0]
    change = arrays[3] - arrays[1]
    gains = previous.copy()
    usable = moved != 0
    gains[usable] = change[usable] / moved[usable]
    return np.where(gains > 0, gains, previous)


def corrected_inputs(inputs, held, targets, gain):
    """Inputs moved by each held value's shortfall from its target over GAIN (one or each)."""
    inputs, held, targets = (np.asarray(values, dtype=float) for values in (inputs, held, targets))
    if not inputs.shape == held.shape == targets.shape:
        raise ValueError("inputs, held values and targets must pair up")
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise ValueError(f"gain {gain} is not positive")
    return inputs + (targets - held) / gain


def on_target(held, targets, tolerance):
    """True when every held value lies within TOLERANCE of its target, in proportion."""
    held = np.asarray(held, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if held.shape != targets.shape or held.size == 0 or np.any(targets == 0):
        raise ValueError("held values and nonzero targets must pair up")
    return bool(np.all(np.abs(held - targets) <= tolerance * np.abs(targets)))


# Decks

def capacitance_deck(folder, values):
    """AC deck: input capacitance of inp and inn with sclk low (reset), at each common mode."""
    lines = ["* slicer input capacitance", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['slicer'])}",
             "vsupply vdd 0 {vdd}", "vclock sclk 0 0",
             "vinp inp 0 dc 0.15 ac 1", "vinn inn 0 dc 0.15",
             "xslicer vdd 0 inp inn sclk q qb slicer",
             f"cload_q q 0 {LOAD_Q}", f"cload_qb qb 0 {LOAD_QB}",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, common in enumerate(COMMON_MODES):
        lines += [f"alter vinp dc = {common}", f"alter vinn dc = {common}",
                  "ac lin 3 1e9 3e9", f"wrdata cap_{index}.txt imag(i(vinp))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def phase_points(index, cycles):
    """Phase pk, rising at FIRST_PHASE + k UI in each cycle and high for 2 UI, ramped in.

    p2 and p3 start high, as the divider holds them in reset, and fall as p0 and p1 rise.
    """
    changes = [(FIRST_PHASE + (index - 2) * UI, 0)] if index >= 2 else []
    for cycle in range(cycles):
        rise = FIRST_PHASE + index * UI + cycle * PERIOD
        changes += [(rise, 1), (rise + 2 * UI, 0)]
    points = [(0.0, "0"), (RAMP, "{vdd}" if index >= 2 else "0")]
    for moment, level in changes:
        before, after = ("0", "{vdd}") if level else ("{vdd}", "0")
        points += [(moment - EDGE / 2, before), (moment + EDGE / 2, after)]
    return points


def decision_time(number):
    """Nominal rise of sclk (p1 rising) for decision NUMBER of the plan."""
    return FIRST_PHASE + UI + (SETTLE_CYCLES + number) * PERIOD


def dq_points(levels, middle):
    """dq source points: each level from half a UI before its window to 2.5 UI after it."""
    points = [(0.0, "0"), (RAMP, f"{middle:.6g}")]
    for number, level in enumerate(levels):
        change = decision_time(number) - 1.5 * UI
        previous = middle if number == 0 else middle + levels[number - 1]
        points += [(change - EDGE / 2, f"{previous:.6g}"), (change + EDGE / 2, f"{middle + level:.6g}")]
    last = decision_time(len(levels)) - 1.5 * UI
    points += [(last - EDGE / 2, f"{middle + levels[-1]:.6g}"), (last + EDGE / 2, f"{middle:.6g}")]
    return points


def transient_deck(folder, values, levels):
    """Transient deck of the whole plan with dq at vref plus LEVELS, one a decision."""
    vddq = values["vddq"]
    cycles = SETTLE_CYCLES + len(levels)
    tstop = decision_time(len(levels)) + UI
    lines = ["* slicer decisions on the integrator's held outputs", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['bias_gen', 'vref_gen', 'integrator', 'window_gen', 'slicer'])}",
             f"vdd vdd 0 pwl(0 0 {RAMP:.6e} {{vdd}})",
             f"vslicer vdd_slicer 0 pwl(0 0 {RAMP:.6e} {{vdd}})",
             f"vddq vddq 0 pwl(0 0 {RAMP:.6e} {{vddq}})",
             ".ic v(vref)={vddq/2}",
             "* bias enabled after power-up, half rate off, both through 200 ohm",
             f"ven enable_source 0 pwl(0 0 {ENABLE:.6e} 0 {ENABLE + 20e-12:.6e} {{vdd}})",
             "ren enable_source en 200",
             "rhalf half 0 200",
             "* controller clock of the bias's switched capacitor, 6.4 GHz through two kit inverters",
             f"vclock clock_source 0 pulse(0 {{vdd}} {RAMP:.6e} {EDGE / 2:.4e} {EDGE / 2:.4e} "
             f"{UI - EDGE / 2:.6e} {2 * UI:.6e})",
             "nclock_first_p clock_first clock_source vdd vdd pmos_lvt l=20n nfin=2 " + spice.junctions(2),
             "nclock_first_n clock_first clock_source 0 0 nmos_lvt l=20n nfin=2 " + spice.junctions(2),
             "nclock_second_p lck clock_first vdd vdd pmos_lvt l=20n nfin=3 " + spice.junctions(3),
             "nclock_second_n lck clock_first 0 0 nmos_lvt l=20n nfin=3 " + spice.junctions(3),
             "cw_clock_first clock_first 0 {0.15f*wire*cscale}", "cw_lck lck 0 {0.15f*wire*cscale}",
             "xbias vdd 0 en lck pbias nbias bias_gen",
             "xreference vddq 0 vref 0 vref_gen",
             "* phases behind 500 ohm, with the wire of read_slice.sp"]
    for index in range(4):
        lines += [f"vphase{index} phase_source{index} 0 {pwl(phase_points(index, cycles))}",
                  f"rphase{index} phase_source{index} p{index} {{{SOURCE_OHMS}*rscale}}",
                  f"cw_p{index} p{index} 0 {{4f*wire*cscale}}"]
    lines += ["xwindow vdd 0 p3 p0 p1 p2 win_b sclk dump window_gen",
              "cw_win_b win_b 0 {1f*wire*cscale}", "cw_sclk sclk 0 {1f*wire*cscale}",
              "cw_dump dump 0 {1f*wire*cscale}",
              "* dq from the 40 ohm bench driver",
              f"vdq dq_source 0 {pwl(dq_points(levels, vddq / 2))}", "rdq dq_source dq 40",
              "xintegrator vdd 0 dq vref win_b dump half pbias outp outn integrator",
              "cw_outp outp 0 {0.5f*wire*cscale}", "cw_outn outn 0 {0.5f*wire*cscale}",
              "xslicer vdd_slicer 0 outp outn sclk q qb slicer",
              f"cload_q q 0 {LOAD_Q}", f"cload_qb qb 0 {LOAD_QB}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {tstop:.6e} uic",
              "wrdata decisions.txt v(sclk) v(outp) v(outn) v(q) v(qb) v(pbias) i(vslicer)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", tstop


# Bench

def input_capacitance(folder, values):
    spice.run(capacitance_deck(folder, values), folder, "capacitance")
    result = {}
    for index, common in enumerate(COMMON_MODES):
        table = spice.read(folder / f"cap_{index}.txt")
        names = [name for name in table if name != "frequency"]
        if len(names) != 1:
            raise spice.SimulationError(f"cap_{index}.txt holds {list(table)}")
        if abs(table["frequency"][0] - 1e9) > 1:
            raise spice.SimulationError(f"cap_{index}.txt starts at {table['frequency'][0]} Hz")
        result[common] = capacitance(table[names[0]][0], 1e9)
    return result


def simulate(folder, values, levels):
    """Run the plan and return the waveforms and the sclk edge of each decision."""
    deck, tstop = transient_deck(folder, values, levels)
    spice.run(deck, folder, "decisions")
    table = spice.read(folder / "decisions.txt",
                       ["time", "v(sclk)", "v(outp)", "v(outn)", "v(q)", "v(qb)", "v(pbias)", "i(vslicer)"])
    spice.reaches(table["time"], tstop, "slicer decisions")
    edges = rising_edges(table["time"], table["v(sclk)"], values["vdd"] / 2)
    edges = edges[edges > decision_time(0) - UI]
    if len(edges) != len(levels):
        raise spice.SimulationError(f"found {len(edges)} sclk edges for {len(levels)} decisions")
    if np.any(np.abs(edges - [decision_time(n) for n in range(len(levels))]) > UI / 2):
        raise spice.SimulationError("an sclk edge lies more than half a UI from its decision")
    return table, edges


def check_bias(table, edges):
    """Fail unless pbias moved less than PBIAS_DRIFT from the first decision to the last."""
    pbias = np.interp(edges[[0, -1]], table["time"], table["v(pbias)"])
    if abs(pbias[1] - pbias[0]) > PBIAS_DRIFT:
        raise spice.SimulationError(f"pbias moved {(pbias[1] - pbias[0]) * 1e3:.1f} mV over the "
                                    "decisions, so the bias has not settled")


def main():
    values = spice.corner()
    vdd, vddq = values["vdd"], values["vddq"]
    folder = spice.workdir("slicer")
    input_cap = input_capacitance(folder, values)

    # inputs corrected until every held value meets its aim
    signs = np.array([sign for sign, _ in PLAN])
    aimed = np.array([size == STEP for _, size in PLAN])
    small = np.array([size != FULL for _, size in PLAN])
    targets = np.array([sign * size for sign, size in PLAN if size == STEP])
    levels = np.array([sign * (size / GAIN_GUESS if size != FULL else vddq / 2) for sign, size in PLAN])
    gains, previous = None, None
    for attempt in range(PASSES):
        table, edges = simulate(folder, values, levels)
        check_bias(table, edges)
        time = table["time"]
        difference, common = held_at(time, table["v(outp)"], table["v(outn)"], edges)
        print(f"  run {attempt + 1}: inputs {np.round(levels[aimed] * 1e3, 4)} mV, "
              f"held {np.round(difference[aimed] * 1e3, 4)} mV", file=sys.stderr)
        if on_target(difference[aimed], targets, TOLERANCE):
            break
        if previous is None:
            gains = fitted_gain(levels[small], difference[small])
            if gains < MIN_GAIN:
                raise spice.SimulationError(f"integrator gain {gains:.3g} is below {MIN_GAIN}")
        else:
            gains = secant_gains(previous[0], previous[1], levels[aimed], difference[aimed], gains)
        previous = (levels[aimed].copy(), difference[aimed].copy())
        levels[aimed] = corrected_inputs(levels[aimed], difference[aimed], targets, gains)
        if np.any(np.abs(levels) > vddq / 2):
            raise spice.SimulationError("an aim needs more than the pad's swing")
    else:
        print(f"held values {np.round(difference[aimed] * 1e3, 4)} mV missed their aims "
              f"after {PASSES} runs", file=sys.stderr)
        return 1

    delays, droops, signs_ok, kicks, kick_diff = [], [], [], [], []
    q, qb = table["v(q)"], table["v(qb)"]
    for number in range(1, len(PLAN)):
        edge, sign = edges[number], signs[number]
        if sign != signs[number - 1]:
            if PLAN[number][1] == STEP:
                delay = decision_delay(time, q, qb, edge, vdd / 2, edge + 3 * UI)
                if delay is None:
                    print(f"no decision after the sclk edge at {edge * 1e12:.1f} ps", file=sys.stderr)
                delays.append((number, delay))
        else:
            high, low = (q, qb) if sign > 0 else (qb, q)
            droops.append(max(departure(time, high, vdd, edge, edge + 3 * UI),
                              departure(time, low, 0.0, edge, edge + 3 * UI)))
        signs_ok.append(decided_sign(time, q, qb, edge + 2 * UI, vdd) == sign
                        and decided_sign(time, q, qb, edge + 3.8 * UI, vdd) == sign)
        stop = crossings(time, table["v(sclk)"], vdd / 2, edge + UI / 2, edge + 2 * UI)[0]
        kicks.append(max(disturbance(time, table[pin], edge, stop) for pin in ("v(outp)", "v(outn)")))
        kick_diff.append(disturbance(time, table["v(outp)"] - table["v(outn)"], edge, stop))

    first = edges[1] - 2 * UI
    energy = supply_energy(time, table["i(vslicer)"], vdd, first, first + (len(PLAN) - 1) * PERIOD)
    held = np.abs(difference[aimed])
    pbias = np.interp(edges[[0, -1]], time, table["v(pbias)"])
    print(f"correct = {int(all(signs_ok))}")
    print(f"held_input_min_mv = {held.min() * 1e3:.4f}")
    print(f"held_input_max_mv = {held.max() * 1e3:.4f}")
    print(f"common_mode_min_mv = {common[aimed].min() * 1e3:.1f}")
    print(f"common_mode_max_mv = {common[aimed].max() * 1e3:.1f}")
    print(f"integrator_gain = {fitted_gain(levels[small], difference[small]):.4g}")
    print(f"pbias_drift_mv = {(pbias[1] - pbias[0]) * 1e3:.2f}")
    print(f"kickback_mv = {max(kicks) * 1e3:.3f}")
    print(f"kickback_diff_mv = {max(kick_diff) * 1e3:.3f}")
    print(f"hold_droop_mv = {max(droops) * 1e3:.2f}")
    print(f"input_cap_ff = {max(input_cap.values()) * 1e15:.3f}")
    print(f"energy_fj = {energy / (len(PLAN) - 1) * 1e15:.2f}")
    for number, delay in delays:
        shown = "none" if delay is None else f"{delay * 1e12:.2f} ps"
        after = " after a full swing" if PLAN[number - 1][1] == FULL else ""
        print(f"  {signs[number] * 1e3 * STEP:+.0f} mV aimed, {difference[number] * 1e3:+.4f} mV held at "
              f"{common[number] * 1e3:.1f} mV common mode{after}: decision {shown}, "
              f"kickback {kicks[number - 1] * 1e3:.2f} mV", file=sys.stderr)
    if any(delay is None for _, delay in delays) or not all(signs_ok):
        return 1
    print(f"decision_ps_1mv = {max(delay for _, delay in delays) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(2)
