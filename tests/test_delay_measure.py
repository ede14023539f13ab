import importlib.util
from pathlib import Path

import numpy as np
import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "delay.py"
SPEC = importlib.util.spec_from_file_location("delay_bench", PATH)
delay = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(delay)

PS = 1e-12
PERIOD = 156.25 * PS


def square(time, delay_time, high, period=PERIOD, edge=10 * PS):
    """Trapezoid clock from 0 to 1 with its first rise centred at delay_time."""
    phase = (time - delay_time + edge / 2) % period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high) / edge, 0, 1)
    return np.where(time < delay_time - edge / 2, 0.0, rising - falling)


TIME = np.arange(0, 800 * PS, 0.5 * PS)


def edges_of(wave):
    return delay.measure.edges(TIME, wave, 0.5, rising=True)


def periodic(first, count=8, period=PERIOD):
    return first + period * np.arange(count)


def test_chain_delay_sums_hops_beyond_a_period():
    hops = np.array([80, 70, 120, 35]) * PS
    starts = 100 * PS + np.concatenate([[0], np.cumsum(hops)])
    chain = [periodic(start) for start in starts]
    found = delay.chain_delay(chain, PERIOD, 0)
    assert found == pytest.approx(305 * PS, abs=1e-3 * PS)
    assert found > PERIOD


def test_chain_delay_ignores_a_pulse_lost_at_the_start():
    hops = np.array([80, 110, 60]) * PS
    starts = 100 * PS + np.concatenate([[0], np.cumsum(hops)])
    chain = [periodic(start) for start in starts]
    chain[-1] = chain[-1][1:]
    assert delay.chain_delay(chain, PERIOD, 0) == pytest.approx(250 * PS, abs=1e-3 * PS)


def test_chain_delay_order_of_nodes_matters():
    early, late = periodic(100 * PS), periodic(140 * PS)
    assert delay.chain_delay([early, late], PERIOD, 0) == pytest.approx(40 * PS)
    assert delay.chain_delay([late, early], PERIOD, 0) == pytest.approx(PERIOD - 40 * PS)


def test_chain_delay_needs_settled_periodic_edges():
    good = periodic(100 * PS)
    with pytest.raises(ValueError):
        delay.chain_delay([good], PERIOD, 0)
    with pytest.raises(ValueError):
        delay.chain_delay([good, good[:1]], PERIOD, 0)
    with pytest.raises(ValueError):
        delay.chain_delay([good, good + 30 * PS], PERIOD, good[-1])
    stalled = np.concatenate([good[:-1], [good[-1] + 60 * PS]])
    with pytest.raises(ValueError):
        delay.chain_delay([good, stalled], PERIOD, 0)
    with pytest.raises(ValueError):
        delay.chain_delay([good, good], np.nan, 0)


def test_lost_pulses_counts_pulses_that_never_arrive():
    launches = periodic(300 * PS, 4)
    arrivals = launches + 400 * PS
    startup = np.array([80 * PS])
    assert delay.lost_pulses(launches, np.concatenate([startup, arrivals]), 4) == 0
    assert delay.lost_pulses(launches, arrivals[1:], 4) == 1
    assert delay.lost_pulses(launches, arrivals[[0, 3]], 4) == 2
    assert delay.lost_pulses(launches, [], 4) == 4


def test_lost_pulses_fails_on_extra_edges_and_wrong_strobe():
    launches = periodic(300 * PS, 4)
    arrivals = launches + 400 * PS
    with pytest.raises(ValueError):
        delay.lost_pulses(launches, np.sort(np.concatenate([arrivals, [900 * PS]])), 4)
    with pytest.raises(ValueError):
        delay.lost_pulses(launches[:3], arrivals, 4)
    with pytest.raises(ValueError):
        delay.lost_pulses([], arrivals, 4)


def test_drift_finds_the_largest_excursion_before_stop():
    time = np.linspace(0, 400 * PS, 401)
    steady = np.full_like(time, 0.665)
    creeping = 0.5 + 2e-3 * time / (400 * PS)
    late = np.where(time > 300 * PS, 0.3, 0.0)
    assert delay.drift(time, [steady, late], 250 * PS) == pytest.approx(0, abs=1e-12)
    assert delay.drift(time, [steady, creeping, late], 200 * PS) == pytest.approx(1e-3, rel=1e-2)
    assert delay.drift(time, [creeping, steady], 200 * PS) == pytest.approx(1e-3, rel=1e-2)
    falling = 0.6 - 3e-3 * time / (400 * PS)
    assert delay.drift(time, [creeping, falling], 400 * PS) == pytest.approx(3e-3, rel=1e-2)
    with pytest.raises(ValueError):
        delay.drift(time, [], 200 * PS)
    with pytest.raises(ValueError):
        delay.drift(time, [steady[:10]], 200 * PS)


