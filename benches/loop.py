#!/usr/bin/env python3
"""Transistor loop at one corner in the two-run form: start point, settling run, ten transistor cycles."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hasvel import measure, spice, vco  # noqa: E402

N = 14
F_REF = 50e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
START_ERROR = 200e-12
TRIM_MID = 64
HELPER_CYCLES = 1
OPEN_CYCLES = 10
SETTLING_CYCLES = 80  # reference cycles after the hand-over, the last SETTLED_CYCLES judged
SETTLED_CYCLES = 20
TRANSISTOR_CYCLES = 10
RESET_RELEASE = 5e-9  # after the first reference edge, which the logic spends in reset
STEP = 25e-12
# The ring's frequency still rises by about 0.1 % from 15 to 40 ns after its start, so it is read from 40 ns on.
RING_TIME = 80e-9
RING_SETTLE = 40e-9
GAIN_SPAN = 0.05  # V either side of the operating point
PROBE_TIME = 35e-9
C1 = 40e-12
C2 = 1.2e-12
# Cycles closer than this to the static point are not judged for sign. At 0.024 fC/ps the pump moves
# about 0.07 fC here, above the cycle-to-cycle spread of the parasitic charge in the transistor cycles.
SIGN_THRESHOLD = 3e-12
# A run's own time-out lies beyond the sign-off bench's limit, which then governs.
RUN_TIMEOUT = 3 * 3600
RUSAGE = {"cpu_s": "Total analysis time (seconds)", "steps": "Accepted timepoints",
          "iterations": "Transient iterations"}

BENCHES = Path(__file__).resolve().parent
BEHAVIOURAL = BENCHES / "behavioural"
COSTS = {}
CONTROLS = ["band3", "band2", "band1", "band0", "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
            "wsel1", "wsel0"]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code(levels, names, vdd):
    return sum(int(levels[name] > vdd / 2) << bit for bit, name in enumerate(reversed(names)))


# RUNS

def run_deck(deck, corner_folder, name, params, files=None):
    """One plain deck in its own folder beside the corner's header and cells, with its parameters."""
    folder = Path(corner_folder, name)
    folder.mkdir(parents=True, exist_ok=True)
    for shared in ("header.spice", "cells.spice", ".spiceinit"):
        shutil.copyfile(Path(corner_folder, shared), folder / shared)
    lines = [f".param {key}={value:.12g}" for key, value in params.items()]
    (folder / "params.spice").write_text("\n".join(lines) + "\n")
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    output = spice.run((BENCHES / deck).read_text(), folder, name, timeout=RUN_TIMEOUT)
    COSTS[name] = run_cost(output, params.get("stop"))
    return folder, output


def run_cost(output, stop=None):
    """CPU seconds of one run from ngspice's rusage lines, with its mean time step and iterations a step."""
    found = {}
    for key, label in RUSAGE.items():
        match = re.search(rf"^\s*{re.escape(label)}\s*=\s*([0-9.eE+-]+)\s*$", output, re.M)
        if match:
            found[key] = float(match[1])
    if "cpu_s" not in found:
        raise spice.SimulationError("a run printed no analysis time")
    cost = {"cpu_s": found["cpu_s"]}
    if found.get("steps"):
        if "iterations" in found:
            cost["iterations_per_step"] = found["iterations"] / found["steps"]
        if stop:
            cost["mean_step_ps"] = stop / found["steps"] * 1e12
    return cost


def logic_model(vvp, band, enable):
    return (f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}" "+band={band}" "+enable={enable}"'
            f' "+nsel={N - 12}"] delay=100p\n')


def compile_logic(folder, band):
    vvp = Path(folder, "hasvel_cosim.vvp").resolve()
    sources = sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spice.SimulationError("no logic sources in rtl/")
    command = ["iverilog", "-g2012", "-s", "hasvel_cosim", "-P", f"hasvel_cosim.HELPER_CYCLES={HELPER_CYCLES}",
               "-P", f"hasvel_cosim.BAND_RESET={band}",
               "-o", str(vvp), *sources, str(BENCHES / "cosim" / "hasvel_cosim.sv")]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError("iverilog failed: " + done.stderr.strip())
    return vvp


