# ==============================================================================
# bench.py            clocks, rings, registers and reset of the harness
# ==============================================================================

import json
import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from tb.ring import LANES, Ring

# Register map
SHARED = 0x100
TARGET = SHARED + 0
PERIOD = SHARED + 1
GRANT_TIMEOUT = SHARED + 2
CAL_TIMEOUT = SHARED + 3

CONTROL = 0
STATUS = 1
ERRORS = 2

PRBS_ENABLE = 1 << 0
RECAL_ENABLE = 1 << 1
CALIBRATE = 1 << 2

DONE = 1 << 0
FAIL = 1 << 1
GRANT_TIMED_OUT = 1 << 2
BUSY = 1 << 3
ALIGNED = 1 << 4
READY = 1 << 5
OVERFLOW = 1 << 6


def lane_address(lane, register):
    return (lane << 4) | register


def field(value, lane, width):
    return (value >> (width * lane)) & ((1 << width) - 1)


class Bench:
    """One run of the harness: clocks, ring models, sideband controls and reset."""

    def __init__(self, dut, ring_half, bit=1e-9, seed=1):
        self.dut = dut
        self.bit_ps = round(bit * 1e12)
        if not 100 <= self.bit_ps <= 4000:
            raise ValueError(f"bit time {bit!r} s is outside 100 ps to 4 ns")
        self.wclk_ps = 16 * self.bit_ps
        self.ring = Ring(ring_half)
        self.random = random.Random(seed)
        self.seed = seed
        self.trace = []
        self.release_ps = None
        self.codes_seen = [None] * LANES
        self.cal_rises = [0] * LANES

    # ---- start-up ----

    async def start(self, hold_wclk=8):
        await self.start_clocks(hold_wclk)
        await self.release()

    async def start_clocks(self, hold_wclk=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ringdiv.value = 0
        dut.grant_block.value = 0
        dut.grant_late.value = 0
        dut.grant_late_wclk.value = 0
        dut.source_enable.value = 0
        dut.window_miss.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0

        # Phases stay clear of txclk's edges so that no capture races its launch
        tx_period = 4 * self.bit_ps
        phases = 0
        latencies = 0
        for lane in range(LANES):
            phase = self.random.randrange(tx_period // 10, tx_period // 2 - tx_period // 10)
            phase += self.random.choice((0, tx_period // 2))
            phases |= phase << (16 * lane)
            latencies |= self.random.randrange(8, 40) << (6 * lane)
        dut.rx_phase_ps.value = phases
        dut.latency_bits.value = latencies

        self.wclk = Clock(dut.clk, self.wclk_ps, unit="ps")
        self.txclk = Clock(dut.tx_clk, 4 * self.bit_ps, unit="ps")
        self.wclk.start()
        self.txclk.start()

        await ClockCycles(dut.clk, hold_wclk)

    async def release(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")
        self.codes_seen = self.codes()
        self.ring.update(self.release_ps, 0, self.codes_seen)
        cocotb.start_soon(self._ring())
        cocotb.start_soon(self._trace())
        cocotb.start_soon(self._watch_cal())

    def stop(self):
        self.wclk.stop()
        self.txclk.stop()

    def now_wclk(self):
        return round((get_sim_time("ps") - self.release_ps) / self.wclk_ps)

    def codes(self):
        value = int(self.dut.code.value)
        return [field(value, lane, 5) for lane in range(LANES)]

    # ---- ring and trace ----

    def window_miss(self, codes):
        """Lanes whose decoder window at their code lies outside T/2 to T by 10 % of T."""
        low = 0.6 * self.bit_ps
        high = 0.9 * self.bit_ps
        misses = 0
        for lane in range(LANES):
            tau = self.ring.half[lane][codes[lane]]
            if not low <= tau <= high:
                misses |= 1 << lane
        return misses

    async def _ring(self):
        dut = self.dut
        while True:
            codes = self.codes()
            self.ring.update(get_sim_time("ps"), int(dut.cal.value), codes)
            dut.ringdiv.value = self.ring.levels
            dut.window_miss.value = self.window_miss(codes)
            triggers = [dut.cal.value_change, dut.code.value_change]
            wait = self.ring.time_to_next()
            if wait is not None:
                triggers.append(Timer(max(1, round(wait)), unit="ps"))
            await First(*triggers)

    async def _trace(self):
        dut = self.dut
        while True:
            await dut.code.value_change
            codes = self.codes()
            for lane in range(LANES):
                if codes[lane] != self.codes_seen[lane]:
                    self.trace.append([self.now_wclk(), lane, codes[lane]])
            self.codes_seen = codes

    async def _watch_cal(self):
        dut = self.dut
        before = int(dut.cal.value)
        while True:
            await dut.cal.value_change
            now = int(dut.cal.value)
            for lane in range(LANES):
                if (now >> lane) & 1 and not (before >> lane) & 1:
                    self.cal_rises[lane] += 1
            before = now

    # ---- registers ----

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_address.value = address
        await Timer(self.wclk_ps // 4, unit="ps")
        return int(dut.reg_read_data.value)

    async def status(self):
        return [await self.read(lane_address(lane, STATUS)) for lane in range(LANES)]

    async def errors(self):
        return [await self.read(lane_address(lane, ERRORS)) for lane in range(LANES)]

    async def control_all(self, value):
        for lane in range(LANES):
            await self.write(lane_address(lane, CONTROL), value)

    # ---- waits ----

    async def wclk_cycles(self, count):
        await ClockCycles(self.dut.clk, count)

    async def settle(self, limit_wclk):
        """Wait until every lane reports done or fail, at most limit_wclk.

        Returns the wclk from reset release at which each lane first reported,
        None where it never did.
        """
        dut = self.dut
        reported = [None] * LANES
        deadline = self.release_ps + limit_wclk * self.wclk_ps
        while True:
            flags = int(dut.cal_done.value) | int(dut.cal_fail.value)
            for lane in range(LANES):
                if reported[lane] is None and (flags >> lane) & 1:
                    reported[lane] = self.now_wclk()
            left = deadline - get_sim_time("ps")
            if all(r is not None for r in reported) or left <= 0:
                # Code and status change on the same edge, so read them half a wclk later
                await FallingEdge(dut.clk)
                return reported
            await First(dut.cal_done.value_change, dut.cal_fail.value_change,
                        Timer(round(left), unit="ps"))

    async def until(self, mask_signal, lanes, limit_wclk):
        """Wait until a 16-bit output is high on every listed lane, at most limit_wclk."""
        for _ in range(limit_wclk):
            value = int(mask_signal.value)
            if all((value >> lane) & 1 for lane in lanes):
                return True
            await RisingEdge(self.dut.clk)
        return False

    def flags(self, signal):
        value = int(signal.value)
        return [bool((value >> lane) & 1) for lane in range(LANES)]

    def lanes_of(self, signal, width=16):
        value = int(signal.value)
        return [field(value, lane, width) for lane in range(LANES)]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Checks:
    """Outcome of each check of a case, appended to the run's record file."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.path = os.environ.get("LOGIC_RECORD")
        self.failed = []

    def _write(self, entry):
        if self.path:
            with open(self.path, "a") as record:
                record.write(json.dumps(entry) + "\n")

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self._write({"case": self.case, "check": name, "ok": ok, "detail": str(detail)})
        if ok:
            self.dut._log.info("check %s: pass %s", name, detail)
        else:
            self.dut._log.error("check %s: FAIL %s", name, detail)
            self.failed.append(name)

    def figure(self, name, value):
        self._write({"case": self.case, "figure": name, "value": value})

    def finish(self):
        assert not self.failed, f"{self.case}: failed checks {', '.join(self.failed)}"
