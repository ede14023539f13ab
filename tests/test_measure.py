"""Known answers of readslice.measure."""

from pathlib import Path

import numpy as np
import pytest

from readslice import measure, spice

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
UI = 78.125 * PS
VDD = 0.7


def pwl(points, time):
    """Piecewise-linear waveform through (time, value) points."""
    knots, values = zip(*points)
    return np.interp(time, knots, values)


def square(time, period, high, rise, delay):
    """Trapezoid square wave: 0 to VDD, edges of rise, first rise starting at delay."""
    points = [(0.0, 0.0)]
    start = delay
    while start < time[-1]:
        points += [(start, 0.0), (start + rise, VDD), (start + high, VDD),
                   (start + high + rise, 0.0)]
        start += period
    return pwl(points, time)


def prbs7(length=127, state=0x7F):
    """PRBS7 from x^7 + x^6 + 1."""
    bits = []
    for _ in range(length):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


# edges

def test_edges_of_square_wave():
    time = np.arange(0, 2000) * 0.7 * PS  # grid off the crossings
    wave = square(time, 400 * PS, 150 * PS, 20 * PS, 100 * PS)
    rising = measure.edges(time, wave, VDD / 2, rising=True)
    falling = measure.edges(time, wave, VDD / 2, rising=False)
    starts = 100 * PS + 400 * PS * np.arange(4)
    assert rising == pytest.approx(starts + 10 * PS, abs=1e-16)
    assert falling == pytest.approx(starts[:3] + 160 * PS, abs=1e-16)  # grid ends at 1399 ps


def test_edges_at_other_level():
    time = np.arange(0, 1000) * 1.3 * PS
    wave = square(time, 400 * PS, 150 * PS, 20 * PS, 100 * PS)
    rising = measure.edges(time, wave, 0.25 * VDD)
    assert rising[:2] == pytest.approx([105 * PS, 505 * PS], abs=1e-16)


def test_edges_touch_gives_one_of_each():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.35, 0.0, 0.0])
    assert measure.edges(time, wave, 0.35, True) == pytest.approx([1.0])
    assert measure.edges(time, wave, 0.35, False) == pytest.approx([1.0])


def test_edges_none_when_flat():
    time = np.linspace(0, 1, 11)
    assert measure.edges(time, np.zeros(11), 0.35).size == 0


# sample

def test_sample_values():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.7, 0.3, 0.7])
    assert list(measure.sample(time, wave, [0.0, 0.6, 1.0, 2.0, 2.5, 3.0], 0.35)) \
        == [0, 1, 1, 0, 1, 1]


def test_sample_outside_raises():
    time = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        measure.sample(time, [0.0, 0.7], [1.5], 0.35)
    with pytest.raises(ValueError):
        measure.sample(time, [0.0, 0.7], [-0.1], 0.35)


# word_bits

WORDS = [[1, 0, 0, 1, 1, 1, 0, 1], [0, 1, 1, 0, 0, 1, 0, 0], [1, 1, 0, 1, 0, 0, 0, 1]]


def read_words(name):
    table = spice.read(CASES / name)
    return table["time"], [table[f"v(rx{bit})"] for bit in range(8)], table["v(ck_rd2)"]


def test_word_bits_of_ngspice_case():
    # wrdata of tests/cases/measure_words.sp
    time, rx, clock = read_words("measure_words.txt")
    bits = measure.word_bits(time, rx, clock, VDD / 2)
    assert list(bits) == sum(WORDS, [])


def test_word_bits_nan_case_raises():
    # the same file with rx3 turned to nan from row 121 on, as a diverged run writes it
    time, rx, clock = read_words("measure_words_nan.txt")
    with pytest.raises(ValueError):
        measure.word_bits(time, rx, clock, VDD / 2)


def test_word_bits_samples_on_falling_edge():
    # data change at the rising edge, so a rising-edge sampler reads the old word
    time = np.arange(0, 1300) * PS
    clock = square(time, 625 * PS, 292.5 * PS, 20 * PS, 50 * PS)
    first = WORDS[0]
    rx = [pwl([(0, 0), (60 * PS, 0), (61 * PS, VDD * bit), (685 * PS, VDD * bit),
               (686 * PS, VDD * (1 - bit))], time) for bit in first]
    bits = measure.word_bits(time, rx, clock, VDD / 2)
    assert list(bits) == first + [1 - bit for bit in first]


