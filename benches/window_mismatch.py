"""Window width under mismatch: window_gen and the integrator's window and hold drivers drawn together.

benches/window_mismatch.sp runs four paths of window_gen, integrator and slicer from one
divider whose clock has ideal duty, so the phases are common to the paths. Each deck is
one seed: every device of the four window_gen copies and the integrators' nwindowp,
nwindown, nholdp and nholdn get delvtrand drawn with sigma = 30 mV/sqrt(fins x fingers).
The nominal deck has no draws. The integrators' pair, tail and capacitors and the
divider, bias_gen and slicers stay undrawn.

The window is the time the steering switches conduct, measured as the lane measures it:
the integrator's win node, the switches' gate, from its rise through the level where the
switches take half of their share of the pair's current to its fall through the level
where they give it up, each level the median over the deck's windows (doc/lane.md).
win's high time at vdd/2 and win_b's low time are measured as well. Each path's width
in a deck is the mean of its whole windows that begin after SETTLED, and the figures are
the nominal width less one UI, the sigma of the width over the draws, and the nominal
magnitude plus three sigma, for each path and over all paths.
"""

import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from readslice import spice  # noqa: E402
from clocking import STEERING_DEVICES, high_times, low_times, paths_integrating_windows  # noqa: E402
from integrator_mismatch import SIGMA_ONE_FIN, devices, shifted  # noqa: E402

DECK = Path(__file__).resolve().parent / "window_mismatch.sp"
RESULT = "window_mismatch.txt"
CELLS = ["divider", "bias_gen", "vref_gen", "slicer"]
UI = 78.125e-12
START = 2.0e-9                  # ck starts in the deck
SETTLED = START + 6 * UI        # two windows of each path left out, as in benches/clocking.py
STOP = 4e-9
PATHS = 4
DRAWS = 16
FIRST_SEED = 7000
DRIVERS = ("nwindowp", "nwindown", "nholdp", "nholdn")


# Draws

def fins_times_fingers(text):
    """Device name to nfin times nf (1 when not given) for each device line of TEXT."""
    lines = text.splitlines()
    result = {}
    for index, name, fins in devices(text):
        fingers = re.search(r"\bnf\s*=\s*(\d+)", lines[index].partition("$")[0], re.IGNORECASE)
        result[name] = fins * (int(fingers.group(1)) if fingers else 1)
    return result


def drawn(text, name, rng, chosen=None):
    """TEXT renamed to NAME with delvtrand drawn on every device, or on the CHOSEN ones.

    rng is None for the nominal copy, which has no delvtrand.
    """
    sizes = fins_times_fingers(text)
    if chosen is not None and set(chosen) - set(sizes):
        raise ValueError(f"no devices named {sorted(set(chosen) - set(sizes))}")
    if rng is None:
        return shifted(text, name, {})
    return shifted(text, name, {device: rng.normal(0.0, SIGMA_ONE_FIN / np.sqrt(size))
                                for device, size in sizes.items()
                                if chosen is None or device in chosen})


def draws_file(window_gen, integrator, seed):
    """Subcircuits window_gen_path0 to 3 and integrator_path0 to 3, drawn from SEED (None: nominal)."""
    rng = None if seed is None else np.random.default_rng(seed)
    cells = [drawn(window_gen, f"window_gen_path{path}", rng) for path in range(PATHS)]
    cells += [drawn(integrator, f"integrator_path{path}", rng, DRIVERS) for path in range(PATHS)]
    return "".join(cells)


# Measurement

def settled_width(time, wave, level, start, high):
    """Mean width of the whole pulses of WAVE that begin after START: high pulses if HIGH, else low.

    Fewer than two whole pulses after START fail.
    """
    widths = (high_times if high else low_times)(time, wave, level, start)
    if widths.size < 2:
        raise ValueError(f"{widths.size} whole pulse after start, fewer than 2")
    return float(np.mean(widths))


def window_figures(nominal, draws, ui):
    """Nominal error, sigma over the draws and nominal magnitude plus three sigma.

    NOMINAL holds the undrawn width of each path and DRAWS one row of path widths a draw.
    Returns one dict a path and one over all paths. Over all paths the error is the
    nominal error of largest magnitude with its sign, sigma pools the paths' variances,
    and bound is the largest of the paths' bounds.
    """
    nominal = np.asarray(nominal, dtype=float)
    draws = np.asarray(draws, dtype=float)
    if nominal.ndim != 1 or nominal.size < 1:
        raise ValueError("nominal widths must be one value a path")
    if draws.ndim != 2 or draws.shape[1] != nominal.size or draws.shape[0] < 2:
        raise ValueError(f"draws have shape {draws.shape}, not at least two rows of {nominal.size} paths")
    if not (np.all(np.isfinite(nominal)) and np.all(np.isfinite(draws))):
        raise ValueError("widths must be finite")
    if ui <= 0:
        raise ValueError(f"ui is {ui}, not positive")
    errors = nominal - ui
    sigmas = np.std(draws, axis=0, ddof=1)
    bounds = np.abs(errors) + 3 * sigmas
    paths = [{"error": float(e), "sigma": float(s), "bound": float(b)}
             for e, s, b in zip(errors, sigmas, bounds)]
    worst = int(np.argmax(np.abs(errors)))
    every = {"error": float(errors[worst]), "sigma": float(np.sqrt(np.mean(sigmas ** 2))),
             "bound": float(np.max(bounds))}
    return paths, every


