from pathlib import Path

import numpy as np
from cocotb.triggers import Event, Timer
from cocotb.types import LogicArray

from model import plant as plant_model
from model.fine_dynamics import FineDynamics

import registers

DRIVE_DELAY_FS = 150_000                 # d200 changes after the clk200 edge, as the retimer's outputs do
CODE_MASK = 0x1F
RESET_CYCLES = 8
RELEASE_CYCLES = 8                       # the clk100 reset releases two clk100 edges after the clk200 one
WRITE_CYCLES = 4                         # two clk100 cycles, as the host holds a write
READ_CYCLES = 6                          # address captured on a clk100 rise, data loaded on the next
REQUEST_HOLD_CYCLES = 64                 # ring_req must fall again within this, or it is a held level
WORD_MID = 0x8000
WORD_LSB = 256                           # frequency word units in one fine code step
DYNAMICS = Path(__file__).with_name("fine_dynamics.txt")


def fine_dynamics(spec):
    """The fine DAC's kicks and toggled errors: the table a case names under "dynamics", else the DAC deck's
    table at the fast corner."""
    return FineDynamics.read(spec.get("dynamics") or DYNAMICS)


def femtoseconds(seconds):
    return max(1, round(seconds * 1e15))


def pack(decisions):
    return sum(bit << k for k, bit in enumerate(decisions))


def unsigned(handle, default):
    value = handle.value
    if not value.is_resolvable:
        return default
    return value.to_unsigned() if isinstance(value, LogicArray) else int(value)


class Waiter:
    def __init__(self, predicate, deadline_s):
        self.predicate = predicate
        self.deadline_s = deadline_s
        self.event = Event()
        self.met = False


