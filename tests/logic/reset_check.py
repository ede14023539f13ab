"""Reset test: no output of slice_logic is X or Z after reset, in idle and through training."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import RESET_CLOCKS, WORD_CLOCK_FS, LaneDriver, parameters

IDLE_CLOCKS = 16
RUN_CLOCKS = 2000
# calibration's pins, low after reset and raised together through calibration
CALIBRATION_PINS = ("cal", "local_clock")


def outputs(dut):
    names = os.environ.get("LOGIC_OUTPUTS", "").split()
    if not names:
        raise AssertionError("LOGIC_OUTPUTS names no output")
    return [(name, getattr(dut, name)) for name in names]


async def unknown_outputs(dut, handles, clocks, high=None):
    """Names of outputs that were X or Z after any of CLOCKS word clock edges.

    HIGH, a set, gains the calibration pins seen high.
    """
    bad = set()
    for _ in range(clocks):
        await RisingEdge(dut.clock)
        await ReadOnly()
        bad.update(name for name, handle in handles if not handle.value.is_resolvable)
        if high is not None:
            high.update(name for name in CALIBRATION_PINS
                        if getattr(dut, name).value.is_resolvable and int(getattr(dut, name).value))
    return sorted(bad)


@cocotb.test()
async def reset_outputs(dut):
    handles = outputs(dut)
    names = [name for name, _ in handles]
    missing = [name for name in CALIBRATION_PINS if name not in names]
    assert not missing, f"no output {' '.join(missing)} in {' '.join(names)}"
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.rx_data.value = 0
    dut.ck_rd2.value = 0
    dut.ck_rd4.value = 1
    dut.reset_n.value = 0
    Clock(dut.clock, WORD_CLOCK_FS, unit="fs", impl="gpi").start(start_high=False)
    await Timer(RESET_CLOCKS * WORD_CLOCK_FS + WORD_CLOCK_FS // 2, unit="fs")
    dut.reset_n.value = 1

    # idle after reset, no demux clocks
    high = set()
    bad = await unknown_outputs(dut, handles, IDLE_CLOCKS, high)
    assert not bad, f"unknown after reset: {' '.join(bad)}"
    assert not high, f"high in idle after reset: {' '.join(sorted(high))}"

    # idle exit and training with the lane stand-in running
    values = parameters("tt")
    driver = LaneDriver(dut, values)
    await FallingEdge(dut.clock)
    cocotb.start_soon(driver.run())
    dut.reg_write.value = 1
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0b100
    await FallingEdge(dut.clock)
    dut.reg_write.value = 0
    bad = await unknown_outputs(dut, handles, RUN_CLOCKS, high)
    assert not bad, f"unknown after idle exit: {' '.join(bad)}"
    assert driver.bursts > 0, "the dividers were never released"
    assert high == set(CALIBRATION_PINS), f"only {' '.join(sorted(high))} rose in calibration"
