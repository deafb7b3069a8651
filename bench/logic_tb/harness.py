import functools
import heapq
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, Timer

from loop_model import Loop, load_parameters
from tables import DutyModel, check_band_polarity, window_flags

STEP_PS = 10000
COMPARATOR_DELAY_PS = 200
AVERAGE_TAU_S = 14e-9
CASE_LIMIT_US = 400
WINDOW_CYCLES = (64, 128, 576, None)

REGISTER = {"CTRL": 0, "STATUS": 1, "BAND": 2, "TRIM": 3, "ICP": 4, "COUNT": 5}
ENABLE, RESTART, MANUAL_BAND, MANUAL_TRIM, RELOCK = 1, 2, 4, 8, 16
LOCKED, LOSS_OF_LOCK, DRIFT, CAL_FAILED, FB_ABSENT, REF_ABSENT = 1, 2, 4, 8, 16, 32
STATE = {"IDLE": 0, "START": 1, "SEARCH": 2, "CLOSE": 3, "CORRECT": 4, "ACQUIRE": 5,
         "RUN": 6, "HOLD": 7, "PARK": 8, "FAIL": 9}


class CaseFailure(AssertionError):
    pass


def project_parameters():
    """model/typical.json, checked by the model's own loader."""
    path = Path(os.environ.get("LOGIC_PARAMS", Path(__file__).resolve().parents[2] / "model" / "typical.json"))
    return load_parameters(str(path))


class Record:
    def __init__(self, name):
        self.name = name
        self.passed = False
        self.unknown = 0
        self.notes = []
        self.problems = []

    def note(self, text):
        self.notes.append(text)
        cocotb.log.info("%s: %s", self.name, text)

    def check(self, condition, text):
        if not condition:
            self.problems.append(text)
            cocotb.log.error("%s: %s", self.name, text)
        return condition

    def save(self):
        path = os.environ.get("LOGIC_RECORDS")
        if not path:
            return
        entry = {"case": self.name, "passed": self.passed, "unknown": self.unknown,
                 "notes": self.notes, "problems": self.problems}
        with open(path, "a") as stream:
            stream.write(json.dumps(entry) + "\n")


def logic_case(function):
    """A cocotb test that keeps a record, fails on any failed check and counts unknown outputs."""

    @functools.wraps(function)
    async def run(dut):
        record = Record(function.__name__)
        base = int(dut.unknown_bits.value)
        try:
            await function(dut, record)
            record.unknown = int(dut.unknown_bits.value) - base
            record.check(record.unknown == 0, f"{record.unknown} unknown output bits at clock edges, "
                                              f"the first at {int(dut.first_unknown_ns.value)} ns")
            if record.problems:
                raise CaseFailure("; ".join(record.problems))
            record.passed = True
        except BaseException as problem:
            record.unknown = int(dut.unknown_bits.value) - base
            if not record.problems:
                record.problems.append(f"{type(problem).__name__}: {problem}")
            raise
        finally:
            record.save()

    return cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")(run)


