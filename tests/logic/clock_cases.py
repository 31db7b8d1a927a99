"""The bench's clock_cycles against cocotb's ClockCycles, from every point of the reference cycle."""

import cocotb
import harness
from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer

PERIOD_PS = harness.REFERENCE_PERIOD_NS * 1000


async def finished(waiting, clock):
    await waiting
    return get_sim_time("ps"), int(clock.value)


@cocotb.test()
async def clock_cycles_as_clock_cycles(dut):
    Clock(dut.clk, harness.REFERENCE_PERIOD_NS, unit="ns", impl="gpi").start()
    clock = dut.clk
    starts = {
        "after a rising edge": (lambda: RisingEdge(clock), 0),
        "after a falling edge": (lambda: FallingEdge(clock), PERIOD_PS // 2),
        "clock high": (lambda: Timer(PERIOD_PS // 2 + PERIOD_PS // 5, unit="ps"), None),
        "clock low": (lambda: Timer(PERIOD_PS // 3, unit="ps"), None),
        "timer on a rising edge": (lambda: Timer(PERIOD_PS // 2, unit="ps"), None),
    }
    seen = []
    for name, (arrive, to_next) in starts.items():
        for count in (0, 1, 2, 7):
            await FallingEdge(clock)
            await arrive()
            now = get_sim_time("ps")
            reference = start_soon(finished(ClockCycles(clock, count), clock))
            ours = start_soon(finished(harness.clock_cycles(clock, count), clock))
            expected, got = await reference, await ours
            if to_next is not None and count:
                # known answer: the next rising edge, then one period per further count
                assert expected[0] == now + (PERIOD_PS - to_next) + (count - 1) * PERIOD_PS, (name, count)
            assert got == expected, f"{name}, {count} cycles: {got} against ClockCycles {expected}"
            assert count == 0 or got[1] == 1, (name, count)
            seen.append([name, count, now, *got])
    harness.write_results(harness.run_folder(), {"seen": seen, "complete": True})
