"""Results and run-plan tables of the docs, from the figures that signoff wrote."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/read_slice.toml")
SIGNOFF_RUN = Path("build/signoff/read_slice")
WIRE2_RUN = Path("build/wire2")
DATASHEET = Path("doc/datasheet.md")
README = Path("README.md")
CI_LOG = Path("build/ci.log")

RESULTS_BEGIN = "<!-- results table: written by `make datasheet` (python3 -m readslice.report datasheet) -->"
RESULTS_END = "<!-- end of the results table -->"
RUN_PLAN_BEGIN = "<!-- run plan: written by python3 -m readslice.report runplan -->"
RUN_PLAN_END = "<!-- end of the run plan -->"

NOT_MEASURED = "not measured"
NOT_RUN = "not run"
PHASES = ("spec", "faults")


class ReportError(ValueError):
    pass


@dataclass
class Row:
    """One [[spec]] row of the configuration and its limits."""
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    corners: tuple
    about: str
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def source(self):
        return self.about.split(": ")[0]

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {number(self.low)}")
        if self.high is not None:
            parts.append(f"at most {number(self.high)}")
        text = ", ".join(parts)
        return f"{text} (stretch)" if self.stretch else text

    def margin(self, value):
        """Figure less a minimum, a maximum less the figure, the smaller of the two for both."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


@dataclass
class Limits:
    corners: list
    benches: dict
    faults: list
    rows: list


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def signed(value):
    text = f"{value:+.4g}"
    return "0" if text in ("+0", "-0") else text


# Inputs

def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path} is garbled: {error}") from None


def _limit(spec, key, path):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: row {spec.get('name')} has {key} = {value!r}, not a number")
    return float(value)


def read_limits(config, root=Path(".")):
    """Corners, benches, faults and [[spec]] rows of CONFIG and the files that it includes.

    Included paths are relative to ROOT, the project's root, as signoff reads them.
    """
    top = read_toml(config)
    include = top.get("include", [])
    include = [include] if isinstance(include, str) else include
    parts = [(Path(root) / name, read_toml(Path(root) / name)) for name in include] + [(Path(config), top)]

    corners = [corner["name"] for _, part in parts for corner in part.get("corner", [])]
    if not corners:
        raise ReportError(f"{config} and its includes name no corner")
    benches = {bench["name"]: bench for _, part in parts for bench in part.get("bench", [])}
    faults = [fault["name"] for _, part in parts for fault in part.get("fault", [])]

    rows = []
    for path, part in parts:
        for spec in part.get("spec", []):
            name, figure = spec.get("name"), spec.get("figure")
            if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
                raise ReportError(f"{path}: a row lacks a name or a figure BENCH.KEY: {spec}")
            low, high = _limit(spec, "min", path), _limit(spec, "max", path)
            if low is None and high is None:
                raise ReportError(f"{path}: row {name} has neither min nor max")
            row_corners = tuple(spec.get("corners", corners))
            unknown = set(row_corners) - set(corners)
            if unknown:
                raise ReportError(f"{path}: row {name} names corners {sorted(unknown)} that are not defined")
            rows.append(Row(name, figure, str(spec.get("unit", "")), low, high, row_corners,
                            str(spec.get("about", name)), bool(spec.get("stretch", False))))
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ReportError(f"rows defined twice: {twice}")
    return Limits(corners, benches, faults, rows)


