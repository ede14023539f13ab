"""Offset of integrator plus slicer before and after trim, 16 fixed seeds of four paths at one corner.

benches/offset.sp holds one seed: bias_gen, cal_switch and four paths of window_gen,
integrator, trim_dac and slicer, every device drawn with delvtrand at sigma = 30 mV/sqrt(fins
x fingers) (benches/window_mismatch.py draws them). Quadrature phases and lck come from PWL
sources through copies of the divider's output buffer. cal is high throughout, so cal_switch
ties the pad to vref, and each path's dq is the pad plus its own bench source.

A transient has no noise, so every vote of train_seq's majority would give the same
decision, and the bench takes one decision for each step of train_seq's search: the sign at
code 0, code bits 4 to 0 from the top (a bit is kept unless the trim overshot), then the
look at the next code up. The search runs in the bench's controller (benches/offset_control.v
under d_cosim), whose outputs reach the trim pins through kit inverters. Between the sign and
the first bit, one window at code 0 has dq one step above vref, for the gain. After the
search the controller finds where each trimmed path's decision flips by a successive
approximation of its dq source over +-16 mV in 1 mV steps.

Figures of each path:
- after-trim offset: the middle of the 1 mV interval of dq less vref (window averages) in
  which the trimmed path's decision flips. A path that never flips in the staircase is
  reported at its edge, +-16 mV.
- pre-trim offset: the after-trim offset plus the trim's shift, which is the held value at
  the final code less the held value at code 0, both with dq at vref, over the gain from
  the code 0 windows at vref and one step above. This equals the integrator's offset from
  the held values at code 0 plus the slicer's trip (the held value where the decisions flip)
  over the gain.
- bracket: between 0 and the shift from the final code to the other of the last two codes,
  whose decisions at vref disagree. A cross-check only.

The bias starts from bias_gen's settled levels at this corner (.ic on pbias, nbias, pcore and
degen), from a settling run of the same deck without draws and with the supplies ramped.
"""

import argparse
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from readslice import measure, spice  # noqa: E402
from integrator import phase_edges, window_mean  # noqa: E402
from window_mismatch import drawn  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "offset.sp"
CONTROLLER = BENCHES / "offset_control.v"
CELLS = ["bias_gen", "cal_switch", "window_gen", "integrator", "trim_dac", "slicer"]
UI = 78.125e-12
CYCLE = 4 * UI
CLOCK_EDGE = 10e-12
PATHS = 4
SEEDS = 16
FIRST_SEED = 11000
FIRST = 0.3e-9                  # first window of path 0
SETTLE = 3                      # windows of each path before its first step
WINDOWS = 1                     # windows a step
TOP_WINDOWS = 3                 # the top bit's step: the DAC settles for about 1 ns after code 0
STAIR_WINDOWS = 2               # the staircase's first step: the DAC settles after the last code change
SAMPLE = 117e-12                # q read 1.5 UI after sclk rises, in the dump UI
MIDDLE = 32                     # staircase level of vref
LSB = 0.5e-3                    # staircase unit
GAIN_STEP = 16                  # gain window 8 mV above vref
STAIR_STEPS = 5                 # 64 units in five halvings: a 1 mV interval
EDGE = MIDDLE * LSB             # staircase edge, 16 mV
SEARCH_STEPS = 8                # sign, gain, bits 4 to 0, next code up
SETTLING_STOP = 20 * CYCLE      # settling run, a whole number of lck periods
MAXIMUM_STEP = "2p"
IGNORED = 100e-12               # sclk edges before this come from the operating point
BIAS_NODES = ["pbias", "nbias", "xbias.pcore", "xbias.degen"]


# Search

