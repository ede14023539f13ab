"""Running ngspice for the benches of the read slice.

Under `signoff` a bench gets its corner header and cell netlist from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. Run by hand, the same corner is written from the locked limits file and
the cells are included from circuits/.
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "read_slice.limits.toml"
CIRCUITS = ROOT / "circuits"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class SimulationError(RuntimeError):
    pass


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


# Crossed corners, run outside the sign-off run: each starts from a locked corner and moves
# supply, temperature or passives to the opposite end of the specification's ranges.
CROSSED = {
    "ss_cold": ("ss", {"temp": 0}),
    "ff_hot_low": ("ff", {"vdd": 0.665, "vddq": 0.38, "temp": 105}),
    "ff_slow_passives": ("ff", {"rscale": 1.2, "cscale": 1.2}),
    "ss_fast_passives": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ss_high_vddq": ("ss", {"vdd": 0.665, "vddq": 0.42, "temp": 105}),
}


def locked_corner(name):
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for entry in corners:
        if entry["name"] == name:
            values = {"process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"]}
            values.update(entry.get("params", {}))
            return values
    raise SimulationError(f"no corner named {name} in {LIMITS}")


def corner(name=None):
    """Supply, temperature and parameters of a locked or crossed corner.

    Under signoff, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_<PARAMETER> hold the values in
    force (--at changes them), so they take precedence over the named corner.
    """
    name = name or corner_name()
    if name in CROSSED:
        base, changes = CROSSED[name]
        values = locked_corner(base)
        values.update(changes)
    else:
        values = locked_corner(name)
    for key in list(values):
        variable = "SIGNOFF_" + key.upper()
        if key != "process" and os.environ.get(variable):
            values[key] = float(os.environ[variable])
    return values


def locked_as_it_stands(name):
    """True at tt, ss or ff with no corner parameter moved, where the committed lane parameters apply."""
    return name in ("tt", "ss", "ff") and corner(name) == locked_corner(name)


def junctions(fins):
    """Junction areas and perimeters of doc/blocks.md for a bench device with both ends contacted."""
    area = fins * 27e-9 * 34e-9
    perimeter = 2 * (fins * 27e-9 + 34e-9)
    return f"asej={area:.6g} adej={area:.6g} psej={perimeter:.6g} pdej={perimeter:.6g}"


def inverter_pair(name, first, second):
    """Subcircuit NAME (a y supply vss) of two inverters of FIRST and SECOND fins, a bench's clock source."""
    return [f".subckt {name} a y supply vss",
            f"npa y1 a supply supply pmos_lvt l=20n nfin={first} {junctions(first)}",
            f"nna y1 a vss vss nmos_lvt l=20n nfin={first} {junctions(first)}",
            f"npb y y1 supply supply pmos_lvt l=20n nfin={second} {junctions(second)}",
            f"nnb y y1 vss vss nmos_lvt l=20n nfin={second} {junctions(second)}",
            "cw_y1 y1 vss {0.15f*wire*cscale}",
            f".ends {name}"]


def phase_driver():
    """Subcircuit phase_driver (a y supply vss), a copy of one output buffer of circuits/divider.sp.

    Benches take window_gen's phases through it, so the phases have the lane's edges.
    """
    return [".subckt phase_driver a y supply vss",
            "npa y1 a supply supply pmos_lvt l=20n nfin=7 asej=6.426e-15 adej=6.426e-15 psej=4.46e-07 pdej=4.46e-07  $ the divider's first stage on its latch node",
            "nna y1 a vss vss nmos_lvt l=20n nfin=6 asej=5.508e-15 adej=5.508e-15 psej=3.92e-07 pdej=3.92e-07",
            "npb y y1 supply supply pmos_lvt l=20n nfin=28 asej=2.57e-14 adej=2.57e-14 psej=1.58e-06 pdej=1.58e-06  $ the divider's phase stage: 18 ps edges into 90 window_gen fins at ss, wire = 2",
            "nnb y y1 vss vss nmos_lvt l=20n nfin=24 asej=2.203e-14 adej=2.203e-14 psej=1.364e-06 pdej=1.364e-06",
            "cw_y1 y1 vss {0.15f*wire*cscale}",
            ".ends phase_driver"]


