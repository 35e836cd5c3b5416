"""Logic bench harness: reference, APB, plant and case results."""
import json
import os
import time
import traceback
from pathlib import Path

from cocotb.triggers import Timer, ValueChange
from cocotb.utils import get_sim_time

from model.parameters import corner_file, load
from plant_hookup import Plant, unpack

TEMPERATURE = {"tt": 25.0, "ss_hot": 125.0, "ff_cold": -40.0}

# Register addresses
CTRL, RATIO, NORM_TYP, GAINS, WINDOWS, MANUAL, MANUAL_NORM, STATUS, READOUT, READOUT_NORM = range(0, 0x28, 4)
WAIT_LIMIT = 256


class CheckFailed(AssertionError):
    pass


class Case:
    """One named result: checks that fail are collected, and the case prints its verdict."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.failed = []
        self.passed = []
        self.notes = []
        self.start = time.process_time()

    def check(self, condition, text):
        (self.passed if condition else self.failed).append(text)
        if not condition:
            self.log.warning(f"{self.name}: check failed: {text}")
        return bool(condition)

    def note(self, text):
        self.notes.append(text)

    def finish(self, error=None):
        status = "error" if error else ("fail" if self.failed else "pass")
        shown = [error] if error else self.failed + self.notes
        detail = f"{len(self.passed)} checks passed, {len(self.failed)} failed; " + "; ".join(shown)
        record = {"case": self.name, "status": status, "detail": detail, "passed": self.passed,
                  "cpu_s": round(time.process_time() - self.start, 1)}
        path = os.environ.get("LOGIC_BENCH_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps(record) + "\n")
        self.log.info(f"case {self.name}: {status}: {detail}")
        return status


class Bench:
    """The logic inside the bench top, with the model plant closing its loops."""

    def __init__(self, dut, corner="tt", temperature=None, divider_phase=0.0, params=None, noise_seed=None):
        self.dut = dut
        self.corner = corner
        self.params = params if params is not None else load_corner(corner)
        self.temperature = TEMPERATURE[corner] if temperature is None else temperature
        self.plant = Plant(self.params, self.temperature, divider_phase=divider_phase, noise_seed=noise_seed)
        self.history = []
        self.waits = 0
        self.keep = 4096
        self.cycles = 0
        self.watchers = []
        self.word = None
        self.chr_bit = None
        self.wake, self.observed, self.edge_plan = dut.wake, dut.observed, dut.edge_plan
        self.word_next, self.chr_line = dut.word_next, dut.chr_bit
        self.log = dut._log

    # Reset and run
    async def reset(self, cycles=4, bus_cycles=1):
        """Power-on reset: both resets asserted, the bus's released after bus_cycles and the PLL's after cycles."""
        self.dut.rst_n.value = 0
        self.dut.presetn.value = 0
        for signal in (self.dut.psel, self.dut.penable, self.dut.pwrite):
            signal.value = 0
        await self.run(bus_cycles)
        self.dut.presetn.value = 1
        await self.run(cycles - bus_cycles)
        self.dut.rst_n.value = 1
        self.released = self.cycles

    def pulse_pll_reset(self, cycles):
        """Assert rst_n alone now and release it after cycles whole cycles, even inside a transfer's wait states."""
        self.dut.rst_n.value = 0
        asserted = self.cycles

        def release(record):
            if self.cycles == asserted + cycles:
                self.dut.rst_n.value = 1
                self.released = self.cycles
                self.watchers.remove(release)

        self.watchers.append(release)
        return asserted

    async def step(self):
        dut = self.dut
        await ValueChange(self.wake)
        outputs = unpack(self.observed.value.to_unsigned())
        if self.plant.index == 0:
            self.plant.level = int(dut.div_clk.value)
        (word, chr_bit, edge_plan, jump), record = self.plant.cycle(get_sim_time("sec"), outputs)
        self.edge_plan.value = edge_plan
        if word != self.word:
            self.word_next.value = self.word = word
        if chr_bit != self.chr_bit:
            self.chr_line.value = self.chr_bit = chr_bit
        if jump is not None:
            dut.jump.value = jump
        self.history.append(record)
        if len(self.history) > 2 * self.keep:
            del self.history[:-self.keep]
        self.cycles += 1
        for watcher in self.watchers:
            watcher(record)
        return record

    async def run(self, cycles, until=None):
        """Run whole cycles; stop early at the first whose record meets until, and return it."""
        for _ in range(cycles):
            record = await self.step()
            if until is not None and until(record):
                return record
        return None

    def since_release(self, record=None):
        return (record.index if record else self.cycles) - self.released

    # APB3 on ref_clk, driven just after falling edges
    async def transfer(self, address, data=None):
        """One transfer; its wait states are left in self.waits."""
        dut = self.dut
        dut.paddr.value = address
        dut.pwrite.value = data is not None
        dut.pwdata.value = data or 0
        dut.psel.value = 1
        dut.penable.value = 0
        await self.step()
        dut.penable.value = 1

        # Hold the access phase through wait states, up to a bound so that a hung bus fails the case
        self.waits = 0
        while True:
            await Timer(6, "ns")
            ready = str(dut.pready.value) == "1"
            error = int(dut.pslverr.value)
            read = dut.prdata.value.to_unsigned()
            await self.step()
            if ready:
                break
            self.waits += 1
            if self.waits > WAIT_LIMIT:
                dut.psel.value = 0
                dut.penable.value = 0
                raise RuntimeError(f"no pready in {WAIT_LIMIT} wait states of a transfer to {address:#04x}")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return read, error

    async def write(self, address, data):
        _, error = await self.transfer(address, data)
        return error

    async def read(self, address):
        value, _ = await self.transfer(address)
        return value


def load_corner(corner):
    """The model's parameters of a corner, from the committed case file."""
    return load(corner_file(corner, cases_root()))


def cases_root():
    """Folder that holds tests/cases, normally the project's root."""
    return Path(os.environ.get("LOGIC_BENCH_ROOT", Path(__file__).resolve().parents[2]))


async def run_case(name, log, body, deferred=None):
    """Run one case body(case); a check that fails fails the case, anything else means it could not run.

    With a list in deferred, the outcome is appended there instead of raised, so that the cases that
    share one simulation after it still run; raise_deferred then ends the cocotb test.
    """
    case = Case(name, log)
    try:
        await body(case)
    except Exception as error:
        case.finish(error=f"{type(error).__name__}: {error}")
        log.error(traceback.format_exc())
        if deferred is None:
            raise
        deferred.append(error)
        return
    status = case.finish()
    if status != "pass":
        failure = CheckFailed(f"case {name} failed: {'; '.join(case.failed)}")
        if deferred is None:
            raise failure
        deferred.append(failure)


def raise_deferred(deferred):
    if deferred:
        raise deferred[0]
