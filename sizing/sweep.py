"""Sizing tables of ASAP7 devices and inverters at one corner.

Writes sizing/tables/gmid_MODEL.csv for four device flavours and
sizing/tables/inverter_delay.csv. At a corner other than tt the files carry the
corner in their names, such as gmid_nmos_lvt_ss.csv. The corner comes from
SIGNOFF_CORNER (default tt).

gm, gds, Cgg and Vth are the operating-point outputs of the BSIM-CMG OSDI instance
(@nm1[gm], @nm1[gds], @nm1[cgg], @nm1[vth]) saved at every point of a DC sweep.
Cgg is the total gate capacitance, intrinsic plus overlap and fringe.
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from readslice import spice  # noqa: E402

TABLES = ROOT / "sizing" / "tables"
MODELS = ("nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt")
VDS = 0.35
VGS_STOP = 0.7
VGS_STEP = 0.01
FINS = (1, 2, 4)
LOADS_FF = (0.5, 1, 1.5, 2, 3, 4, 5, 7, 10, 14, 20)
DEVICE_COLUMNS = ("vgs_v", "id_ua", "gm_us", "gds_us", "gm_over_id_per_v", "gain",
                  "ft_ghz", "vth_v", "overdrive_v")
INVERTER_COLUMNS = ("fins", "load_ff", "delay_rise_ps", "delay_fall_ps", "delay_mean_ps",
                    "transition_rise_ps", "transition_fall_ps", "input_transition_ps")

# inverter transient
EDGE_RISE = 50e-12
EDGE_FALL = 800e-12
TSTOP = 1500e-12


def table_path(stem, corner):
    suffix = "" if corner == "tt" else f"_{corner}"
    return TABLES / f"{stem}{suffix}.csv"


# Device sweep

def device_deck(header, models, vds=VDS, stop=VGS_STOP, step=VGS_STEP):
    """DC sweeps of one fin of each model. A pmos has its source at 0 V and negative gate and drain."""
    lines = [f"* gm/ID sweep of {', '.join(models)}", f".include {header}"]
    saves, analyses = [], []
    for index, model in enumerate(models):
        sign = -1 if model.startswith("pmos") else 1
        # source and bulk at 0 V
        if sign > 0:
            lines += [f"vd{index} d{index} 0 {vds}", f"vg{index} g{index} 0 0"]
        else:
            lines += [f"vd{index} 0 d{index} {vds}", f"vg{index} 0 g{index} 0"]
        lines.append(f"nm{index} d{index} g{index} 0 0 {model} l=20n nfin=1")
        outputs = " ".join(f"@nm{index}[{name}]" for name in ("ids", "gm", "gds", "cgg", "vth"))
        saves.append(f"i(vd{index}) {outputs}")
        analyses += [f"dc vg{index} 0 {stop} {step}",
                     f"wrdata {model}.txt i(vd{index}) {outputs}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saves)]
    lines += analyses + [".endc", ".end", ""]
    return "\n".join(lines)


def device_columns(vgs, ids, gm, gds, cgg, vth):
    """Table columns from magnitudes in SI units (V, A, S, F)."""
    vgs, ids, gm, gds, cgg, vth = (np.abs(np.asarray(x, dtype=float))
                                   for x in (vgs, ids, gm, gds, cgg, vth))
    return {
        "vgs_v": vgs,
        "id_ua": ids * 1e6,
        "gm_us": gm * 1e6,
        "gds_us": gds * 1e6,
        "gm_over_id_per_v": gm / ids,
        "gain": gm / gds,
        "ft_ghz": gm / (2 * math.pi * cgg) * 1e-9,
        "vth_v": vth,
        "overdrive_v": vgs - vth,
    }


def device_tables(folder, models=MODELS, stop=VGS_STOP, step=VGS_STEP):
    """Run the DC sweeps and return {model: columns}."""
    folder = Path(folder)
    deck = device_deck(spice.header(folder), models, stop=stop, step=step)
    spice.run(deck, folder, "devices")
    points = int(round(stop / step)) + 1
    tables = {}
    for index, model in enumerate(models):
        names = [f"i(vd{index})"] + [f"@nm{index}[{name}]" for name in
                                     ("ids", "gm", "gds", "cgg", "vth")]
        data = spice.read(folder / f"{model}.txt", names)
        vgs = data[list(data)[0]]
        if len(vgs) != points or abs(vgs[-1] - stop) > step / 100:
            raise spice.SimulationError(f"{model} sweep has {len(vgs)} of {points} points")
        branch = -data[names[0]]
        model_ids = np.abs(data[names[1]])
        # the branch current must agree with the model's ids where gate leakage is small
        on = branch > 1e-7
        if not np.allclose(branch[on], model_ids[on], rtol=0.01):
            raise spice.SimulationError(f"{model}: drain branch current disagrees with ids")
        if np.any(branch <= 0):
            raise spice.SimulationError(f"{model}: drain current is not positive everywhere")
        tables[model] = device_columns(vgs, branch, *(data[name] for name in names[2:]))
    return tables


# Inverter delay

def inverter(name, fins, node_in, node_out):
    return [f"n{name}p {node_out} {node_in} vdd vdd pmos_lvt l=20n nfin={fins}",
            f"n{name}n {node_out} {node_in} 0 0 nmos_lvt l=20n nfin={fins}"]


def inverter_deck(header, cases):
    """One chain a case: source, resistor, shaping inverter, driver, inverter under test, load."""
    lines = ["* lvt inverter delay", f".include {header}", "vdd vdd 0 {vdd}",
             f"vsource source 0 pulse(0 {{vdd}} {EDGE_RISE - 10e-12:.4g} 20p 20p "
             f"{EDGE_FALL - EDGE_RISE - 20e-12:.4g} 4n)"]
    probes = []
    for index, (fins, load) in enumerate(cases):
        # bench source impedance, unscaled
        lines.append(f"rsource{index} source a{index} 300")
        lines += inverter(f"shape{index}", fins, f"a{index}", f"b{index}")
        lines += inverter(f"drive{index}", fins, f"b{index}", f"c{index}")
        lines += inverter(f"test{index}", fins, f"c{index}", f"y{index}")
        lines += [f"cw_b{index} b{index} 0 {{0.15f*wire*cscale}}",
                  f"cw_c{index} c{index} 0 {{0.15f*wire*cscale}}",
                  # load is the actual capacitance, not scaled by cscale
                  f"cload{index} y{index} 0 {load}f"]
        # starting point of the operating point, which fails without it at ss and ff
        lines.append(f".nodeset v(a{index})=0 v(b{index})={{vdd}} v(c{index})=0 v(y{index})={{vdd}}")
        probes += [f"v(c{index})", f"v(y{index})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              f"tran 0.5p {TSTOP:.4g}", "wrdata inverters.txt " + " ".join(probes),
              ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(time, voltage, level, rising, after=0.0):
    """First time after AFTER at which VOLTAGE crosses LEVEL in the given direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and voltage must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("time or voltage holds a value that is not finite")
    below = voltage < level
    if rising:
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    for i in hits:
        t = time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / (voltage[i + 1] - voltage[i])
        if t >= after:
            return float(t)
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def transition(time, voltage, low, high, rising, after=0.0):
    """Time from LOW to HIGH (rising) or HIGH to LOW (falling) of the first edge after AFTER."""
    if rising:
        start = crossing(time, voltage, low, True, after)
        return crossing(time, voltage, high, True, start) - start
    start = crossing(time, voltage, high, False, after)
    return crossing(time, voltage, low, False, start) - start


