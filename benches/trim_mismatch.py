"""Step errors of the trim DAC over 200 mismatch draws at one corner (tt unless SIGNOFF_CORNER).

Every device of circuits/trim_dac.sp gets delvtrand drawn with sigma = 30 mV/sqrt(fins) from a
fixed seed, as in benches/integrator_mismatch.py. Each deck holds DRAWS_PER_DECK drawn DACs side
by side with their window open, sign low and both outputs held at OUTPUT_LEVEL, pbias from a
source at the corner's settled level, and a DC sweep steps the code from 0 to 31. The current
into outp at each code gives each draw's steps, and the figures are the steps over the mean
step: the step error at the 15 to 16 carry and the worst step of every draw. A transient with
the integrator (benches/blocks.py) shows the DAC without mismatch; this bench shows only the
spread of its static steps.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from integrator_mismatch import with_draws  # noqa: E402
from readslice import spice, trim  # noqa: E402

DRAWS = 200
DRAWS_PER_DECK = 50
FIRST_SEED = 5000
OUTPUT_LEVEL = 0.05
# settled pbias of bias_gen at each corner (doc/integrator.md, bias_startup)
PBIAS = {"tt": 0.4343, "ss": 0.4093, "ff": 0.4752}


def deck(folder, first):
    text = (spice.CIRCUITS / "trim_dac.sp").read_text()
    cells, lines = [], ["* trim DAC mismatch: current into outp at each code",
                        f".include {spice.header(folder)}", ".include cells.spice",
                        "vdd vdd 0 {vdd}", f"vpbias pbias 0 {PBIAS[spice.corner()['process']]}",
                        "vwin_b win_b 0 0", "vsign sign 0 0", "vcode code 0 0"]
    # code bit b from the swept code, rounded so that a sweep point just under an integer counts
    lines += [f"bcode{bit} code{bit} 0 v = {{vdd}} * (floor((v(code) + 0.5) / {2 ** bit}) "
              f"- 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))" for bit in range(5)]
    probes = []
    for draw in range(first, first + DRAWS_PER_DECK):
        cells.append(with_draws(text, f"trim_dac_{draw}", np.random.default_rng(draw)))
        lines += [f"x{draw} vdd 0 pbias win_b sign code0 code1 code2 code3 code4 outp{draw} outn{draw} trim_dac_{draw}",
                  f"voutp{draw} outp{draw} 0 {OUTPUT_LEVEL}", f"voutn{draw} outn{draw} 0 {OUTPUT_LEVEL}"]
        probes.append(f"i(voutp{draw})")
    (Path(folder) / "cells.spice").write_text("".join(cells))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "dc vcode 0 31 1",
              "wrdata result.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run(first):
    folder = spice.workdir(f"trim_mismatch/deck{first}")
    text, probes = deck(folder, first)
    spice.run(text, folder, "deck")
    table = spice.read(folder / "result.txt", probes)
    codes = table[next(iter(table))]
    if codes.size != 32 or np.any(np.abs(codes - np.arange(32)) > 1e-6):
        raise spice.SimulationError(f"the sweep gave codes {codes}")
    # current flows out of the DAC into each voltage source
    return [table[probe] for probe in probes]


def main():
    with ThreadPoolExecutor(2) as pool:
        currents = [row for deck_rows in pool.map(run, range(FIRST_SEED, FIRST_SEED + DRAWS, DRAWS_PER_DECK))
                    for row in deck_rows]
    results = [trim.static_steps(row) for row in currents]
    carry = np.array([result["carry_error"] for result in results])
    largest = np.array([result["largest"] for result in results])
    smallest = np.array([result["smallest"] for result in results])
    print(f"corner {spice.corner_name()}, schematic, {len(results)} draws from seed {FIRST_SEED}")
    print(f"carry_error_sigma_steps = {np.std(carry):.4g}")
    print(f"carry_error_worst_steps = {carry[np.argmax(np.abs(carry))]:.4g}")
    print(f"largest_step_worst = {np.max(largest):.4g}")
    print(f"smallest_step_worst = {np.min(smallest):.4g}")
    print(f"draws_not_monotonic = {int(np.count_nonzero(smallest <= 0))}")
    print(f"mean_step_ua = {1e6 * np.mean([result['mean'] for result in results]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"trim mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