def test_word_bits_needs_eight_and_a_clock():
    time = np.linspace(0, 1e-9, 101)
    clock = square(time, 625 * PS, 292.5 * PS, 20 * PS, 50 * PS)
    with pytest.raises(ValueError):
        measure.word_bits(time, [clock] * 7, clock, VDD / 2)
    with pytest.raises(ValueError):
        measure.word_bits(time, [clock] * 8, np.zeros(101), VDD / 2)


# compare

def test_compare_planted_errors_with_wrap():
    sent = prbs7()
    offset = 45
    received = sent[(np.arange(300) + offset) % 127].copy()
    assert measure.compare(sent, received, offset) == (0, 300)
    planted = [0, 81, 82, 299]  # 82 is where the index wraps
    received[planted] ^= 1
    assert measure.compare(sent, received, offset) == (4, 300)
    assert measure.compare(sent, received, offset - 127) == (4, 300)
    assert measure.compare(sent, received, offset + 254) == (4, 300)


def test_compare_uses_only_given_offset():
    sent = prbs7()
    received = sent[(np.arange(254) + 45) % 127]
    errors, compared = measure.compare(sent, received, 44)
    assert compared == 254
    assert errors == 128  # PRBS7 against itself shifted by one


def test_compare_short_pattern():
    assert measure.compare([0, 1, 1], [1, 1, 0, 1, 1, 1], 1) == (1, 6)


def test_compare_rejects_garbled_bits_and_offset():
    with pytest.raises(ValueError):
        measure.compare([0, 1, 2], [0, 1, 1], 0)
    with pytest.raises(ValueError):
        measure.compare([0, 1, 1], [0, 0.5, 1], 0)
    with pytest.raises(ValueError):
        measure.compare([0, 1, 1], [0, 1, 1], 1.5)


# held values and eye

HELD = [0.08, -0.05, 0.12, -0.07, 0.06]


def held_case():
    """outp and outn hold HELD from 10 to 60 ps of each 100 ps, 0 from 65 to 105 ps."""
    time = np.arange(0, 520) * PS
    points = [(0.0, 0.0)]
    for index, value in enumerate(HELD):
        base = index * 100 * PS
        points += [(base + 5 * PS, 0.0), (base + 10 * PS, value), (base + 60 * PS, value),
                   (base + 65 * PS, 0.0)]
    difference = pwl(points, time)
    clock = square(time, 100 * PS, 50 * PS, 10 * PS, 15 * PS)  # rises at 20, falls at 70
    return time, 0.3 + difference / 2, 0.3 - difference / 2, clock


def test_held_values_at_rising_edges():
    time, outp, outn, clock = held_case()
    values, times = measure.held_values(time, outp, outn, clock, VDD / 2)
    assert values == pytest.approx(HELD, abs=1e-12)
    assert times == pytest.approx(20 * PS + 100 * PS * np.arange(5), abs=1e-16)


def test_held_values_sign():
    time, outp, outn, clock = held_case()
    values, _ = measure.held_values(time, outn, outp, clock, VDD / 2)
    assert values == pytest.approx(-np.array(HELD), abs=1e-12)


def test_held_eye_known():
    assert measure.held_eye(HELD, [1, 0, 1, 0, 1]) == pytest.approx(0.06 + 0.05)


def test_held_eye_both_orders():
    # worst 1 and worst 0 first, then last
    assert measure.held_eye([0.02, -0.01, 0.09, -0.06], [1, 0, 1, 0]) == pytest.approx(0.03)
    assert measure.held_eye([0.09, -0.06, 0.02, -0.01], [1, 0, 1, 0]) == pytest.approx(0.03)


def test_held_eye_closed_is_negative():
    assert measure.held_eye([0.01, 0.04, 0.08], [1, 0, 1]) == pytest.approx(-0.03)


def test_held_eye_needs_both_bits():
    with pytest.raises(ValueError):
        measure.held_eye([0.1, 0.2], [1, 1])
    with pytest.raises(ValueError):
        measure.held_eye([0.1, 0.2], [0, 0])


