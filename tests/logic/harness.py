"""cocotb harness of slice_logic: clocks, register access and the lane stand-in driver."""

import json
import os
import tomllib
from pathlib import Path

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, FallingEdge, First, ReadOnly, RisingEdge, Timer

import lane_standin
from lane_standin import Lane, NOISE_MV, NOISE_SEED, bits_word, lane_activity

WORD_CLOCK_FS = 1_250_000
# static part of the read preamble, from divider release to the first strobe edge
STATIC_UI = 4
RESET_CLOCKS = 4
POLL_CLOCKS = 256

# register map
CONTROL, STATUS, TRIM0 = 0, 1, 2
DELAY_FULL, DELAY_HALF, ROTATION_FULL, ROTATION_HALF = 6, 7, 8, 9
SEGMENT, ERROR_COUNT, CHECKED_WORDS, WAKE_WORDS = 10, 11, 12, 13
BIAS_WAIT, DWELL_TIMEOUT, LOOP_TIMEOUT = 14, 15, 16

CAL_WAIT = 17
# control bits
CONTROL_CAL, CONTROL_LOCAL_CLOCK = 1 << 5, 1 << 6

# status bits
OFFSET_TIMEOUT, DELAY_FAIL, DELAY_TIMEOUT = 1 << 4, 1 << 5, 1 << 6
ROTATION_FAIL, ROTATION_TIMEOUT = 1 << 7, 1 << 8
BUSY, DONE, PASS, RUNNING = 1 << 9, 1 << 10, 1 << 11, 1 << 12


def preamble_words():
    return int(os.environ.get("LOGIC_PREAMBLE_WORDS", "2"))


def parameters_path(corner):
    """The file that the bench names, else the committed file of CORNER."""
    if os.environ.get("LOGIC_PARAMETERS"):
        return Path(os.environ["LOGIC_PARAMETERS"])
    return lane_standin.parameters_file(corner)


def parameters(corner):
    return lane_standin.load_parameters(corner, parameters_path(corner))


def has_corner(corner):
    """Whether CORNER has parameters.

    A file that the bench names comes from a lane run and holds only its own corner. A
    committed file that is missing fails when it is read, not here.
    """
    if not os.environ.get("LOGIC_PARAMETERS"):
        return True
    with open(parameters_path(corner), "rb") as handle:
        return corner in tomllib.load(handle)


