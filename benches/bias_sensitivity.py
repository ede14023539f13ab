"""Tail current shift for one sigma of delvtrand on one bias_gen device at a time.

Each case is bias_gen with its real switched capacitor, clocked at 6.4 GHz through a copy of
the divider's output buffer on the slice's 4 fF lck wire as in benches/blocks.py, feeding the
tail of one integrator without mismatch.
The integrator's window stays closed and dq sits at vref, so its tail current is the one that
the tail carries in every window. The nominal case has no shift. Every other case shifts one
bias_gen device by delvtrand = 30 mV/sqrt(fins), one sigma of the mismatch model, and the tail
current averaged over whole lck periods, once settled, is compared with the nominal case's.
With --draws, further cases draw every bias_gen device at once from the seeds of
benches/slicer_offset.py, so that the sum of the single shifts can be checked against them.

With --lck-drives the bench runs only the unshifted case, once with lck from the buffer and
once from two kit inverters of 2 and 3 fins on the same wire, as benches/lane.py drives it,
and fails when the two tail currents differ by more than LCK_AGREEMENT.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from readslice import spice  # noqa: E402
from integrator_mismatch import CLOCK_EDGE, CLOCK_PERIOD, devices, shifted  # noqa: E402
from slicer_offset import contributions, predicted, sensitivity_arguments, sigma  # noqa: E402

ENABLE_AT = 0.2e-9
PERIODS = 16                    # lck periods in each of the two averages
STOP = 9e-9
SETTLED = 0.002                 # largest change of the mean between the two averages
TAIL = "@n.xi.ntail_drain_end[ids]"
PROBES = ["v(pbias)", TAIL, "i(vbias)"]
LCK_AGREEMENT = 1.0             # percent between the two lck drives
WEAK_DRIVER = spice.inverter_pair("weak_driver", 2, 3)
LCK_DRIVERS = {"buffer": "phase_driver", "weak": "weak_driver"}


# Measurement

def period_mean(time, signal, stop, periods, period):
    """Time average of SIGNAL over PERIODS whole periods that end at STOP."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise ValueError("time and signal must pair up and be finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    start = stop - periods * period
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"{periods} periods before {stop:.4g} s lie outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, signal), points) / (stop - start))


def settled_mean(time, signal, stop, periods, period, tolerance):
    """Mean over the last PERIODS periods, failing when it moved by more than TOLERANCE
    (a fraction) from the mean of the PERIODS periods before."""
    last = period_mean(time, signal, stop, periods, period)
    before = period_mean(time, signal, stop - periods * period, periods, period)
    if last == 0 or abs(last - before) > tolerance * abs(last):
        raise ValueError(f"not settled: mean {last:.6g} after {before:.6g}")
    return last


def percent_shifts(currents, nominal_name="nominal"):
    """Shift of each case's current from the nominal case in percent, and their root sum of squares."""
    if nominal_name not in currents:
        raise ValueError("no nominal case")
    nominal = currents[nominal_name]
    if not np.isfinite(nominal) or nominal == 0:
        raise ValueError(f"nominal current {nominal} is not usable")
    relative = {name: 100.0 * value / nominal for name, value in currents.items() if name != nominal_name}
    return contributions(relative, 100.0)


def drive_difference(buffered, weak):
    """Tail current with the weak lck drive against the buffered one, in percent."""
    if not (np.isfinite(buffered) and np.isfinite(weak)) or buffered == 0:
        raise ValueError(f"tail currents {buffered} and {weak} are not usable")
    return 100.0 * (weak / buffered - 1)


# Deck

