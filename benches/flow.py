"""Flow bench: slice_logic through the stock OpenROAD flow on ASAP7, then its sign-off checks.

Runs flow/run.sh in the run folder ($SIGNOFF_DIR/flow, or build/flow_bench): synthesis
first, then a timing gate on the synthesised netlist at the slow corner, then the rest of
the flow to the final odb and GDS. The gate stops a run whose worst data setup slack after
synthesis (ideal clocks, no wires) lies below GATE_PS: no later stage recovers that much,
so the run prints that stage's slacks, says so and exits 0 without routing.

On the routed design it reads the detailed router's DRC markers that 6_final.odb holds,
runs the antenna check and counts unrouted signal nets there (flow/checks.tcl), and OpenSTA on the same
odb with the flow's extracted parasitics and flow/constraint.sdc, one process for the slow
Liberty and one for the fast (flow/timing.tcl). Figures: violations (DRC markers, antenna
nets and unrouted nets), setup and hold slack at each corner in ps, unconstrained_endpoints
(OpenSTA's count at the slow corner), derate_pct (the late derate read back from a word
clock register path's arrival with and without the derate), cpu_seconds (flow and checks,
children included) and wall_seconds. A missing or unreadable report, an unparsed figure
line or a failed step ends the bench with an error.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "slice_logic"
# worst data setup slack after synthesis below which the flow stops before floorplan
GATE_PS = -500.0
FLOW_TIMEOUT = 3 * 3600
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        folder = ROOT / "build" / "flow_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def results_dir(work):
    return work / "results" / "asap7" / DESIGN / "base"


def run_logged(command, log, environment=None, timeout=FLOW_TIMEOUT):
    """Runs a step with its output in LOG; a failed step ends the bench."""
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT,
                                env={**os.environ, **(environment or {})}, timeout=timeout)
    if result.returncode != 0:
        raise SystemExit(f"{' '.join(map(str, command))} failed with {result.returncode}, see {log}")
    return read_report(log)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no report {path}")
    return path.read_text(errors="replace")


def keyed_value(text, key, kind=float):
    """Value of the one line 'KEY VALUE'. A missing, repeated or garbled line fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(key + " ")]
    if len(lines) != 1:
        raise SystemExit(f"{len(lines)} lines '{key} ...' where one belongs")
    match = re.fullmatch(re.escape(key) + r"\s+" + NUMBER, lines[0])
    if not match:
        raise SystemExit(f"unparsed line: {lines[0]}")
    value = float(match.group(1))
    if kind is int:
        if value != int(value) or value < 0:
            raise SystemExit(f"not a count: {lines[0]}")
        return int(value)
    return value


def worst_slacks(text, prefix="worst slack"):
    """Setup and hold slack in ps from report_worst_slack -max and -min (or the gate's lines)."""
    return keyed_value(text, f"{prefix} max"), keyed_value(text, f"{prefix} min")


def antenna_nets(text):
    """Nets with antenna violations from check_antennas (ANT-0002), with its pin line present."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise SystemExit("no single antenna check result")
    if not nets[0].isdigit() or not pins[0].isdigit():
        raise SystemExit(f"unparsed antenna count: {nets[0]}, {pins[0]}")
    return int(nets[0])


def routing_violations(checks_log):
    """The router's DRC markers, antenna nets and unrouted nets of the routed design."""
    markers = keyed_value(checks_log, "router drc markers", int)
    antennas = antenna_nets(checks_log)
    if keyed_value(checks_log, "signal nets", int) == 0:
        raise SystemExit("the routed design has no signal nets")
    unrouted = keyed_value(checks_log, "unrouted nets", int)
    return markers, antennas, unrouted


def derate_pct(text):
    """Late derate in % from the same path's arrival with and without the SDC's derate."""
    derated = [line for line in text.splitlines() if line.startswith("derated arrival ")]
    if len(derated) != 1:
        raise SystemExit("no single derated arrival")
    match = re.match(r"derated arrival " + NUMBER + r" from \S+ to \S+$", derated[0])
    if not match:
        raise SystemExit(f"unparsed line: {derated[0]}")
    plain = keyed_value(text, "plain arrival")
    if plain <= 0:
        raise SystemExit(f"plain arrival {plain} ps")
    return (float(match.group(1)) / plain - 1) * 100