def test_worst_path_both_orders():
    assert measure.worst_path([0.09, 0.03, 0.07, 0.05]) == (pytest.approx(0.03), 1)
    assert measure.worst_path([0.05, 0.07, 0.03, 0.09]) == (pytest.approx(0.03), 2)
    assert measure.worst_path([0.02, 0.08]) == (pytest.approx(0.02), 0)
    assert measure.worst_path([0.08, 0.02]) == (pytest.approx(0.02), 1)
    assert measure.worst_path([0.01, -0.02]) == (pytest.approx(-0.02), 1)


# pad eye width

RISING = [5.0, 1.0, 3.0]     # ps late, in turn over the rising transitions
FALLING = [-3.0, -1.0, -2.0]  # ps early, over the falling ones
PAD_START = 100 * PS
SENT = prbs7()


def pad_times(count=SENT.size):
    return PAD_START + UI * np.arange(count)


def offsets(bits, rising=RISING, falling=FALLING):
    """Crossing offset of each transition from its bit boundary, in ps, keyed by bit index."""
    found, ups, downs = {}, 0, 0
    for index in range(1, len(bits)):
        if bits[index] > bits[index - 1]:
            found[index] = rising[ups % len(rising)]
            ups += 1
        elif bits[index] < bits[index - 1]:
            found[index] = falling[downs % len(falling)]
            downs += 1
    return found


def pad_wave(time, bits, shifts, high=0.4, runt=None, ramp=10 * PS):
    """Pad voltage: 0 or HIGH for each bit, 10 ps ramps centred on boundary plus shift.

    An isolated 1 stops at RUNT when it is given. Ramps of 0 to 0.4 V cross 0.2 V at their
    centres, so each transition crosses the 0.2 V reference at its boundary plus its shift.
    """
    levels = [high if bit else 0.0 for bit in bits]
    if runt is not None:
        for index in range(1, len(bits) - 1):
            if bits[index] and not bits[index - 1] and not bits[index + 1]:
                levels[index] = runt
    points = [(0.0, levels[0])]
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            centre = PAD_START + index * UI + shifts.get(index, 0.0) * PS
            points += [(centre - ramp / 2, levels[index - 1]), (centre + ramp / 2, levels[index])]
    return pwl(points, time)


def pad_case(**options):
    time = np.arange(0, 15000) * 0.7 * PS  # grid off the crossings
    return time, pad_wave(time, SENT, offsets(SENT), **options)


def test_pad_eye_clean_prbs():
    # latest rising crossing 5 ps late, earliest falling 3 ps early
    time, wave = pad_case()
    vref = np.full(time.size, 0.2)
    span = measure.pad_eye_span(time, wave, vref, SENT, pad_times(), UI)
    assert span == pytest.approx((5 * PS / UI, 1 - 3 * PS / UI), abs=1e-9)
    assert measure.pad_eye_width(time, wave, vref, SENT, pad_times(), UI) \
        == pytest.approx(1 - 8 * PS / UI, abs=1e-9)


@pytest.mark.parametrize("rising, falling", [([9.0, 1.0, 2.0], [-1.0, -2.0, -6.0]),
                                             ([1.0, 2.0, 9.0], [-6.0, -2.0, -1.0])])
def test_pad_eye_worst_in_both_orders(rising, falling):
    time = np.arange(0, 15000) * 0.7 * PS
    wave = pad_wave(time, SENT, offsets(SENT, rising, falling))
    width = measure.pad_eye_width(time, wave, np.full(time.size, 0.2), SENT, pad_times(), UI)
    assert width == pytest.approx(1 - 15 * PS / UI, abs=1e-9)


def test_pad_eye_runt_bits_close_it():
    # every isolated 1 stops at 0.15 V: no phase reads it above the 0.2 V reference
    time, wave = pad_case(runt=0.15)
    vref = np.full(time.size, 0.2)
    assert measure.pad_eye_span(time, wave, vref, SENT, pad_times(), UI) is None
    assert measure.pad_eye_width(time, wave, vref, SENT, pad_times(), UI) == 0.0


