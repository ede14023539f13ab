"""Pulse and transfer files of the model: a good record reads back, a bad one fails."""

import numpy as np
import pytest

from model import pulses

UI = 78.125e-12
STARTS = {"victim": 1.0e-9, "first_neighbour": 4.0e-9, "second_neighbour": 7.0e-9}
SPAN = 32
LEAD = 2


def write_record(folder, drift=0.0, stop=None, rows=None):
    """A wrdata table of three trapezoid pulses on a -0.2 V floor, and its side file."""
    stop = stop or STARTS["second_neighbour"] + (SPAN + 1) * UI
    time = np.arange(0.0, stop, 0.5e-12)
    value = np.full(time.shape, -0.2) + drift * time
    for line, height in (("victim", 0.35), ("first_neighbour", 0.02), ("second_neighbour", -0.005)):
        start = STARTS[line] + 30e-12
        value += np.interp(time, [start, start + 20e-12, start + UI, start + UI + 20e-12], [0, height, height, 0])
    lines = [" time            dq_less_vref    strobe"]
    lines += [f" {t:.9e}  {v:.9e}  0.0" for t, v in zip(time, value)]
    if rows is not None:
        lines = rows(lines)
    (folder / "pulses.txt").write_text("\n".join(lines) + "\n")
    pulses.write_side_file(folder, "tt", "pulses.txt", "dq_less_vref", UI, SPAN, LEAD, 36.6e-12, STARTS)


def test_good_record_reads_back(tmp_path):
    write_record(tmp_path)
    record = pulses.read_pulses(tmp_path)
    assert record.ui == pytest.approx(UI)
    assert record.strobe_delay == pytest.approx(36.6e-12)
    assert record.low_level == pytest.approx(-0.2)
    assert record.victim.max() == pytest.approx(0.35, abs=1e-9)
    assert record.first_neighbour.max() == pytest.approx(0.02, abs=1e-9)
    assert record.second_neighbour.min() == pytest.approx(-0.005, abs=1e-9)
    area = np.trapezoid(record.victim, record.time)
    assert area == pytest.approx(0.35 * UI, rel=1e-6)


def test_slow_drift_is_taken_out(tmp_path):
    write_record(tmp_path, drift=1e5)
    record = pulses.read_pulses(tmp_path)
    assert record.victim.max() == pytest.approx(0.35, abs=1e-6)
    assert abs(record.victim[-1]) < 1e-9
    assert abs(record.second_neighbour[-100]) < 1e-9


@pytest.mark.parametrize("level_mv, passes", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_detrend_is_bounded(tmp_path, level_mv, passes):
    # the drift moves each record's end by level_mv over its span of 32 UI
    write_record(tmp_path, drift=level_mv * 1e-3 / (SPAN * UI))
    if passes:
        record = pulses.read_pulses(tmp_path)
        assert record.victim.max() == pytest.approx(0.35, abs=1e-6)
        assert abs(record.victim[-1]) < 1e-9
    else:
        with pytest.raises(pulses.PulseFileError, match="0.5 mV"):
            pulses.read_pulses(tmp_path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(pulses.PulseFileError, match="missing"):
        pulses.read_pulses(tmp_path)
    write_record(tmp_path)
    (tmp_path / "pulses.txt").unlink()
    with pytest.raises(pulses.PulseFileError, match="missing"):
        pulses.read_pulses(tmp_path)


def test_truncated_table_fails(tmp_path):
    write_record(tmp_path, stop=STARTS["second_neighbour"] + 10 * UI)
    with pytest.raises(pulses.PulseFileError, match="second_neighbour"):
        pulses.read_pulses(tmp_path)


def test_cut_last_line_fails(tmp_path):
    write_record(tmp_path, rows=lambda lines: lines[:-1] + [lines[-1][:14]])
    with pytest.raises(pulses.PulseFileError):
        pulses.read_pulses(tmp_path)


def test_garbled_table_fails(tmp_path):
    write_record(tmp_path, rows=lambda lines: lines[:500] + [" 1.2e-10  garbage  0.0"] + lines[501:])
    with pytest.raises(pulses.PulseFileError, match="garbled"):
        pulses.read_pulses(tmp_path)


def test_wrong_column_fails(tmp_path):
    write_record(tmp_path, rows=lambda lines: [lines[0].replace("dq_less_vref", "v(dq)")] + lines[1:])
    with pytest.raises(pulses.PulseFileError, match="columns"):
        pulses.read_pulses(tmp_path)


def test_unsorted_time_fails(tmp_path):
    write_record(tmp_path, rows=lambda lines: [lines[0], lines[2], lines[1]] + lines[3:])
    with pytest.raises(pulses.PulseFileError, match="rise"):
        pulses.read_pulses(tmp_path)


def test_garbled_side_file_fails(tmp_path):
    write_record(tmp_path)
    side = tmp_path / "pulses.toml"
    side.write_text(side.read_text().replace("ui_ps = ", "ui_ps = = "))
    with pytest.raises(pulses.PulseFileError, match="garbled"):
        pulses.read_pulses(tmp_path)
    write_record(tmp_path)
    side.write_text(side.read_text().replace("first_neighbour = ", "first = "))
    with pytest.raises(pulses.PulseFileError, match="first_neighbour"):
        pulses.read_pulses(tmp_path)


def test_transfer_file_round_trip_and_garbled(tmp_path):
    transfer = pulses.Transfer([-0.2, 0.0, 0.2], [-0.15, 0.001, 0.14])
    pulses.write_transfer(tmp_path, transfer, "test transfer")
    back = pulses.read_transfer(tmp_path)
    assert back.held_v.tolist() == pytest.approx([-0.15, 0.001, 0.14])
    path = tmp_path / "transfer.toml"
    path.write_text(path.read_text().replace("held_v", "held"))
    with pytest.raises(pulses.PulseFileError):
        pulses.read_transfer(tmp_path)
    path.unlink()
    with pytest.raises(pulses.PulseFileError, match="missing"):
        pulses.read_transfer(tmp_path)


def test_folded_transfer_file_reads_as_written(tmp_path):
    held = [-0.0896, -0.0900, -0.0899, 0.0, 0.08]
    pulses.write_transfer(tmp_path, pulses.Transfer([-0.24, -0.21, -0.18, 0.0, 0.18], held), "folded")
    back = pulses.read_transfer(tmp_path)
    assert back.held_v.tolist() == pytest.approx(held)
    assert back(-0.225) == pytest.approx(-0.0898)


@pytest.mark.parametrize("text, match", [
    ("input_v = [-0.2, 0.2, 0.0]\nheld_v = [-0.1, 0.1, 0.0]\n", "rise"),
    ("input_v = [-0.2, 0.2]\nheld_v = [-0.1, 0.1]\n", "three"),
    ("input_v = [-0.2, 0.0, 0.2]\nheld_v = [-0.1, 0.0, 0.1\n", "garbled"),
    ("input_v = [-0.2, 0.0, 0.2]\nheld_v = [-0.1, 'zero', 0.1]\n", "transfer.toml"),
])
def test_bad_transfer_file_fails(tmp_path, text, match):
    (tmp_path / "transfer.toml").write_text(text)
    with pytest.raises(pulses.PulseFileError, match=match):
        pulses.read_transfer(tmp_path)
