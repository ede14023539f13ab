"""Strobe path delay at several delay codes: where path 0's window starts against the bits.

Runs the lane's clock run (strobe from the DRAM bench through the line, strobe_rx, delay_line,
divider and window_gen, with the whole slice as load) at each code given, one ngspice run a
code, two at a time, and prints the delay from the strobe's first crossing at the pad to the
first falling edge of win_b0, and its phase against the UI (0 is a window on a bit boundary).
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane  # noqa: E402
from readslice import spice  # noqa: E402


def measure(code):
    folder = spice.workdir(f"strobe_phase/code{code:03d}")
    delay, _ = lane.clock_delay(folder, code)
    return code, delay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", type=int, nargs="+")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args()
    with ThreadPoolExecutor(args.jobs) as pool:
        for code, delay in pool.map(measure, args.codes):
            turns = delay / lane.UI
            print(f"code{code}_delay_ps = {delay * 1e12:.2f}")
            print(f"code{code}_phase_ui = {turns - round(turns):.3f}")


if __name__ == "__main__":
    main()