def replay(decisions, settle=SETTLE, windows=WINDOWS, top_windows=TOP_WINDOWS, stair_windows=STAIR_WINDOWS,
           stair_steps=STAIR_STEPS):
    """State of one path's controller in each window, from its decisions (0 or 1).

    Returns a list of dicts, one a window: step (None while settling, or in a window whose
    decision is not its step's last), sign, code and level in force during the window, and
    the final code, sign, polarity and saturation once the look at the next code up is over.
    Mirrors benches/offset_control.v.
    """
    decisions = [int(d) for d in decisions]
    if any(d not in (0, 1) for d in decisions):
        raise ValueError("decisions must be 0 or 1")
    state = {"sign": 0, "code": 0, "level": MIDDLE, "polarity": 0, "saturated": False, "low": 0, "high": 2 * MIDDLE}
    result = []
    step, left = 0, windows
    for seen, decision in enumerate(decisions):
        if seen >= settle:
            left -= 1
        deciding = seen >= settle and left == 0
        result.append({"step": step if deciding else None, "sign": state["sign"], "code": state["code"],
                       "level": state["level"], "decision": decision})
        if not deciding:
            continue
        if step == 0:
            state["polarity"] = state["sign"] = decision
            state["level"] = MIDDLE + GAIN_STEP
        elif step == 1:
            state["level"] = MIDDLE
            state["code"] = 0b10000
        elif step <= 6:
            tested = 0b10000 >> (step - 2)
            kept = state["code"] & ~tested if decision != state["polarity"] else state["code"]
            if step < 6:
                state["code"] = kept | (tested >> 1)
            else:
                state["saturated"] = kept == 31
                state["code"] = 31 if state["saturated"] else kept + 1
        elif step == 7:
            if not state["saturated"] and decision != state["polarity"]:
                state["code"] -= 1
            state["level"] = MIDDLE
        elif step < SEARCH_STEPS + stair_steps:
            if decision:
                state["high"] = state["level"]
            else:
                state["low"] = state["level"]
            state["level"] = (state["low"] + state["high"]) // 2
        step += 1
        left = top_windows if step == 2 else stair_windows if step == SEARCH_STEPS else windows
    return result


def step_windows(states):
    """Index of each step's deciding window in STATES (from replay), step number to index."""
    return {state["step"]: index for index, state in enumerate(states) if state["step"] is not None}


# Measurement

def flip(levels, decisions, edge=EDGE):
    """dq less vref where a path's decision flips, from a staircase's levels and decisions.

    The flip lies above every level that decided 0 and below every level that decided 1.
    Returns (offset, low, high, flipped): the middle of that interval, or the staircase's
    edge with the sign of the side the flip lies on when every decision is the same
    (flipped False). Decisions out of order fail.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 1:
        raise ValueError("levels and decisions must pair up")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a level is not a number")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    zeros, ones = levels[decisions == 0], levels[decisions == 1]
    if ones.size == 0:
        return edge, float(zeros.max()), edge, False
    if zeros.size == 0:
        return -edge, -edge, float(ones.min()), False
    low, high = float(zeros.max()), float(ones.min())
    if low >= high:
        raise ValueError(f"decisions out of order: 0 at {low:.4g} V and 1 at {high:.4g} V")
    return (low + high) / 2, low, high, True


def small_signal_gain(level_low, held_low, level_high, held_high):
    """Held difference over dq less vref between two windows."""
    if level_high == level_low:
        raise ValueError("the two levels are equal")
    gain = (held_high - held_low) / (level_high - level_low)
    if not gain > 0:
        raise ValueError(f"gain {gain:.3g} is not positive")
    return gain


def trim_shift(level_final, held_final, level_zero, held_zero, gain):
    """Input-referred shift of the trim: held value at the final code less at code 0, over the gain."""
    return (held_final - held_zero) / gain - (level_final - level_zero)


def bracket(level_final, held_final, level_other, held_other, gain):
    """Interval between 0 and the shift from the final code to the other code, low end first."""
    other = trim_shift(level_other, held_other, level_final, held_final, gain)
    return min(0.0, other), max(0.0, other)


def worst(offsets):
    """Index and magnitude of the offset of largest magnitude."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0:
        raise ValueError("no offsets")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("an offset is not a number")
    index = int(np.argmax(np.abs(offsets)))
    return index, float(abs(offsets[index]))


def path_windows(data, path, vdd):
    """Each window of PATH: decision time, held value, decision, window average of dq less vref, sign, code."""
    time = data["time"]
    rises = measure.edges(time, data[f"v(sclk{path})"], vdd / 2, rising=True)
    falls = measure.edges(time, data[f"v(win_b{path})"], vdd / 2, rising=False)
    closes = measure.edges(time, data[f"v(win_b{path})"], vdd / 2, rising=True)
    rises = rises[(rises > IGNORED) & (rises + SAMPLE + 1e-12 <= time[-1])]
    if rises.size == 0:
        raise spice.SimulationError(f"path {path}: no decisions")
    windows = []
    for rise in rises:
        opened = falls[falls < rise]
        closed = closes[closes < rise]
        if opened.size and closed.size and opened[-1] < closed[-1] and rise - opened[-1] < 2 * UI:
            level = window_mean(time, data[f"v(dq{path})"] - data["v(vref)"], opened[-1], closed[-1])
        else:
            level = np.nan       # an sclk edge of the start, no whole window before it
        held = np.interp(rise, time, data[f"v(outp{path})"] - data[f"v(outn{path})"])
        decision = int(np.interp(rise + SAMPLE + 1e-12, time, data[f"v(q{path})"]) > vdd / 2)
        pins = [np.interp(rise, time, data[f"v(trim{path}_{bit})"]) > vdd / 2 for bit in range(5)]
        code = sum(int(pin) << bit for bit, pin in enumerate(pins))
        sign = int(np.interp(rise, time, data[f"v(sign{path})"]) > vdd / 2)
        windows.append({"time": rise, "held": held, "decision": decision, "level": level,
                        "sign": sign, "code": code})
    return windows


