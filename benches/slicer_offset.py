"""Slicer offset by device: trip shift for one sigma of delvtrand on one slicer device at a time.

Each case is one integrator without mismatch and one slicer, decided on the integrator's
held outputs as in benches/integrator_mismatch.py: four pairs share one bias_gen and one set
of window, dump and sclk drivers, and q and qb carry the lane's loads. The nominal case has
no shift. Every other case shifts one slicer device by delvtrand = 30 mV/sqrt(fins), one
sigma of the mismatch model. With --draws, further cases shift every slicer device at once
from fixed seeds, so that the sum of the single-device shifts can be checked against them.

Each case has its own dq source. A run steps dq through LEVELS_PER_RUN window averages that
span the case's bracket, and the next run splits the bracket where q flipped. The trip is
the midpoint of the held differences at the last decision of 0 and the first of 1, read at
sclk's rise, so it is the slicer's offset at its own input whatever the integrator's gain.
q is read after sclk has fallen, because a decision from under 1 mV takes about as long
as the half UI after sclk's rise. Three runs leave a bracket of 0.39 mV of dq.

The contributions add as a root sum of squares only while the trip moves in proportion to
each shift. The draws show how far that holds.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from readslice import measure, spice  # noqa: E402
from integrator_mismatch import (CYCLE, DATA_EDGE, DRIVER, PAIRS_PER_BIAS, SIGMA_ONE_FIN,  # noqa: E402
                                 UI, bias_group, devices, flip, shifted, sources)

FIRST_WINDOW = 3e-9
FIRST_SEED = 5000
SPAN = 0.1                  # first bracket of dq less vref
LEVELS_PER_RUN = 9          # bracket ends included, so each run divides it by 8
RUNS = 3
# q is read after sclk falls, so a slow decision near the trip counts as made
READ = 2.5 * UI
LOAD_Q = "{(2f*wire+0.2f)*cscale}"
LOAD_QB = "{0.15f*wire*cscale}"


# Cases

def sigma(fins):
    return SIGMA_ONE_FIN / np.sqrt(fins)


def cases(text, draws, chosen=None):
    """Names and delvtrand shifts of the nominal case, each device (or each CHOSEN one) at one
    sigma, and DRAWS draws of every device."""
    found = devices(text)
    if chosen is not None and set(chosen) - {device for _, device, _ in found}:
        raise ValueError(f"no devices named {sorted(set(chosen) - {device for _, device, _ in found})}")
    result = [("nominal", {})]
    result += [(device, {device: sigma(fins)}) for _, device, fins in found if chosen is None or device in chosen]
    for draw in range(draws):
        rng = np.random.default_rng(FIRST_SEED + draw)
        result.append((f"draw{FIRST_SEED + draw}", {device: rng.normal(0.0, sigma(fins)) for _, device, fins in found}))
    return result


# Measurement

def next_bracket(levels, decisions):
    """The two levels on either side of the flip."""
    index, _ = flip(levels, decisions)
    return float(levels[index - 1]), float(levels[index])


def trip(levels, held, decisions):
    """Held difference at which q flips: midpoint of the held values either side of the flip."""
    held = np.asarray(held, dtype=float)
    if held.shape != np.shape(levels) or not np.all(np.isfinite(held)):
        raise ValueError("held values must pair up with the levels and be finite")
    index, _ = flip(levels, decisions)
    return float((held[index - 1] + held[index]) / 2)


def contributions(trips, nominal):
    """Trip shift of each single-device case from the nominal trip, and their root sum of squares."""
    shifts = {name: value - nominal for name, value in trips.items()}
    if not shifts or not all(np.isfinite(value) for value in shifts.values()):
        raise ValueError("trips must be finite and at least one")
    return shifts, float(np.sqrt(sum(value ** 2 for value in shifts.values())))


def predicted(shifts, per_sigma, sigmas):
    """Trip shift of a draw from the single-device shifts, each scaled by its draw over its sigma."""
    missing = set(shifts) - set(per_sigma)
    if missing:
        raise ValueError(f"no single-device shift for {sorted(missing)}")
    return float(sum(per_sigma[device] * shift / sigmas[device] for device, shift in shifts.items()))


# Deck

def deck(folder, corner, slicer_text, group, levels):
    """Deck of the cases in GROUP (name, shifts), case k stepping dq through LEVELS[k]."""
    vdd, vddq = corner["vdd"], corner["vddq"]
    windows = levels.shape[1]
    cells = "".join(shifted(slicer_text, f"slicer_{number}", shifts) for number, (_, shifts) in enumerate(group))
    cell_file = Path(folder) / "slicers.spice"
    cell_file.write_text(cells)
    lines = ["* slicer offset by device", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['bias_gen', 'vref_gen', 'integrator'])}",
             f".include {cell_file}"] + DRIVER + [
             *sources(windows, vdd, FIRST_WINDOW),
             "xr vddq 0 vref 0 vref_gen"]
    probes = []
    middle = vddq / 2
    for number in range(len(group)):
        bias = number // PAIRS_PER_BIAS
        if number % PAIRS_PER_BIAS == 0:
            lines += bias_group(bias)
            probes.append(f"v(sclk{bias})")
        changes = [(FIRST_WINDOW + (k - 0.5) * CYCLE, middle + level) for k, level in enumerate(levels[number])]
        lines += [f"vdq{number} dq_source{number} 0 {spice.edge_pwl(changes, middle, DATA_EDGE)}",
                  f"rdq{number} dq_source{number} dq{number} 40",
                  f"xi{number} vdd 0 dq{number} vref win_b{bias} dump{bias} half pbias{bias} "
                  f"outp{number} outn{number} integrator",
                  f"xs{number} vdd 0 outp{number} outn{number} sclk{bias} q{number} qb{number} slicer_{number}",
                  f"cq{number} q{number} 0 {LOAD_Q}", f"cqb{number} qb{number} 0 {LOAD_QB}"]
        probes += [f"v(outp{number})", f"v(outn{number})", f"v(q{number})"]
    stop = FIRST_WINDOW + windows * CYCLE
    lines += [".option noopiter", ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes), f"tran 1p {stop:.6e} 0 1p",
              "wrdata result.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes, stop


def run_group(folder, corner, slicer_text, group, levels):
    """Held differences and decisions of each case in GROUP at its LEVELS."""
    text, probes, stop = deck(folder, corner, slicer_text, group, levels)
    spice.run(text, folder, "offset", timeout=3600)
    data = spice.read(folder / "result.txt", probes)
    spice.reaches(data["time"], stop, f"slicer offset in {folder}")
    time, vdd = data["time"], corner["vdd"]
    held, decisions = [], []
    for number in range(len(group)):
        rises = measure.edges(time, data[f"v(sclk{number // PAIRS_PER_BIAS})"], vdd / 2)
        if rises.size != levels.shape[1]:
            raise spice.SimulationError(f"case {group[number][0]}: {rises.size} decisions of {levels.shape[1]}")
        held.append(np.interp(rises, time, data[f"v(outp{number})"] - data[f"v(outn{number})"]))
        decisions.append((np.interp(rises + READ, time, data[f"v(q{number})"]) > vdd / 2).astype(int))
    return np.array(held), np.array(decisions)


def find_trips(corner, slicer_text, all_cases, jobs, name):
    """Trip of every case after RUNS runs that narrow each case's bracket."""
    groups = [all_cases[start::jobs] for start in range(jobs)]
    groups = [group for group in groups if group]
    brackets = [np.tile([-SPAN, SPAN], (len(group), 1)) for group in groups]

    def one(index, run):
        folder = spice.workdir(f"{name}/group{index}")
        levels = np.array([np.linspace(low, high, LEVELS_PER_RUN) for low, high in brackets[index]])
        held, decisions = run_group(folder, corner, slicer_text, groups[index], levels)
        return levels, held, decisions

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run in range(RUNS):
            results = list(pool.map(lambda index: one(index, run), range(len(groups))))
            trips, disorder = {}, 0
            for index, (levels, held, decisions) in enumerate(results):
                for number, (case, _) in enumerate(groups[index]):
                    try:
                        brackets[index][number] = next_bracket(levels[number], decisions[number])
                        trips[case] = trip(levels[number], held[number], decisions[number])
                        disorder += flip(levels[number], decisions[number])[1]
                    except ValueError as error:
                        raise spice.SimulationError(f"case {case}, run {run + 1}: {error}") from error
            print(f"  run {run + 1} of {RUNS}: bracket {1e3 * 2 * SPAN / (LEVELS_PER_RUN - 1) ** (run + 1):.3g} mV "
                  f"of dq, decisions out of order {disorder}", file=sys.stderr)
    return trips


