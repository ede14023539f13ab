"""Known answers of the integrating window: the steering switches' conduction levels on win."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("lane_bench_window", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lane)
clocking = sys.modules["clocking"]

PS = 1e-12
UI = lane.UI
VDD = 0.7
EDGE = 10 * PS           # win's edges, 0 to VDD, linear
SHARE_EDGE = 2 * PS      # the switches' share rises and falls over this
STEP = 0.05 * PS
START = 100 * PS
PAIR = 40e-6


def pulses(t, rises, falls, edge):
    """0 to 1 trapezoids whose edges, each EDGE long, are centred on rises and falls."""
    wave = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        wave += np.clip((t - rise) / edge + 0.5, 0, 1) * np.clip((fall - t) / edge + 0.5, 0, 1)
    return wave


def path_waves(widths, opening, closing, offset=0.0, plateau=0.9):
    """win of one path and its steering and pair currents.

    Window j opens at vdd/2 at 200 ps + offset + 4 UI j and lasts widths[j]. The switches
    take half their share OPENING after win's rise and stop CLOSING after its fall.
    """
    t = np.arange(0.0, 200 * PS + offset + 4 * UI * len(widths) + 100 * PS, STEP)
    rises = 200 * PS + offset + 4 * UI * np.arange(len(widths))
    falls = rises + np.asarray(widths)
    win = VDD * pulses(t, rises, falls, EDGE)
    pair = PAIR * (1 + 0.2 * np.sin(t / (37 * PS)))
    steering = plateau * pair * pulses(t, rises + opening, falls + closing, SHARE_EDGE)
    return t, win, steering, pair


def level_at(delay, rising):
    """win's level DELAY after its vdd/2 point on a linear edge."""
    return VDD * (0.5 + delay / EDGE) if rising else VDD * (0.5 - delay / EDGE)


@pytest.mark.parametrize("opening, closing", [(-2 * PS, 1 * PS), (1.5 * PS, -3 * PS)])
def test_conduction_levels_known_answer(opening, closing):
    t, win, steering, pair = path_waves([78 * PS, 80 * PS, 77 * PS], opening, closing)
    opened, closed = clocking.conduction_levels(t, win, steering, pair, VDD, START, UI)
    assert opened == pytest.approx([level_at(opening, True)] * 3, abs=2e-3)
    assert closed == pytest.approx([level_at(closing, False)] * 3, abs=2e-3)


def test_conduction_levels_follow_the_share_not_the_current():
    t, win, steering, pair = path_waves([78 * PS] * 3, -2 * PS, 1 * PS)
    half = clocking.conduction_levels(t, win, steering / 2, pair, VDD, START, UI)
    double_pair = clocking.conduction_levels(t, win, steering, 2 * pair, VDD, START, UI)
    for levels in (half, double_pair):
        assert levels[0] == pytest.approx([0.3 * VDD] * 3, abs=2e-3)
        assert levels[1] == pytest.approx([0.4 * VDD] * 3, abs=2e-3)


def test_integrating_windows_known_answer():
    widths = [78 * PS, 80 * PS, 76.5 * PS]
    t, win, _, _ = path_waves(widths, 0.0, 0.0)
    # opening at 0.3 vdd is 2 ps before the rise at vdd/2, closing at 0.4 vdd 1 ps after the fall
    measured = clocking.integrating_windows(t, win, 0.3 * VDD, 0.4 * VDD, START)
    assert measured == pytest.approx(np.asarray(widths) + 3 * PS, abs=0.01 * PS)
    # above vdd/2 the window opens 2 ps late and closes 1 ps early
    high = clocking.integrating_windows(t, win, 0.7 * VDD, 0.6 * VDD, START)
    assert high == pytest.approx(np.asarray(widths) - 3 * PS, abs=0.01 * PS)


def test_garbled_or_missing_switch_waves_fail():
    t, win, steering, pair = path_waves([78 * PS] * 3, -2 * PS, 1 * PS)
    broken = win.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError, match="finite"):
        clocking.conduction_levels(t, broken, steering, pair, VDD, START, UI)
    with pytest.raises(ValueError, match="match"):
        clocking.conduction_levels(t, win, steering[:-1], pair, VDD, START, UI)
    with pytest.raises(ValueError, match="vanish"):
        clocking.conduction_levels(t, win, steering, np.zeros_like(pair), VDD, START, UI)
    with pytest.raises(ValueError, match="no steering current"):
        clocking.conduction_levels(t, win, np.zeros_like(steering), pair, VDD, START, UI)
    with pytest.raises(ValueError, match="half-conduction"):
        clocking.conduction_levels(t, win, 0.9 * pair, pair, VDD, START, UI)
    with pytest.raises(ValueError, match="no whole window"):
        clocking.conduction_levels(t, win, steering, pair, VDD, t[-1], UI)
    with pytest.raises(ValueError, match="no whole window"):
        clocking.integrating_windows(t, np.zeros_like(win), 0.3 * VDD, 0.4 * VDD, START)


