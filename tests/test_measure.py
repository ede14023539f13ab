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

JITTER_RISING = [5.0, 1.0, 3.0]  # ps, late
JITTER_FALLING = [-3.0, -1.0, -2.0]  # ps, early


def jittered_pad(centre):
    """0 to 0.4 V toggling every UI with 10 ps ramps, crossing 0.2 V at centre + n UI + jitter.

    Rising crossings come up to 5 ps late and falling ones up to 3 ps early, so the crossings
    spread over 8 ps and the eye is 1 - 8 ps / UI wide.
    """
    crossings = []
    for index in range(12):
        jitter = (JITTER_RISING if index % 2 == 0 else JITTER_FALLING)[(index // 2) % 3]
        crossings.append(centre + (index + 1) * UI + jitter * PS)
    points = [(0.0, 0.0)]
    level = 0.0
    for crossing in crossings:
        new = 0.4 - level
        points += [(crossing - 5 * PS, level), (crossing + 5 * PS, new)]
        level = new
    time = np.arange(0, 1100) * 0.9 * PS
    return time, pwl(points, time), crossings


def test_pad_eye_width_gap_inside():
    time, wave, _ = jittered_pad(0.0)
    width = measure.pad_eye_width(time, wave, 0.2, UI, 0.0)
    assert width == pytest.approx(1 - 8 * PS / UI, abs=1e-9)


def test_pad_eye_width_gap_across_wrap():
    time, wave, _ = jittered_pad(0.0)
    width = measure.pad_eye_width(time, wave, 0.2, UI, UI / 2)
    assert width == pytest.approx(1 - 8 * PS / UI, abs=1e-9)


def test_pad_eye_width_counts_both_senses():
    # rising crossings alone would spread over 4 ps, falling alone over 2 ps
    time, wave, _ = jittered_pad(0.0)
    assert measure.pad_eye_width(time, wave, 0.2, UI, 0.0) < 1 - 7 * PS / UI


def test_pad_eye_width_at_other_level():
    # 10 ps ramps of 0.4 V move a 0.3 V crossing 2.5 ps later on rising, earlier on falling
    time, wave, _ = jittered_pad(0.0)
    width = measure.pad_eye_width(time, wave, 0.3, UI, 0.0)
    assert width == pytest.approx(1 - 13 * PS / UI, abs=1e-9)


def test_pad_eye_width_without_crossing_raises():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        measure.pad_eye_width(time, np.full(101, 0.1), 0.2, UI, 0.0)
    with pytest.raises(ValueError):
        measure.pad_eye_width(time, np.linspace(0, 0.4, 101), 0.2, 0.0, 0.0)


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
CLOCK = square(TIME, 200 * PS, 100 * PS, 10 * PS, 20 * PS)

GOOD = {
    "edges": (measure.edges, dict(t=TIME, v=CLOCK, level=0.35)),
    "sample": (measure.sample, dict(t=TIME, v=CLOCK, times=[1e-10, 2e-10], level=0.35)),
    "word_bits": (measure.word_bits, dict(t=TIME, rx=[CLOCK] * 8, ck=CLOCK, level=0.35)),
    "compare": (measure.compare, dict(sent=[0, 1, 1], received=[1, 1, 0], offset=1)),
    "held_values": (measure.held_values,
                    dict(t=TIME, outp=CLOCK, outn=0 * CLOCK, sclk=CLOCK, level=0.35)),
    "held_eye": (measure.held_eye, dict(values=[0.1, -0.1], bits=[1, 0])),
    "worst_path": (measure.worst_path, dict(eyes=[0.1, 0.2])),
    "pad_eye_width": (measure.pad_eye_width, dict(t=TIME, v=CLOCK, level=0.35, ui=UI,
                                                  t_ref=0.0)),
    "energy_per_bit": (measure.energy_per_bit, dict(t=TIME, current=-CLOCK, voltage=CLOCK,
                                                    bits=8, t0=0.0, t1=1e-9)),
}
MATCHED = {"t", "v", "ck", "outp", "outn", "sclk", "current", "voltage", "values", "bits"}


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
       for function, (_, arguments) in GOOD.items()
       for argument, value in arguments.items()
       if argument != "rx" and np.ndim(value) == 1
       for how in ["missing", "empty", "nan", "garbled"]
       + (["short"] if argument in MATCHED else [])]


@pytest.mark.parametrize("function", sorted(GOOD))
def test_good_call_runs(function):
    call, arguments = GOOD[function]
    call(**arguments)


@pytest.mark.parametrize("function, argument, how", BAD)
def test_bad_input_raises(function, argument, how):
    call, arguments = GOOD[function]
    with pytest.raises(ValueError):
        call(**{**arguments, argument: spoil(arguments[argument], how)})


@pytest.mark.parametrize("function", [name for name in GOOD if "t" in GOOD[name][1]])
def test_unsorted_time_raises(function):
    call, arguments = GOOD[function]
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
    call, arguments = GOOD[function]
    with pytest.raises(ValueError):
        call(**{**arguments, "level": level})
