import numpy as np
import pytest

from readslice import trim

CODES = np.arange(-31, 32)


def held_of(shift, gain=1.2, offset=2e-3):
    return offset + gain * np.asarray(shift)


def test_straight_dac():
    result = trim.figures(CODES, held_of(CODES * 3e-3), 1.2)
    assert result["step_max"] == pytest.approx(3e-3)
    assert result["step_min"] == pytest.approx(3e-3)
    assert result["range"] == pytest.approx(93e-3)
    assert result["monotonic"] == pytest.approx(1.0)


def test_gain_divides():
    # the same held values read at twice the gain give half the step
    result = trim.figures(CODES, held_of(CODES * 3e-3), 2.4)
    assert result["step_mean"] == pytest.approx(1.5e-3)
    assert result["range"] == pytest.approx(46.5e-3)


def test_reversed_carry_is_found():
    shift = CODES * 3e-3
    shift[CODES >= 16] -= 4e-3
    result = trim.figures(CODES, held_of(shift), 1.2)
    assert result["step_min"] == pytest.approx(-1e-3)
    assert result["monotonic"] < 0
    assert result["worst_step_code"] == 16
    assert result["step_max"] == pytest.approx(3e-3)


def test_wide_step_at_sign_change():
    shift = CODES * 3e-3 + np.where(CODES > 0, 2e-3, 0.0)
    result = trim.figures(CODES, held_of(shift), 1.2)
    assert result["step_max"] == pytest.approx(5e-3)
    assert result["worst_step_code"] != 1


def test_range_takes_smaller_side_either_way():
    positive_short = CODES * np.where(CODES > 0, 2.9e-3, 3.1e-3)
    negative_short = CODES * np.where(CODES > 0, 3.1e-3, 2.9e-3)
    assert trim.figures(CODES, held_of(positive_short), 1.2)["range"] == pytest.approx(31 * 2.9e-3)
    assert trim.figures(CODES, held_of(negative_short), 1.2)["range"] == pytest.approx(31 * 2.9e-3)


def test_code_order_does_not_matter():
    shuffled = np.random.default_rng(5).permutation(CODES.size)
    result = trim.figures(CODES[shuffled], held_of(CODES * 3e-3)[shuffled], 1.2)
    assert result["step_min"] == pytest.approx(3e-3)


def test_wrong_sign_fails():
    with pytest.raises(ValueError, match="does not rise"):
        trim.figures(CODES, held_of(-CODES * 3e-3), 1.2)


@pytest.mark.parametrize("codes, held, gain", [
    (CODES[:-1], held_of(CODES[:-1] * 3e-3), 1.2),                        # +31 missing
    (np.where(CODES == 5, 4, CODES), held_of(CODES * 3e-3), 1.2),         # 4 twice, 5 missing
    (CODES, np.where(CODES == 9, np.nan, held_of(CODES * 3e-3)), 1.2),    # a held value missing
    (CODES, held_of(CODES * 3e-3)[:-1], 1.2),                              # one held value short
    (CODES, held_of(CODES * 3e-3), 0.0),                                   # no gain
    (CODES, held_of(CODES * 3e-3), float("nan")),
])
def test_missing_or_garbled_input_fails(codes, held, gain):
    with pytest.raises(ValueError):
        trim.figures(codes, held, gain)


def test_pins():
    assert trim.pins(-31) == (1, 31)
    assert trim.pins(0) == (0, 0)
    assert trim.pins(5) == (0, 5)
    with pytest.raises(ValueError):
        trim.pins(32)


def test_last_of_each_keeps_window_order():
    values = trim.last_of_each([-1, 0, 0, 0, 1, 1], [-3.0, 0.6, 0.2, 0.0, 2.5, 3.0])
    assert values[0] == [0.6, 0.2, 0.0]
    assert values[1][-1] == 3.0
    with pytest.raises(ValueError):
        trim.last_of_each([0, 1], [0.0])


def test_static_steps_find_a_short_carry():
    unit = -1e-6 * np.ones(5)
    unit[4] *= 0.95                                   # the 16-step source is 5 % short
    codes = np.arange(32)
    current = np.array([sum(unit[bit] * 2 ** bit for bit in range(5) if (code >> bit) & 1) for code in codes])
    result = trim.static_steps(current)
    mean = (16 * 0.95 + 15) / 31 * 1e-6
    assert result["mean"] == pytest.approx(mean)
    assert result["carry_error"] == pytest.approx((16 * 0.95 - 15) * 1e-6 / mean - 1)
    assert result["smallest"] == pytest.approx(result["carry_error"] + 1)
    assert result["largest"] == pytest.approx(1e-6 / mean)
    # a carry that falls back is not monotonic
    unit[4] = -14e-6 / 16
    assert trim.static_steps(np.array([sum(unit[bit] * 2 ** bit for bit in range(5) if (code >> bit) & 1)
                                       for code in codes]))["smallest"] < 0


def test_static_steps_need_every_code():
    with pytest.raises(ValueError):
        trim.static_steps(np.arange(31) * 1e-6)
    with pytest.raises(ValueError):
        trim.static_steps(np.where(np.arange(32) == 3, np.nan, np.arange(32) * 1e-6))
    with pytest.raises(ValueError):
        trim.static_steps(np.zeros(32))
