import os

import numpy as np
import pytest

from readslice import spice

CASES = spice.ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def by_hand(monkeypatch):
    """Every case runs as by hand, from the limits file and circuits/, whatever signoff set."""
    for variable in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(variable)


def crossing_time(table, level):
    return float(np.interp(level, table["v(out)"], table["time"]))


@pytest.mark.parametrize("corner, vdd, tau", [("tt", 0.7, 100e-12), ("ss", 0.665, 144e-12)])
def test_deck_runs_at_the_corner(tmp_path, monkeypatch, corner, vdd, tau):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    spice.run_deck(CASES / "run_deck_rc.sp", tmp_path, [])
    table = spice.read(tmp_path / "run_deck_rc.txt", ["time", "v(out)"])
    assert table["v(out)"][-1] == pytest.approx(vdd, rel=0.02)
    # 63 % point one tau after the step's middle
    assert crossing_time(table, vdd * (1 - np.exp(-1))) - 5e-12 == pytest.approx(tau, rel=0.03)
    assert (tmp_path / "run_deck_rc.sp").read_text() == (CASES / "run_deck_rc.sp").read_text()


def test_missing_include_fails(tmp_path, monkeypatch):
    deck = tmp_path / "broken.sp"
    deck.write_text((CASES / "run_deck_rc.sp").read_text().replace("circuits.spice", "missing.spice"))
    with pytest.raises(spice.SimulationError):
        spice.run_deck(deck, tmp_path / "run", [])


def test_relative_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.chdir(tmp_path)
    spice.run_deck(CASES / "run_deck_rc.sp", "run", [])
    table = spice.read(tmp_path / "run" / "run_deck_rc.txt", ["time", "v(out)"])
    assert table["v(out)"][-1] == pytest.approx(0.7, rel=0.02)
