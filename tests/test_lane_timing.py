"""Known answers of the lane bench's window timing, decision-to-bit mapping and counts."""

import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from readslice import prbs, sources, spice

PATH = Path(__file__).resolve().parent.parent / "benches" / "lane.py"


def load_lane():
    """A fresh copy of the lane bench's module."""
    spec = importlib.util.spec_from_file_location("lane_bench", PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()
UI = lane.UI
PS = 1e-12
VDD = 0.7
STEP = 0.25 * PS
EDGE = 4 * PS
PAD_DELAY = 37 * PS
WINDOWS = 32
DECISION = UI + 8 * PS
# the first windows after release run late, as while the delay line settles
LATE = 0.15


def strobe_time(bit):
    """The strobe's crossing at the pad at the start of BIT."""
    return lane.START + PAD_DELAY + bit * UI


def held_value(bit):
    """Held outp less outn that names its bit."""
    return 1e-3 * (bit + 1)


def ramps(t, corners, initial):
    """Waveform on t from (time, level) steps, each a linear ramp of EDGE centred on its time."""
    times, levels = [t[0]], [initial]
    level = initial
    for time, new in corners:
        times += [time - EDGE / 2, time + EDGE / 2]
        levels += [level, new]
        level = new
    times.append(t[-1])
    levels.append(level)
    return np.interp(t, times, levels)


def synthetic_table(first_bit, phase, widths, late=LATE):
    """Strobe, windows, slicer clocks and held outputs of the lane at a known timing.

    Window j of path k covers bit first_bit + 4j + k, opens phase UI after that bit's
    strobe crossing (late by late·(SETTLED_WINDOWS - j)/SETTLED_WINDOWS UI for the first
    windows) and lasts widths[k]. The slicer clock rises DECISION after the window opens,
    the outputs hold held_value(bit) from the window's end and are dumped 3 UI after it opened.
    """
    stop = strobe_time(first_bit + 4 * WINDOWS + 6)
    t = np.arange(0.0, stop, STEP)
    bits = first_bit + 4 * WINDOWS + 6
    strobe = ramps(t, [(strobe_time(bit), 0.4 * ((bit + 1) % 2)) for bit in range(bits)], 0.0)
    table = {"time": t, "v(rdqs_t)": strobe, "v(rdqs_c)": 0.4 - strobe}
    for path in range(4):
        window, clock, outp, outn = [], [], [], []
        # path 3's window stays open while the divider is held in reset
        opening = 0.0 if path == 3 else VDD
        if path == 3:
            window.append((lane.RELEASE + 30 * PS, VDD))
        for j in range(WINDOWS):
            bit = first_bit + 4 * j + path
            delay = late * max(0, lane.SETTLED_WINDOWS - j) / lane.SETTLED_WINDOWS
            start = strobe_time(bit) + (phase + delay) * UI
            end = start + widths[path]
            value = held_value(bit)
            window += [(start, 0.0), (end, VDD)]
            clock += [(start + DECISION, VDD), (start + 3 * UI - 10 * PS, 0.0)]
            outp += [(start, 0.0), (end, 0.1 + value / 2), (start + 3 * UI, 0.0)]
            outn += [(start, 0.0), (end, 0.1 - value / 2), (start + 3 * UI, 0.0)]
        table[f"v(xslice.win_b{path})"] = ramps(t, window, opening)
        table[f"v(xslice.sclk{path})"] = ramps(t, clock, 0.0)
        # the outputs integrate over the window, so their first step is a ramp of its width
        table[f"v(xslice.outp{path})"] = integrate(t, outp, widths[path])
        table[f"v(xslice.outn{path})"] = integrate(t, outn, widths[path])
    return table


def integrate(t, corners, width):
    """Output that ramps over each window, holds, and is dumped within EDGE."""
    times, levels = [t[0]], [0.0]
    for index in range(0, len(corners), 3):
        (start, _), (end, held), (dump, _) = corners[index:index + 3]
        times += [start, end, dump - EDGE / 2, dump + EDGE / 2]
        levels += [0.0, held, held, 0.0]
    times.append(t[-1])
    levels.append(0.0)
    return np.interp(t, times, levels)


def expected_reference(first_bit, phase):
    return strobe_time(first_bit + 4 * lane.SETTLED_WINDOWS) + phase * UI


def timing_misses(result, first_bit, phase, widths):
    """How window_timing's result differs from the known answer."""
    found_bit, found_phase, found_widths, reference = result
    misses = []
    if found_bit != first_bit:
        misses.append(f"first bit {found_bit}, expected {first_bit}")
    if abs(found_phase - phase) > 1e-3:
        misses.append(f"phase {found_phase:.4f} UI, expected {phase:.4f}")
    for path, (found, width) in enumerate(zip(found_widths, widths)):
        if np.max(np.abs(found - width)) > 0.01 * PS:
            misses.append(f"path {path} width {np.mean(found) / PS:.3f} ps, expected {width / PS:.3f}")
    if abs(reference - expected_reference(first_bit, phase)) > 0.01 * PS:
        misses.append(f"reference {reference / PS:.3f} ps, expected "
                      f"{expected_reference(first_bit, phase) / PS:.3f}")
    return misses


def mapping_misses(held, first_bit, first, last):
    """How each path's held values and bits differ from the known answer."""
    misses = []
    every = np.arange(first, last)
    for path in range(4):
        values, index = held[path]
        owned = every[(every - first_bit) % 4 == path]
        if not np.array_equal(index, owned):
            misses.append(f"path {path} took bits {index.tolist()}, expected {owned.tolist()}")
        elif not np.allclose(values, held_value(owned), rtol=0, atol=1e-6):
            misses.append(f"path {path} held {np.round(values * 1e3, 3).tolist()} mV")
    return misses


# unequal widths in both orders: path 1 longer than path 2, then shorter
CASES = [
    (3, 0.23, UI + np.array([0.6, 2.2, -1.4, -0.3]) * PS),
    (6, -0.18, UI + np.array([-0.8, -1.9, 2.4, 0.9]) * PS),
]


@pytest.mark.parametrize("first_bit, phase, widths", CASES)
def test_window_timing_known_answer(first_bit, phase, widths):
    table = synthetic_table(first_bit, phase, widths)
    result = lane.window_timing(table["time"], table, VDD)
    assert timing_misses(result, first_bit, phase, widths) == []


@pytest.mark.parametrize("first_bit, phase, widths", CASES)
def test_held_values_map_to_their_bits(first_bit, phase, widths):
    table = synthetic_table(first_bit, phase, widths)
    found_bit, _, _, reference = lane.window_timing(table["time"], table, VDD)
    first = first_bit + 4 * lane.SETTLED_WINDOWS + 5
    held = lane.held_bits(table["time"], table, VDD, found_bit, reference, first, first + 64)
    assert [len(held[path][1]) for path in range(4)] == [16] * 4
    assert mapping_misses(held, first_bit, first, first + 64) == []


def test_swapped_outputs_fail_the_mapping():
    first_bit, phase, widths = CASES[0]
    table = synthetic_table(first_bit, phase, widths)
    for path in range(4):
        table[f"v(xslice.outp{path})"], table[f"v(xslice.outn{path})"] = \
            table[f"v(xslice.outn{path})"], table[f"v(xslice.outp{path})"]
    _, _, _, reference = lane.window_timing(table["time"], table, VDD)
    first = first_bit + 4 * lane.SETTLED_WINDOWS
    held = lane.held_bits(table["time"], table, VDD, first_bit, reference, first, first + 64)
    assert len(mapping_misses(held, first_bit, first, first + 64)) == 4


def test_swapped_window_edges_fail_the_timing():
    first_bit, phase, widths = CASES[0]
    table = synthetic_table(first_bit, phase, widths)
    for path in range(4):
        table[f"v(xslice.win_b{path})"] = VDD - table[f"v(xslice.win_b{path})"]
    result = lane.window_timing(table["time"], table, VDD)
    misses = timing_misses(result, first_bit, phase, widths)
    assert any(miss.startswith("first bit") for miss in misses)
    assert sum(miss.startswith("path") for miss in misses) == 4


@pytest.mark.parametrize("first_bit, phase, widths", CASES)
def test_swapped_paths_fail(first_bit, phase, widths):
    table = synthetic_table(first_bit, phase, widths)
    swapped = dict(table)
    for name in ("win_b", "sclk", "outp", "outn"):
        swapped[f"v(xslice.{name}1)"] = table[f"v(xslice.{name}2)"]
        swapped[f"v(xslice.{name}2)"] = table[f"v(xslice.{name}1)"]
    result = lane.window_timing(swapped["time"], swapped, VDD)
    assert [miss[:6] for miss in timing_misses(result, first_bit, phase, widths)] == ["path 1", "path 2"]
    first = first_bit + 4 * lane.SETTLED_WINDOWS
    with pytest.raises(ValueError, match="path 1"):
        lane.held_bits(swapped["time"], swapped, VDD, first_bit, result[3], first, first + 64)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_factor_of_two_in_ui_fails(scale):
    # deliberate test bug: a copy of the bench with its UI scaled by a factor of 2
    broken = load_lane()
    broken.UI = scale * UI
    first_bit, phase, widths = CASES[0]
    table = synthetic_table(first_bit, phase, widths)
    try:
        result = broken.window_timing(table["time"], table, VDD)
    except spice.SimulationError:
        return
    assert timing_misses(result, first_bit, phase, widths) != []


def test_factor_of_two_in_phase_fails():
    first_bit, phase, widths = CASES[0]
    table = synthetic_table(first_bit, phase, widths)
    found_bit, found_phase, found_widths, reference = lane.window_timing(table["time"], table, VDD)
    assert timing_misses((found_bit, 2 * found_phase, found_widths, reference), first_bit, phase, widths)
    assert timing_misses((found_bit, found_phase / 2, found_widths, reference), first_bit, phase, widths)


def test_first_window_on_another_bit_fails():
    first_bit, phase, widths = CASES[0]
    table = synthetic_table(first_bit, phase, widths, late=0.4)
    with pytest.raises(spice.SimulationError, match="first window takes bit 4"):
        lane.window_timing(table["time"], table, VDD)


def test_missing_or_garbled_waves_fail():
    first_bit, phase, widths = CASES[1]
    table = synthetic_table(first_bit, phase, widths)
    missing = dict(table)
    del missing["v(xslice.win_b2)"]
    with pytest.raises(KeyError):
        lane.window_timing(missing["time"], missing, VDD)
    garbled = dict(table)
    garbled["v(xslice.sclk1)"] = table["v(xslice.sclk1)"].copy()
    garbled["v(xslice.sclk1)"][1000] = np.nan
    found_bit, _, _, reference = lane.window_timing(table["time"], table, VDD)
    with pytest.raises(ValueError, match="NaN"):
        lane.held_bits(garbled["time"], garbled, VDD, found_bit, reference, 40, 100)
    short = {name: wave[:len(wave) // 4] for name, wave in table.items()}
    with pytest.raises(spice.SimulationError, match="too few"):
        lane.window_timing(short["time"], short, VDD)


def test_compare_words_counts_what_was_compared():
    sent = prbs.prbs7(168)
    rotation = 5
    offset = rotation + lane.WORD * (lane.LEAD_IN_WORDS - lane.DEMUX_FIRST_WORD)
    lead_in = lane.WORD * lane.LEAD_IN_WORDS
    received = np.concatenate([np.zeros(lead_in, dtype=int), sent[offset:offset + 136]])
    received[[lead_in + 3, lead_in + 50, lead_in + 127]] ^= 1
    errors, compared = lane.compare_words(received, sent, rotation)
    assert errors == 3
    assert compared.tolist() == list(range(offset, offset + lane.BURST_BITS))
    # one rotation off compares other bits
    assert lane.compare_words(received, sent, rotation + 1)[0] > 30


def test_compare_words_short_input_fails():
    sent = prbs.prbs7(168)
    received = np.zeros(lane.WORD * (lane.LEAD_IN_WORDS + lane.COMPARED_WORDS) - 1, dtype=int)
    with pytest.raises(spice.SimulationError, match="127 bits"):
        lane.compare_words(received, sent, 0)
    received = np.zeros(lane.WORD * (lane.LEAD_IN_WORDS + lane.COMPARED_WORDS), dtype=int)
    offset = lane.WORD * (lane.LEAD_IN_WORDS - lane.DEMUX_FIRST_WORD)
    with pytest.raises(spice.SimulationError, match="sent 100 bits"):
        lane.compare_words(received, sent[:offset + 100], 0)


def test_simulated_bits_stop_at_the_run_end():
    class Run:
        times = lane.START + np.arange(168) * UI

    stop = lane.START + 164 * UI
    assert lane.simulated_bits(Run, np.array([0.0, stop])) == 164
    assert lane.simulated_bits(Run, np.array([0.0, stop - 1e-18])) == 164
    assert lane.simulated_bits(Run, np.array([0.0, stop - 0.5 * UI])) == 163
    assert lane.simulated_bits(Run, np.array([0.0, lane.START + 200 * UI])) == 168


# Committed lane parameters against the ones just built

def test_parameters_current_equal_and_changed(tmp_path):
    built = tmp_path / "built.toml"
    committed = tmp_path / "committed.toml"
    built.write_text("[ss]\ncode_step_ps = 0.8908\n")
    committed.write_text("[ss]\ncode_step_ps = 0.8908\n")
    assert lane.parameters_current(built, committed) == 1
    committed.write_text("[ss]\ncode_step_ps = 0.8909\n")
    assert lane.parameters_current(built, committed) == 0
    assert lane.parameters_current(committed, built) == 0


def test_parameters_current_fails_on_a_missing_file(tmp_path):
    built = tmp_path / "built.toml"
    built.write_text("[tt]\n")
    with pytest.raises(spice.SimulationError):
        lane.parameters_current(built, tmp_path / "missing.toml")
    with pytest.raises(spice.SimulationError):
        lane.parameters_current(tmp_path / "missing.toml", built)


def test_parameters_judged_only_at_a_locked_corner_as_it_stands(monkeypatch):
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    assert spice.locked_as_it_stands("ss")
    assert not spice.locked_as_it_stands("ss_cold")
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    assert not spice.locked_as_it_stands("tt")


def test_solver_counts_reads_iterations_and_time_points():
    log = ("Transient iterations = 27979\nTransient timepoints = 7760\n"
           "Transient iterations for the last time point = 0\n")
    assert lane.solver_counts(log) == (27979, 7760)
    swapped = "Transient timepoints = 27979\nTransient iterations = 7760\n"
    assert lane.solver_counts(swapped) == (7760, 27979)


def test_solver_counts_fail_without_rusage():
    with pytest.raises(spice.SimulationError):
        lane.solver_counts("Transient timepoints = 7760\n")
    with pytest.raises(spice.SimulationError):
        lane.solver_counts("Transient iterations = 1\nTransient iterations = 2\nTransient timepoints = 3\n")


# Settled start of the bursts

SETTLE_STOP = lane.SETTLE_PERIODS * lane.LCK_PERIOD


def bias_wave(t, drift):
    """A bias node whose ripple repeats every two lck periods, moving by DRIFT over the settling window."""
    start = SETTLE_STOP - lane.SETTLE_WINDOW
    ripple = 3e-3 * np.sin(np.pi * t / lane.LCK_PERIOD) + 1e-3 * np.sin(2 * np.pi * t / lane.LCK_PERIOD)
    return 0.44 + ripple + drift * np.clip((t - start) / lane.SETTLE_WINDOW, 0, 1)


def settle_time():
    return np.arange(SETTLE_STOP - lane.SETTLE_WINDOW, SETTLE_STOP + 0.1 * PS, 0.5 * PS)


def test_settle_drift_finds_the_larger_move_in_either_order():
    t = settle_time()
    # a linear move of 0.3 mV over the window reads 0.3 mV less one two-period mean of it
    read = 0.3e-3 * (1 - 2 * lane.LCK_PERIOD / lane.SETTLE_WINDOW)
    for drifts in ((0.3e-3, -0.1e-3), (-0.1e-3, 0.3e-3), (-0.3e-3, 0.1e-3)):
        waves = [bias_wave(t, drift) for drift in drifts]
        assert lane.settle_drift(t, waves, SETTLE_STOP) == pytest.approx(read, rel=0.02)
    # ripple alone, with its period of two lck periods, is no move
    assert lane.settle_drift(t, [bias_wave(t, 0.0)], SETTLE_STOP) < 1e-5


def test_settle_drift_fails_on_a_short_run():
    t = settle_time()
    late = t > SETTLE_STOP - lane.SETTLE_WINDOW / 2
    with pytest.raises(spice.SimulationError):
        lane.settle_drift(t[late], [bias_wave(t[late], 0.0)], SETTLE_STOP)
    early = t < SETTLE_STOP - 10 * PS
    with pytest.raises(spice.SimulationError):
        lane.settle_drift(t[early], [bias_wave(t[early], 0.0)], SETTLE_STOP)


def test_initial_conditions_hold_the_slice_at_its_last_values():
    table = {"time": np.array([0.0, 1e-9]), "xslice.pbias": np.array([0.5, 0.434]),
             "xslice.xbias.degen": np.array([0.7, 0.661]), "dq": np.array([0.1, 0.0]),
             "xinterposer.v_3": np.array([0.2, 0.3]), "xslice.xdriver.n#branch": np.array([1.0, 2.0])}
    lines = lane.initial_conditions(table).splitlines()
    assert lines[1:] == [".ic v(xslice.pbias)=0.434", ".ic v(xslice.xbias.degen)=0.661"]


def test_initial_conditions_fail_without_slice_nodes():
    with pytest.raises(spice.SimulationError):
        lane.initial_conditions({"time": np.array([0.0, 1.0]), "dq": np.array([0.0, 0.1])})


def test_burst_bits_follow_the_rotation():
    words = lane.LEAD_IN_WORDS + lane.COMPARED_WORDS
    assert lane.burst_bits(6) == 6 + lane.WORD * words + lane.TAIL_BITS
    assert lane.burst_bits(9) - lane.burst_bits(2) == 7
    for rotation in (-1, lane.MAX_FIRST_BIT):
        with pytest.raises(spice.SimulationError):
            lane.burst_bits(rotation)


def lck_corners(stop):
    """(time, level) corners of lck's source as the bench writes it."""
    rows = lane.lck_source(stop)
    assert rows[0] == "blck lck_source 0 v={vdd}*pwl(time,"
    numbers = " ".join(row[2:] for row in rows[1:-1]).replace(",", " ").split()
    return np.array([float(value) for value in numbers[0::2]]), np.array([int(value) for value in numbers[1::2]])


def test_lck_rises_on_the_data_corners_and_continues_across_the_settling_run():
    times, levels = lck_corners(SETTLE_STOP)
    rises = times[1:-1:4]
    assert np.all(levels[2:-1:4] == 1) and np.all(levels[1:-1:4] == 0)
    # each rise starts where a data edge starts, half an edge before a bit boundary
    periods = (rises - (lane.START - sources.EDGE / 2)) / (2 * UI)
    assert np.allclose(periods, np.round(periods), rtol=0, atol=1e-6)
    assert np.allclose(np.diff(rises), 2 * UI, rtol=1e-9)
    assert np.allclose(times[3:-1:4] - times[2:-1:4], UI - sources.EDGE, rtol=1e-6)
    # the settling run ends a whole number of periods in, with lck low
    assert SETTLE_STOP / lane.LCK_PERIOD == pytest.approx(round(SETTLE_STOP / lane.LCK_PERIOD))
    assert np.interp(SETTLE_STOP - 0.01 * PS, times, levels) == 0
    assert rises[0] == pytest.approx(lane.lck_delay())
