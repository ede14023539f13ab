"""Known answers of the blocks bench's measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from readslice import spice

PATH = Path(__file__).resolve().parent.parent / "benches" / "blocks.py"
SPEC = importlib.util.spec_from_file_location("blocks_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NS = 1e-9
PS = 1e-12


def test_settle_time_after_the_last_excursion():
    decisions = np.arange(1, 13) * NS
    held = np.array([0, 0, 30, 70, 78, 80, 90, 80, 81, 80, 79, 80]) * 1e-3
    # 90 mV at 7 ns is 10 mV off 80, beyond 5 %, so the held value settles at 8 ns
    assert bench.settle_time(decisions, held, 0.5 * NS, 0.05) == pytest.approx(7.5 * NS)
    assert bench.settle_time(decisions, -held, 0.5 * NS, 0.05) == pytest.approx(7.5 * NS)
    assert bench.settle_time(decisions, held, 0.5 * NS, 0.2) == pytest.approx(3.5 * NS)


def test_settle_time_fails_when_never_settled():
    decisions = np.arange(1, 9) * NS
    with pytest.raises(ValueError):
        bench.settle_time(decisions, np.linspace(0, 0.08, 8), 0.5 * NS, 0.05)


def test_settled_delay_pairs_edges_in_order():
    launches = 600 * PS + np.arange(8) * 4 * bench.UI
    arrivals = launches + np.array([265.0, 262.0, 261.0, 262.0, 261.5, 262.0, 261.9, 262.1]) * PS
    arrivals = np.concatenate(([90 * PS], arrivals))
    delay, delays = bench.settled_delay(launches, arrivals, 400 * PS, "test")
    assert delay == pytest.approx(262.0 * PS)
    assert delays[0] == pytest.approx(265.0 * PS)


def test_settled_delay_fails_when_unsettled_or_short():
    launches = np.arange(8) * 4 * bench.UI
    drifting = launches + np.array([230, 220, 210, 205, 202, 201, 200, 199.5]) * PS
    with pytest.raises(spice.SimulationError, match="settled"):
        bench.settled_delay(launches, drifting, -1.0, "test")
    with pytest.raises(spice.SimulationError, match="only"):
        bench.settled_delay(launches[:3], launches[:3] + 200 * PS, -1.0, "test")


def test_held_at_decisions_reads_at_sclk():
    vdd = 0.7
    time = np.linspace(0, 1 * NS, 10001)
    window = np.where((time > 0.2 * NS) & (time < 0.2 * NS + bench.UI), 0.0, vdd)
    sclk = np.where((time > 0.2 * NS + bench.UI + 5 * PS) & (time < 0.2 * NS + 2 * bench.UI), vdd, 0.0)
    ramp = np.clip((time - 0.2 * NS) / bench.UI, 0, 1)
    table = {"time": time, "v(win_b)": window, "v(sclk)": sclk, "v(dq)": 0.3 + 0 * time,
             "v(vref)": 0.2 + 0 * time, "v(outp)": 0.12 * ramp, "v(outn)": 0.02 * ramp}
    rows = bench.held_at_decisions(table, vdd, [(0.2 * NS, 0.2 * NS + bench.UI)])
    assert rows.shape == (1, 4)
    assert rows[0, 1] == pytest.approx(0.1, abs=1e-6)
    assert rows[0, 3] == pytest.approx(0.1, abs=1e-6)
    assert rows[0, 2] > rows[0, 0] + bench.UI
    # no sclk rise within a cycle of the window
    late = dict(table, **{"v(sclk)": np.where(time > 0.2 * NS + 1.1 * bench.CYCLE, vdd, 0.0)})
    with pytest.raises(spice.SimulationError, match="decision"):
        bench.held_at_decisions(late, vdd, [(0.2 * NS, 0.2 * NS + bench.UI)])


# Synthetic windows: win_b low for one UI from each opening, dq stepping through 20 ps ramps
VDD = 0.7
TIME = np.arange(0, 3 * NS, 0.25 * PS)


def win_b(openings, width=bench.UI):
    wave = np.full(TIME.shape, VDD)
    for opening in openings:
        wave[(TIME >= opening) & (TIME < opening + width)] = 0.0
    return wave


def dq(changes, levels, start=0.19):
    wave = np.full(TIME.shape, start)
    previous = start
    for change, level in zip(changes, levels):
        ramp = np.clip((TIME - change) / bench.DATA_EDGE + 0.5, 0, 1)
        wave = wave + (level - previous) * ramp
        previous = level
    return wave


def test_level_windows_take_the_first_window_after_each_change():
    changes = 0.4 * NS + np.arange(5) * bench.CYCLE
    levels = [0.29, 0.05, 0.2, 0.21, 0.43]
    # windows 1.3 UI after the changes, where the fixed 2 UI reach still held, and 2.6 UI after
    for delay in (1.3 * bench.UI, 2.6 * bench.UI):
        openings = changes + delay
        windows = bench.level_windows(TIME, win_b(openings), dq(changes, levels), VDD, changes)
        assert windows[:, 0] == pytest.approx(openings, abs=0.5 * PS)
        assert windows[:, 1] - windows[:, 0] == pytest.approx(np.full(5, bench.UI), abs=0.5 * PS)
    # the windows of a cycle before each change are never taken
    openings = np.concatenate(([changes[0] - 2 * bench.UI], changes + 1.3 * bench.UI))
    windows = bench.level_windows(TIME, win_b(openings), dq(changes, levels), VDD, changes)
    assert windows[0, 0] == pytest.approx(changes[0] + 1.3 * bench.UI, abs=0.5 * PS)


def test_a_change_inside_a_window_fails():
    changes = 0.4 * NS + np.arange(4) * bench.CYCLE
    levels = [0.29, 0.05, 0.2, 0.43]
    openings = changes + 1.3 * bench.UI
    # the third change moved into the window of the second level, which then has no window alone
    moved = changes.copy()
    moved[2] = openings[1] + bench.UI / 2
    with pytest.raises(spice.SimulationError, match="no window of its own"):
        bench.level_windows(TIME, win_b(openings), dq(moved, levels), VDD, moved)
    # the same change with its edge across the window's opening
    moved[2] = openings[2] - 5 * PS
    with pytest.raises(spice.SimulationError, match="inside a window"):
        bench.level_windows(TIME, win_b(openings), dq(moved, levels), VDD, moved)


def test_dq_changing_inside_a_window_fails_even_when_the_listed_change_does_not():
    changes = 0.4 * NS + np.arange(3) * bench.CYCLE
    openings = changes + 1.3 * bench.UI
    wave = dq(changes, [0.29, 0.05, 0.2])
    # a step at the window's middle leaves half of it on each side of the average: 2.5 mV
    # is outside the 2 mV band, 1.5 mV inside it
    stepped = wave + 0.005 * (TIME > openings[1] + bench.UI / 2)
    with pytest.raises(spice.SimulationError, match="settled"):
        bench.level_windows(TIME, win_b(openings), stepped, VDD, changes)
    stepped = wave + 0.003 * (TIME > openings[1] + bench.UI / 2)
    assert bench.level_windows(TIME, win_b(openings), stepped, VDD, changes).shape == (3, 2)


def test_dq_still_settling_when_the_window_opens_fails():
    changes = 0.4 * NS + np.arange(3) * bench.CYCLE
    openings = changes + 1.3 * bench.UI
    wave = dq(changes, [0.29, 0.05, 0.2])
    # 50 mV left from the second change, decaying with 100 ps
    after = TIME > changes[1]
    wave[after] += 0.05 * np.exp(-(TIME[after] - changes[1]) / (100 * PS))
    with pytest.raises(spice.SimulationError, match="settled"):
        bench.level_windows(TIME, win_b(openings), wave, VDD, changes)


def test_a_missing_window_fails():
    changes = 0.4 * NS + np.arange(4) * bench.CYCLE
    levels = [0.29, 0.05, 0.2, 0.43]
    openings = changes + 1.3 * bench.UI
    with pytest.raises(spice.SimulationError, match="no window of its own"):
        bench.level_windows(TIME, win_b(np.delete(openings, 1)), dq(changes, levels), VDD, changes)
    with pytest.raises(spice.SimulationError, match="no window opens"):
        bench.level_windows(TIME, win_b(openings[:-1]), dq(changes, levels), VDD, changes)


def test_level_windows_fail_on_garbled_input():
    changes = 0.4 * NS + np.arange(2) * bench.CYCLE
    openings = changes + 1.3 * bench.UI
    with pytest.raises(ValueError):
        bench.level_windows(TIME, win_b(openings)[:-7], dq(changes, [0.29, 0.05]), VDD, changes)
    with pytest.raises(spice.SimulationError, match="before the run"):
        bench.level_windows(TIME, win_b(openings), dq(changes, [0.29, 0.05]), VDD, changes - 0.4 * NS)


def test_phase_driver_copies_the_divider_buffer():
    text = (spice.CIRCUITS / "divider.sp").read_text()
    divider = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("np0_")}
    copy = {line.split()[0]: line.split("$")[0].split() for line in spice.phase_driver() if line.startswith("n")}
    pairs = {"npa": "np0_first_up", "nna": "np0_first_down", "npb": "np0_up", "nnb": "np0_down"}
    assert len(copy) == len(pairs)
    for device, original in pairs.items():
        # model and every parameter after the four nets
        assert copy[device][5:] == divider[original][5:]
    assert spice.phase_driver()[0].split()[1:] == ["phase_driver", "a", "y", "supply", "vss"]


def test_phase_lines_wire_the_other_paths_as_the_slice():
    text = (spice.CIRCUITS / "read_slice.sp").read_text()
    slice_pins = {line.split()[0]: line.split()[3:7] for line in text.splitlines() if line.startswith("xwindow")}
    lines = bench.phase_lines(1 * NS, 2, VDD)
    bench_pins = {line.split()[0]: line.split()[3:7] for line in lines if line.startswith("xwindow")}
    assert sorted(bench_pins) == ["xwindow1", "xwindow2", "xwindow3"]
    for label, pins in bench_pins.items():
        assert pins == slice_pins[label]
    assert sum(line.startswith("xphase") and line.endswith("phase_driver") for line in lines) == 4


def test_ports_follow_the_circuits():
    ports = bench.subcircuit_ports("read_slice")
    assert ports[:4] == ["vdd", "vss", "vddq", "dq"]
    assert "ck_rd4" in ports and "code7" in ports
    assert bench.subcircuit_ports("integrator")[2:4] == ["dq", "vref"]
    with pytest.raises(spice.SimulationError, match="half"):
        bench.instance("xi", "integrator", vdd="vdd", dq="dq", vref="vref", win_b="w", dump="d",
                       pbias="pbias", outp="op", outn="on")
    line = bench.integrator("xi", "w", "d", "op", "on")
    assert line.split()[1:3] == ["vdd", "0"] and line.endswith(" integrator")


def test_unknown_top_port_fails(monkeypatch):
    monkeypatch.setattr(bench, "subcircuit_ports", lambda name: ["vdd", "vss", "nokit_clock"])
    with pytest.raises(spice.SimulationError, match="nokit_clock"):
        bench.top_instance()


def test_delay_from_end_survives_a_swallowed_first_edge():
    launches = 600 * PS + np.arange(10) * 2 * bench.UI
    arrivals = launches[1:] + 206.5 * PS
    assert bench.delay_from_end(launches, arrivals, "test") == pytest.approx(206.5 * PS)
    with pytest.raises(spice.SimulationError, match="edges for"):
        bench.delay_from_end(launches, np.concatenate((arrivals, [5 * NS, 6 * NS])), "test")
    late = arrivals.copy()
    late[-1] += 3 * PS
    with pytest.raises(spice.SimulationError, match="settled"):
        bench.delay_from_end(launches, late, "test")


def test_trim_sources_step_every_code_once():
    changes = [1 * NS + k * bench.CYCLE for k in range(len(bench.TRIM_WINDOWS) + 3)]
    lines = bench.trim_sources(changes, VDD)
    assert [line.split()[0] for line in lines] == ["vtrim_sign"] + [f"vtrim_code{bit}" for bit in range(5)]
    times = bench.code_times(changes)
    assert len(times) == len(bench.TRIM_WINDOWS) and times[0] == changes[3] - bench.CODE_LEAD
    # sign rises once, at the first window, and falls once, at +1
    sign = lines[0].split("pwl(")[1].split()
    assert len(sign) == 2 * (1 + 2 * 2)
    assert 0 not in bench.TRIM_WINDOWS and bench.TRIM_WINDOWS.count(1) == bench.TRIM_HOLD[1]
    assert sorted(set(bench.TRIM_WINDOWS)) == [code for code in range(-31, 32) if code != 0]
