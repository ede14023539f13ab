"""Known answers for the measurement functions of the slicer offset bench."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "slicer_offset.py"
SPEC = importlib.util.spec_from_file_location("bench_slicer_offset", BENCH)
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)

SUBCIRCUIT = """* two devices
.subckt slicer vdd vss inp inn sclk q qb
* pair
ninput_p drain_p inp tail vdd pmos_slvt l=20n nfin=16 asej=1 adej=1 psej=1 pdej=1
ninput_n drain_n inn tail vdd pmos_slvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1 $ note
cw tail vss 1f
.ends slicer
"""

LEVELS = np.linspace(-0.01, 0.01, 9)


def test_devices_and_their_fins():
    assert [(name, fins) for _, name, fins in offset.devices(SUBCIRCUIT)] == [("ninput_p", 16), ("ninput_n", 4)]


def test_devices_without_fins_or_lines_fail():
    with pytest.raises(ValueError):
        offset.devices("nbad a b c d pmos_slvt l=20n\n")
    with pytest.raises(ValueError):
        offset.devices("* nothing\n")


def test_shifted_renames_and_shifts_one_device():
    text = offset.shifted(SUBCIRCUIT, "slicer_3", {"ninput_n": 0.015})
    lines = text.splitlines()
    assert lines[1].split()[:2] == [".subckt", "slicer_3"]
    assert lines[-1] == ".ends slicer_3"
    assert lines[4].endswith("delvtrand=1.500000e-02")
    assert "$" not in lines[4]
    assert "delvtrand" not in lines[3]
    with pytest.raises(ValueError):
        offset.shifted(SUBCIRCUIT, "slicer_4", {"nmissing": 0.01})


def test_cases_hold_nominal_each_device_and_draws():
    found = offset.cases(SUBCIRCUIT, 2)
    assert [name for name, _ in found] == ["nominal", "ninput_p", "ninput_n", "draw5000", "draw5001"]
    assert found[1][1] == {"ninput_p": pytest.approx(0.0075)}
    assert found[2][1] == {"ninput_n": pytest.approx(0.015)}
    again = offset.cases(SUBCIRCUIT, 2)
    assert found[3][1] == again[3][1]
    assert set(found[4][1]) == {"ninput_p", "ninput_n"}


def test_flip_and_bracket():
    decisions = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1])
    assert offset.flip(LEVELS, decisions) == (3, 0)
    assert offset.next_bracket(LEVELS, decisions) == pytest.approx((-0.005, -0.0025))


def test_flip_counts_disorder_from_the_count_of_zeros():
    decisions = np.array([0, 0, 1, 0, 1, 1, 1, 1, 1])
    assert offset.flip(LEVELS, decisions) == (3, 2)


def test_trip_is_the_midpoint_of_the_held_values():
    held = 2 * LEVELS + 0.001
    decisions = (LEVELS > 0.001).astype(int)
    assert offset.trip(LEVELS, held, decisions) == pytest.approx(2 * 0.00125 + 0.001)


@pytest.mark.parametrize("levels, decisions", [
    (LEVELS, np.zeros(9, dtype=int)),                  # no flip
    (LEVELS, np.ones(9, dtype=int)),
    (LEVELS[::-1], (LEVELS > 0).astype(int)),          # falling levels
    (LEVELS, np.array([0, 0, 0, 2, 1, 1, 1, 1, 1])),   # not a decision
    (LEVELS[:4], np.array([0, 1, 1])),                 # lengths differ
    (LEVELS[:1], np.array([0])),
])
def test_flip_rejects_garbled_input(levels, decisions):
    with pytest.raises(ValueError):
        offset.flip(levels, decisions)


def test_trip_rejects_missing_or_bad_held_values():
    decisions = (LEVELS > 0).astype(int)
    with pytest.raises(ValueError):
        offset.trip(LEVELS, LEVELS[:5], decisions)
    held = LEVELS.copy()
    held[4] = np.nan
    with pytest.raises(ValueError):
        offset.trip(LEVELS, held, decisions)


def test_contributions_and_their_sum():
    shifts, total = offset.contributions({"a": 0.004, "b": -0.002}, 0.001)
    assert shifts == {"a": pytest.approx(0.003), "b": pytest.approx(-0.003)}
    assert total == pytest.approx(np.sqrt(2) * 0.003)
    with pytest.raises(ValueError):
        offset.contributions({}, 0.0)
    with pytest.raises(ValueError):
        offset.contributions({"a": np.nan}, 0.0)


def test_predicted_scales_each_shift_by_its_draw():
    per_sigma = {"a": 0.004, "b": -0.002}
    sigmas = {"a": 0.01, "b": 0.02}
    assert offset.predicted({"a": 0.005, "b": -0.04}, per_sigma, sigmas) == pytest.approx(0.002 + 0.004)
    with pytest.raises(ValueError):
        offset.predicted({"c": 0.01}, per_sigma, sigmas)
