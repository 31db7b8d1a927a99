"""Self-checking logic bench: the RTL and the C code around the sampled loop model at one corner."""

import math

import cocotb
import harness
from cocotb.triggers import FallingEdge

from hasvel import firmware

TEMPERATURE = 27.0
LOCK_TIMEOUT_US = 60
HOLD_CYCLES = 200  # cycles checked in lock after the C code reports it
# The stand-alone model run that must hold exactly one slip is long enough for the detector alone to absorb the
# step, which takes it a few hundred cycles with the helper pump off.
SLIP_CYCLES = 1000
MAX_STEP = 0.3  # V
TRACK, CENTRE, ENDS = 0, 1, 2  # wsel


class Checks:
    def __init__(self):
        self.items = []

    def add(self, name, passed, detail=""):
        self.items.append({"name": name, "passed": bool(passed), "detail": detail})
        cocotb.log.info("%s: %s %s", "pass" if passed else "MISS", name, detail)


async def hold_in_lock(bench, n, cycles=HOLD_CYCLES):
    """Ring periods and phase error over cycles in lock."""
    trace = harness.Trace()
    bench.plant.trace = trace
    await bench.cycles(cycles)
    bench.plant.trace = None
    worst = max(abs(error) for error in trace.phase_error)
    return trace, not any(trace.slip) and all(trace.locked), worst


def describe(result, status):
    return f"result {firmware.RESULTS.get(result, result)}, status {status}"


# CASES

async def every_n_locks(bench, checks):
    for n in range(12, 16):
        await bench.reset(TEMPERATURE)
        result, status = await bench.software.start(n, relock=True, timeout_us=LOCK_TIMEOUT_US)
        checks.add(f"N {n} locks", result == firmware.OK and status["locked"] and status["state"] == 4,
                   describe(result, status))
        trace, steady, worst = await hold_in_lock(bench, n)
        frequency = bench.plant.observation.frequency
        checks.add(f"N {n} holds {50 * n} MHz", steady and abs(frequency / (n * 50e6) - 1) < 2e-3,
                   f"{frequency / 1e6:.3f} MHz, slips {sum(trace.slip)}, worst phase error {worst * 1e12:.1f} ps")


async def uncovered_target(bench, checks):
    # The ring is moved off its tables as a whole until the target lies 20% beyond the last band at the end
    # of the control range, above band 0 for N = 15 and below band 15 for N = 12.
    parameters = bench.plant.parameters
    fastest = harness.ring_frequency(parameters, 0, parameters.window_high[ENDS], TEMPERATURE)
    slowest = harness.ring_frequency(parameters, 15, parameters.window_low[ENDS], TEMPERATURE)
    for n, side, offset in ((15, "above band 0", 0.8 * 750e6 / fastest - 1),
                            (12, "below band 15", 1.2 * 600e6 / slowest - 1)):
        await bench.reset(TEMPERATURE, frequency_error=offset)
        trace = harness.Trace()
        bench.plant.trace = trace
        result, status = await bench.software.start(n, relock=True, timeout_us=LOCK_TIMEOUT_US)
        bench.plant.trace = None
        checks.add(f"target {side} returns the band error", result == firmware.ERROR_BAND
                   and status["band_fail"] and status["state"] == 5, describe(result, status))
        checks.add(f"target {side} attempts no lock", not any(word & harness.SSPD_EN for word in trace.word)
                   and not any(trace.locked), f"ring offset {offset:+.3f}")


def band_windows(parameters, temperature):
    """Each band's frequencies at the low and high thresholds of the tracking window."""
    low, high = parameters.window_low[TRACK], parameters.window_high[TRACK]
    return [(harness.ring_frequency(parameters, band, low, temperature),
             harness.ring_frequency(parameters, band, high, temperature)) for band in range(16)]


def deepest_gap(parameters):
    """A gap between the tracking windows of adjacent bands, at least half as wide as the widest, with the N
    and ring offset that put the target at its geometric centre with the least offset."""
    windows = band_windows(parameters, TEMPERATURE)
    gaps = [(math.sqrt(windows[band][0] / windows[band + 1][1]) - 1, band) for band in range(15)]
    widest = max(depth for depth, _ in gaps)
    if widest <= 0:
        return widest, None
    choices = []
    for depth, band in gaps:
        if depth >= widest / 2:
            centre = math.sqrt(windows[band][0] * windows[band + 1][1])
            choices += [(abs(n * 50e6 / centre - 1), depth, (n, band, n * 50e6 / centre - 1)) for n in range(12, 16)]
    _, depth, found = min(choices)
    return depth, found


async def target_between_windows(bench, checks):
    depth, found = deepest_gap(bench.plant.parameters)
    checks.add("a target between two bands' windows exists", found is not None, f"widest gap {depth:.4f} of f")
    if found is None:
        return
    n, band, offset = found
    await bench.reset(TEMPERATURE, frequency_error=offset)
    result, status = await bench.software.start(n, relock=True, timeout_us=LOCK_TIMEOUT_US)
    checks.add("target between two bands' windows locks", result == firmware.OK and status["band"] in (band, band + 1),
               f"N {n} between bands {band} and {band + 1}, {depth:.4f} of f from each window, ring offset "
               f"{offset:+.3f}, {describe(result, status)}")
    trace, steady, worst = await hold_in_lock(bench, n)
    frequency = bench.plant.observation.frequency
    checks.add("target between two bands' windows holds lock", steady and abs(frequency / (n * 50e6) - 1) < 2e-3,
               f"{frequency / 1e6:.3f} MHz, slips {sum(trace.slip)}, worst phase error {worst * 1e12:.1f} ps")