# START POINT ON THE TRANSISTOR RING

def ring_figures(path, vdd=1.8, divider=True):
    """Frequency, differential peak and edge rate of one ring run, the trim level and the divider's delay."""
    data = measure.read_wrdata(path)
    time, ring = data["time"], data["v(outp)"] - data["v(outn)"]
    late = time > RING_SETTLE
    frequency = measure.frequency(time, ring, 0.0, t0=RING_SETTLE, t1=time[-1], hysteresis=0.2)
    below = measure.crossings(time[late], ring[late], -0.2, rising=True, hysteresis=0.1)
    above = measure.crossings(time[late], ring[late], 0.2, rising=True, hysteresis=0.1)
    pairs = [(low, above[above > low][0]) for low in below if np.any(above > low)]
    if not pairs:
        raise spice.SimulationError(f"{path}: the ring does not cross zero")
    slope = 0.4 / np.mean([high - low for low, high in pairs])
    figures = {"f0": frequency, "peak": float(np.max(ring[late])), "slope": float(slope),
               "vtrim": float(data["v(vtrim)"][-1])}
    if divider and "v(div)" in data:
        figures["divider_delay"] = divider_delay(time, ring, data["v(div)"], vdd)
    if "v(tap_early)" in data and "v(tap_late)" in data:
        figures["early_phase"] = tap_phase(time, ring, data["v(tap_early)"], vdd, frequency, leads=True)
        figures["late_phase"] = tap_phase(time, ring, data["v(tap_late)"], vdd, frequency, leads=False)
    return figures


