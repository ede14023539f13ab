"""Known answers of the window mismatch bench's draws and measurements."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "window_mismatch.py"
SPEC = importlib.util.spec_from_file_location("bench_window_mismatch", BENCH)
window = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(window)

PS = 1e-12
UI = 78.125 * PS
VDD = 0.7

CELL = """* two devices
.subckt window_gen vdd vss a y
nup y a vdd vdd pmos_lvt l=20n nfin=1 asej=1 adej=1 psej=1 pdej=1 $ note
ndown y a vss vss nmos_lvt l=20n nfin=4 nf=2 asej=1 adej=1 psej=1 pdej=1
cw y vss 1f
.ends window_gen
"""

DRIVERS = """* driver and core
.subckt integrator vdd vss win_b
nwindowp win win_b vdd vdd pmos_lvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1
nwindown win win_b vss vss nmos_lvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1
nholdp hold win vdd vdd pmos_lvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1
nholdn hold win vss vss nmos_lvt l=20n nfin=4 asej=1 adej=1 psej=1 pdej=1
ninputdq ddq dq tail vdd pmos_rvt l=20n nfin=32 asej=1 adej=1 psej=1 pdej=1
.ends integrator
"""


def shift_of(text, device):
    """delvtrand of DEVICE in TEXT, or None."""
    for line in text.splitlines():
        if line.split()[:1] == [device]:
            words = [word for word in line.split() if word.startswith("delvtrand=")]
            return float(words[0].split("=")[1]) if words else None
    raise AssertionError(f"{device} not in text")


# Draws

def test_fins_times_fingers():
    assert window.fins_times_fingers(CELL) == {"nup": 1, "ndown": 8}


def test_sigma_follows_fins_and_fingers():
    ups = [shift_of(window.drawn(CELL, "cell", np.random.default_rng(seed)), "nup") for seed in range(400)]
    downs = [shift_of(window.drawn(CELL, "cell", np.random.default_rng(seed)), "ndown") for seed in range(400)]
    assert np.std(ups) == pytest.approx(0.030, rel=0.12)
    assert np.std(downs) == pytest.approx(0.030 / np.sqrt(8), rel=0.12)


def test_nominal_copy_has_no_draws_and_is_renamed():
    text = window.drawn(CELL, "window_gen_path2", None)
    assert "delvtrand" not in text
    assert ".subckt window_gen_path2 vdd vss a y" in text
    assert ".ends window_gen_path2" in text


def test_chosen_devices_alone_are_drawn():
    text = window.drawn(DRIVERS, "integrator_path0", np.random.default_rng(1), window.DRIVERS)
    for device in ("nwindowp", "nwindown", "nholdp", "nholdn"):
        assert shift_of(text, device) is not None
    assert shift_of(text, "ninputdq") is None


def test_unknown_chosen_device_fails():
    with pytest.raises(ValueError):
        window.drawn(DRIVERS, "integrator_path0", np.random.default_rng(1), ["nwindowq"])


def test_draws_file_holds_four_paths_each_drawn_apart():
    text = window.draws_file(CELL, DRIVERS, 7000)
    for path in range(4):
        assert f".subckt window_gen_path{path} " in text
        assert f".subckt integrator_path{path} " in text
    shifts = [line for line in text.splitlines() if line.startswith("nup ")]
    assert len(shifts) == 4 and len(set(shifts)) == 4
    assert text.count("delvtrand") == 4 * 2 + 4 * 4
    assert text == window.draws_file(CELL, DRIVERS, 7000)
    assert text != window.draws_file(CELL, DRIVERS, 7001)
    assert "delvtrand" not in window.draws_file(CELL, DRIVERS, None)


# settled_width

def pulses(starts, widths, high, step=0.1 * PS, edge=15 * PS):
    """Waveform with a pulse at each start: high pulses from 0 V, or low pulses from VDD."""
    time = np.arange(0, starts[-1] + widths[-1] + 200 * PS, step)
    wave = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - width) / edge + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return time, (wave if high else VDD - wave)


STARTS = [100 * PS, 412.5 * PS, 725 * PS, 1037.5 * PS]


def test_high_pulses():
    time, wave = pulses(STARTS, [60 * PS, 78 * PS, 80 * PS, 79 * PS], high=True)
    assert window.settled_width(time, wave, VDD / 2, 300 * PS, True) == pytest.approx(79 * PS, abs=0.01 * PS)


def test_low_pulses():
    time, wave = pulses(STARTS, [60 * PS, 77 * PS, 76 * PS, 78 * PS], high=False)
    assert window.settled_width(time, wave, VDD / 2, 300 * PS, False) == pytest.approx(77 * PS, abs=0.01 * PS)


def test_wrong_sense_gives_the_gaps():
    time, wave = pulses(STARTS, [78 * PS] * 4, high=True)
    gap = 312.5 * PS - 78 * PS
    assert window.settled_width(time, wave, VDD / 2, 150 * PS, False) == pytest.approx(gap, abs=0.01 * PS)


def test_too_few_pulses_fail():
    time, wave = pulses(STARTS, [78 * PS] * 4, high=True)
    with pytest.raises(ValueError):
        window.settled_width(time, wave, VDD / 2, 800 * PS, True)


def test_garbled_wave_fails():
    time, wave = pulses(STARTS, [78 * PS] * 4, high=True)
    wave[len(wave) // 2] = np.nan
    with pytest.raises(ValueError):
        window.settled_width(time, wave, VDD / 2, 300 * PS, True)


# window_figures

NOMINAL = [UI + 1 * PS, UI - 2 * PS]
DRAWS = [[UI + 1.5 * PS, UI - 2 * PS], [UI + 0.5 * PS, UI - 1 * PS], [UI + 1 * PS, UI - 3 * PS]]


def test_figures_of_each_path_and_all():
    paths, every = window.window_figures(NOMINAL, DRAWS, UI)
    assert paths[0]["error"] == pytest.approx(1 * PS)
    assert paths[1]["error"] == pytest.approx(-2 * PS)
    assert paths[0]["sigma"] == pytest.approx(0.5 * PS)
    assert paths[1]["sigma"] == pytest.approx(1 * PS)
    assert paths[0]["bound"] == pytest.approx(2.5 * PS)
    assert paths[1]["bound"] == pytest.approx(5 * PS)
    assert every["error"] == pytest.approx(-2 * PS)
    assert every["sigma"] == pytest.approx(np.sqrt((0.25 + 1) / 2) * PS)
    assert every["bound"] == pytest.approx(5 * PS)


def test_worst_found_in_either_order():
    paths, every = window.window_figures(NOMINAL[::-1], [row[::-1] for row in DRAWS], UI)
    assert every["error"] == pytest.approx(-2 * PS)
    assert every["bound"] == pytest.approx(5 * PS)
    assert paths[1]["bound"] == pytest.approx(2.5 * PS)


def test_positive_worst_keeps_its_sign():
    _, every = window.window_figures([UI + 3 * PS, UI - 2 * PS], DRAWS, UI)
    assert every["error"] == pytest.approx(3 * PS)


@pytest.mark.parametrize("nominal, draws", [
    (NOMINAL, DRAWS[:1]),
    (NOMINAL, [row[:1] for row in DRAWS]),
    ([UI, np.nan], DRAWS),
    (NOMINAL, [[UI, UI], [UI, np.inf]]),
    ([], []),
])
def test_garbled_figures_fail(nominal, draws):
    with pytest.raises(ValueError):
        window.window_figures(nominal, draws, UI)