def edge_figures(time, node_in, node_out, vdd):
    """Delays and transitions in seconds of an inverter whose input rises first, then falls.

    Each transition is searched after the previous edge of the same node, because the
    output can pass 20 % before the input passes 50 %.
    """
    half, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    in_rise = crossing(time, node_in, half, True)
    in_fall = crossing(time, node_in, half, False, in_rise)
    out_fall = crossing(time, node_out, half, False, in_rise)
    out_rise = crossing(time, node_out, half, True, max(in_fall, out_fall))
    return {
        "delay_rise_ps": (out_rise - in_fall) * 1e12,
        "delay_fall_ps": (out_fall - in_rise) * 1e12,
        "delay_mean_ps": 0.5 * (out_rise - in_fall + out_fall - in_rise) * 1e12,
        "transition_rise_ps": transition(time, node_out, low, high, True, out_fall) * 1e12,
        "transition_fall_ps": transition(time, node_out, low, high, False) * 1e12,
        "input_transition_ps": 0.5 * (transition(time, node_in, low, high, True)
                                      + transition(time, node_in, low, high, False, in_rise)) * 1e12,
    }


def inverter_table(folder, fins=FINS, loads=LOADS_FF):
    """Run all inverter chains in one transient and return a list of row dicts."""
    folder = Path(folder)
    cases = [(count, load) for count in fins for load in loads]
    spice.run(inverter_deck(spice.header(folder), cases), folder, "inverters")
    probes = [name for index in range(len(cases)) for name in (f"v(c{index})", f"v(y{index})")]
    data = spice.read(folder / "inverters.txt", probes)
    time = data[list(data)[0]]
    spice.reaches(time, TSTOP, "inverter delay")
    vdd = spice.corner()["vdd"]
    rows = []
    for index, (count, load) in enumerate(cases):
        try:
            figures = edge_figures(time, data[f"v(c{index})"], data[f"v(y{index})"], vdd)
        except ValueError as error:
            raise spice.SimulationError(f"inverter {count} fins, {load} fF: {error}") from error
        if figures["delay_rise_ps"] <= 0 or figures["delay_fall_ps"] <= 0:
            raise spice.SimulationError(f"inverter {count} fins, {load} fF: delay not positive")
        rows.append({"fins": count, "load_ff": load, **figures})
    return rows