def edge_pwl(edges, start_value, edge_time):
    """PWL source text from (time of the 50 % point, new value) pairs, each edge edge_time long.

    A value is a number or a brace expression such as {vdd}.
    """
    def text(value):
        return value if isinstance(value, str) else f"{value:.6g}"

    points = [(0.0, start_value)]
    value = start_value
    for time, new in edges:
        points += [(time - edge_time / 2, value), (time + edge_time / 2, new)]
        value = new
    return "pwl(" + " ".join(f"{time:.6e} {text(value)}" for time, value in points) + ")"


def kit_path(*parts):
    """Path under $PDK_ROOT/asap7, failing when PDK_ROOT is unset."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the ASAP7 models and bsimcmg.osdi cannot be found")
    return Path(root) / "asap7" / Path(*parts)


def header(workdir):
    """Path of the corner header: signoff's, or one written from the limits file."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    values = corner()
    models = kit_path("models", "ngspice")
    lines = [f"* {corner_name()}", f".include {models / MODELS[values['process']]}",
             f".temp {values['temp']}", f".param vdd={values['vdd']}"]
    lines += [f".param {key}={value}" for key, value in values.items()
              if key not in ("process", "vdd", "temp")]
    path = Path(workdir) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def netlist(workdir, cells):
    """Path of the cell netlist: signoff's, or one that includes circuits/CELL.sp."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = Path(workdir) / "cells.spice"
    path.write_text("".join(f".include {CIRCUITS / (cell + '.sp')}\n" for cell in cells))
    return path


def workdir(name):
    """Run folder: signoff's, or build/NAME/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / name
    else:
        path = ROOT / "build" / name / corner_name()
    path.mkdir(parents=True, exist_ok=True)
    return path


# Gmin stepping prints "singular matrix" warnings on its way to an operating point, so
# those are not fatal; a run that never gets there is caught by the failures below.
FATAL = ("error", "aborted", "timestep too small", "no such vector", "could not find",
         "unknown subckt", "fatal", "transient solution failed", "no simulations run",
         "unknown parameter")


def wrdata_files(deck):
    """File names that the wrdata lines of DECK write."""
    return [match.group(1) for match in re.finditer(r"^\s*wrdata\s+(\S+)", deck, re.M | re.I)]


def remove_outputs(deck, folder):
    """Delete every file that DECK's wrdata lines name in FOLDER, so none is left from an older run."""
    for name in wrdata_files(deck):
        (Path(folder) / name).unlink(missing_ok=True)


def run(deck, folder, name, timeout=3600):
    """Write DECK to FOLDER/NAME.sp and run ngspice in batch mode on one thread.

    ASAP7 runs can end early with exit code 0, so the log is searched for errors and
    the caller must check that its data reach the end of the run.
    """
    folder = Path(folder)
    osdi = kit_path("models", "osdi", "bsimcmg.osdi")
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    remove_outputs(deck, folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if any(word in line.lower() for word in FATAL) and "reference value" not in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: " + "; ".join(bad[:5]))
    return log


def run_deck(deck, folder, cells, top=None, timeout=3600):
    """Run the plain deck file DECK in FOLDER, unchanged.

    A deck includes corner.spice (models, temperature, corner parameters) and circuits.spice
    (the cells, and TOP if given) from its run folder, and any stimulus that its bench wrote
    there. Both files are written here from signoff's header and netlist, or from the limits
    file and circuits/ when the bench runs by hand.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(f".include {header(folder)}\n")
    lines = [f".include {netlist(folder, cells)}"] + ([f".include {top}"] if top else [])
    (folder / "circuits.spice").write_text("\n".join(lines) + "\n")
    return run(Path(deck).read_text(), folder, Path(deck).stem, timeout)


def read(path, columns=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} holds {data.shape} values for columns {names}")
    table = {name: data[:, i] for i, name in enumerate(names)}
    if columns is not None:
        missing = [column for column in columns if column not in table]
        if missing:
            raise SimulationError(f"{path} lacks {missing}")
    return table


def reaches(time, tstop, name):
    """Fail unless a transient reached its stop time."""
    if len(time) == 0 or time[-1] < tstop * (1 - 1e-6):
        raise SimulationError(f"{name} stopped at {time[-1] if len(time) else 0:.4g} s of {tstop:.4g} s")
