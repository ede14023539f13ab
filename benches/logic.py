"""Logic bench: slice_logic in Icarus through cocotb, around the lane stand-in.

Runs the cases of tests/logic/cases.py in one simulation and the reset test in a fresh one,
and prints one line a case with failures, cases, wake_latency_words and the calibration
figures. cases counts the cases that ran, from the simulations' results, and a case that
fails or did not run counts as a failure. A simulation that cannot be built or leaves no results ends the bench with
an error. `--train CORNER` runs the training case alone and prints its delay code
and rotation. `--trace CORNER` runs it with the delay-centring sweep recorded from the
sequencer into training_trace_CORNER.csv in the run folder, and `--plot PNG` draws that
trace. `--wake CORNER --parameters FILE` runs only the idle exit with stored codes at both
rates and prints the word clocks to the first error-free word, as the blocks bench runs it.
"""

import argparse
import json
import os
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "logic"
# the simulator's Python takes its path from this process
for path in (ROOT, TESTS):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from cocotb_tools.runner import get_runner  # noqa: E402

from readslice import spice  # noqa: E402
import sweep_trace  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "slice_logic"
PREAMBLE_WORDS = 2
CASES = ["train_tt", "train_ss", "train_ff", "offset_beyond_range", "offset_draws",
         "calibration_idle_bus", "cal_wait", "bring_up_controls", "pad_stuck_low",
         "pad_stuck_high", "strobe_stopped", "all_rotations", "two_runs_one_ui_apart",
         "three_runs_out_of_order", "recalibration_rotation", "rate_change"]
RESET_CASE = "reset_outputs"
WAKE_CASE = "idle_exit"
WAKE_RATES = ("full", "half")
CORNERS = ("tt", "ss", "ff")


def output_ports(folder):
    """Output ports of the top, from yosys's JSON netlist."""
    netlist = folder / "ports.json"
    sources = " ".join(str(path) for path in RTL)
    subprocess.run(["yosys", "-q", "-p",
                    f"read_slang {sources}; hierarchy -top {TOP}; write_json {netlist}"],
                   check=True, timeout=300)
    module = json.loads(netlist.read_text())["modules"][TOP]
    names = [name for name, port in module["ports"].items() if port["direction"] == "output"]
    if not names:
        raise SystemExit("the top has no output port")
    return names


def case_results(results_xml):
    """Names of the cases that ran and of those that passed, from the xUnit file.

    A skipped case did not run.
    """
    if not Path(results_xml).is_file():
        raise SystemExit(f"no results file {results_xml}: the simulation ended abnormally")
    ran, passed = set(), set()
    for case in ElementTree.parse(results_xml).getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise SystemExit(f"{results_xml} holds a test case without a name")
        if case.find("skipped") is not None:
            continue
        ran.add(name)
        if case.find("failure") is None and case.find("error") is None:
            passed.add(name)
    return ran, passed


def verdicts(expected, ran, passed):
    """Verdict of each expected case and of any other that ran, the cases run and the failures.

    A case that did not run is a failure and is not counted as run.
    """
    rows = {}
    for name in list(expected) + sorted(set(ran) - set(expected)):
        if name in passed and name in ran:
            rows[name] = "pass"
        elif name in ran:
            rows[name] = "FAIL"
        else:
            rows[name] = "FAIL (did not run)"
    return rows, len(ran), sum(verdict != "pass" for verdict in rows.values())


def simulate(folder, module, cases, environment, sources=RTL):
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True,
                 parameters={"PREAMBLE_WORDS": PREAMBLE_WORDS}, timescale=("1ps", "1fs"),
                 log_file=folder / "build.log")
    results = folder / f"{module}.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                testcase=cases, seed=1, results_xml=str(results), extra_env=environment,
                log_file=folder / f"{module}.log")
    return case_results(results)


def figures(folder, name):
    path = folder / "results" / f"{name}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def run_cases(folder, names, rtl=ROOT / "rtl"):
    """Runs cases of tests/logic/cases.py on the SystemVerilog of RTL.

    Returns the names that passed and each case's record (None where it left none). A
    simulation that cannot be built passes no case and leaves no record.
    """
    folder = Path(folder).resolve()
    sources = sorted(Path(rtl).resolve().glob("*.sv"))
    if not sources:
        raise SystemExit(f"no SystemVerilog in {rtl}")
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    for name in names:
        (results / f"{name}.json").unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_PREAMBLE_WORDS": str(PREAMBLE_WORDS)}
    # under pytest the runner exits on a failed case, which then counts as not passed
    try:
        _, passed = simulate(folder, "cases", list(names), environment, sources)
    except (RuntimeError, SystemExit):
        passed = set()
    return passed, {name: figures(folder, name) for name in names}


