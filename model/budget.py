"""Voltage and timing budgets, the wake count and the lane parameters."""

import math

from scipy.stats import norm

WORD_CLOCK = 1.25e-9
HELD_EYE_LIMIT = 60e-3
OFFSET_AFTER_TRIM = 10e-3
WINDOW_WIDTH_ERROR = 3e-12
DELAY_STEP = 2.5e-12


def q_of(rate):
    """Gaussian tail factor of a rate, 7.03 at 1e-12."""
    return float(-norm.ppf(rate))


def wake_words(bias_settle, rtl_latencies, bias_wait_words):
    """Word clocks from idle exit to the first error-free word, the worst of the rates.

    rtl_latencies holds the RTL's count at each rate, from an Icarus run of its idle exit.
    The RTL waits bias_wait_words before it releases the dividers, and its counts hold that
    wait, so only settling beyond it adds to them. The DRAM's read latency is not counted.
    """
    latencies = [int(words) for words in rtl_latencies]
    if not latencies:
        raise ValueError("no RTL latency to count from")
    if bias_settle < 0 or min(latencies) < 0 or bias_wait_words < 0:
        raise ValueError("settling time, latency and wait cannot be negative")
    settle_words = math.ceil(bias_settle / WORD_CLOCK - 1e-9)
    return max(latencies) + max(0, settle_words - int(bias_wait_words))


def held_eye_left(eye, gain, noise_rms=1e-3, rate=1e-12):
    """Held eye less the trimmed offset and the noise at RATE, both through the gain on each side."""
    return eye - 2 * gain * (OFFSET_AFTER_TRIM + q_of(rate) * noise_rms)


def budget_margin(eye, gain, noise_rms=1e-3, rate=1e-12):
    """Held eye left at the end of the voltage budget less the held eye limit, in volts."""
    return held_eye_left(eye, gain, noise_rms, rate) - HELD_EYE_LIMIT


def voltage_budget(vddq, worst, gain, noise_rms=1e-3, rate=1e-12):
    """Rows (name, value in mV) of the input-referred budget and the held eye against its limit.

    ISI and crosstalk are what the worst case takes from each side of the pad's swing, from
    the linear window averages. The held rows use the transfer, and offset and noise reach
    the output through the small-signal gain.
    """
    signal = vddq / 2
    distortion = signal - worst.input_eye / 2
    noise = q_of(rate) * noise_rms
    margin = signal - distortion - OFFSET_AFTER_TRIM - noise
    rows = [
        ("pad signal, each side (VDDQ/2)", signal),
        ("ISI and crosstalk, worst case (model)", distortion),
        ("offset after trim", OFFSET_AFTER_TRIM),
        (f"noise at {rate:g} ({q_of(rate):.2f} x {noise_rms * 1e3:g} mV)", noise),
        ("margin, input-referred, each side", margin),
        ("held eye height, worst case (model)", worst.eye),
        ("held eye less offset and noise, output", held_eye_left(worst.eye, gain, noise_rms, rate)),
        ("held eye height limit, output", HELD_EYE_LIMIT),
        ("margin of the held eye, output", budget_margin(worst.eye, gain, noise_rms, rate)),
    ]
    return [(name, 1e3 * value) for name, value in rows]


def timing_budget(ui, pad_width_ui, opening_ui, window_error, code_step, jitter_rms=1e-12, rate=1e-12):
    """Rows (name, value in ps): the opening of the held eye less what moves the window.

    Half a delay step and the jitter can each move the window either way, and a window
    that is too long or short loses its error once.
    """
    jitter = q_of(rate) * jitter_rms
    margin = opening_ui * ui - window_error - code_step - 2 * jitter
    rows = [
        ("UI", ui),
        ("pad eye width, worst case (model)", pad_width_ui * ui),
        ("opening of the held eye at its limit (model)", opening_ui * ui),
        ("window width error", window_error),
        ("delay step / 2, each side (largest step)", code_step / 2),
        (f"jitter at {rate:g} ({q_of(rate):.2f} x {jitter_rms * 1e12:g} ps), each side", jitter),
        ("margin", margin),
    ]
    return [(name, 1e12 * value) for name, value in rows]


def table(title, unit, rows):
    """Markdown table of budget rows."""
    lines = [f"| {title} | {unit} |", "|---|---|"]
    lines += [f"| {name} | {value:.1f} |" for name, value in rows]
    return "\n".join(lines)


PARAMETER_NOTES = {
    "fixed_delay_ps": "strobe crossing at the pad to path 0's window at code 0, settled windows",
    "code_step_ps": "delay of code 255 less code 0, over 255",
    "eye_width_ui": "window phases over which the model's held eye on the lane's patterns is open",
    "held_eye_mv": "model's held eye on the lane's patterns at the centre phase",
    "trim_step_mv": "trim_dac's mean input-referred step, -31 to +31, from the transfer run",
    "trim_range_mv": "trim_dac's smaller input-referred full-scale shift from code 0, transfer run",
    "centre_phase_ui": "window phase of the centre of the worst-case bathtub (model)",
    "wake_words": "word clocks from idle exit to the first error-free word (model)",
}


def _number(value):
    """TOML number, a float keeping its decimal point."""
    if isinstance(value, int):
        return str(value)
    text = f"{value:.4g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def parameters_text(corners, command):
    """lane_parameters.toml for the corners given, {corner: {key: value}}."""
    lines = [f"# Generated by {command}: do not edit.",
             f"# Lane parameters of the model at {', '.join(corners)}, read by the logic bench. `make parameters`",
             "# copies build/lane_parameters/CORNER.toml to model/lane_parameters/, and the lane bench of",
             "# the sign-off run holds the two equal."]
    for name, values in corners.items():
        lines += ["", f"[{name}]"]
        for key, value in values.items():
            text = f"{key} = {_number(value)}"
            lines.append(f"{text:<30}# {PARAMETER_NOTES[key]}")
    return "\n".join(lines) + "\n"