def test_pad_eye_short_bits_narrow_it():
    # isolated 1s of 0.25 V cross 0.2 V 3 ps after the ramp's centre and 3 ps before it
    time, wave = pad_case(runt=0.25)
    vref = np.full(time.size, 0.2)
    span = measure.pad_eye_span(time, wave, vref, SENT, pad_times(), UI)
    shifts = offsets(SENT)
    isolated = [index for index in range(1, SENT.size - 1)
                if SENT[index] and not SENT[index - 1] and not SENT[index + 1]]
    latest = max(max(shifts.values()), max(shifts[index] + 3 for index in isolated))
    earliest = min(min(shifts.values()), min(shifts[index + 1] - 3 for index in isolated))
    assert span == pytest.approx((latest * PS / UI, 1 + earliest * PS / UI), abs=1e-9)
    assert span[1] - span[0] < 1 - 8.5 * PS / UI


def glitch(time, centre, peak, base=0.0, width=8 * PS):
    """Triangle of PEAK volts over BASE, WIDTH wide at its foot, centred on centre."""
    return pwl([(0.0, 0.0), (centre - width / 2, 0.0), (centre, peak - base),
                (centre + width / 2, 0.0), (time[-1], 0.0)], time)


def test_pad_eye_glitch_is_caught():
    # a 0.3 V triangle in the middle of bit 2 (a 0) is above 0.2 V for 8/3 ps
    time, wave = pad_case()
    vref = np.full(time.size, 0.2)
    middle = PAD_START + 2.5 * UI
    spoiled = wave + glitch(time, middle, 0.3)
    span = measure.pad_eye_span(time, spoiled, vref, SENT, pad_times(), UI)
    half = 4 / 3 * PS
    assert span == pytest.approx((0.5 + half / UI, 1 - 3 * PS / UI), abs=1e-9)
    # one below the reference changes nothing
    harmless = wave + glitch(time, middle, 0.19)
    assert measure.pad_eye_width(time, harmless, vref, SENT, pad_times(), UI) \
        == pytest.approx(1 - 8 * PS / UI, abs=1e-9)


def test_pad_eye_glitch_at_eye_edge():
    # a dip of bit 13, the second 1 of a run, below 0.2 V 10 ps into the bit moves the eye's start past it
    time, wave = pad_case()
    vref = np.full(time.size, 0.2)
    assert SENT[12] == 1 and SENT[13] == 1
    spoiled = wave - glitch(time, PAD_START + 13 * UI + 10 * PS, 0.3)
    span = measure.pad_eye_span(time, spoiled, vref, SENT, pad_times(), UI)
    assert span == pytest.approx(((10 + 4 / 3) * PS / UI, 1 - 3 * PS / UI), abs=1e-9)


def test_pad_eye_follows_probed_vref():
    # 0.4 V over 10 ps ramps: 50 mV moves rising crossings 1.25 ps one way, falling the other
    time, wave = pad_case()
    high = measure.pad_eye_width(time, wave, np.full(time.size, 0.25), SENT, pad_times(), UI)
    low = measure.pad_eye_width(time, wave, np.full(time.size, 0.15), SENT, pad_times(), UI)
    assert high == pytest.approx(1 - 10.5 * PS / UI, abs=1e-9)
    assert low == pytest.approx(1 - 5.5 * PS / UI, abs=1e-9)
    # only dq less vref counts
    moved = measure.pad_eye_width(time, wave + 0.05, np.full(time.size, 0.25), SENT, pad_times(), UI)
    assert moved == pytest.approx(1 - 8 * PS / UI, abs=1e-9)


def test_pad_eye_vref_bounce_at_one_edge():
    # vref 0.25 V around the latest rising edge (bit 6, 5 ps late) delays it 1.25 ps more
    time, wave = pad_case()
    latest = PAD_START + 6 * UI + 5 * PS
    vref = 0.2 + pwl([(0.0, 0.0), (latest - 20 * PS, 0.0), (latest - 15 * PS, 0.05),
                      (latest + 15 * PS, 0.05), (latest + 20 * PS, 0.0), (time[-1], 0.0)], time)
    span = measure.pad_eye_span(time, wave, vref, SENT, pad_times(), UI)
    assert span == pytest.approx((6.25 * PS / UI, 1 - 3 * PS / UI), abs=1e-9)


