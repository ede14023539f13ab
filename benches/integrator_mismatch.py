"""Offset of integrator plus slicer over 200 mismatch draws at one corner (tt unless SIGNOFF_CORNER).

Every device of one integrator and its slicer gets delvtrand drawn with sigma = 30 mV/sqrt(fins)
from a fixed seed. Each deck holds DRAWS_PER_DECK such pairs side by side. Four pairs share one
bias_gen and one set of window, dump and sclk drivers, as the four paths of a slice share
bias_gen (their window_gen outputs are separate there). Every bias_gen is drawn too, from its
own seed, so the gain of the four pairs of a group moves with their bias_gen. dq climbs a
staircase of window averages. For each draw the held values at the slicer's decisions give
the integrator's gain and input-referred offset, and the decisions give the held value at
which the slicer trips. The offset of the pair is the dq level at which q flips:
integrator offset plus the slicer's trip over the integrator's gain.
"""

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import measure, spice  # noqa: E402

UI = 78.125e-12
CYCLE = 4 * UI
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 10e-12
DATA_EDGE = 20e-12
FIRST_WINDOW = 2e-9
DRAWS = 200
DRAWS_PER_DECK = 24                           # whole bias_gen groups in each deck
PAIRS_PER_BIAS = 4
FIRST_SEED = 1000
FIRST_BIAS_SEED = 3000                        # bias_gen of group g of the whole run draws from seed 3000 + g
SIGMA_ONE_FIN = 0.030
STEP = 0.009
LEVELS = STEP * np.arange(-11, 12)          # window averages of dq less vref, 23 levels to 99 mV
FIT_SPAN = 0.04                               # levels used for the integrator's line


# Draws

def devices(text):
    """(line index, name, fins) of each device line of a subcircuit file (lines that start with n)."""
    found = []
    for index, line in enumerate(text.splitlines()):
        if line[:1].lower() != "n":
            continue
        body = line.partition("$")[0]
        fins = re.search(r"\bnfin\s*=\s*(\d+)", body, re.IGNORECASE)
        if not fins:
            raise ValueError(f"no nfin on {line}")
        found.append((index, body.split()[0], int(fins.group(1))))
    if not found:
        raise ValueError("no device lines")
    return found


def shifted(text, name, shifts):
    """TEXT with its subcircuit renamed to NAME and delvtrand from SHIFTS (device name to volts)."""
    lines = text.splitlines()
    known = {device: index for index, device, _ in devices(text)}
    unknown = set(shifts) - set(known)
    if unknown:
        raise ValueError(f"no devices named {sorted(unknown)}")
    for device, shift in shifts.items():
        body = lines[known[device]].partition("$")[0].rstrip()
        lines[known[device]] = f"{body} delvtrand={shift:.6e}"
    renamed = []
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            line = " ".join([".subckt", name] + words[2:])
        elif words[:1] == [".ends"]:
            line = f".ends {name}"
        renamed.append(line)
    return "\n".join(renamed) + "\n"


def with_draws(text, name, rng):
    """TEXT with its subcircuit renamed to NAME and delvtrand drawn on every device line."""
    return shifted(text, name, {device: rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(fins))
                                for _, device, fins in devices(text)})


# Measurement

