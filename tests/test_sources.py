"""DRAM bench sources: PWL corners, levels and edge times of the written deck."""

import numpy as np
import pytest

from readslice import prbs, sources, spice

UI = sources.UI
START = 200e-12


def boundary(k):
    return START + k * UI


def test_points_of_known_pattern():
    # 1 1 0 1 0 0 0 1, then low: rises and falls after runs of one and more bits
    points = sources.pwl_points([1, 1, 0, 1, 0, 0, 0, 1], START)
    expected = [(0, 0)]
    for k, old, new in [(0, 0, 1), (2, 1, 0), (3, 0, 1), (4, 1, 0), (7, 0, 1), (8, 1, 0)]:
        expected += [(boundary(k) - 10e-12, old), (boundary(k) + 10e-12, new)]
    assert [level for _, level in points] == [level for _, level in expected]
    assert np.array([t for t, _ in points]) == pytest.approx(np.array([t for t, _ in expected]), abs=1e-16)


def test_complement_pattern_and_held_end():
    points = sources.pwl_points([0, 0, 1, 0, 1, 1, 1, 0], START, initial=1, final=None)
    expected = [(0, 1)]
    for k, old, new in [(0, 1, 0), (2, 0, 1), (3, 1, 0), (4, 0, 1), (7, 1, 0)]:
        expected += [(boundary(k) - 10e-12, old), (boundary(k) + 10e-12, new)]
    assert [level for _, level in points] == [level for _, level in expected]
    assert np.array([t for t, _ in points]) == pytest.approx(np.array([t for t, _ in expected]), abs=1e-16)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        sources.pwl_points([0, 2, 1], START)
    with pytest.raises(ValueError):
        sources.pwl_points([1, 0], 5e-12)
    with pytest.raises(ValueError):
        sources.dram(START, 0)


def test_source_values():
    rows = sources.pwl_source("x", "a", "0", [(0, 0), (1e-10, 1)], 0.38)
    assert rows[0] == "vx a 0 pwl(" and rows[1] == "+ 0.000000e+00 0 1.000000e-10 0.38"
    rows = sources.pwl_source("x", "a", "0", [(0, 1)], "{vddq}")
    assert rows[1] == "+ 0.000000e+00 {vddq}"


def test_run_bits_and_times():
    run = sources.dram(START, 20)
    assert np.array_equal(run.bits, prbs.prbs7(20))
    assert run.times == pytest.approx(START + np.arange(20) * UI, abs=1e-18)
    assert run.stop == pytest.approx(START + (20 + sources.TAIL - 1) * UI)
    text = "\n".join(run.lines)
    assert "xinterposer dram_n2 dram_n1 dram_v dram_p1 dram_p2 dq_n2 dq_n1 dq dq_p1 dq_p2 0 interposer" in text
    assert "rdram_n2 dram_n2 0 40" in text and "rdram_p2 dram_p2 0 40" in text


def crossings(time, value, level):
    """Times where VALUE crosses LEVEL, rising and falling, by linear interpolation."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


@pytest.fixture(scope="module")
def deck_waveforms():
    count = 14          # PRBS7 0000001 0000011: a lone 1, and a run of two ending at the last bit
    run = sources.dram(START, count)
    stop = run.stop + 100e-12
    deck = "\n".join(["* sources", ".param vddq=0.4"] + run.lines + [
        ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {stop}",
        "wrdata sources.txt v(dram_v_source) v(dram_rdqs_t_source) v(dram_rdqs_c_source) v(dq)",
        ".endc", ".end"]) + "\n"
    folder = spice.workdir("test_sources")
    spice.run(deck, folder, "sources")
    table = spice.read(folder / "sources.txt", ["time", "v(dram_v_source)", "v(dq)"])
    spice.reaches(table["time"], stop, "sources")
    return run, table


def test_victim_edges_in_deck(deck_waveforms):
    run, table = deck_waveforms
    time, victim = table["time"], table["v(dram_v_source)"]
    assert victim.max() == pytest.approx(0.4, abs=1e-6) and victim.min() == pytest.approx(0, abs=1e-6)
    middle, rising = crossings(time, victim, 0.2)
    assert middle == pytest.approx([boundary(k) for k in (6, 7, 12, 14)], abs=0.05e-12)
    assert rising.tolist() == [True, False, True, False]
    low, _ = crossings(time, victim, 0.04)
    high, _ = crossings(time, victim, 0.36)
    assert high[0] - low[0] == pytest.approx(16e-12, abs=0.1e-12)       # 10 to 90 % rising
    assert low[1] - high[1] == pytest.approx(16e-12, abs=0.1e-12)       # falling
    assert run.bits.tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_strobe_edges_in_deck(deck_waveforms):
    run, table = deck_waveforms
    time = table["time"]
    true, complement = table["v(dram_rdqs_t_source)"], table["v(dram_rdqs_c_source)"]
    assert true[time < START - 10e-12].max() < 1e-6
    assert complement[time < START - 10e-12].min() == pytest.approx(0.4, abs=1e-6)
    edges, rising = crossings(time, true, 0.2)
    assert edges == pytest.approx([boundary(k) for k in range(len(run.bits) + sources.TAIL)], abs=0.05e-12)
    assert rising.tolist() == [k % 2 == 0 for k in range(len(edges))]
    complement_edges, complement_rising = crossings(time, complement, 0.2)
    assert complement_edges == pytest.approx(edges, abs=0.05e-12)
    assert complement_rising.tolist() == [not r for r in rising]


def test_pad_swing(deck_waveforms):
    # open far end doubles the launched half swing
    _, table = deck_waveforms
    pad = table["v(dq)"]
    assert 0.3 < pad.max() < 0.45
