"""Locked and crossed corners of the bench runner, and its deck helpers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from readslice import spice  # noqa: E402


@pytest.fixture(autouse=True)
def clean(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDQ", "SIGNOFF_WIRE",
                 "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)


def test_locked_corners():
    assert spice.corner("ss") == {"process": "ss", "vdd": 0.665, "temp": 105, "vddq": 0.38,
                                  "rscale": 1.2, "cscale": 1.2, "wire": 1}
    assert spice.corner("ff")["temp"] == 0 and spice.corner("ff")["rscale"] == 0.8


def test_crossed_corners_move_only_their_part():
    cold = spice.corner("ss_cold")
    assert (cold["process"], cold["vdd"], cold["temp"], cold["rscale"]) == ("ss", 0.665, 0, 1.2)
    hot = spice.corner("ff_hot_low")
    assert (hot["process"], hot["vdd"], hot["vddq"], hot["temp"], hot["cscale"]) == ("ff", 0.665, 0.38, 105, 0.8)
    slow = spice.corner("ff_slow_passives")
    assert (slow["process"], slow["vdd"], slow["temp"], slow["rscale"], slow["cscale"]) == ("ff", 0.735, 0, 1.2, 1.2)
    fast = spice.corner("ss_fast_passives")
    assert (fast["process"], fast["vdd"], fast["temp"], fast["rscale"], fast["cscale"]) == ("ss", 0.665, 105, 0.8, 0.8)


def test_signoff_values_take_precedence(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.6")
    monkeypatch.setenv("SIGNOFF_WIRE", "2")
    values = spice.corner("tt")
    assert values["vdd"] == 0.6 and values["wire"] == 2 and values["temp"] == 25


def test_header_of_a_crossed_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    text = spice.header(tmp_path).read_text()
    assert "7nm_SS.pm" in text and ".temp 0" in text and ".param vdd=0.665" in text


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.corner("nokit")


def test_pwl_puts_edges_on_their_midpoints():
    text = spice.edge_pwl([(1e-9, 0.7)], 0.0, 20e-12)
    values = [float(word) for word in text[4:-1].split()]
    assert values == pytest.approx([0.0, 0.0, 0.99e-9, 0.0, 1.01e-9, 0.7])


def test_pwl_keeps_expressions():
    text = spice.edge_pwl([(1e-9, "{vdd}"), (2e-9, 0)], "0.2", 20e-12)
    assert text.split()[5] == "{vdd}" and text.split()[1] == "0.2"
    assert text.endswith("2.010000e-09 0)")