def test_pad_eye_times_must_match_pad():
    time, wave = pad_case()
    vref = np.full(time.size, 0.2)
    with pytest.raises(ValueError):  # 0.6 UI early puts the eye past 1.5 UI
        measure.pad_eye_span(time, wave, vref, SENT, pad_times() - 0.6 * UI, UI)
    with pytest.raises(ValueError):  # times in ps
        measure.pad_eye_span(time, wave, vref, SENT, pad_times() / PS, UI)
    with pytest.raises(ValueError):  # not one UI apart
        measure.pad_eye_span(time, wave, vref, SENT, pad_times() * 1.01, UI)
    with pytest.raises(ValueError):  # record ends before the last bit
        measure.pad_eye_span(time[:14000], wave[:14000], vref[:14000], SENT, pad_times(), UI)
    with pytest.raises(ValueError):  # no transition
        measure.pad_eye_span(time, wave, vref, np.zeros(10), pad_times(10), UI)
    with pytest.raises(ValueError):  # bits and times differ in length
        measure.pad_eye_span(time, wave, vref, SENT[:-1], pad_times(), UI)


def test_channel_delay_from_first_transition():
    # sent at the DRAM 31 ps before the pad times; PRBS7's first 1 is bit 6, 5 ps late
    time, wave = pad_case()
    vref = np.full(time.size, 0.2)
    dram = pad_times() - 31 * PS
    assert measure.channel_delay(time, wave, vref, SENT, dram) == pytest.approx(36 * PS, abs=1e-16)
    assert measure.channel_delay(time, wave, vref + 0.05, SENT, dram) \
        == pytest.approx(37.25 * PS, abs=1e-16)


def test_channel_delay_from_initial_level():
    # bits from 6 on start with the 1 of bit 6, sent after a low level
    time, wave = pad_case()
    vref = np.full(time.size, 0.2)
    dram = pad_times() - 31 * PS
    assert measure.channel_delay(time, wave, vref, SENT[6:], dram[6:], initial=0) \
        == pytest.approx(36 * PS, abs=1e-16)
    # without it the first transition is the fall into bit 7, 3 ps early
    assert measure.channel_delay(time, wave, vref, SENT[6:], dram[6:]) \
        == pytest.approx(28 * PS, abs=1e-16)
    assert measure.channel_delay(time, wave, vref, SENT[6:], dram[6:], initial=1) \
        == pytest.approx(28 * PS, abs=1e-16)
    with pytest.raises(ValueError):  # pad high, not low, before bit 6 arrives
        measure.channel_delay(time, 0.4 - wave, vref, SENT[6:], dram[6:], initial=0)
    with pytest.raises(ValueError):
        measure.channel_delay(time, wave, vref, SENT[6:], dram[6:], initial=0.5)


def test_channel_delay_fails_without_its_edge():
    time, wave = pad_case()
    vref = np.full(time.size, 0.2)
    with pytest.raises(ValueError):  # pad high before the first 1
        measure.channel_delay(time, 0.4 - wave, vref, SENT, pad_times() - 31 * PS)
    with pytest.raises(ValueError):  # pad never rises
        measure.channel_delay(time, np.zeros(time.size), vref, SENT, pad_times() - 31 * PS)
    with pytest.raises(ValueError):  # no transition sent
        measure.channel_delay(time, wave, vref, np.zeros(SENT.size), pad_times())


# decision counts and coverage

OWNED = list(range(12, 41, 4))  # path 1 with path 0 on bit 3: bits 12, 16 ... 40 of 10 to 42


def test_path_of_bits():
    assert list(measure.path_of_bits([5, 6, 7, 8, 9, 130], 6)) == [3, 0, 1, 2, 3, 0]
    assert list(measure.path_of_bits([5, 6, 7], 6, paths=2)) == [1, 0, 1]


def test_decisions_complete():
    decided = [4, 8] + OWNED + [44, 48]  # outside the compared bits: not counted
    faults = measure.decision_faults(decided, 1, 3, 10, 43)
    assert all(bits.size == 0 for bits in faults.values()) and len(faults) == 3
    keep = measure.path_decisions(decided, 1, 3, 10, 43)
    assert keep.tolist() == [False, False] + [True] * len(OWNED) + [False, False]


