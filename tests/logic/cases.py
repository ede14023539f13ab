"""Cases of the logic bench: training, calibration, failures, rotations and rate change."""

import os

import cocotb
from cocotb.triggers import Timer

from harness import (BUSY, CAL_WAIT, CHECKED_WORDS, CONTROL, DELAY_FAIL, DELAY_FULL,
                     DELAY_HALF, DELAY_TIMEOUT, DONE, ERROR_COUNT, OFFSET_TIMEOUT, PASS,
                     RUNNING, ROTATION_FAIL, ROTATION_FULL, ROTATION_HALF, ROTATION_TIMEOUT,
                     STATUS, WAKE_WORDS, WORD_CLOCK_FS, CalibrationMonitor, Harness,
                     LaneDriver, Record, SweepMonitor, has_corner, parameters)
from lane_standin import (CODES, NOISE_MV, UI_FULL_PS, Lane, calibration_verdicts,
                          drawn_offsets)
import sweep_trace

# seeds of the path offsets, drawn with a sigma of 15 mV
TRAIN_SEEDS = {"tt": 1, "ss": 2, "ff": 3}
BEYOND_SEED = 4
RECAL_SEEDS = (5, 6)
CASE_SEED = 1                    # rotations, runs, rate change and the calibration cases
DRAW_SEEDS = range(101, 117)     # offset_draws, at each corner
# the path placed beyond the trim range, and by how many steps
BEYOND_PATH, BEYOND_STEPS = 2, 2
# within this of the largest trim, noise decides between trimmed and flagged
NEAR_REACH_MV = 3 * NOISE_MV
CAL_WAIT_RESET = 64
CAL_WAIT_LONGER = 100
# words at vref that a calibration needs: seven steps of 16 words
CAL_WORDS = 7 * 16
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


def check_calibration(record, lane, status, trims, label=""):
    """Checks the flags and trims of one calibration. Returns the flags it should give."""
    misses, residuals, expected = calibration_verdicts(lane, status & 0xF, trims,
                                                       NEAR_REACH_MV)
    prefix = f"{label}: " if label else ""
    for miss in misses:
        record.check(False, prefix + miss)
    record.figures[f"{label or 'calibration'}_offsets_mv"] = [round(v, 3) for v in lane.offsets_mv]
    record.figures[f"{label or 'calibration'}_residuals_mv"] = residuals
    return expected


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
        driver = LaneDriver(dut, values, drawn_offsets(TRAIN_SEEDS[corner]))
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
        flags = check_calibration(record, lane, status, await harness.trims())
        record.check(bool(status & PASS) == (flags == 0),
                     f"status {status:#06x}, paths beyond the range {flags:04b}")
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
        path_offsets = list(drawn_offsets(BEYOND_SEED))
        driver = LaneDriver(dut, values, path_offsets)
        lane = driver.lanes[0]
        path_offsets[BEYOND_PATH] = lane.reach_mv() + BEYOND_STEPS * values["trim_step_mv"]
        driver.set_offsets(path_offsets)
        record.check(lane.beyond_range(BEYOND_PATH) and
                     not lane.near_reach(BEYOND_PATH, NEAR_REACH_MV),
                     f"path {BEYOND_PATH}'s offset is not clearly beyond the trim range")
        harness = Harness(dut)
        await harness.start(driver)
        status, delay, rotation = await train(harness, record)
        flags = check_calibration(record, lane, status, await harness.trims())
        record.check(flags == 1 << BEYOND_PATH and status & 0xF == flags,
                     f"path flags {status & 0xF:04b}, expected {1 << BEYOND_PATH:04b}")
        record.check(not status & PASS, "status shows a pass")
        record.check(not status & (DELAY_FAIL | ROTATION_FAIL), "delay or rotation flagged")
        check_codes(record, lane, delay, rotation)
    finally:
        record.save()


