"""Cases of the logic bench: training, failures, rotations, recalibration and rate change."""

import os

import cocotb
from cocotb.triggers import Timer

from harness import (BUSY, CHECKED_WORDS, CONTROL, DELAY_FAIL, DELAY_FULL, DELAY_HALF,
                     DELAY_TIMEOUT, DONE, ERROR_COUNT, PASS, ROTATION_FAIL,
                     ROTATION_FULL, ROTATION_HALF, ROTATION_TIMEOUT, WAKE_WORDS,
                     WORD_CLOCK_FS, Harness, LaneDriver, Record, SweepMonitor, has_corner,
                     parameters)
from lane_standin import CODES, UI_FULL_PS, Lane
import sweep_trace

# unequal offsets as shares of the trim range, both signs
OFFSET_SHARES = (0.38, -0.62, 0.15, -0.85)
RECAL_SHARES = (-0.71, 0.47, -0.22, 0.93)
# centre code of the widest run in the rotation case
ROTATION_CENTRE = 117
RECAL_ROTATION = 5               # not a multiple of four (S1)
# near-equal runs: run lengths in code order and the index of the run to centre on,
# for a centring tolerance of 4 codes
FIRST_RUN_CODE = 8
TWO_RUNS = (((80, 80), 0), ((80, 84), 0), ((84, 80), 0), ((80, 85), 1), ((85, 80), 0))
THREE_RUNS = (((55, 59, 63), 1), ((63, 59, 55), 0), ((59, 63, 55), 0), ((55, 63, 59), 1))
ERROR_FREE_CLOCKS = 128
OTHER_CORNER = {"ss": "ff", "ff": "ss"}


def fixed_delay_for(rotation, values):
    """Fixed delay that puts the widest run's centre at ROTATION_CENTRE and ROTATION."""
    return rotation * UI_FULL_PS - ROTATION_CENTRE * values["code_step_ps"]


def offsets(values, shares):
    return tuple(share * values["trim_range_mv"] for share in shares)


def check_trims(record, lane, trims, skip=()):
    step = lane.parameters["trim_step_mv"]
    for path, (sign, code) in enumerate(trims):
        residual = lane.residual_mv(path, sign, code)
        record.figures[f"residual_path{path}_mv"] = round(residual, 3)
        if path in skip:
            continue
        record.check(abs(residual) <= step,
                     f"path {path} offset {lane.offsets_mv[path]:.1f} mV left {residual:.2f} mV"
                     f" with sign {sign} code {code}")


async def train(harness, record, half=False):
    await harness.control(idle=False, half=half, train=True)
    status, clocks = await harness.wait_done()
    record.figures["status"] = status
    record.figures["training_word_clocks"] = clocks
    delay = await harness.read(DELAY_HALF if half else DELAY_FULL)
    rotation = await harness.read(ROTATION_HALF if half else ROTATION_FULL)
    return status, delay, rotation


def check_codes(record, lane, delay, rotation):
    centre, expected = lane.centre(), lane.rotation()
    record.figures.update(delay_code=delay, rotation=rotation, expected_delay_code=centre,
                          expected_rotation=expected)
    record.check(delay == centre, f"delay code {delay}, expected centre {centre}")
    record.check(rotation == expected, f"rotation {rotation}, expected {expected}")


async def error_free(harness, record, half, label):
    """Errors and checked words over a fixed run after training or wake."""
    await harness.control(idle=False, half=half, clear=True)
    await Timer(ERROR_FREE_CLOCKS * WORD_CLOCK_FS, unit="fs")
    errors = await harness.read(ERROR_COUNT)
    words = await harness.read(CHECKED_WORDS)
    record.figures[f"{label}_errors"] = errors
    record.figures[f"{label}_checked_words"] = words
    least = ERROR_FREE_CLOCKS // (4 if half else 2)
    record.check(errors == 0, f"{label}: {errors} bit errors")
    record.check(words >= least, f"{label}: {words} checked words, fewer than {least}")


