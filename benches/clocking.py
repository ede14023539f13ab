"""Divider and window_gen bench: reset release, quadrature, windows and power.

The divider runs from ck and ckb at 6.4 GHz, each a complementary source with 20 ps edges
behind 500 ohm, so the clock at the divider input has ideal duty and real edges and
source impedance. The duty error of the delay line belongs to its own bench, and
clock_duty_error_ps shows what is left here. Four window_gen instances take the phases
as paths 0 to 3 of doc/blocks.md. Supplies ramp from 0 V with rst high, ck toggles twice
in reset, then ck stops low, rst falls, and ck starts again. Figures are printed as
`name = number`. power_mw is the divider's supply alone and window_gen_power_mw one
window_gen's.

Window widths are the low times of win_b at vdd/2. conduction_levels and
integrating_windows measure the window that an integrator integrates over, on its win
node, for the lane and window mismatch benches. The first SETTLED_WINDOWS windows of
each path after release are left out of the settled figures and shown alone as
first_window_error_ps.

Loads, scaled by cscale like every ideal capacitor:
  ck, ckb: 4 fF, the wire of read_slice.sp
  each phase: four window_gen inputs (26 fins, about 1.7 fF), 2.5 fF for the retimer and
    demux gates (estimate), so about 4 fF of gate, and 4 fF of wire (read_slice.sp)
  win_b: 1 fF integrator tail and 1 fF of wire
  sclk: 2 fF StrongARM clock and 1 fF of wire
  dump: 1 fF for two reset NMOS and 1 fF of wire
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import measure, spice  # noqa: E402

PS = 1e-12
PERIOD = 156.25 * PS
UI = PERIOD / 2
EDGE = 20 * PS
SOURCE_OHMS = 500
RAMP = 100 * PS
TOGGLES_IN_RESET = 2
FIRST_TOGGLE = 200 * PS
RELEASE = 600 * PS
START = 1000 * PS
CYCLES = 16
SETTLED_WINDOWS = 2
SETTLE = SETTLED_WINDOWS * 2 * PERIOD
TSTOP = START + CYCLES * PERIOD + 50 * PS
PHASES = ["p0", "p1", "p2", "p3"]


# Measurement

def _finite(name, values):
    """One-dimensional finite float array."""
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} has shape {array.shape}, not one dimension")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _edges(name, values):
    """Edge times: a one-dimensional, finite, sorted float array."""
    array = _finite(name, values)
    if np.any(np.diff(array) < 0):
        raise ValueError(f"{name} is not sorted")
    return array


def _phases(phase_rising):
    """Rising edges of p0 to p3."""
    if phase_rising is None or len(phase_rising) != 4:
        raise ValueError("phase edges must be given for p0 to p3")
    return [_edges(f"p{index}", edges) for index, edges in enumerate(phase_rising)]


def _rising_after(edges, time):
    """First entry of edges later than time, or None."""
    later = edges[edges > time]
    return later[0] if later.size else None


def first_edge_ok(ck_rising, ckb_rising, phase_rising, release):
    """1 if p0 to p3 first rise after release on alternate ck and ckb edges, else 0.

    p0 must rise after the first rising edge of ck after release and before the next
    edge of ckb, p1 after that ckb edge and before the following ck edge, and so on.
    """
    ck_rising = _edges("ck", ck_rising)
    ckb_rising = _edges("ckb", ckb_rising)
    phase_rising = _phases(phase_rising)
    launch = []
    moment = release
    for index in range(4):
        clock = ck_rising if index % 2 == 0 else ckb_rising
        moment = _rising_after(clock, moment)
        if moment is None:
            raise ValueError("too few clock edges after release")
        launch.append(moment)
    for index in range(4):
        other = ckb_rising if index % 2 == 0 else ck_rising
        edge = _rising_after(phase_rising[index], release)
        deadline = _rising_after(other, launch[index])
        if edge is None or deadline is None:
            return 0
        if not launch[index] < edge < deadline:
            return 0
    return 1


def reset_state_ok(time, phases, t0, t1, level):
    """1 if p0 and p1 stay below level and p2 and p3 above it from t0 to t1, else 0."""
    time = _edges("t", time)
    if phases is None or len(phases) != 4:
        raise ValueError("waveforms must be given for p0 to p3")
    waves = [_finite(f"p{index}", wave) for index, wave in enumerate(phases)]
    if any(wave.size != time.size for wave in waves):
        raise ValueError("a phase waveform does not match t")
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 2:
        raise ValueError("no samples between t0 and t1")
    low = all(np.all(wave[inside] < level) for wave in waves[:2])
    high = all(np.all(wave[inside] > level) for wave in waves[2:])
    return int(low and high)


def quadrature_error(phase_rising, ui, start):
    """Worst deviation from ui of the spacing of successive phase edges after start.

    The edges of p0 to p3 must take turns in that order. Spacings are taken from p0 to p1,
    p1 to p2, p2 to p3 and p3 to the next p0.
    """
    phase_rising = _phases(phase_rising)
    if ui <= 0:
        raise ValueError(f"ui is {ui}, not positive")
    first = _rising_after(phase_rising[0], start)
    if first is None:
        raise ValueError("p0 has no rising edge after start")
    rounds = [edges[edges >= first] for edges in phase_rising]
    count = min(len(edges) for edges in rounds)
    if count < 2:
        raise ValueError("fewer than two rounds of phase edges")
    sequence = np.stack([edges[:count] for edges in rounds], axis=1).reshape(-1)
    spacing = np.diff(sequence)
    if np.any(spacing <= 0) or np.any(spacing > 2 * ui):
        raise ValueError("phase edges are out of order")
    return float(np.max(np.abs(spacing - ui)))


def _pulse_widths(starts, ends, start, missing):
    """Time from each of starts after start to the first of ends after it."""
    widths = []
    for edge in starts[starts > start]:
        end = _rising_after(ends, edge)
        if end is not None:
            widths.append(end - edge)
    if not widths:
        raise ValueError(missing)
    return np.array(widths)


def low_times(time, wave, level, start):
    """Durations of the whole low pulses of wave that begin after start."""
    falling = measure.edges(time, wave, level, rising=False)
    rising = measure.edges(time, wave, level, rising=True)
    return _pulse_widths(falling, rising, start, "no whole low pulse after start")


def high_times(time, wave, level, start):
    """Durations of the whole high pulses of wave that begin after start."""
    return low_times(time, -np.asarray(wave, dtype=float), -level, start)


# an integrator's steering switches and input pair, whose currents give its integrating window
STEERING_DEVICES = ("nsteerdq", "nsteerref", "ninputdq", "ninputref")


def conduction_levels(time, win, steering, pair, vdd, start, ui, data_edges=()):
    """win's levels where an integrator's steering switches take half of their share of the pair's current.

    steering is the sum of the two steering switches' currents and pair the sum of the input
    pair's. Each window is a high pulse of win at vdd/2 that begins after start. Its share,
    steering over pair, is taken relative to its median over the window's middle half. The
    opening is the share's first rise through one half within a quarter UI of win's rise,
    and the closing its last fall through one half within a quarter UI of win's fall.
    A window edge within a quarter UI of one of data_edges, the times where dq crosses
    vref, is left out, because the pair's current swings there with dq.
    Returns win's levels at the openings and at the closings kept.
    """
    time = np.asarray(time, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (win, steering, pair)]
    if any(wave.shape != time.shape for wave in waves) or time.size < 2:
        raise ValueError("win, steering and pair must match time")
    if not all(np.all(np.isfinite(wave)) for wave in [time] + waves):
        raise ValueError("waveforms must be finite")
    win, steering, pair = waves
    if np.any(np.abs(pair) <= 0):
        raise ValueError("the pair's current must not vanish")
    share = np.abs(steering) / np.abs(pair)
    data_edges = np.asarray(data_edges, dtype=float).reshape(-1)

    def quiet(edge):
        return not np.any(np.abs(data_edges - edge) < ui / 4)

    rises = measure.edges(time, win, vdd / 2, rising=True)
    falls = measure.edges(time, win, vdd / 2, rising=False)
    openings, closings = [], []
    for rise in rises[rises > start]:
        fall = _rising_after(falls, rise)
        if fall is None:
            break
        middle = np.linspace(rise + (fall - rise) / 4, fall - (fall - rise) / 4, 101)
        plateau = float(np.median(np.interp(middle, time, share)))
        if plateau <= 0:
            raise ValueError(f"no steering current in the window at {rise:.4e} s")
        near_rise = (time > rise - ui / 4) & (time < rise + ui / 4)
        near_fall = (time > fall - ui / 4) & (time < fall + ui / 4)
        up = measure.edges(time[near_rise], share[near_rise] / plateau, 0.5, rising=True)
        down = measure.edges(time[near_fall], share[near_fall] / plateau, 0.5, rising=False)
        if up.size == 0 or down.size == 0:
            raise ValueError(f"the window at {rise:.4e} s has no half-conduction edge")
        if quiet(rise):
            openings.append(float(np.interp(up[0], time, win)))
        if quiet(fall):
            closings.append(float(np.interp(down[-1], time, win)))
    if not openings or not closings:
        raise ValueError("no whole window after start with an opening and a closing away from dq's edges")
    return np.array(openings), np.array(closings)


def integrating_windows(time, win, opening, closing, start):
    """Widths from each rise of win through opening after start to its next fall through closing."""
    rises = measure.edges(time, win, opening, rising=True)
    falls = measure.edges(time, win, closing, rising=False)
    return _pulse_widths(rises, falls, start, "no whole window after start")


def paths_integrating_windows(time, paths, vdd, start, ui, data_edges=()):
    """Integrating windows of each path at opening and closing levels shared by every path.

    paths holds, for each path, win and the currents of STEERING_DEVICES in that order.
    Each level is the median over every path's windows of conduction_levels.
    Returns the widths of each path and the opening and closing levels.
    """
    openings, closings = [], []
    for win, steer_dq, steer_ref, pair_dq, pair_ref in paths:
        opened, closed = conduction_levels(time, win, np.abs(steer_dq) + np.abs(steer_ref),
                                           np.abs(pair_dq) + np.abs(pair_ref), vdd, start, ui, data_edges)
        openings.append(opened)
        closings.append(closed)
    opening = float(np.median(np.concatenate(openings)))
    closing = float(np.median(np.concatenate(closings)))
    widths = [integrating_windows(time, path[0], opening, closing, start) for path in paths]
    return widths, opening, closing


def duty_error(time, waves, level, start, ui):
    """Largest departure from ui of a whole high pulse of any of waves after start."""
    if not waves:
        raise ValueError("no clock waveform")
    if ui <= 0:
        raise ValueError(f"ui is {ui}, not positive")
    return max(float(np.max(np.abs(high_times(time, wave, level, start) - ui)))
               for wave in waves)


def complement_skew(phase_rising, phase_falling, start, reach):
    """Mean time from each rising edge of pk to the falling edge of p(k+2), for k = 0 to 3.

    p(k+2) is the complement of pk, so each value is the divider's own share of window
    error at the window's start. A falling edge further than reach from every rising
    edge means the pair was not found.
    """
    phase_rising = _phases(phase_rising)
    phase_falling = _phases(phase_falling)
    skews = []
    for index in range(4):
        rising = phase_rising[index]
        falling = phase_falling[(index + 2) % 4]
        rising = rising[rising > start]
        if rising.size == 0 or falling.size == 0:
            raise ValueError(f"no edges of p{index} and its complement after start")
        offsets = []
        for moment in rising:
            offset = falling[np.argmin(np.abs(falling - moment))] - moment
            if abs(offset) > reach:
                raise ValueError(f"p{(index + 2) % 4} has no falling edge within {reach} of {moment}")
            offsets.append(offset)
        skews.append(float(np.mean(offsets)))
    return skews


def window_summary(widths, ui, settled):
    """Window figures of the four paths from their low times of win_b after release.

    widths holds one array for each path, oldest first. The first `settled` windows of
    each path are left out of every figure but first_error. Returns the settled mean of
    each path, the worst settled departure from ui (error), the largest spread of settled
    widths within one path (spread) and the first window's worst departure from ui
    (first_error). Departures keep their sign, and the worst is the one of largest
    magnitude.
    """
    if widths is None or len(widths) != 4:
        raise ValueError("window widths must be given for paths 0 to 3")
    if ui <= 0:
        raise ValueError(f"ui is {ui}, not positive")
    arrays = [_finite(f"path {index}", values) for index, values in enumerate(widths)]
    means, departures, spreads, firsts = [], [], [], []
    for index, values in enumerate(arrays):
        later = values[settled:]
        if later.size < 2:
            raise ValueError(f"path {index} has {later.size} settled windows, fewer than 2")
        means.append(float(later.mean()))
        departures.append(later - ui)
        spreads.append(float(later.max() - later.min()))
        firsts.append(values[0] - ui)
    departures = np.concatenate(departures)
    firsts = np.array(firsts)
    return {"means": means,
            "error": float(departures[np.argmax(np.abs(departures))]),
            "spread": max(spreads),
            "first_error": float(firsts[np.argmax(np.abs(firsts))])}


def worst_offset(reference, edges, start, reach):
    """Worst absolute time from each reference edge after start to the nearest edge.

    An edge further than reach from its reference means the pair was not found.
    """
    reference = _edges("reference", reference)
    edges = _edges("edges", edges)
    reference = reference[reference > start]
    if reference.size == 0 or edges.size == 0:
        raise ValueError("no edges to compare")
    worst = 0.0
    for moment in reference:
        offset = edges[np.argmin(np.abs(edges - moment))] - moment
        if abs(offset) > reach:
            raise ValueError(f"no edge within {reach} of {moment}")
        worst = max(worst, abs(offset))
    return worst


def mean_delay(cause, effect, start, reach):
    """Mean time from each effect edge after start back to the latest cause edge."""
    cause = _edges("cause", cause)
    effect = _edges("effect", effect)
    delays = []
    for moment in effect[effect > start]:
        earlier = cause[cause < moment]
        if earlier.size == 0:
            continue
        delays.append(moment - earlier[-1])
    if not delays:
        raise ValueError("no edge pairs after start")
    delays = np.array(delays)
    if np.any(delays > reach):
        raise ValueError(f"a delay exceeds {reach}")
    return float(delays.mean())


# Deck

def clock_levels():
    """Times and levels (0 or 1) of ck's intended transitions."""
    changes = []
    for index in range(TOGGLES_IN_RESET):
        rise = FIRST_TOGGLE + index * PERIOD
        changes += [(rise, 1), (rise + UI, 0)]
    for index in range(CYCLES):
        rise = START + index * PERIOD
        changes += [(rise, 1), (rise + UI, 0)]
    return changes


