"""Strobe path bench: strobe_rx into delay_line over every code.

The strobe pins are driven from 0 to vddq with 20 ps edges through 40 ohm. cko and ckob
each carry 2 fF for the divider's clock inputs, and ck, ckb, cko and ckob carry the 4 fF
wire estimates of circuits/read_slice.sp. The code, en and half pins are driven through
300 ohm.

Five runs first hold codes 0, 31, 32, 128 and 255 static for eight strobe periods. Their
steady delays set the schedule of the stepped run and check it, and codes 0, 128 and 255
give the duty error of cko and ckob and the power of strobe_rx and delay_line. One
transient then steps through all 256 codes in order. A code that moves no thermometer unit
changes only the last pair of the line, so it is applied 0.85 periods before its measured
edge arrives and held one period. A code that moves a unit is applied just after the
previous measured edge and measured on the first edge launched 250 ps after it, since at
ss a new unit is not settled 60 ps after its change. Each measured edge must arrive within
a quarter period of the static estimate, so a lost edge fails the run. The run's tail
covers the longest static delay. Run with --half to add the sweep at 3.2 GHz with half = 1.

duty_error_ps is the worst high time less half a period, and power_mw the largest power,
over codes 0, 128 and 255. The bench takes about 13 CPU minutes a corner.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import measure, spice  # noqa: E402

PS = 1e-12
EDGE = 20 * PS
SOURCE_OHMS = 40
CODES = 256
UNIT = 32
MIDDLE = 128
STATIC_CODES = (0, UNIT - 1, UNIT, MIDDLE, CODES - 1)
DUTY_CODES = (0, MIDDLE, CODES - 1)
WARM_PERIODS = 3
FOLLOW = 0.85
SETTLE = 250 * PS
ESTIMATE_TOLERANCE = 0.25
PREAMBLE = 300 * PS
RAMP = 50 * PS
STATIC_PERIODS = 8
STATIC_SKIP = 4
PIN_OHMS = 300
DIVIDER_LOAD = "2f"
WIRE_LOAD = "{4f*wire*cscale}"


# Measurement

def first_delay(launches, arrivals):
    """Delay from the first launch to the first arrival after it."""
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if launches.size == 0:
        raise ValueError("the reference never rises")
    later = arrivals[arrivals > launches[0]]
    if later.size == 0:
        raise ValueError("the output never rises after the reference")
    return float(later[0] - launches[0])


def tracked_delays(launches, arrivals, start, period):
    """Delay of each launch, following the previous delay from start.

    Each launch takes the arrival nearest to the launch plus the previous delay. Steps are
    far below a quarter of the period, so a farther arrival means a lost or extra edge.
    """
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if launches.size == 0 or arrivals.size == 0:
        raise ValueError("no edges to track")
    delays = []
    previous = float(start)
    for launch in launches:
        expected = launch + previous
        nearest = arrivals[np.argmin(np.abs(arrivals - expected))]
        if abs(nearest - expected) > period / 4:
            raise ValueError(f"no output edge within a quarter period of {expected:.4g} s")
        previous = float(nearest - launch)
        delays.append(previous)
    return np.array(delays)


def delays_near(launches, arrivals, estimates, tolerance):
    """Delay of each launch from the arrival nearest to its estimate.

    Edges in flight across a code change are not measured, so each measured launch is
    matched on its own, and an arrival farther than tolerance from its estimate fails.
    """
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    estimates = np.asarray(estimates, dtype=float)
    if launches.size == 0 or arrivals.size == 0 or launches.shape != estimates.shape:
        raise ValueError("need edges and one estimate a launch")
    delays = []
    for launch, estimate in zip(launches, estimates):
        nearest = arrivals[np.argmin(np.abs(arrivals - launch - estimate))]
        if abs(nearest - launch - estimate) > tolerance:
            raise ValueError(f"no output edge within {tolerance:.3g} s of {launch + estimate:.4g} s")
        delays.append(nearest - launch)
    delays = np.array(delays)
    if np.any(np.diff(launches + delays) <= 0):
        raise ValueError("two launches took the same output edge")
    return delays


def tail_periods(longest, period):
    """Whole periods after the last launch for its edge and one spare."""
    longest = measure._scalar("longest", longest)
    period = measure._scalar("period", period)
    if longest <= 0 or period <= 0:
        raise ValueError("delay and period must be positive")
    return int(np.ceil(longest / period)) + 2


def step_figures(delays):
    """Step and range figures of a delay table indexed by code, in seconds."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < UNIT + 1 or not np.all(np.isfinite(delays)):
        raise ValueError(f"need one finite delay a code, got shape {delays.shape}")
    steps = np.diff(delays)
    carries = steps[UNIT - 1::UNIT]
    return {
        "step_max": float(steps.max()),
        "step_min": float(steps.min()),
        "monotonic": int(np.all(steps > 0)),
        "range": float(delays[-1] - delays[0]),
        "delay0": float(delays[0]),
        "carry_step": float(carries.max()),
    }