def test_edges_near_a_data_edge_are_left_out():
    t, win, steering, pair = path_waves([78 * PS] * 3, -2 * PS, 1 * PS)
    # dq crosses vref at the second window's opening, where the share rises 4 ps early
    second = 200 * PS + 4 * UI
    early = (t > second - 20 * PS) & (t < second)
    steering = steering.copy()
    steering[early] = 0.9 * pair[early] * np.clip((t[early] - second + 4 * PS) / SHARE_EDGE + 0.5, 0, 1)
    kept = clocking.conduction_levels(t, win, steering, pair, VDD, START, UI, [second + 3 * PS])
    assert kept[0] == pytest.approx([0.3 * VDD] * 2, abs=2e-3)
    assert kept[1] == pytest.approx([0.4 * VDD] * 3, abs=2e-3)
    every = clocking.conduction_levels(t, win, steering, pair, VDD, START, UI)
    assert every[0][1] == pytest.approx(0.1 * VDD, abs=3e-3)
    with pytest.raises(ValueError, match="away from dq's edges"):
        clocking.conduction_levels(t, win, steering, pair, VDD, START, UI,
                                   200 * PS + 4 * UI * np.arange(3))


def lane_table(widths, opening, closing):
    """The lane's switch probes for four paths, path k's windows offset by k UI, and a dq that never crosses vref."""
    table = {}
    for path in range(4):
        t, win, steering, pair = path_waves(widths[path], opening, closing, offset=path * UI)
        t, win, steering, pair = (wave[:int(1800 * PS / STEP)] for wave in (t, win, steering, pair))
        names = lane.switch_probes(path)
        table.update({names[0]: win, names[1]: -0.7 * steering, names[2]: 0.3 * steering,
                      names[3]: 0.6 * pair, names[4]: -0.4 * pair})
    table["time"] = t
    table["v(dq)"] = np.full(t.size, 0.3)
    table["v(xslice.vref)"] = np.full(t.size, 0.2)
    return table


@pytest.mark.parametrize("path_widths", [[79, 78, 77, 80], [77, 80, 79, 78]])
def test_integrating_timing_known_answer(path_widths):
    widths = [[width * PS] * 5 for width in path_widths]
    table = lane_table(widths, -2 * PS, 1 * PS)
    measured, opening, closing = lane.integrating_timing(table["time"], table, VDD, START)
    assert opening == pytest.approx(0.3 * VDD, abs=2e-3)
    assert closing == pytest.approx(0.4 * VDD, abs=2e-3)
    for path in range(4):
        assert measured[path] == pytest.approx([(path_widths[path] + 3) * PS] * measured[path].size, abs=0.01 * PS)
    worst = max(np.max(np.abs(width - UI)) for width in measured)
    assert worst == pytest.approx(max(abs(width + 3 - UI / PS) for width in path_widths) * PS, abs=0.01 * PS)


def test_integrating_timing_missing_probe_fails():
    table = lane_table([[78 * PS] * 5] * 4, -2 * PS, 1 * PS)
    del table[lane.switch_probes(2)[3]]
    with pytest.raises(KeyError):
        lane.integrating_timing(table["time"], table, VDD, START)


def test_integrating_timing_too_few_windows_fail():
    table = lane_table([[78 * PS] * 5] * 4, -2 * PS, 1 * PS)
    with pytest.raises(lane.spice.SimulationError, match="settled integrating windows"):
        lane.integrating_timing(table["time"], table, VDD, 700 * PS)


def test_window_parts_known_answer_in_both_orders():
    widths = [np.array([80, 80.2]) * PS, np.array([78]) * PS, np.array([81.8, 82]) * PS, np.array([77]) * PS]
    common, alternate = lane.window_parts(widths, UI)
    assert common == pytest.approx((80.1 + 78 + 81.9 + 77) / 4 * PS - UI, abs=1e-16)
    assert alternate == pytest.approx((80.1 + 81.9 - 78 - 77) / 4 * PS, abs=1e-16)
    swapped = lane.window_parts(widths[1:] + widths[:1], UI)
    assert swapped[0] == pytest.approx(common, abs=1e-16)
    assert swapped[1] == pytest.approx(-alternate, abs=1e-16)
    with pytest.raises(ValueError, match="four expected"):
        lane.window_parts(widths[:3], UI)


def test_window_bench_integrating_widths_known_answer():
    spec = importlib.util.spec_from_file_location("window_mismatch_bench", ROOT / "benches" / "window_mismatch.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    path_widths = [77.5, 79, 78, 80.5]
    data = {}
    for path in range(4):
        t, win, steering, pair = path_waves([path_widths[path] * PS] * 5, -2 * PS, 1 * PS, offset=path * UI)
        t, win, steering, pair = (wave[:int(1800 * PS / STEP)] for wave in (t, win, steering, pair))
        names = bench.switch_columns(path)
        data.update({names[0]: win, names[1]: 0.5 * steering, names[2]: -0.5 * steering,
                     names[3]: -pair, names[4]: 0 * pair + 1e-9})
    widths, opening, closing = bench.integrating_widths(t, data, VDD, START, UI)
    assert widths == pytest.approx([(width + 3) * PS for width in path_widths], abs=0.01 * PS)
    assert (opening, closing) == pytest.approx((0.3 * VDD, 0.4 * VDD), abs=2e-3)
    del data[bench.switch_columns(1)[2]]
    with pytest.raises(KeyError):
        bench.integrating_widths(t, data, VDD, START, UI)