# Files

def write_table(path, notes, columns, rows):
    """Write a CSV whose first line says it is generated."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by sizing/sweep.py. Do not edit by hand.\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[column]:.6g}" for column in columns])


def load_table(path):
    """Columns of a table written by write_table, as float arrays."""
    path = Path(path)
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path} holds no table")
    reader = csv.reader(lines)
    names = next(reader)
    rows = list(reader)
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows of the wrong length or no rows")
    values = np.array(rows, dtype=float)
    return {name: values[:, i] for i, name in enumerate(names)}


def corner_note(name):
    values = spice.corner(name)
    return (f"Corner {name}: {values['process']} models, vdd {values['vdd']} V, "
            f"{values['temp']} C, cscale {values['cscale']}.")


def main():
    name = spice.corner_name()
    folder = spice.workdir("sizing")
    tables = device_tables(folder)
    for model, columns in tables.items():
        rows = [dict(zip(columns, values)) for values in zip(*columns.values())]
        notes = [corner_note(name),
                 f"{model}, one fin, l = 20 nm, |Vds| = {VDS} V, source and bulk together. "
                 "Magnitudes for pmos.",
                 "gm, gds, Cgg (total) and Vth are BSIM-CMG operating-point outputs. "
                 "ft = gm / (2 pi Cgg). overdrive = |Vgs| - |Vth|."]
        write_table(table_path(f"gmid_{model}", name), notes, DEVICE_COLUMNS, rows)
        middle = columns["vgs_v"].searchsorted(0.45)
        print(f"{model}.id_ua_at_0v7 = {columns['id_ua'][-1]:.4g}")
        print(f"{model}.gm_over_id_at_0v45 = {columns['gm_over_id_per_v'][middle]:.4g}")
        print(f"{model}.vth_v = {columns['vth_v'][0]:.4g}")
    rows = inverter_table(folder)
    notes = [corner_note(name),
             "lvt inverter, pmos and nmos of equal fins, driven by an equal inverter that a "
             "third equal inverter drives from a 20 ps edge through 300 ohm.",
             "load_ff is the actual capacitance on the output. The driver output has 0.15 fF "
             "times wire and cscale of wire load.",
             "delay_rise is input falling to output rising at 50 %. transitions are 20 % to 80 %."]
    write_table(table_path("inverter_delay", name), notes, INVERTER_COLUMNS, rows)
    for row in rows:
        if row["load_ff"] in (1, 5, 20):
            print(f"inverter_{row['fins']}fin_{row['load_ff']:g}ff.delay_mean_ps = "
                  f"{row['delay_mean_ps']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
