"""Strobe path bench: strobe_rx, clock_select and delay_line over every code.

The strobe pins are driven from 0 to vddq with 20 ps edges through 40 ohm. clock_select
passes ck and ckb (cal low) as cks and cksb into the line. cko and ckob each carry 2 fF
for the divider's clock inputs, and ck, ckb, cko and ckob carry the 4 fF wire estimates of
circuits/read_slice.sp. The code, en, cal and half pins are driven through 300 ohm. The
local clock lck and its complement lckb each come through the blocks bench's clock buffer
and carry 4 fF of wire. In the static runs they toggle with a period of 9/8 strobe
periods, so their edges cross the strobe's, and in the stepped and idle runs they sit
static.

Three runs first hold codes 0, 128 and 255 static for ten strobe periods after the
supplies ramp from 0 V (--static adds codes 31 and 32). Each static delay is summed hop by
hop along rdqs_t, ck, cks, every second node of the line and cko from their settled edges,
so a first pulse lost after the preamble cannot add a period to it. The static delays set
the schedule of the stepped run and check it, and codes 0, 128 and 255 give the duty error
of cko and ckob and the power of the three blocks. One transient then steps through all
256 codes in order. A code that moves no thermometer unit changes only the loads near the
end of the line, so it is applied 0.95 periods before its measured edge arrives and held
one period. A code that moves a unit is applied just after the previous measured edge and
measured on the first edge launched 250 ps after it, since at ss a new unit is not settled
60 ps after its change. Each measured edge must arrive within a quarter period of the
static estimate, so a lost edge fails the run. The run's tail covers the longest static
delay.

lost_pulses comes from the idle state. Each of the codes 31, 63, ..., 255, the heaviest
code of each unit count, starts from the operating point with the supplies up, en low and
the strobe static with rdqs_t low, where every load sits after a long idle. en rises at 20
ps, the strobe toggles from 200 ps for four periods and then stays static, and the run
ends a period after the estimated delay of the last pulse. lost_pulses is the largest
number of those pulses that never reached cko, idle_first_pulse_ps the narrowest first
high pulse of cko, and idle_drift_mv the largest excursion of any load node of the line
before the strobe starts, which must stay within 1 mV to show that the run began at the DC
state.

The local run passes lck and lckb (cal high) at code 0 with the strobe static, for six
periods of 6.4 GHz from the supply ramp, and measures the last three. local_duty_error_ps
is the worst high time less half a period of cks and cksb there, local_line_duty_error_ps
the same of cko and ckob, local_clock_duty_error_ps that of lck and lckb themselves, and
local_lost_pulses the lck pulses that never reached cko. select_delay_ps is the mean delay
from ck and ckb to cks and cksb over both edges at codes 0, 128 and 255,
select_duty_error_ps the worst duty error of cks and cksb there, and select_coupling_ps
the largest spread of those hop delays over the settled edges of one output and direction,
which lck's crossing edges would widen.

Run with --half to add the sweep and the idle runs at 3.2 GHz with half = 1, and with
--static to run only the five static codes and the idle runs. duty_error_ps is the worst
high time less half a period of cko and ckob, and power_mw the largest power of the three
blocks, over codes 0, 128 and 255. select_power_mw is clock_select's share, with lck
running. receiver_duty_error_ps, receiver_swing_v and receiver_power_mw are the same for
strobe_rx alone, on ck and ckb. cpu_seconds is the CPU time of the bench's ngspice runs.
"""

