"""Known answers of the offset bench's search replay and measurements."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("bench_offset", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)
from readslice import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset"
MV = 1e-3
VDD = 0.7
UI = offset.UI


# A path model: held value g (x - integrator offset) + g x trim shift, decision held > trip

def model_windows(before, gain=0.9, step=3 * MV, slicer_trip=2 * MV):
    """Windows of one path whose pre-trim offset is BEFORE, run through the bench's search."""
    integrator = before - slicer_trip / gain
    decisions, windows = [], []
    for _ in range(offset.windows_each_path()):
        state = offset.replay(decisions + [0])[-1]
        level = (state["level"] - offset.MIDDLE) * offset.LSB
        shift = (-1 if state["sign"] else 1) * state["code"] * step
        held = gain * (level - integrator) + gain * shift
        decision = int(held > slicer_trip)
        decisions.append(decision)
        windows.append({"time": 0.0, "held": held, "decision": decision, "level": level,
                        "sign": state["sign"], "code": state["code"]})
    return windows


@pytest.mark.parametrize("before, sign, code", [(13.3 * MV, 0, 4), (-13.3 * MV, 1, 4), (40.1 * MV, 0, 13),
                                                (-2.2 * MV, 1, 0)])
def test_search_on_a_model_path(before, sign, code):
    result = offset.analyse(model_windows(before))
    assert (result["sign"], result["code"]) == (sign, code)
    residual = before - (1 if sign == 0 else -1) * code * 3 * MV
    assert result["flipped"]
    assert result["low"] < residual < result["high"]
    assert result["high"] - result["low"] == pytest.approx(1 * MV)
    assert result["after"] == pytest.approx(residual, abs=0.5 * MV)
    assert result["before"] == pytest.approx(before, abs=0.5 * MV)
    assert result["gain"] == pytest.approx(0.9)
    assert result["integrator"] == pytest.approx(before - 2 * MV / 0.9)


def test_bracket_holds_the_after_trim_offset():
    result = offset.analyse(model_windows(13.3 * MV))
    low, high = result["bracket"]
    assert (low, high) == (pytest.approx(0.0), pytest.approx(3 * MV))
    negative = offset.analyse(model_windows(-13.3 * MV))
    assert negative["bracket"] == (pytest.approx(-3 * MV), pytest.approx(0.0))


def test_path_beyond_the_trim_range_stays_at_full_scale_and_the_edge():
    result = offset.analyse(model_windows(150 * MV))
    assert result["code"] == 31 and result["sign"] == 0
    assert not result["flipped"]
    assert result["after"] == pytest.approx(offset.EDGE)
    below = offset.analyse(model_windows(-150 * MV))
    assert below["code"] == 31 and below["sign"] == 1
    assert below["after"] == pytest.approx(-offset.EDGE)


def test_path_left_at_12_mv_is_found_inside_the_staircase():
    # a path 12 mV beyond full scale: flips inside the +-16 mV staircase, so the row sees 12 mV
    result = offset.analyse(model_windows(31 * 3 * MV + 12.2 * MV))
    assert result["code"] == 31 and result["flipped"]
    assert result["after"] == pytest.approx(12.5 * MV)


def test_pins_that_disagree_with_the_search_fail():
    windows = model_windows(13.3 * MV)
    windows[6]["code"] ^= 1
    with pytest.raises(ValueError, match="pins"):
        offset.analyse(windows)


def test_missing_staircase_steps_fail():
    with pytest.raises(ValueError, match="did not finish"):
        offset.analyse(model_windows(13.3 * MV)[:-2])


def test_replay_follows_train_seq():
    # sign 0, then bit 4 overshoots, bits 3 to 0 kept: code 15, and the look at 16 overshoots
    decisions = [1] * offset.SETTLE + [0, 0, 0, 0, 1, 0, 0, 0, 0, 1] + [0] * (offset.STAIR_STEPS + 1)
    states = offset.replay(decisions)
    steps = offset.step_windows(states)
    assert steps[0] == offset.SETTLE
    assert steps[2] == offset.SETTLE + 1 + offset.TOP_WINDOWS
    assert [states[steps[s]]["code"] for s in range(2, 8)] == [16, 8, 12, 14, 15, 16]
    assert states[steps[8]]["code"] == 15
    assert states[steps[1]]["level"] == offset.MIDDLE + offset.GAIN_STEP
    assert [states[steps[8 + k]]["level"] for k in range(offset.STAIR_STEPS)] == [32, 48, 56, 60, 62]
    assert steps[9] == steps[7] + offset.STAIR_WINDOWS + 1


def test_replay_rejects_garbled_decisions():
    with pytest.raises(ValueError):
        offset.replay([0, 1, 2])


# Flip of a staircase

def test_flip_at_a_known_level():
    table = np.loadtxt(CASES / "staircase.csv", delimiter=",")
    after, low, high, flipped = offset.flip(table[:, 0] * MV, table[:, 1].astype(int))
    assert flipped
    assert (low, high) == (pytest.approx(3 * MV), pytest.approx(4 * MV))
    assert after == pytest.approx(3.5 * MV)


def test_flip_of_the_mirrored_staircase_is_negative():
    table = np.loadtxt(CASES / "staircase.csv", delimiter=",")
    after, low, high, _ = offset.flip(-table[:, 0] * MV, 1 - table[:, 1].astype(int))
    assert after == pytest.approx(-3.5 * MV)
    assert (low, high) == (pytest.approx(-4 * MV), pytest.approx(-3 * MV))


