"""Per-length RLGC model of the 4 mm interposer bus and the ladder netlist made from it.

Run `python3 channel/rlgc.py` to write channel/interposer.sp and doc/channel_loss.png and
print the fitted figures. `python3 channel/rlgc.py --fit` refits the stored constants.

Per-length values are in SI units per metre. The series impedance per metre is

    z(f) = R_dc + sum_k (R_k || j w L_k) + j w L

where the two R_k || L_k branches model the skin effect (internal inductance at low
frequency, added resistance at high frequency). The shunt admittance per metre is

    y(f) = j w C + j w C_d / (1 + j w R_d C_d)

where the series R_d C_d branch models the dielectric loss. C is the line's whole
capacitance with its neighbours grounded, so the ground capacitance of a coupled line is C
less its coupling capacitances. The values do not follow the corners.
"""

import argparse
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "interposer.sp"
LOSS_PLOT = ROOT / "doc" / "channel_loss.png"

LENGTH = 4e-3
SEGMENTS = 20
REFERENCE = 40.0
BUMP_CAPACITANCE = 150e-15

TARGET_LOSS_DB = 2.0
TARGET_FREQUENCY = 6.4e9
TARGET_IMPEDANCE = 40.0
DELAY_PER_METRE = 6.67e-9       # phase delay at 6.4 GHz, effective permittivity 4.0
SKIN_ONSET = 4e9                # skin depth reaches half a 2 um thickness
LOSS_TANGENT = 0.01             # at TARGET_FREQUENCY
DIELECTRIC_CORNER = 10e9

# Fitted by fit(), rounded to four digits
CAPACITANCE = 1.684e-10         # F/m
INDUCTANCE = 1.978e-7           # H/m, external loop
DC_RESISTANCE = 2.936e3         # ohm/m
SKIN_BRANCHES = ((7.293e2, 1.084e-7), (4.427e3, 6.130e-8))   # (ohm/m, H/m)
DIELECTRIC_BRANCH = (4.290, 3.710e-12)                       # (ohm m, F/m)

# Lm/L and Cm/C by neighbour distance
COUPLING = {1: (0.20, 0.12), 2: (0.06, 0.02)}

LINES = ("n2", "n1", "v", "p1", "p2")


def values():
    """Stored per-length values as a dictionary."""
    return {"capacitance": CAPACITANCE, "inductance": INDUCTANCE,
            "dc_resistance": DC_RESISTANCE, "skin_branches": SKIN_BRANCHES,
            "dielectric_branch": DIELECTRIC_BRANCH}


def series_impedance(frequency, model=None):
    """Series impedance per metre, z(f)."""
    model = model or values()
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    z = model["dc_resistance"] + omega * model["inductance"]
    for resistance, inductance in model["skin_branches"]:
        z = z + resistance * omega * inductance / (resistance + omega * inductance)
    return z


def shunt_admittance(frequency, model=None):
    """Shunt admittance per metre, y(f)."""
    model = model or values()
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    resistance, capacitance = model["dielectric_branch"]
    return omega * model["capacitance"] + omega * capacitance / (1 + omega * resistance * capacitance)


def characteristic_impedance(frequency, model=None):
    return np.sqrt(series_impedance(frequency, model) / shunt_admittance(frequency, model))


def propagation(frequency, model=None):
    return np.sqrt(series_impedance(frequency, model) * shunt_admittance(frequency, model))


def phase_delay(frequency, model=None):
    """Phase delay of the 4 mm line."""
    return propagation(frequency, model).imag / (2 * np.pi * frequency) * LENGTH


def line_network(frequency, model=None, bumps=False):
    """scikit-rf network of the isolated 4 mm line in a 40 ohm reference.

    With bumps, 150 fF shunt capacitors sit at both ends.
    """
    frequency = np.asarray(frequency, dtype=float)
    grid = skrf.Frequency.from_f(frequency, unit="Hz")
    media = skrf.media.DefinedGammaZ0(grid, z0_port=REFERENCE,
                                      z0=characteristic_impedance(frequency, model),
                                      gamma=propagation(frequency, model))
    line = media.line(LENGTH, "m")
    if not bumps:
        return line
    bump = media.shunt_capacitor(BUMP_CAPACITANCE)
    return bump ** line ** bump


def insertion_loss_db(frequency, model=None, bumps=False):
    """Insertion loss, -20 log10 |S21|, of the isolated line in a 40 ohm reference."""
    network = line_network(np.atleast_1d(frequency), model, bumps)
    return -network.s_db[:, 1, 0]


def open_transfer(frequency, model=None):
    """V(receiver end) / V(source) with a 40 ohm source and the far end open, bumps included.

    With the source equal to the reference impedance and an open load,
    V2 / Vs = S21 / (1 - S22).
    """
    network = line_network(frequency, model, bumps=True)
    return network.s[:, 1, 0] / (1 - network.s[:, 1, 1])


