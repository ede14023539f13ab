"""Known answers of the clocking bench's measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("clocking", ROOT / "benches" / "clocking.py")
clocking = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(clocking)

PS = 1e-12
PERIOD = 156.25 * PS
UI = PERIOD / 2
VDD = 0.7


def clocks(start=1000 * PS, cycles=8):
    ck = start + PERIOD * np.arange(cycles)
    return ck, ck + UI


def ideal_phases(start=1000 * PS, delay=30 * PS, rounds=4):
    """Rising edges of p0 to p3 one UI apart, p0 launched by ck at start."""
    base = start + delay + 2 * PERIOD * np.arange(rounds)
    return [base + index * UI for index in range(4)]


# first_edge_ok

def test_first_edge_ideal():
    ck, ckb = clocks()
    assert clocking.first_edge_ok(ck, ckb, ideal_phases(), 600 * PS) == 1


def test_first_edge_one_cycle_late():
    ck, ckb = clocks()
    phases = ideal_phases(start=1000 * PS + PERIOD)
    assert clocking.first_edge_ok(ck, ckb, phases, 600 * PS) == 0


def test_first_edge_swapped_phases():
    ck, ckb = clocks()
    p0, p1, p2, p3 = ideal_phases()
    assert clocking.first_edge_ok(ck, ckb, [p0, p3, p2, p1], 600 * PS) == 0
    assert clocking.first_edge_ok(ck, ckb, [p2, p1, p0, p3], 600 * PS) == 0


def test_first_edge_before_clock():
    ck, ckb = clocks()
    phases = ideal_phases()
    phases[0] = np.concatenate([[700 * PS], phases[0]])
    assert clocking.first_edge_ok(ck, ckb, phases, 600 * PS) == 0


def test_first_edge_garbled():
    ck, ckb = clocks()
    phases = ideal_phases()
    with pytest.raises(ValueError):
        clocking.first_edge_ok(ck, ckb, phases[:3], 600 * PS)
    phases[2] = np.array([np.nan, 1.0])
    with pytest.raises(ValueError):
        clocking.first_edge_ok(ck, ckb, phases, 600 * PS)
    with pytest.raises(ValueError):
        clocking.first_edge_ok(ck[:1], ckb[:1], ideal_phases(), 600 * PS)


# reset_state_ok

def test_reset_state():
    time = np.linspace(0, 1e-9, 101)
    low, high = np.zeros_like(time), np.full_like(time, VDD)
    assert clocking.reset_state_ok(time, [low, low, high, high], 0, 5e-10, VDD / 2) == 1
    assert clocking.reset_state_ok(time, [high, low, low, high], 0, 5e-10, VDD / 2) == 0
    glitch = low.copy()
    glitch[30] = 0.5
    assert clocking.reset_state_ok(time, [low, glitch, high, high], 0, 5e-10, VDD / 2) == 0
    assert clocking.reset_state_ok(time, [low, glitch, high, high], 4e-10, 5e-10, VDD / 2) == 1


def test_reset_state_garbled():
    time = np.linspace(0, 1e-9, 101)
    low, high = np.zeros_like(time), np.full_like(time, VDD)
    with pytest.raises(ValueError):
        clocking.reset_state_ok(time, [low, low, high], 0, 5e-10, VDD / 2)
    with pytest.raises(ValueError):
        clocking.reset_state_ok(time, [low, low[:50], high, high], 0, 5e-10, VDD / 2)
    with pytest.raises(ValueError):
        clocking.reset_state_ok(time, [low, low, high, high], 2e-9, 3e-9, VDD / 2)


# quadrature_error

def test_quadrature_ideal():
    assert clocking.quadrature_error(ideal_phases(), UI, 0) == pytest.approx(0, abs=1e-18)


def test_quadrature_one_late_phase():
    phases = ideal_phases()
    phases[1] = phases[1] + 2 * PS
    assert clocking.quadrature_error(phases, UI, 0) == pytest.approx(2 * PS, abs=1e-18)


def test_quadrature_worst_in_both_orders():
    phases = ideal_phases()
    phases[1] = phases[1] + 1 * PS
    phases[3] = phases[3] - 3 * PS
    assert clocking.quadrature_error(phases, UI, 0) == pytest.approx(3 * PS, abs=1e-18)
    phases = ideal_phases()
    phases[1] = phases[1] - 3 * PS
    phases[3] = phases[3] + 1 * PS
    assert clocking.quadrature_error(phases, UI, 0) == pytest.approx(3 * PS, abs=1e-18)


def test_quadrature_out_of_order():
    p0, p1, p2, p3 = ideal_phases()
    with pytest.raises(ValueError):
        clocking.quadrature_error([p0, p2, p1, p3], UI, 0)
    with pytest.raises(ValueError):
        clocking.quadrature_error([p0, p1, p2], UI, 0)
    with pytest.raises(ValueError):
        clocking.quadrature_error([p0, p1, p2, p3], UI, 1.0)


# low_times

def test_low_times():
    time = np.arange(0, 4000) * 0.37 * PS
    points_t = [0, 100, 110, 190, 200, 400, 410, 490, 500, 1500]
    points_v = [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD]
    wave = np.interp(time, np.array(points_t) * PS, points_v)
    assert clocking.low_times(time, wave, VDD / 2, 0) == pytest.approx([90 * PS] * 2, abs=1e-16)
    assert clocking.low_times(time, wave, VDD / 2, 300 * PS) == pytest.approx([90 * PS], abs=1e-16)
    with pytest.raises(ValueError):
        clocking.low_times(time, wave, VDD / 2, 600 * PS)
    wave[5] = np.nan
    with pytest.raises(ValueError):
        clocking.low_times(time, wave, VDD / 2, 0)


# worst_offset and mean_delay

def test_worst_offset_both_orders():
    reference = np.array([100, 200, 300]) * PS
    assert clocking.worst_offset(reference, reference + np.array([1, -3, 0]) * PS, 0, 20 * PS) \
        == pytest.approx(3 * PS, abs=1e-18)
    assert clocking.worst_offset(reference, reference + np.array([-3, 1, 0]) * PS, 0, 20 * PS) \
        == pytest.approx(3 * PS, abs=1e-18)
    assert clocking.worst_offset(reference, reference + np.array([-3, 1, 2]) * PS, 150 * PS,
                                 20 * PS) == pytest.approx(2 * PS, abs=1e-18)


def test_worst_offset_missing_pair():
    reference = np.array([100, 200, 300]) * PS
    with pytest.raises(ValueError):
        clocking.worst_offset(reference, reference[:1], 0, 20 * PS)
    with pytest.raises(ValueError):
        clocking.worst_offset(reference, [], 0, 20 * PS)


def test_mean_delay():
    cause = np.array([100, 200, 300, 400]) * PS
    effect = cause + np.array([30, 32, 34, 36]) * PS
    assert clocking.mean_delay(cause, effect, 0, 50 * PS) == pytest.approx(33 * PS, abs=1e-18)
    assert clocking.mean_delay(cause, effect, 250 * PS, 50 * PS) == pytest.approx(35 * PS,
                                                                                 abs=1e-18)
    with pytest.raises(ValueError):
        clocking.mean_delay(cause, effect + 60 * PS, 0, 50 * PS)
    with pytest.raises(ValueError):
        clocking.mean_delay(cause, effect[::-1], 0, 50 * PS)


# power

def test_power():
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, -2e-3)
    current[time > 5e-10] = -1e-3
    assert clocking.power(time, current, VDD, 0, 5e-10) == pytest.approx(1.4, rel=1e-9)
    assert clocking.power(time, current, VDD, 6e-10, 1e-9) == pytest.approx(0.7, rel=1e-9)
    with pytest.raises(ValueError):
        clocking.power(time, current, VDD, 0, 2e-9)


# duty_error

def square(high_times, period=PERIOD, start=1000 * PS, cycles=6, edge=10 * PS):
    """Clock rising every period from start, high for each of high_times in turn."""
    points_t, points_v = [0.0], [0.0]
    for cycle in range(cycles):
        rise = start + cycle * period
        fall = rise + high_times[cycle % len(high_times)]
        points_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(start + (cycles + 1) * period)
    points_v.append(0.0)
    time = np.arange(0, points_t[-1], 0.25 * PS)
    return time, np.interp(time, points_t, points_v)


def test_duty_error_ideal_and_uneven():
    time, ck = square([UI])
    assert clocking.duty_error(time, [ck], VDD / 2, 0, UI) == pytest.approx(0, abs=1e-15)
    time, ck = square([UI + 2 * PS, UI - 1 * PS])
    assert clocking.duty_error(time, [ck], VDD / 2, 0, UI) == pytest.approx(2 * PS, abs=1e-15)


def test_duty_error_worst_of_two_clocks_in_both_orders():
    time, ck = square([UI + 1 * PS])
    _, ckb = square([UI - 3 * PS])
    for waves in ([ck, ckb], [ckb, ck]):
        assert clocking.duty_error(time, waves, VDD / 2, 0, UI) == pytest.approx(3 * PS, abs=1e-15)


def test_duty_error_takes_high_not_low_time():
    time, ck = square([UI + 4 * PS])
    low = PERIOD - (UI + 4 * PS)
    assert clocking.duty_error(time, [ck], VDD / 2, 0, low) == pytest.approx(8 * PS, abs=1e-15)


def test_duty_error_garbled():
    time, ck = square([UI])
    with pytest.raises(ValueError):
        clocking.duty_error(time, [], VDD / 2, 0, UI)
    with pytest.raises(ValueError):
        clocking.duty_error(time, [ck], VDD / 2, time[-1], UI)
    ck[10] = np.nan
    with pytest.raises(ValueError):
        clocking.duty_error(time, [ck], VDD / 2, 0, UI)


# complement_skew

def falling_of(phases, late):
    """Falling edges 2 UI after each rising edge, phase k later by late[k]."""
    return [edges + 2 * UI + extra for edges, extra in zip(phases, late)]


def test_complement_skew_signs_and_pairs():
    rising = ideal_phases()
    falling = falling_of(rising, [0, 0, 1 * PS, -2 * PS])
    skews = clocking.complement_skew(rising, falling, 1200 * PS, 20 * PS)
    # p2 falls 1 ps after p0 rises, p3 2 ps before p1 rises, p0 and p1 on time
    assert skews == pytest.approx([1 * PS, -2 * PS, 0, 0], abs=1e-16)
    falling = falling_of(rising, [3 * PS, 0, 0, 0])
    assert clocking.complement_skew(rising, falling, 1200 * PS, 20 * PS) == pytest.approx(
        [0, 0, 3 * PS, 0], abs=1e-16)


def test_complement_skew_missing_pair():
    rising = ideal_phases()
    falling = falling_of(rising, [0, 0, 30 * PS, 0])
    with pytest.raises(ValueError):
        clocking.complement_skew(rising, falling, 1200 * PS, 20 * PS)
    with pytest.raises(ValueError):
        clocking.complement_skew(rising, falling[:3], 1200 * PS, 20 * PS)


# window_summary

def paths(widths):
    return [np.array(values) * PS for values in widths]


def test_window_summary_known_answer():
    widths = paths([[70, 78, 78, 78], [80, 79, 79, 79], [78, 76, 76.5, 76], [78, 78, 78, 78]])
    summary = clocking.window_summary(widths, UI, 1)
    assert summary["means"] == pytest.approx(np.array([78, 79, 76 + 0.5 / 3, 78]) * PS, abs=1e-16)
    assert summary["error"] == pytest.approx((76 - 78.125) * PS, abs=1e-16)
    assert summary["spread"] == pytest.approx(0.5 * PS, abs=1e-16)
    assert summary["first_error"] == pytest.approx((70 - 78.125) * PS, abs=1e-16)


def test_window_summary_worst_in_both_orders():
    long, short = [80.5, 80.5, 80.5], [77, 77, 77]
    for order in ([long, short], [short, long]):
        widths = paths(order + [[78.125] * 3, [78.125] * 3])
        assert clocking.window_summary(widths, UI, 1)["error"] == pytest.approx(
            (80.5 - 78.125) * PS, abs=1e-16)


def test_window_summary_skips_only_the_first_windows():
    widths = paths([[60, 61, 78, 78]] + [[78, 78, 78, 78]] * 3)
    assert clocking.window_summary(widths, UI, 2)["error"] == pytest.approx(-0.125 * PS, abs=1e-16)
    assert clocking.window_summary(widths, UI, 1)["error"] == pytest.approx((61 - 78.125) * PS,
                                                                            abs=1e-16)


def test_window_summary_garbled():
    good = paths([[78, 78, 78]] * 4)
    with pytest.raises(ValueError):
        clocking.window_summary(good[:3], UI, 1)
    with pytest.raises(ValueError):
        clocking.window_summary(good, UI, 2)
    broken = paths([[78, np.nan, 78]] + [[78, 78, 78]] * 3)
    with pytest.raises(ValueError):
        clocking.window_summary(broken, UI, 1)
