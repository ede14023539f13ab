"""Calibration bench: vref at the first vote after cal ties the floating pad to it, and cal_switch's leakage.

benches/calibration.sp runs once with the idle line left at 0 V and once at vddq. With
--gates it runs benches/calibration_gates.sp instead, which measures the integrator gate
capacitance that calibration.sp puts on dq and vref, and with --pad benches/calibration_pad.sp,
which measures cal_switch's load on the pad.
"""

import argparse
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from readslice import measure, sources, spice  # noqa: E402

BENCHES = Path(__file__).resolve().parent
DECK = BENCHES / "calibration.sp"
GATES_DECK = BENCHES / "calibration_gates.sp"
PAD_DECK = BENCHES / "calibration_pad.sp"
PAD_FREQUENCY = 1e9
CELLS = ["vref_gen", "cal_switch", "tx_driver"]
GATES_CELLS = ["bias_gen", "integrator"]

# slice_regs' CAL_WAIT reset value times the word clock: train_seq votes first on the word
# that arrives this long after cal rises
WORD_CLOCK = 1.25e-9
CAL_WAIT = 64
FIRST_VOTE = CAL_WAIT * WORD_CLOCK

START_LEVELS = {"low": "0", "high": "{vddq}"}
COLUMNS = ["time", "v(dq)", "v(vref)", "v(vddq)", "v(cal)", "i(vsense)"]

# Deck timing (calibration.sp)
STOP = 125e-9
RELEASE_SPAN = 40e-9                # after cal falls
SETTLE_TOLERANCE = 1e-3
LEAKAGE_SPAN = (0.5e-9, 1.4e-9)     # line held by the DRAM's driver, cal low

# Gate run (calibration_gates.sp)
GATE_STEP = 0.02
GATE_SPANS = {"dq": (3.9e-9, 5.8e-9), "vref": (5.9e-9, 7.9e-9)}


# Measurement

def cal_rise(time, cal, vdd):
    """Time at which cal crosses vdd/2 upward, which it must do exactly once."""
    rises = measure.edges(time, cal, vdd / 2, rising=True)
    if rises.size != 1:
        raise spice.SimulationError(f"cal rose {rises.size} times, not once")
    return float(rises[0])


