"""Step, range and monotonicity of the trim DAC from held values at each signed code."""

import numpy as np

CODES = 31


def signed_codes():
    """The signed codes in the order a bench steps them, -31 to +31, zero with sign low."""
    return list(range(-CODES, CODES + 1))


def pins(signed):
    """(sign, code) of a signed code: sign high for the negative codes."""
    if not isinstance(signed, (int, np.integer)) or abs(signed) > CODES:
        raise ValueError(f"{signed!r} is not a signed code within +-{CODES}")
    return (1 if signed < 0 else 0), abs(int(signed))


def last_of_each(windows, held):
    """{code: held values of its windows in order} from the code of each window and its held value."""
    if len(windows) != len(held):
        raise ValueError(f"{len(held)} held values for {len(windows)} windows")
    values = {}
    for code, value in zip(windows, held):
        values.setdefault(int(code), []).append(float(value))
    return values


def input_referred(signed, held, gain):
    """Held outp less outn at each signed code, less that at code 0, over the gain.

    SIGNED must hold every code from -31 to +31 once, in any order, with one finite held
    value each, and the gain must be positive, else ValueError.
    """
    signed = np.asarray(signed)
    held = np.asarray(held, dtype=float)
    if signed.ndim != 1 or held.shape != signed.shape:
        raise ValueError(f"{held.size} held values for {signed.size} codes")
    if not np.all(np.isfinite(held)):
        raise ValueError("a held value is missing or not finite")
    if sorted(signed.tolist()) != signed_codes():
        raise ValueError("the codes are not each of -31 to +31 once")
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"gain {gain!r} is not a positive number")
    order = np.argsort(signed)
    shifted = held[order] / gain
    return shifted - shifted[CODES]


def figures(signed, held, gain):
    """Largest and smallest step, range and monotonicity, in volts and as a ratio.

    The range is the smaller magnitude of the two full-scale shifts from code 0, and the
    monotonic figure is the smallest step over the mean step, negative where the shift
    falls from one code to the next.
    """
    shift = input_referred(signed, held, gain)
    steps = np.diff(shift)
    mean = (shift[-1] - shift[0]) / (2 * CODES)
    if mean <= 0:
        raise ValueError("the shift does not rise from code -31 to +31")
    return {
        "step_max": float(np.max(steps)),
        "step_min": float(np.min(steps)),
        "step_mean": float(mean),
        "range": float(min(shift[-1], -shift[0])),
        "monotonic": float(np.min(steps) / mean),
        "worst_step_code": int(signed_codes()[int(np.argmin(steps)) + 1]),
    }


def static_steps(currents):
    """Steps of one sign from the DAC's output current at codes 0 to 31, over the mean step.

    Returns the mean step in amperes, the largest and the smallest step over the mean, and
    the error of the step from 15 to 16 in mean steps. The current may come with either sign.
    """
    current = np.asarray(currents, dtype=float)
    if current.shape != (CODES + 1,) or not np.all(np.isfinite(current)):
        raise ValueError(f"need {CODES + 1} finite currents, codes 0 to {CODES}")
    current = current * np.sign(current[-1] - current[0])
    mean = (current[-1] - current[0]) / CODES
    if mean <= 0:
        raise ValueError("the current does not change from code 0 to 31")
    ratio = np.diff(current) / mean
    return {"mean": float(mean), "largest": float(np.max(ratio)), "smallest": float(np.min(ratio)),
            "carry_error": float(ratio[15] - 1)}