def wake(folder, corner, parameters, rtl=ROOT / "rtl"):
    """Word clocks from idle exit to the first error-free word at each rate, and BIAS_WAIT.

    Runs tests/logic/wake.py on the SystemVerilog of RTL around the stand-in at PARAMETERS,
    with the codes at which the stand-in passes written through the register bus. A
    simulation that fails or leaves no figure raises SimulationError.
    """
    folder = Path(folder).resolve()
    sources = sorted(Path(rtl).resolve().glob("*.sv"))
    if not sources:
        raise spice.SimulationError(f"no SystemVerilog in {rtl}")
    results = folder / "results"
    results.mkdir(parents=True, exist_ok=True)
    (results / f"{WAKE_CASE}.json").unlink(missing_ok=True)
    environment = {"LOGIC_RESULTS": str(results), "LOGIC_PREAMBLE_WORDS": str(PREAMBLE_WORDS),
                   "LOGIC_PARAMETERS": str(Path(parameters).resolve()), "LOGIC_CORNER": corner}
    # under pytest the runner exits on a failed case
    ended = f"see {folder / 'wake.log'}"
    try:
        _, passed = simulate(folder, "wake", [WAKE_CASE], environment, sources)
    except (RuntimeError, SystemExit) as error:
        passed, ended = set(), f"the simulation ended with {error!r}, see {folder / 'wake.log'}"
    record = figures(folder, WAKE_CASE)
    if WAKE_CASE not in passed:
        misses = "; ".join(record["misses"]) if record else ""
        raise spice.SimulationError(f"idle exit in Icarus failed: {misses or ended}")
    if record is None:
        raise spice.SimulationError(f"idle exit in Icarus left no figures in {results}")
    names = {rate: f"wake_{rate}_words" for rate in WAKE_RATES}
    names["bias_wait"] = "bias_wait_words"
    missing = [name for name in names.values() if name not in record["figures"]]
    if missing:
        raise spice.SimulationError(f"idle exit in Icarus left no {', '.join(missing)}")
    return {key: int(record["figures"][name]) for key, name in names.items()}