def tap_phase(time, ring, tap, vdd, frequency, leads):
    """Median share of a ring period by which a tap's rising edge leads (or lags) the rising zero crossing."""
    crossings = measure.crossings(time, ring, 0.0, rising=True, hysteresis=0.1)
    crossings = crossings[crossings > RING_SETTLE]
    edges = measure.crossings(time, tap, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    gaps = []
    for crossing in crossings:
        side = edges[edges < crossing] if leads else edges[edges > crossing]
        if side.size:
            gaps.append(crossing - side[-1] if leads else side[0] - crossing)
    if not gaps:
        raise spice.SimulationError("a slip tap gives no edge beside the ring's crossings")
    return float(np.median(gaps) * frequency)


def divider_delay(time, ring, divided, vdd):
    """Median delay from the ring's rising differential zero crossing to the divided edge that follows.

    Taken from the sampled crossing rather than from tap_div, so a behavioural divider with this delay puts
    its edge where the transistor divider does relative to the phase that the detector sees.
    """
    crossings = measure.crossings(time, ring, 0.0, rising=True, hysteresis=0.1)
    edges = measure.crossings(time, divided, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    edges = edges[edges > RING_SETTLE]
    before = np.searchsorted(crossings, edges) - 1
    if edges.size == 0 or np.any(before < 0):
        raise spice.SimulationError("the divider gives no output edge after a ring edge")
    return float(np.median(edges - crossings[before]))


def ring_point(folder, band, vctrl, vdd, divider=True):
    params = {"stop": RING_TIME, "step": STEP, "vctrl": vctrl}
    params.update(zip(["band3", "band2", "band1", "band0"], bits(band, 4)))
    name = f"ring_band{band}_{vctrl * 1e3:.0f}mv"
    run_folder, _ = run_deck("loop_ring.sp", folder, name, params)
    return ring_figures(run_folder / "ring.txt", vdd, divider)


def start_point(folder, vdd, pool):
    """Band nearest the target at 0.9 V with trim at mid, by bisection, then the tuning law around it."""
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = ring_point(folder, band, 0.9, vdd)["f0"]
        return found[band]

    band = vco.nearest_band(frequency, F_TARGET)

    # A line through 0.5 and 1.3 V misses a curved law, so the gain is taken around the operating point.
    guess = float(np.clip(0.9 + (F_TARGET - frequency(band)) / (0.22 * F_TARGET), 0.5, 1.3))
    points = [guess - GAIN_SPAN, guess, guess + GAIN_SPAN]
    runs = list(pool.map(lambda vctrl: ring_point(folder, band, vctrl, vdd), points))
    gain = (runs[2]["f0"] - runs[0]["f0"]) / (2 * GAIN_SPAN)
    if gain <= 0:
        raise spice.SimulationError(f"ring gain is not positive in band {band}: {[run['f0'] for run in runs]}")
    vctrl = guess + (F_TARGET - runs[1]["f0"]) / gain
    if not 0.4 < vctrl < 1.4:
        raise spice.SimulationError(f"band {band} needs vctrl {vctrl:.3f} V for {F_TARGET / 1e6:.0f} MHz")
    ring = dict(runs[1], gain=gain, vctrl=guess)
    return band, vctrl, ring


# SETTLING RUN, FITTED RING AND BEHAVIOURAL DIVIDER

def fitted_ring(ring):
    """Parameters of the behavioural ring, fitted to the transistor ring around its operating point.

    The sampler's kick is left out while the kick bench finds it under 0.2 mrad a cycle with a pull under
    1e-4 of the error (0.17 mrad at tt, its worst corner in the last sign-off run). 0.2 mrad is 45 fs a
    cycle, an offset of 2.3 ppm that the loop's integrator takes up. Measuring it here would need a sampling ring and a twin for eight reference
    cycles, and would still resolve only about 0.06 mrad.
    """
    ratio = ring["slope"] / (ring["peak"] * 2 * np.pi * ring["f0"])
    shape = 0.05
    if ratio > 1.0005:
        # shape / tanh(shape) grows monotonically from 1, so bisect for the measured edge rate.
        low, high = 1e-3, 20.0
        for _ in range(60):
            shape = (low + high) / 2
            low, high = (shape, high) if shape / np.tanh(shape) < ratio else (low, shape)
    # A ring rounder than a sine keeps the sine's shape and takes the measured edge rate, which sets the
    # detector's gain, rather than the measured peak.
    swing = ring["peak"] if ratio > 1.0005 else ring["slope"] / (2 * np.pi * ring["f0"])
    # The model's law is linear about 0.9 V, so its 0.9 V frequency is moved to put the fitted line
    # through the point measured at the operating point.
    at_nominal = ring["f0"] - ring["gain"] * (ring["vctrl"] - 0.9)
    return {"fastest_ghz": at_nominal / 1e9, "vco_gain": ring["gain"] / at_nominal, "trim_mid": ring["vtrim"],
            "swing": swing, "shape": shape, "early_phase": ring["early_phase"], "late_phase": ring["late_phase"]}


def behavioural_files():
    return {name: (BEHAVIOURAL / name).read_text() for name in ("hasvel_ring_beh.spice", "hasvel_div_beh.spice")}


def settling_data(path, vdd):
    data = measure.read_wrdata(path)
    data["cycles"] = measure.sampled_errors(data["time"], data["v(xana.xsspd.trk)"], data["v(xana.outp)"],
                                            data["v(xana.outn)"], vdd)
    return data


def rising(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, rising=True, hysteresis=0.1 * vdd)


def handover_probe(folder, band, delay, vvp):
    """Reference edge at which the logic enables the detector, from the logic alone."""
    params = {"delay": delay, "release": RESET_RELEASE, "stop": delay + RESET_RELEASE + 40 * T_REF}
    _, output = run_deck("loop_handover.sp", folder, "handover", params,
                         {"logic.spice": logic_model(vvp, band, 1)})
    figures = spice.figures(output)
    if "handover" not in figures:
        raise spice.SimulationError("the hand-over probe found no detector enable")
    # The enable follows the clock edge whose sampling edge starts the first held sample.
    return delay + np.round((figures["handover"] - delay) / T_REF) * T_REF


def plan_closed_run(data, vdd, open_frequency, handover_edge, count_open):
    """Reference shift and divider count for the closed run.

    The fitted ring's phase runs from a fixed start, so its crossings in the closed run are those of the
    open run scaled by the frequency ratio. The shift puts a rising crossing START_ERROR after the sampling
    edge of the hand-over cycle, and the count puts the divided edge nearest the reference edge there.
    """
    time = data["time"]
    ring = measure.crossings(time, data["v(xana.outp)"] - data["v(xana.outn)"], 0.0, rising=True, hysteresis=0.1)
    edges = data["cycles"].edge
    clocks = rising(data, "v(clk_ref)", vdd)
    divided = rising(data, "v(xana.div)", vdd)
    if ring.size < 4 or divided.size < 2 or clocks.size < 2:
        raise spice.SimulationError("the open-loop run has too few ring, divider or clock edges")
    period = 1 / open_frequency
    scale = open_frequency / F_TARGET

    def closed(moment):
        return moment * scale

    # sampling and clock edges of the hand-over cycle, open-run timing
    cycles = np.round((handover_edge - clocks[-1]) / T_REF)
    clock = clocks[-1] + cycles * T_REF
    sample = edges[-1] + np.round((clock - edges[-1]) / T_REF) * T_REF
    first = ring[ring > RING_SETTLE][0]
    index = np.arange(0, int((sample + 5e-9 - first) / period) + 2)
    crossings = closed(first + index * period)
    shifts = crossings - START_ERROR - sample
    shift = float(shifts[np.argmin(np.abs(shifts))])

    # divided edge as a ring crossing plus a fixed lag, moved by whole ring periods by the count
    last = divided[-1]
    lead = ring[ring <= last][-1]
    lag = last - lead
    position = int(np.round((lead - first) / period))
    target = clock + shift
    divided_closed = closed(first + position * period) + lag
    steps = np.round((divided_closed - target) * F_TARGET)
    count = int((count_open + steps) % N)
    offset = divided_closed - steps / F_TARGET - target
    return shift, count, float(offset)


def settling_run(folder, vdd, band, vctrl0, ring, pool):
    """Open loop, frequency correction, then the closed loop from a START_ERROR phase error."""
    fit = fitted_ring(ring)
    vvp = compile_logic(folder, band)
    # The behavioural divider adds about 13 ps of bridges and edges to its counter's delay.
    counter_delay = max(ring["divider_delay"] - 13e-12, 1e-12)
    files = behavioural_files()
    delay0 = 2e-9
    count_open = 0

    # OPEN LOOP, BOTH PUMPS OFF, AND THE HAND-OVER PROBE
    open_stop = delay0 + RESET_RELEASE + OPEN_CYCLES * T_REF
    params = {"delay": delay0, "release": RESET_RELEASE, "stop": open_stop, "step": STEP, "vctrl": vctrl0,
              "vtrim": ring["vtrim"], "divider_count": count_open, "divider_delay": counter_delay}
    params.update({f"fit_{key}": value for key, value in fit.items()})
    opened = pool.submit(run_deck, "loop_settling.sp", folder, "open", params,
                         dict(files, **{"logic.spice": logic_model(vvp, band, 0)}))
    handover_edge = pool.submit(handover_probe, folder, band, delay0, vvp).result()
    open_folder, _ = opened.result()
    data = settling_data(open_folder / "settling.txt", vdd)
    window = data["time"] > delay0 + RESET_RELEASE
    frequency = measure.frequency(data["time"], data["v(xana.outp)"] - data["v(xana.outn)"], 0.0,
                                  t0=data["time"][window][0] + T_REF, t1=open_stop, hysteresis=0.1)
    vctrl1 = vctrl0 + (F_TARGET - frequency) / ring["gain"]
    shift, count, divider_offset = plan_closed_run(data, vdd, frequency, handover_edge, count_open)
    delay = delay0 + shift
    handover_edge += shift

    # CLOSED LOOP
    stop = handover_edge + SETTLING_CYCLES * T_REF + 1e-9
    params.update({"delay": delay, "stop": stop, "vctrl": vctrl1, "divider_count": count})
    closed_folder, _ = run_deck("loop_settling.sp", folder, "closed", params,
                                dict(files, **{"logic.spice": logic_model(vvp, band, 1)}))
    data = settling_data(closed_folder / "settling.txt", vdd)
    time = data["time"]
    enables = rising(data, "v(sspd_en)", vdd)
    if enables.size == 0:
        raise spice.SimulationError("the logic never handed over to the detector")
    handover = enables[0]
    cycles = data["cycles"]
    counts = np.where(cycles.count < 0, N, cycles.count)
    errors = measure.unwrap(cycles.error, counts, N, 1 / F_TARGET)
    after = cycles.edge > handover - 1e-9
    if after.sum() < SETTLED_CYCLES + 1:
        raise spice.SimulationError(f"only {after.sum()} sampling edges after the hand-over")
    before = (cycles.edge > delay + RESET_RELEASE + T_REF) & ~after
    if before.sum() < 3:
        raise spice.SimulationError(f"only {before.sum()} sampling edges before the hand-over")
    start_frequency = F_TARGET * (1 - np.mean(np.diff(errors[before])) * F_REF)
    settled = measure.settled(errors[after], SETTLED_CYCLES)
    np.savetxt(Path(folder, "phase_error.txt"), np.column_stack([cycles.edge, errors, counts]),
               header="edge_s error_s ring_periods")

    # helper pulses, divided edge and end state
    end = time[-1]
    surviving = sum(measure.pulses(time, data[name], vdd, handover, end) for name in ("v(xana.up)", "v(xana.dn)"))
    acquiring = sum(measure.pulses(time, data[name], vdd, delay + RESET_RELEASE, handover)
                    for name in ("v(xana.up)", "v(xana.dn)"))
    clocks = rising(data, "v(clk_ref)", vdd)
    divided = rising(data, "v(xana.div)", vdd)
    last_clock = clocks[-1]
    divided_end = divided[np.argmin(np.abs(divided - last_clock))] - last_clock
    levels = {name: data[f"v({name})"][-1] for name in CONTROLS}
    sampling = cycles.edge - delay
    latency = float(np.median(sampling - np.floor(sampling / T_REF) * T_REF))
    clock_times = clocks - delay
    clock_latency = float(np.median(clock_times - np.floor(clock_times / T_REF) * T_REF))
    state = {
        "vctrl": float(data["v(xana.vctrl)"][-1]), "zero": float(data["v(xana.xfilter.zero)"][-1]),
        "vtrim": float(data["v(xana.vtrim)"][-1]), "band": code(levels, CONTROLS[:4], vdd),
        "trim": code(levels, CONTROLS[4:11], vdd), "wsel": code(levels, CONTROLS[11:], vdd),
        "static_error": settled.static_error, "sampling_latency": latency, "clock_latency": clock_latency,
        "divider_offset": divided_end,
    }
    figures = {
        "fit_shape": fit["shape"],
        "open_loop_freq_error_ppm": (frequency - F_TARGET) / F_TARGET * 1e6,
        "start_freq_error_ppm": (start_frequency - F_TARGET) / F_TARGET * 1e6,
        "start_phase_ps": errors[after][0] * 1e12,
        "start_divider_offset_ps": divider_offset * 1e12,
        "divider_count": count,
        "vctrl_start_v": vctrl1,
        "helper_pulses_before_handover": acquiring,
        "helper_pulses_after_handover": surviving,
        "settling_slips": len(measure.slips(cycles.count[after], N)),
        "settling_locked": int(data["v(locked)"][-1] > vdd / 2),
        "vctrl_end_v": state["vctrl"],
        "divider_offset_end_ps": divided_end * 1e12,
        "lock_wander_ps": settled.lock_wander * 1e12,
        "static_error_ps": settled.static_error * 1e12,
    }
    return figures, state


# TEN CYCLES ON TRANSISTORS ALONE

def transistor_params(state, delay, stop):
    params = {"delay": delay, "stop": stop, "step": STEP, "vctrl": state["vctrl"],
              "zero": state["zero"], "vtrim": state["vtrim"]}
    params.update(zip(CONTROLS[:4], bits(state["band"], 4)))
    params.update(zip(CONTROLS[4:11], bits(state["trim"], 7)))
    params.update(zip(CONTROLS[11:], bits(state["wsel"], 2)))
    params.update(zip(["nsel1", "nsel0"], bits(N - 12, 2)))
    return params


def steady_start(crossings, tolerance=0.01):
    """First crossing from which every ring period stays within tolerance of the last one."""
    periods = np.diff(crossings)
    if periods.size < 4:
        raise spice.SimulationError("the transistor ring does not start in the probe run")
    settled = np.abs(periods / periods[-1] - 1) < tolerance
    unsettled = np.flatnonzero(~settled)
    first = 0 if unsettled.size == 0 else unsettled[-1] + 1
    if periods.size - first < 3:
        raise spice.SimulationError("the transistor ring is still starting at the end of the probe run")
    return crossings[first], float(np.mean(periods[first:]))


def plan_transistor_run(data, vdd, state):
    """Reference delay that puts the ring at the settled phase error and the first divided edge in lock.

    The reference stands still in the probe, so the ring and divider run exactly as they will until the
    first reference edge. The PFD starts cleared, so the first reference edge must meet the divider's first
    edge where the settling run left the divided edge against clk_ref. Of the ring crossings near there,
    the one that puts the sampling edge at the static error is taken.
    """
    time = data["time"]
    divided = rising(data, "v(xana.div)", vdd)
    if divided.size == 0:
        raise spice.SimulationError("the transistor divider gives no edge in the probe run")

    # With no reference, the helper pumps down from the first divided edge on, so only the ring
    # crossings before it are used, and extended at the steady period.
    ring = measure.crossings(time, data["v(xana.outp)"] - data["v(xana.outn)"], 0.0, rising=True, hysteresis=0.1)
    ring = ring[ring < divided[0]]
    start, period = steady_start(ring)
    if divided[0] < start + 2e-9:
        raise spice.SimulationError(f"the transistor divider fires at {divided[0] * 1e9:.2f} ns, before the "
                                    f"ring is steady at {start * 1e9:.2f} ns")
    clock = divided[0] - state["divider_offset"]
    wanted = clock - state["clock_latency"] + state["sampling_latency"] + state["static_error"]
    candidates = np.concatenate((ring[ring > start], ring[-1] + np.arange(1, 4) * period))
    crossing = candidates[np.argmin(np.abs(candidates - wanted))]
    if abs(crossing - wanted) > period:
        raise spice.SimulationError("no ring crossing fits the divider's first edge")
    delay = crossing - state["static_error"] - state["sampling_latency"]
    return delay, divided[0] - (delay + state["clock_latency"]), 1 / period


def transistor_run(folder, vdd, state):
    """Ten reference cycles on transistors alone: period count, sign of the correction, supply power."""
    far = 1e-3
    probe_folder, _ = run_deck("loop_transistor.sp", folder, "transistor_probe",
                               transistor_params(state, far, PROBE_TIME))
    probe = measure.read_wrdata(probe_folder / "transistor.txt")
    delay, divider_offset, frequency = plan_transistor_run(probe, vdd, state)

    first_edge = delay + state["sampling_latency"]
    stop = first_edge + TRANSISTOR_CYCLES * T_REF + 1.5e-9
    run_folder, _ = run_deck("loop_transistor.sp", folder, "transistor", transistor_params(state, delay, stop))
    data = measure.read_wrdata(run_folder / "transistor.txt")
    time = data["time"]
    cycles = measure.sampled_errors(time, data["v(xana.xsspd.trk)"], data["v(xana.outp)"],
                                    data["v(xana.outn)"], vdd)
    if cycles.edge.size != TRANSISTOR_CYCLES + 1:
        raise spice.SimulationError(f"{cycles.edge.size} sampling edges in the transistor run, "
                                    f"need {TRANSISTOR_CYCLES + 1}")
    charges = measure.cycle_charges(time, data["v(xana.xfilter.zero)"], data["v(xana.vctrl)"], cycles.edge, C1, C2)
    errors = cycles.error[:-1]
    signs = measure.judge_signs(errors, charges, state["static_error"], SIGN_THRESHOLD)
    power = measure.supply_power(time, data["i(vsupply)"], vdd, cycles.edge[0], cycles.edge[-1])
    helper = sum(measure.pulses(time, data[name], vdd, cycles.edge[0], cycles.edge[-1])
                 for name in ("v(xana.up)", "v(xana.dn)"))
    np.savetxt(Path(folder, "transistor_cycles.txt"),
               np.column_stack([cycles.edge[:-1], errors, cycles.count[1:], charges]),
               header="edge_s error_s ring_periods_to_next charge_c")
    return {
        "transistor_probe_mhz": frequency / 1e6,
        "transistor_start_divider_offset_ps": divider_offset * 1e12,
        "transistor_cycles": TRANSISTOR_CYCLES,
        "transistor_count_errors": int(np.sum(cycles.count[1:] != N)),
        "transistor_sign_cycles": signs.judged,
        "transistor_sign_errors": signs.wrong,
        "transistor_helper_pulses": helper,
        "transistor_phase_first_ps": errors[0] * 1e12,
        "transistor_phase_last_ps": cycles.error[-1] * 1e12,
        "transistor_charge_rms_fc": float(np.sqrt(np.mean(charges ** 2))) * 1e15,
        "power_mw": power * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    vdd = float(corner["vdd"])
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "loop" / args.corner)
    try:
        spice.prepare(folder, args.corner)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            band, vctrl0, ring = start_point(folder, vdd, pool)
            settling, state = settling_run(folder, vdd, band, vctrl0, ring, pool)
            transistor = transistor_run(folder, vdd, state)
    except (spice.SimulationError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [settling[name] for name in ("lock_wander_ps", "static_error_ps")] + list(transistor.values())
    if not all(np.isfinite(figures)):
        print("loop: a figure is not finite", file=sys.stderr)
        return 1

    # START POINT, TRANSISTOR RING
    print(f"band = {band}")
    print(f"trim_code = {TRIM_MID}")
    print(f"ring_mhz = {ring['f0'] / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {ring['gain'] / 1e6:.2f}")
    print(f"vctrl_operating_v = {vctrl0:.4f}")
    print(f"ring_peak_v = {ring['peak']:.4f}")
    print(f"ring_slope_v_per_ns = {ring['slope'] * 1e-9:.3f}")
    print(f"divider_delay_ps = {ring['divider_delay'] * 1e12:.1f}")

    # SETTLING RUN, FITTED RING AND BEHAVIOURAL DIVIDER
    for name, value in settling.items():
        print(f"{name} = {value:.4f}")

    # TEN CYCLES ON TRANSISTORS ALONE
    for name, value in transistor.items():
        print(f"{name} = {value:.4f}")

    # COST
    start_cpu = sum(cost["cpu_s"] for name, cost in COSTS.items() if name.startswith("ring_"))
    print(f"cpu_start_point_s = {start_cpu:.0f}")
    for name in ("open", "closed", "transistor_probe", "transistor"):
        cost = COSTS[name]
        print(f"cpu_{name}_s = {cost['cpu_s']:.0f}")
        if "mean_step_ps" in cost:
            print(f"mean_step_{name}_ps = {cost['mean_step_ps']:.2f}")
        if "iterations_per_step" in cost:
            print(f"iterations_per_step_{name} = {cost['iterations_per_step']:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