class Bench:
    """The RTL with its loops closed around the loop model."""

    driver = None

    def __init__(self, dut, record, parameters, f_ref_hz=200e6, duty=None, fb_shift_ps=0):
        check_band_polarity(parameters)
        self.dut = dut
        self.record = record
        self.parameters = parameters
        self.f_ref_hz = f_ref_hz
        self.loop = Loop(parameters, f_ref_hz=f_ref_hz)
        self.duty = duty or DutyModel()
        self.fb_shift_ps = fb_shift_ps
        self.low_tap, self.high_tap = parameters["window_v"]
        self.origin_ps = 0
        self.release_ps = None
        self.levels = {"ref": 0, "fb": 0}
        self.average = self.duty.duty(32)
        self.last_decision_ps = None
        self.hi = 0
        self.windows = []
        self.states = []
        self.queue = []
        self.order = 0

    def now_ps(self):
        return int(get_sim_time(unit="ps"))

    async def sleep_until(self, moment_ps):
        delay = moment_ps - self.now_ps()
        if delay > 0:
            await Timer(delay, unit="ps")

    # inputs and reset
    async def begin(self, hold_ns=40, release_offset_ps=0, clocks_in_reset=True):
        dut = self.dut
        dut.rst_n.value = 0
        dut.vlow.value = 0
        dut.vhigh.value = 0
        dut.hi.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        dut.clk_ref100.value = 0
        dut.clk_fb100.value = 0
        if Bench.driver is not None:
            Bench.driver.cancel()
            Bench.driver = None
        await Timer(1, unit="ns")
        dut.watching.value = 1
        self.origin_ps = self.now_ps()
        if clocks_in_reset:
            Bench.driver = cocotb.start_soon(self.drive())
        await Timer(hold_ns * 1000 + release_offset_ps, unit="ps")
        dut.rst_n.value = 1
        self.release_ps = self.now_ps()
        if not clocks_in_reset:
            self.origin_ps = self.now_ps()
            Bench.driver = cocotb.start_soon(self.drive())

    def since_release_us(self):
        return (self.now_ps() - self.release_ps) * 1e-6

    # loop model
    def apply_outputs(self):
        view = int(self.dut.drive_view.value)
        self.loop.band = view & 0xF
        self.loop.icp = (view >> 4) & 0x3
        self.loop.preset = bool(view & 0x40)
        self.loop.enabled = bool(view & 0x80)

    def apply_window(self):
        vlow, vhigh = window_flags(self.loop.vtune, self.low_tap, self.high_tap)
        self.dut.vlow.value = vlow
        self.dut.vhigh.value = vhigh

    def push(self, moment_ps, kind):
        heapq.heappush(self.queue, (moment_ps, self.order, kind))
        self.order += 1

    def reference_rising(self, now):
        """Work of a rising clk_ref100 edge, on the values held just before it."""
        window = int(self.dut.window_view.value)
        state = (window >> 11) & 0xF
        if not self.states or self.states[-1][1] != state:
            self.states.append((now, state))
        if window >> 15:
            length = WINDOW_CYCLES[(window >> 9) & 0x3]
            self.windows.append((now, length, window & 0x1FF, state))

        # comparator decides on the averaged duty, its output follows after a delay
        view = int(self.dut.comparator_view.value)
        code = view & 0x3F
        chop = view >> 6
        if self.last_decision_ps is not None:
            elapsed = (now - self.last_decision_ps) * 1e-12
            self.average += (self.duty.duty(code) - self.average) * (1 - math.exp(-elapsed / AVERAGE_TAU_S))
        self.last_decision_ps = now
        answer = self.duty.answer(self.average, chop)
        if answer != self.hi:
            self.hi = answer
            self.push(now + COMPARATOR_DELAY_PS, "hi")

    async def drive(self):
        dut = self.dut
        while True:
            self.apply_outputs()
            until = self.loop.time + STEP_PS * 1e-12
            for moment, kind in self.loop.advance(until):
                shift = self.fb_shift_ps if kind == "fb" else 0
                self.push(self.origin_ps + round(moment * 1e12) + shift, kind)
            horizon = self.origin_ps + round(until * 1e12)
            while self.queue and self.queue[0][0] <= horizon:
                moment, _, kind = heapq.heappop(self.queue)
                await self.sleep_until(moment)
                if kind == "hi":
                    dut.hi.value = self.hi
                    continue
                self.levels[kind] ^= 1
                if kind == "ref":
                    if self.levels["ref"]:
                        self.reference_rising(moment)
                    dut.clk_ref100.value = self.levels["ref"]
                else:
                    dut.clk_fb100.value = self.levels["fb"]
            await self.sleep_until(horizon)
            self.apply_window()

    # register port
    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk_ref100)
        dut.reg_addr.value = REGISTER[name]
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_ref100)
        dut.reg_write.value = 0

    async def read(self, name):
        dut = self.dut
        await FallingEdge(dut.clk_ref100)
        dut.reg_addr.value = REGISTER[name]
        await FallingEdge(dut.clk_ref100)
        await FallingEdge(dut.clk_ref100)
        return int(dut.reg_rdata.value)

    # waiting
    async def wait_for(self, condition, limit_us):
        """Microseconds from now until condition() holds, or None past limit_us."""
        start = self.now_ps()
        while True:
            if condition():
                return (self.now_ps() - start) * 1e-6
            if self.now_ps() - start > limit_us * 1e6:
                return None
            await Timer(STEP_PS, unit="ps")

    async def hold(self, microseconds, watch=None):
        """Runs for a time; returns the first moment (us from now) that watch() is false, or None."""
        start = self.now_ps()
        while self.now_ps() - start < microseconds * 1e6:
            if watch is not None and not watch():
                return (self.now_ps() - start) * 1e-6
            await Timer(STEP_PS, unit="ps")
        return None

    def value(self, name):
        return int(getattr(self.dut, name).value)

    def state(self):
        return int(self.dut.ctrl.state.value)

    def timeline(self):
        """State changes as (microseconds after release, state name)."""
        names = {code: name for name, code in STATE.items()}
        return [((moment - self.release_ps) * 1e-6, names.get(state, str(state)))
                for moment, state in self.states if moment >= self.release_ps]

    async def lock(self, limit_us=15.0):
        """Microseconds from reset release to locked, or None."""
        elapsed = await self.wait_for(lambda: self.value("locked") == 1, limit_us - self.since_release_us())
        if elapsed is None:
            return None
        return self.since_release_us()
