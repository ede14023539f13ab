"""Integrator bench: bias_gen and vref_gen feeding one integrator at one corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import spice  # noqa: E402

UI = 78.125e-12
CYCLE = 4 * UI
CLOCK_EDGE = 10e-12
DATA_EDGE = 20e-12
ENABLE_AT = 0.2e-9
FIRST_WINDOW = 6e-9
SMALL_LEVEL = 0.01
SWEEP_LEVELS = [-0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2]
STEP_LEVEL = 0.15
HELD_DELAY = UI / 4

PROBES = ["v(en)", "v(pbias)", "v(win_b)", "v(dump)", "v(dq)", "v(vref)", "v(outp)", "v(outn)",
          "v(xi.sdq)", "@n.xi.ninputdq[ids]", "@n.xi.ninputdq[gm]", "i(vdd)", "i(vddq)"]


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


# Stimulus

def pwl(edges, start_value, edge_time):
    """PWL points from (time of the 50 % point, new value) pairs."""
    points = [(0.0, start_value)]
    value = start_value
    for time, new in edges:
        points.append((time - edge_time / 2, value))
        points.append((time + edge_time / 2, new))
        value = new
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def clock_edges(first, cycles, vdd, delay, low_for_window):
    """Active-low window or active-high dump, one pulse of one UI per cycle."""
    edges = []
    for k in range(cycles):
        begin = first + k * CYCLE + delay
        if low_for_window:
            edges += [(begin, 0.0), (begin + UI, vdd)]
        else:
            edges += [(begin, vdd), (begin + UI, 0.0)]
    return edges


def deck(folder, corner, dq_source, first, cycles, enable_source, tstop):
    vdd = corner["vdd"]
    window = pwl(clock_edges(first, cycles, vdd, 0.0, True), vdd, CLOCK_EDGE)
    dump = pwl([(first - UI, 0.0)] + clock_edges(first, cycles, vdd, 2 * UI, False),
               vdd, CLOCK_EDGE)
    probes = " ".join(PROBES)
    return f"""* integrator bench
.include {spice.header(folder)}
.include {spice.netlist(folder, ["bias_gen", "vref_gen", "integrator"])}
.subckt driver a y supply vss
npa y1 a supply supply pmos_lvt l=20n nfin=2
nna y1 a vss vss nmos_lvt l=20n nfin=2
npb y y1 supply supply pmos_lvt l=20n nfin=3
nnb y y1 vss vss nmos_lvt l=20n nfin=3
cw_y1 y1 vss {{0.15f*wire*cscale}}
.ends driver

vdd vdd 0 {{vdd}}
vddq vddq 0 {{vddq}}
vdrive supply 0 {{vdd}}

* enable and half through source resistance
ven enable_source 0 {enable_source}
ren enable_source en 200
rhalf half 0 200

* window and dump through two kit inverters each, so both edges see one pull-up and one pull-down
vwindow window_source 0 {window}
xwindow window_source win_b supply 0 driver
vdump dump_source 0 {dump}
xdump dump_source dump supply 0 driver

* dq from the 40 ohm bench driver
vdq dq_source 0 {dq_source}
rdq dq_source dq 40

xb vdd 0 en pbias nbias bias_gen
xr vddq 0 vref vref_gen
xi vdd 0 dq vref win_b dump half pbias outp outn integrator

* slicer input, estimated 0.5 fF of PMOS gate on each side
cslicerp outp 0 {{0.5f*cscale}}
cslicern outn 0 {{0.5f*cscale}}

* The first Newton step of the operating point meets nodes that only leakage defines
* (pair sources while the window is shut) and reports a singular matrix, so the
* operating point goes straight to gmin stepping.
.option noopiter

.control
set wr_singlescale
set wr_vecnames
save {probes}
tran 0.5p {tstop:.6e}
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


def held_values(data, falls, rises):
    time = data["time"]
    difference = data["v(outp)"] - data["v(outn)"]
    inputs = [window_mean(time, data["v(dq)"] - data["v(vref)"], a, b) for a, b in zip(falls, rises)]
    held = [np.interp(b + HELD_DELAY, time, difference) for b in rises]
    return np.array(inputs), np.array(held)