def record_sweep(record, monitor, path, delay):
    """Writes the sweep trace and checks it against the sequencer's runs and choice."""
    monitor.mark_chosen()
    sweep_trace.write_trace(path, monitor.rows)
    record.figures.update(sweep_codes=len(monitor.rows), sweep_widest=monitor.widest,
                          sweep_centred=monitor.centred, sweep_chosen=monitor.chosen)
    for miss in monitor.misses + sweep_trace.trace_misses(
            monitor.rows, monitor.widest, monitor.centred, monitor.chosen):
        record.check(False, f"sweep trace: {miss}")
    record.check(monitor.chosen == delay,
                 f"sweep trace: sequencer chose {monitor.chosen}, register holds {delay}")


async def training_case(dut, corner):
    record = Record(f"train_{corner}")
    try:
        values = parameters(corner)
        driver = LaneDriver(dut, values, offsets(values, OFFSET_SHARES))
        harness = Harness(dut)
        await harness.start(driver)
        # sweep trace only when the bench asks for one
        trace = os.environ.get("LOGIC_TRACE")
        if trace:
            monitor = SweepMonitor(dut)
            cocotb.start_soon(monitor.run())
        status, delay, rotation = await train(harness, record)
        lane = driver.lanes[0]
        if trace:
            record_sweep(record, monitor, trace, delay)
        record.check(status & PASS, f"status {status:#06x} is not a pass")
        check_trims(record, lane, await harness.trims())
        check_codes(record, lane, delay, rotation)
        # the slow and fast insertion delays put path 0 on different bits
        if corner in OTHER_CORNER and not has_corner(OTHER_CORNER[corner]):
            record.figures["other_corner_rotation"] = "not compared: the parameter file holds one corner"
        elif corner in OTHER_CORNER:
            other = Lane(parameters(OTHER_CORNER[corner])).rotation()
            record.figures["other_corner_rotation"] = other
            record.check(rotation != other,
                         f"rotation {rotation} equals the {OTHER_CORNER[corner]} rotation")
        await error_free(harness, record, False, "after_training")
    finally:
        record.save()


@cocotb.test()
async def train_tt(dut):
    await training_case(dut, "tt")


@cocotb.test()
async def train_ss(dut):
    await training_case(dut, "ss")


@cocotb.test()
async def train_ff(dut):
    await training_case(dut, "ff")


@cocotb.test()
async def offset_beyond_range(dut):
    record = Record("offset_beyond_range")
    try:
        values = parameters("tt")
        beyond = 33 * values["trim_step_mv"]
        path_offsets = list(offsets(values, OFFSET_SHARES))
        path_offsets[2] = beyond
        driver = LaneDriver(dut, values, path_offsets)
        lane = driver.lanes[0]
        record.check(lane.beyond_range(2), "path 2's offset is not beyond the trim range")
        harness = Harness(dut)
        await harness.start(driver)
        status, delay, rotation = await train(harness, record)
        record.check(status & 0xF == 0b0100, f"path flags {status & 0xF:04b}, expected 0100")
        record.check(not status & PASS, "status shows a pass")
        record.check(not status & (DELAY_FAIL | ROTATION_FAIL), "delay or rotation flagged")
        check_trims(record, lane, await harness.trims(), skip=(2,))
        check_codes(record, lane, delay, rotation)
    finally:
        record.save()


async def dead_lane_case(dut, name, stuck=None, strobe_stopped=False):
    record = Record(name)
    try:
        values = parameters("tt")
        driver = LaneDriver(dut, values, offsets(values, OFFSET_SHARES), stuck=stuck,
                            strobe_stopped=strobe_stopped)
        harness = Harness(dut)
        await harness.start(driver)
        status, _, _ = await train(harness, record)
        expected = DELAY_FAIL | DELAY_TIMEOUT | ROTATION_FAIL | ROTATION_TIMEOUT
        record.check(status & DONE and not status & BUSY, f"status {status:#06x}: not ended")
        record.check(not status & PASS, f"status {status:#06x} shows a pass")
        record.check(status & expected == expected,
                     f"status {status:#06x}: delay and rotation not both failed by time-out")
        if stuck is not None:
            record.check(status & 0xF == 0xF, f"path flags {status & 0xF:04b} with the pad stuck")
        else:
            record.check(status & 0xF == 0, f"path flags {status & 0xF:04b} with a local clock")
        await harness.control(idle=False, clear=True)
        await Timer(ERROR_FREE_CLOCKS * WORD_CLOCK_FS, unit="fs")
        words = await harness.read(CHECKED_WORDS)
        record.figures["checked_words"] = words
        record.check(words == 0, f"{words} words checked on a dead lane")
    finally:
        record.save()


