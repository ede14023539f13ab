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


def test_behavioural_source_rows():
    rows = sources.pwl_source("x", "a", "0", [(0, 0), (1e-10, 1)], 0.38, breakpoints=False)
    assert rows == ["bx a 0 v=0.38*pwl(time,", "+ 0.000000e+00, 0, 1.000000e-10, 1, 1.000000e+00, 1", "+ )"]
    rows = sources.pwl_source("x", "a", "0", [(0, 1)], "{vddq}", breakpoints=False)
    assert rows[0] == "bx a 0 v={vddq}*pwl(time," and rows[1] == "+ 0.000000e+00, 1, 1.000000e+00, 1"


def test_behavioural_source_follows_the_pwl_source():
    # the same corners as a PWL source at every time point, and held after the last corner
    points = sources.pwl_points([1, 0, 0, 1, 1, 0, 1], START)
    stop = START + 9 * UI
    deck = "\n".join(["* sources", ".param vddq=0.4"]
                     + sources.pwl_source("pwl", "a", "0", points, "{vddq}")
                     + sources.pwl_source("behavioural", "b", "0", points, "{vddq}", breakpoints=False)
                     + sources.pwl_source("held", "c", "0", [(0.0, 1)], "{vddq}", breakpoints=False)
                     + ["ra a 0 1k", "rb b 0 1k", "rc c 0 1k", ".control", "set wr_singlescale",
                        "set wr_vecnames", f"tran 1p {stop}", "wrdata both.txt v(a) v(b) v(c)", ".endc", ".end"]) + "\n"
    folder = spice.workdir("test_sources_behavioural")
    spice.run(deck, folder, "both")
    table = spice.read(folder / "both.txt", ["time", "v(a)", "v(b)", "v(c)"])
    spice.reaches(table["time"], stop, "behavioural sources")
    assert np.max(np.abs(table["v(b)"] - table["v(a)"])) < 1e-9
    assert np.ptp(table["v(a)"]) == pytest.approx(0.4)
    assert table["v(c)"] == pytest.approx(np.full(table["time"].size, 0.4))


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


# aggressor patterns, read back from the deck lines

AGGRESSOR_BITS = 300
PATTERNS = {"v": (prbs.PRBS7, prbs.SEED_PRBS7), "n1": (prbs.PRBS9, prbs.SEED_PRBS9),
            "p1": (prbs.PRBS11, prbs.SEED_PRBS11)}


def pwl_corners(lines, name):
    """(time, level) corners of source vdram_NAME as written: level 0 for 0, 1 for {vddq}."""
    head = f"vdram_{name} dram_{name}_source 0 pwl("
    found = [index for index, line in enumerate(lines) if line == head]
    if len(found) != 1:
        raise ValueError(f"{len(found)} sources vdram_{name}")
    numbers = []
    for line in lines[found[0] + 1:]:
        if line == "+ )":
            break
        if not line.startswith("+ "):
            raise ValueError(f"vdram_{name} ends without its closing line at {line!r}")
        numbers += line[2:].split()
    else:
        raise ValueError(f"vdram_{name} has no closing line")
    if len(numbers) % 2:
        raise ValueError(f"vdram_{name} has an odd count of values")
    levels = {"0": 0, "{vddq}": 1}
    if any(value not in levels for value in numbers[1::2]):
        raise ValueError(f"vdram_{name} has levels other than 0 and {{vddq}}")
    return np.array([float(time) for time in numbers[0::2]]), np.array([levels[v] for v in numbers[1::2]])


def sent_bits(lines, name, count, start=START):
    """Bits of source vdram_NAME: its level at each bit's middle, each edge on a bit boundary."""
    times, levels = pwl_corners(lines, name)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"vdram_{name} corners are not in time order")
    edges = times[1:].reshape(-1, 2)
    boundaries = (edges.mean(axis=1) - start) / UI
    # corners are written to 7 digits, 1 fs at these times
    if np.any(np.abs(boundaries - np.round(boundaries)) > 1e-4) \
            or not np.allclose(edges[:, 1] - edges[:, 0], sources.EDGE, rtol=1e-4):
        raise ValueError(f"vdram_{name} has an edge off a bit boundary or of another length")
    return np.interp(start + (np.arange(count) + 0.5) * UI, times, levels).astype(int)


def aggressor_faults(lines, count, first=0):
    """What is wrong with the first and second neighbours of a DRAM deck, as sentences.

    Every pattern must run from bit FIRST of its sequence.
    """
    faults = []
    bits = {name: sent_bits(lines, name, count) for name in PATTERNS}
    for name, (polynomial, seed) in PATTERNS.items():
        if not np.array_equal(bits[name], prbs.prbs(polynomial, first + count, seed)[first:]):
            faults.append(f"{name} is not PRBS{polynomial[0]} from its fixed seed")
    for first, second in (("v", "n1"), ("v", "p1"), ("n1", "p1")):
        for shift in range(-16, 17):
            a = bits[first][max(shift, 0):count + min(shift, 0)]
            b = bits[second][max(-shift, 0):count - max(shift, 0)]
            if not 0.35 < np.mean(a != b) < 0.65:
                faults.append(f"{first} and {second} agree at a shift of {shift} bits")
                break
    for name in ("n2", "p2"):
        touching = [line for line in lines if f"dram_{name}" in line.split()]
        if touching != [f"rdram_{name} dram_{name} 0 40"] + [line for line in touching
                                                            if line.startswith("xinterposer ")]:
            faults.append(f"{name} is not only held low through 40 ohm")
        if any(line.startswith(f"vdram_{name} ") for line in lines):
            faults.append(f"{name} has a source")
    return faults