def pwl(changes, vdd, invert):
    """PWL source text with 20 ps edges, centred on each change, ramped up from 0 V."""
    def level(value):
        return vdd * (1 - value if invert else value)
    points = [(0.0, 0.0), (RAMP, level(0))]
    for moment, value in changes:
        points += [(moment - EDGE / 2, level(1 - value)), (moment + EDGE / 2, level(value))]
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def deck(folder, vdd):
    changes = clock_levels()
    lines = [
        "* clocking bench",
        f".include {spice.header(folder)}",
        f".include {spice.netlist(folder, ['divider', 'window_gen'])}",
        f"vdd_divider vdd_divider 0 pwl(0 0 {RAMP:.6e} {{vdd}})",
        f"vdd_window vdd_window 0 pwl(0 0 {RAMP:.6e} {{vdd}})",
        "* complementary clocks with ideal duty",
        f"vck_source ck_source 0 {pwl(changes, vdd, invert=False)}",
        f"vckb_source ckb_source 0 {pwl(changes, vdd, invert=True)}",
        f"rck ck_source ck {{{SOURCE_OHMS}*rscale}}",
        f"rckb ckb_source ckb {{{SOURCE_OHMS}*rscale}}",
        "cw_ck ck 0 {4f*wire*cscale}",
        "cw_ckb ckb 0 {4f*wire*cscale}",
        "* reset through 300 ohm",
        f"vrst_source rst_source 0 pwl(0 0 {RAMP:.6e} {{vdd}} {RELEASE - EDGE / 2:.6e} {{vdd}} "
        f"{RELEASE + EDGE / 2:.6e} 0)",
        "rrst rst_source rst {300*rscale}",
        "xdivider vdd_divider 0 ck ckb rst p0 p1 p2 p3 divider",
    ]
    for index in range(4):
        pm1, pk, pp1, pp2 = (f"p{(index + shift) % 4}" for shift in (-1, 0, 1, 2))
        lines.append(f"xwindow{index} vdd_window 0 {pm1} {pk} {pp1} {pp2} "
                     f"win_b{index} sclk{index} dump{index} window_gen")
        lines += [f"cload_win_b{index} win_b{index} 0 {{2f*cscale}}",
                  f"cload_sclk{index} sclk{index} 0 {{3f*cscale}}",
                  f"cload_dump{index} dump{index} 0 {{2f*cscale}}"]
    for phase in PHASES:
        lines += [f"cw_{phase} {phase} 0 {{4f*wire*cscale}}",
                  f"cload_{phase} {phase} 0 {{2.5f*cscale}}"]
    vectors = (["v(ck)", "v(ckb)", "v(rst)"] + [f"v({p})" for p in PHASES]
               + [f"v({name}{index})" for index in range(4) for name in ("win_b", "sclk", "dump")]
               + ["i(vdd_divider)", "i(vdd_window)"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {TSTOP:.6e} uic", "wrdata clocking.txt " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def power(time, current, vdd, t0, t1):
    """Mean power in mW drawn between t0 and t1."""
    energy = measure.energy_per_bit(time, current, vdd, 1, t0, t1)
    return energy * 1e-12 / (t1 - t0) * 1e3


def main():
    folder = spice.workdir("clocking")
    vdd = spice.corner()["vdd"]
    level = vdd / 2
    spice.run(deck(folder, vdd), folder, "clocking")
    data = spice.read(folder / "clocking.txt")
    time = data["time"]
    spice.reaches(time, TSTOP, "clocking")

    def wave(name):
        key = f"v({name})"
        if key not in data:
            raise spice.SimulationError(f"{key} was not written")
        return data[key]

    ck = measure.edges(time, wave("ck"), level)
    ckb = measure.edges(time, wave("ckb"), level)
    release = measure.edges(time, wave("rst"), level, rising=False)
    if release.size != 1:
        raise spice.SimulationError(f"rst falls {release.size} times, not once")
    release = release[0]
    rising = [measure.edges(time, wave(p), level) for p in PHASES]
    falling = [measure.edges(time, wave(p), level, rising=False) for p in PHASES]
    settled = START + SETTLE

    figures = {}
    figures["reset_state_ok"] = reset_state_ok(time, [wave(p) for p in PHASES],
                                               FIRST_TOGGLE - 50 * PS, release, level)
    figures["first_edge_ok"] = first_edge_ok(ck, ckb, rising, release)
    figures["clock_duty_error_ps"] = duty_error(time, [wave("ck"), wave("ckb")], level,
                                                START - UI / 2, UI) / PS
    figures["quadrature_error_ps"] = quadrature_error(rising, UI, settled) / PS
    skews = complement_skew(rising, falling, settled, UI / 2)
    figures["complement_skew_ps"] = skews[int(np.argmax(np.abs(skews)))] / PS
    windows = window_summary([low_times(time, wave(f"win_b{k}"), level, release)
                              for k in range(4)], UI, SETTLED_WINDOWS)
    for k, mean in enumerate(windows["means"]):
        figures[f"window_width_path{k}_ps"] = mean / PS
    figures["window_error_ps"] = windows["error"] / PS
    figures["window_spread_ps"] = windows["spread"] / PS
    figures["first_window_error_ps"] = windows["first_error"] / PS
    skew = 0.0
    for k in range(4):
        win_rise = measure.edges(time, wave(f"win_b{k}"), level)
        sclk_rise = measure.edges(time, wave(f"sclk{k}"), level)
        sclk_fall = measure.edges(time, wave(f"sclk{k}"), level, rising=False)
        dump_rise = measure.edges(time, wave(f"dump{k}"), level)
        skew = max(skew, worst_offset(win_rise, sclk_rise, settled, UI / 2),
                   worst_offset(sclk_fall, dump_rise, settled, UI / 2))
    figures["window_skew_ps"] = skew / PS
    figures["ck_to_p0_ps"] = mean_delay(ck, rising[0], settled, UI) / PS
    t1 = START + CYCLES * PERIOD
    t0 = t1 - 4 * 2 * PERIOD
    figures["power_mw"] = power(time, data["i(vdd_divider)"], vdd, t0, t1)
    figures["window_gen_power_mw"] = power(time, data["i(vdd_window)"], vdd, t0, t1) / 4

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"clocking failed: {error}", file=sys.stderr)
        sys.exit(2)