async def nsel_change(bench, checks):
    await bench.reset(TEMPERATURE)
    result, status = await bench.software.start(12, relock=True, timeout_us=LOCK_TIMEOUT_US)
    checks.add("N 12 before the change locks", result == firmware.OK, describe(result, status))
    await bench.cycles(100)
    result, status = await bench.software.start(15, relock=True, timeout_us=LOCK_TIMEOUT_US)
    checks.add("N changed from 12 to 15 without reset relocks", result == firmware.OK and status["locked"],
               describe(result, status))
    trace, steady, worst = await hold_in_lock(bench, 15)
    frequency = bench.plant.observation.frequency
    checks.add("N changed from 12 to 15 runs at 750 MHz", steady and abs(frequency / 750e6 - 1) < 2e-3,
               f"{frequency / 1e6:.3f} MHz, slips {sum(trace.slip)}, worst phase error {worst * 1e12:.1f} ps")


def slips_after(bench, step, n, enough=None):
    """Periods slipped by the model alone, controls held, after vctrl is moved by step. The count stops at
    enough, if given, because the search only asks whether a step slips that many."""
    loop = bench.plant.disturbed(step)
    controls = bench.plant.controls
    slipped = 0
    for _ in range(SLIP_CYCLES):
        slipped += abs(loop.cycle(controls).ring_periods - n)
        if enough is not None and slipped >= enough:
            break
    return slipped


def one_slip_step(bench, n):
    """A vctrl step in the middle of the range that slips the tracking loop by exactly one period."""

    def least(slips):
        low, high = 0.0, MAX_STEP
        if slips_after(bench, high, n, slips) < slips:
            return None
        for _ in range(14):
            middle = (low + high) / 2
            low, high = (low, middle) if slips_after(bench, middle, n, slips) >= slips else (middle, high)
        return high

    first, second = least(1), least(2)
    if first is None:
        return None, 0
    step = (first + second) / 2 if second is not None else first * 1.1
    return step, slips_after(bench, step, n)


async def forced_slip(bench, checks, relock):
    label = "with relock" if relock else "without relock"
    n = 14
    await bench.reset(TEMPERATURE)
    result, status = await bench.software.start(n, relock=relock, timeout_us=LOCK_TIMEOUT_US)
    checks.add(f"lock before the slip {label}", result == firmware.OK, describe(result, status))
    await bench.cycles(100)

    await FallingEdge(bench.dut.clk)
    step, slips = one_slip_step(bench, n)
    checks.add(f"forced slip {label} is one period", slips == 1,
               f"vctrl step {step if step is None else round(step * 1e3, 2)} mV, {slips} periods")
    if step is None:
        return
    trace = harness.Trace()
    bench.plant.trace = trace
    bench.plant.loop = bench.plant.disturbed(step)
    await bench.cycles(30)
    result, status = await bench.software.read_status()
    checks.add(f"slip {label} sets loss_of_lock", result == firmware.OK and status["loss_of_lock"]
               and any(trace.lost), describe(result, status))

    result, status = await bench.software.wait_lock(timeout_us=LOCK_TIMEOUT_US)
    bench.plant.trace = None
    checks.add(f"slip {label} relocks", result == firmware.OK and status["locked"],
               f"{describe(result, status)}, periods slipped {sum(trace.slip)}")
    checks.add(f"loss_of_lock {label} stays set after the relock", status["loss_of_lock"], describe(result, status))

    # With relock the helper comes back for acquisition after the loss and is off again once the detector
    # has the loop, and without it the helper stays off.
    lost_at = trace.lost.index(True) if any(trace.lost) else None
    helped = [index for index, word in enumerate(trace.word) if word & harness.FLL_EN]
    handed_back = not all(word & harness.SSPD_EN for word in trace.word)
    if relock:
        passed = (lost_at is not None and handed_back and bool(helped) and helped[0] > lost_at
                  and not trace.word[-1] & harness.FLL_EN)
    else:
        passed = not handed_back and not helped
    checks.add(f"slip {label} {'returns to' if relock else 'keeps away from'} the helper", passed,
               f"detector pump {'off' if handed_back else 'on'} after the slip, helper pump on in {len(helped)} "
               f"cycles from cycle {helped[0] if helped else None}, loss of lock at cycle {lost_at}, helper pump "
               f"{'on' if trace.word[-1] & harness.FLL_EN else 'off'} at the relock")

    await bench.software.clear_loss_of_lock()
    result, status = await bench.software.read_status()
    checks.add(f"loss_of_lock {label} clears on a write of 1", not status["loss_of_lock"] and status["locked"],
               describe(result, status))


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def logic_bench(dut):
    folder = harness.run_folder()
    bench = await harness.Bench.open(dut, folder, TEMPERATURE)
    checks = Checks()
    crashed = []
    for name, case in (("every N", every_n_locks), ("uncovered target", uncovered_target),
                       ("target between windows", target_between_windows), ("nsel change", nsel_change),
                       ("slip with relock", lambda b, c: forced_slip(b, c, True)),
                       ("slip without relock", lambda b, c: forced_slip(b, c, False))):
        try:
            await case(bench, checks)
        except Exception as error:  # noqa: BLE001
            cocotb.log.exception("case %s crashed", name)
            crashed.append(f"{name}: {error!r}")
    plant = bench.plant
    checks.add("helper pump off throughout tracking", plant.tracked > 0 and plant.helper_in_track == 0,
               f"helper pump on in {plant.helper_in_track} of {plant.tracked} cycles with the detector pump on")
    harness.write_results(folder, {"checks": checks.items, "crashed": crashed, "complete": True})
