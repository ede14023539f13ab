"""Known answers of the demux bench's measurement functions."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "demux_bench", Path(__file__).resolve().parent.parent / "benches" / "demux.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS = 1e-12


def ramp_wave(edges, rise=10 * PS, high=0.7, start_high=False, stop=1000 * PS):
    """Trapezoid waveform that toggles at each time in EDGES (edge centres)."""
    time, value, level = [0.0], [high if start_high else 0.0], start_high
    for edge in edges:
        time += [edge - rise / 2, edge + rise / 2]
        value += [high if level else 0.0, 0.0 if level else high]
        level = not level
    time.append(stop)
    value.append(high if level else 0.0)
    grid = np.linspace(0.0, stop, 2001)
    return grid, np.interp(grid, time, value)


def test_valid_window_unequal_sides():
    # edge at 400 ps, last change at 330 ps, next at 520 ps
    time, value = ramp_wave([330 * PS, 520 * PS])
    setup, hold = bench.valid_window(time, value, 0.35, 400 * PS)
    assert setup == pytest.approx(70 * PS)
    assert hold == pytest.approx(120 * PS)
    # the mirror case swaps the figures
    time, value = ramp_wave([280 * PS, 470 * PS])
    setup, hold = bench.valid_window(time, value, 0.35, 400 * PS)
    assert setup == pytest.approx(120 * PS)
    assert hold == pytest.approx(70 * PS)


def test_worst_window_picks_each_worst_in_both_orders():
    early = ramp_wave([330 * PS, 560 * PS])
    late = ramp_wave([250 * PS, 450 * PS])
    for first, second in ((early, late), (late, early)):
        setup, hold = bench.worst_window(first[0], [first[1], second[1]],
                                         0.35, [400 * PS])
        assert setup == pytest.approx(70 * PS)
        assert hold == pytest.approx(50 * PS)


def test_worst_window_fails_when_open():
    time, value = ramp_wave([100 * PS])
    with pytest.raises(ValueError):
        bench.worst_window(time, [value], 0.35, [400 * PS])
    time, value = ramp_wave([600 * PS])
    with pytest.raises(ValueError):
        bench.worst_window(time, [value], 0.35, [400 * PS])


def test_valid_window_rejects_garbled_wave():
    time, value = ramp_wave([330 * PS, 520 * PS])
    value[100] = np.nan
    with pytest.raises(ValueError):
        bench.valid_window(time, value, 0.35, 400 * PS)
    with pytest.raises(ValueError):
        bench.valid_window(time, value[:-5], 0.35, 400 * PS)


def test_slicer_delays_cover_every_pair():
    for path in range(4):
        delays = bench.slicer_delays(38, path)
        pairs = set(zip(delays[:-1], delays[1:]))
        assert len(pairs) == 9
    assert bench.slicer_delays(3, 0) != bench.slicer_delays(3, 1)


def test_launch_edge_nearest_latency():
    ui = bench.UI
    rising = np.array([3.2, 11.3, 19.3, 27.3]) * ui
    assert bench.launch_edge(rising, 0.0, 11) == 1
    assert bench.launch_edge(rising + 8 * ui, 0.0, 11) == 0
    with pytest.raises(ValueError):
        bench.launch_edge(rising + 100 * ui, 0.0, 11)
    with pytest.raises(ValueError):
        bench.launch_edge([], 0.0, 11)
