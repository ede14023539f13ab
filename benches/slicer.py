"""Slicer bench: decision time from 1 mV, sign, kickback, input capacitance and energy.

The held integrator outputs are modelled as they are built: 10 fF (scaled by cscale) charged
from 0 V by a current during a one-UI window, held while sclk is high, then dumped by a kit
NMOS. sclk comes from two kit inverters fed through 200 ohm from a pulse at 3.2 GHz, high
for one UI. q and qb each carry 1 fF (scaled by cscale), the retimer's input estimate.

A first run finds how far the held inputs fall short of their targets (gate capacitance,
dump feedthrough), and a second run with those errors added is the one measured. Decision
time runs from sclk crossing vdd/2 to the later of q and qb crossing vdd/2 for the last time.
Input capacitance is taken by ac with sclk low, the state the integrator sees while it
integrates, and includes the kickback cancellation capacitors.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import spice  # noqa: E402

UI = 78.125e-12
PERIOD = 4 * UI
COMMON_MODES = (0.05, 0.15, 0.3)
# flips in both orders, and repeats that must hold
SIGNS = (1, -1, -1, 1, 1, -1)
STEP = 1e-3
HOLD = 10e-15
LOAD = 1e-15
START = 200e-12
RAMP = 2e-12
SETTLE = 8e-12
RISE = 50e-12
DUMP_DELAY = 15e-12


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


# Decks

def capacitance_deck(folder, values):
    """AC deck: input capacitance of inp and inn with sclk low (reset), at each common mode."""
    lines = ["* slicer input capacitance", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['slicer'])}",
             "vsupply vdd 0 {vdd}", "vclock sclk 0 0",
             "vinp inp 0 dc 0.15 ac 1", "vinn inn 0 dc 0.15",
             "xslicer vdd 0 inp inn sclk q qb slicer",
             "cload_q q 0 {%g*cscale}" % LOAD, "cload_qb qb 0 {%g*cscale}" % LOAD,
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, common in enumerate(COMMON_MODES):
        lines += [f"alter vinp dc = {common}", f"alter vinn dc = {common}",
                  "ac lin 3 1e9 3e9", f"wrdata cap_{index}.txt imag(i(vinp))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions():
    """Sign, common mode and differential input of each decision, warm-up first."""
    plan = [(-1, 0.15, 10 * STEP)]
    for common in COMMON_MODES:
        plan += [(sign, common, STEP) for sign in SIGNS]
    return plan


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def transient_deck(folder, values, node_cap, correction=None):
    """Transient deck of all decisions.

    NODE_CAP maps a common mode to the held node's capacitance. CORRECTION holds, for each
    decision, the common and differential voltages that an earlier run fell short by.
    """
    vdd = values["vdd"]
    plan = decisions()
    correction = correction or [(0.0, 0.0)] * len(plan)
    width = UI - RAMP
    current = {"inp": [(0, 0)], "inn": [(0, 0)]}
    for number, ((sign, common, step), (common_error, step_error)) in enumerate(zip(plan, correction)):
        edge = START + number * PERIOD
        for pin, polarity in (("inp", 1), ("inn", -1)):
            held = common + common_error + polarity * (sign * step + step_error) / 2
            level = held * node_cap[common] / width
            current[pin] += [(edge - UI, 0), (edge - UI + RAMP, level), (edge - RAMP, level), (edge, 0)]
    tstop = START + len(plan) * PERIOD
    lines = ["* slicer decisions", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['slicer'])}",
             # supplies ramp from 0 V so the operating point is trivial
             f"vsupply vdd 0 PWL(0 0 {RISE:.6g} {vdd})", f"vdrive drive 0 PWL(0 0 {RISE:.6g} {vdd})",
             # sclk: pulse, 200 ohm, two kit inverters
             f"vpulse pulse 0 PULSE(0 {vdd} {START - 7.5e-12:.6g} 15p 15p {UI - 15e-12:.6g} {PERIOD:.6g})",
             "rpulse pulse pulse_in {200*rscale}",
             "nfirst_p sclk_bar pulse_in drive drive pmos_lvt l=20n nfin=2",
             "nfirst_n sclk_bar pulse_in 0 0 nmos_lvt l=20n nfin=2",
             "nsecond_p sclk sclk_bar drive drive pmos_lvt l=20n nfin=6",
             "nsecond_n sclk sclk_bar 0 0 nmos_lvt l=20n nfin=4",
             "cw_sclk_bar sclk_bar 0 {0.15f*wire*cscale}", "cw_sclk sclk 0 {0.15f*wire*cscale}",
             # held integrator outputs
             "chold_p inp 0 {%g*cscale}" % HOLD, "chold_n inn 0 {%g*cscale}" % HOLD,
             f"icharge_p 0 inp {pwl(current['inp'])}", f"icharge_n 0 inn {pwl(current['inn'])}",
             f"vdump dump 0 PULSE(0 {vdd} {START + UI + DUMP_DELAY:.6g} 10p 10p {1.5 * UI - 10e-12:.6g} {PERIOD:.6g})",
             "ndump_p inp dump 0 0 nmos_lvt l=20n nfin=8", "ndump_n inn dump 0 0 nmos_lvt l=20n nfin=8",
             "xslicer vdd 0 inp inn sclk q qb slicer",
             # retimer input estimate
             "cload_q q 0 {%g*cscale}" % LOAD, "cload_qb qb 0 {%g*cscale}" % LOAD,
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran 0.5p {tstop:.6g}",
             "wrdata decisions.txt v(sclk) v(inp) v(inn) v(q) v(qb) i(vsupply)",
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


def simulate(folder, values, node_cap, correction=None):
    """Run the decisions and return the waveforms and the sclk rising edges."""
    deck, tstop = transient_deck(folder, values, node_cap, correction)
    spice.run(deck, folder, "decisions")
    table = spice.read(folder / "decisions.txt",
                       ["time", "v(sclk)", "v(inp)", "v(inn)", "v(q)", "v(qb)", "i(vsupply)"])
    spice.reaches(table["time"], tstop, "slicer decisions")
    edges = rising_edges(table["time"], table["v(sclk)"], values["vdd"] / 2)
    if len(edges) != len(decisions()):
        raise spice.SimulationError(f"found {len(edges)} sclk edges for {len(decisions())} decisions")
    return table, edges


def held_inputs(table, edges):
    """Common mode and difference of the inputs just before each sclk edge."""
    time = table["time"]
    positive = np.interp(edges - SETTLE, time, table["v(inp)"])
    negative = np.interp(edges - SETTLE, time, table["v(inn)"])
    return (positive + negative) / 2, positive - negative


def main():
    values = spice.corner()
    vdd = values["vdd"]
    folder = spice.workdir("slicer")
    input_cap = input_capacitance(folder, values)
    # dump drain estimate 0.2 fF
    node_cap = {common: HOLD * values["cscale"] + cap + 0.2e-15 for common, cap in input_cap.items()}
    plan = decisions()
    # second run corrects the held inputs of the first to their targets
    table, edges = simulate(folder, values, node_cap)
    common, difference = held_inputs(table, edges)
    correction = [(target_common - measured_common, sign * step - measured_difference)
                  for (sign, target_common, step), measured_common, measured_difference
                  in zip(plan, common, difference)]
    table, edges = simulate(folder, values, node_cap, correction)
    common, difference = held_inputs(table, edges)
    time = table["time"]

    delays, droops, signs_ok, kicks, kick_diff = [], [], [], [], []
    q, qb = table["v(q)"], table["v(qb)"]
    for number in range(1, len(plan)):
        edge, sign = edges[number], plan[number][0]
        reference = edge - SETTLE
        if sign != plan[number - 1][0]:
            delay = decision_delay(time, q, qb, edge, vdd / 2, edge + 3 * UI)
            if delay is None:
                print(f"no decision after the sclk edge at {edge * 1e12:.1f} ps", file=sys.stderr)
            delays.append((number, delay))
        else:
            high, low = (q, qb) if sign > 0 else (qb, q)
            droops.append((number, max(departure(time, high, vdd, edge, edge + 3 * UI),
                                       departure(time, low, 0.0, edge, edge + 3 * UI))))
        signs_ok.append(decided_sign(time, q, qb, edge + 2 * UI, vdd) == sign
                        and decided_sign(time, q, qb, edge + 3.8 * UI, vdd) == sign)
        stop = crossings(time, table["v(sclk)"], vdd / 2, edge + UI / 2, edge + 2 * UI)[0]
        kicks.append(max(disturbance(time, table[pin], reference, stop) for pin in ("v(inp)", "v(inn)")))
        kick_diff.append(disturbance(time, table["v(inp)"] - table["v(inn)"], reference, stop))

    first = edges[1] - 2 * UI
    energy = supply_energy(time, table["i(vsupply)"], vdd, first, first + (len(plan) - 1) * PERIOD)
    held = np.abs(difference[1:])
    print(f"correct = {int(all(signs_ok))}")
    print(f"held_input_min_mv = {held.min() * 1e3:.4f}")
    print(f"held_input_max_mv = {held.max() * 1e3:.4f}")
    print(f"kickback_mv = {max(kicks) * 1e3:.3f}")
    print(f"kickback_diff_mv = {max(kick_diff) * 1e3:.3f}")
    print(f"hold_droop_mv = {max(droop for _, droop in droops) * 1e3:.2f}")
    print(f"input_cap_ff = {max(input_cap.values()) * 1e15:.3f}")
    print(f"energy_fj = {energy / (len(plan) - 1) * 1e15:.2f}")
    for number, delay in delays:
        sign, target_common, step = plan[number]
        shown = "none" if delay is None else f"{delay * 1e12:.2f} ps"
        print(f"  {target_common:.2f} V ({common[number]:.4f} V held), {sign * step * 1e3:+.0f} mV: "
              f"decision {shown}, kickback {kicks[number - 1] * 1e3:.2f} mV", file=sys.stderr)
    if any(delay is None for _, delay in delays) or held.min() < 0.95 * STEP:
        return 1
    print(f"decision_ps_1mv = {max(delay for _, delay in delays) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
