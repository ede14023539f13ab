"""Measurement code of the calibration bench on waveforms with known answers."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "benches" / "calibration.py"
SPEC = importlib.util.spec_from_file_location("calibration_bench", PATH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
SimulationError = bench.spice.SimulationError

CASES = ROOT / "tests" / "cases"
VDD = 0.7
VDDQ = 0.4
CAL_AT = 2.5e-9
TAU = 10e-9
STEP = 50e-12


FALL_AT = 84e-9
RELEASE_TAU = 15e-9


def run(start=0.1, offset=0.0, dq_offset=0.0, stop=bench.STOP, cal_at=CAL_AT, kick=-0.0025):
    """vref starts START above vddq/2 when cal rises and decays with TAU to OFFSET, and dq sits DQ_OFFSET above vref.

    cal falls at FALL_AT, where vref jumps by KICK and decays back with RELEASE_TAU.
    """
    time = np.arange(0.0, stop + STEP / 2, STEP)
    after = np.clip(time - cal_at, 0.0, None)
    vref = VDDQ / 2 + offset + np.where(time < cal_at, 0.0, start * np.exp(-after / TAU))
    released = time >= FALL_AT
    vref = vref + np.where(released, kick * np.exp(-np.clip(time - FALL_AT, 0.0, None) / RELEASE_TAU), 0.0)
    cal = np.clip((time - cal_at) / 20e-12 + 0.5, 0.0, 1.0) * VDD
    cal = np.minimum(cal, np.clip((FALL_AT - time) / 20e-12 + 0.5, 0.0, 1.0) * VDD)
    return {"time": time, "v(vref)": vref, "v(vddq)": np.full(time.size, VDDQ), "v(cal)": cal,
            "v(dq)": vref + dq_offset, "i(vsense)": np.zeros(time.size)}


def test_first_vote_is_cal_wait_word_clocks():
    assert bench.FIRST_VOTE == pytest.approx(64 * 1.25e-9)


def test_vote_error_known_answer():
    error, difference = bench.vote_error(run(start=0.1, offset=0.0003, dq_offset=-0.0002), VDD)
    expected = 0.0003 + 0.1 * math.exp(-bench.FIRST_VOTE / TAU)
    assert error == pytest.approx(expected, abs=2e-6)
    assert difference == pytest.approx(-0.0002, abs=1e-9)


def test_vote_error_keeps_its_sign():
    low, _ = bench.vote_error(run(start=-0.1, offset=-0.0005), VDD)
    high, _ = bench.vote_error(run(start=0.1, offset=0.0005), VDD)
    assert low == pytest.approx(-0.0005 - 0.1 * math.exp(-8.0), abs=2e-6)
    assert high == pytest.approx(-low, abs=4e-6)


def test_vote_error_counts_from_cal_rising():
    early, _ = bench.vote_error(run(start=0.1, cal_at=2.5e-9), VDD)
    late, _ = bench.vote_error(run(start=0.1, cal_at=1.5e-9), VDD)
    assert early == pytest.approx(late, rel=1e-3)
    # half the wait leaves exp(4) times as much
    half, _ = bench.vote_error(run(start=0.1), VDD, wait=bench.FIRST_VOTE / 2)
    assert half / early == pytest.approx(math.exp(4.0), rel=1e-3)


def test_vote_error_fails_when_the_run_stops_before_the_vote():
    with pytest.raises(SimulationError):
        bench.vote_error(run(stop=60e-9), VDD)


def test_vote_error_fails_without_one_cal_rise():
    table = run()
    table["v(cal)"] = np.zeros(table["time"].size)
    with pytest.raises(SimulationError):
        bench.vote_error(table, VDD)
    table["v(cal)"] = np.where((table["time"] > 1e-9) & (table["time"] < 2e-9), VDD, 0.0) + run()["v(cal)"]
    with pytest.raises(SimulationError):
        bench.vote_error(table, VDD)


def test_vote_error_fails_on_a_missing_value():
    table = run()
    table["v(vref)"][-100] = np.nan
    with pytest.raises(SimulationError):
        bench.vote_error(table, VDD)


def test_worst_start_level_in_both_orders():
    assert bench.worst({"low": -0.0004, "high": 0.0002}) == ("low", pytest.approx(0.0004))
    assert bench.worst({"low": 0.0002, "high": -0.0004}) == ("high", pytest.approx(0.0004))
    assert bench.worst({"high": 0.0002, "low": 0.0004}) == ("low", pytest.approx(0.0004))


def test_worst_fails_on_missing_values():
    with pytest.raises(SimulationError):
        bench.worst({})
    with pytest.raises(SimulationError):
        bench.worst({"low": 0.0002, "high": None})
    with pytest.raises(SimulationError):
        bench.worst({"low": float("nan"), "high": 0.0002})


def test_span_leakage_takes_the_largest_magnitude_inside_the_span():
    time = np.linspace(0.0, 3e-9, 301)
    current = np.where(time < 1e-9, -40e-9, 10e-9)
    current[time > 2e-9] = 5e-6      # after the span, ignored
    assert bench.span_leakage(time, current) == pytest.approx(40e-9)
    assert bench.span_leakage(time, -current) == pytest.approx(40e-9)


def test_span_leakage_fails_on_a_short_run():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(SimulationError):
        bench.span_leakage(time, np.zeros(time.size))


def test_step_capacitance_known_answer():
    time = np.arange(0.0, 8e-9, 1e-12)
    capacitance = 3e-15
    # a 20 ps ramp of 20 mV draws C dV/dt out of the source, an unrelated current flows in both
    common = 1e-6 * np.sin(2 * np.pi * 6.4e9 * time)
    ramp = (time >= 4e-9) & (time < 4.02e-9)
    stepped = common - np.where(ramp, capacitance * 0.02 / 20e-12, 0.0)
    value = bench.step_capacitance(time, stepped, common, bench.GATE_SPANS["dq"])
    assert value == pytest.approx(capacitance, rel=0.01)


def test_step_capacitance_fails_on_the_wrong_sign_or_a_short_run():
    time = np.arange(0.0, 8e-9, 1e-12)
    ramp = (time >= 4e-9) & (time < 4.02e-9)
    wrong = np.where(ramp, 3e-15 * 0.02 / 20e-12, 0.0)
    with pytest.raises(SimulationError):
        bench.step_capacitance(time, wrong, np.zeros(time.size), bench.GATE_SPANS["dq"])
    short = time < 5e-9
    with pytest.raises(SimulationError):
        bench.step_capacitance(time[short], -wrong[short], np.zeros(np.count_nonzero(short)),
                               bench.GATE_SPANS["dq"])


@pytest.mark.parametrize("name", ["calibration_truncated.txt", "calibration_no_current.txt",
                                  "calibration_garbled.txt", "calibration_missing.txt"])
def test_a_truncated_garbled_or_missing_output_fails(name):
    with pytest.raises((SimulationError, ValueError)):
        bench.read_run(CASES / name, name)


def test_settle_time_known_answer_for_both_signs():
    for sign in (1, -1):
        table = run(start=sign * 0.1)
        error = table["v(vref)"] - VDDQ / 2
        value = bench.settle_time(table["time"], error, CAL_AT, CAL_AT + bench.FIRST_VOTE)
        assert value == pytest.approx(TAU * math.log(100), abs=0.2e-9)


def test_settle_time_is_zero_inside_and_fails_outside():
    table = run(start=0.0005)
    error = table["v(vref)"] - VDDQ / 2
    assert bench.settle_time(table["time"], error, CAL_AT, CAL_AT + bench.FIRST_VOTE) == 0.0
    table = run(start=0.1, offset=0.002)
    error = table["v(vref)"] - VDDQ / 2
    with pytest.raises(SimulationError):
        bench.settle_time(table["time"], error, CAL_AT, CAL_AT + bench.FIRST_VOTE)
    with pytest.raises(SimulationError):
        bench.settle_time(table["time"][:100], error[:100], CAL_AT, CAL_AT + bench.FIRST_VOTE)


def test_release_known_answer():
    peak, later = bench.release(run(kick=-0.0025), VDD)
    assert peak == pytest.approx(0.0025, rel=0.02)
    assert later == pytest.approx(-0.0025 * math.exp(-bench.RELEASE_SPAN / RELEASE_TAU), rel=0.01)
    peak, later = bench.release(run(kick=0.004), VDD)
    assert peak == pytest.approx(0.004, rel=0.02)
    assert later > 0


def test_release_fails_without_a_fall_or_a_whole_span():
    table = run()
    table["v(cal)"] = np.where(table["time"] > CAL_AT, VDD, 0.0)
    with pytest.raises(SimulationError):
        bench.release(table, VDD)
    with pytest.raises(SimulationError):
        bench.release(run(stop=100e-9), VDD)


def test_ac_capacitance_known_answer():
    frequency = np.array([0.9e9, 1.0e9, 1.1e9])
    current = 2 * np.pi * frequency * 0.65e-15
    assert bench.ac_capacitance(frequency, current) == pytest.approx(0.65e-15, rel=1e-9)
    assert bench.ac_capacitance(frequency, 2 * current) == pytest.approx(1.3e-15, rel=1e-9)


def test_ac_capacitance_fails_without_the_point_or_with_the_wrong_sign():
    frequency = np.array([0.9e9, 1.1e9])
    with pytest.raises(SimulationError):
        bench.ac_capacitance(frequency, 2 * np.pi * frequency * 0.65e-15)
    frequency = np.array([1.0e9])
    with pytest.raises(SimulationError):
        bench.ac_capacitance(frequency, -2 * np.pi * frequency * 0.65e-15)
    with pytest.raises(SimulationError):
        bench.ac_capacitance(frequency, np.array([np.nan]))
