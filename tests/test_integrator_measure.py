import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "integrator.py"
SPEC = importlib.util.spec_from_file_location("integrator_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    signal = np.array([0.0, 0.0, 0.7, 0.7, 0.0])
    rising = bench.crossings(time, signal, 0.175, rising=True)
    falling = bench.crossings(time, signal, 0.175, rising=False)
    assert rising == pytest.approx([1.25e-9])
    assert falling == pytest.approx([3.75e-9])


def test_window_mean_of_ramp():
    time = np.linspace(0, 1e-9, 101)
    assert bench.window_mean(time, 2 * time / 1e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        bench.window_mean(time, time, 0.5e-9, 2e-9)


def test_small_signal_gain_sign():
    assert bench.small_signal_gain(-0.01, -0.02, 0.01, 0.02) == pytest.approx(2.0)
    assert bench.small_signal_gain(0.01, -0.02, -0.01, 0.02) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        bench.small_signal_gain(0.01, 0.0, 0.01, 0.1)


def test_linearity_error():
    inputs = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert bench.linearity_error_pct(inputs, 0.8 * inputs + 0.005, 0.8, 0.005) == pytest.approx(0.0)
    compressed = 0.8 * inputs
    compressed[-1] = 0.9 * 0.8 * 0.2
    assert bench.linearity_error_pct(inputs, compressed, 0.8, 0.0) == pytest.approx(10.0)
    assert bench.linearity_error_pct(inputs, 0.4 * inputs, 0.8, 0.0) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        bench.linearity_error_pct(inputs, inputs[:3], 0.8, 0.0)


def test_worst_held_in_both_orders():
    assert bench.worst_held(0.15, -0.12) == pytest.approx(0.12)
    assert bench.worst_held(0.12, -0.15) == pytest.approx(0.12)
    assert bench.worst_held(-0.15, 0.12) < 0


def test_step_error():
    assert bench.step_error_pct(0.01, -0.1, 0.12) == pytest.approx(0.0)
    assert bench.step_error_pct(0.12, -0.1, 0.12) == pytest.approx(100.0)
    assert bench.step_error_pct(0.021, -0.1, 0.12) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        bench.step_error_pct(0.0, 0.12, -0.1)


def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-9, 100001)
    signal = 0.3 + 0.4 * np.exp(-time / 0.5e-9)
    settle = bench.settle_time(time, signal, 0.0, 0.3, 0.004)
    assert settle == pytest.approx(0.5e-9 * np.log(100), rel=1e-3)
    with pytest.raises(ValueError):
        bench.settle_time(time, 0.3 + 0.1 * time / 10e-9, 0.0, 0.3, 0.004)


def test_saturation_margin():
    assert bench.saturation_margin(0.25, -10e-6, 100e-6) == pytest.approx(0.05)
    assert bench.saturation_margin(0.15, 10e-6, 100e-6) == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        bench.saturation_margin(0.25, 10e-6, -100e-6)




def test_moving_mean_of_ramp_and_sine():
    time = np.linspace(0, 2e-9, 2001)
    ramp = bench.moving_mean(time, time / 1e-9, 0.2e-9)
    later = time > 0.3e-9
    assert ramp[later] == pytest.approx(time[later] / 1e-9 - 0.1, abs=1e-6)
    assert ramp[:100] == pytest.approx(time[:100] / 1e-9)
    sine = bench.moving_mean(time, 0.4 + 0.05 * np.sin(2 * np.pi * time / 0.25e-9), 0.25e-9)
    assert sine[time > 0.3e-9] == pytest.approx(0.4, abs=1e-4)
    with pytest.raises(ValueError):
        bench.moving_mean(time, time, 0.0)


def test_history_change_picks_the_largest_in_both_orders():
    assert bench.history_change([0.030, -0.040], [0.026, -0.031]) == pytest.approx(0.009)
    assert bench.history_change([0.026, -0.031], [0.030, -0.040]) == pytest.approx(0.009)
    assert bench.history_change([-0.031, 0.026], [-0.040, 0.030]) == pytest.approx(0.009)
    with pytest.raises(ValueError):
        bench.history_change([0.03, 0.02], [0.03])
    with pytest.raises(ValueError):
        bench.history_change([], [])


def test_smallest_slope_ratio():
    inputs = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert bench.smallest_slope_ratio(inputs, 0.8 * inputs, 0.8) == pytest.approx(1.0)
    compressed = np.array([-0.12, -0.09, 0.0, 0.09, 0.12])
    assert bench.smallest_slope_ratio(inputs, compressed, 0.9) == pytest.approx(0.3 / 0.9)
    shuffled = [2, 0, 4, 1, 3]
    assert bench.smallest_slope_ratio(inputs[shuffled], compressed[shuffled], 0.9) == pytest.approx(0.3 / 0.9)
    turned = np.array([-0.12, -0.09, 0.0, 0.13, 0.12])
    assert bench.smallest_slope_ratio(inputs, turned, 0.9) < 0
    with pytest.raises(ValueError):
        bench.smallest_slope_ratio([0.1, 0.1, 0.2], [0.0, 0.1, 0.2], 1.0)


def synthetic_windows():
    """Two windows with outputs that keep moving after each window closes."""
    time = np.linspace(0, 1.4e-9, 14001)
    vdd = 0.7
    falls = np.array([0.2e-9, 0.8e-9])
    rises = falls + bench.UI
    # sclk rises 5 ps after each window closes and falls a UI later
    sclk = np.zeros_like(time)
    for rise in rises:
        sclk[(time > rise + 5e-12) & (time < rise + 5e-12 + bench.UI)] = vdd
    difference = np.zeros_like(time)
    for k, (fall, rise) in enumerate(zip(falls, rises)):
        slope = (0.1 if k == 0 else -0.05) / bench.UI
        inside = (time >= fall) & (time <= rise + bench.UI)
        difference[inside] = slope * (time[inside] - fall)
    dq = np.full_like(time, 0.2)
    dq[time < 0.5e-9] = 0.3
    return {"time": time, "v(outp)": 0.05 + difference / 2, "v(outn)": 0.05 - difference / 2,
            "v(sclk)": sclk, "v(dq)": dq, "v(vref)": np.full_like(time, 0.2)}, falls, rises, vdd


def test_held_values_read_at_the_sclk_rise():
    data, falls, rises, vdd = synthetic_windows()
    inputs, held = bench.held_values(data, falls, rises, vdd)
    assert inputs == pytest.approx([0.1, 0.0], abs=1e-9)
    # the rise sits between samples, 5 ps after the window plus half a sample
    expected = [0.1 * (bench.UI + 5.05e-12) / bench.UI, -0.05 * (bench.UI + 5.05e-12) / bench.UI]
    assert held == pytest.approx(expected, rel=2e-3)


def test_held_values_fail_without_a_decision():
    data, falls, rises, vdd = synthetic_windows()
    data["v(sclk)"] = np.zeros_like(data["time"])
    with pytest.raises(bench.spice.SimulationError):
        bench.held_values(data, falls, rises, vdd)


def test_tail_margin_is_the_worst_inside_the_window():
    time = np.linspace(0, 1e-9, 1001)
    tail = np.full_like(time, 0.45)
    tail[(time > 0.3e-9) & (time < 0.35e-9)] = 0.5
    tail[time > 0.8e-9] = 0.6
    data = {"time": time, "v(xi.tail)": tail,
            "@n.xi.ntail_drain_end[ids]": np.full_like(time, -20e-6),
            "@n.xi.ntail_drain_end[gm]": np.full_like(time, 400e-6)}
    # vdd less tail less 2 ID / gm = 0.7 - 0.5 - 0.1
    assert bench.tail_margin(data, 0.7, 0.2e-9, 0.5e-9) == pytest.approx(0.1)
    assert bench.tail_margin(data, 0.7, 0.4e-9, 0.7e-9) == pytest.approx(0.15)


def test_level_error_takes_the_largest_difference():
    assert bench.level_error([0.1, -0.2, 0.004], [0.1, -0.19, 0.0]) == pytest.approx(0.01)
    assert bench.level_error([-0.19, 0.1], [-0.2, 0.1]) == pytest.approx(0.01)
    # a level at twice its intent, or of the wrong sign, is far off
    assert bench.level_error([0.2], [0.1]) == pytest.approx(0.1)
    assert bench.level_error([-0.1], [0.1]) == pytest.approx(0.2)


def test_level_error_fails_on_bad_input():
    with pytest.raises(ValueError):
        bench.level_error([0.1, 0.2], [0.1])
    with pytest.raises(ValueError):
        bench.level_error([], [])
    with pytest.raises(ValueError):
        bench.level_error([np.nan], [0.1])


def test_nearest_offsets_are_signed():
    edges = np.array([1.002e-9, 2.0e-9, 2.997e-9])
    offsets = bench.nearest_offsets(edges, [1e-9, 3e-9], 20e-12)
    assert offsets == pytest.approx([2e-12, -3e-12])
    # references in the other order give the offsets in the other order
    assert bench.nearest_offsets(edges, [3e-9, 1e-9], 20e-12) == pytest.approx([-3e-12, 2e-12])


def test_nearest_offsets_fail_beyond_reach_or_without_edges():
    with pytest.raises(ValueError):
        bench.nearest_offsets([1.05e-9], [1e-9], 20e-12)
    with pytest.raises(ValueError):
        bench.nearest_offsets([], [1e-9], 20e-12)


def test_window_delays_from_the_phases():
    first = 1e-9
    falls = first + bench.CYCLE * np.arange(3) + 40e-12
    rises = first + bench.CYCLE * np.arange(3) + bench.UI + 45e-12
    opening, closing = bench.window_delays(falls, rises, first)
    assert opening == pytest.approx(40e-12)
    assert closing == pytest.approx(45e-12)
    # ss delays the windows by more than a UI
    opening, closing = bench.window_delays(falls + 60e-12, rises + 55e-12, first)
    assert opening == pytest.approx(100e-12)
    assert closing == pytest.approx(100e-12)


def test_window_delays_fail_on_missing_or_misplaced_windows():
    first = 1e-9
    falls = first + bench.CYCLE * np.arange(3) + 40e-12
    rises = falls + bench.UI
    with pytest.raises(ValueError):
        bench.window_delays(falls[:2], rises, first)
    with pytest.raises(ValueError):
        bench.window_delays([], [], first)
    # a window missing in the middle shifts the later ones by a cycle
    with pytest.raises(ValueError):
        bench.window_delays(falls[[0, 2]], rises[[0, 2]], first)
    # windows measured before the phases, or a cycle late
    with pytest.raises(ValueError):
        bench.window_delays(falls - 80e-12, rises - 80e-12, first)
    with pytest.raises(ValueError):
        bench.window_delays(falls + bench.CYCLE, rises + bench.CYCLE, first)


def decoded(edges, start, time):
    """Level of a phase from its start level and (time, level) edges."""
    level = np.full_like(time, start)
    for moment, value in edges:
        level[time >= moment] = value
    return level


def test_phases_decode_to_the_windows_of_the_old_timing():
    first, cycles, vdd = 1e-9, 3, 0.7
    starts, edges = bench.phase_edges(first, cycles, vdd)
    time = np.arange(0, first + cycles * bench.CYCLE, 1e-12) + 0.5e-12
    p0, p1, p2, p3 = (decoded(edges[k], starts[k], time) > vdd / 2 for k in range(4))
    # window_gen: win_b low with p1 and p2 low, sclk = p0 and p1, dump = p1 and p2
    window = ~p1 & ~p2
    sclk = p0 & p1
    dump = p1 & p2
    for m in range(cycles):
        opening = first + m * bench.CYCLE
        assert np.all(window[(time > opening) & (time < opening + bench.UI)])
        assert np.all(sclk[(time > opening + bench.UI) & (time < opening + 2 * bench.UI)])
        assert np.all(dump[(time > opening + 2 * bench.UI) & (time < opening + 3 * bench.UI)])
    # one window, sclk and dump a cycle, and the next window opens at the end
    for pulse in (window, sclk, dump):
        assert np.sum(np.diff(pulse[time < first + cycles * bench.CYCLE - 1e-12].astype(int)) == 1) == cycles
    # before the first window the outputs are held by dump, the window shut
    before = time < first - bench.UI
    assert np.all(dump[before]) and not np.any(window[before]) and not np.any(sclk[before])
    # p3 leads p0 by a UI, p0 rises when the window opens
    assert edges[3][0] == (first - bench.UI, vdd)
    assert edges[0][0] == (first, vdd)


# The mismatch script

MISMATCH_PATH = Path(__file__).resolve().parent.parent / "benches" / "integrator_mismatch.py"
MISMATCH_SPEC = importlib.util.spec_from_file_location("integrator_mismatch", MISMATCH_PATH)
mismatch = importlib.util.module_from_spec(MISMATCH_SPEC)
MISMATCH_SPEC.loader.exec_module(mismatch)


def staircase(gain, integrator_offset, slicer_trip):
    levels = 0.009 * np.arange(-11, 12)
    held = gain * (levels - integrator_offset)
    return levels, held, (held > slicer_trip).astype(int)


def test_pair_offset_adds_the_slicer_share_over_the_gain():
    levels, held, decisions = staircase(0.9, 0.004, 0.0135)
    result = mismatch.pair_offset(levels, held, decisions, 0.04)
    assert result["gain"] == pytest.approx(0.9)
    assert result["integrator"] == pytest.approx(0.004)
    # q flips between the levels 0.018 and 0.027
    assert result["offset"] == pytest.approx(0.0225)
    assert result["slicer"] == pytest.approx(0.0185)
    assert result["disorder"] == 0


def test_pair_offset_signs_in_both_directions():
    levels, held, decisions = staircase(1.2, -0.006, -0.03)
    result = mismatch.pair_offset(levels, held, decisions, 0.04)
    assert result["integrator"] == pytest.approx(-0.006)
    assert result["offset"] == pytest.approx(-0.0315)
    assert result["offset"] < result["integrator"] < 0


def test_pair_offset_counts_a_decision_out_of_order():
    levels, held, decisions = staircase(1.0, 0.0, 0.0135)
    decisions[13], decisions[14] = 1, 0
    result = mismatch.pair_offset(levels, held, decisions, 0.04)
    assert result["offset"] == pytest.approx(0.0225)
    assert result["disorder"] == 2


def test_pair_offset_fails_without_a_flip_or_with_bad_input():
    levels, held, decisions = staircase(1.0, 0.0, 0.2)
    with pytest.raises(ValueError):
        mismatch.pair_offset(levels, held, decisions, 0.04)
    levels, held, decisions = staircase(1.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        mismatch.pair_offset(levels, -held, decisions, 0.04)
    with pytest.raises(ValueError):
        mismatch.pair_offset(levels[:5], held, decisions, 0.04)
    with pytest.raises(ValueError):
        mismatch.pair_offset(levels[::-1], held, decisions, 0.04)


def test_summary_takes_the_worst_magnitude():
    sigma, worst = mismatch.summary([0.01, -0.03, 0.02])
    assert sigma == pytest.approx(np.std([0.01, -0.03, 0.02], ddof=1))
    assert worst == pytest.approx(0.03)
    with pytest.raises(ValueError):
        mismatch.summary([0.01])


def test_draws_go_on_every_device_with_the_fin_sigma():
    text = (".subckt slicer vdd vss inp\n"
            "nm1 a b c d nmos_lvt l=20n nfin=16 asej=1 $ note nfin=1\n"
            "cw a vss 1f\n"
            "nm2 a b c d pmos_lvt l=20n nfin=1 asej=1\n"
            ".ends slicer\n")
    drawn = mismatch.with_draws(text, "slicer_7", np.random.default_rng(1))
    lines = drawn.splitlines()
    assert lines[0].startswith(".subckt slicer_7 ") and lines[-1] == ".ends slicer_7"
    expected = np.random.default_rng(1).normal(0.0, 1.0, 2) * np.array([0.030 / 4, 0.030])
    values = [float(line.split("delvtrand=")[1]) for line in lines if "delvtrand" in line]
    assert values == pytest.approx(expected, rel=1e-5)
    assert "cw a vss 1f" in lines and "$" not in drawn
    with pytest.raises(ValueError):
        mismatch.with_draws("nm1 a b c d nmos_lvt l=20n\n", "x", np.random.default_rng(1))
