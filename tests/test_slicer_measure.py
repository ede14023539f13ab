"""Known answers for the measurement functions of the slicer and tx_driver benches."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


slicer = load("slicer")
driver = load("tx_driver")

PS = 1e-12
TIME = np.arange(0, 200.5, 0.5) * PS


def step(at, start, end, width=4 * PS):
    """Linear transition from START to END centred on AT."""
    return start + (end - start) * np.clip((TIME - at) / width + 0.5, 0, 1)


def test_crossings_both_directions():
    wave = step(50 * PS, 0, 0.7) - step(120 * PS, 0, 0.7)
    assert slicer.crossings(TIME, wave, 0.35) == pytest.approx([50 * PS, 120 * PS], abs=1e-15)
    assert slicer.rising_edges(TIME, wave, 0.35) == pytest.approx([50 * PS], abs=1e-15)


def test_decision_delay_takes_the_later_output_in_either_order():
    early_q = slicer.decision_delay(TIME, step(30 * PS, 0, 0.7), step(42 * PS, 0.7, 0), 10 * PS, 0.35, 150 * PS)
    early_qb = slicer.decision_delay(TIME, step(42 * PS, 0, 0.7), step(30 * PS, 0.7, 0), 10 * PS, 0.35, 150 * PS)
    assert early_q == pytest.approx(32 * PS, abs=1e-15)
    assert early_qb == pytest.approx(32 * PS, abs=1e-15)


def test_decision_delay_counts_a_glitch_and_a_missing_decision():
    glitch = step(20 * PS, 0, 0.7) - step(26 * PS, 0, 0.7) + step(60 * PS, 0, 0.7)
    delay = slicer.decision_delay(TIME, glitch, step(40 * PS, 0.7, 0), 10 * PS, 0.35, 150 * PS)
    assert delay == pytest.approx(50 * PS, abs=1e-15)
    held = np.full_like(TIME, 0.7)
    assert slicer.decision_delay(TIME, step(40 * PS, 0, 0.7), held, 10 * PS, 0.35, 150 * PS) is None


def test_decided_sign():
    high, low = np.full_like(TIME, 0.7), np.zeros_like(TIME)
    assert slicer.decided_sign(TIME, high, low, 100 * PS, 0.7) == 1
    assert slicer.decided_sign(TIME, low, high, 100 * PS, 0.7) == -1
    assert slicer.decided_sign(TIME, high, high, 100 * PS, 0.7) == 0
    assert slicer.decided_sign(TIME, np.full_like(TIME, 0.5), low, 100 * PS, 0.7) == 0


def test_disturbance_finds_the_larger_excursion_in_either_order():
    dip_first = 0.3 - step(60 * PS, 0, 0.020) + step(90 * PS, 0, 0.032)
    rise_first = 0.3 + step(60 * PS, 0, 0.012) - step(90 * PS, 0, 0.032)
    assert slicer.disturbance(TIME, dip_first, 40 * PS, 150 * PS) == pytest.approx(0.020, abs=1e-9)
    assert slicer.disturbance(TIME, rise_first, 40 * PS, 150 * PS) == pytest.approx(0.020, abs=1e-9)
    with pytest.raises(ValueError):
        slicer.disturbance(TIME, dip_first, 40 * PS, 300 * PS)


def test_supply_energy_sign_and_size():
    current = -1e-3 * ((TIME >= 50 * PS) & (TIME < 150 * PS))
    assert slicer.supply_energy(TIME, current, 0.7, 0, 200 * PS) == pytest.approx(70e-15, rel=0.02)
    assert slicer.supply_energy(TIME, -current, 0.7, 0, 200 * PS) == pytest.approx(-70e-15, rel=0.02)


def test_capacitance_from_ac_current():
    assert slicer.capacitance(-2 * np.pi * 1e9 * 0.8e-15, 1e9) == pytest.approx(0.8e-15)
    with pytest.raises(ValueError):
        slicer.capacitance(2 * np.pi * 1e9 * 0.8e-15, 1e9)


def test_garbled_waveforms_fail():
    with pytest.raises(ValueError):
        slicer.crossings(TIME, np.zeros(10), 0.35)
    with pytest.raises(ValueError):
        slicer.rising_edges(TIME, np.where(TIME > 50 * PS, np.nan, 0.0), 0.35)
    with pytest.raises(ValueError):
        slicer.crossings(TIME[::-1], step(50 * PS, 0, 0.7), 0.35)


def test_driver_resistance_from_a_voltage_sweep():
    voltage = np.linspace(0, 0.4, 41)
    pull_down = voltage / 40.0
    pull_up = -(0.4 - voltage) / 50.0
    assert driver.resistance(voltage, pull_down, 0.2) == pytest.approx(40.0, rel=1e-6)
    assert driver.resistance(voltage, pull_up, 0.2) == pytest.approx(50.0, rel=1e-6)
    with pytest.raises(ValueError):
        driver.resistance(voltage, np.zeros_like(voltage), 0.2)
    with pytest.raises(ValueError):
        driver.resistance(voltage[:5], pull_down, 0.2)


def test_driver_worst_leakage_in_either_order():
    assert driver.worst_leakage([2e-9, -5e-7]) == pytest.approx(5e-7)
    assert driver.worst_leakage([-5e-7, 2e-9]) == pytest.approx(5e-7)
    with pytest.raises(ValueError):
        driver.worst_leakage([])
    with pytest.raises(ValueError):
        driver.worst_leakage([1e-9, float("nan")])


def test_departure_from_a_rail():
    droop_late = 0.7 - step(60 * PS, 0, 0.05) + step(80 * PS, 0, 0.05) - step(120 * PS, 0, 0.12)
    assert slicer.departure(TIME, droop_late, 0.7, 40 * PS, 100 * PS) == pytest.approx(0.05, abs=1e-9)
    assert slicer.departure(TIME, droop_late, 0.7, 40 * PS, 150 * PS) == pytest.approx(0.12, abs=1e-9)
    with pytest.raises(ValueError):
        slicer.departure(TIME, droop_late, 0.7, 150 * PS, 40 * PS)


# held values and the aiming of the inputs

GRID = np.arange(0, 1001) * PS


def ramp_on_grid(start, stop, low=0.0, high=0.7):
    """Wave on GRID that moves from low to high between start and stop."""
    return np.interp(GRID, [start, stop], [low, high])


def test_held_at_difference_and_common_mode():
    positive = ramp_on_grid(0, 1000 * PS, 0.0, 0.2)
    negative = ramp_on_grid(0, 1000 * PS, 0.0, 0.1)
    difference, common = slicer.held_at(GRID, positive, negative, [500 * PS, 1000 * PS])
    assert difference == pytest.approx([0.05, 0.1])
    assert common == pytest.approx([0.075, 0.15])
    difference, _ = slicer.held_at(GRID, negative, positive, [500 * PS])
    assert difference == pytest.approx([-0.05])
    with pytest.raises(ValueError):
        slicer.held_at(GRID, positive, negative, [2000 * PS])
    with pytest.raises(ValueError):
        slicer.held_at(GRID, positive, negative, [])


# input correction

def test_fitted_gain():
    inputs = np.array([-10e-3, 1e-3, -1e-3, 2e-3])
    assert slicer.fitted_gain(inputs, 1.7 * inputs + 0.4e-3) == pytest.approx(1.7)
    with pytest.raises(ValueError):
        slicer.fitted_gain(inputs, -0.5 * inputs)
    with pytest.raises(ValueError):
        slicer.fitted_gain([1e-3, 1e-3], [1e-3, 2e-3])
    with pytest.raises(ValueError):
        slicer.fitted_gain(inputs, inputs[:3])


def test_corrected_inputs_reach_a_linear_target():
    gain, offset = 0.8, 0.3e-3
    targets = np.array([-10e-3, 1e-3, -1e-3])
    inputs = targets.copy()
    held = gain * inputs + offset
    moved = slicer.corrected_inputs(inputs, held, targets, gain)
    assert gain * moved + offset == pytest.approx(targets)
    with pytest.raises(ValueError):
        slicer.corrected_inputs(inputs, held, targets, 0.0)
    with pytest.raises(ValueError):
        slicer.corrected_inputs(inputs, held[:2], targets, gain)


def test_on_target():
    targets = np.array([10e-3, -1e-3, 1e-3])
    assert slicer.on_target([10.4e-3, -0.96e-3, 1.04e-3], targets, 0.05)
    assert not slicer.on_target([10.4e-3, -0.94e-3, 1.04e-3], targets, 0.05)
    assert not slicer.on_target([10e-3, 1e-3, 1e-3], targets, 0.05)
    with pytest.raises(ValueError):
        slicer.on_target([1e-3], [0.0], 0.05)


def test_secant_gains_each_decision():
    old_inputs = np.array([10e-3, 1e-3, -1e-3])
    new_inputs = np.array([12e-3, 1.5e-3, -1.2e-3])
    old_held = 0.9 * old_inputs + np.array([0.5e-3, -0.2e-3, 0.1e-3])
    new_held = old_held + np.array([0.75, 1.5, 0.5]) * (new_inputs - old_inputs)
    gains = slicer.secant_gains(old_inputs, old_held, new_inputs, new_held, 1.0)
    assert gains == pytest.approx([0.75, 1.5, 0.5])


def test_secant_gains_keep_the_previous_gain():
    old_inputs = np.array([10e-3, 1e-3, -1e-3])
    new_inputs = np.array([12e-3, 1e-3, -1.2e-3])
    old_held = np.array([9e-3, 1e-3, -1e-3])
    # second input unmoved, third held value moved against its input
    new_held = old_held + np.array([1.6e-3, 0.3e-3, 0.1e-3])
    gains = slicer.secant_gains(old_inputs, old_held, new_inputs, new_held, [0.9, 1.1, 1.3])
    assert gains == pytest.approx([0.8, 1.1, 1.3])
    with pytest.raises(ValueError):
        slicer.secant_gains(old_inputs, old_held, new_inputs[:2], new_held[:2], 1.0)
    with pytest.raises(ValueError):
        slicer.secant_gains(old_inputs, old_held, new_inputs, new_held, -1.0)


def test_corrected_inputs_with_a_gain_each():
    gains = np.array([0.5, 2.0])
    targets = np.array([1e-3, -1e-3])
    inputs = np.array([1e-3, -1e-3])
    held = gains * inputs - 0.2e-3
    moved = slicer.corrected_inputs(inputs, held, targets, gains)
    assert gains * moved - 0.2e-3 == pytest.approx(targets)
    with pytest.raises(ValueError):
        slicer.corrected_inputs(inputs, held, targets, np.array([0.5, 0.0]))
