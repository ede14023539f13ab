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


def test_pwl_puts_edges_on_their_midpoints():
    text = bench.pwl([(1e-9, 0.7)], 0.0, 20e-12)
    values = [float(word) for word in text[4:-1].split()]
    assert values == pytest.approx([0.0, 0.0, 0.99e-9, 0.0, 1.01e-9, 0.7])