def test_decision_dropped():
    decided = [bit for bit in OWNED if bit != 24]
    faults = measure.decision_faults(decided, 1, 3, 10, 43)
    assert faults["missing"].tolist() == [24]
    assert faults["repeated"].size == 0 and faults["stray"].size == 0
    with pytest.raises(ValueError, match="24"):
        measure.path_decisions(decided, 1, 3, 10, 43)


def test_decisions_repeated_and_stray():
    faults = measure.decision_faults(OWNED + [28, 13], 1, 3, 10, 43)
    assert faults["repeated"].tolist() == [28] and faults["stray"].tolist() == [13]
    assert faults["missing"].size == 0
    for decided in (OWNED + [28], OWNED + [13]):
        with pytest.raises(ValueError):
            measure.path_decisions(decided, 1, 3, 10, 43)


def test_decisions_eight_of_128_dropped():
    # a path that decides 120 of its 128 bits over 512 compared bits fails
    owned = np.arange(7, 519, 4)
    assert owned.size == 128
    measure.path_decisions(owned, 0, 7, 7, 519)
    with pytest.raises(ValueError):
        measure.path_decisions(owned[8:], 0, 7, 7, 519)


def plan(first_bits, length):
    return [(first, np.arange(first, first + length)) for first in first_bits]


def test_coverage_of_four_bursts_of_128():
    counts = measure.path_coverage(plan([0, 128, 256, 384], 128))
    assert counts.shape == (127, 4) and counts.sum() == 512
    assert measure.coverage_holes(counts).shape == (0, 2)
    # bit 0: path 0 and 3 in burst 0, then paths 2, 1, 0
    assert counts[0].tolist() == [2, 1, 1, 1]
    assert counts[5].tolist() == [1, 1, 1, 1]


def test_coverage_of_127_bit_bursts_has_holes():
    # each bit stays on one path
    counts = measure.path_coverage(plan([0, 127, 254, 381], 127))
    holes = measure.coverage_holes(counts)
    assert len(holes) == 127 * 3
    assert (counts > 0).sum(axis=1).tolist() == [1] * 127


@pytest.mark.parametrize("burst, dropped, hole", [(3, 400, [19, 0]), (1, 146, [19, 2])])
def test_coverage_hole_of_one_bit(burst, dropped, hole):
    bursts = plan([0, 128, 256, 384], 128)
    first, bits = bursts[burst]
    bursts[burst] = (first, bits[bits != dropped])
    assert measure.coverage_holes(measure.path_coverage(bursts)).tolist() == [hole]


def test_coverage_rejects_bad_plans():
    for bursts in (None, [], [(0,)], [(0, [1.5, 2])], [(0.5, [1, 2])], [(0, ["x"])]):
        with pytest.raises(ValueError):
            measure.path_coverage(bursts)
    for counts in (None, [], [1, 2], [[0.5, 1.0]]):
        with pytest.raises(ValueError):
            measure.coverage_holes(counts)


# energy

def test_energy_constant_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(1001, -2e-3)
    assert measure.energy_per_bit(time, current, 0.7, 8, 0.0, 10e-9) == pytest.approx(1.75)
    assert measure.energy_per_bit(time, current, 0.7, 4, 2.5e-9, 7.5e-9) == pytest.approx(1.75)
    assert measure.energy_per_bit(time, -current, 0.7, 8, 0.0, 10e-9) == pytest.approx(-1.75)


def test_energy_ramp_between_samples():
    # window ends between samples: -i = 1 A/s * t, integral 0.7 * (t1^2 - t0^2) / 2
    time = np.linspace(0, 10e-9, 11)
    current = -time * 1e6
    voltage = np.full(11, 0.7)
    t0, t1 = 2.5e-9, 6.25e-9
    expected = 0.7 * 1e6 * (t1 ** 2 - t0 ** 2) / 2 / 3 * 1e12
    assert measure.energy_per_bit(time, current, voltage, 3, t0, t1) == pytest.approx(expected)