class LaneDriver:
    """Drives rx_data, ck_rd2 and ck_rd4 as the demux would, burst by burst.

    A burst starts when divider_reset falls and ends when it rises, and cal and local_clock
    at its start set what runs (lane_standin.lane_activity). Without windows no clock runs
    and no word comes. With the pad at vref each path decides the sign of its offset, trim
    and noise, and with the pad idle every decision is the pad's last level. Otherwise path
    0's first window takes bit round(delay / UI) of the burst, and the word whose rx0 is
    that decision is launched on the second rising edge of ck_rd2. The local clock takes
    the strobe path's timing at the present code, which no calibration decision depends on.
    """

    def __init__(self, dut, values, offsets_mv=(0.0, 0.0, 0.0, 0.0), stuck=None,
                 strobe_stopped=False):
        self.dut = dut
        self.lanes = {half: Lane(values, half, offsets_mv, preamble_words()) for half in (0, 1)}
        self.stuck = stuck
        self.strobe_stopped = strobe_stopped
        self.noise = np.random.default_rng(NOISE_SEED).normal(0.0, NOISE_MV, 4096)
        self.noise_index = 0
        self.bursts = 0
        self.pad_level = 0
        # words launched with the pad at vref, carrying data, or idle
        self.words = {"vref": 0, "data": 0, "idle": 0}

    def set_offsets(self, offsets_mv):
        for lane in self.lanes.values():
            lane.offsets_mv = tuple(float(offset) for offset in offsets_mv)

    def set_fixed_delay(self, delay_ps):
        for lane in self.lanes.values():
            lane.parameters["fixed_delay_ps"] = float(delay_ps)

    def set_parameters(self, values):
        """Lane parameters of another corner, with the present offsets."""
        offsets = self.lanes[0].offsets_mv
        self.lanes = {half: Lane(values, half, offsets, preamble_words()) for half in (0, 1)}

    def set_closed_codes(self, codes):
        for lane in self.lanes.values():
            lane.closed = frozenset(codes)

    async def run(self):
        dut = self.dut
        dut.ck_rd2.value = 0
        dut.ck_rd4.value = 1
        dut.rx_data.value = 0
        while True:
            if int(dut.divider_reset.value) == 1:
                await FallingEdge(dut.divider_reset)
            await self.burst()

    async def burst(self):
        dut = self.dut
        self.bursts += 1
        windows, pad = lane_activity(int(dut.cal.value), int(dut.local_clock.value),
                                     self.strobe_stopped)
        lane = self.lanes[int(dut.half.value)]
        ui_fs = round(lane.ui_ps * 1000)
        if not windows:
            await RisingEdge(dut.divider_reset)
            return
        code = int(dut.delay_code.value)
        first_p0 = STATIC_UI * ui_fs + round(lane.delay_ps(code) * 1000)
        # ck_rd2 first rises with p3, 3 UI after p0
        wait = first_p0 + 3 * ui_fs
        if wait > 0:
            await First(Timer(wait, unit="fs"), RisingEdge(dut.divider_reset))
            if int(dut.divider_reset.value) == 1:
                return
        half_rate = Clock(dut.ck_rd2, 8 * ui_fs, unit="fs", impl="gpi")
        quarter_rate = Clock(dut.ck_rd4, 16 * ui_fs, unit="fs", impl="gpi")
        first_edge = get_sim_time("fs")
        half_rate.start(start_high=True)
        quarter_rate.start(start_high=False)
        dut.rx_data.value = 0
        while True:
            await First(RisingEdge(dut.ck_rd2), RisingEdge(dut.divider_reset))
            if int(dut.divider_reset.value) == 1:
                break
            # the first edge launches word -1, whose bits precede path 0's first decision
            word = round((get_sim_time("fs") - first_edge) / (8 * ui_fs)) - 1
            if word >= 0:
                dut.rx_data.value = self.word(lane, word, pad)
                self.words[pad] += 1
        half_rate.stop()
        quarter_rate.stop()
        dut.ck_rd2.value = 0
        dut.ck_rd4.value = 1

    def word(self, lane, word, pad):
        if self.stuck is not None:
            return 0xFF if self.stuck else 0x00
        if pad == "idle":
            return 0xFF if self.pad_level else 0x00
        if pad == "vref":
            signs = int(self.dut.trim_sign.value)
            codes = int(self.dut.trim_code.value)
            bits = []
            for index in range(8):
                path = index % 4
                noise = self.noise[self.noise_index % len(self.noise)]
                self.noise_index += 1
                bits.append(lane.cal_decision(path, (signs >> path) & 1,
                                              (codes >> (5 * path)) & 31, noise))
            return bits_word(bits)
        code = int(self.dut.delay_code.value)
        self.pad_level = lane.sent(lane.first_bit(code) + 8 * word + 7)
        return bits_word([lane.received(8 * word + index, code) for index in range(8)])


class Harness:
    def __init__(self, dut):
        self.dut = dut
        self.driver = None

    async def start(self, driver):
        dut = self.dut
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reset_n.value = 0
        Clock(dut.clock, WORD_CLOCK_FS, unit="fs", impl="gpi").start(start_high=False)
        await Timer(RESET_CLOCKS * WORD_CLOCK_FS + WORD_CLOCK_FS // 2, unit="fs")
        dut.reset_n.value = 1
        await self.clocks(RESET_CLOCKS)
        self.driver = driver
        cocotb.start_soon(driver.run())

    async def clocks(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clock)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clock)
        dut.reg_write.value = 1
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        await FallingEdge(dut.clock)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clock)
        dut.reg_address.value = address
        await FallingEdge(dut.clock)
        await FallingEdge(dut.clock)
        return int(dut.reg_read_data.value)

    async def control(self, idle=False, half=False, train=False, calibrate=False, clear=False,
                      cal=False, local_clock=False):
        await self.write(CONTROL, int(idle) | int(half) << 1 | int(train) << 2 |
                         int(calibrate) << 3 | int(clear) << 4 | int(cal) << 5 |
                         int(local_clock) << 6)

    async def wait_done(self, limit_clocks=400_000):
        """Status once training or calibration has ended. Fails past LIMIT_CLOCKS."""
        waited = 0
        while waited < limit_clocks:
            await Timer(POLL_CLOCKS * WORD_CLOCK_FS, unit="fs")
            waited += POLL_CLOCKS
            status = await self.read(STATUS)
            if status & DONE and not status & BUSY:
                return status, waited
        raise AssertionError(f"training still running after {limit_clocks} word clocks")

    async def trims(self):
        values = []
        for path in range(4):
            word = await self.read(TRIM0 + path)
            values.append(((word >> 5) & 1, word & 31))
        return values

    async def wake_latency(self, half, limit_clocks=1000):
        """Word clocks from the edge that writes idle = 0 to the first error-free word."""
        dut = self.dut
        await self.control(idle=False, half=half)
        count = 0
        while count < limit_clocks:
            await RisingEdge(dut.clock)
            count += 1
            await ReadOnly()
            if int(dut.word_checked.value) and not int(dut.word_error.value):
                return count
        raise AssertionError(f"no error-free word within {limit_clocks} word clocks")