def flip(levels, decisions):
    """Index of the first decision of 1, taken as the count of 0 decisions, and the disorder.

    LEVELS rise and DECISIONS are 0 or 1. The count of 0 decisions is where a single flip
    would lie, and decisions that disagree with it are counted as disorder. A staircase
    without a flip fails.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise ValueError("levels and decisions must pair up, at least two of each")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros in (0, levels.size):
        raise ValueError("q does not flip inside the levels")
    step = (np.arange(levels.size) >= zeros).astype(int)
    return zeros, int(np.count_nonzero(step != decisions))


def pair_offset(levels, held, decisions, fit_span):
    """Gain, integrator offset, slicer share and combined offset of one draw.

    LEVELS are the window averages of dq less vref in rising order, HELD the held differences
    at the decisions and DECISIONS the slicer's q (1 when outp was taken above outn). The
    integrator's line is fitted to the levels within FIT_SPAN of zero. q flips between the
    level below and the level above the count of 0 decisions, and the combined offset is
    the midpoint. Decisions that disagree with that single flip are counted as disorder.
    """
    levels = np.asarray(levels, dtype=float)
    held = np.asarray(held, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if not levels.shape == held.shape == decisions.shape:
        raise ValueError("levels, held values and decisions must pair up")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    near = np.abs(levels) <= fit_span
    if near.sum() < 2:
        raise ValueError("fewer than two levels inside the fit span")
    gain, intercept = np.polyfit(levels[near], held[near], 1)
    if gain <= 0:
        raise ValueError(f"gain {gain:.3g} is not positive")
    integrator = -intercept / gain
    zeros, disorder = flip(levels, decisions)
    offset = (levels[zeros - 1] + levels[zeros]) / 2
    return {"gain": gain, "integrator": integrator, "slicer": offset - integrator, "offset": offset,
            "disorder": disorder}


def bias_gain_spread(gains, groups):
    """Spread of the mean gain of each bias_gen group: sigma in percent of the mean, lowest, highest.

    Draws without a gain (NaN, beyond the staircase) are left out of their group's mean, and a
    group without any gain fails.
    """
    gains = np.asarray(gains, dtype=float)
    groups = np.asarray(groups)
    if gains.shape != groups.shape:
        raise ValueError("gains and groups must pair up")
    means = []
    for group in np.unique(groups):
        inside = gains[(groups == group) & np.isfinite(gains)]
        if inside.size == 0:
            raise ValueError(f"bias_gen group {group} has no gain")
        means.append(inside.mean())
    means = np.array(means)
    if means.size < 2:
        raise ValueError("need at least two bias_gen groups")
    return {"groups": int(means.size), "sigma_pct": float(100 * np.std(means, ddof=1) / np.mean(means)),
            "lowest": float(means.min()), "highest": float(means.max())}


def summary(offsets):
    """Standard deviation and worst magnitude of the offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2:
        raise ValueError("need at least two offsets")
    return float(np.std(offsets, ddof=1)), float(np.max(np.abs(offsets)))


# Deck

DRIVER = spice.inverter_pair("driver", 2, 12)


def pulses(count, vdd, delay, active_low, first=FIRST_WINDOW):
    """Edges of COUNT one-UI pulses, one a cycle from FIRST plus DELAY."""
    edges = []
    for k in range(count):
        begin = first + k * CYCLE + delay
        edges += [(begin, 0.0), (begin + UI, vdd)] if active_low else [(begin, vdd), (begin + UI, 0.0)]
    return edges


def sources(windows, vdd, first=FIRST_WINDOW):
    """Supplies, en, half and the shared window, dump, sclk and lck sources and drivers."""
    window = spice.edge_pwl(pulses(windows, vdd, 0.0, True, first), vdd, CLOCK_EDGE)
    sclk = spice.edge_pwl(pulses(windows, vdd, UI, False, first), 0.0, CLOCK_EDGE)
    dump = spice.edge_pwl([(first - UI, 0.0)] + pulses(windows, vdd, 2 * UI, False, first), vdd, CLOCK_EDGE)
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return ["vdd vdd 0 {vdd}", "vddq vddq 0 {vddq}", "vdrive supply 0 {vdd}",
            "ven en 0 {vdd}", "rhalf half 0 200",
            f"vwindow window_source 0 {window}", f"vdump dump_source 0 {dump}", f"vsclk sclk_source 0 {sclk}",
            f"vlck lck_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.4e} {CLOCK_EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.6e})",
            "xlck lck_source lck supply 0 driver"]


