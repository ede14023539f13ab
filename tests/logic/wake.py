"""Idle exit of slice_logic with stored codes, at 12.8 and 6.4 Gb/s, for the blocks bench."""

import os

import cocotb

from harness import (BIAS_WAIT, DELAY_FULL, DELAY_HALF, ROTATION_FULL, ROTATION_HALF, TRIM0,
                     WAKE_WORDS, Harness, LaneDriver, Record, parameters)

# unequal offsets as shares of the trim range, both signs
OFFSET_SHARES = (0.41, -0.27, 0.66, -0.12)
IDLE_CLOCKS = 8
RATES = {"full": False, "half": True}
# simulated time, far beyond two wakes of 1,000 word clocks
LIMIT_US = 20


def stored_codes(lane):
    """Delay code and rotation at which the stand-in passes, which training would store."""
    centre, rotation = lane.centre(), lane.rotation()
    if centre is None:
        raise AssertionError(f"the stand-in passes at no code ({'half' if lane.half else 'full'} rate)")
    return centre, rotation


def trims(lane):
    """(sign, code) that brings each path's offset nearest zero, as calibration stores it."""
    step = lane.parameters["trim_step_mv"]
    return [(int(offset > 0), min(31, round(abs(offset) / step))) for offset in lane.offsets_mv]


@cocotb.test(timeout_time=LIMIT_US, timeout_unit="us")
async def idle_exit(dut):
    record = Record("idle_exit")
    try:
        corner = os.environ["LOGIC_CORNER"]
        values = parameters(corner)
        offsets = tuple(share * values["trim_range_mv"] for share in OFFSET_SHARES)
        driver = LaneDriver(dut, values, offsets)
        harness = Harness(dut)
        await harness.start(driver)
        record.figures["bias_wait_words"] = await harness.read(BIAS_WAIT)

        # codes written through the register bus while idle
        written = {}
        for rate, half in RATES.items():
            delay, rotation = stored_codes(driver.lanes[int(half)])
            await harness.write(DELAY_HALF if half else DELAY_FULL, delay)
            await harness.write(ROTATION_HALF if half else ROTATION_FULL, rotation)
            written[rate] = (delay, rotation)
            record.figures[f"codes_{rate}"] = [delay, rotation]
        path_trims = trims(driver.lanes[0])
        for path, (sign, code) in enumerate(path_trims):
            await harness.write(TRIM0 + path, sign << 5 | code)
        record.figures["trims"] = path_trims

        for rate, half in RATES.items():
            await harness.control(idle=True, half=half)
            await harness.clocks(IDLE_CLOCKS)
            count = await harness.wake_latency(half)
            wake = await harness.read(WAKE_WORDS)
            record.figures[f"wake_{rate}_words"] = wake & 0xFF
            record.figures[f"wake_{rate}_count"] = count
            record.check(wake == (1 << 15) | count,
                         f"{rate} rate: wake register {wake:#06x}, bench count {count}")
            delay, rotation = written[rate]
            record.check(int(dut.delay_code.value) == delay,
                         f"{rate} rate: delay_code output {int(dut.delay_code.value)}, stored {delay}")
            stored = await harness.read(ROTATION_HALF if half else ROTATION_FULL)
            record.check(stored == rotation, f"{rate} rate: rotation reads {stored}, stored {rotation}")
        kept = await harness.trims()
        record.check(kept == path_trims, f"trims read {kept} after idle, stored {path_trims}")
    except Exception as error:
        record.misses.append(f"{type(error).__name__}: {error}")
        raise
    finally:
        record.save()