def test_energy_counts_only_window():
    # 1.5 to 2.5 ns of -[1, 3, 2, 4, 1] mA: 2.375 pC at 0.7 V
    time = np.arange(5) * 1e-9
    current = -np.array([1.0, 3.0, 2.0, 4.0, 1.0]) * 1e-3
    assert measure.energy_per_bit(time, current, 0.7, 1, 1.5e-9, 2.5e-9) \
        == pytest.approx(2.375 * 0.7)


def test_energy_window_must_lie_inside():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, -1e-3)
    for t0, t1 in [(5e-9, 2e-9), (-1e-9, 5e-9), (0.0, 11e-9), (3e-9, 3e-9)]:
        with pytest.raises(ValueError):
            measure.energy_per_bit(time, current, 0.7, 8, t0, t1)
    for bits in [0, -8, 8.0, True]:
        with pytest.raises(ValueError):
            measure.energy_per_bit(time, current, 0.7, bits, 0.0, 10e-9)


# bad input

TIME = np.linspace(0, 1e-9, 201)
CLOCK = square(TIME, 200 * PS, 100 * PS, 10 * PS, 20 * PS)  # crosses 0.35 V up at 25 ps, down at 125 ps
WORD = [1, 0, 0, 1, 1, 1, 0, 1]
PAD_BITS = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1]
PAD_TIMES = 40 * PS + UI * np.arange(len(PAD_BITS))
PAD = pwl([(0.0, 0.0)] + [point for index in range(1, len(PAD_BITS))
                          if PAD_BITS[index] != PAD_BITS[index - 1]
                          for point in ((PAD_TIMES[index] + (3 if PAD_BITS[index] else -2) * PS - 5 * PS,
                                         0.4 * PAD_BITS[index - 1]),
                                        (PAD_TIMES[index] + (3 if PAD_BITS[index] else -2) * PS + 5 * PS,
                                         0.4 * PAD_BITS[index]))], TIME)
VREF = np.full(TIME.size, 0.2)
PAD_EYE = dict(t=TIME, dq=PAD, vref=VREF, bits=PAD_BITS, times=PAD_TIMES, ui=UI)
DECIDED = [2, 6, 10, 14]

# function: (call, good arguments, expected result, arguments that must match in length)
GOOD = {
    "edges": (measure.edges, dict(t=TIME, v=CLOCK, level=0.35),
              (25 + 200 * np.arange(5)) * PS, {"t", "v"}),
    "sample": (measure.sample, dict(t=TIME, v=CLOCK, times=[1e-10, 2e-10], level=0.35),
               [1, 0], {"t", "v"}),
    "word_bits": (measure.word_bits,
                  dict(t=TIME, rx=[np.full(TIME.size, VDD * bit) for bit in WORD], ck=CLOCK, level=0.35),
                  WORD * 5, {"t", "ck"}),
    "compare": (measure.compare, dict(sent=[0, 1, 1], received=[1, 1, 0], offset=1), (0, 3), set()),
    "held_values": (measure.held_values,
                    dict(t=TIME, outp=CLOCK, outn=0.1 + 0 * CLOCK, sclk=CLOCK, level=0.35),
                    ([0.25] * 5, (25 + 200 * np.arange(5)) * PS), {"t", "outp", "outn", "sclk"}),
    "held_eye": (measure.held_eye, dict(values=[0.1, -0.1], bits=[1, 0]), 0.2, {"values", "bits"}),
    "worst_path": (measure.worst_path, dict(eyes=[0.2, 0.1]), (0.1, 1), set()),
    "pad_eye_width": (measure.pad_eye_width, PAD_EYE, 1 - 5 * PS / UI,
                      {"t", "dq", "vref", "bits", "times"}),
    "pad_eye_span": (measure.pad_eye_span, PAD_EYE, (3 * PS / UI, 1 - 2 * PS / UI),
                     {"t", "dq", "vref", "bits", "times"}),
    "channel_delay": (measure.channel_delay,
                      dict(t=TIME, dq=PAD, vref=VREF, bits=PAD_BITS, times=PAD_TIMES - 30 * PS),
                      33 * PS, {"t", "dq", "vref", "bits", "times"}),
    "path_of_bits": (measure.path_of_bits, dict(bits=[5, 6, 7, 8, 9], first_bit=6),
                     [3, 0, 1, 2, 3], set()),
    "path_decisions": (measure.path_decisions,
                       dict(decided=DECIDED, path=2, first_bit=0, first=0, last=16),
                       [True] * 4, set()),
    "energy_per_bit": (measure.energy_per_bit, dict(t=TIME, current=-CLOCK, voltage=0.5,
                                                    bits=8, t0=0.0, t1=1e-9),
                       0.5 * 0.35 * 1e-9 / 8 * 1e12, {"t", "current"}),
}