def sensitivity_arguments(description, cell, jobs, name):
    """Options of a one-sigma sensitivity bench, the cell's text, the devices chosen and the cases."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(f"--{cell}", type=Path, default=spice.CIRCUITS / f"{cell}.sp",
                        help=f"{cell} subcircuit file, circuits/{cell}.sp unless given")
    parser.add_argument("--draws", type=int, default=0, help="cases with every device drawn, to check the sum")
    parser.add_argument("--jobs", type=int, default=jobs, help="decks run at once, one process each")
    parser.add_argument("--devices", help="comma-separated devices to shift, every device unless given")
    parser.add_argument("--name", default=name, help="run folder under build/")
    args = parser.parse_args()
    text = getattr(args, cell).read_text()
    chosen = args.devices.split(",") if args.devices else None
    if chosen and args.draws:
        parser.error("--draws needs every device shifted one at a time")
    return args, text, chosen, cases(text, args.draws, chosen)


def main():
    args, slicer_text, chosen, all_cases = sensitivity_arguments(__doc__, "slicer", 4, "slicer_offset")
    corner = spice.corner()
    trips = find_trips(corner, slicer_text, all_cases, args.jobs, args.name)
    found = [entry for entry in devices(slicer_text) if chosen is None or entry[1] in chosen]
    sigmas = {device: sigma(fins) for _, device, fins in found}
    single = {device: trips[device] for device in sigmas}
    shifts, total = contributions(single, trips["nominal"])
    folder = spice.workdir(args.name)
    rows = sorted(found, key=lambda entry: -abs(shifts[entry[1]]))
    with open(folder / "sensitivity.csv", "w") as handle:
        handle.write("device,fins,sigma_mv,trip_shift_mv\n")
        for _, device, fins in rows:
            handle.write(f"{device},{fins},{1e3 * sigmas[device]:.3f},{1e3 * shifts[device]:.4f}\n")
    print(f"corner {spice.corner_name()}, schematic, slicer {args.slicer.name}, trip shift for one sigma of each device")
    print(f"nominal_trip_mv = {1e3 * trips['nominal']:.3f}")
    for _, device, fins in rows:
        print(f"  {device:14s} {fins:3d} fins  sigma {1e3 * sigmas[device]:5.2f} mV  shift {1e3 * shifts[device]:+7.3f} mV")
    print(f"slicer_sigma_sum_mv = {1e3 * total:.3f}")
    if args.draws:
        measured = np.array([trips[case] - trips["nominal"] for case, _ in all_cases[1 + len(found):]])
        expected = np.array([predicted(draw, shifts, sigmas) for _, draw in all_cases[1 + len(found):]])
        for (case, _), value, guess in zip(all_cases[1 + len(found):], measured, expected):
            print(f"  {case}: trip shift {1e3 * value:+.3f} mV, sum of single shifts {1e3 * guess:+.3f} mV")
        if measured.size > 1:
            print(f"draws_sigma_mv = {1e3 * np.std(measured, ddof=1):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"slicer offset failed: {error}", file=sys.stderr)
        sys.exit(2)
