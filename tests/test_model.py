"""Known answers of the peak-distortion model."""

import importlib.util
import os
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import budget, eye, pulses, statistical
from readslice import prbs

ROOT = Path(__file__).resolve().parent.parent

UI = 78.125e-12
STEP = UI / pulses.SAMPLES_PER_UI
TIME = np.arange(-2 * pulses.SAMPLES_PER_UI, 32 * pulses.SAMPLES_PER_UI + 1) * STEP
LOW = -0.2
Q = 7.034484


def trapezoid(amplitude, start=0.0):
    """One-sample edges, flat between them: the area A (ui - STEP) lies inside [start, start + ui]."""
    return np.interp(TIME, [start, start + STEP, start + UI - STEP, start + UI], [0, amplitude, amplitude, 0],
                     left=0.0, right=0.0)


def channel(victim=0.4, first=0.0, second=0.0, strobe_delay=0.0):
    return pulses.Pulses("tt", UI, strobe_delay, LOW, TIME, trapezoid(victim), trapezoid(first), trapezoid(second))


def load_blocks():
    spec = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def linear(gain=1.0):
    levels = np.linspace(-0.5, 0.5, 11)
    return pulses.Transfer(levels, gain * levels)


# Rectangular pulse

def test_rectangular_pulse_at_phase_zero():
    worst = eye.worst_case(channel(), linear(1.5), 0.0)
    assert worst.input_eye == pytest.approx(0.4 * (1 - STEP / UI), abs=1e-9)
    assert worst.eye == pytest.approx(1.5 * 0.4 * (1 - STEP / UI), abs=1e-9)
    assert worst.held_one == pytest.approx(1.5 * (LOW + 0.4 * (1 - STEP / UI)), abs=1e-9)


def test_rectangular_pulse_at_quarter_phase():
    # window [ui/4, 5 ui/4]: main A (3/4 - 1/256), cursor -1 A (1/4 - 1/256), eye exactly A/2
    worst = eye.worst_case(channel(), linear(), 0.25)
    assert worst.eye == pytest.approx(0.2, abs=1e-9)
    assert worst.held_zero == pytest.approx(LOW + 0.4 * (0.25 - STEP / UI / 2), abs=1e-9)


def test_strobe_delay_moves_the_window():
    early = eye.worst_case(channel(), linear(), 0.25).eye
    delayed = eye.worst_case(channel(strobe_delay=-0.25 * UI), linear(), 0.5).eye
    assert delayed == pytest.approx(early, abs=1e-9)


def test_crosstalk_counts_both_neighbours():
    worst = eye.worst_case(channel(0.4, first=-0.03, second=0.01), linear(), 0.0)
    assert worst.input_eye == pytest.approx((0.4 - 2 * 0.03 - 2 * 0.01) * (1 - STEP / UI), abs=1e-9)
    assert worst.eye == pytest.approx(worst.input_eye, abs=1e-9)
    assert worst.bits_one[1:3, worst.indices == 0].tolist() == [[1], [1]]
    assert worst.bits_zero[3:5, worst.indices == 0].tolist() == [[1], [1]]


def test_pad_eye_width_of_rectangle():
    assert eye.pad_eye_width(channel()) == pytest.approx(253 / 256, abs=1e-9)
    assert eye.pad_eye_width(channel(0.4, first=-0.2)) == 0.0


def test_bathtub_of_rectangle():
    # eye A (1 - 2 |phase|) for a rectangle, so A - 2 A |phase| >= limit over 1 - limit / A
    eyes, width, centre = eye.bathtub(channel(), linear(), 0.06, np.arange(-0.5, 0.501, 0.01))
    assert width == pytest.approx(1 - 0.06 / 0.4, abs=0.01)
    assert centre == pytest.approx(0.0, abs=0.01)


def test_sequence_matches_worst_case():
    victim = prbs.prbs7(200)
    neighbours = {"n1": prbs.prbs9(200), "p1": prbs.prbs11(200)}
    held = eye.sequence_held(channel(0.4, first=-0.03), linear(), victim, neighbours, 0.25)
    # both first neighbours high over the windows of a lone 1: 2 x 0.03 off the 0.2 eye
    worst = eye.worst_case(channel(0.4, first=-0.03), linear(), 0.25).eye
    assert worst == pytest.approx(0.2 - 2 * 0.03 * (1 - STEP / UI), abs=1e-9)
    assert eye.sequence_eye(held[20:], victim[20:]) == pytest.approx(worst, abs=1e-6)
    assert held.shape == (200,)
    several = eye.sequence_held(channel(), linear(), victim, {}, np.array([0.0, 0.25]))
    assert several.shape == (2, 200)
    assert eye.sequence_eye(several[1, 20:], victim[20:]) == pytest.approx(0.2, abs=1e-6)