def test_path_that_never_flips_is_at_the_edge():
    levels = np.array([0, 8, 12, 14, 15]) * MV
    assert offset.flip(levels, [0] * 5)[::3] == (pytest.approx(16 * MV), False)
    assert offset.flip(-levels, [1] * 5)[::3] == (pytest.approx(-16 * MV), False)


def test_decisions_out_of_order_fail():
    with pytest.raises(ValueError, match="out of order"):
        offset.flip(np.array([0, 2, 4]) * MV, [1, 0, 1])


@pytest.mark.parametrize("levels, decisions", [([0, MV], [0, 2]), ([0, np.nan], [0, 1]), ([0, MV], [0]), ([], [])])
def test_garbled_staircase_fails(levels, decisions):
    with pytest.raises(ValueError):
        offset.flip(np.array(levels, dtype=float), np.array(decisions))


# Gain, shift, bracket, worst

def test_gain_and_shift_known_answers():
    gain = offset.small_signal_gain(0.0, -1 * MV, 8 * MV, 7 * MV)
    assert gain == pytest.approx(1.0)
    assert offset.small_signal_gain(0.0, 0.0, 8 * MV, 16 * MV) == pytest.approx(2.0)
    assert offset.trim_shift(0.0, 9 * MV, 0.0, 1 * MV, 2.0) == pytest.approx(4 * MV)
    assert offset.trim_shift(1 * MV, 9 * MV, 0.0, 1 * MV, 2.0) == pytest.approx(3 * MV)
    with pytest.raises(ValueError):
        offset.small_signal_gain(MV, 0.0, MV, 1.0)
    with pytest.raises(ValueError):
        offset.small_signal_gain(0.0, 5 * MV, 8 * MV, 1 * MV)


def test_bracket_known_answers():
    assert offset.bracket(0.0, 10 * MV, 0.0, 14 * MV, 1.0) == (0.0, pytest.approx(4 * MV))
    assert offset.bracket(0.0, 10 * MV, 0.0, 14 * MV, 2.0) == (0.0, pytest.approx(2 * MV))
    assert offset.bracket(0.0, 10 * MV, 0.0, 6 * MV, 1.0) == (pytest.approx(-4 * MV), 0.0)


def test_worst_path_in_both_orders():
    assert offset.worst([3 * MV, -4 * MV]) == (1, pytest.approx(4 * MV))
    assert offset.worst([-4 * MV, 3 * MV]) == (0, pytest.approx(4 * MV))
    assert offset.worst([1 * MV, -12 * MV, 5 * MV]) == (1, pytest.approx(12 * MV))
    with pytest.raises(ValueError):
        offset.worst([])
    with pytest.raises(ValueError):
        offset.worst([1 * MV, np.nan])


# Windows read from a waveform

def waveform(decision_levels, held_values, code=5, sign=1):
    """Two windows of path 0: win_b low for a UI, sclk rising 10 ps after, q set 50 ps later."""
    time = np.arange(0, 900e-12, 1e-12)
    data = {"time": time, "v(vref)": np.full_like(time, 0.2)}
    win_b = np.full_like(time, VDD)
    sclk = np.zeros_like(time)
    q = np.zeros_like(time)
    dq = np.full_like(time, 0.2)
    difference = np.zeros_like(time)
    for k, (level, held, opening) in enumerate(zip(decision_levels, held_values, (200e-12, 512.5e-12))):
        inside = (time >= opening) & (time < opening + UI)
        win_b[inside] = 0.0
        dq[inside] = 0.2 + level
        rise = opening + UI + 10e-12
        sclk[(time >= rise) & (time < rise + UI)] = VDD
        difference[(time >= opening + UI) & (time < rise + 2 * UI)] = held
        q[time >= rise + 50e-12] = VDD if held > 0 else 0.0
    data.update({"v(win_b0)": win_b, "v(sclk0)": sclk, "v(q0)": q, "v(dq0)": dq,
                 "v(outp0)": 0.3 + difference / 2, "v(outn0)": 0.3 - difference / 2,
                 "v(sign0)": np.full_like(time, VDD * sign)})
    for bit in range(5):
        data[f"v(trim0_{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return data


def test_windows_read_held_decision_level_and_code():
    windows = offset.path_windows(waveform([4 * MV, -2 * MV], [3 * MV, -1 * MV]), 0, VDD)
    assert len(windows) == 2
    assert [w["decision"] for w in windows] == [1, 0]
    assert [w["held"] for w in windows] == [pytest.approx(3 * MV), pytest.approx(-1 * MV)]
    assert windows[0]["level"] == pytest.approx(4 * MV, abs=0.1 * MV)
    assert windows[1]["level"] == pytest.approx(-2 * MV, abs=0.1 * MV)
    assert (windows[0]["code"], windows[0]["sign"]) == (5, 1)
    other = offset.path_windows(waveform([4 * MV, -2 * MV], [3 * MV, -1 * MV], code=18, sign=0), 0, VDD)
    assert (other[1]["code"], other[1]["sign"]) == (18, 0)


def test_windows_without_decisions_fail():
    data = waveform([4 * MV], [3 * MV])
    data["v(sclk0)"] = np.zeros_like(data["time"])
    with pytest.raises(spice.SimulationError):
        offset.path_windows(data, 0, VDD)


def test_truncated_output_fails():
    with pytest.raises(ValueError):
        spice.read(CASES / "truncated.txt", offset.probes())


def test_output_without_the_paths_fails():
    with pytest.raises(spice.SimulationError, match="lacks"):
        spice.read(CASES / "missing_columns.txt", offset.probes())


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not written"):
        spice.read(tmp_path / "offset.txt", offset.probes())
