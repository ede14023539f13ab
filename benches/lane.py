"""Transistor read lane: PRBS7 from the DRAM bench through the interposer into the read slice.

A short run of the strobe path first measures its delay at this corner, and the bit that
path 0 takes is predicted from it. The lane is then compared at that one rotation, with no
alignment search, so a wrong prediction shows as errors.
"""

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from readslice import measure, sources, spice  # noqa: E402

UI = sources.UI
CELLS = ["vref_gen", "bias_gen", "strobe_rx", "delay_line", "divider", "window_gen",
         "integrator", "slicer", "retimer", "demux", "tx_driver"]
TOP = spice.CIRCUITS / "read_slice.sp"

# Delay codes, fixed until the training logic finds them. Each puts the start of path 0's
# window on a bit boundary at the pad at its corner, from the strobe path delay that
# benches/strobe_phase.py measures (doc/lane.md).
CODES = {"tt": 116, "ss": 94, "ff": 65}

# Bench timing
RAMP = 100e-12            # supplies rise from 0 V
RELEASE = 2.0e-9          # rst falls while the strobe is static, after the bias settles
START = 2.5e-9            # first strobe edge and first data bit at the DRAM
SKIPPED_WORDS = 3         # preamble words, dropped before the comparison
COMPARED_WORDS = 64       # 512 bits, four PRBS7 periods and more
WORD = 8

# The demux launches the word that starts with path 0's first window this many words
# after its first ck_rd2 edge (doc/blocks.md, measured by benches/demux.py).
DEMUX_FIRST_WORD = 1


def controls(code, half=0):
    """Register outputs: static levels of the logic, and rst with a real edge."""
    lines = ["* register outputs"]
    for bit in range(8):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vcode{bit} code{bit} 0 {level}")
    lines += [f"vhalf half 0 {'{vdd}' if half else '0'}",
              "ven en 0 {vdd}", "voe oe 0 0", "vtxd txd 0 0"]
    lines += [f"vseg{bit} seg{bit} 0 0" for bit in range(8)]
    lines += ["* rst from a logic inverter",
              f"vrst_b rst_b 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + 20e-12:.4e} {{vdd}})",
              "nrst_p rst rst_b vdd_logic vdd_logic pmos_lvt l=20n nfin=2",
              "nrst_n rst rst_b 0 0 nmos_lvt l=20n nfin=2",
              f"vdd_logic vdd_logic 0 pwl(0 0 {RAMP:.4e} {{vdd}})"]
    return lines


def top_instance():
    ports = (["vdd", "0", "vddq", "dq", "rdqs_t", "rdqs_c", "en", "rst", "half"]
             + [f"code{bit}" for bit in range(8)] + ["oe", "txd"] + [f"seg{bit}" for bit in range(8)]
             + [f"rx{bit}" for bit in range(8)] + ["ck_rd2", "ck_rd4"])
    return "xslice " + " ".join(ports) + " read_slice"


def loads():
    """The deserialiser's flip-flop inputs on rx and its clock pins on ck_rd2 and ck_rd4."""
    lines = [f"crx{bit} rx{bit} 0 {{1f*cscale}}" for bit in range(8)]
    lines += ["cck_rd2 ck_rd2 0 {4f*cscale}", "cck_rd4 ck_rd4 0 {2f*cscale}"]
    return lines


def deck(folder, bits, stop, probes, code, step="1p"):
    """The lane from power-up.

    The operating point of the whole lane does not converge, so the run starts at 0 V and
    ramps the supplies. vref starts at its final value, as after a long time powered, because
    its decoupling would take 25 ns to charge. A step of at most 1 ps keeps the ASAP7 models
    accurate, and a smaller one made ngspice take six times as long.
    """
    run = sources.dram(START, bits)
    lines = [f"* read lane, {bits} bits",
             f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, CELLS)}",
             f".include {TOP}",
             f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})", f"vddq vddq 0 pwl(0 0 {RAMP:.4e} {{vddq}})",
             ".ic v(xslice.vref)={vddq/2}"]
    lines += run.lines + controls(code) + [top_instance()] + loads()
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step} {stop:.6e} 0 {step} uic",
              "wrdata lane.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", run


