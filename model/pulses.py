"""Pulse and transfer files of the blocks bench, whose format doc/model.md gives."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PULSES = "pulses.toml"
TRANSFER = "transfer.toml"
LINES = ("victim", "first_neighbour", "second_neighbour")
SAMPLES_PER_UI = 128
# The detrend takes out vref's slow settling, 0.08 to 0.45 mV over a record in the blocks
# bench. A larger end level is a pulse that has not died out or a drifting run, so it fails.
DETREND_LIMIT = 0.5e-3


class PulseFileError(ValueError):
    pass


@dataclass
class Pulses:
    """Pulse responses on one time grid, each less the all-low level.

    time is measured from the pulse's start at the DRAM source, so the window of bit n at
    window phase phi starts at strobe_delay + (n + phi) * ui.
    """
    corner: str
    ui: float
    strobe_delay: float
    low_level: float       # pad less vref with every line low
    time: np.ndarray
    victim: np.ndarray
    first_neighbour: np.ndarray
    second_neighbour: np.ndarray

    def response(self, line):
        return getattr(self, line)


@dataclass
class Transfer:
    """Held output against a constant dq less vref, straight beyond the measured ends.

    The held values are used as measured. A transfer that folds back gives the eye that it
    gives, and the integrator bench's own row judges monotonicity.
    """
    input_v: np.ndarray
    held_v: np.ndarray

    def __post_init__(self):
        self.input_v = np.asarray(self.input_v, dtype=float)
        self.held_v = np.asarray(self.held_v, dtype=float)
        if self.input_v.ndim != 1 or self.input_v.shape != self.held_v.shape or self.input_v.size < 3:
            raise PulseFileError("the transfer needs at least three paired input and held values")
        if not (np.all(np.isfinite(self.input_v)) and np.all(np.isfinite(self.held_v))):
            raise PulseFileError("the transfer holds NaN or infinite values")
        if np.any(np.diff(self.input_v) <= 0):
            raise PulseFileError("transfer inputs must rise")

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        held = np.interp(x, self.input_v, self.held_v)
        low_slope = (self.held_v[1] - self.held_v[0]) / (self.input_v[1] - self.input_v[0])
        high_slope = (self.held_v[-1] - self.held_v[-2]) / (self.input_v[-1] - self.input_v[-2])
        held = np.where(x < self.input_v[0], self.held_v[0] + low_slope * (x - self.input_v[0]), held)
        return np.where(x > self.input_v[-1], self.held_v[-1] + high_slope * (x - self.input_v[-1]), held)

    def gain(self):
        """Small-signal gain at zero input."""
        return float(np.interp(0.0, self.input_v[:-1] / 2 + self.input_v[1:] / 2,
                               np.diff(self.held_v) / np.diff(self.input_v)))


def _side_file(path):
    path = Path(path)
    if not path.exists():
        raise PulseFileError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PulseFileError(f"{path} is garbled: {error}") from None


def _number(side, key, path):
    value = side.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
        raise PulseFileError(f"{path} lacks a number for {key}")
    return float(value)


def _table(path, column):
    if not path.exists():
        raise PulseFileError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
    if names[:1] != ["time"] or column not in names:
        raise PulseFileError(f"{path} has columns {names}, not time and {column}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PulseFileError(f"{path} is garbled: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise PulseFileError(f"{path} holds {data.shape} values for columns {names}")
    if not np.all(np.isfinite(data)):
        raise PulseFileError(f"{path} holds NaN or infinite values")
    time, value = data[:, 0], data[:, names.index(column)]
    if np.any(np.diff(time) <= 0):
        raise PulseFileError(f"{path}: time does not rise")
    return time, value


def read_pulses(folder):
    """Pulses of FOLDER/pulses.toml and its table, resampled to SAMPLES_PER_UI a UI."""
    side_path = Path(folder) / PULSES
    side = _side_file(side_path)
    ui = 1e-12 * _number(side, "ui_ps", side_path)
    span = _number(side, "span_ui", side_path)
    lead = _number(side, "lead_ui", side_path)
    strobe_delay = 1e-12 * _number(side, "strobe_delay_ps", side_path)
    if ui <= 0 or span <= 1 or lead < 0:
        raise PulseFileError(f"{side_path}: ui, span and lead must be positive")
    starts = side.get("start_ps")
    if not isinstance(starts, dict):
        raise PulseFileError(f"{side_path} lacks [start_ps]")
    time, value = _table(side_path.parent / str(side.get("table", "")), str(side.get("column", "")))

    grid = np.arange(-round(lead * SAMPLES_PER_UI), round(span * SAMPLES_PER_UI) + 1) * ui / SAMPLES_PER_UI
    responses = {}
    low_level = None
    for line in LINES:
        start = 1e-12 * _number(starts, line, side_path)
        if start + grid[0] < time[0] or start + grid[-1] > time[-1]:
            raise PulseFileError(f"{side_path}: the table ends at {time[-1] * 1e12:.1f} ps, before the "
                                 f"{line} pulse from {(start + grid[0]) * 1e12:.1f} to "
                                 f"{(start + grid[-1]) * 1e12:.1f} ps")
        wave = np.interp(start + grid, time, value)
        before = float(np.interp(start, time, value))
        removed = wave[-1] - before
        if abs(removed) > DETREND_LIMIT:
            raise PulseFileError(f"{side_path}: the {line} record ends {removed * 1e3:+.3f} mV from its start, "
                                 f"beyond the {DETREND_LIMIT * 1e3:g} mV that the detrend may remove")
        drift = removed / grid[-1]
        if low_level is None:
            low_level = before
        responses[line] = wave - before - drift * grid
    return Pulses(str(side.get("corner", "")), ui, strobe_delay, low_level, grid, **responses)


def read_transfer(folder):
    """Transfer of FOLDER/transfer.toml."""
    path = Path(folder) / TRANSFER
    side = _side_file(path)
    try:
        return Transfer(side["input_v"], side["held_v"])
    except (KeyError, TypeError, ValueError) as error:
        raise PulseFileError(f"{path}: {error}") from None


def write_transfer(folder, transfer, note):
    """The transfer as transfer.toml, with a first line naming its source."""
    path = Path(folder) / TRANSFER
    values = lambda array: "[" + ", ".join(f"{value:.6e}" for value in array) + "]"  # noqa: E731
    path.write_text(f"# {note}\ninput_v = {values(transfer.input_v)}\nheld_v = {values(transfer.held_v)}\n")
    return path


def write_side_file(folder, corner, table, column, ui, span_ui, lead_ui, strobe_delay, starts):
    """pulses.toml beside the table that ngspice wrote."""
    path = Path(folder) / PULSES
    lines = ["# pulse responses of the pad, written by benches/blocks.py",
             f'corner = "{corner}"', f'table = "{table}"', f'column = "{column}"',
             f"ui_ps = {ui * 1e12:.6g}", f"span_ui = {span_ui:g}", f"lead_ui = {lead_ui:g}",
             f"strobe_delay_ps = {strobe_delay * 1e12:.4f}", "", "[start_ps]"]
    lines += [f"{line} = {starts[line] * 1e12:.4f}" for line in LINES]
    path.write_text("\n".join(lines) + "\n")
    return path