def read_values(path, wire):
    """{(row, corner): value} of a signoff values.csv whose every row was run at WIRE."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path} has columns {reader.fieldnames}, not row, where and value")
        for line, record in enumerate(reader, start=2):
            try:
                row, where, text = record["row"], record["where"], record["value"]
                corner, *settings = where.split()
                moved = dict(setting.split("=") for setting in settings)
                at = float(moved.pop("wire", 1))
                value = float(text)
            except (AttributeError, TypeError, ValueError) as error:
                raise ReportError(f"{path}:{line} is garbled: {error}") from None
            if moved:
                raise ReportError(f"{path}:{line} was run with {moved}, not the corner's own parameters")
            if at != wire:
                raise ReportError(f"{path}:{line} was run at wire = {at:g}, not {wire:g}")
            if not math.isfinite(value):
                raise ReportError(f"{path}:{line} holds {text}, not a finite figure")
            if (row, corner) in values:
                raise ReportError(f"{path}:{line} repeats row {row} at {corner}")
            values[row, corner] = value
    if not values:
        raise ReportError(f"{path} holds no figure")
    return values


# Results table of the datasheet

@dataclass
class Run:
    wire: float
    values: dict


def _figure_cell(row, limits, run, corner):
    if limits.benches.get(row.bench, {}).get("no_corners") and run.wire != 1:
        return NOT_RUN
    value = run.values.get((row.name, corner))
    if corner in row.corners:
        return NOT_MEASURED if value is None else number(value)
    return "" if value is None else f"({number(value)})"


def worst_margin(row, limits, run):
    """(margin, corners) at the row's worst corner, or the reason that there is none.

    Every corner that ties for the worst is named.
    """
    if limits.benches.get(row.bench, {}).get("no_corners") and run.wire != 1:
        return NOT_RUN
    found = {corner: row.margin(run.values[row.name, corner])
             for corner in row.corners if (row.name, corner) in run.values}
    if len(found) < len(row.corners):
        return NOT_MEASURED
    worst = min(found.values())
    return worst, ", ".join(corner for corner, margin in found.items() if margin == worst)


def results_table(limits, runs):
    """Markdown table of every row's limit, figures at each corner and wire, and margins."""
    header = ["Row", "Source", "Unit", "Limit"]
    header += [f"{corner}, wire {run.wire:g}" for run in runs for corner in limits.corners]
    header += [f"margin, wire {run.wire:g}" for run in runs]
    header += [f"margin moves, wire {runs[0].wire:g} to {runs[-1].wire:g}"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in limits.rows:
        cells = [f"`{row.name}`", row.source, row.unit, row.limit()]
        cells += [_figure_cell(row, limits, run, corner) for run in runs for corner in limits.corners]
        margins = [worst_margin(row, limits, run) for run in runs]
        cells += [m if isinstance(m, str) else f"{signed(m[0])} at {m[1]}" for m in margins]
        first, last = margins[0], margins[-1]
        if isinstance(first, str) or isinstance(last, str):
            cells.append(first if isinstance(first, str) else last)
        else:
            cells.append(signed(last[0] - first[0]))
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_between(path, begin, end, text):
    """Put TEXT between the lines BEGIN and END of PATH, each of which must stand there once."""
    path = Path(path)
    if not path.exists():
        raise ReportError(f"{path} is missing")
    lines = path.read_text().split("\n")
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise ReportError(f"{path} needs the lines {begin!r} and {end!r} once each, in that order")
    lines[lines.index(begin) + 1:lines.index(end)] = text.rstrip("\n").split("\n")
    path.write_text("\n".join(lines))


# Run plan of the README

def printed(log, name):
    """The number of a 'NAME = N' line of LOG, or None when the bench printed none."""
    log = Path(log)
    if not log.exists():
        raise ReportError(f"{log} is missing")
    found = re.findall(rf"^{name} = (\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if len(found) > 1:
        raise ReportError(f"{log} prints {name} {len(found)} times")
    if not found:
        return None
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{log}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"{log}: {name} = {found[0]} is not a CPU time")
    return value


def cpu_cell(folder):
    """CPU minutes of one bench run, as the bench printed them."""
    if not folder.is_dir():
        return NOT_RUN, None
    log = folder / "command.log"
    seconds = printed(log, "cpu_seconds")
    if seconds is None:
        return NOT_MEASURED, None
    text = f"{seconds / 60:.1f}"
    per_bit = printed(log, "cpu_seconds_per_bit")
    if per_bit is not None:
        text += f" ({per_bit:.2f} s a simulated bit)"
    return text, seconds


def phase_times(log):
    """Wall seconds of the bench phase and the fault phase, from a saved log of `signoff run`."""
    log = Path(log)
    if not log.exists():
        raise ReportError(f"{log} is missing")
    text = log.read_text(errors="replace")
    times = {}
    for phase in PHASES:
        found = re.findall(rf"^[A-Z/]+\s+{phase}\s+\d+ of \d+ items passed, (\d+(?:\.\d+)?) s\s*$",
                           text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"{log} has {len(found)} result lines of the {phase} phase, not one")
        times[phase] = float(found[0])
    return times


def single_folder(bench_folder):
    """The one run folder of a bench that has no corners."""
    if not bench_folder.is_dir():
        return bench_folder
    folders = [path for path in bench_folder.iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise ReportError(f"{bench_folder} holds {len(folders)} runs, not one")
    return folders[0]


def run_plan_table(limits, run, log):
    """CPU minutes of each bench at each corner, each fault, and both phases' wall times."""
    run = Path(run)
    spec = run / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} is missing")
    times = phase_times(log)
    lines = ["| CPU minutes a run | " + " | ".join(limits.corners) + " |", "|" + "---|" * (len(limits.corners) + 1)]
    totals = {phase: [0.0, {}] for phase in PHASES}

    def add(phase, label, seconds, cell, corner=None):
        if seconds is None and cell == NOT_MEASURED:
            totals[phase][1].setdefault(label, []).append(corner)
        totals[phase][0] += seconds or 0.0

    for name, bench in limits.benches.items():
        if bench.get("no_corners"):
            cell, seconds = cpu_cell(single_folder(spec / name))
            add("spec", name, seconds, cell)
            lines.append(f"| {name} | {cell}, one run without corners |" + " |" * (len(limits.corners) - 1))
            continue
        cells = []
        for corner in limits.corners:
            cell, seconds = cpu_cell(spec / name / corner)
            add("spec", name, seconds, cell, corner)
            cells.append(cell)
        lines.append(f"| {name} | " + " | ".join(cells) + " |")

    for fault in limits.faults:
        fault_spec = run / "faults" / fault / "run" / "spec"
        benches = sorted(path.name for path in fault_spec.iterdir() if path.is_dir()) if fault_spec.is_dir() else []
        if not benches:
            lines.append(f"| fault {fault} | " + " | ".join([NOT_RUN] * len(limits.corners)) + " |")
        for name in benches:
            cells = []
            for corner in limits.corners:
                folder = fault_spec / name / corner
                cell, seconds = cpu_cell(folder) if folder.is_dir() else ("", None)
                add("faults", f"fault {fault}", seconds, cell)
                cells.append(cell)
            lines.append(f"| fault {fault}, {name} | " + " | ".join(cells) + " |")

    lines += ["", "| phase of the sign-off run | wall time | CPU minutes that the benches printed |", "|---|---|---|"]
    for phase, label in zip(PHASES, ("every bench of every corner", "planted faults")):
        seconds, missing = totals[phase]
        cpu = f"{seconds / 60:.1f}"
        if missing:
            names = [name if None in corners or len(corners) == len(limits.corners)
                     else f"{name} at {', '.join(corners)}" for name, corners in missing.items()]
            names = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
            cpu = f"{cpu}, without {names}, which printed none"
        lines.append(f"| {label} | {times[phase]:.0f} s ({times[phase] / 60:.1f} minutes) | {cpu} |")
    return "\n".join(lines)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    commands = parser.add_subparsers(dest="command", required=True)
    datasheet = commands.add_parser("datasheet", help="results table at wire = 1 and wire = 2")
    datasheet.add_argument("--signoff", type=Path, default=SIGNOFF_RUN, help="output folder of the sign-off run")
    datasheet.add_argument("--wire2", type=Path, default=WIRE2_RUN, help="output folder of make wire2")
    datasheet.add_argument("--write", type=Path, default=DATASHEET, help="document whose table is replaced")
    plan = commands.add_parser("runplan", help="CPU minutes of each bench and both phases' wall times")
    plan.add_argument("--signoff", type=Path, default=SIGNOFF_RUN, help="output folder of the sign-off run")
    plan.add_argument("--log", type=Path, default=CI_LOG, help="saved output of signoff run, as .ci/run keeps it")
    plan.add_argument("--write", type=Path, default=README, help="document whose table is replaced")
    args = parser.parse_args(argv)

    limits = read_limits(args.config)
    if args.command == "datasheet":
        runs = [Run(1, read_values(args.signoff / "spec" / "values.csv", 1)),
                Run(2, read_values(args.wire2 / "spec" / "values.csv", 2))]
        table = results_table(limits, runs)
        replace_between(args.write, RESULTS_BEGIN, RESULTS_END, table)
    else:
        table = run_plan_table(limits, args.signoff, args.log)
        replace_between(args.write, RUN_PLAN_BEGIN, RUN_PLAN_END, table)
    print(table)


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"report failed: {error}", file=sys.stderr)
        sys.exit(1)