def open_response(source, step, model=None):
    """Receiver-end voltage for a source waveform sampled every STEP, by FFT of open_transfer.

    The waveform is padded to twice its length, so it must settle within its first half.
    """
    source = np.asarray(source, dtype=float)
    count = 2 * len(source)
    spectrum = np.fft.rfft(source, count)
    frequency = np.fft.rfftfreq(count, step)
    transfer = np.ones(len(frequency), dtype=complex)      # open end: unity at DC
    transfer[1:] = open_transfer(frequency[1:], model)
    return np.fft.irfft(spectrum * transfer, count)[:len(source)]


def ladder_transfer(frequency, segments=SEGMENTS, model=None):
    """S21 of the isolated pi-section ladder in a 40 ohm reference, bumps excluded."""
    frequency = np.asarray(frequency, dtype=float)
    step = LENGTH / segments
    z = series_impedance(frequency, model) * step
    y = shunt_admittance(frequency, model) * step
    a = 1 + z * y / 2
    b = z
    c = y * (1 + z * y / 4)
    section = np.stack([np.stack([a, b], -1), np.stack([c, a], -1)], -2)
    chain = np.broadcast_to(np.eye(2, dtype=complex), section.shape).copy()
    for _ in range(segments):
        chain = chain @ section
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / REFERENCE + c * REFERENCE + d)


def fit():
    """Per-length values that meet the loss, impedance and delay targets at 6.4 GHz."""
    # skin shape R(f)/R_dc = sqrt(1 + f/SKIN_ONSET), two branches
    grid = np.logspace(8, np.log10(20e9), 60)
    shape = np.sqrt(1 + grid / SKIN_ONSET)

    def branches(parameters, scale=1.0):
        return tuple((scale * gain, scale * gain / (2 * np.pi * corner * 1e9))
                     for gain, corner in zip(parameters[0::2], parameters[1::2]))

    def misfit(parameters):
        model = {"dc_resistance": 1.0, "inductance": 0.0, "skin_branches": branches(parameters)}
        return series_impedance(grid, model).real / shape - 1

    skin = least_squares(misfit, [0.5, 3.0, 1.5, 20.0], bounds=(0, np.inf)).x

    def model_for(inductance, capacitance, resistance):
        ratio = TARGET_FREQUENCY / DIELECTRIC_CORNER
        dielectric = LOSS_TANGENT * capacitance * (1 + ratio * ratio) / ratio
        return {"capacitance": capacitance, "inductance": inductance, "dc_resistance": resistance,
                "skin_branches": branches(skin, resistance),
                "dielectric_branch": (1 / (2 * np.pi * DIELECTRIC_CORNER * dielectric), dielectric)}

    start = np.array([DELAY_PER_METRE * TARGET_IMPEDANCE, DELAY_PER_METRE / TARGET_IMPEDANCE, 3e3])
    target = np.array([TARGET_FREQUENCY])

    def errors(parameters):
        model = model_for(*(parameters * start))
        return [insertion_loss_db(target, model)[0] / TARGET_LOSS_DB - 1,
                abs(characteristic_impedance(target, model)[0]) / TARGET_IMPEDANCE - 1,
                phase_delay(target, model)[0] / LENGTH / DELAY_PER_METRE - 1]

    solution = least_squares(errors, [1.0, 1.0, 1.0], xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(solution.fun)) > 1e-6:
        raise RuntimeError(f"fit missed its targets by {solution.fun}")
    return model_for(*(solution.x * start))


def _number(value):
    return f"{value:.5g}"


def _node(name, k, segments, drive, receive):
    return drive if k == 0 else receive if k == segments else f"{name}_{k}"


def _line_elements(name, drive, receive, segments, ground_capacitance, vss):
    """Series and shunt elements of one line, by segment."""
    step = LENGTH / segments
    rows = []
    node = lambda k: _node(name, k, segments, drive, receive)
    for k in range(1, segments + 1):
        dc, skin1, skin2 = f"{name}_{k}_dc", f"{name}_{k}_skin1", f"{name}_{k}_skin2"
        rows.append(f"rdc_{name}_{k} {node(k - 1)} {dc} {_number(DC_RESISTANCE * step)}")
        rows.append(f"rskin1_{name}_{k} {dc} {skin1} {_number(SKIN_BRANCHES[0][0] * step)}")
        rows.append(f"lskin1_{name}_{k} {dc} {skin1} {_number(SKIN_BRANCHES[0][1] * step)}")
        rows.append(f"rskin2_{name}_{k} {skin1} {skin2} {_number(SKIN_BRANCHES[1][0] * step)}")
        rows.append(f"lskin2_{name}_{k} {skin1} {skin2} {_number(SKIN_BRANCHES[1][1] * step)}")
        rows.append(f"l_{name}_{k} {skin2} {node(k)} {_number(INDUCTANCE * step)}")
    for k in range(segments + 1):
        share = 0.5 if k in (0, segments) else 1.0
        dielectric = f"{name}_{k}_dielectric"
        rows.append(f"c_{name}_{k} {node(k)} {vss} {_number(ground_capacitance * step * share)}")
        rows.append(f"rdielectric_{name}_{k} {node(k)} {dielectric} "
                    f"{_number(DIELECTRIC_BRANCH[0] / (step * share))}")
        rows.append(f"cdielectric_{name}_{k} {dielectric} {vss} "
                    f"{_number(DIELECTRIC_BRANCH[1] * step * share)}")
    return rows