import argparse
import re
import resource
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
# line30, the first bit node, switches up to 112 ps before cko rises (ss, wire = 2)
FOLLOW = 0.95
SETTLE = 250 * PS
ESTIMATE_TOLERANCE = 0.25
PREAMBLE = 300 * PS
RAMP = 50 * PS
STATIC_PERIODS = 10
STATIC_SKIP = 6
# even nodes of the line between the strobe and cko, each hop shorter than a period
CHAIN = [f"v(xline.line{node})" for node in range(2, 35, 2)]
PIN_OHMS = 300
# idle: one code of each unit count with every bit on, the heaviest codes
IDLE_CODES = tuple(UNIT * units + UNIT - 1 for units in range(CODES // UNIT))
IDLE_EXIT = 20 * PS
IDLE_PREAMBLE = 200 * PS
IDLE_PULSES = 4
DRIFT_LIMIT = 1e-3
OP_SHUNT = 1e12
CELLS = ["strobe_rx", "clock_select", "delay_line"]
DIVIDER_LOAD = "2f"
WIRE_LOAD = "{4f*wire*cscale}"
# lck's period in the static runs, so that its edges cross the strobe's
CROSSING_PERIODS = 9 / 8
LOCAL_CODE = 0
LOCAL_PULSES = 6
LOCAL_SKIP = 3
LOCAL_START = 100 * PS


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


def lost_pulses(launches, arrivals, pulses):
    """Strobe pulses that never reached the output, when every pulse had time to arrive.

    launches are the strobe's rising edges and arrivals the output's, both after the
    strobe started. An output edge without its own pulse fails, since a pulse count that
    an extra edge makes up for would pass a lost pulse.
    """
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    if launches.size != pulses:
        raise ValueError(f"{launches.size} strobe pulses, the run gives {pulses}")
    found = arrivals[arrivals > launches[0]]
    if found.size > pulses:
        raise ValueError(f"{found.size} output edges for {pulses} strobe pulses")
    return int(pulses - found.size)


def drift(time, waves, stop):
    """Largest excursion of any wave from its value at time 0, up to stop, in volts."""
    time = measure._time(time)
    keep = time <= stop
    if keep.sum() < 2 or not waves:
        raise ValueError("no load nodes or no samples before the first pulse")
    return float(max(np.max(np.abs(measure._waveform("load", wave, time)[keep] - wave[0])) for wave in waves))


def first_high(time, wave, level, start):
    """Width of the first high pulse of wave after start."""
    rises = measure.edges(time, wave, level, rising=True)
    falls = measure.edges(time, wave, level, rising=False)
    rises = rises[rises > start]
    if rises.size == 0:
        raise ValueError("no rising edge after start")
    later = falls[falls > rises[0]]
    if later.size == 0:
        raise ValueError("the first pulse never falls")
    return float(later[0] - rises[0])


def netlist_text(path, depth=0):
    """Text of a netlist with its .include files in place."""
    path = Path(path)
    if depth > 5:
        raise ValueError(f"includes nest too deep at {path}")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match:
            included = Path(match.group(1).strip("'\""))
            lines.append(netlist_text(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def load_nodes(netlist):
    """Names of the delay line's load nets in a cell netlist, each once."""
    text = netlist_text(netlist)
    match = re.search(r"^\.subckt\s+delay_line\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no delay_line subcircuit in {netlist}")
    names = sorted(set(re.findall(r"\b(load_\w+)", match.group(1))))
    if not names:
        raise ValueError(f"delay_line in {netlist} has no load_ nets")
    return names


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


def hop_delays(launches, arrivals, settled, period):
    """Delay of each output edge after settled from the last input edge before it.

    launches and arrivals are edges of one direction at a gate's input and output. An
    output edge more than half a period after its input edge, or without one, fails, since
    it would pair with the wrong input edge.
    """
    period = measure._scalar("period", period)
    launches = np.asarray(launches, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    arrivals = arrivals[arrivals >= settled]
    if arrivals.size < 2:
        raise ValueError("fewer than two settled output edges")
    delays = []
    for arrival in arrivals:
        before = launches[launches < arrival]
        if before.size == 0 or arrival - before[-1] >= period / 2:
            raise ValueError(f"output edge at {arrival:.4g} s has no input edge within half a period")
        delays.append(arrival - before[-1])
    return np.array(delays)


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


def strobe_sources(start, period, pulses=None):
    """rdqs_t and rdqs_c sources, static with rdqs_t low until start, then toggling.

    With pulses given, the strobe stops after that many periods and stays as it started.
    """
    if pulses is None:
        rise_width = period / 2 - EDGE
        return [f"vstrobe_t source_t 0 pulse(0 {{vddq}} {start} {EDGE} {EDGE} {rise_width} {period})",
                f"vstrobe_c source_c 0 pulse({{vddq}} 0 {start} {EDGE} {EDGE} {rise_width} {period})"]
    times = start + EDGE / 2 + period / 2 * np.arange(2 * pulses)
    high = [(time, "{vddq}" if index % 2 == 0 else 0.0) for index, time in enumerate(times)]
    low = [(time, 0.0 if index % 2 == 0 else "{vddq}") for index, time in enumerate(times)]
    return [f"vstrobe_t source_t 0 {spice.edge_pwl(high, 0.0, EDGE)}",
            f"vstrobe_c source_c 0 {spice.edge_pwl(low, '{vddq}', EDGE)}"]


def local_sources(period, crossing):
    """lck and lckb through the clock buffer: toggling on, or LOCAL_PULSES periods from LOCAL_START."""
    lines = spice.phase_driver()
    if crossing:
        local_period = CROSSING_PERIODS * period
        high = local_period / 2 - EDGE
        lines += [f"vlocal local_source 0 pulse(0 {{vdd}} {PREAMBLE} {EDGE} {EDGE} {high} {local_period})",
                  f"vlocal_b local_b_source 0 pulse({{vdd}} 0 {PREAMBLE} {EDGE} {EDGE} {high} {local_period})"]
    else:
        times = LOCAL_START + EDGE / 2 + period / 2 * np.arange(2 * LOCAL_PULSES)
        high = [(time, "{vdd}" if index % 2 == 0 else 0.0) for index, time in enumerate(times)]
        low = [(time, 0.0 if index % 2 == 0 else "{vdd}") for index, time in enumerate(times)]
        lines += [f"vlocal local_source 0 {spice.edge_pwl(high, 0.0, EDGE)}",
                  f"vlocal_b local_b_source 0 {spice.edge_pwl(low, '{vdd}', EDGE)}"]
    return lines + ["xlocal local_source lck supply_clock 0 phase_driver",
                    "xlocal_b local_b_source lckb supply_clock 0 phase_driver",
                    f"vsupply_clock supply_clock 0 pwl(0 0 {RAMP} {{vdd}})"]


def deck(folder, period, half, code_lines, control, idle=False, clock=None):
    """Deck of strobe_rx, clock_select and delay_line.

    idle starts from the operating point with the supplies up and en low, and the strobe
    gives IDLE_PULSES periods. Otherwise the supplies ramp from 0 V and the strobe runs on.
    clock "crossing" runs lck and lckb on with cal low, "local" sets cal high and gives
    LOCAL_PULSES of lck and lckb with the strobe static, and None holds lck low and lckb high.
    """
    vdd = spice.corner()["vdd"]
    if clock is None:
        local = ["* local clock static, lck low", "vlocal lck 0 0", "vlocal_b lckb 0 {vdd}"]
    elif clock in ("crossing", "local"):
        local = [f"* local clock through the clock buffer{', crossing the strobe' if clock == 'crossing' else ''}",
                 *local_sources(period, clock == "crossing")]
    else:
        raise ValueError(f"unknown clock {clock}")
    if idle:
        start = IDLE_PREAMBLE
        power = ["* supplies up and en low: the operating point is the idle state",
                 *[f"vsupply_{name} supply_{name} 0 {{vdd}}" for name in ("rx", "select", "line")],
                 f"* the operating point at ss needs {OP_SHUNT:g} ohm from every node, under 1 pA a node",
                 f".option rshunt={OP_SHUNT:g}"]
        enable = f"venable enable_source 0 pwl(0 0 {IDLE_EXIT} 0 {IDLE_EXIT + EDGE} {{vdd}})"
    else:
        start = PREAMBLE
        power = ["* supplies ramp from 0 V, whose operating point is trivial",
                 *[f"vsupply_{name} supply_{name} 0 pwl(0 0 {RAMP} {{vdd}})" for name in ("rx", "select", "line")]]
        enable = f"venable enable_source 0 pwl(0 0 {RAMP} {{vdd}})"
    if clock == "local":
        strobe = ["* strobe static, rdqs_t low", "vstrobe_t source_t 0 0", "vstrobe_c source_c 0 {vddq}"]
    else:
        strobe = ["* strobe static, rdqs_t low, for the preamble, then 20 ps edges through 40 ohm",
                  *strobe_sources(start, period, IDLE_PULSES if idle else None)]
    lines = [
        "* strobe path bench",
        f".include {spice.header(folder)}",
        f".include {spice.netlist(folder, CELLS)}",
        *power,
        *strobe,
        f"rstrobe_t source_t rdqs_t {SOURCE_OHMS}",
        f"rstrobe_c source_c rdqs_c {SOURCE_OHMS}",
        f"* control pins through {PIN_OHMS} ohm",
        enable,
        f"renable enable_source en {PIN_OHMS}",
        f"vhalf half_source 0 {vdd * int(half)}",
        f"rhalf half_source half {PIN_OHMS}",
        f"vcal cal_source 0 {vdd * int(clock == 'local')}",
        f"rcal cal_source cal {PIN_OHMS}",
        *code_lines,
        *local,
        "xreceiver supply_rx 0 rdqs_t rdqs_c en ck ckb strobe_rx",
        "xselect supply_select 0 ck ckb lck lckb cal cks cksb clock_select",
        "xline supply_line 0 cks cksb " + " ".join(f"code{b}" for b in range(8)) + " half cko ckob delay_line",
        "* divider clock inputs, 2 fF each, and the wire estimates of read_slice.sp",
        f"cwire_ck ck 0 {WIRE_LOAD}",
        f"cwire_ckb ckb 0 {WIRE_LOAD}",
        f"cwire_lck lck 0 {WIRE_LOAD}",
        f"cwire_lckb lckb 0 {WIRE_LOAD}",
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


def static_runs(folder, prefix, period, half, codes=DUTY_CODES):
    """Steady delays of the static codes, and duty, power and swing figures of DUTY_CODES.

    The delay is summed along the chain rdqs_t, ck, cks, every second node of the line and
    cko, because the first strobe pulse after the preamble can die in a heavily loaded line.
    The receiver's figures are taken on ck and ckb, its swing as the smallest peak-to-peak
    of the two, and clock_select's on cks and cksb, with lck and lckb crossing the strobe.
    """
    reference_level, output_level, vdd = levels()
    stop = PREAMBLE + STATIC_PERIODS * period
    settled = PREAMBLE + STATIC_SKIP * period
    columns = ["v(rdqs_t)", "v(ck)", "v(ckb)", "v(cks)", "v(cksb)", *CHAIN, "v(cko)", "v(ckob)",
               "i(vsupply_rx)", "i(vsupply_select)", "i(vsupply_line)"]
    supplies = ["i(vsupply_rx)", "i(vsupply_select)", "i(vsupply_line)"]
    control = []
    for code in codes:
        control += [f"alterparam bit{b}={value}" for b, value in enumerate(bits(code))]
        control += ["reset", f"tran 1p {stop:.6e} 0 1p", f"wrdata {prefix}static{code:03d} " + " ".join(columns)]
    spice.run(deck(folder, period, half, static_lines(), control, clock="crossing"), folder, f"{prefix}static")
    delays, offsets, duty, power = {}, [], [], []
    receiver_duty, receiver_swing, receiver_power = [], [], []
    select_duty, select_power, select_hops, select_spread = [], [], [], []
    for code in codes:
        steady = edge_table(folder / f"{prefix}static{code:03d}", stop, columns)
        time = steady["time"]
        launches = measure.edges(time, steady["v(rdqs_t)"], reference_level, rising=True)
        arrivals = measure.edges(time, steady["v(cko)"], output_level, rising=True)
        chain = [launches, measure.edges(time, steady["v(ck)"], output_level, rising=True),
                 measure.edges(time, steady["v(cks)"], output_level, rising=True)]
        chain += [measure.edges(time, steady[name], output_level, rising=False) for name in CHAIN]
        chain.append(arrivals)
        delays[code] = chain_delay(chain, period, settled)
        offsets.append(launches[0] - PREAMBLE)
        if code in DUTY_CODES:
            whole = settled + period * np.floor((time[-1] - settled) / period)
            keep = time >= settled
            duty += [duty_error(time, steady[name], output_level, period, settled) for name in ("v(cko)", "v(ckob)")]
            power.append(average_power(time, [steady[name] for name in supplies], vdd, settled, whole))
            receiver_duty += [duty_error(time, steady[name], output_level, period, settled) for name in ("v(ck)", "v(ckb)")]
            receiver_swing += [np.ptp(steady[name][keep]) for name in ("v(ck)", "v(ckb)")]
            receiver_power.append(average_power(time, [steady["i(vsupply_rx)"]], vdd, settled, whole))
            select_duty += [duty_error(time, steady[name], output_level, period, settled) for name in ("v(cks)", "v(cksb)")]
            select_power.append(average_power(time, [steady["i(vsupply_select)"]], vdd, settled, whole))
            for source, output in (("v(ck)", "v(cks)"), ("v(ckb)", "v(cksb)")):
                for rising in (True, False):
                    hops = hop_delays(measure.edges(time, steady[source], output_level, rising=rising),
                                      measure.edges(time, steady[output], output_level, rising=rising),
                                      settled, period)
                    select_hops += list(hops)
                    select_spread.append(np.ptp(hops))
    return {"delays": delays, "offset": float(np.mean(offsets)), "duty": worst(duty), "power": max(power),
            "receiver_duty": worst(receiver_duty), "receiver_swing": min(receiver_swing),
            "receiver_power": max(receiver_power), "select_duty": worst(select_duty),
            "select_power": max(select_power), "select_delay": float(np.mean(select_hops)),
            "select_coupling": float(max(select_spread))}


def local_figures(folder, prefix, period, half, estimate):
    """Figures of the local clock passed by clock_select at LOCAL_CODE, with PREFIX.

    The run ends estimate plus a period after the last lck pulse, so every pulse has had
    time to reach cko, and a pulse still in flight counts as lost.
    """
    reference_level, output_level, vdd = levels()
    stop = LOCAL_START + LOCAL_PULSES * period + estimate + period
    settled = LOCAL_START + LOCAL_SKIP * period
    columns = ["v(lck)", "v(lckb)", "v(cks)", "v(cksb)", "v(cko)", "v(ckob)"]
    static = [f"vcode{b} code{b} 0 {vdd * value}" for b, value in enumerate(bits(LOCAL_CODE))]
    control = [f"tran 1p {stop:.6e} 0 1p", f"wrdata {prefix}local " + " ".join(columns)]
    spice.run(deck(folder, period, half, static, control, clock="local"), folder, f"{prefix}local")
    table = edge_table(folder / f"{prefix}local", stop, columns)
    time = table["time"]
    def duty(names, start):
        return worst([duty_error(time, table[name], output_level, period, start) for name in names])
    hops = []
    for source, output in (("v(lck)", "v(cks)"), ("v(lckb)", "v(cksb)")):
        for rising in (True, False):
            hops += list(hop_delays(measure.edges(time, table[source], output_level, rising=rising),
                                    measure.edges(time, table[output], output_level, rising=rising),
                                    settled, period))
    launches = measure.edges(time, table["v(lck)"], output_level, rising=True)
    arrivals = measure.edges(time, table["v(cko)"], output_level, rising=True)
    return {f"{prefix}local_duty_error_ps": duty(("v(cks)", "v(cksb)"), settled) / PS,
            f"{prefix}local_line_duty_error_ps": duty(("v(cko)", "v(ckob)"), settled + estimate) / PS,
            f"{prefix}local_clock_duty_error_ps": duty(("v(lck)", "v(lckb)"), settled) / PS,
            f"{prefix}local_select_delay_ps": float(np.mean(hops)) / PS,
            f"{prefix}local_lost_pulses": lost_pulses(launches, arrivals, LOCAL_PULSES)}


def idle_runs(folder, prefix, period, half, bounds):
    """Lost pulses, drift and first output pulse of IDLE_CODES started from the idle state.

    Each run starts from the operating point with the supplies up, en low and the strobe
    static with rdqs_t low, which is where every load sits after a long idle. en rises at
    IDLE_EXIT, the strobe toggles from IDLE_PREAMBLE for IDLE_PULSES periods and then stays
    static again, and the run ends bounds[code] after the last launch. Every pulse must then
    have reached cko, so a pulse still in flight counts as lost, never as passed. drift is
    the largest excursion of any load node of the line from its operating point before the
    strobe starts, which shows that the run began at the DC state.
    """
    reference_level, output_level, vdd = levels()
    loads = load_nodes(spice.netlist(folder, CELLS))
    load_columns = [f"v(xline.{name})" for name in loads]
    columns = ["v(rdqs_t)", "v(cko)", *load_columns]
    stops = {code: IDLE_PREAMBLE + IDLE_PULSES * period + bounds[code] for code in IDLE_CODES}
    control = []
    for code in IDLE_CODES:
        control += [f"alterparam bit{b}={value}" for b, value in enumerate(bits(code))]
        control += ["reset", f"tran 1p {stops[code]:.6e} 0 1p", f"wrdata {prefix}idle{code:03d} " + " ".join(columns)]
    spice.run(deck(folder, period, half, static_lines(), control, idle=True), folder, f"{prefix}idle")
    lost, drifts, first = [], [], []
    for code in IDLE_CODES:
        table = edge_table(folder / f"{prefix}idle{code:03d}", stops[code], columns)
        time = table["time"]
        launches = measure.edges(time, table["v(rdqs_t)"], reference_level, rising=True)
        arrivals = measure.edges(time, table["v(cko)"], output_level, rising=True)
        lost.append(lost_pulses(launches, arrivals, IDLE_PULSES))
        drifts.append(drift(time, [table[name] for name in load_columns], IDLE_PREAMBLE))
        if arrivals.size:
            first.append(first_high(time, table["v(cko)"], output_level, launches[0]))
    worst_drift = max(drifts)
    if worst_drift > DRIFT_LIMIT:
        raise ValueError(f"a load node drifted {worst_drift * 1e3:.3g} mV before the first pulse, "
                         f"over {DRIFT_LIMIT * 1e3:g} mV, so the run did not start from the DC state")
    if not first:
        raise ValueError("no code passed a pulse from the idle state")
    return {"lost": max(lost), "drift": worst_drift, "first": min(first)}


def static_summary(prefix, results):
    """Figures that the static runs alone give, with PREFIX on each name."""
    return {f"{prefix}duty_error_ps": results["duty"] / PS,
            f"{prefix}power_mw": results["power"] * 1e3,
            f"{prefix}receiver_duty_error_ps": results["receiver_duty"] / PS,
            f"{prefix}receiver_swing_v": float(results["receiver_swing"]),
            f"{prefix}receiver_power_mw": results["receiver_power"] * 1e3,
            f"{prefix}select_duty_error_ps": results["select_duty"] / PS,
            f"{prefix}select_delay_ps": results["select_delay"] / PS,
            f"{prefix}select_coupling_ps": results["select_coupling"] / PS,
            f"{prefix}select_power_mw": results["select_power"] * 1e3}


def idle_figures(folder, prefix, period, half, estimate):
    """Idle-state figures with PREFIX, each run ending a period after its estimated delay."""
    results = idle_runs(folder, prefix, period, half, {code: estimate(code) + period for code in IDLE_CODES})
    return {f"{prefix}lost_pulses": results["lost"],
            f"{prefix}idle_drift_mv": results["drift"] * 1e3,
            f"{prefix}idle_first_pulse_ps": results["first"] / PS}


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
    figures.update(idle_figures(folder, prefix, period, half, estimate))
    if not half:
        figures.update(local_figures(folder, prefix, period, half, static[0]))
    return figures


def static_figures(folder, prefix, period, half):
    """Figures of the five static codes alone: delays, range, the first carry step and duty."""
    results = static_runs(folder, prefix, period, half, STATIC_CODES)
    static = results["delays"]
    figures = {f"{prefix}static_delay{code}_ps": static[code] / PS for code in STATIC_CODES}
    figures[f"{prefix}static_range_ps"] = (static[CODES - 1] - static[0]) / PS
    figures[f"{prefix}static_carry_step_ps"] = (static[UNIT] - static[UNIT - 1]) / PS
    figures.update(static_summary(prefix, results))
    known = sorted(static)
    def estimate(code):
        return float(np.interp(code, known, [static[code] for code in known]))
    figures.update(idle_figures(folder, prefix, period, half, estimate))
    if not half:
        figures.update(local_figures(folder, prefix, period, half, static[0]))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--half", action="store_true", help="also sweep with half = 1 at 3.2 GHz")
    parser.add_argument("--static", action="store_true", help="run only the five static codes")
    args = parser.parse_args()
    folder = spice.workdir("delay")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    runs = [("", 156.25 * PS, False)] + ([("half_", 312.5 * PS, True)] if args.half else [])
    figures = {}
    for prefix, period, half in runs:
        figures.update((static_figures if args.static else sweep)(folder, prefix, period, half))
    figures["cpu_seconds"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        sys.exit(1)