def value_at(time, wave, at, name):
    """WAVE at time AT by linear interpolation, failing when AT lies outside the run."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or wave.shape != time.shape or not np.all(np.isfinite(wave)):
        raise spice.SimulationError(f"{name} is missing or not finite")
    if not time[0] <= at <= time[-1]:
        raise spice.SimulationError(f"{name} is not there at {at * 1e9:.3f} ns, the run ends at {time[-1] * 1e9:.3f} ns")
    return float(np.interp(at, time, wave))


def cal_fall(time, cal, vdd):
    """Time at which cal crosses vdd/2 downward, which it must do exactly once."""
    falls = measure.edges(time, cal, vdd / 2, rising=False)
    if falls.size != 1:
        raise spice.SimulationError(f"cal fell {falls.size} times, not once")
    return float(falls[0])


def settle_time(time, error, start, end, tolerance=SETTLE_TOLERANCE):
    """Time from START after which |ERROR| stays within TOLERANCE up to END.

    The error must be inside at END, and the run must reach END.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.size < 2 or time[-1] < end or start >= end:
        raise spice.SimulationError(f"the run does not reach {end * 1e9:.3f} ns")
    inside = (time >= start) & (time <= end)
    if not np.all(np.isfinite(error[inside])):
        raise spice.SimulationError("the error is not finite")
    outside = np.flatnonzero(inside & (np.abs(error) > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= end or last + 1 >= time.size:
        raise spice.SimulationError(f"the error is still beyond {tolerance * 1e3:g} mV at {end * 1e9:.3f} ns")
    # crossing of the tolerance between the last sample outside and the next
    level = np.sign(error[last]) * tolerance
    fraction = (level - error[last]) / (error[last + 1] - error[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def release(table, vdd, span=RELEASE_SPAN):
    """Largest |vref less vddq/2| after cal falls, and its value SPAN later."""
    time = table["time"]
    fall = cal_fall(time, table["v(cal)"], vdd)
    error = table["v(vref)"] - table["v(vddq)"] / 2
    after = time >= fall
    if time[-1] < fall + span or np.count_nonzero(after) < 2:
        raise spice.SimulationError(f"the run ends before {(fall + span) * 1e9:.3f} ns")
    peak = float(np.max(np.abs(error[after & (time <= fall + span)])))
    return peak, value_at(time, error, fall + span, "vref")


def vote_error(table, vdd, wait=FIRST_VOTE):
    """vref less vddq/2, and dq less vref, WAIT after cal rises."""
    time = table["time"]
    vote = cal_rise(time, table["v(cal)"], vdd) + wait
    vref = value_at(time, table["v(vref)"], vote, "vref")
    middle = value_at(time, table["v(vddq)"], vote, "vddq") / 2
    dq = value_at(time, table["v(dq)"], vote, "dq")
    return vref - middle, dq - vref


def span_leakage(time, current, span=LEAKAGE_SPAN):
    """Largest current magnitude through the off switch over SPAN."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= span[0]) & (time <= span[1])
    if time.size == 0 or time[-1] < span[1] or np.count_nonzero(inside) < 2:
        raise spice.SimulationError("the run holds too few points in the leakage span")
    if not np.all(np.isfinite(current[inside])):
        raise spice.SimulationError("the switch current is not finite")
    return float(np.max(np.abs(current[inside])))


def worst(values):
    """(name, value) of the largest magnitude among named values."""
    if not values:
        raise spice.SimulationError("no values to pick the worst from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise spice.SimulationError(f"{name} has no finite value")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])


def step_capacitance(time, stepped, reference, span, step=GATE_STEP):
    """Charge that a voltage step drew from its source over SPAN, less the reference's, over the step.

    ngspice's source current flows into the source's positive node, so charge into the
    circuit is negative.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= span[0]) & (time <= span[1])
    if time.size == 0 or time[0] > span[0] or time[-1] < span[1] or np.count_nonzero(inside) < 3:
        raise spice.SimulationError("the gate run does not cover the step")
    difference = np.asarray(stepped, dtype=float)[inside] - np.asarray(reference, dtype=float)[inside]
    if not np.all(np.isfinite(difference)):
        raise spice.SimulationError("gate currents are not finite")
    charge = -np.trapezoid(difference, time[inside])
    capacitance = charge / step
    if capacitance <= 0:
        raise spice.SimulationError(f"gate capacitance {capacitance:.3g} F is not positive")
    return capacitance


def ac_capacitance(frequency, susceptance_current, at=PAD_FREQUENCY):
    """Capacitance from the imaginary part of a 1 V source's current at frequency AT."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(susceptance_current, dtype=float)
    if frequency.size == 0 or current.shape != frequency.shape or not np.all(np.isfinite(current)):
        raise spice.SimulationError("the ac run holds no finite currents")
    near = np.flatnonzero(np.isclose(frequency, at, rtol=1e-2))
    if near.size == 0:
        raise spice.SimulationError(f"the ac run holds no point at {at:g} Hz")
    capacitance = float(current[near[0]] / (2 * np.pi * frequency[near[0]]))
    if capacitance <= 0:
        raise spice.SimulationError(f"capacitance {capacitance:.3g} F is not positive")
    return capacitance


# Runs

def run_level(folder, level):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "start.spice").write_text(f"* generated by benches/calibration.py: line left at {level}\n"
                                        f".param start_level={START_LEVELS[level]}\n")
    spice.run_deck(DECK, folder, CELLS, top=sources.CHANNEL)
    return read_run(folder / "calibration.txt", f"calibration run, line left {level}")


def read_run(path, name):
    """Columns of a calibration run, which must reach the deck's stop time."""
    table = spice.read(path, COLUMNS)
    spice.reaches(table["time"], STOP, name)
    return table


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_corner():
    corner = spice.corner()
    folder = spice.workdir("calibration")
    with ThreadPoolExecutor(2) as pool:
        jobs = {level: pool.submit(run_level, folder / level, level) for level in START_LEVELS}
        tables = {level: job.result() for level, job in jobs.items()}
    errors, differences, leakages, idle, settling, kicks, recovered = {}, {}, {}, {}, {}, {}, {}
    for level, table in tables.items():
        errors[level], differences[level] = vote_error(table, corner["vdd"])
        rise = cal_rise(table["time"], table["v(cal)"], corner["vdd"])
        settling[level] = settle_time(table["time"], table["v(vref)"] - table["v(vddq)"] / 2, rise,
                                      rise + FIRST_VOTE)
        kicks[level], recovered[level] = release(table, corner["vdd"])
        leakages[level] = span_leakage(table["time"], table["i(vsense)"])
        idle[level] = value_at(table["time"], table["v(vref)"], LEAKAGE_SPAN[1], "vref") \
            - value_at(table["time"], table["v(vddq)"], LEAKAGE_SPAN[1], "vddq") / 2
    error_level, error = worst(errors)
    leakage_level, leakage = worst(leakages)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"corner {spice.corner_name()}: schematic vref_gen, cal_switch and tx_driver on the interposer")
    print(f"# first vote {CAL_WAIT} word clocks after cal rises, worst start level {error_level} for vref, "
          f"{leakage_level} for leakage")
    for level in START_LEVELS:
        print(f"# line left {level}: vref less vddq/2 at the vote {1e3 * errors[level]:+.4f} mV, "
              f"dq less vref {1e3 * differences[level]:+.4f} mV, switch current off {1e6 * leakages[level]:.4f} uA, "
              f"vref less vddq/2 with cal low {1e3 * idle[level]:+.4f} mV, within 1 mV "
              f"{1e9 * settling[level]:.2f} ns after cal rises, {1e3 * kicks[level]:.3f} mV at most after cal falls "
              f"and {1e3 * recovered[level]:+.4f} mV {RELEASE_SPAN * 1e9:g} ns later")
    figures = {"vref_error_mv": 1e3 * error,
               "switch_leakage_ua": 1e6 * leakage,
               "vote_dq_less_vref_mv": 1e3 * max(abs(value) for value in differences.values()),
               "idle_vref_error_mv": 1e3 * max(abs(value) for value in idle.values()),
               "settle_ns": 1e9 * max(settling.values()),
               "release_kick_mv": 1e3 * max(kicks.values()),
               "release_error_mv": 1e3 * max(abs(value) for value in recovered.values()),
               "cpu_seconds": own.ru_utime + own.ru_stime + children_cpu()}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def measure_gates():
    folder = spice.workdir("calibration_gates")
    (folder / "drivers.spice").write_text("* generated by benches/calibration.py\n"
                                          + "\n".join(spice.phase_driver()) + "\n")
    spice.run_deck(GATES_DECK, folder, GATES_CELLS)
    table = spice.read(folder / "gates.txt", ["time", "i(vdq_a)", "i(vdq_b)", "i(vvref_a)", "i(vvref_b)"])
    spice.reaches(table["time"], 8e-9, "gate run")
    print(f"corner {spice.corner_name()}: one schematic integrator's gates on bias_gen, window closed")
    for pin in ("dq", "vref"):
        capacitance = step_capacitance(table["time"], table[f"i(v{pin}_a)"], table[f"i(v{pin}_b)"], GATE_SPANS[pin])
        print(f"{pin}_gate_ff = {1e15 * capacitance:.4g}")


def measure_pad():
    folder = spice.workdir("calibration_pad")
    spice.run_deck(PAD_DECK, folder, ["vref_gen", "cal_switch"])
    table = spice.read(folder / "pad.txt", ["frequency", "low", "middle", "high"])
    print(f"corner {spice.corner_name()}: schematic cal_switch with cal low")
    for level in ("low", "middle", "high"):
        print(f"pad_{level}_ff = {1e15 * ac_capacitance(table['frequency'], table[level]):.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--gates", action="store_true", help="measure one integrator's dq and vref gate capacitance")
    parser.add_argument("--pad", action="store_true", help="measure cal_switch's capacitance on the pad with cal low")
    arguments = parser.parse_args()
    if arguments.gates:
        measure_gates()
    elif arguments.pad:
        measure_pad()
    else:
        measure_corner()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)
