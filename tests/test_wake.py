"""The blocks bench's wake count from the logic's idle exit in Icarus, with one word planted."""

import importlib.util
import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from readslice import spice

ROOT = Path(__file__).resolve().parent.parent
EXTRA_STAGE = ROOT / "tests" / "cases" / "rtl_fifo_extra_stage.patch"
SPEC = importlib.util.spec_from_file_location("blocks_bench", ROOT / "benches" / "blocks.py")
blocks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(blocks)

# inside and beyond the RTL's bias wait of 4 word clocks
SETTLING = (2.5e-9, 7.6e-9)


def committed(corner="tt"):
    with open(ROOT / "model" / "lane_parameters" / f"{corner}.toml", "rb") as handle:
        return tomllib.load(handle)[corner]


def patched_rtl(folder):
    """A copy of rtl/ with the extra read stage, failing if the patch changed nothing."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    with open(EXTRA_STAGE) as patch:
        subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(folder)], stdin=patch,
                       check=True, capture_output=True)
    assert (folder / "rtl" / "rx_fifo.sv").read_text() != (ROOT / "rtl" / "rx_fifo.sv").read_text()
    return folder / "rtl"


def test_patch_says_it_is_a_test_bug():
    assert EXTRA_STAGE.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_one_more_word_of_latency_moves_the_wake_count(tmp_path):
    values = committed()
    clean, _ = blocks.rtl_wake(tmp_path / "clean", "tt", values)
    slower, _ = blocks.rtl_wake(tmp_path / "slower", "tt", values, patched_rtl(tmp_path / "copy"))
    assert clean["bias_wait"] == slower["bias_wait"] == 4
    assert slower["full"] == clean["full"] + 1
    assert slower["half"] == clean["half"] + 1
    for settling in SETTLING:
        assert blocks.wake_count(settling, slower) == blocks.wake_count(settling, clean) + 1


def test_stand_in_without_a_passing_code_fails(tmp_path):
    # window phase 0.45 UI at 12.8 Gb/s and 0.225 UI at 6.4 Gb/s at every code, eye 0.2 UI wide
    values = dict(committed(), fixed_delay_ps=0.45 * 78.125, code_step_ps=1e-4, eye_width_ui=0.2)
    with pytest.raises(spice.SimulationError, match="passes at no code"):
        blocks.rtl_wake(tmp_path / "run", "tt", values)


def test_folder_without_logic_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(spice.SimulationError, match="no SystemVerilog"):
        blocks.rtl_wake(tmp_path / "run", "tt", committed(), tmp_path / "rtl")


def test_logic_that_does_not_build_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "slice_logic.sv").write_text("module slice_logic (\n")
    with pytest.raises(spice.SimulationError, match="idle exit in Icarus failed"):
        blocks.rtl_wake(tmp_path / "run", "tt", committed(), tmp_path / "rtl")


def fake_run(tmp_path, monkeypatch, figures, passed=True):
    """The wake readout on a record written by hand, without a simulation."""
    def simulate(folder, module, cases, environment, sources):
        results = Path(environment["LOGIC_RESULTS"])
        if figures is not None:
            (results / "idle_exit.json").write_text(json.dumps({"figures": figures, "misses": []}))
        return set(cases), set(cases) if passed else set()
    monkeypatch.setattr(blocks.logic_bench, "simulate", simulate)
    return blocks.logic_bench.wake(tmp_path, "tt", tmp_path / "unused.toml")


def test_readout_takes_each_rate_by_name(tmp_path, monkeypatch):
    figures = {"wake_full_words": 23, "wake_half_words": 17, "bias_wait_words": 6}
    assert fake_run(tmp_path, monkeypatch, figures) == {"full": 23, "half": 17, "bias_wait": 6}
    latency = {"full": 23, "half": 17, "bias_wait": 6}
    assert blocks.wake_count(0.0, latency) == 23
    assert blocks.wake_count(0.0, dict(latency, full=17, half=23)) == 23


def test_readout_without_a_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(spice.SimulationError, match="wake_half_words"):
        fake_run(tmp_path, monkeypatch, {"wake_full_words": 14, "bias_wait_words": 4})
    with pytest.raises(spice.SimulationError, match="no figures"):
        fake_run(tmp_path, monkeypatch, None)
    with pytest.raises(spice.SimulationError, match="failed"):
        fake_run(tmp_path, monkeypatch, {"wake_full_words": 14, "wake_half_words": 19,
                                         "bias_wait_words": 4}, passed=False)
