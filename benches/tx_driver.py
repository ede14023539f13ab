"""Write driver bench: pad capacitance and leakage with oe low, pull-up and pull-down resistance.

The pad is driven from a source through 100 ohm, and the bench reads the pad's own voltage,
so the series resistor does not enter the figures. d, seg0 to seg7 and oe are static levels
fed through 1 kohm each. pad_cap_ff is the largest of the pad capacitances at 0 V, vddq/2
and vddq, and holds the output devices' drain junctions as well as their overlap and
gate-drain capacitance. Capacitance and leakage are taken with every segment on and with
every segment off (the read lane's state), the worst of both. The resistances are taken
with all segments on, and with segment 0 alone on, which should give eight times as much.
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
    """Driver with static inputs and the pad fed from vpad through 100 ohm.

    SEGMENTS is one level for all eight segments or a list of eight levels.
    """
    if isinstance(segments, bool):
        segments = [segments] * SEGMENTS
    level = {True: "{vdd}", False: "0"}
    lines = ["* tx_driver bench", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['tx_driver'])}",
             "vsupply vdd 0 {vdd}", "vio vddq 0 {vddq}",
             f"vdata data_source 0 {level[data]}", "rdata data_source d {1k*rscale}",
             f"venable enable_source 0 {level[enable]}", "renable enable_source oe {1k*rscale}"]
    for index in range(SEGMENTS):
        lines += [f"vseg{index} seg{index}_source 0 {level[segments[index]]}",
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
    states = {"on": True, "off": False}

    # pad capacitance, oe low, at 0 V, vddq/2 and vddq, every segment on and every segment off
    caps = {}
    for state, segments in states.items():
        for index, bias in enumerate((0.0, vddq / 2, vddq)):
            name = f"cap_{state}_{index}"
            commands = [f"alter vpad dc = {bias}", f"ac lin 3 {FREQUENCY:g} {3 * FREQUENCY:g}",
                        "let susceptance = imag(-i(vpad) / v(dq))", f"wrdata {name}.txt susceptance"]
            spice.run(deck(folder, False, False, segments, commands), folder, name)
            table = spice.read(folder / f"{name}.txt", ["frequency", "susceptance"])
            if abs(table["frequency"][0] - FREQUENCY) > 1:
                raise spice.SimulationError(f"{name}.txt starts at {table['frequency'][0]} Hz")
            caps[(state, ("0 V", "vddq/2", "vddq")[index])] = table["susceptance"][0] / (2 * np.pi * FREQUENCY)
    if min(caps.values()) <= 0:
        raise spice.SimulationError(f"pad capacitance {caps} is not positive")

    # leakage, oe low, d both ways, pad at 0 V and vddq, segments on and off
    leaks = {}
    for state, segments in states.items():
        for data in (False, True):
            name = f"leak_{state}_{int(data)}"
            commands = [f"dc vpad 0 {vddq} {vddq}", f"wrdata {name}.txt v(dq) i(vpad)"]
            spice.run(deck(folder, data, False, segments, commands), folder, name)
            table = spice.read(folder / f"{name}.txt", ["v(dq)", "i(vpad)"])
            if len(table["v(dq)"]) != 2 or abs(table["v(dq)"][-1] - vddq) > 1e-3 or abs(table["v(dq)"][0]) > 1e-3:
                raise spice.SimulationError(f"{name} did not reach both pad levels: {table['v(dq)']}")
            for pad, current in zip(("0 V", "vddq"), pad_current(table)):
                leaks[(state, int(data), pad)] = current

    # resistance, oe high, all segments on and segment 0 alone
    ohms = {}
    for segments, suffix in ((True, ""), ([True] + [False] * (SEGMENTS - 1), "_one_segment")):
        for data, label in ((True, "pullup"), (False, "pulldown")):
            name = f"sweep_{label}{suffix}"
            # The 100 ohm source divides the sweep, so it spans far beyond the pad range. With
            # slow passives and a fast driver the pad needs 1.7 V at the source to reach vddq/2.
            commands = [f"dc vpad {vddq / 2 - 2:.4f} {vddq / 2 + 2:.4f} 0.004",
                        f"wrdata {name}.txt v(dq) i(vpad)"]
            spice.run(deck(folder, data, True, segments, commands), folder, name)
            table = spice.read(folder / f"{name}.txt", ["v(dq)", "i(vpad)"])
            ohms[label + suffix] = resistance(table["v(dq)"], pad_current(table), vddq / 2)

    print(f"pad_cap_ff = {max(caps.values()) * 1e15:.2f}")
    print(f"leak_ua = {worst_leakage(list(leaks.values())) * 1e6:.4f}")
    print(f"r_pullup_ohm = {ohms['pullup']:.2f}")
    print(f"r_pulldown_ohm = {ohms['pulldown']:.2f}")
    print(f"r_pullup_one_segment_ohm = {ohms['pullup_one_segment']:.2f}")
    print(f"r_pulldown_one_segment_ohm = {ohms['pulldown_one_segment']:.2f}")
    for (state, bias), cap in caps.items():
        print(f"  pad capacitance, segments {state}, at {bias}: {cap * 1e15:.2f} fF", file=sys.stderr)
    for (state, data, pad), leak in leaks.items():
        print(f"  leakage, segments {state}, d = {data}, pad at {pad}: {leak * 1e9:.2f} nA", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
