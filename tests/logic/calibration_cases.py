"""Cold lock, drift over the temperature ramp and trim reach: the logic and the C code around the model."""

import math

import cocotb
import harness
from harness import REFERENCE_PERIOD

from hasvel import calibration, firmware

NS = (12, 13, 14, 15)
START_TEMPERATURES = (-40.0, 27.0, 105.0)
COLD, HOT = -40.0, 105.0
LOCK_TIMEOUT_US = 100
TAIL_CYCLES = 250  # traced after the C code reports lock, so a late exit from +-50 ps is seen
RAMP_CYCLES = 500_000  # -40 to 105 to -40 degC in 10 ms
TRIM_MID, TRIM_LOW, TRIM_HIGH = 64, 0, 127
TRIM_RESOLUTION = 0.005  # one trim step, as a fraction of f
WINDOW_CENTRE = 0.9  # V


def ramp_temperature(cycle):
    half = RAMP_CYCLES // 2
    if cycle <= half:
        return COLD + (HOT - COLD) * cycle / half
    return HOT - (HOT - COLD) * (cycle - half) / half


async def cold_start(bench, n, temperature):
    await bench.reset(temperature)
    trace = harness.Trace()
    bench.plant.trace = trace
    result, status = await bench.software.start(n, relock=True, timeout_us=LOCK_TIMEOUT_US)
    await bench.cycles(TAIL_CYCLES)
    bench.plant.trace = None
    times = [(index + 1) * REFERENCE_PERIOD for index in range(len(trace.phase_error))]
    if result == firmware.OK:
        seconds = calibration.cold_lock_time(times, trace.phase_error, trace.slip, trace.locked)
    else:
        seconds = math.inf
    cocotb.log.info("cold start N %d at %.0f degC: %s, %.2f us, band %d", n, temperature,
                    firmware.RESULTS.get(result, result), seconds * 1e6, status["band"])
    return result, status, seconds


async def ramp(bench, n):
    bench.plant.trace = trace = harness.Trace()
    start = bench.plant.cycle
    bench.plant.profile = lambda cycle: ramp_temperature(cycle - start)
    await bench.cycles(RAMP_CYCLES)
    bench.plant.profile = None
    bench.plant.trace = None
    period = 1 / (n * 50e6)
    error = calibration.ramp_error(trace.phase_error, trace.slip, period)
    events = calibration.loss_of_lock_count(trace.lost, trace.slip)
    pulses = calibration.helper_pulse_count(trace.helper)
    result, status = await bench.software.read_status()
    if status["loss_of_lock"] and events == 0:
        events = 1
    marks = [index for index, (lost, slip) in enumerate(zip(trace.lost, trace.slip)) if lost or slip][:10]
    first = [{"cycle": index, "temperature": round(ramp_temperature(index), 2), "lost": trace.lost[index],
              "slip": trace.slip[index], "error_before_ps": [round(error * 1e12, 1) for error in
                                                             trace.phase_error[max(0, index - 4):index]]}
             for index in marks]
    trims = [(word >> 12) & 127 for word in trace.word]
    cocotb.log.info("ramp N %d: %.1f ps, %d loss-of-lock events and slips, %d helper pulses, %d PFD slip flags, "
                    "trim %d to %d, ending at %d, first %s", n, error * 1e12, events, pulses, sum(trace.flagged),
                    min(trims), max(trims), status["trim"], first[:3])
    return {"n": n, "error_ps": error * 1e12, "loss_of_lock": events, "slips": sum(trace.slip),
            "helper_pulses": pulses, "pfd_flags": sum(trace.flagged), "trim_low": min(trims), "trim_high": max(trims),
            "final_trim": status["trim"], "first_events": first}


@cocotb.test(timeout_time=200, timeout_unit="ms")
async def calibration_bench(dut):
    folder = harness.run_folder()
    bench = await harness.Bench.open(dut, folder, 27.0)
    parameters = bench.plant.parameters
    cold, ramps, reach = [], [], []

    for temperature in START_TEMPERATURES:
        for n in NS:
            result, status, seconds = await cold_start(bench, n, temperature)
            cold.append({"n": n, "temperature": temperature, "us": seconds * 1e6, "band": status["band"],
                         "result": result})

            if temperature in (COLD, HOT) and result == firmware.OK:
                other = HOT if temperature == COLD else COLD
                frequencies = [harness.ring_frequency(parameters, status["band"], WINDOW_CENTRE, other, trim=code)
                               for code in (TRIM_MID, TRIM_LOW, TRIM_HIGH)]
                value = calibration.trim_reach(n * 50e6, *frequencies, TRIM_RESOLUTION)
                reach.append({"n": n, "start": temperature, "band": status["band"], "reach": value})
            elif temperature in (COLD, HOT):
                reach.append({"n": n, "start": temperature, "band": status["band"], "reach": -math.inf})

            if temperature == COLD:
                if result == firmware.OK:
                    ramps.append(await ramp(bench, n))
                else:
                    ramps.append({"n": n, "error_ps": math.inf, "loss_of_lock": math.inf, "helper_pulses": math.inf})

    harness.write_results(folder, {"cold_lock": cold, "ramp": ramps, "trim_reach": reach, "complete": True})