# Transfer

def test_ramp_through_tanh_is_exact():
    levels = np.linspace(-2, 2, 4001)
    transfer = pulses.Transfer(levels, np.tanh(levels))
    low, high = -0.3, 0.9
    exact = (np.log(np.cosh(high)) - np.log(np.cosh(low))) / (high - low)
    wave = np.linspace(low, high, eye.WINDOW_SAMPLES + 1)
    assert eye.held_of_wave(transfer, wave) == pytest.approx(exact, abs=1e-5)
    assert eye.held_of_wave(transfer, wave) < np.tanh((low + high) / 2)


def test_transfer_extends_straight():
    transfer = pulses.Transfer([-0.2, 0.0, 0.2], [-0.1, 0.0, 0.14])
    assert transfer(0.3) == pytest.approx(0.21)
    assert transfer(-0.3) == pytest.approx(-0.15)
    assert transfer.gain() == pytest.approx(0.6)


def test_bad_transfer_fails():
    with pytest.raises(pulses.PulseFileError, match="NaN"):
        pulses.Transfer([-0.2, 0.0, np.nan], [0.0, 0.1, 0.2])
    with pytest.raises(pulses.PulseFileError, match="rise"):
        pulses.Transfer([-0.2, 0.2, 0.0], [-0.1, 0.1, 0.0])
    with pytest.raises(pulses.PulseFileError, match="three"):
        pulses.Transfer([-0.2, 0.2], [-0.1, 0.1])
    with pytest.raises(pulses.PulseFileError, match="three"):
        pulses.Transfer([-0.2, 0.0, 0.2], [-0.1, 0.1])


# Held values fall back below -0.2 V: -0.08 at -0.3 V against -0.1 at -0.2 V
FOLDED_INPUTS = [-0.3, -0.2, -0.1, 0.1, 0.2, 0.3]
FOLDED_HELD = [-0.08, -0.1, -0.06, 0.06, 0.1, 0.12]


def test_folded_transfer_is_taken_as_measured():
    transfer = pulses.Transfer(FOLDED_INPUTS, FOLDED_HELD)
    # a quarter of the way from -0.3 V, where sorting would give -0.095 and clipping -0.1
    assert transfer(-0.275) == pytest.approx(-0.085)
    assert transfer(-0.4) == pytest.approx(-0.06)
    assert transfer(0.25) == pytest.approx(0.11)


def test_folded_transfer_gives_its_eye():
    # the worst 0 sits at -0.275 V for the whole window, the worst 1 at +0.225 V but for the
    # two window ends, which are at -0.275 V
    flat = channel(victim=0.5)
    flat.low_level = -0.275
    worst = eye.worst_case(flat, pulses.Transfer(FOLDED_INPUTS, FOLDED_HELD), 0.0)
    assert worst.held_zero == pytest.approx(-0.085, abs=1e-9)
    assert worst.held_one == pytest.approx((-0.085 + 127 * 0.105) / 128, abs=1e-9)
    assert worst.eye == pytest.approx(127 / 128 * (0.105 + 0.085), abs=1e-9)


# Worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_worst_bits_in_both_orders(order):
    indices = np.array([-1, 0, 1])[::order]
    row = np.array([0.02, 0.3, -0.05])[::order]
    table = np.vstack([row, np.zeros((4, 3))])
    one = eye.worst_bits(table, indices, 1)
    zero = eye.worst_bits(table, indices, 0)
    assert dict(zip(indices, one[0])) == {-1: 0, 0: 1, 1: 1}
    assert dict(zip(indices, zero[0])) == {-1: 1, 0: 0, 1: 0}


@pytest.mark.parametrize("eyes", [[0.05, 0.08, 0.07, 0.02, 0.09, 0.1, 0.065, 0.01],
                                  [0.01, 0.065, 0.1, 0.09, 0.02, 0.07, 0.08, 0.05]])