def main():
    corner = spice.corner()
    vdd, vddq = corner["vdd"], corner["vddq"]
    folder = spice.workdir("integrator")
    middle = vddq / 2

    # DC levels, then dq at 0 V for a whole window
    levels = [-SMALL_LEVEL, SMALL_LEVEL] + SWEEP_LEVELS
    values = [middle + level for level in levels] + [0.0]
    cycles = len(values)
    changes = [(FIRST_WINDOW + (k - 0.5) * CYCLE, value) for k, value in enumerate(values)]
    dq_source = pwl(changes[1:], values[0], DATA_EDGE)
    enable = pwl([(ENABLE_AT, vdd)], 0.0, DATA_EDGE)
    tstop = FIRST_WINDOW + cycles * CYCLE
    data = simulate(folder, "sweep",
                    deck(folder, corner, dq_source, FIRST_WINDOW, cycles, enable, tstop), tstop)
    time = data["time"]
    falls, rises = windows(data, vdd, cycles)
    inputs, held = held_values(data, falls, rises)

    gain = small_signal_gain(inputs[0], held[0], inputs[1], held[1])
    sweep = slice(2, 2 + len(SWEEP_LEVELS))
    zero = 2 + SWEEP_LEVELS.index(0.0)
    linearity = linearity_error_pct(inputs[sweep], held[sweep], gain, held[zero])
    held_200 = worst_held(held[2 + SWEEP_LEVELS.index(0.2)], held[2 + SWEEP_LEVELS.index(-0.2)])
    common_mode = np.interp(rises[zero], time, (data["v(outp)"] + data["v(outn)"]) / 2)

    # on-side device at the end of the dq = 0 V window
    last = cycles - 1
    end = rises[last]
    source_drain = np.interp(end, time, data["v(xi.sdq)"] - data["v(outn)"])
    current = np.interp(end, time, data["@n.xi.ninputdq[ids]"])
    transconductance = np.interp(end, time, data["@n.xi.ninputdq[gm]"])
    onside_margin = saturation_margin(source_drain, current, transconductance)
    onside_output = np.interp(end, time, data["v(outn)"])

    # outputs where the next window starts, after dump and its release
    residue = max(max(abs(np.interp(t, time, data["v(outp)"])), abs(np.interp(t, time, data["v(outn)"])))
                  for t in falls[1:])
    residue_difference = max(abs(np.interp(t, time, data["v(outp)"] - data["v(outn)"])) for t in falls[1:])

    # supplies of the three blocks over whole cycles, drivers excluded
    begin, stop = falls[0], falls[0] + (cycles - 1) * CYCLE
    power = -(vdd * window_mean(time, data["i(vdd)"], begin, stop)
              + vddq * window_mean(time, data["i(vddq)"], begin, stop))

    # bias settling, 1 % of the final gate drive
    enable_at = crossings(time, data["v(en)"], vdd / 2, rising=True)[0]
    final = window_mean(time, data["v(pbias)"], FIRST_WINDOW - 0.3e-9, FIRST_WINDOW - 2 * UI)
    quiet = time < FIRST_WINDOW - 2 * UI
    settle = settle_time(time[quiet], data["v(pbias)"][quiet], enable_at, final, 0.01 * (vdd - final))

    # mid-window step on the pin window measured above
    delay_fall = falls[0] - FIRST_WINDOW
    delay_rise = rises[0] - (FIRST_WINDOW + UI)
    step_first = 0.6e-9
    step_at = step_first + CYCLE + (delay_fall + UI + delay_rise) / 2
    step_source = pwl([(step_at, middle + STEP_LEVEL)], middle - STEP_LEVEL, DATA_EDGE)
    step_stop = step_first + 3 * CYCLE
    step_data = simulate(folder, "step", deck(folder, corner, step_source, step_first, 3,
                                              f"{vdd}", step_stop), step_stop)
    step_falls, step_rises = windows(step_data, vdd, 3)
    _, step_held = held_values(step_data, step_falls, step_rises)
    step_error = step_error_pct(step_held[1], step_held[0], step_held[2])
    dq_cross = crossings(step_data["time"], step_data["v(dq)"] - step_data["v(vref)"], 0.0, rising=True)
    step_offset = dq_cross[0] - (step_falls[1] + step_rises[1]) / 2

    # transfer against the straight line
    print(f"corner {spice.corner_name()}, schematic")
    print(f"{'input mV':>10} {'held mV':>10} {'line mV':>10} {'error %':>8}")
    for x, h in zip(inputs[sweep], held[sweep]):
        line = held[zero] + gain * x
        error = 100 * (h - line) / (gain * x) if abs(x) > 1e-3 else 0.0
        print(f"{1e3 * x:10.1f} {1e3 * h:10.1f} {1e3 * line:10.1f} {error:8.2f}")

    figures = {
        "gain": gain,
        "held_mv_at_200mv": 1e3 * held_200,
        "linearity_error_pct": linearity,
        "step_error_pct": step_error,
        "step_offset_ps": 1e12 * step_offset,
        "onside_vds_margin_mv": 1e3 * onside_margin,
        "onside_output_mv": 1e3 * onside_output,
        "common_mode_mv": 1e3 * common_mode,
        "reset_residue_mv": 1e3 * residue,
        "reset_residue_difference_mv": 1e3 * residue_difference,
        "window_ps": 1e12 * (rises[zero] - falls[zero]),
        "power_uw": 1e6 * power,
        "bias_settle_ns": 1e9 * settle,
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