def analyse(windows, stair_steps=STAIR_STEPS):
    """Figures of one path from its windows (path_windows), the search replayed on its decisions.

    Fails when the pins did not follow the search or a step is missing.
    """
    states = replay([w["decision"] for w in windows], stair_steps=stair_steps)
    for index, (window, state) in enumerate(zip(windows, states)):
        if (window["sign"], window["code"]) != (state["sign"], state["code"]):
            raise ValueError(f"window {index}: pins hold sign {window['sign']} code {window['code']}, "
                             f"the search sign {state['sign']} code {state['code']}")
    steps = step_windows(states)
    last = SEARCH_STEPS + stair_steps - 1
    if last not in steps:
        raise ValueError(f"the staircase did not finish: {len(steps)} steps of {last + 1}")
    if not all(np.isfinite(windows[index]["level"]) for index in steps.values()):
        raise ValueError("a step's window is not whole")
    sign_window, gain_window = windows[steps[0]], windows[steps[1]]
    look, first_stair = steps[7], steps[SEARCH_STEPS]
    final = states[first_stair]
    gain = small_signal_gain(sign_window["level"], sign_window["held"], gain_window["level"], gain_window["held"])
    stair = [windows[steps[s]] for s in range(SEARCH_STEPS, last + 1)]
    after, low, high, flipped = flip([w["level"] for w in stair], [w["decision"] for w in stair])
    zero = windows[first_stair]
    shift = trim_shift(zero["level"], zero["held"], sign_window["level"], sign_window["held"], gain)
    integrator = sign_window["level"] - sign_window["held"] / gain
    before = after + shift
    # the other of the last two codes: the look's code, or one below where the look kept it
    other_code = windows[look]["code"] if windows[look]["code"] != final["code"] else final["code"] - 1
    others = [w for w, s in zip(windows, states)
              if s["step"] is not None and 2 <= s["step"] <= 7 and w["code"] == other_code]
    if others and others[-1]["decision"] != zero["decision"]:
        edges = bracket(zero["level"], zero["held"], others[-1]["level"], others[-1]["held"], gain)
    else:
        edges = None
    return {"before": before, "after": after, "low": low, "high": high, "flipped": flipped,
            "sign": final["sign"], "code": final["code"], "gain": gain, "integrator": integrator,
            "slicer": before - integrator, "shift": shift, "bracket": edges}


# Runs

def compile_controller(folder):
    """offset_control.vvp in FOLDER, with the bench's constants."""
    parameters = {"SETTLE": SETTLE, "WINDOWS": WINDOWS, "TOP_WINDOWS": TOP_WINDOWS, "STAIR_WINDOWS": STAIR_WINDOWS, "SAMPLE": round(SAMPLE * 1e12),
                  "GAIN_STEP": GAIN_STEP, "STAIR_STEPS": STAIR_STEPS, "IGNORED": round(IGNORED * 1e12)}
    command = ["iverilog", "-g2005", "-o", str(Path(folder) / "offset_control.vvp")]
    command += [f"-Poffset_control.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run(command + [str(CONTROLLER)], capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {result.stderr.strip()}")


def windows_each_path():
    return SETTLE + WINDOWS * (SEARCH_STEPS + STAIR_STEPS - 2) + TOP_WINDOWS + STAIR_WINDOWS


def stop_time():
    """After path 3's last decision and its reading."""
    return FIRST + windows_each_path() * CYCLE + 2.5 * UI