def plot_trace(rows, corner, rotation, path):
    """Pass and fail against code, the widest and the centred run, the centre and rotation."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(8, 3), dpi=90)
    styles = {"pass": ("tab:green", "o"), "fail": ("tab:red", "o"), "timeout": ("black", "x")}
    for outcome, (colour, marker) in styles.items():
        codes = [row["code"] for row in rows if row["dwell"] == outcome]
        if codes:
            axes.scatter(codes, [int(outcome == "pass")] * len(codes), s=6, color=colour,
                         marker=marker, label=f"{outcome} ({len(codes)})")
    runs = sweep_trace.passing_runs(rows)
    for run, label, colour in ((sweep_trace.widest_run(runs), "widest run", "tab:gray"),
                               (sweep_trace.centred_run(runs), "centred run", "tab:green")):
        if run is not None:
            axes.axvspan(run[0] - 0.5, run[0] + run[1] - 0.5, color=colour, alpha=0.15,
                         label=f"{label} {run[0]} to {run[0] + run[1] - 1}")
    chosen = sweep_trace.chosen_code(rows)
    if chosen is not None:
        axes.axvline(chosen, color="tab:blue",
                     label=f"centre {chosen}, rotation {rotation}")
    axes.set_xlim(-2, sweep_trace.CODES + 1)
    axes.set_ylim(-0.4, 1.4)
    axes.set_yticks([0, 1], ["fail", "pass"])
    axes.set_xlabel("delay code")
    axes.set_title(f"Delay centring at {corner}: RTL in Icarus with the lane stand-in at the "
                   f"model's lane parameters", fontsize=9)
    axes.legend(loc="center right", fontsize=7)
    figure.text(0.01, 0.01, f"python3 benches/logic.py --trace {corner} "
                f"(model/lane_parameters/{corner}.toml)", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": f"benches/logic.py --trace {corner}"})
    pyplot.close(figure)


def trace(folder, corner, plot, environment):
    """Runs the training case with the sweep recorded, and draws it if asked."""
    name = f"train_{corner}"
    path = folder / f"training_trace_{corner}.csv"
    if path.exists():
        path.unlink()
    ran, passed = simulate(folder, "cases", [name], dict(environment, LOGIC_TRACE=str(path)))
    record = figures(folder, name)
    if record is None or "rotation" not in record["figures"]:
        raise SystemExit(f"{name} left no codes")
    rows = sweep_trace.read_trace(path)
    runs = sweep_trace.passing_runs(rows)
    rotation = record["figures"]["rotation"]
    print(f"trace = {path}")
    print(f"codes = {len(rows)}")
    print(f"passing_codes = {sum(row['dwell'] == 'pass' for row in rows)}")
    print("passing_runs = " + ", ".join(f"{start} to {start + length - 1}"
                                        for start, length in runs))
    for label, run in (("widest_run", sweep_trace.widest_run(runs)),
                       ("centred_run", sweep_trace.centred_run(runs))):
        print(f"{label} = {run[0]} to {run[0] + run[1] - 1}" if run else f"{label} = none")
    print(f"delay_code = {sweep_trace.chosen_code(rows)}")
    print(f"rotation = {rotation}")
    if plot:
        plot_trace(rows, corner, rotation, plot)
        print(f"plot = {plot}")
    if name not in passed:
        print(f"{name} failed: {'; '.join(record['misses'])}")
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--train", choices=CORNERS, help="run only the training case there")
    modes.add_argument("--trace", choices=CORNERS,
                       help="run the training case there and record the delay sweep")
    modes.add_argument("--wake", choices=CORNERS,
                       help="run only the idle exit with stored codes there, with --parameters")
    parser.add_argument("--plot", type=Path, help="PNG of the sweep trace, with --trace")
    parser.add_argument("--parameters", type=Path,
                        help="lane parameters to train on, in place of model/lane_parameters/CORNER.toml")
    arguments = parser.parse_args()
    if arguments.plot and not arguments.trace:
        parser.error("--plot needs --trace")
    if arguments.parameters and not arguments.parameters.is_file():
        parser.error(f"no parameter file {arguments.parameters}")

    folder = spice.workdir("logic")
    if arguments.wake:
        if not arguments.parameters:
            parser.error("--wake needs --parameters")
        latency = wake(folder / "wake", arguments.wake, arguments.parameters)
        print(f"rtl_wake_full_words = {latency['full']}")
        print(f"rtl_wake_half_words = {latency['half']}")
        print(f"rtl_bias_wait_words = {latency['bias_wait']}")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
        return 0
    results = folder / "results"
    results.mkdir(exist_ok=True)
    for old in results.glob("*.json"):
        old.unlink()
    environment = {
        "LOGIC_RESULTS": str(results),
        "LOGIC_PREAMBLE_WORDS": str(PREAMBLE_WORDS),
        "LOGIC_OUTPUTS": " ".join(output_ports(folder)),
    }
    if arguments.parameters:
        environment["LOGIC_PARAMETERS"] = str(arguments.parameters.resolve())

    if arguments.trace:
        return trace(folder, arguments.trace, arguments.plot, environment)

    if arguments.train:
        name = f"train_{arguments.train}"
        ran, passed = simulate(folder, "cases", [name], environment)
        record = figures(folder, name)
        if record is None or "delay_code" not in record["figures"]:
            raise SystemExit(f"{name} left no codes")
        print(f"delay_code = {record['figures']['delay_code']}")
        print(f"rotation = {record['figures']['rotation']}")
        if name not in passed:
            print(f"{name} failed: {'; '.join(record['misses'])}")
            return 1
        return 0

    ran, passed = simulate(folder, "cases", CASES, environment)
    reset_ran, reset_passed = simulate(folder, "reset_check", [RESET_CASE], environment)
    rows, cases, failures = verdicts(CASES + [RESET_CASE], ran | reset_ran, passed | reset_passed)

    for name, verdict in rows.items():
        record = figures(folder, name)
        detail = ""
        if record and record["misses"]:
            detail = ": " + "; ".join(record["misses"])
        print(f"case {name}: {verdict}{detail}")

    for corner in CORNERS:
        record = figures(folder, f"train_{corner}")
        if record and "delay_code" in record["figures"]:
            print(f"delay_code_{corner} = {record['figures']['delay_code']}")
            print(f"rotation_{corner} = {record['figures']['rotation']}")
    record = figures(folder, "cal_wait")
    if record and "reset_cal_to_first_vote_words" in record["figures"]:
        print(f"cal_wait_words = {record['figures']['reset_cal_wait_words']}")
        print(f"cal_to_first_vote_words = {record['figures']['reset_cal_to_first_vote_words']}")
        margin = (record["figures"]["reset_cal_to_first_vote_words"] -
                  record["figures"]["reset_cal_wait_words"])
        print(f"cal_wait_margin_words = {margin}")
    record = figures(folder, "offset_draws")
    if record and "paths" in record["figures"]:
        print(f"offset_draw_paths = {record['figures']['paths']}")
        print(f"offset_draw_paths_beyond_range = {record['figures']['paths_beyond_range']}")
        print(f"offset_draw_worst_residual_mv = {record['figures']['worst_trimmed_residual_mv']}")
    rate = figures(folder, "rate_change")
    if rate:
        for key, value in sorted(rate["figures"].items()):
            if key.startswith("wake") and key.endswith("_latency_words") \
                    and key != "wake_latency_words":
                print(f"{key} = {value}")
    if rate and "wake_latency_words" in rate["figures"]:
        print(f"wake_latency_words = {rate['figures']['wake_latency_words']}")
    else:
        print("wake latency not measured: the rate change case did not finish")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