def clock_delay(folder, code):
    """Delay from the strobe's first rising crossing at the pad to path 0's window."""
    stop = START + 12 * UI
    text, run = deck(folder, 16, stop, ["v(rdqs_t)", "v(rdqs_c)", "v(xslice.win_b0)",
                                        "v(xslice.p0)"], code)
    spice.run(text, folder, "clock")
    table = spice.read(folder / "lane.txt")
    spice.reaches(table["time"], stop, "clock run")
    t = table["time"]
    vdd = spice.corner()["vdd"]
    strobe = measure.edges(t, table["v(rdqs_t)"] - table["v(rdqs_c)"], 0.0, rising=True)
    window = measure.edges(t, table["v(xslice.win_b0)"], vdd / 2, rising=False)
    window = window[window > RELEASE + 20e-12]
    if len(strobe) == 0 or len(window) == 0:
        raise spice.SimulationError("clock run: no strobe edge or no window at path 0")
    return window[0] - strobe[0], strobe[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="write the held eye of the four paths to this PNG")
    args = parser.parse_args()

    folder = spice.workdir("lane")
    code = CODES[spice.corner_name()]
    vdd = spice.corner()["vdd"]
    vddq = spice.corner()["vddq"]

    # rotation from the strobe path delay
    delay, _ = clock_delay(folder, code)
    first_bit = int(round(delay / UI))
    print(f"strobe_path_delay_ps = {delay * 1e12:.2f}")
    print(f"window_phase_ui = {delay / UI - first_bit:.3f}")
    print(f"first_bit = {first_bit}")

    # lane run
    words = SKIPPED_WORDS + COMPARED_WORDS + DEMUX_FIRST_WORD + 4
    bits = words * WORD + first_bit + 8
    stop = START + (bits - 4) * UI
    probes = ["v(dq)", "v(xslice.vref)", "v(rdqs_t)", "v(rdqs_c)", "v(ck_rd2)", "v(xslice.p0)"]
    probes += [f"v(rx{bit})" for bit in range(8)]
    for path in range(4):
        probes += [f"v(xslice.outp{path})", f"v(xslice.outn{path})", f"v(xslice.sclk{path})"]
    probes += ["i(vdd)", "i(vddq)"]
    text, run = deck(folder, bits, stop, probes, code)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, "lane")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    table = spice.read(folder / "lane.txt")
    spice.reaches(table["time"], stop, "lane run")
    t = table["time"]

    # received words at the predicted rotation
    after = t > RELEASE
    received = measure.word_bits(t[after], [table[f"v(rx{bit})"][after] for bit in range(8)],
                                 table["v(ck_rd2)"][after], vdd / 2)
    offset = first_bit + WORD * (SKIPPED_WORDS - DEMUX_FIRST_WORD)
    received = received[WORD * SKIPPED_WORDS:WORD * (SKIPPED_WORDS + COMPARED_WORDS)]
    if len(received) < WORD * COMPARED_WORDS:
        raise spice.SimulationError(f"lane gave {len(received)} bits, {WORD * COMPARED_WORDS} expected")
    errors, compared = measure.compare(run.bits, received, offset)

    # held eye of each path at its slicer's decision
    p0 = measure.edges(t, table["v(xslice.p0)"], vdd / 2, rising=True)
    p0 = p0[p0 > RELEASE]
    first_compared = first_bit + WORD * SKIPPED_WORDS
    last_compared = first_compared + compared
    eyes, held = [], {}
    for path in range(4):
        values, times = measure.held_values(t, table[f"v(xslice.outp{path})"], table[f"v(xslice.outn{path})"],
                                            table[f"v(xslice.sclk{path})"], vdd / 2)
        index = np.round((times - p0[0]) / UI).astype(int) - 1 + first_bit
        keep = (index >= first_compared) & (index < last_compared)
        values, index = values[keep], index[keep]
        sent = run.bits[index]
        held[path] = (values, sent)
        eyes.append(measure.held_eye(values, sent))
        print(f"held_eye_path{path}_mv = {eyes[-1] * 1e3:.2f}")
    worst, worst_index = measure.worst_path(eyes)

    # pad eye and energy over the compared bits
    t0 = START + first_compared * UI
    t1 = START + last_compared * UI
    pad = (t >= t0) & (t <= t1)
    width = measure.pad_eye_width(t[pad], table["v(dq)"][pad], vddq / 2, UI, START)
    energy = (measure.energy_per_bit(t, table["i(vdd)"], vdd, compared, t0, t1)
              + measure.energy_per_bit(t, table["i(vddq)"], vddq, compared, t0, t1))

    print(f"code = {code}")
    print(f"rotation = {offset % 16}")
    print(f"simulated_bits = {bits}")
    print(f"cpu_seconds_per_bit = {cpu / bits:.3f}")
    print(f"bits = {compared}")
    print(f"errors = {errors}")
    print(f"held_eye_mv = {worst * 1e3:.2f}")
    print(f"held_eye_worst_path = {worst_index}")
    print(f"pad_eye_width_ui = {width:.4f}")
    print(f"read_energy_pj = {energy:.4f}")

    if args.plot:
        plot(held, args.plot)


def plot(held, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 4, figsize=(8, 2.6), sharey=True)
    for k, axis in enumerate(axes):
        values, sent = held[k]
        for bit, colour in ((1, "tab:blue"), (0, "tab:red")):
            chosen = values[sent == bit] * 1e3
            axis.plot(np.full(len(chosen), bit) + np.linspace(-0.2, 0.2, len(chosen)), chosen, ".",
                      color=colour, markersize=3)
        axis.axhline(0, color="0.5", linewidth=0.5)
        axis.set_title(f"path {k}", fontsize=9)
        axis.set_xticks([0, 1])
        axis.set_xlabel("bit sent", fontsize=8)
    axes[0].set_ylabel("held outp - outn (mV)", fontsize=8)
    figure.suptitle(f"Held integrator outputs at the decision, {spice.corner_name()} schematic lane", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    main()