def library_lists(work):
    """Slow and fast Liberty files as the flow's configuration lists them."""
    text = subprocess.run([str(FLOW / "run.sh"), str(work), "print-SLOW_LIB_FILES",
                           "print-FAST_LIB_FILES"], capture_output=True, text=True, cwd=ROOT,
                          timeout=300, check=True).stdout
    lists = {}
    for corner in ("SLOW", "FAST"):
        match = re.search(rf"^{corner}_LIB_FILES: (.+)$", text, re.M)
        if not match or not match.group(1).split():
            raise SystemExit(f"the flow lists no {corner.lower()} Liberty")
        files = match.group(1).split()
        for path in files:
            if not Path(path).is_file():
                raise SystemExit(f"no Liberty file {path}")
        lists[corner.lower()] = " ".join(files)
    return lists


def timing(folder, name, libraries, odb, spef="", readback=False):
    environment = {"TIMING_LIBS": libraries, "TIMING_ODB": str(odb),
                   "TIMING_SDC": str(FLOW / "constraint.sdc"), "TIMING_SPEF": str(spef),
                   "TIMING_READBACK": "1" if readback else "0"}
    return run_logged(["openroad", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                      folder / f"timing_{name}.log", environment, timeout=1800)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    start = time.time()
    folder = run_folder()
    work = folder / "work"
    results = results_dir(work)
    libraries = library_lists(work)

    run_logged([str(FLOW / "run.sh"), str(work), "synth"], folder / "flow_synth.log")
    gate_log = timing(folder, "synthesis_slow", libraries["slow"], results / "1_synth.odb")
    setup, hold = worst_slacks(gate_log, "worst data slack")
    print(f"synthesis stage, slow corner, ideal clocks and no wires: worst data setup slack "
          f"{setup:.2f} ps, hold {hold:.2f} ps")
    if setup < GATE_PS:
        print(f"gate: the synthesis stage's setup slack lies below {GATE_PS:.0f} ps, which no "
              f"later stage recovers, so the flow stops before floorplan; the slacks below "
              f"come from the synthesised netlist, not from a routed layout")
        report({"setup_slack_slow_ps": setup, "hold_slack_slow_ps": hold,
                "cpu_seconds": cpu_seconds(), "wall_seconds": time.time() - start})
        return 0

    run_logged([str(FLOW / "run.sh"), str(work)], folder / "flow.log")
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, results / "6_final.gds"):
        if not path.is_file():
            raise SystemExit(f"the flow left no {path.name}")

    checks_log = run_logged(["openroad", "-no_splash", "-threads", "1", "-exit",
                             str(FLOW / "checks.tcl")], folder / "checks.log",
                            {"CHECK_ODB": str(odb), "CHECK_ANTENNA_REPORT": str(folder / "antennas.rpt")},
                            timeout=1800)
    markers, antennas, unrouted = routing_violations(checks_log)

    slow = timing(folder, "slow", libraries["slow"], odb, spef, readback=True)
    fast = timing(folder, "fast", libraries["fast"], odb, spef)
    setup_slow, hold_slow = worst_slacks(slow)
    setup_fast, hold_fast = worst_slacks(fast)

    report({"drc_markers": markers, "antenna_nets": antennas, "unrouted_nets": unrouted,
            "violations": markers + antennas + unrouted,
            "setup_slack_slow_ps": setup_slow, "hold_slack_slow_ps": hold_slow,
            "setup_slack_fast_ps": setup_fast, "hold_slack_fast_ps": hold_fast,
            "unconstrained_endpoints": keyed_value(slow, "unconstrained endpoints", int),
            "derate_pct": derate_pct(slow),
            "cpu_seconds": cpu_seconds(), "wall_seconds": time.time() - start})
    return 0


if __name__ == "__main__":
    sys.exit(main())