def test_first_high_is_the_first_pulse_after_start():
    wave = square(TIME, 200 * PS, 60 * PS)
    assert delay.first_high(TIME, wave, 0.5, 100 * PS) == pytest.approx(60 * PS, abs=0.5 * PS)
    short = np.where((TIME > 190 * PS) & (TIME < 240 * PS), 0.0, wave)
    short = np.where((TIME > 195 * PS) & (TIME < 225 * PS), 1.0, short)
    assert delay.first_high(TIME, short, 0.5, 100 * PS) == pytest.approx(30 * PS, abs=1 * PS)
    with pytest.raises(ValueError):
        delay.first_high(TIME, np.zeros_like(TIME), 0.5, 0)
    with pytest.raises(ValueError):
        delay.first_high(TIME, np.clip(TIME / (10 * PS), 0, 1), 0.5, 0)


def test_load_nodes_reads_the_line_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nnx load_other a b b nmos_lvt\n.ends other\n"
                       ".subckt delay_line vdd vss\nnswitch_t1 line_t1 unit1 load_t1_unit1 vss nmos_lvt\n"
                       "npass_t1 line_t1 unit1_n load_t1_unit1 vdd pmos_lvt\ncw load_c2_bit0 vss 1f\n.ends delay_line\n")
    assert delay.load_nodes(netlist) == ["load_c2_bit0", "load_t1_unit1"]
    netlist.write_text(".subckt delay_line vdd vss\nnx a b c d nmos_lvt\n.ends delay_line\n")
    with pytest.raises(ValueError):
        delay.load_nodes(netlist)
    netlist.write_text(".subckt other a\n.ends\n")
    with pytest.raises(ValueError):
        delay.load_nodes(netlist)