def test_open_span_takes_the_best_opening(eyes):
    phases = np.arange(len(eyes)) * 0.1
    width, centre = eye.open_span(phases, np.array(eyes), 0.06)
    best = int(np.argmax(eyes))
    assert phases[best - 1] < centre < phases[best + 1]
    # crossings at 3 + 3/7 and 6 + 1/11 samples from the best end, 0.2519 UI apart
    assert width == pytest.approx(0.251948, abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_sequence_eye_in_both_orders(order):
    held = np.array([0.09, 0.12, -0.05, -0.08, 0.1])[::order]
    bits = np.array([1, 1, 0, 0, 1])[::order]
    assert eye.sequence_eye(held, bits) == pytest.approx(0.09 + 0.05)
    with pytest.raises(ValueError):
        eye.sequence_eye(held, np.ones(5, dtype=int))


def test_dbi_bound_worked_by_hand():
    # Without the bound all five lines toggle between bits 0 and -1 for the worst 1:
    # victim 1 then 0, first neighbours 1 then 0, second neighbours 1 then 0, sum 0.86.
    # The cheapest repair keeps one second neighbour at 1 for bit -1 (+0.01): 0.87.
    indices = np.array([0, 1])
    table = np.array([[1.0, 0.1], [-0.05, 0.05], [-0.05, 0.05], [-0.02, 0.01], [-0.02, 0.01]])
    free = eye.worst_bits(table, indices, 1)
    bound = eye.worst_bits(table, indices, 1, toggles=4)
    assert np.sum(free * table) == pytest.approx(0.86)
    assert np.sum(bound * table) == pytest.approx(0.87)
    assert np.sum(bound[:, 0] != bound[:, 1]) == 4
    assert bound[0].tolist() == [1, 0]
    # For the worst 0 all five go from 0 to 1, and the repair sets a second
    # neighbour's bit -1 to 0 (-0.01) rather than a first neighbour's (-0.05)
    bound_zero = eye.worst_bits(table, indices, 0, toggles=4)
    assert np.sum(eye.worst_bits(table, indices, 0) * table) == pytest.approx(0.1 + 0.1 + 0.02)
    assert np.sum(bound_zero * table) == pytest.approx(0.1 + 0.1 + 0.01)
    assert eye.worst_bits(table, indices, 1, toggles=5).tolist() == free.tolist()


# Statistical eye

def test_statistical_eye_of_noise_alone():
    transfer = linear(1.2)
    result = statistical.statistical_eye(channel(), transfer, 0.0, jitter_rms=0.0, noise_rms=1e-3)
    main = 0.4 * (1 - STEP / UI)
    assert result.input_one == pytest.approx(LOW + main - Q * 1e-3, abs=5e-5)
    assert result.input_zero == pytest.approx(LOW + Q * 1e-3, abs=5e-5)
    assert result.held == pytest.approx(1.2 * (main - 2 * Q * 1e-3), abs=1e-4)


def test_statistical_eye_with_a_negative_cursor():
    # bit 1 is LOW + A or LOW + A - 0.03 with equal chance, so its tail comes from the lower
    # half at a rate of 2e-12. Bit 0 is LOW or LOW - 0.03.
    pulse = channel()
    pulse.victim = trapezoid(0.4) + trapezoid(-0.03, UI)
    result = statistical.statistical_eye(pulse, linear(), 0.0, jitter_rms=0.0, noise_rms=1e-3)
    main = 0.4 * (1 - STEP / UI)
    tail = 6.93718
    assert result.input_one == pytest.approx(LOW + main - 0.03 * (1 - STEP / UI) - tail * 1e-3, abs=1e-4)
    assert result.input_zero == pytest.approx(LOW + tail * 1e-3, abs=1e-4)


def test_jitter_closes_the_statistical_eye():
    still = statistical.statistical_eye(channel(), linear(), 0.0, jitter_rms=0.0)
    shaken = statistical.statistical_eye(channel(), linear(), 0.0, jitter_rms=1e-12)
    # a 1 ps shift moves 1/78 of the rectangle into the next window, so about 7 ps costs 2 x 9 %
    assert shaken.held < still.held - 0.05
    assert shaken.held > still.held - 0.1


# Budget and wake count

def test_wake_words_round_up():
    # settling inside the RTL's bias wait adds nothing
    assert budget.wake_words(2.5e-9, [14, 19], 4) == 19
    assert budget.wake_words(5.0e-9, [14, 19], 4) == 19
    assert budget.wake_words(5.1e-9, [14, 19], 4) == 19 + 1
    assert budget.wake_words(7.6e-9, [14, 19], 4) == 19 + 3
    assert budget.wake_words(0.0, [9], 4) == 9
    assert budget.wake_words(3.0e-9, [9], 1) == 9 + 2
    # a longer wait takes more of the settling
    assert budget.wake_words(7.6e-9, [14, 19], 8) == 19


def test_wake_words_worst_rate_in_both_orders():
    assert budget.wake_words(0.0, [14, 19], 4) == 19
    assert budget.wake_words(0.0, [19, 14], 4) == 19
    assert budget.wake_words(0.0, {"full": 27, "half": 13}.values(), 4) == 27
    # one word more at either rate moves the count when that rate is the worst
    assert budget.wake_words(0.0, [14, 20], 4) == budget.wake_words(0.0, [14, 19], 4) + 1
    assert budget.wake_words(0.0, [15, 19], 4) == 19


def test_wake_words_without_latency_fails():
    with pytest.raises(ValueError):
        budget.wake_words(1e-9, [], 4)
    with pytest.raises(ValueError):
        budget.wake_words(-1e-9, [19], 4)
    with pytest.raises(ValueError):
        budget.wake_words(1e-9, [19], -1)
    with pytest.raises(ValueError):
        budget.wake_words(1e-9, [19, -2], 4)
    with pytest.raises(TypeError):
        budget.wake_words(1e-9, [19, None], 4)


def test_voltage_budget_rows():
    worst = eye.worst_case(channel(0.4, first=-0.03), linear(2.0), 0.0)
    rows = dict(budget.voltage_budget(0.38, worst, 2.0))
    distortion = 190 - 1e3 * worst.input_eye / 2
    assert rows["ISI and crosstalk, worst case (model)"] == pytest.approx(distortion)
    assert rows["margin, input-referred, each side"] == pytest.approx(190 - distortion - 10 - Q, abs=1e-3)
    assert rows["held eye less offset and noise, output"] == pytest.approx(
        1e3 * worst.eye - 2 * 2.0 * (10 + Q), abs=1e-3)


def test_budget_margin_known_answer():
    # 0.1 V of eye, gain 2: 4 x (10 mV + 7.034 mV) goes, and 60 mV is the limit
    assert budget.budget_margin(0.1, 2.0) == pytest.approx(0.1 - 4 * (0.010 + Q * 1e-3) - 0.060, abs=1e-6)
    assert budget.budget_margin(0.1, 2.0) == pytest.approx(-0.028138, abs=1e-6)
    # 87.6 mV at a gain of 0.82 ends 0.34 mV under the limit
    assert budget.budget_margin(0.0876, 0.82) == pytest.approx(-0.0003366, abs=1e-6)
    assert budget.budget_margin(0.12, 0.5) == pytest.approx(0.042966, abs=1e-6)
    assert budget.budget_margin(0.12, 0.5, noise_rms=0.0) == pytest.approx(0.05, abs=1e-9)


def test_budget_margin_is_the_budget_end():
    worst = eye.worst_case(channel(0.4, first=-0.03), linear(0.7), 0.0)
    rows = dict(budget.voltage_budget(0.38, worst, 0.7))
    left = rows["held eye less offset and noise, output"]
    assert rows["margin of the held eye, output"] == pytest.approx(left - 60.0, abs=1e-9)
    assert rows["margin of the held eye, output"] == pytest.approx(1e3 * budget.budget_margin(worst.eye, 0.7))


def test_lane_parameters_files():
    folder = ROOT / "model" / "lane_parameters"
    assert sorted(path.name for path in folder.iterdir()) == ["ff.toml", "ss.toml", "tt.toml"]
    for name in ("tt", "ss", "ff"):
        text = (folder / f"{name}.toml").read_text()
        command = f"benches/blocks.py (signoff sim signoff/read_slice.toml blocks --corner {name})"
        assert text.splitlines()[0] == f"# Generated by {command}: do not edit."
        corners = tomllib.loads(text)
        assert list(corners) == [name]
        for key in ("fixed_delay_ps", "code_step_ps", "eye_width_ui", "held_eye_mv", "trim_step_mv",
                    "trim_range_mv", "centre_phase_ui"):
            assert isinstance(corners[name][key], float), (name, key)
        assert isinstance(corners[name]["wake_words"], int)
        assert corners[name]["code_step_ps"] > 0


def test_parameters_built_only_at_a_locked_corner_as_it_stands(monkeypatch):
    blocks = load_blocks()
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        monkeypatch.delenv(key)
    assert blocks.built_parameters("ss") == ROOT / "build" / "lane_parameters" / "ss.toml"
    assert blocks.built_parameters("ss_cold") is None
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    assert blocks.built_parameters("tt") is None
    monkeypatch.setenv("SIGNOFF_WIRE", "1")
    assert blocks.built_parameters("tt") == ROOT / "build" / "lane_parameters" / "tt.toml"


def test_published_parameters_replace_the_old_file(tmp_path):
    blocks = load_blocks()
    path = tmp_path / "lane_parameters" / "tt.toml"
    blocks.publish(path, "old\n")
    blocks.publish(path, "new\n")
    assert path.read_text() == "new\n"
    assert [item.name for item in path.parent.iterdir()] == ["tt.toml"]


def test_parameters_text_keeps_floats():
    text = budget.parameters_text({"tt": {"fixed_delay_ps": 162.0, "wake_words": 19}}, "benches/blocks.py")
    values = tomllib.loads(text)["tt"]
    assert values == {"fixed_delay_ps": 162.0, "wake_words": 19}
    assert isinstance(values["fixed_delay_ps"], float)