@cocotb.test()
async def pad_stuck_low(dut):
    await dead_lane_case(dut, "pad_stuck_low", stuck=0)


@cocotb.test()
async def pad_stuck_high(dut):
    await dead_lane_case(dut, "pad_stuck_high", stuck=1)


@cocotb.test()
async def strobe_stopped(dut):
    await dead_lane_case(dut, "strobe_stopped", strobe_stopped=True)


@cocotb.test()
async def all_rotations(dut):
    record = Record("all_rotations")
    try:
        values = parameters("tt")
        driver = LaneDriver(dut, values, offsets(values, OFFSET_SHARES))
        harness = Harness(dut)
        await harness.start(driver)
        found = []
        for target in range(16):
            fixed = fixed_delay_for(target, values)
            driver.set_fixed_delay(fixed)
            lane = driver.lanes[0]
            record.check(lane.rotation() == target,
                         f"fixed delay {fixed:.1f} ps gives rotation {lane.rotation()} on the"
                         f" stand-in, not {target}")
            status, delay, rotation = await train(harness, record)
            found.append(rotation)
            record.check(status & PASS, f"rotation {target}: status {status:#06x}")
            record.check(rotation == target, f"rotation {rotation} found for {target}")
            record.check(delay == lane.centre(),
                         f"rotation {target}: delay code {delay}, centre {lane.centre()}")
        record.figures["rotations_found"] = found
        record.figures["distinct_rotations"] = len(set(found))
    finally:
        record.save()


def fixed_delay_first_run(values):
    """Fixed delay that opens the eye at FIRST_RUN_CODE, half a code inside its edge."""
    bits = round(values["fixed_delay_ps"] / UI_FULL_PS)
    return ((bits - values["eye_width_ui"] / 2) * UI_FULL_PS
            + (0.5 - FIRST_RUN_CODE) * values["code_step_ps"])


def inner_runs(runs):
    """The runs that touch neither end of the sweep."""
    return [run for run in runs if run[0] > 0 and run[0] + run[1] < CODES]


def carve_runs(lane, lengths):
    """Closed codes that cut the runs inside the sweep to LENGTHS, each from its top end."""
    closed = set()
    for (start, length), kept in zip(inner_runs(lane.runs()), lengths):
        closed.update(range(start + kept, start + length))
    return closed


async def run_choice_case(dut, name, corner, scenarios):
    """Trains on each set of carved runs and expects the given run's centre and rotation."""
    record = Record(name)
    try:
        tolerance = int(dut.sequencer.CENTRE_TOLERANCE.value)
        record.check(tolerance == sweep_trace.CENTRE_TOLERANCE,
                     f"train_seq's tolerance is {tolerance}, the trace's"
                     f" {sweep_trace.CENTRE_TOLERANCE}")
        values = parameters(corner)
        driver = LaneDriver(dut, values, offsets(values, OFFSET_SHARES))
        driver.set_fixed_delay(fixed_delay_first_run(values))
        harness = Harness(dut)
        await harness.start(driver)
        found = []
        for lengths, index in scenarios:
            label = "+".join(str(length) for length in lengths)
            lane = driver.lanes[0]
            driver.set_closed_codes(())
            driver.set_closed_codes(carve_runs(lane, lengths))
            runs = lane.runs()
            inner = inner_runs(runs)
            ends = [run[1] for run in runs if run not in inner]
            record.check([length for _, length in inner] == list(lengths),
                         f"{label}: the stand-in's runs are {runs}")
            record.check(all(length < min(lengths) - tolerance for length in ends),
                         f"{label}: runs at the sweep's ends of {ends} codes")
            if len(inner) != len(lengths):
                continue
            start, length = inner[index]
            centre = start + (length - 1) // 2
            expected = lane.first_bit(centre) % 16
            others = {lane.first_bit(sweep_trace.centre(run)) % 16 for run in inner} - {expected}
            record.check(lane.centre() == centre,
                         f"{label}: the stand-in centres on {lane.centre()}, not {centre}")
            record.check(len(others) == len(inner) - 1,
                         f"{label}: the runs do not each give their own rotation")
            status, delay, rotation = await train(harness, record)
            found.append((delay, rotation))
            record.check(status & PASS, f"{label}: status {status:#06x}")
            record.check(delay == centre, f"{label}: delay code {delay}, expected {centre}")
            record.check(rotation == expected,
                         f"{label}: rotation {rotation}, expected {expected}")
        record.figures["codes_found"] = found
    finally:
        record.save()