def spoil(value, how):
    if how == "missing":
        return None
    if how == "empty":
        return []
    if how == "garbled":
        return ["0.1", "x"] * (len(value) // 2)
    array = np.array(value, dtype=float)
    if how == "nan":
        array[len(array) // 2] = np.nan
    if how == "short":
        array = array[:-1]
    return array


BAD = [(function, argument, how)
       for function, (_, arguments, _, matched) in GOOD.items()
       for argument, value in arguments.items()
       if argument != "rx" and np.ndim(value) == 1
       for how in ["missing", "empty", "nan", "garbled"] + (["short"] if argument in matched else [])]


@pytest.mark.parametrize("function", sorted(GOOD))
def test_good_call_gives_known_answer(function):
    call, arguments, expected, _ = GOOD[function]
    result = call(**arguments)
    if isinstance(expected, tuple):
        assert len(result) == len(expected)
        for part, known in zip(result, expected):
            assert np.asarray(part) == pytest.approx(np.asarray(known), rel=1e-9, abs=1e-15)
    else:
        assert np.asarray(result) == pytest.approx(np.asarray(expected), rel=1e-9, abs=1e-15)


def test_decision_faults_good_call():
    faults = measure.decision_faults(DECIDED, 2, 0, 0, 16)
    assert sorted(faults) == ["missing", "repeated", "stray"]
    assert all(bits.size == 0 for bits in faults.values())
    assert measure.decision_faults(DECIDED, 1, 0, 0, 16)["missing"].tolist() == [1, 5, 9, 13]


@pytest.mark.parametrize("function, argument, how", BAD)
def test_bad_input_raises(function, argument, how):
    call, arguments, _, _ = GOOD[function]
    with pytest.raises(ValueError):
        call(**{**arguments, argument: spoil(arguments[argument], how)})


@pytest.mark.parametrize("function", [name for name in GOOD if "t" in GOOD[name][1]])
def test_unsorted_time_raises(function):
    call, arguments, _, _ = GOOD[function]
    time = TIME.copy()
    time[[50, 51]] = time[[51, 50]]
    with pytest.raises(ValueError):
        call(**{**arguments, "t": time})


@pytest.mark.parametrize("rx", [None, [CLOCK] * 7, [CLOCK] * 7 + [CLOCK[:-1]],
                                [CLOCK] * 7 + [spoil(CLOCK, "nan")], [CLOCK] * 7 + [[]]])
def test_word_bits_bad_rx_raises(rx):
    with pytest.raises(ValueError):
        measure.word_bits(TIME, rx, CLOCK, 0.35)


@pytest.mark.parametrize("function", [name for name in GOOD if "level" in GOOD[name][1]])
@pytest.mark.parametrize("level", [None, float("nan"), "0.35", [0.1, 0.2]])
def test_bad_level_raises(function, level):
    call, arguments, _, _ = GOOD[function]
    with pytest.raises(ValueError):
        call(**{**arguments, "level": level})


@pytest.mark.parametrize("function", ["path_decisions", "path_of_bits"])
@pytest.mark.parametrize("value", [None, 1.5, "0", True])
def test_bad_bit_index_raises(function, value):
    call, arguments, _, _ = GOOD[function]
    with pytest.raises(ValueError):
        call(**{**arguments, "first_bit": value})


@pytest.mark.parametrize("change", [dict(path=4), dict(path=-1), dict(first=16, last=16),
                                    dict(decided=[2, 6.5, 10, 14]), dict(first=None)])
def test_bad_decision_query_raises(change):
    with pytest.raises(ValueError):
        measure.path_decisions(**{**GOOD["path_decisions"][1], **change})
