"""Timing bathtub of the model on one blocks bench run, drawn as a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402  the bench's phase grid and its eye on the lane's patterns
from model import budget, eye, pulses  # noqa: E402


def scan(folder):
    """Held eyes in volts against window phase in UI, from the pulse and transfer files of FOLDER."""
    folder = Path(folder)
    channel = pulses.read_pulses(folder / "pulses")
    transfer = pulses.read_transfer(folder)
    phases = blocks.PHASES
    worst, width, centre = eye.bathtub(channel, transfer, budget.HELD_EYE_LIMIT, phases)
    at_centre = eye.worst_case(channel, transfer, centre).eye
    return {
        "corner": channel.corner,
        "phases": phases,
        "worst": worst,
        "worst_dbi": np.array([eye.worst_case(channel, transfer, phase, eye.DBI_MOST_TOGGLES).eye
                               for phase in phases]),
        "lane_patterns": blocks.lane_eye(channel, transfer, phases),
        "budget": budget.held_eye_left(worst, transfer.gain()),
        "width": width,
        "centre": centre,
        "worst_eye_mv": 1e3 * at_centre,
        "budget_margin_mv": 1e3 * budget.budget_margin(at_centre, transfer.gain()),
    }


def draw(result, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases = result["phases"]
    figure, axes = plt.subplots(figsize=(8.4, 3.6), dpi=100)
    axes.plot(phases, 1e3 * result["lane_patterns"], color="tab:gray", label="lane's PRBS patterns")
    axes.plot(phases, 1e3 * result["worst_dbi"], color="tab:green", label="worst case with DBI-AC")
    axes.plot(phases, 1e3 * result["worst"], color="tab:blue", label="worst case, byte width")
    axes.plot(phases, 1e3 * result["budget"], color="tab:blue", linestyle="--",
              label="worst case less trimmed offset\nand noise at 1e-12")
    axes.axhline(1e3 * budget.HELD_EYE_LIMIT, color="tab:red", linewidth=1, label="held eye limit")
    left = result["centre"] - result["width"] / 2
    axes.axvspan(left, left + result["width"], color="tab:blue", alpha=0.08)
    axes.set_xlim(phases[0], phases[-1])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("window phase (UI)")
    axes.set_ylabel("held eye (mV)")
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the blocks bench's run folder, which holds pulses/ and transfer.toml")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", help="names the run; the default names the corner")
    args = parser.parse_args()

    result = scan(args.folder)
    print(f"corner = {result['corner']}")
    for name in ("width", "centre"):
        print(f"bathtub_{name}_ui = {result[name]:.6g}")
    for name in ("worst_eye_mv", "budget_margin_mv"):
        print(f"{name} = {result[name]:.6g}")
    title = args.title or f"Model on schematic block runs at {result['corner']}: timing bathtub"
    draw(result, title, args.png)


if __name__ == "__main__":
    try:
        main()
    except (pulses.PulseFileError, ValueError) as error:
        print(f"bathtub plot failed: {error}", file=sys.stderr)
        sys.exit(1)