def bias_group(group, cell="bias_gen"):
    """bias_gen (subcircuit CELL) and the window, dump and sclk drivers that four pairs share."""
    return [f"xb{group} vdd 0 en lck pbias{group} nbias{group} {cell}",
            f"xwindow{group} window_source win_b{group} supply 0 driver",
            f"xdump{group} dump_source dump{group} supply 0 driver",
            f"xsclk{group} sclk_source sclk{group} supply 0 driver"]


def deck(folder, corner, first_draw, count):
    vdd, vddq = corner["vdd"], corner["vddq"]
    windows = len(LEVELS)
    integrator = (spice.CIRCUITS / "integrator.sp").read_text()
    slicer = (spice.CIRCUITS / "slicer.sp").read_text()
    bias = (spice.CIRCUITS / "bias_gen.sp").read_text()
    cells = []
    for draw in range(first_draw, first_draw + count):
        rng = np.random.default_rng(FIRST_SEED + draw)
        cells.append(with_draws(integrator, f"integrator_{draw}", rng))
        cells.append(with_draws(slicer, f"slicer_{draw}", rng))
        if draw % PAIRS_PER_BIAS == 0:
            group = draw // PAIRS_PER_BIAS
            cells.append(with_draws(bias, f"bias_gen_{group}", np.random.default_rng(FIRST_BIAS_SEED + group)))
    cell_file = Path(folder) / f"draws_{first_draw}.spice"
    middle = vddq / 2
    changes = [(FIRST_WINDOW + (k - 0.5) * CYCLE, middle + level) for k, level in enumerate(LEVELS)]
    dq = spice.edge_pwl(changes[1:], changes[0][1], DATA_EDGE)
    lines = [f"* integrator and slicer mismatch, draws {first_draw} to {first_draw + count - 1}",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['vref_gen'])}",
             f".include {cell_file}"] + DRIVER + [
             *sources(windows, vdd),
             f"vdq dq_source 0 {dq}", "rdq dq_source dq 40",
             "xr vddq 0 vref 0 vref_gen"]
    probes = ["v(dq)", "v(vref)"]
    if first_draw % PAIRS_PER_BIAS:
        raise ValueError(f"a deck must start a bias_gen group, not at draw {first_draw}")
    for index, draw in enumerate(range(first_draw, first_draw + count)):
        group = index // PAIRS_PER_BIAS
        if index % PAIRS_PER_BIAS == 0:
            lines += bias_group(group, f"bias_gen_{draw // PAIRS_PER_BIAS}")
            probes += [f"v(sclk{group})", f"v(pbias{group})"]
        lines += [f"xi{draw} vdd 0 dq vref win_b{group} dump{group} half pbias{group} outp{draw} outn{draw} integrator_{draw}",
                  f"xs{draw} vdd 0 outp{draw} outn{draw} sclk{group} q{draw} qb{draw} slicer_{draw}",
                  f"cq{draw} q{draw} 0 {{1f*cscale}}", f"cqb{draw} qb{draw} 0 {{1f*cscale}}"]
        probes += [f"v(outp{draw})", f"v(outn{draw})", f"v(q{draw})"]
    stop = FIRST_WINDOW + windows * CYCLE
    lines += [".option noopiter", ".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(probes), f"tran 1p {stop:.6e} 0 1p",
              "wrdata result.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", "".join(cells), cell_file, probes, stop


def run_deck(corner, first_draw, count, reuse=False):
    folder = spice.workdir(f"integrator_mismatch/{first_draw}")
    text, cells, cell_file, probes, stop = deck(folder, corner, first_draw, count)
    finished = folder / "mismatch.sp"
    unchanged = (finished.exists() and finished.read_text() == text and cell_file.exists()
                 and cell_file.read_text() == cells and (folder / "result.txt").exists())
    if not (reuse and unchanged):
        cell_file.write_text(cells)
        spice.run(text, folder, "mismatch", timeout=3600)
    data = spice.read(folder / "result.txt", probes)
    spice.reaches(data["time"], stop, f"draws from {first_draw}")
    time, vdd = data["time"], corner["vdd"]
    results = []
    for index, draw in enumerate(range(first_draw, first_draw + count)):
        rises = measure.edges(time, data[f"v(sclk{index // PAIRS_PER_BIAS})"], vdd / 2)
        if rises.size != len(LEVELS):
            raise spice.SimulationError(f"draw {draw}: {rises.size} decisions of {len(LEVELS)}")
        held = np.interp(rises, time, data[f"v(outp{draw})"] - data[f"v(outn{draw})"])
        # q read in the dump UI, after the slowest decision and before the next one
        q = np.interp(rises + 1.5 * UI, time, data[f"v(q{draw})"])
        decisions = (q > vdd / 2).astype(int)
        if decisions.all() or not decisions.any():
            # beyond the staircase: kept at its edge, with the sign of the decisions, and counted
            edge = LEVELS[-1] + STEP / 2
            results.append({"gain": np.nan, "integrator": np.nan, "slicer": np.nan,
                            "offset": -edge if decisions.all() else edge, "disorder": 0, "outside": True})
            continue
        results.append(pair_offset(LEVELS, held, decisions, FIT_SPAN) | {"outside": False})
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS, help="number of draws, 200 for the record")
    parser.add_argument("--per-deck", type=int, default=DRAWS_PER_DECK, help="draws side by side in one deck")
    parser.add_argument("--jobs", type=int, default=3, help="decks run at once, one process each")
    parser.add_argument("--reuse", action="store_true",
                        help="measure a deck's earlier results when its deck text is unchanged")
    args = parser.parse_args()
    corner = spice.corner()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    starts = list(range(0, args.draws, args.per_deck))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        parts = list(pool.map(lambda first: run_deck(corner, first, min(args.per_deck, args.draws - first), args.reuse), starts))
    results = [result for part in parts for result in part]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    folder = spice.workdir("integrator_mismatch")
    table = np.array([[r["gain"], r["integrator"], r["slicer"], r["offset"]] for r in results])
    np.savetxt(folder / "draws.csv", table, delimiter=",", header="gain,integrator_v,slicer_share_v,offset_v")
    sigma, worst = summary(table[:, 3])
    print(f"corner {spice.corner_name()}, schematic, {len(results)} draws, seeds {FIRST_SEED} to {FIRST_SEED + len(results) - 1}")
    print(f"offset_sigma_mv = {1e3 * sigma:.4g}")
    print(f"offset_worst_mv = {1e3 * worst:.4g}")
    print(f"offset_mean_mv = {1e3 * np.mean(table[:, 3]):.4g}")
    inside = ~np.array([r["outside"] for r in results])
    print(f"draws_outside = {np.count_nonzero(~inside)}")
    print(f"decisions_out_of_order = {sum(r['disorder'] for r in results)}")
    if not inside.all():
        print(f"draws beyond +-{1e3 * (LEVELS[-1] + STEP / 2):.0f} mV count at that edge, so sigma and worst are lower bounds")
    print(f"integrator_sigma_mv = {1e3 * np.std(table[inside, 1], ddof=1):.4g}")
    print(f"slicer_share_sigma_mv = {1e3 * np.std(table[inside, 2], ddof=1):.4g}")
    print(f"gain_mean = {np.mean(table[inside, 0]):.4g}")
    spread = bias_gain_spread(table[:, 0], np.arange(len(results)) // PAIRS_PER_BIAS)
    print(f"bias_groups = {spread['groups']}")
    print(f"bias_gain_sigma_pct = {spread['sigma_pct']:.4g}")
    print(f"bias_gain_range = {spread['lowest']:.4g} to {spread['highest']:.4g}")
    print(f"cpu_minutes = {cpu / 60:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"integrator mismatch failed: {error}", file=sys.stderr)
        sys.exit(1)