# Runs

def switch_columns(path):
    """win of PATH's integrator, its steering switches' currents and its input pair's."""
    return [f"v(xi{path}.win)"] + [f"@n.xi{path}.{device}[ids]" for device in STEERING_DEVICES]


def integrating_widths(time, data, vdd, start, ui):
    """Mean integrating window of each path, and the opening and closing levels on win."""
    paths = [[data[name] for name in switch_columns(path)] for path in range(PATHS)]
    widths, opening, closing = paths_integrating_windows(time, paths, vdd, start, ui)
    for width in widths:
        if width.size < 2:
            raise ValueError(f"{width.size} whole integrating window after start, fewer than 2")
    return [float(np.mean(width)) for width in widths], opening, closing


def run_one(corner, window_gen, integrator, seed):
    """Integrating window, win and win_b widths of the four paths of one deck (SEED None: nominal)."""
    label = "nominal" if seed is None else f"seed{seed}"
    folder = spice.workdir(f"window_mismatch/wire{corner['wire']:g}/{label}")
    (folder / "draws.spice").write_text(draws_file(window_gen, integrator, seed))
    result = folder / RESULT
    spice.run_deck(DECK, folder, CELLS)
    columns = (["v(rst)"] + [f"v(win_b{k})" for k in range(PATHS)]
               + [name for k in range(PATHS) for name in switch_columns(k)])
    data = spice.read(result, columns)
    time = data["time"]
    spice.reaches(time, STOP, label)
    level = corner["vdd"] / 2
    window, opening, closing = integrating_widths(time, data, corner["vdd"], SETTLED, UI)
    win = [settled_width(time, data[f"v(xi{k}.win)"], level, SETTLED, True) for k in range(PATHS)]
    win_b = [settled_width(time, data[f"v(win_b{k})"], level, SETTLED, False) for k in range(PATHS)]
    return window, win, win_b, (opening / corner["vdd"], closing / corner["vdd"])


def report(name, paths, every):
    for k, figures in enumerate(paths):
        print(f"{name}_path{k}: error_ps = {figures['error'] / 1e-12:+.3f}, sigma_ps = {figures['sigma'] / 1e-12:.3f}, "
              f"bound_ps = {figures['bound'] / 1e-12:.3f}")
    print(f"{name}_error_ps = {every['error'] / 1e-12:.4g}")
    print(f"{name}_sigma_ps = {every['sigma'] / 1e-12:.4g}")
    print(f"{name}_bound_ps = {every['bound'] / 1e-12:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--draws", type=int, default=DRAWS, help="seeds from 7000, 16 for the record, 0 for the nominal deck alone")
    parser.add_argument("--jobs", type=int, default=2, help="decks run at once, one process each")
    args = parser.parse_args()
    corner = spice.corner()
    window_gen = (spice.CIRCUITS / "window_gen.sp").read_text()
    integrator = (spice.CIRCUITS / "integrator.sp").read_text()
    seeds = [None] + [FIRST_SEED + draw for draw in range(args.draws)]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: run_one(corner, window_gen, integrator, seed), seeds))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"corner {spice.corner_name()}, wire {corner['wire']:g}, schematic, {args.draws} draws, "
          f"seeds {FIRST_SEED} to {FIRST_SEED + args.draws - 1}")
    nominal_window, nominal_win, nominal_win_b, levels = results[0]
    for k in range(PATHS):
        print(f"nominal_path{k}: window_ps = {nominal_window[k] / 1e-12:.3f}, win_ps = {nominal_win[k] / 1e-12:.3f}, "
              f"win_b_ps = {nominal_win_b[k] / 1e-12:.3f}")
    print(f"nominal_open_level_vdd = {levels[0]:.3f}")
    print(f"nominal_close_level_vdd = {levels[1]:.3f}")
    if args.draws >= 2:
        table = np.array([window + win + win_b for window, win, win_b, _ in results])
        folder = spice.workdir(f"window_mismatch/wire{corner['wire']:g}")
        header = ",".join([f"{name}{k}_s" for name in ("window", "win", "win_b") for k in range(PATHS)])
        np.savetxt(folder / "draws.csv", table, delimiter=",", header="first row nominal\n" + header)
        for index, name in enumerate(("window", "win", "win_b")):
            columns = slice(index * PATHS, (index + 1) * PATHS)
            report(name, *window_figures(table[0, columns], table[1:, columns], UI))
    else:
        for name, widths in (("window", nominal_window), ("win", nominal_win), ("win_b", nominal_win_b)):
            errors = np.array(widths) - UI
            print(f"{name}_error_ps = {errors[np.argmax(np.abs(errors))] / 1e-12:.4g}")
    print(f"cpu_minutes = {cpu / 60:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"window mismatch failed: {error}", file=sys.stderr)
        sys.exit(2)
