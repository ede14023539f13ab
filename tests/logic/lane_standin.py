"""Word-level stand-in of the analog read lane for the logic bench.

Bus model: the controller reads only while cal and local_clock are both low, and the DRAM
then sends its strobe and data. Otherwise the bus is idle and sends no strobe. The windows
run on the local clock when local_clock is high, else on the strobe while it runs. With
cal high the pad is tied to vref, and with the bus idle and cal low it floats at the level
the DRAM drove last (low after power-up), half a swing from vref, beyond every trim.
"""

import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from readslice import prbs  # noqa: E402
import sweep_trace  # noqa: E402

PARAMETERS = ROOT / "model" / "lane_parameters"
KEYS = ("fixed_delay_ps", "code_step_ps", "eye_width_ui", "held_eye_mv", "trim_step_mv",
        "trim_range_mv")
UI_FULL_PS = 78.125
TRIM_CODES = 31
CODES = 256
# share of decisions that are wrong while the window lies outside the eye
ERROR_SHARE = 0.25
ERROR_SEED = 7
NOISE_SEED = 11
NOISE_MV = 1.0
# path offsets of the calibration cases, the budget that the offset bench holds
OFFSET_SIGMA_MV = 15.0
PATTERN = prbs.prbs7(127)


def parameters_file(corner):
    """The committed lane parameters of CORNER."""
    return PARAMETERS / f"{corner}.toml"