def test_load_nodes_follow_includes(tmp_path):
    (tmp_path / "line.sp").write_text(".subckt delay_line vdd vss\nnswitch line_t3 unit2 load_t3_unit2 vss nmos_lvt\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f".include {tmp_path / 'line.sp'}\n")
    assert delay.load_nodes(top) == ["load_t3_unit2"]
    top.write_text(".include line.sp\n")
    assert delay.load_nodes(top) == ["load_t3_unit2"]
    top.write_text(".include missing.sp\n")
    with pytest.raises(OSError):
        delay.load_nodes(top)


def test_strobe_sources_give_whole_pulses_then_hold():
    lines = delay.strobe_sources(200 * PS, PERIOD, 3)
    assert lines[0].startswith("vstrobe_t source_t 0 pwl(") and lines[1].startswith("vstrobe_c source_c 0 pwl(")
    values = lines[0][lines[0].index("(") + 1:-1].split()
    times = np.array([float(value) for value in values[0::2]])
    levels = values[1::2]
    # each edge starts at start plus half periods and ends EDGE later
    assert times[1::2] == pytest.approx(200 * PS + PERIOD / 2 * np.arange(6), abs=1e-3 * PS)
    assert times[2::2] - times[1::2] == pytest.approx(np.full(6, delay.EDGE), abs=1e-3 * PS)
    assert levels[2::2] == ["{vddq}", "0", "{vddq}", "0", "{vddq}", "0"]
    assert levels[0] == "0" and levels[-1] == "0"
    complement = lines[1][lines[1].index("(") + 1:-1].split()[1::2]
    assert complement[2::2] == ["0", "{vddq}", "0", "{vddq}", "0", "{vddq}"]
    assert complement[0] == "{vddq}"
    running = delay.strobe_sources(200 * PS, PERIOD)
    assert len(running) == 2 and "pulse(0 {vddq} 2e-10" in running[0]


def test_delays_near_skip_corrupt_edges():
    launches = 100 * PS + PERIOD * np.arange(5)
    wanted = np.array([200, 201, 203, 206, 209]) * PS
    arrivals = np.sort(np.concatenate([launches + wanted, [250 * PS + 2 * PERIOD]]))
    found = delay.delays_near(launches[[0, 3, 4]], arrivals, wanted[[0, 3, 4]] - 2 * PS, 10 * PS)
    assert found == pytest.approx(wanted[[0, 3, 4]], abs=1e-3 * PS)
    with pytest.raises(ValueError):
        delay.delays_near(launches, arrivals, wanted + 20 * PS, 10 * PS)
    with pytest.raises(ValueError):
        delay.delays_near(launches, [], wanted, 10 * PS)


def test_schedule_holds_binary_codes_one_period_and_carries_longer():
    launches, changes = delay.schedule(lambda code: 100 * PS + 0.8 * PS * code, PERIOD, 10 * PS)
    steps = np.diff(launches)
    assert launches[0] == delay.WARM_PERIODS
    assert np.all(steps[[c - 1 for c in range(1, 256) if c % 32]] == 1)
    carries = steps[[c - 1 for c in range(32, 256, 32)]]
    assert np.all(carries >= 2)
    for code in range(32, 256, 32):
        launch = delay.PREAMBLE + launches[code] * PERIOD + 10 * PS
        assert launch >= changes[code] + delay.SETTLE
        previous = delay.PREAMBLE + launches[code - 1] * PERIOD + 10 * PS + 100 * PS + 0.8 * PS * (code - 1)
        assert changes[code] > previous
    for code in (1, 100, 255):
        arrival = delay.PREAMBLE + launches[code] * PERIOD + 10 * PS + 100 * PS + 0.8 * PS * code
        assert arrival - changes[code] == pytest.approx(delay.FOLLOW * PERIOD)


def test_code_waves_levels():
    changes = np.arange(256) * 1e-9
    waves = delay.code_waves(changes, 0.7)
    bit0 = [float(x) for x in waves[0].split()]
    # bit 0 rises at code 1 and falls at code 2
    assert bit0[:2] == [0.0, 0.0]
    assert bit0[2:6] == pytest.approx([1e-9 - delay.EDGE / 2, 0, 1e-9 + delay.EDGE / 2, 0.7])
    bit7 = [float(x) for x in waves[7].split()]
    assert len(bit7) == 6
    assert bit7[4:] == pytest.approx([128e-9 + delay.EDGE / 2, 0.7])


def test_step_figures_linear():
    table = 100 * PS + 0.5 * PS * np.arange(256)
    figures = delay.step_figures(table)
    assert figures["step_max"] == pytest.approx(0.5 * PS)
    assert figures["step_min"] == pytest.approx(0.5 * PS)
    assert figures["monotonic"] == 1
    assert figures["range"] == pytest.approx(127.5 * PS)
    assert figures["delay0"] == pytest.approx(100 * PS)
    assert figures["carry_step"] == pytest.approx(0.5 * PS)


def test_step_figures_worst_carry_both_orders():
    steps = np.full(255, 0.5 * PS)
    steps[31] = 2.0 * PS
    steps[159] = 3.0 * PS
    figures = delay.step_figures(np.concatenate([[0.0], np.cumsum(steps)]))
    assert figures["carry_step"] == pytest.approx(3.0 * PS)
    assert figures["step_max"] == pytest.approx(3.0 * PS)
    steps[31], steps[159] = 3.0 * PS, 2.0 * PS
    figures = delay.step_figures(np.concatenate([[0.0], np.cumsum(steps)]))
    assert figures["carry_step"] == pytest.approx(3.0 * PS)


def test_step_figures_catch_a_reversal():
    steps = np.full(255, 0.5 * PS)
    steps[100] = -0.2 * PS
    figures = delay.step_figures(np.concatenate([[0.0], np.cumsum(steps)]))
    assert figures["monotonic"] == 0
    assert figures["step_min"] == pytest.approx(-0.2 * PS)
    steps[100] = 0.0
    assert delay.step_figures(np.concatenate([[0.0], np.cumsum(steps)]))["monotonic"] == 0


def test_step_figures_reject_bad_tables():
    with pytest.raises(ValueError):
        delay.step_figures([1.0, 2.0])
    table = 0.5 * PS * np.arange(256)
    table[7] = np.nan
    with pytest.raises(ValueError):
        delay.step_figures(table)


def test_duty_error_sign_and_size():
    long_high = square(TIME, 20 * PS, PERIOD / 2 + 3 * PS)
    short_high = square(TIME, 20 * PS, PERIOD / 2 - 2 * PS)
    assert delay.duty_error(TIME, long_high, 0.5, PERIOD, 0) == pytest.approx(3 * PS, abs=0.01 * PS)
    assert delay.duty_error(TIME, short_high, 0.5, PERIOD, 0) == pytest.approx(-2 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        delay.duty_error(TIME, np.zeros_like(TIME), 0.5, PERIOD, 0)


def test_worst_keeps_sign_in_both_orders():
    assert delay.worst([0.5, -2.0]) == pytest.approx(-2.0)
    assert delay.worst([-2.0, 0.5]) == pytest.approx(-2.0)
    assert delay.worst([3.0, -1.0]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        delay.worst([])
    with pytest.raises(ValueError):
        delay.worst([1.0, np.nan])


def test_average_power():
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, -1e-3, -3e-3)
    assert delay.average_power(time, [current], 0.7, 0, 1e-9) == pytest.approx(1.4e-3, rel=0.02)
    assert delay.average_power(time, [current, current], 0.7, 0.6e-9, 1e-9) == pytest.approx(4.2e-3)
    with pytest.raises(ValueError):
        delay.average_power(time, [current[:-1]], 0.7, 0, 1e-9)


def test_delays_near_refuse_a_shared_edge():
    launches = 100 * PS + PERIOD * np.arange(3)
    arrivals = np.array([300, 300 + 156.25, 300 + 2 * 156.25]) * PS
    estimates = np.array([200, 200, 200]) * PS
    assert delay.delays_near(launches, arrivals, estimates, 10 * PS) == pytest.approx(estimates)
    # a lost edge: the second launch would borrow the first launch's edge
    with pytest.raises(ValueError):
        delay.delays_near(launches[:2], arrivals[[0, 0]], np.array([200, 44]) * PS, 10 * PS)
    with pytest.raises(ValueError):
        delay.delays_near(launches, np.delete(arrivals, 1), estimates, PERIOD / 4)


def test_tail_periods_cover_the_longest_delay():
    assert delay.tail_periods(584.3 * PS, PERIOD) == 6
    assert delay.tail_periods(100 * PS, PERIOD) == 3
    assert delay.tail_periods(100 * PS, 2 * PERIOD) == 3
    assert delay.tail_periods(400 * PS, 2 * PERIOD) == 4
    for bad in (-5 * PS, 0.0, np.nan, None):
        with pytest.raises(ValueError):
            delay.tail_periods(bad, PERIOD)


def test_hop_delays_pair_each_output_edge_with_its_input():
    inputs = periodic(100 * PS, count=6)
    outputs = inputs + np.array([9, 9, 12, 7, 9.5, 9]) * PS
    found = delay.hop_delays(inputs, outputs, 0, PERIOD)
    assert found == pytest.approx(np.array([9, 9, 12, 7, 9.5, 9]) * PS)
    assert np.ptp(found) == pytest.approx(5 * PS)
    # only the settled output edges count
    settled = delay.hop_delays(inputs, outputs, outputs[3], PERIOD)
    assert settled == pytest.approx(np.array([7, 9.5, 9]) * PS)


def test_hop_delays_fail_on_a_lost_or_missing_input_edge():
    inputs = periodic(100 * PS, count=6)
    outputs = inputs + 10 * PS
    # an input edge missing: its output pairs with the edge a period back
    with pytest.raises(ValueError):
        delay.hop_delays(np.delete(inputs, 3), outputs, 0, PERIOD)
    # an output edge before any input edge
    with pytest.raises(ValueError):
        delay.hop_delays(inputs[1:], outputs, 0, PERIOD)
    with pytest.raises(ValueError):
        delay.hop_delays(inputs, outputs[:1], 0, PERIOD)
    with pytest.raises(ValueError):
        delay.hop_delays(inputs, outputs, 0, None)


def test_hop_delays_of_an_inverting_gate_keep_the_direction():
    clock = square(TIME, 60 * PS, PERIOD / 2 + 2 * PS)
    output = 1 - square(TIME, 60 * PS + 8 * PS, PERIOD / 2 + 1 * PS)
    rising_in = delay.measure.edges(TIME, clock, 0.5, rising=True)
    falling_out = delay.measure.edges(TIME, output, 0.5, rising=False)
    assert delay.hop_delays(rising_in, falling_out, 0, PERIOD) == pytest.approx(8 * PS, abs=0.01 * PS)
    falling_in = delay.measure.edges(TIME, clock, 0.5, rising=False)
    rising_out = delay.measure.edges(TIME, output, 0.5, rising=True)
    # the output's low pulse is 1 ps shorter than the input's high one, so its rise comes 7 ps late
    assert delay.hop_delays(falling_in, rising_out, 0, PERIOD) == pytest.approx(7 * PS, abs=0.01 * PS)


def test_local_sources_run_on_or_stop_after_their_pulses(monkeypatch):
    crossing = "\n".join(delay.local_sources(PERIOD, True))
    assert f"{delay.CROSSING_PERIODS * PERIOD}" in crossing
    assert "xlocal local_source lck supply_clock 0 phase_driver" in crossing
    assert "xlocal_b local_b_source lckb supply_clock 0 phase_driver" in crossing
    burst = [line for line in delay.local_sources(PERIOD, False) if line.startswith("vlocal ")][0]
    values = burst.split("pwl(")[1].rstrip(")").split()
    times, levels = np.array(values[0::2], dtype=float), values[1::2]
    assert levels[0] == "0" and levels[-1] in ("0", "0.0")
    rises = sum(1 for before, after in zip(levels, levels[1:]) if before in ("0", "0.0") and after == "{vdd}")
    assert rises == delay.LOCAL_PULSES
    assert times[-1] < delay.LOCAL_START + delay.LOCAL_PULSES * PERIOD
