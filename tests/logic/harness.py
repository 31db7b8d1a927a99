"""Logic around the sampled loop model in cocotb: loop closure, APB driver and the C code's bus."""

import json
import os
import pickle
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.task import bridge, resume
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

# The simulator's embedded Python can put another checkout ahead of this one, so the tree is named here.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from hasvel import firmware, model  # noqa: E402

FLL_EN, SSPD_EN = 128, 64  # bits of the controls vector
REFERENCE_PERIOD_NS = 20
REFERENCE_PERIOD = REFERENCE_PERIOD_NS * 1e-9
CYCLES_PER_US = 50
START_VCTRL = 0.9  # the band search presets the filter to the centre before its first trial
START_PHASE = 0.37  # of an output period, an arbitrary fixed start


async def clock_cycles(clock, count):
    """Return after the count-th rising edge of the clock from now, as ClockCycles does. One timer covers the
    edges before the last, which saves a wake-up on every edge."""
    if count <= 0:
        return
    now = round(get_sim_time("ps"))
    period = REFERENCE_PERIOD_NS * 1000
    phase = now % period
    # a clock still low on a rising edge's time has that edge to come
    first = now if phase == 0 and not clock.value else now - phase + period
    last = first + (count - 1) * period
    if last - now > period // 4:
        await Timer(last - now - period // 4, unit="ps")
    await RisingEdge(clock)


def run_folder():
    given = os.environ.get("HASVEL_RUN_DIR")
    if not given:
        raise RuntimeError("HASVEL_RUN_DIR is not set")
    return Path(given)


def load_parameters(folder):
    with open(folder / "parameters.pickle", "rb") as handle:
        return pickle.load(handle)


def write_results(folder, results):
    (folder / "results.json").write_text(json.dumps(results, indent=1))


# PLANT

@dataclass
class Trace:
    phase_error: list = field(default_factory=list)
    slip: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    lost: list = field(default_factory=list)
    word: list = field(default_factory=list)
    helper: list = field(default_factory=list)  # helper pump segments of each cycle
    flagged: list = field(default_factory=list)  # PFD slip flag


class HelperProbe:
    """The helper pump's current segments in the model's last cycle, as the model's own helper_current
    returned them on its last pass, which is the one the filter integrates."""

    def __init__(self):
        self.original = model.helper_current
        self.segments = None
        model.helper_current = self.record

    def record(self, parameters, controls, pulses):
        segments, slip = self.original(parameters, controls, pulses)
        self.segments = tuple(segments)
        return segments, slip

    def take(self):
        segments, self.segments = self.segments, None
        if segments is None:
            raise RuntimeError("the model ran a cycle without the helper pump")
        return segments


class Plant:
    """The model, stepped once a reference cycle on the falling edge. It reads the controls that the rising
    edge set and leaves the flags steady for the next rising edge."""

    def __init__(self, dut, parameters, temperature):
        self.dut = dut
        self.parameters = parameters
        self.temperature = temperature
        self.profile = None
        self.loop = None
        self.cycle = 0
        self.trace = None
        self.observation = None
        self.periods = 0  # ring periods of the last cycle, between the crossings nearest its edges
        self.controls = None
        self.word = 0
        self.offset = 0.0
        self.probe = HelperProbe()
        self.helper_in_track = 0  # cycles with the helper pump and the detector pump both enabled
        self.tracked = 0  # cycles with the detector pump enabled

    def controls_of(self, word, temperature):
        return model.Controls(band=word >> 19, trim=(word >> 12) & 127, nsel=(word >> 10) & 3, wsel=(word >> 8) & 3,
                              fll_en=bool(word & 128), sspd_en=bool(word & 64), dz_en=bool(word & 32),
                              preset=bool(word & 16), trim_fast=bool(word & 8), temperature=temperature)

    def restart(self, vctrl=START_VCTRL, frequency_error=0.0):
        """A fresh loop from the present controls. frequency_error offsets the ring from its tables, as a
        fraction, for as long as this loop runs."""
        word = self.dut.controls.value.to_unsigned()
        controls = self.controls_of(word, self.temperature)
        phase_error = START_PHASE / (50e6 * (12 + controls.nsel))
        self.offset = frequency_error
        self.loop = model.Loop(self.parameters, controls, vctrl, phase_error=phase_error,
                               frequency_error=frequency_error)
        self.cycle = 0

    def disturbed(self, step):
        """A loop that carries on from the last cycle's phase with vctrl and the zero node moved by step."""
        seen = self.observation
        return model.Loop(self.parameters, self.controls, seen.vctrl + step, phase_error=seen.phase_error,
                          frequency_error=self.offset)

    async def run(self):
        falling = FallingEdge(self.dut.clk)
        controls_signal = self.dut.controls
        flags_signal = self.dut.flags
        controls_of = self.controls_of
        probe = self.probe
        written = None
        while True:
            await falling
            word = controls_signal.value.to_unsigned()
            temperature = self.profile(self.cycle) if self.profile else self.temperature
            controls = controls_of(word, temperature)
            probe.segments = None
            seen = self.loop.cycle(controls)
            segments = probe.take()
            periods = seen.ring_periods
            if word & SSPD_EN:
                self.tracked += 1
                if word & FLL_EN:
                    self.helper_in_track += 1
            flags = (seen.win_hi << 4) | (seen.win_lo << 3) | (seen.slip << 2) | (seen.phase_hi << 1) | seen.phase_lo
            if flags != written:
                flags_signal.value = written = flags
            trace = self.trace
            if trace is not None:
                trace.phase_error.append(seen.phase_error)
                trace.slip.append(periods != 12 + controls.nsel)
                trace.locked.append(bool(word & 4))
                trace.lost.append(bool(word & 1))
                trace.word.append(word)
                trace.helper.append(segments)
                trace.flagged.append(seen.slip)
            self.word = word
            self.periods = periods
            self.controls = controls
            self.observation = seen
            self.cycle += 1


# BUS

class Apb:
    """APB master with no wait states. Each phase starts on a falling edge, so the slave sees steady inputs
    across its rising edge."""

    def __init__(self, dut):
        self.dut = dut
        self.falling = FallingEdge(dut.clk)

    async def write(self, address, value):
        dut = self.dut
        await self.falling
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = value
        await self.falling
        dut.penable.value = 1
        await self.falling
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await self.falling
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = address
        await self.falling
        dut.penable.value = 1
        value = dut.prdata.value.to_unsigned()
        await self.falling
        dut.psel.value = 0
        dut.penable.value = 0
        return value


class Software:
    """The C bring-up code in a worker thread, each register access handed to the bus coroutines."""

    def __init__(self, dut, library):
        apb = Apb(dut)

        @resume
        async def read(address):
            return await apb.read(address)

        @resume
        async def write(address, value):
            await apb.write(address, value)

        @resume
        async def delay(microseconds):
            await clock_cycles(dut.clk, CYCLES_PER_US * microseconds)

        self.apb = apb
        self.code = firmware.Firmware(library, read, write, delay)

    async def start(self, n, relock=True, timeout_us=100):
        return await bridge(self.code.start)(n, relock, timeout_us)

    async def wait_lock(self, timeout_us=100):
        return await bridge(self.code.wait_lock)(timeout_us)

    async def read_status(self):
        return await bridge(self.code.read_status)()

    async def clear_loss_of_lock(self):
        return await bridge(self.code.clear_loss_of_lock)()

    async def stop(self):
        return await bridge(self.code.stop)()


# BENCH

class Bench:
    def __init__(self, dut, parameters, library, temperature):
        self.dut = dut
        self.plant = Plant(dut, parameters, temperature)
        self.software = Software(dut, library)

    @classmethod
    async def open(cls, dut, folder, temperature):
        bench = cls(dut, load_parameters(folder), folder / "libhasvel.so", temperature)
        dut.rst_n.value = 0
        Clock(dut.clk, REFERENCE_PERIOD_NS, unit="ns", impl="gpi").start()
        await FallingEdge(dut.clk)
        bench.plant.restart()
        start_soon(bench.plant.run())
        return bench

    async def reset(self, temperature=None, frequency_error=0.0):
        """Reset asserted for two cycles, then a fresh loop. The plant's cycle count starts at the release."""
        if temperature is not None:
            self.plant.temperature = temperature
        self.plant.profile = None
        self.dut.rst_n.value = 0
        await clock_cycles(self.dut.clk, 2)
        await FallingEdge(self.dut.clk)
        self.plant.restart(frequency_error=frequency_error)
        self.dut.rst_n.value = 1

    async def cycles(self, count):
        await clock_cycles(self.dut.clk, count)


def ring_frequency(parameters, band, vctrl, temperature, trim=64, frequency_error=0.0):
    """The ring alone for one cycle, pumps off and the trim filter bypassed."""
    controls = model.Controls(band=band, trim=trim, nsel=0, wsel=0, fll_en=False, sspd_en=False, dz_en=False,
                              preset=False, trim_fast=True, temperature=temperature)
    return model.Loop(parameters, controls, vctrl, frequency_error=frequency_error).cycle(controls).frequency
