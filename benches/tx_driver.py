"""Write driver bench: pad capacitance and leakage with oe low, pull-up and pull-down resistance.

The pad is driven from a source through 100 ohm, and the bench reads the pad's own voltage,
so the series resistor does not enter the figures. d, seg0 to seg7 and oe are static levels
fed through 1 kohm each. pad_cap_ff is the largest of the pad capacitances at 0 V, vddq/2
and vddq, and holds the output devices' drain junctions as well as their overlap and
gate-drain capacitance.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import spice  # noqa: E402

SEGMENTS = 8
FREQUENCY = 1e9
WINDOW = 0.02


# Measurement

def resistance(voltage, current, at, window=WINDOW):
    """Small-signal resistance at AT from a sweep of pad voltage and the current into the pad."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape:
        raise ValueError(f"voltage {voltage.shape} and current {current.shape} do not match")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise ValueError("sweep holds values that are not finite")
    near = np.abs(voltage - at) <= window
    if np.count_nonzero(near) < 3:
        raise ValueError(f"fewer than 3 sweep points within {window} V of {at} V")
    slope = np.polyfit(voltage[near], current[near], 1)[0]
    if slope <= 0:
        raise ValueError(f"conductance {slope} S is not positive")
    return 1 / slope


def worst_leakage(currents):
    """Largest magnitude of the pad currents."""
    currents = np.asarray(currents, dtype=float)
    if currents.size == 0 or not np.all(np.isfinite(currents)):
        raise ValueError(f"leakage currents {currents} are missing or not finite")
    return float(np.max(np.abs(currents)))


# Decks

def deck(folder, data, enable, segments, commands):
    """Driver with static inputs and the pad fed from vpad through 100 ohm."""
    level = {True: "{vdd}", False: "0"}
    lines = ["* tx_driver bench", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['tx_driver'])}",
             "vsupply vdd 0 {vdd}", "vio vddq 0 {vddq}",
             f"vdata data_source 0 {level[data]}", "rdata data_source d {1k*rscale}",
             f"venable enable_source 0 {level[enable]}", "renable enable_source oe {1k*rscale}"]
    for index in range(SEGMENTS):
        lines += [f"vseg{index} seg{index}_source 0 {level[segments]}",
                  f"rseg{index} seg{index}_source seg{index} {{1k*rscale}}"]
    pins = " ".join(f"seg{index}" for index in range(SEGMENTS))
    lines += ["vpad pad_source 0 dc 0 ac 1", "rpad pad_source dq {100*rscale}",
              f"xdriver vdd 0 vddq d {pins} oe dq tx_driver",
              ".control", "set wr_singlescale", "set wr_vecnames", *commands, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pad_current(table):
    """Current into the pad: vpad's branch current flows from its + node through the source."""
    return -table["i(vpad)"]


def main():
    values = spice.corner()
    vddq = values["vddq"]
    folder = spice.workdir("tx_driver")

    # pad capacitance, oe low, at 0 V, vddq/2 and vddq
    caps = []
    for index, bias in enumerate((0.0, vddq / 2, vddq)):
        name = f"cap_{index}"
        commands = [f"alter vpad dc = {bias}", f"ac lin 3 {FREQUENCY:g} {3 * FREQUENCY:g}",
                    "let susceptance = imag(-i(vpad) / v(dq))", f"wrdata {name}.txt susceptance"]
        spice.run(deck(folder, False, False, True, commands), folder, name)
        table = spice.read(folder / f"{name}.txt", ["frequency", "susceptance"])
        if abs(table["frequency"][0] - FREQUENCY) > 1:
            raise spice.SimulationError(f"{name}.txt starts at {table['frequency'][0]} Hz")
        caps.append(table["susceptance"][0] / (2 * np.pi * FREQUENCY))
    if min(caps) <= 0:
        raise spice.SimulationError(f"pad capacitance {caps} is not positive")

    # leakage, oe low, d both ways, pad at 0 V and vddq
    leaks = []
    for data in (False, True):
        name = f"leak_{int(data)}"
        commands = [f"dc vpad 0 {vddq} {vddq}", f"wrdata {name}.txt v(dq) i(vpad)"]
        spice.run(deck(folder, data, False, True, commands), folder, name)
        table = spice.read(folder / f"{name}.txt", ["v(dq)", "i(vpad)"])
        if len(table["v(dq)"]) != 2 or abs(table["v(dq)"][-1] - vddq) > 1e-3 or abs(table["v(dq)"][0]) > 1e-3:
            raise spice.SimulationError(f"{name} did not reach both pad levels: {table['v(dq)']}")
        leaks += list(pad_current(table))

    # resistance, oe high, all segments on
    ohms = {}
    for data, label in ((True, "pullup"), (False, "pulldown")):
        name = f"sweep_{label}"
        # The 100 ohm source divides the sweep, so it spans far beyond the pad range. With
        # slow passives and a fast driver the pad needs 1.7 V at the source to reach vddq/2.
        commands = [f"dc vpad {vddq / 2 - 2:.4f} {vddq / 2 + 2:.4f} 0.004",
                    f"wrdata {name}.txt v(dq) i(vpad)"]
        spice.run(deck(folder, data, True, True, commands), folder, name)
        table = spice.read(folder / f"{name}.txt", ["v(dq)", "i(vpad)"])
        ohms[label] = resistance(table["v(dq)"], pad_current(table), vddq / 2)

    print(f"pad_cap_ff = {max(caps) * 1e15:.2f}")
    print(f"leak_ua = {worst_leakage(leaks) * 1e6:.4f}")
    print(f"r_pullup_ohm = {ohms['pullup']:.2f}")
    print(f"r_pulldown_ohm = {ohms['pulldown']:.2f}")
    for bias, cap in zip(("0 V", "vddq/2", "vddq"), caps):
        print(f"  pad capacitance at {bias}: {cap * 1e15:.2f} fF", file=sys.stderr)
    for (data, pad), leak in zip([(d, p) for d in (0, 1) for p in ("0 V", "vddq")], leaks):
        print(f"  leakage with d = {data}, pad at {pad}: {leak * 1e9:.2f} nA", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