def test_first_neighbours_carry_prbs9_and_prbs11():
    run = sources.dram(START, AGGRESSOR_BITS)
    assert aggressor_faults(run.lines, AGGRESSOR_BITS) == []
    n1 = sent_bits(run.lines, "n1", AGGRESSOR_BITS)
    p1 = sent_bits(run.lines, "p1", AGGRESSOR_BITS)
    index = np.arange(11, AGGRESSOR_BITS)
    assert np.array_equal(n1[index], n1[index - 9] ^ n1[index - 5])     # x^9 + x^5 + 1
    assert np.array_equal(p1[index], p1[index - 11] ^ p1[index - 9])    # x^11 + x^9 + 1
    assert n1[:12].tolist() == [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1]
    assert p1[:20].tolist() == [0] * 9 + [1, 1] + [0] * 7 + [1, 1]
    assert np.array_equal(sent_bits(run.lines, "v", AGGRESSOR_BITS), run.bits)


@pytest.mark.parametrize("first", [128, 384])
def test_burst_continues_every_sequence(first):
    run = sources.dram(START, AGGRESSOR_BITS, first=first)
    assert aggressor_faults(run.lines, AGGRESSOR_BITS, first) == []
    assert np.array_equal(run.bits, prbs.prbs7(first + AGGRESSOR_BITS)[first:])
    # a burst that restarts its aggressors is found
    restarted = sources.dram(START, AGGRESSOR_BITS, first=0)
    faults = aggressor_faults(restarted.lines, AGGRESSOR_BITS, first)
    assert [fault.split()[0] for fault in faults] == ["v", "n1", "p1"]


def test_second_neighbours_held_low():
    run = sources.dram(START, AGGRESSOR_BITS)
    for name in ("n2", "p2"):
        touching = [line for line in run.lines if f"dram_{name}" in line.split()]
        assert len(touching) == 2 and f"rdram_{name} dram_{name} 0 40" in touching


@pytest.mark.parametrize("generator, pattern, fault", [
    ("prbs9", lambda count: np.zeros(count, dtype=np.uint8), "n1 is not PRBS9"),
    ("prbs11", lambda count: np.zeros(count, dtype=np.uint8), "p1 is not PRBS11"),
    ("prbs9", lambda count: prbs.prbs7(count), "v and n1 agree"),
    ("prbs11", lambda count: prbs.prbs7(count), "v and p1 agree"),
    ("prbs11", lambda count: prbs.prbs(prbs.PRBS9, count, prbs.SEED_PRBS9), "n1 and p1 agree"),
    ("prbs9", lambda count: prbs.prbs(prbs.PRBS9, count, 0x1F0), "n1 is not PRBS9"),
])
def test_wrong_aggressor_is_found(monkeypatch, generator, pattern, fault):
    monkeypatch.setattr(sources.prbs, generator, pattern)
    run = sources.dram(START, AGGRESSOR_BITS)
    assert any(found.startswith(fault) for found in aggressor_faults(run.lines, AGGRESSOR_BITS))


def test_driven_second_neighbour_is_found():
    run = sources.dram(START, AGGRESSOR_BITS)
    lines = [line for line in run.lines if line != "rdram_n2 dram_n2 0 40"]
    lines += sources.driver("n2", prbs.prbs7(AGGRESSOR_BITS), START, UI, "{vddq}", "0")
    assert "n2 is not only held low through 40 ohm" in aggressor_faults(lines, AGGRESSOR_BITS)


def test_garbled_source_lines_fail():
    run = sources.dram(START, AGGRESSOR_BITS)
    head = run.lines.index("vdram_n1 dram_n1_source 0 pwl(")
    for change in ({head + 1: "+ 0.000000e+00 0 1.0e-10"},      # odd count
                   {head + 1: "+ 0.000000e+00 0.2"},            # unknown level
                   {head: "vdram_n1 dram_n1_source 0 pulse("}):  # no such source
        lines = [change.get(index, line) for index, line in enumerate(run.lines)]
        with pytest.raises(ValueError):
            sent_bits(lines, "n1", AGGRESSOR_BITS)
    # first edge 5 ps late, then 25 ps long
    for start_shift, end_shift in ((5e-12, 5e-12), (0.0, 5e-12)):
        row = run.lines[head + 1].split()
        row[3] = f"{float(row[3]) + start_shift:.6e}"
        row[5] = f"{float(row[5]) + end_shift:.6e}"
        lines = [" ".join(row) if index == head + 1 else line for index, line in enumerate(run.lines)]
        with pytest.raises(ValueError):
            sent_bits(lines, "n1", AGGRESSOR_BITS)
