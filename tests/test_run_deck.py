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


def test_unset_pdk_root_fails_where_the_kit_is_needed(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.header(tmp_path)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.run_deck(CASES / "run_deck_rc.sp", tmp_path, [])
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.run("* empty\n.end\n", tmp_path, "empty")
    assert not (tmp_path / ".spiceinit").exists()


def test_pdk_root_sets_the_kit_paths(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    text = spice.header(tmp_path).read_text()
    assert f".include {tmp_path / 'kits' / 'asap7' / 'models' / 'ngspice' / '7nm_SS.pm'}" in text
    assert spice.kit_path("models", "osdi", "bsimcmg.osdi") == tmp_path / "kits" / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def test_wrdata_files_are_named():
    deck = "\n".join([".control", "tran 1p 10p", "wrdata first.txt v(a) v(b)", "  WRDATA second v(c)",
                      "* wrdata comment.txt v(a)", "let wrdata_count = 1", ".endc"])
    assert spice.wrdata_files(deck) == ["first.txt", "second"]


def test_old_outputs_are_removed(tmp_path):
    deck = "wrdata first.txt v(a)\nwrdata second v(b)\n"
    for name in ("first.txt", "second", "kept.txt"):
        (tmp_path / name).write_text("old\n")
    spice.remove_outputs(deck, tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["kept.txt"]
    spice.remove_outputs(deck, tmp_path)


def test_a_run_that_dies_leaves_no_old_output(tmp_path, monkeypatch):
    # the old file holds a finished run, and the new one stops on a missing include
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    spice.run_deck(CASES / "run_deck_rc.sp", tmp_path, [])
    assert (tmp_path / "run_deck_rc.txt").exists()
    broken = tmp_path / "deck" / "run_deck_rc.sp"
    broken.parent.mkdir()
    broken.write_text((CASES / "run_deck_rc.sp").read_text().replace("circuits.spice", "missing.spice"))
    with pytest.raises(spice.SimulationError):
        spice.run_deck(broken, tmp_path, [])
    assert not (tmp_path / "run_deck_rc.txt").exists()
