"""Strobe path bench: strobe_rx into delay_line over every code.

The strobe pins are driven from 0 to vddq with 20 ps edges through 40 ohm. cko and ckob
each carry 2 fF for the divider's clock inputs, and ck, ckb, cko and ckob carry the 4 fF
wire estimates of circuits/read_slice.sp. The code, en and half pins are driven through
300 ohm.

Five runs first hold codes 0, 31, 32, 128 and 255 static for ten strobe periods. Each
static delay is summed hop by hop along rdqs_t, ck, every second node of the t chain and
cko from their settled edges, because the first strobe pulse after the static preamble can
shrink and die in a heavily loaded line (lost_pulses counts such pulses). The static delays
set the schedule of the stepped run and check it, and codes 0, 128 and 255 give the duty
error of cko and ckob and the power of strobe_rx and delay_line. One transient then steps
through all 256 codes in order. A code that moves no thermometer unit changes only the last
pair of the line, so it is applied 0.85 periods before its measured edge arrives and held
one period. A code that moves a unit is applied just after the previous measured edge and
measured on the first edge launched 250 ps after it, since at ss a new unit is not settled
60 ps after its change. Each measured edge must arrive within a quarter period of the
static estimate, so a lost edge fails the run. The run's tail covers the longest static
delay. Run with --half to add the sweep at 3.2 GHz with half = 1, and with --static to run
only the five static codes.

duty_error_ps is the worst high time less half a period of cko and ckob, and power_mw the
largest power of both blocks, over codes 0, 128 and 255. receiver_duty_error_ps,
receiver_swing_v and receiver_power_mw are the same for strobe_rx alone, on ck and ckb. The
bench took about 7 CPU minutes a corner on this machine.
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
STATIC_PERIODS = 10
STATIC_SKIP = 6
# t chain nodes between the strobe and cko, each hop shorter than a period
CHAIN = [f"v(xline.line_t{node})" for node in range(2, 17, 2)]
PIN_OHMS = 300
DIVIDER_LOAD = "2f"
WIRE_LOAD = "{4f*wire*cscale}"


# Measurement

def chain_delay(chain, period, settled):
    """Delay through a chain of nodes from their settled edges, in seconds.

    chain holds the edge times of each node in order, each in the direction that the
    launched edge takes there. Every hop is shorter than a period, so it is the last edge
    of a node less the last edge of the node before it, modulo the period. A pulse lost
    after a long static time changes no settled edge, so it cannot add a period here.
    """
    period = measure._scalar("period", period)
    settled = measure._scalar("settled", settled)
    if len(chain) < 2:
        raise ValueError("need at least two nodes")
    last = []
    for index, times in enumerate(chain):
        times = np.asarray(times, dtype=float)
        times = times[times >= settled]
        if times.size < 2:
            raise ValueError(f"node {index} has fewer than two settled edges")
        if abs(times[-1] - times[-2] - period) > period / 20:
            raise ValueError(f"node {index} is not periodic at its last edges")
        last.append(times[-1])
    return float(sum((later - earlier) % period for earlier, later in zip(last, last[1:])))


def lost_pulses(launches, arrivals, delay, stop):
    """Launches whose output edge is missing: launches due by stop less arrivals after the first."""
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if launches.size == 0:
        raise ValueError("the reference never rises")
    due = launches[launches + delay < stop - 1e-12]
    found = arrivals[(arrivals > launches[0] + delay / 2) & (arrivals < stop)]
    return int(due.size - found.size)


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
    """Steady delays of the static codes, and duty, power and swing figures of DUTY_CODES.

    The delay is summed along the chain rdqs_t, ck, every second node of the t chain and
    cko, because the first strobe pulse after the preamble can die in a heavily loaded line.
    lost is the largest number of strobe pulses that never reached cko. The receiver's
    figures are taken on ck and ckb, its swing as the smallest peak-to-peak of the two.
    """
    reference_level, output_level, vdd = levels()
    stop = PREAMBLE + STATIC_PERIODS * period
    settled = PREAMBLE + STATIC_SKIP * period
    columns = ["v(rdqs_t)", "v(ck)", "v(ckb)", *CHAIN, "v(cko)", "v(ckob)", "i(vsupply_rx)", "i(vsupply_line)"]
    control = []
    for code in STATIC_CODES:
        control += [f"alterparam bit{b}={value}" for b, value in enumerate(bits(code))]
        control += ["reset", f"tran 1p {stop:.6e} 0 1p", f"wrdata {prefix}static{code:03d} " + " ".join(columns)]
    spice.run(deck(folder, period, half, static_lines(), control), folder, f"{prefix}static")
    delays, offsets, duty, power, lost = {}, [], [], [], []
    receiver_duty, receiver_swing, receiver_power = [], [], []
    for code in STATIC_CODES:
        steady = edge_table(folder / f"{prefix}static{code:03d}", stop, columns)
        time = steady["time"]
        launches = measure.edges(time, steady["v(rdqs_t)"], reference_level, rising=True)
        arrivals = measure.edges(time, steady["v(cko)"], output_level, rising=True)
        chain = [launches, measure.edges(time, steady["v(ck)"], output_level, rising=True)]
        chain += [measure.edges(time, steady[name], output_level, rising=False) for name in CHAIN]
        chain.append(arrivals)
        delays[code] = chain_delay(chain, period, settled)
        lost.append(lost_pulses(launches, arrivals, delays[code], time[-1]))
        offsets.append(launches[0] - PREAMBLE)
        if code in DUTY_CODES:
            whole = settled + period * np.floor((time[-1] - settled) / period)
            keep = time >= settled
            duty += [duty_error(time, steady[name], output_level, period, settled) for name in ("v(cko)", "v(ckob)")]
            power.append(average_power(time, [steady["i(vsupply_rx)"], steady["i(vsupply_line)"]], vdd, settled, whole))
            receiver_duty += [duty_error(time, steady[name], output_level, period, settled) for name in ("v(ck)", "v(ckb)")]
            receiver_swing += [np.ptp(steady[name][keep]) for name in ("v(ck)", "v(ckb)")]
            receiver_power.append(average_power(time, [steady["i(vsupply_rx)"]], vdd, settled, whole))
    return {"delays": delays, "offset": float(np.mean(offsets)), "duty": worst(duty), "power": max(power),
            "lost": max(lost), "receiver_duty": worst(receiver_duty), "receiver_swing": min(receiver_swing),
            "receiver_power": max(receiver_power)}


def static_summary(prefix, results):
    """Figures that the static runs alone give, with PREFIX on each name."""
    return {f"{prefix}duty_error_ps": results["duty"] / PS,
            f"{prefix}power_mw": results["power"] * 1e3,
            f"{prefix}lost_pulses": results["lost"],
            f"{prefix}receiver_duty_error_ps": results["receiver_duty"] / PS,
            f"{prefix}receiver_swing_v": float(results["receiver_swing"]),
            f"{prefix}receiver_power_mw": results["receiver_power"] * 1e3}


def sweep(folder, prefix, period, half):
    """Delay of every code from one stepped run, checked against static codes."""
    reference_level, output_level, vdd = levels()
    results = static_runs(folder, prefix, period, half)
    static, offset = results["delays"], results["offset"]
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
    figures.update(static_summary(prefix, results))
    figures[f"{prefix}static_error_ps"] = worst([delays[code] - static[code] for code in known]) / PS
    return figures


def static_figures(folder, prefix, period, half):
    """Figures of the five static codes alone: delays, range, the first carry step and duty."""
    results = static_runs(folder, prefix, period, half)
    static = results["delays"]
    figures = {f"{prefix}static_delay{code}_ps": static[code] / PS for code in STATIC_CODES}
    figures[f"{prefix}static_range_ps"] = (static[CODES - 1] - static[0]) / PS
    figures[f"{prefix}static_carry_step_ps"] = (static[UNIT] - static[UNIT - 1]) / PS
    figures.update(static_summary(prefix, results))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--half", action="store_true", help="also sweep with half = 1 at 3.2 GHz")
    parser.add_argument("--static", action="store_true", help="run only the five static codes")
    args = parser.parse_args()
    folder = spice.workdir("delay")
    runs = [("", 156.25 * PS, False)] + ([("half_", 312.5 * PS, True)] if args.half else [])
    figures = {}
    for prefix, period, half in runs:
        figures.update((static_figures if args.static else sweep)(folder, prefix, period, half))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