def draws_text(seed):
    """Subcircuits of one seed, every device drawn (SEED None: the settling run, no draws)."""
    rng = None if seed is None else np.random.default_rng(FIRST_SEED + seed)
    text = {cell: (spice.CIRCUITS / f"{cell}.sp").read_text() for cell in CELLS}
    cells = [drawn(text["bias_gen"], "bias_gen_seed", rng), drawn(text["cal_switch"], "cal_switch_seed", rng)]
    for path in range(PATHS):
        for cell in ("window_gen", "integrator", "trim_dac", "slicer"):
            cells.append(drawn(text[cell], f"{cell}_path{path}", rng))
    return "".join(cells)


def start_text(settled, tstop, maximum_step):
    """start.spice: supplies ramped (SETTLED None) or steady with bias_gen's levels, and the stop."""
    lines = ["* generated by benches/offset.py"]
    if settled is None:
        lines += ["* settling run: supplies ramp from 0 V", ".param ramp_from=0"]
    else:
        lines += ["* seed run: supplies steady, bias_gen from the settling run's levels", ".param ramp_from=1"]
        lines += [f".ic v({node})={value:.6f}" for node, value in settled.items()]
    lines += [f".param tstop={tstop:.6e}", f".param tmax={maximum_step}",
              ".csparam tstop={tstop}", ".csparam tmax={tmax}"]
    return "\n".join(lines) + "\n"


def stimulus_text(vdd, cycles):
    starts, edges = phase_edges(FIRST, cycles, vdd)
    lines = ["* generated by benches/offset.py: quadrature phases, window m of path 0 opening at "
             f"{FIRST * 1e9:g} ns + m x {CYCLE * 1e12:g} ps"]
    lines += [f"vphase{k} phase_source{k} 0 {spice.edge_pwl(edges[k], starts[k], CLOCK_EDGE)}" for k in range(PATHS)]
    return "\n".join(lines) + "\n"


def probes():
    names = ["v(dq)", "v(vref)"]
    for path in range(PATHS):
        names += [f"v({net}{path})" for net in ("dq", "outp", "outn", "win_b", "sclk", "q", "sign")]
        names += [f"v(trim{path}_{bit})" for bit in range(5)]
    return names


def simulate(corner, name, seed, settled, tstop, maximum_step):
    folder = spice.workdir(f"offset/{name}")
    (folder / "draws.spice").write_text(draws_text(seed))
    (folder / "start.spice").write_text(start_text(settled, tstop, maximum_step))
    (folder / "stimulus.spice").write_text(stimulus_text(corner["vdd"], int(np.ceil(tstop / CYCLE)) + 1))
    compile_controller(folder)
    spice.run_deck(DECK, folder, CELLS)
    data = spice.read(folder / "offset.txt", probes())
    spice.reaches(data["time"], tstop, name)
    bias = spice.read(folder / "bias.txt", [f"v({node})" for node in BIAS_NODES])
    spice.reaches(bias["time"], tstop, f"{name} bias")
    return data, bias


def settle(corner, maximum_step):
    """bias_gen's levels at the end of the settling run, and pbias's move over its last 2 ns."""
    _, bias = simulate(corner, "settling", None, None, SETTLING_STOP, maximum_step)
    time = bias["time"]
    levels = {node: float(np.interp(SETTLING_STOP, time, bias[f"v({node})"])) for node in BIAS_NODES}
    period = 2 * CYCLE
    late = window_mean(time, bias["v(pbias)"], SETTLING_STOP - period, SETTLING_STOP)
    early = window_mean(time, bias["v(pbias)"], SETTLING_STOP - 2e-9 - period, SETTLING_STOP - 2e-9)
    return levels, late - early


def run_seed(corner, seed, settled, maximum_step, label=""):
    name = f"seed{FIRST_SEED + seed}{label}"
    data, bias = simulate(corner, name, seed, settled, stop_time(), maximum_step)
    results = []
    for path in range(PATHS):
        windows = path_windows(data, path, corner["vdd"])
        try:
            results.append(analyse(windows) | {"seed": FIRST_SEED + seed, "path": path, "windows": windows})
        except ValueError as error:
            raise spice.SimulationError(f"{name} path {path}: {error}") from error
    first = SETTLE * CYCLE + FIRST
    pbias = bias["v(pbias)"][bias["time"] >= first]
    return results, float(np.ptp(pbias))