def duty_error(time, wave, level, period, start):
    """Mean high time less half a period over the whole cycles after start."""
    period = measure._scalar("period", period)
    rises = measure.edges(time, wave, level, rising=True)
    falls = measure.edges(time, wave, level, rising=False)
    rises = rises[rises >= start]
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            highs.append(later[0] - rise)
    if len(highs) < 2:
        raise ValueError("fewer than two whole high times after start")
    return float(np.mean(highs) - period / 2)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def average_power(time, currents, voltage, start, stop):
    """Mean power drawn from supplies whose currents flow out of their sources."""
    time = measure._time(time)
    total = np.zeros_like(time)
    for current in currents:
        total -= measure._waveform("current", current, time)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise ValueError("no samples between start and stop")
    return float(voltage * np.trapezoid(total[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# Schedule

def schedule(estimate, period, offset):
    """Launch period and code change time of every code in the stepped run.

    estimate(code) is the expected delay and offset the time from a strobe period's start
    to its rdqs_t crossing. Binary bits load only the last pair of the line, so a code
    that changes no unit is applied FOLLOW periods before its measured edge arrives and
    holds one period. A code that changes a unit is applied just after the previous
    measured edge and measured on the first edge launched SETTLE after it.
    """
    launches, changes = [WARM_PERIODS], [0.0]
    def arrival(code, index):
        return PREAMBLE + index * period + offset + estimate(code)
    for code in range(1, CODES):
        if code % UNIT:
            index = launches[-1] + 1
            change = arrival(code, index) - FOLLOW * period
        else:
            change = arrival(code - 1, launches[-1]) + (1 - FOLLOW) * period
            index = launches[-1] + 1
            while PREAMBLE + index * period + offset < change + SETTLE:
                index += 1
        launches.append(index)
        changes.append(change)
    return np.array(launches), np.array(changes)


# Deck

def bits(code):
    return [(code >> b) & 1 for b in range(8)]


def code_waves(changes, vdd):
    """PWL levels of the code pins, each code from its change time."""
    waves = []
    for b in range(8):
        level = vdd * bits(0)[b]
        points = [(0.0, level)]
        for code in range(1, CODES):
            new = vdd * bits(code)[b]
            if new != level:
                points += [(changes[code] - EDGE / 2, level), (changes[code] + EDGE / 2, new)]
                level = new
        waves.append(" ".join(f"{t:.6e} {v:.4g}" for t, v in points))
    return waves


def deck(folder, period, half, code_lines, control):
    rise_width = period / 2 - EDGE
    vdd = spice.corner()["vdd"]
    lines = [
        "* strobe path bench",
        f".include {spice.header(folder)}",
        f".include {spice.netlist(folder, ['strobe_rx', 'delay_line'])}",
        "* supplies ramp from 0 V, whose operating point is trivial",
        *[f"vsupply_{name} supply_{name} 0 pwl(0 0 {RAMP} {{vdd}})" for name in ("rx", "line")],
        "* strobe static low for the preamble, then 20 ps edges through 40 ohm",
        f"vstrobe_t source_t 0 pulse(0 {{vddq}} {PREAMBLE} {EDGE} {EDGE} {rise_width} {period})",
        f"vstrobe_c source_c 0 pulse({{vddq}} 0 {PREAMBLE} {EDGE} {EDGE} {rise_width} {period})",
        f"rstrobe_t source_t rdqs_t {SOURCE_OHMS}",
        f"rstrobe_c source_c rdqs_c {SOURCE_OHMS}",
        f"* control pins through {PIN_OHMS} ohm",
        f"venable enable_source 0 pwl(0 0 {RAMP} {{vdd}})",
        f"renable enable_source en {PIN_OHMS}",
        f"vhalf half_source 0 {vdd * int(half)}",
        f"rhalf half_source half {PIN_OHMS}",
        *code_lines,
        "xreceiver supply_rx 0 rdqs_t rdqs_c en ck ckb strobe_rx",
        "xline supply_line 0 ck ckb " + " ".join(f"code{b}" for b in range(8)) + " half cko ckob delay_line",
        "* divider clock inputs, 2 fF each, and the wire estimates of read_slice.sp",
        f"cwire_ck ck 0 {WIRE_LOAD}",
        f"cwire_ckb ckb 0 {WIRE_LOAD}",
        f"cwire_cko cko 0 {WIRE_LOAD}",
        f"cwire_ckob ckob 0 {WIRE_LOAD}",
        f"cload_cko cko 0 {{{DIVIDER_LOAD}*cscale}}",
        f"cload_ckob ckob 0 {{{DIVIDER_LOAD}*cscale}}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep_lines(changes):
    vdd = spice.corner()["vdd"]
    lines = []
    for b, wave in enumerate(code_waves(changes, vdd)):
        lines += [f"vcode{b} code{b}_source 0 pwl({wave})", f"rcode{b} code{b}_source code{b} {PIN_OHMS}"]
    return lines


def static_lines():
    lines = [".param " + " ".join(f"bit{b}=0" for b in range(8))]
    for b in range(8):
        lines += [f"vcode{b} code{b}_source 0 {{vdd*bit{b}}}", f"rcode{b} code{b}_source code{b} {PIN_OHMS}"]
    return lines


def levels():
    values = spice.corner()
    return values["vddq"] / 2, values["vdd"] / 2, values["vdd"]


def edge_table(path, tstop, columns):
    table = spice.read(path, ["time", *columns])
    spice.reaches(table["time"], tstop, path.name)
    return table


def static_runs(folder, prefix, period, half):
    """Steady delay of each static code, worst duty error and largest power of DUTY_CODES."""
    reference_level, output_level, vdd = levels()
    stop = PREAMBLE + STATIC_PERIODS * period
    control = []
    for code in STATIC_CODES:
        control += [f"alterparam bit{b}={value}" for b, value in enumerate(bits(code))]
        control += ["reset", f"tran 1p {stop:.6e} 0 1p",
                    f"wrdata {prefix}static{code:03d} v(rdqs_t) v(cko) v(ckob) i(vsupply_rx) i(vsupply_line)"]
    spice.run(deck(folder, period, half, static_lines(), control), folder, f"{prefix}static")
    delays, offsets, duty, power = {}, [], [], []
    for code in STATIC_CODES:
        steady = edge_table(folder / f"{prefix}static{code:03d}", stop,
                            ["v(rdqs_t)", "v(cko)", "v(ckob)", "i(vsupply_rx)", "i(vsupply_line)"])
        time = steady["time"]
        launches = measure.edges(time, steady["v(rdqs_t)"], reference_level, rising=True)
        arrivals = measure.edges(time, steady["v(cko)"], output_level, rising=True)
        start = first_delay(launches, arrivals)
        usable = launches[launches + start + period / 4 < time[-1]]
        delays[code] = tracked_delays(usable, arrivals, start, period)[-1]
        offsets.append(launches[0] - PREAMBLE)
        if code in DUTY_CODES:
            settled = PREAMBLE + STATIC_SKIP * period
            whole = settled + period * np.floor((time[-1] - settled) / period)
            duty += [duty_error(time, steady[name], output_level, period, settled) for name in ("v(cko)", "v(ckob)")]
            power.append(average_power(time, [steady["i(vsupply_rx)"], steady["i(vsupply_line)"]], vdd, settled, whole))
    return delays, float(np.mean(offsets)), worst(duty), max(power)


def sweep(folder, prefix, period, half):
    """Delay of every code from one stepped run, checked against static codes."""
    reference_level, output_level, vdd = levels()
    static, offset, duty, power = static_runs(folder, prefix, period, half)
    known = sorted(static)
    def estimate(code):
        return float(np.interp(code, known, [static[code] for code in known]))
    launch_indices, changes = schedule(estimate, period, offset)

    tstop = PREAMBLE + (launch_indices[-1] + tail_periods(max(static.values()), period)) * period
    control = [f"tran 1p {tstop:.6e} 0 1p", f"wrdata {prefix}sweep v(rdqs_t) v(cko)"]
    spice.run(deck(folder, period, half, sweep_lines(changes), control), folder, f"{prefix}sweep")
    table = edge_table(folder / f"{prefix}sweep", tstop, ["v(rdqs_t)", "v(cko)"])
    time = table["time"]
    launches = measure.edges(time, table["v(rdqs_t)"], reference_level, rising=True)
    arrivals = measure.edges(time, table["v(cko)"], output_level, rising=True)
    if launches.size <= launch_indices[-1]:
        raise ValueError(f"{launches.size} strobe edges, need {launch_indices[-1] + 1}")
    expected = np.array([estimate(code) for code in range(CODES)])
    delays = delays_near(launches[launch_indices], arrivals, expected, ESTIMATE_TOLERANCE * period)
    np.savetxt(folder / f"{prefix}delays.txt", np.column_stack([np.arange(CODES), delays / PS]),
               fmt=["%d", "%.4f"], header="code delay_ps")

    step = step_figures(delays)
    figures = {f"{prefix}{name}_ps": value / PS for name, value in step.items() if name != "monotonic"}
    figures[f"{prefix}monotonic"] = step["monotonic"]
    figures[f"{prefix}duty_error_ps"] = duty / PS
    figures[f"{prefix}power_mw"] = power * 1e3
    figures[f"{prefix}static_error_ps"] = worst([delays[code] - static[code] for code in known]) / PS
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--half", action="store_true", help="also sweep with half = 1 at 3.2 GHz")
    args = parser.parse_args()
    folder = spice.workdir("delay")
    figures = sweep(folder, "", 156.25 * PS, half=False)
    if args.half:
        figures.update(sweep(folder, "half_", 312.5 * PS, half=True))
    order = ["step_max_ps", "monotonic", "range_ps", "delay0_ps", "carry_step_ps", "duty_error_ps",
             "power_mw", "step_min_ps", "static_error_ps"]
    for prefix in ("", "half_") if args.half else ("",):
        for name in order:
            value = figures[prefix + name]
            print(f"{prefix}{name} = {value:.4g}" if isinstance(value, float) else f"{prefix}{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