class Bench:
    def __init__(self, dut, plant, trace_every=0):
        self.dut = dut
        self.plant = plant
        self.trace_every = trace_every
        self.trace = []

        self.coarse = 32
        self.fine = 128                  # the modulator's code of this ring period
        self.word = WORD_MID             # the frequency word driven to the modulator, its mean
        self.trim_word = None
        self.trims = np.full(plant_model.CHANNELS, plant_model.TRIM_MID)
        self.pending_d200 = 0

        self.status = registers.Status.unknown()
        self.reading = False
        self.waiters = []
        self.watchers = []
        self.cycles = 0

        self.ring_req_before = 0
        self.ring_req_high = 0
        self.longest_request_cycles = 0
        self.requests = 0
        self.requests_with_flag = 0
        self.code_changes = [(0.0, self.coarse, self.word)]
        self.word_moves = 0
        self.words = None
        self.state_log = [(0.0, -1, self.coarse, self.word)]
        self.quality_held = 0            # largest edge quality count of a window while a hold watches it
        self.quality_in_lock = 0         # and over the case's holds

    @property
    def mean_fine(self):
        """The fine code that the modulator's dither averages to."""
        return self.word / WORD_LSB

    # CLOCK AND DATA
    def read_codes(self):
        self.coarse = unsigned(self.dut.coarse, self.coarse)
        self.fine = unsigned(self.dut.fine, self.fine)
        self.word = unsigned(self.dut.fine_word, self.word)
        word = unsigned(self.dut.trim, self.trim_word)
        if word is not None and word != self.trim_word:
            self.trim_word = word
            self.trims = np.array([(word >> (5 * k)) & CODE_MASK for k in range(plant_model.CHANNELS)])

    async def clock(self):
        dut = self.dut
        while True:
            coarse, word = self.coarse, self.word
            self.read_codes()
            self.log_codes(coarse, word)
            period = self.plant.step(self.coarse, self.fine, self.trims)
            if period.stop_s:
                await Timer(femtoseconds(period.stop_s), "fs")

            half_fs = femtoseconds(period.period_s / 2)
            dut.clk200.value = 1
            await Timer(DRIVE_DELAY_FS, "fs")
            dut.d200.value = self.pending_d200
            dut.mode_flag.value = int(self.plant.mode_flag)
            self.pending_d200 = pack(period.decisions)
            await Timer(half_fs - DRIVE_DELAY_FS, "fs")
            dut.clk200.value = 0
            self.watch()
            await Timer(half_fs, "fs")

    def log_codes(self, coarse, word):
        # The fine code dithers every period and the votes move the word by one, so the log takes the
        # coarse code and whole-LSB moves of the word, and the single moves are only counted.
        self.word_moves += int(word != self.word)
        _, logged_coarse, logged_word = self.code_changes[-1]
        if self.coarse != logged_coarse or abs(self.word - logged_word) >= WORD_LSB:
            self.code_changes.append((self.plant.time_s, self.coarse, self.word))

    # MONITORS
    def watch(self):
        self.cycles += 1
        ring_req = unsigned(self.dut.ring_req, 0)
        if ring_req and not self.ring_req_before:
            self.requests += 1
            self.requests_with_flag += int(self.plant.mode_flag)
            self.plant.ring_request()
        self.ring_req_high = self.ring_req_high + 1 if ring_req else 0
        self.longest_request_cycles = max(self.longest_request_cycles, self.ring_req_high)
        self.ring_req_before = ring_req

        if not self.reading:
            self.status = registers.Status.decode(unsigned(self.dut.reg_rdata, None))
            if self.status.state != self.state_log[-1][1]:
                self.state_log.append((round(self.plant.time_s * 1e6, 3), self.status.state, self.coarse, self.word))

        # Words change on the clk200 edge that raises clk100, so each is read once, with clk100 low.
        if self.words is not None and not unsigned(self.dut.clk100, 1) and unsigned(self.dut.word_valid, 0):
            self.words.append(unsigned(self.dut.word, None))

        if self.trace_every and self.cycles % self.trace_every == 0:
            self.trace.append((self.plant.time_s, self.coarse, self.mean_fine, self.plant.transition_position_ui()))

        for watcher in list(self.watchers):
            if watcher(self):
                self.watchers.remove(watcher)
        for waiter in list(self.waiters):
            waiter.met = waiter.predicate(self)
            if waiter.met or self.plant.time_s >= waiter.deadline_s:
                self.waiters.remove(waiter)
                waiter.event.set()

    def watch_quality(self):
        """The edge quality count of the window in progress, with this word's samples added."""
        count = unsigned(self.dut.u_integral.quality_sum, None)
        if count is None:
            raise AssertionError("the edge quality count reads unknown")
        self.quality_held = max(self.quality_held, count)

    async def until(self, predicate, within_s):
        """True when predicate holds at a falling edge of clk200 before within_s has passed."""
        waiter = Waiter(predicate, self.plant.time_s + within_s)
        self.waiters.append(waiter)
        await waiter.event.wait()
        return waiter.met

    async def cycles_pass(self, count):
        target = self.cycles + count
        await self.until(lambda bench: bench.cycles >= target, float("inf"))

    async def time_passes(self, seconds):
        await self.until(lambda bench: False, seconds)

    # PINS
    async def assert_reset(self):
        # Reset reaches the codes before the first ring period, so no case starts from the last one's codes.
        dut = self.dut
        dut.rst_n.value = 0
        dut.idle.value = 1
        dut.clk200.value = 0
        dut.reg_we.value = 0
        dut.reg_wdata.value = 0
        dut.reg_addr.value = registers.STATUS
        await Timer(1, "ns")

    async def release_reset(self):
        await self.cycles_pass(RESET_CYCLES)
        self.dut.rst_n.value = 1
        self.plant.reset_released()
        await self.cycles_pass(RELEASE_CYCLES)

    def set_idle(self, idle):
        self.dut.idle.value = int(idle)
        self.plant.pattern = "idle" if idle else "training"

    async def write(self, address, value):
        self.reading = True
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_we.value = 1
        await self.cycles_pass(WRITE_CYCLES)
        self.dut.reg_we.value = 0
        self.dut.reg_addr.value = registers.STATUS
        await self.cycles_pass(READ_CYCLES)
        self.reading = False

    async def read(self, address):
        self.reading = True
        self.dut.reg_addr.value = address
        await self.cycles_pass(READ_CYCLES)
        value = unsigned(self.dut.reg_rdata, None)
        self.dut.reg_addr.value = registers.STATUS
        await self.cycles_pass(READ_CYCLES)
        self.reading = False
        if value is None:
            raise AssertionError(f"register {address} reads unknown")
        return value