@cocotb.test()
async def two_runs_one_ui_apart(dut):
    await run_choice_case(dut, "two_runs_one_ui_apart", "tt", TWO_RUNS)


@cocotb.test()
async def three_runs_out_of_order(dut):
    await run_choice_case(dut, "three_runs_out_of_order", "ss", THREE_RUNS)


@cocotb.test()
async def recalibration_rotation(dut):
    record = Record("recalibration_rotation")
    try:
        values = parameters("tt")
        driver = LaneDriver(dut, values, offsets(values, OFFSET_SHARES))
        driver.set_fixed_delay(fixed_delay_for(RECAL_ROTATION, values))
        harness = Harness(dut)
        await harness.start(driver)
        status, delay, rotation = await train(harness, record)
        record.check(status & PASS, f"first training: status {status:#06x}")
        record.check(rotation % 4 != 0, f"stored rotation {rotation} is a multiple of four")
        driver.set_offsets(offsets(values, RECAL_SHARES))
        await harness.control(idle=False, calibrate=True)
        status, _ = await harness.wait_done()
        record.figures["recalibration_status"] = status
        record.check(status & PASS, f"recalibration: status {status:#06x}")
        check_trims(record, driver.lanes[0], await harness.trims())
        record.check(await harness.read(ROTATION_FULL) == rotation, "rotation changed")
        record.check(await harness.read(DELAY_FULL) == delay, "delay code changed")
        await error_free(harness, record, False, "after_recalibration")
    finally:
        record.save()


@cocotb.test()
async def rate_change(dut):
    record = Record("rate_change")
    try:
        values = parameters("tt")
        driver = LaneDriver(dut, values, offsets(values, OFFSET_SHARES))
        harness = Harness(dut)
        await harness.start(driver)
        trained = {}
        for half in (False, True):
            await harness.control(idle=True, half=half)
            await harness.clocks(8)
            status, delay, rotation = await train(harness, record, half)
            record.check(status & PASS, f"training at half={half}: status {status:#06x}")
            check_codes(record, driver.lanes[int(half)], delay, rotation)
            trained[half] = (delay, rotation)
        record.figures["codes_full"] = trained[False]
        record.figures["codes_half"] = trained[True]
        latencies = []
        for step, half in enumerate((False, True, False)):
            label = f"wake{step}_{'half' if half else 'full'}"
            await harness.control(idle=True, half=half)
            await harness.clocks(8)
            latency = await harness.wake_latency(half)
            latencies.append(latency)
            record.figures[f"{label}_latency_words"] = latency
            wake = await harness.read(WAKE_WORDS)
            record.check(wake == (1 << 15) | latency,
                         f"{label}: wake register {wake:#06x}, bench count {latency}")
            delay = await harness.read(DELAY_HALF if half else DELAY_FULL)
            rotation = await harness.read(ROTATION_HALF if half else ROTATION_FULL)
            record.check((delay, rotation) == trained[half],
                         f"{label}: codes {(delay, rotation)}, trained {trained[half]}")
            record.check(int(dut.delay_code.value) == trained[half][0],
                         f"{label}: delay_code output {int(dut.delay_code.value)}")
            await error_free(harness, record, half, label)
        record.figures["wake_latency_words"] = max(latencies)
        control = await harness.read(CONTROL)
        record.check(control == 0, f"control reads {control:#06x} at the end")
    finally:
        record.save()
