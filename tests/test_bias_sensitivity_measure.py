"""Known answers for the measurement functions of the bias_gen sensitivity bench."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "bias_sensitivity.py"
SPEC = importlib.util.spec_from_file_location("bench_bias_sensitivity", BENCH)
sensitivity = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sensitivity)

PERIOD = 1e-10
TIME = np.linspace(0, 40 * PERIOD, 40001)


def ripple(mean, amplitude, phase=0.0):
    return mean + amplitude * np.sin(2 * np.pi * TIME / PERIOD + phase)


def test_period_mean_removes_whole_periods_of_ripple():
    for phase in (0.0, 1.0):
        value = sensitivity.period_mean(TIME, ripple(3e-5, 1e-5, phase), 40 * PERIOD, 16, PERIOD)
        assert value == pytest.approx(3e-5, rel=1e-5)


def test_period_mean_takes_only_the_last_periods():
    # a step at 24 periods: the last 16 periods see only the high level, 32 see half of each
    signal = np.where(TIME < 24 * PERIOD, 1.0, 3.0)
    assert sensitivity.period_mean(TIME, signal, 40 * PERIOD, 16, PERIOD) == pytest.approx(3.0, abs=1e-3)
    assert sensitivity.period_mean(TIME, signal, 40 * PERIOD, 32, PERIOD) == pytest.approx(2.0, abs=1e-3)


def test_period_mean_outside_the_data_or_garbled_fails():
    with pytest.raises(ValueError):
        sensitivity.period_mean(TIME, ripple(1.0, 0.1), 40 * PERIOD, 41, PERIOD)
    with pytest.raises(ValueError):
        sensitivity.period_mean(TIME, ripple(1.0, 0.1), 41 * PERIOD, 16, PERIOD)
    garbled = ripple(1.0, 0.1)
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        sensitivity.period_mean(TIME, garbled, 40 * PERIOD, 16, PERIOD)
    with pytest.raises(ValueError):
        sensitivity.period_mean(TIME[::-1], ripple(1.0, 0.1), 40 * PERIOD, 16, PERIOD)


def test_settled_mean_passes_a_flat_current_and_fails_a_drifting_one():
    assert sensitivity.settled_mean(TIME, ripple(-4e-5, 1e-6), 40 * PERIOD, 16, PERIOD, 0.002) == \
        pytest.approx(-4e-5, rel=1e-5)
    # 1 % a 16 periods drift, five times the tolerance, in either direction
    for slope in (1.0, -1.0):
        drifting = 4e-5 * (1 + slope * 0.01 * TIME / (16 * PERIOD))
        with pytest.raises(ValueError):
            sensitivity.settled_mean(TIME, drifting, 40 * PERIOD, 16, PERIOD, 0.002)


def test_percent_shifts_and_their_root_sum_of_squares():
    currents = {"nominal": -40e-6, "nreference": -44e-6, "nratio": -37e-6}
    shifts, total = sensitivity.percent_shifts(currents)
    assert shifts["nreference"] == pytest.approx(10.0)
    assert shifts["nratio"] == pytest.approx(-7.5)
    assert total == pytest.approx(np.hypot(10.0, 7.5))
    # the same shifts listed the other way round
    swapped = {"nratio": -37e-6, "nreference": -44e-6, "nominal": -40e-6}
    assert sensitivity.percent_shifts(swapped)[0] == shifts


def test_percent_shifts_without_a_usable_nominal_or_case_fails():
    with pytest.raises(ValueError):
        sensitivity.percent_shifts({"nreference": 1e-6})
    with pytest.raises(ValueError):
        sensitivity.percent_shifts({"nominal": 0.0, "nreference": 1e-6})
    with pytest.raises(ValueError):
        sensitivity.percent_shifts({"nominal": 1e-6, "nreference": np.nan})
    with pytest.raises(ValueError):
        sensitivity.percent_shifts({"nominal": 1e-6})



def test_drive_difference_signs_and_scale():
    # weak drive 2 % below and 2 % above the buffered one, currents as the tail's negative ids
    assert sensitivity.drive_difference(-40e-6, -39.2e-6) == pytest.approx(-2.0)
    assert sensitivity.drive_difference(-39.2e-6, -40e-6) == pytest.approx(100 * (40 / 39.2 - 1))
    assert sensitivity.drive_difference(-40e-6, -40.4e-6) == pytest.approx(1.0)


def test_drive_difference_without_usable_currents_fails():
    for buffered, weak in ((0.0, -40e-6), (np.nan, -40e-6), (-40e-6, np.nan), (-40e-6, np.inf)):
        with pytest.raises(ValueError):
            sensitivity.drive_difference(buffered, weak)


def test_both_lck_drives_load_lck_with_the_slice_wire():
    folder = Path(__file__).resolve().parent.parent / "build" / "test_bias_drives"
    folder.mkdir(parents=True, exist_ok=True)
    corner = {"vdd": 0.7, "vddq": 0.4}
    decks = {drive: sensitivity.deck(folder, corner, ".subckt bias_case a\n.ends\n", drive)
             for drive in ("buffer", "weak")}
    assert "xlck lck_source lck supply 0 phase_driver" in decks["buffer"]
    assert "xlck lck_source lck supply 0 weak_driver" in decks["weak"]
    for text in decks.values():
        assert "cw_lck lck 0 {4f*wire*cscale}" in text
    with pytest.raises(KeyError):
        sensitivity.deck(folder, corner, ".subckt bias_case a\n.ends\n", "strong")

MISMATCH = Path(__file__).resolve().parent.parent / "benches" / "integrator_mismatch.py"
MISMATCH_SPEC = importlib.util.spec_from_file_location("bench_integrator_mismatch_bias", MISMATCH)
mismatch = importlib.util.module_from_spec(MISMATCH_SPEC)
MISMATCH_SPEC.loader.exec_module(mismatch)


def test_bias_gain_spread_of_group_means():
    # group 0 averages 0.9 and group 1 averages 1.1, whichever comes first
    for gains, groups in (([0.8, 1.0, 1.2, 1.0], [0, 0, 1, 1]), ([1.2, 1.0, 0.8, 1.0], [1, 1, 0, 0])):
        spread = mismatch.bias_gain_spread(gains, groups)
        assert spread["groups"] == 2
        assert spread["lowest"] == pytest.approx(0.9)
        assert spread["highest"] == pytest.approx(1.1)
        assert spread["sigma_pct"] == pytest.approx(100 * np.std([0.9, 1.1], ddof=1) / 1.0)


def test_bias_gain_spread_leaves_out_missing_gains_and_fails_an_empty_group():
    spread = mismatch.bias_gain_spread([1.0, np.nan, 1.2, 1.4], [0, 0, 1, 1])
    assert spread["lowest"] == pytest.approx(1.0)
    assert spread["highest"] == pytest.approx(1.3)
    with pytest.raises(ValueError):
        mismatch.bias_gain_spread([np.nan, np.nan, 1.2, 1.4], [0, 0, 1, 1])
    with pytest.raises(ValueError):
        mismatch.bias_gain_spread([1.0, 1.1], [0, 0])
    with pytest.raises(ValueError):
        mismatch.bias_gain_spread([1.0, 1.1, 1.2], [0, 1])
