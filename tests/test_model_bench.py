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
    rows = bench.held_at_decisions(table, vdd)
    assert rows.shape == (1, 4)
    assert rows[0, 1] == pytest.approx(0.1, abs=1e-6)
    assert rows[0, 3] == pytest.approx(0.1, abs=1e-6)
    assert rows[0, 2] > rows[0, 0] + bench.UI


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