def _bumps(name, drive, receive, vss):
    return [f"cbump_{name}_drive {drive} {vss} {_number(BUMP_CAPACITANCE)}",
            f"cbump_{name}_receive {receive} {vss} {_number(BUMP_CAPACITANCE)}"]


def netlist(segments=SEGMENTS):
    """Text of channel/interposer.sp."""
    step = LENGTH / segments
    delay = phase_delay(TARGET_FREQUENCY) / segments
    out = ["* Generated by channel/rlgc.py from its per-length values: do not edit by hand.",
           f"* {LENGTH * 1e3:g} mm RLGC ladder of {segments} pi sections "
           f"({delay * 1e12:.2f} ps a section at 6.4 GHz), {BUMP_CAPACITANCE * 1e15:g} fF bump and ESD at each end.",
           "* Receiver ends open. Values do not follow the corners.",
           "* Coupling Lm/L, Cm/C: " + ", ".join(
               f"distance {distance} {inductive:g}, {capacitive:g}"
               for distance, (inductive, capacitive) in COUPLING.items()),
           ""]
    # coupled bus
    ports = " ".join([f"d_{n}" for n in LINES] + [f"r_{n}" for n in LINES] + ["vss"])
    out.append(f".subckt interposer {ports}")
    for index, name in enumerate(LINES):
        mutual = sum(COUPLING[abs(index - other)][1] for other in range(len(LINES))
                     if abs(index - other) in COUPLING)
        out += _bumps(name, f"d_{name}", f"r_{name}", "vss")
        out += _line_elements(name, f"d_{name}", f"r_{name}", segments,
                              CAPACITANCE * (1 - mutual), "vss")
    for first in range(len(LINES)):
        for second in range(first + 1, len(LINES)):
            distance = second - first
            if distance not in COUPLING:
                continue
            inductive, capacitive = COUPLING[distance]
            one, other = LINES[first], LINES[second]
            for k in range(1, segments + 1):
                out.append(f"k_{one}_{other}_{k} l_{one}_{k} l_{other}_{k} {inductive:g}")
            for k in range(segments + 1):
                share = 0.5 if k in (0, segments) else 1.0
                node_one = _node(one, k, segments, f"d_{one}", f"r_{one}")
                node_other = _node(other, k, segments, f"d_{other}", f"r_{other}")
                out.append(f"cmutual_{one}_{other}_{k} {node_one} {node_other} "
                           f"{_number(capacitive * CAPACITANCE * step * share)}")
    out.append(".ends interposer")
    out.append("")
    # isolated line
    out.append(".subckt interposer_line d r vss")
    out += _bumps("line", "d", "r", "vss")
    out += _line_elements("line", "d", "r", segments, CAPACITANCE, "vss")
    out.append(".ends interposer_line")
    return "\n".join(out) + "\n"


def plot_loss(path=LOSS_PLOT):
    """Insertion loss against frequency to 20 GHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(0.05e9, 20e9, 400)
    figure, axes = plt.subplots(figsize=(4.5, 2.8), dpi=100)
    axes.plot(frequency / 1e9, insertion_loss_db(frequency), label="line")
    axes.plot(frequency / 1e9, insertion_loss_db(frequency, bumps=True), label="line and 150 fF ends")
    axes.axvline(TARGET_FREQUENCY / 1e9, color="grey", linewidth=0.6)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("4 mm line, |S21| in 40 ohm", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def figures():
    """Loss, impedance and ladder error of the stored values."""
    target = np.array([TARGET_FREQUENCY])
    grid = np.linspace(0.1e9, 20e9, 200)
    grid[np.argmin(abs(grid - TARGET_FREQUENCY))] = TARGET_FREQUENCY
    exact = np.abs(line_network(grid).s[:, 1, 0])
    ladder = np.abs(ladder_transfer(grid))
    transfer = np.abs(open_transfer(grid))
    return {
        "loss_6g4_db": insertion_loss_db(target)[0],
        "loss_6g4_bumps_db": insertion_loss_db(target, bumps=True)[0],
        "z0_6g4_ohm": abs(characteristic_impedance(target)[0]),
        "z0_high_ohm": np.sqrt(INDUCTANCE / CAPACITANCE),
        "delay_6g4_ps": phase_delay(TARGET_FREQUENCY) * 1e12,
        "dc_resistance_ohm": DC_RESISTANCE * LENGTH,
        "ladder_error_20g_db": np.max(np.abs(20 * np.log10(ladder / exact))),
        "open_transfer_6g4_db": 20 * np.log10(transfer[np.argmin(abs(grid - TARGET_FREQUENCY))]),
        "open_transfer_20g_db": 20 * np.log10(transfer[-1]),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit", action="store_true", help="print refitted per-length values")
    if parser.parse_args().fit:
        for key, value in fit().items():
            print(f"{key} = {np.array(value).tolist()}")
        return
    NETLIST.write_text(netlist())
    plot_loss()
    for key, value in figures().items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