def load_parameters(corner, path=None):
    """The lane parameters of CORNER, read by key. A missing file, corner or key fails."""
    path = parameters_file(corner) if path is None else path
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if corner not in table:
        raise KeyError(f"{path}: no corner [{corner}]")
    section = table[corner]
    values = {}
    for key in KEYS:
        if key not in section:
            raise KeyError(f"{path}: [{corner}] has no {key}")
        value = section[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: [{corner}] {key} is not a number")
        values[key] = float(value)
    for key in ("code_step_ps", "eye_width_ui", "trim_step_mv", "trim_range_mv"):
        if values[key] <= 0:
            raise ValueError(f"{path}: [{corner}] {key} must be positive")
    return values


def nearest(value):
    """Round half up, so a phase of exactly -0.5 UI belongs to the later bit."""
    return math.floor(value + 0.5)


class Lane:
    """The lane at one corner and rate.

    At 6.4 Gb/s the UI and the delay line's code step both double, and the fixed delay
    stays. Offsets are input-referred, in mV, one a path. Closed codes fail whatever
    their phase, to shape the passing runs.
    """

    def __init__(self, parameters, half=False, offsets_mv=(0.0, 0.0, 0.0, 0.0),
                 preamble_words=2):
        self.parameters = dict(parameters)
        self.half = half
        self.offsets_mv = tuple(float(offset) for offset in offsets_mv)
        if len(self.offsets_mv) != 4:
            raise ValueError("four path offsets are needed")
        self.preamble_bits = 16 * preamble_words
        scale = 2 if half else 1
        self.ui_ps = UI_FULL_PS * scale
        self.step_ps = self.parameters["code_step_ps"] * scale
        self.errors = np.random.default_rng(ERROR_SEED).random(8192) < ERROR_SHARE
        self.closed = frozenset()

    # strobe path
    def delay_ps(self, code):
        return self.parameters["fixed_delay_ps"] + code * self.step_ps

    def first_bit(self, code):
        return nearest(self.delay_ps(code) / self.ui_ps)

    def phase_ui(self, code):
        return self.delay_ps(code) / self.ui_ps - self.first_bit(code)

    def passes(self, code):
        return code not in self.closed and \
            abs(self.phase_ui(code)) <= self.parameters["eye_width_ui"] / 2

    def runs(self):
        """(start, length) of each run of passing codes."""
        return sweep_trace.code_runs(code for code in range(CODES) if self.passes(code))

    def centre(self):
        """Centre of the lowest passing run within the tolerance of the widest, or None.

        The centre of an even run is its lower middle code, as the sequencer takes it.
        """
        run = sweep_trace.centred_run(self.runs())
        return None if run is None else sweep_trace.centre(run)

    def rotation(self):
        """Rotation that aligns path 0's first bit to a word at the centre code."""
        centre = self.centre()
        if centre is None:
            return None
        return self.first_bit(centre) % 16

    # data
    def sent(self, index):
        """Bit INDEX of the burst: preamble 0s, then PRBS7 from the fixed seed."""
        if index < self.preamble_bits:
            return 0
        return int(PATTERN[(index - self.preamble_bits) % len(PATTERN)])

    def received(self, index, code):
        """Decision INDEX after release, path 0's first window being decision 0."""
        bit = self.sent(self.first_bit(code) + index)
        if not self.passes(code) and self.errors[index % len(self.errors)]:
            bit ^= 1
        return bit

    # calibration
    def reach_mv(self):
        """Largest trim: code 31 of the step, or the range where that is less."""
        return min(TRIM_CODES * self.parameters["trim_step_mv"], self.parameters["trim_range_mv"])

    def trim_mv(self, sign, code):
        """Input-referred trim: code times the step, held at the range beyond it."""
        if not 0 <= code <= TRIM_CODES:
            raise ValueError(f"trim code {code} outside 0 to {TRIM_CODES}")
        magnitude = min(code * self.parameters["trim_step_mv"], self.parameters["trim_range_mv"])
        return (-1 if sign else 1) * magnitude

    def residual_mv(self, path, sign, code):
        return self.offsets_mv[path] + self.trim_mv(sign, code)

    def beyond_range(self, path):
        return abs(self.offsets_mv[path]) > self.reach_mv()

    def near_reach(self, path, margin_mv):
        """Whether the offset lies within MARGIN_MV of the largest trim, where noise decides."""
        return abs(abs(self.offsets_mv[path]) - self.reach_mv()) <= margin_mv

    def cal_decision(self, path, sign, code, noise_mv):
        """Decision with dq tied to vref: the sign of offset, trim and noise."""
        return int(self.residual_mv(path, sign, code) + noise_mv > 0)


def calibration_verdicts(lane, flags, trims, near_mv):
    """Misses of one calibration, the residual of each path and the flags it should give.

    A path beyond the largest trim must be flagged at code 31 with the offset's sign, any
    other must be unflagged and trimmed within one step and NEAR_MV, and one within NEAR_MV
    of the largest trim may end either way, its flag then being the one expected. A residual
    within NEAR_MV of a code's edge is decided by the noise, so the search may end one code
    short of it. FLAGS holds path k's failure flag in bit k.
    """
    if len(trims) != 4:
        raise ValueError(f"{len(trims)} trims, not four")
    step = lane.parameters["trim_step_mv"]
    misses, residuals, expected = [], [], 0
    for path, (sign, code) in enumerate(trims):
        offset = lane.offsets_mv[path]
        residual = lane.residual_mv(path, sign, code)
        residuals.append(round(residual, 3))
        flagged = bool(flags >> path & 1)
        beyond = lane.beyond_range(path)
        near = lane.near_reach(path, near_mv)
        expected |= int(flagged if near else beyond) << path
        saturated = flagged and code == TRIM_CODES and sign == int(offset > 0)
        trimmed = not flagged and abs(residual) <= step + near_mv
        label = f"path {path} offset {offset:.2f} mV, sign {sign} code {code}"
        if near:
            if not (saturated or trimmed):
                misses.append(f"{label}: near the largest trim, neither flagged at code 31 nor"
                              f" trimmed ({residual:.2f} mV left, flag {int(flagged)})")
        elif beyond and not saturated:
            misses.append(f"{label}: beyond the trim range, not flagged at code 31")
        elif not beyond and not trimmed:
            misses.append(f"{label}: {residual:.2f} mV left, flag {int(flagged)}")
    return misses, residuals, expected


def drawn_offsets(seed, sigma_mv=OFFSET_SIGMA_MV):
    """Four path offsets in mV, normal with SIGMA_MV, from the fixed SEED."""
    return tuple(float(value) for value in np.random.default_rng(seed).normal(0.0, sigma_mv, 4))


def lane_activity(cal, local_clock, strobe_stopped=False):
    """(windows, pad) from the calibration pins, by the bus model above.

    windows is whether any window runs, and pad is "vref", "data" or "idle".
    """
    reading = not cal and not local_clock
    windows = bool(local_clock) or (reading and not strobe_stopped)
    pad = "vref" if cal else ("data" if reading else "idle")
    return windows, pad


def word_bits(word):
    """Bits of an integer word, bit 0 first (rx0 is the earliest)."""
    return [(word >> index) & 1 for index in range(8)]


def bits_word(bits):
    return sum(bit << index for index, bit in enumerate(bits))