class Record:
    """Checks of one case, kept to the end so every miss is reported."""

    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.misses = []

    def check(self, condition, message):
        if not condition:
            self.misses.append(message)
        return condition

    def save(self):
        folder = Path(os.environ.get("LOGIC_RESULTS", "."))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{self.name}.json").write_text(
            json.dumps({"figures": self.figures, "misses": self.misses}, indent=1))
        assert not self.misses, "; ".join(self.misses)


class CalibrationMonitor:
    """Word clocks from each rise of cal to the sequencer's first vote, and the pins' order.

    After each rise of cal it counts word clock edges up to the first that takes a vote
    (train_seq's vote, sampled mid-cycle before the edge). It notes a change of cal or
    local_clock while divider_reset is low, and a word clock at which the two differ.
    """

    def __init__(self, dut):
        self.dut = dut
        self.first_vote = []
        self.misses = []

    def start(self):
        cocotb.start_soon(self.votes())
        cocotb.start_soon(self.changes(self.dut.cal))
        cocotb.start_soon(self.changes(self.dut.local_clock))
        cocotb.start_soon(self.together())

    async def votes(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cal)
            clocks = 0
            while True:
                await FallingEdge(dut.clock)
                clocks += 1
                if not int(dut.cal.value):
                    self.misses.append(f"cal fell {clocks} word clocks after its rise, before any vote")
                    break
                if int(dut.sequencer.vote.value):
                    self.first_vote.append(clocks)
                    break

    async def changes(self, signal):
        while True:
            await Edge(signal)
            await ReadOnly()
            if not int(self.dut.divider_reset.value):
                self.misses.append(f"{signal._name} changed to {int(signal.value)} with the"
                                   f" dividers running at {get_sim_time('ns'):.2f} ns")

    async def together(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clock)
            if int(dut.cal.value) != int(dut.local_clock.value):
                self.misses.append(f"cal {int(dut.cal.value)} and local_clock"
                                   f" {int(dut.local_clock.value)} at {get_sim_time('ns'):.2f} ns")
                return


class SweepMonitor:
    """Records the delay-centring sweep from the sequencer's own signals.

    Sampled on the falling word clock edge, mid-cycle. A DELAY_MEASURE clock whose dwell
    ends gives the outcome, the DELAY_DECIDE clock that follows gives the code and the run
    registers' next values. The clock after the last code (DELAY_CENTRE) gives the widest
    run and the run to centre on, and the clock after that the chosen centre.
    """

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.widest = None
        self.centred = None
        self.chosen = None
        self.misses = []

    async def run(self):
        dut = self.dut
        sequencer = dut.sequencer
        outcome = None
        last = False
        while not last:
            await FallingEdge(dut.clock)
            if not int(sequencer.self_sync.value):
                continue
            if int(sequencer.measuring.value):
                if int(sequencer.dwell_passed.value):
                    outcome = "pass"
                elif int(sequencer.dwell_failed.value):
                    outcome = "fail"
                elif int(sequencer.dwell_expired.value) or int(sequencer.loop_expired.value):
                    outcome = "timeout"
                continue
            # DELAY_DECIDE
            code = int(sequencer.delay_code.value)
            good = int(sequencer.dwell_good.value)
            if outcome is None or good != (outcome == "pass"):
                self.misses.append(f"code {code}: dwell_good {good} after outcome {outcome}")
            self.rows.append({
                "code": code,
                "dwell": outcome or "none",
                "run_start": int(sequencer.run_start_next.value),
                "run_length": int(sequencer.run_length_next.value),
                "chosen": 0,
            })
            outcome = None
            last = code == 0xFF or int(sequencer.loop_expired.value)
        # DELAY_CENTRE, then the rotation search's first clock
        await FallingEdge(dut.clock)
        if int(sequencer.rotation_active.value):
            self.misses.append("the rotation search began without a centring clock")
        self.widest = (int(sequencer.best_start.value), int(sequencer.best_length.value))
        self.centred = (int(sequencer.centre_start.value), int(sequencer.centre_length.value))
        await FallingEdge(dut.clock)
        if not int(sequencer.rotation_active.value):
            self.misses.append("no rotation search after the centring clock")
        self.chosen = int(sequencer.delay_code.value)

    def mark_chosen(self):
        for row in self.rows:
            row["chosen"] = int(row["code"] == self.chosen)