async def dead_lane_case(dut, name, stuck=None, strobe_stopped=False):
    record = Record(name)
    try:
        values = parameters("tt")
        driver = LaneDriver(dut, values, drawn_offsets(CASE_SEED), stuck=stuck,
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
        driver = LaneDriver(dut, values, drawn_offsets(CASE_SEED))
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
        driver = LaneDriver(dut, values, drawn_offsets(CASE_SEED))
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
        driver = LaneDriver(dut, values, drawn_offsets(RECAL_SEEDS[0]))
        driver.set_fixed_delay(fixed_delay_for(RECAL_ROTATION, values))
        harness = Harness(dut)
        await harness.start(driver)
        status, delay, rotation = await train(harness, record)
        record.check(status & PASS, f"first training: status {status:#06x}")
        check_calibration(record, driver.lanes[0], status, await harness.trims(), "training")
        record.check(rotation % 4 != 0, f"stored rotation {rotation} is a multiple of four")
        driver.set_offsets(drawn_offsets(RECAL_SEEDS[1]))
        await harness.control(idle=False, calibrate=True)
        status, _ = await harness.wait_done()
        record.figures["recalibration_status"] = status
        flags = check_calibration(record, driver.lanes[0], status, await harness.trims(),
                                  "recalibration")
        record.check(bool(status & PASS) == (flags == 0),
                     f"recalibration: status {status:#06x}, paths beyond the range {flags:04b}")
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
        driver = LaneDriver(dut, values, drawn_offsets(CASE_SEED))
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


async def wake_to_run(harness):
    """Idle exit and the run state, where a calibration request is taken."""
    await harness.control(idle=False)
    await harness.clocks(32)
    status = await harness.read(STATUS)
    if not status & RUNNING:
        raise AssertionError(f"no run state after idle exit: status {status:#06x}")


async def calibrate(harness, record, label):
    """Calibration alone from the run state. Returns the status and the stored trims."""
    await harness.control(idle=False, calibrate=True)
    status, clocks = await harness.wait_done()
    record.figures[f"{label}_status"] = status
    return status, await harness.trims()


@cocotb.test()
async def offset_draws(dut):
    record = Record("offset_draws")
    try:
        harness = Harness(dut)
        driver = LaneDriver(dut, parameters("tt"))
        await harness.start(driver)
        await wake_to_run(harness)
        paths = beyond = worst = 0
        for corner in ("tt", "ss", "ff"):
            driver.set_parameters(parameters(corner))
            for seed in DRAW_SEEDS:
                driver.set_offsets(drawn_offsets(seed))
                status, trims = await calibrate(harness, record, f"{corner}_seed{seed}")
                lane = driver.lanes[0]
                flags = check_calibration(record, lane, status, trims, f"{corner}_seed{seed}")
                record.check(status & 0xF == flags and not status & OFFSET_TIMEOUT,
                             f"{corner} seed {seed}: status {status:#06x}, expected flags"
                             f" {flags:04b}")
                paths += 4
                beyond += bin(flags).count("1")
                worst = max([worst] + [abs(lane.residual_mv(path, sign, code))
                                       for path, (sign, code) in enumerate(trims)
                                       if not flags >> path & 1])
        record.figures.update(paths=paths, paths_beyond_range=beyond,
                              worst_trimmed_residual_mv=round(worst, 3))
    finally:
        record.save()


@cocotb.test()
async def cal_wait(dut):
    record = Record("cal_wait")
    try:
        harness = Harness(dut)
        driver = LaneDriver(dut, parameters("tt"), drawn_offsets(CASE_SEED))
        await harness.start(driver)
        monitor = CalibrationMonitor(dut)
        monitor.start()
        wait = await harness.read(CAL_WAIT)
        record.figures["cal_wait_reset"] = wait
        record.check(wait == CAL_WAIT_RESET, f"CAL_WAIT resets to {wait}, not {CAL_WAIT_RESET}")
        await wake_to_run(harness)
        for index, label in enumerate(("reset", "longer")):
            if label == "longer":
                await harness.write(CAL_WAIT, CAL_WAIT_LONGER)
                wait = await harness.read(CAL_WAIT)
                record.check(wait == CAL_WAIT_LONGER, f"CAL_WAIT reads {wait} after a write")
            status, trims = await calibrate(harness, record, label)
            flags = check_calibration(record, driver.lanes[0], status, trims, label)
            record.check(status & 0xF == flags and not status & OFFSET_TIMEOUT,
                         f"{label}: status {status:#06x}")
            if len(monitor.first_vote) <= index:
                record.check(False, f"{label}: no vote after cal rose")
                continue
            clocks = monitor.first_vote[index]
            record.figures[f"{label}_cal_to_first_vote_words"] = clocks
            record.figures[f"{label}_cal_wait_words"] = wait
            record.check(clocks >= wait, f"{label}: first vote {clocks} word clocks after cal"
                         f" rose, CAL_WAIT {wait}")
        for miss in monitor.misses:
            record.check(False, miss)
        record.check(len(monitor.first_vote) == 2,
                     f"{len(monitor.first_vote)} rises of cal with a vote, not 2")
    finally:
        record.save()


@cocotb.test()
async def bring_up_controls(dut):
    record = Record("bring_up_controls")
    try:
        harness = Harness(dut)
        driver = LaneDriver(dut, parameters("tt"))
        await harness.start(driver)
        settings = ((False, False), (True, False), (False, True), (True, True), (False, False))
        seen = []
        for cal, local_clock in settings:
            await harness.control(idle=True, cal=cal, local_clock=local_clock)
            control = await harness.read(CONTROL)
            pins = (int(dut.cal.value), int(dut.local_clock.value))
            seen.append([control, *pins])
            expected = 1 | int(cal) << 5 | int(local_clock) << 6
            record.check(control == expected,
                         f"cal {int(cal)} local {int(local_clock)}: CONTROL reads {control:#06x},"
                         f" expected {expected:#06x}")
            record.check(pins == (int(cal), int(local_clock)),
                         f"cal {int(cal)} local {int(local_clock)}: pins {pins}")
        record.figures["control_cal_local"] = seen
        status = await harness.read(STATUS)
        record.check(not status & (BUSY | DONE), f"software's bits started the sequencer:"
                     f" status {status:#06x}")
    finally:
        record.save()


@cocotb.test()
async def calibration_idle_bus(dut):
    record = Record("calibration_idle_bus")
    try:
        harness = Harness(dut)
        driver = LaneDriver(dut, parameters("tt"), drawn_offsets(CASE_SEED))
        await harness.start(driver)
        await wake_to_run(harness)
        before = dict(driver.words)
        status, trims = await calibrate(harness, record, "calibration")
        words = {pad: driver.words[pad] - before[pad] for pad in before}
        record.figures.update(words_at_vref=words["vref"], words_idle=words["idle"],
                              offset_timeout=int(bool(status & OFFSET_TIMEOUT)),
                              path_flags=status & 0xF)
        flags = check_calibration(record, driver.lanes[0], status, trims)
        record.check(status & 0xF == flags, f"path flags {status & 0xF:04b}, expected {flags:04b}")
        record.check(not status & OFFSET_TIMEOUT, "calibration timed out")
        record.check(words["vref"] >= CAL_WORDS,
                     f"{words['vref']} words with the pad at vref, fewer than {CAL_WORDS}")
        record.check(words["idle"] == 0, f"{words['idle']} words on the idle pad")
    finally:
        record.save()