def table(results):
    """Lines of the per-path table."""
    lines = ["seed   path  before(mV)  sign  code  after(mV)  flip interval(mV)   bracket(mV)     gain   note"]
    for r in results:
        edges = "open" if r["bracket"] is None else f"{1e3 * r['bracket'][0]:+6.2f} {1e3 * r['bracket'][1]:+6.2f}"
        note = []
        if not r["flipped"]:
            note.append("no flip: at the staircase's edge")
        if r["code"] == 31:
            note.append("code at full scale")
        lines.append(f"{r['seed']:5d}  {r['path']:4d}  {1e3 * r['before']:+9.2f}  {r['sign']:4d}  {r['code']:4d}  "
                     f"{1e3 * r['after']:+8.2f}  {1e3 * r['low']:+7.2f} {1e3 * r['high']:+7.2f}  {edges:>14}  "
                     f"{r['gain']:6.3f}  {'; '.join(note)}")
    return lines


def step_difference(coarse, fine):
    """Largest change of a step window's held value and of a path's after-trim offset between two runs of one seed.

    COARSE and FINE are run_seed's path results. The runs must take the same codes.
    """
    held, after = 0.0, 0.0
    for a, b in zip(coarse, fine):
        if (a["sign"], a["code"]) != (b["sign"], b["code"]):
            raise ValueError(f"path {a['path']}: codes differ, {a['sign']} {a['code']} against {b['sign']} {b['code']}")
        states = step_windows(replay([w["decision"] for w in a["windows"]]))
        for index in states.values():
            held = max(held, abs(a["windows"][index]["held"] - b["windows"][index]["held"]))
        after = max(after, abs(a["after"] - b["after"]))
    return held, after


def compare(corner, step):
    """Seed 0 at the bench's maximum step and at STEP, side by side."""
    settled, _ = settle(corner, MAXIMUM_STEP)
    with ThreadPoolExecutor(max_workers=2) as pool:
        coarse, fine = pool.map(lambda s: run_seed(corner, 0, settled, s, "" if s == MAXIMUM_STEP else f"_step{s}")[0],
                                (MAXIMUM_STEP, step))
    held, after = step_difference(coarse, fine)
    print(f"seed {FIRST_SEED}, maximum step {MAXIMUM_STEP} against {step}: same codes on every path")
    print(f"step_held_change_mv = {1e3 * held:.4f}")
    print(f"step_after_change_mv = {1e3 * after:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=SEEDS, help="seeds to run, 16 for the record")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("OFFSET_JOBS", "4")),
                        help="decks run at once, one process each (default OFFSET_JOBS or 4)")
    parser.add_argument("--step", default=MAXIMUM_STEP, help="maximum time step, 2p for the record")
    parser.add_argument("--compare-step", help="run seed 0 at 2p and at this step and compare the held values")
    args = parser.parse_args()
    corner = spice.corner()
    if args.compare_step:
        compare(corner, args.compare_step)
        return
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    settled, drift = settle(corner, args.step)
    settling_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    label = "" if args.step == MAXIMUM_STEP else f"_step{args.step}"
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        parts = list(pool.map(lambda seed: run_seed(corner, seed, settled, args.step, label), range(args.seeds)))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    results = [r for part, _ in parts for r in part]
    print(f"corner {spice.corner_name()}, schematic, seeds {FIRST_SEED} to {FIRST_SEED + args.seeds - 1}, "
          f"maximum step {args.step}, one decision a search step")
    print("\n".join(table(results)))
    index, trimmed = worst([r["after"] for r in results])
    befores = np.array([r["before"] for r in results])
    print(f"worst after trim: seed {results[index]['seed']} path {results[index]['path']}")
    print(f"paths = {len(results)}")
    print(f"trimmed_max_mv = {1e3 * trimmed:.3f}")
    print(f"paths_without_flip = {sum(not r['flipped'] for r in results)}")
    print(f"paths_at_full_scale = {sum(r['code'] == 31 for r in results)}")
    print(f"pretrim_sigma_mv = {1e3 * np.std(befores, ddof=1):.3f}")
    print(f"pretrim_max_mv = {1e3 * np.max(np.abs(befores)):.3f}")
    print(f"after_outside_bracket = {sum(r['bracket'] is not None and not (r['bracket'][0] - 0.5e-3 <= r['after'] <= r['bracket'][1] + 0.5e-3) for r in results)}")
    print(f"settling_pbias_drift_mv = {1e3 * drift:.3f}")
    print(f"pbias_span_mv = {1e3 * max(span for _, span in parts):.3f}")
    print(f"settling_cpu_seconds = {settling_cpu:.0f}")
    print(f"cpu_seconds = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, subprocess.SubprocessError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