def deck(folder, corner, bias_text, drive="buffer"):
    """Deck of one case: bias_gen from BIAS_TEXT (subcircuit bias_case) and one integrator's tail."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    cell_file = Path(folder) / "bias_case.spice"
    cell_file.write_text(bias_text)
    enable = spice.edge_pwl([(ENABLE_AT, vdd)], 0.0, 20e-12)
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    lines = ["* bias_gen sensitivity: one case", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['vref_gen', 'integrator'])}",
             f".include {cell_file}"] + WEAK_DRIVER + spice.phase_driver() + [
             "vdd vdd 0 {vdd}", "vbias vdd_bias 0 {vdd}", "vddq vddq 0 {vddq}", "vdrive supply 0 {vdd}",
             f"ven enable_source 0 {enable}", "ren enable_source en 200", "rhalf half 0 200",
             f"vlck lck_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.6e})",
             f"xlck lck_source lck supply 0 {LCK_DRIVERS[drive]}", "cw_lck lck 0 {4f*wire*cscale}",
             "* window closed and outputs dumped, dq at vref",
             "xwindow supply win_b supply 0 phase_driver", "xdump supply dump supply 0 phase_driver",
             f"vdq dq_source 0 {vddq / 2:.6g}", "rdq dq_source dq 40",
             "xb vdd_bias 0 en lck pbias nbias bias_case",
             "xr vddq 0 vref 0 vref_gen",
             "xi vdd 0 dq vref win_b dump half pbias outp outn integrator",
             ".option noopiter", ".control", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(PROBES), f"tran 1p {STOP:.6e}",
             "wrdata result.txt " + " ".join(PROBES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(corner, bias_text, name, shifts, run_name, drive="buffer"):
    """Settled tail current, pbias and bias_gen supply current of one case."""
    folder = spice.workdir(f"{run_name}/{name}")
    spice.run(deck(folder, corner, shifted(bias_text, "bias_case", shifts), drive), folder, "sensitivity",
              timeout=3600)
    data = spice.read(folder / "result.txt", PROBES)
    spice.reaches(data["time"], STOP, f"case {name}")
    time = data["time"]
    try:
        return {"tail": settled_mean(time, data[TAIL], STOP, PERIODS, CLOCK_PERIOD, SETTLED),
                "pbias": period_mean(time, data["v(pbias)"], STOP, PERIODS, CLOCK_PERIOD),
                "supply": -period_mean(time, data["i(vbias)"], STOP, PERIODS, CLOCK_PERIOD)}
    except ValueError as error:
        raise spice.SimulationError(f"case {name}: {error}") from error


def lck_drives_option():
    """True when --lck-drives is given, which is taken out of the arguments."""
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--lck-drives", action="store_true")
    known, rest = parser.parse_known_args()
    sys.argv[1:] = rest
    return known.lck_drives


def compare_drives(args, bias_text, corner):
    """Unshifted tail current with each lck drive, failing when they differ by more than LCK_AGREEMENT."""
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(LCK_DRIVERS, pool.map(
            lambda drive: run_case(corner, bias_text, f"lck_{drive}_wire{corner['wire']:g}", {}, args.name, drive),
            LCK_DRIVERS)))
    difference = drive_difference(results["buffer"]["tail"], results["weak"]["tail"])
    print(f"corner {spice.corner_name()}, wire {corner['wire']:g}, schematic, bias_gen {args.bias_gen.name}")
    for drive, result in results.items():
        print(f"tail_current_{drive}_ua = {1e6 * abs(result['tail']):.4f}  pbias {result['pbias']:.4f} V")
    print(f"lck_drive_difference_pct = {difference:+.3f}")
    if abs(difference) > LCK_AGREEMENT:
        print(f"the tail current moves by more than {LCK_AGREEMENT} % with lck's drive", file=sys.stderr)
        return 1
    return 0


def main():
    drives = lck_drives_option()
    args, bias_text, chosen, all_cases = sensitivity_arguments(__doc__, "bias_gen", 3, "bias_sensitivity")
    corner = spice.corner()
    if drives:
        if chosen or args.draws:
            raise ValueError("--lck-drives runs the unshifted case only")
        return compare_drives(args, bias_text, corner)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip([name for name, _ in all_cases],
                           pool.map(lambda case: run_case(corner, bias_text, case[0], case[1], args.name), all_cases)))
    found = [entry for entry in devices(bias_text) if chosen is None or entry[1] in chosen]
    sigmas = {device: sigma(fins) for _, device, fins in found}
    single = {name: results[name]["tail"] for name in ["nominal"] + list(sigmas)}
    shifts, total = percent_shifts(single)
    folder = spice.workdir(args.name)
    rows = sorted(found, key=lambda entry: -abs(shifts[entry[1]]))
    with open(folder / "sensitivity.csv", "w") as handle:
        handle.write("device,fins,sigma_mv,tail_shift_pct\n")
        for _, device, fins in rows:
            handle.write(f"{device},{fins},{1e3 * sigmas[device]:.3f},{shifts[device]:.4f}\n")
    nominal = results["nominal"]
    print(f"corner {spice.corner_name()}, schematic, bias_gen {args.bias_gen.name}, tail current shift for one sigma of each device")
    print(f"tail_current_ua = {1e6 * abs(nominal['tail']):.4g}")
    print(f"pbias_v = {nominal['pbias']:.4f}")
    print(f"bias_power_uw = {1e6 * corner['vdd'] * nominal['supply']:.4g}")
    for _, device, fins in rows:
        print(f"  {device:22s} {fins:3d} fins  sigma {1e3 * sigmas[device]:5.2f} mV  shift {shifts[device]:+7.3f} %")
    print(f"tail_sigma_sum_pct = {total:.3f}")
    if args.draws:
        drawn = all_cases[len(all_cases) - args.draws:]
        measured = np.array([100.0 * (results[name]["tail"] / nominal["tail"] - 1) for name, _ in drawn])
        expected = np.array([predicted(draw, shifts, sigmas) for _, draw in drawn])
        for (name, _), value, guess in zip(drawn, measured, expected):
            print(f"  {name}: tail shift {value:+.3f} %, sum of single shifts {guess:+.3f} %")
        if measured.size > 1:
            print(f"draws_sigma_pct = {np.std(measured, ddof=1):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"bias sensitivity failed: {error}", file=sys.stderr)
        sys.exit(2)
