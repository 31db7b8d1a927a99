#!/usr/bin/env python3
"""Transistor loop at one corner in the two-run form: start point, settling run, ten transistor cycles."""

import argparse
import dataclasses
import json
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
from hasvel import measure, spice  # noqa: E402

N = 14
F_REF = 50e6
T_REF = 1 / F_REF
F_TARGET = N * F_REF
START_ERROR = 200e-12
TRIM_MID = 64
TRIM_GAIN = 0.005 / 0.007  # of the frequency per volt of vtrim, 0.5 % for each 7 mV code
HELPER_CYCLES = 1
# The logic spends HELPER_CYCLES in acquisition, where the helper would pump on whatever offset the divided
# edge has from the reference, so the settling run enables the helper's pump only with its dead zone.
HELPER_QUIET = True
START_EDGES = 3  # sampling edges from the hand-over over which the start frequency is read
WINDOW_CYCLES = 60  # of the window alone, whose filters settle with 0.3 to 0.4 us
WINDOW_FLOOR = 1e-6
OFFSET_PASSES = 8
OFFSET_TOLERANCE = 1e-7
SETTLING_CYCLES = 50  # reference cycles after the hand-over, the last SETTLED_CYCLES judged
SETTLED_CYCLES = 20
# The settling run pauses every CHECK_CYCLES from 2 * SETTLED_CYCLES after the hand-over on, and ends once
# the last SETTLED_SPAN cycles stay within SETTLED_LIMIT, half the lock rows' wander, and the integrator stands
# still over them.
CHECK_CYCLES = 5
SETTLED_SPAN = SETTLED_CYCLES
SETTLED_LIMIT = 5e-12
TRANSISTOR_CYCLES = 10
RESET_RELEASE = 5e-9  # after the first reference edge, which the logic spends in reset
STEP = 25e-12
# The ring's frequency still rises by about 0.1 % from 15 to 40 ns after its start, so it is read from 40 ns on.
RING_TIME = 80e-9
RING_SETTLE = 40e-9
# Bands lie some 6 % apart, so the search between them reads the ring from 15 to 40 ns.
SEARCH_TIME = 40e-9
SEARCH_SETTLE = 15e-9
GAIN_SPAN = 0.05  # V either side of the operating point
START_BAND = 6  # the typical corner's band, where the band walk starts
# The transistor deck holds its reference still until the first divided edge after RING_SETTLE, and the probe
# reads the ring from RING_SETTLE to its end.
PROBE_TIME = RING_SETTLE + T_REF + 3e-9
LOW_LEAD = 5e-9  # before a reference edge, with the reference low, for a transistor deck that starts later
C1 = 80e-12  # eight 10 pF plates of hasvel_filter
C2 = 1.2e-12
# Cycles closer than this to the static point are not judged for sign. At 0.024 fC/ps the pump moves
# about 0.07 fC here, above the cycle-to-cycle spread of the parasitic charge in the transistor cycles.
SIGN_THRESHOLD = 3e-12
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
    output = spice.run((BENCHES / deck).read_text(), folder, name)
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


def process_cpu():
    """CPU seconds of this process and of its finished children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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

def ring_figures(path, vdd=1.8, divider=True, settle=RING_SETTLE):
    """Frequency, differential peak and edge rate of one ring run, the trim level and the divider's delay."""
    data = measure.read_wrdata(path)
    time, ring = data["time"], data["v(outp)"] - data["v(outn)"]
    late = time > settle
    frequency = measure.frequency(time, ring, 0.0, t0=settle, t1=time[-1], hysteresis=0.2)
    below = measure.crossings(time[late], ring[late], -0.2, rising=True, hysteresis=0.1)
    above = measure.crossings(time[late], ring[late], 0.2, rising=True, hysteresis=0.1)
    pairs = [(low, above[above > low][0]) for low in below if np.any(above > low)]
    if not pairs:
        raise spice.SimulationError(f"{path}: the ring does not cross zero")
    slope = 0.4 / np.mean([high - low for low, high in pairs])
    figures = {"f0": frequency, "peak": float(np.max(ring[late])), "slope": float(slope),
               "vtrim": float(data["v(vtrim)"][-1])}
    if divider and "v(div)" in data:
        figures["divider_delay"] = divider_delay(time, ring, data["v(div)"], vdd, settle)
    if "v(tap_early)" in data and "v(tap_late)" in data:
        figures["early_phase"] = tap_phase(time, ring, data["v(tap_early)"], vdd, frequency, True, settle)
        figures["late_phase"] = tap_phase(time, ring, data["v(tap_late)"], vdd, frequency, False, settle)
    return figures


def tap_phase(time, ring, tap, vdd, frequency, leads, settle=RING_SETTLE):
    """Median share of a ring period by which a tap's rising edge leads (or lags) the rising zero crossing."""
    crossings = measure.crossings(time, ring, 0.0, rising=True, hysteresis=0.1)
    crossings = crossings[crossings > settle]
    edges = measure.crossings(time, tap, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    gaps = []
    for crossing in crossings:
        side = edges[edges < crossing] if leads else edges[edges > crossing]
        if side.size:
            gaps.append(crossing - side[-1] if leads else side[0] - crossing)
    if not gaps:
        raise spice.SimulationError("a slip tap gives no edge beside the ring's crossings")
    return float(np.median(gaps) * frequency)


def divider_delay(time, ring, divided, vdd, settle=RING_SETTLE):
    """Median delay from the ring's rising differential zero crossing to the divided edge that follows.

    Taken from the sampled crossing rather than from tap_div, so a behavioural divider with this delay puts
    its edge where the transistor divider does relative to the phase that the detector sees.
    """
    crossings = measure.crossings(time, ring, 0.0, rising=True, hysteresis=0.1)
    edges = measure.crossings(time, divided, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    edges = edges[edges > settle]
    before = np.searchsorted(crossings, edges) - 1
    if edges.size == 0 or np.any(before < 0):
        raise spice.SimulationError("the divider gives no output edge after a ring edge")
    return float(np.median(edges - crossings[before]))


def ring_point(folder, band, vctrl, vdd, divider=True, search=False):
    stop, settle, prefix = (SEARCH_TIME, SEARCH_SETTLE, "search") if search else (RING_TIME, RING_SETTLE, "ring")
    params = {"stop": stop, "step": STEP, "vctrl": vctrl}
    params.update(zip(["band3", "band2", "band1", "band0"], bits(band, 4)))
    name = f"{prefix}_band{band}_{vctrl * 1e3:.0f}mv"
    run_folder, output = run_deck("loop_ring.sp", folder, name, params)
    # A search run at the slowest bands can hold no divided edge after its settling time, and needs none.
    figures = ring_figures(run_folder / "ring.txt", vdd, divider and not search, settle)
    figures["tuning"] = read_levels(output, "ringnode", RING_TUNING, "xana.xring.")
    return figures


def read_levels(output, tag, names, prefix):
    """Node levels printed as 'tag name value' lines, every name once and each a plausible voltage."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == tag:
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise spice.SimulationError(f"{tag} of {fields[1]} is not a number: {fields[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"no {tag} of {len(missing)} nodes, first {missing[0]}")
    wild = [name for name in names if not math.isfinite(found[name]) or abs(found[name]) > 10]
    if wild:
        raise spice.SimulationError(f"{tag} of {wild[0]} is {found[wild[0]]}")
    return {prefix + name: found[name] for name in names}


def start_point(folder, vdd, pool):
    """Band nearest the target at 0.9 V with trim at mid, then the tuning law around it.

    The walk starts from the band that START_BAND's frequency points to, so it takes two or three runs where a
    bisection over the sixteen bands takes four or five, and ends in the same band.
    """
    from hasvel import fit
    found = {}

    def frequency(band):
        if band not in found:
            found[band] = ring_point(folder, band, 0.9, vdd, search=True)["f0"]
        return found[band]

    band = fit.nearest_band(frequency, F_TARGET, fit.band_guess({START_BAND: frequency(START_BAND)}, F_TARGET))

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


# DETECTOR STATE AT THE END OF THE SETTLING RUN

SNAPSHOT_BLOCKS = ("xsspd", "xcp", "xpfd", "xbias", "xrefbuf", "xfilter")
SNAPSHOT_NETS = ("vctrl", "vsp", "vsn", "s_track", "s_hold", "clk_cmp", "up", "dn", "ib_sspd", "ib_cp", "ib_trim")
BENCH_NETS = ("ref", "clk_ref")  # ports of hasvel_analog, named alike in both decks
# set by the transistor deck itself, so that its probe starts the same way without a snapshot
DECK_START = {"xana.xpfd.upraw", "xana.xpfd.dnraw", "xana.xpfd.xupff.a_1108_47#", "xana.xpfd.xdnff.a_1108_47#"}
SNAPSHOT_GROUP = 16  # nodes a line in the snapshot script
RING_TUNING = ("vbp", "vbn", "st", "sc")  # the ring's slow nodes, printed by loop_ring.sp


def netlist_lines(text):
    """Element and control lines of a netlist, continuations joined, comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """Ports and element nodes of every subcircuit, with the subcircuit each X line calls."""
    found = {}
    current = None
    for text in texts:
        for line in netlist_lines(text):
            tokens = [token for token in line.split() if "=" not in token]
            if tokens[0] == ".subckt":
                current = tokens[1]
                found[current] = {"ports": tokens[2:], "elements": []}
            elif tokens[0] == ".ends":
                current = None
            elif current and tokens[0][0] == "x":
                found[current]["elements"].append((tokens[0], tokens[1:-1], tokens[-1]))
            elif current and tokens[0][0] in "rc":
                found[current]["elements"].append((tokens[0], tokens[1:3], None))
    return found


def inner_nodes(found, name, prefix):
    """Every node inside one instance of a subcircuit, by ngspice's dotted name, its ports left out."""
    ports = set(found[name]["ports"])
    nodes = set()
    for instance, connections, called in found[name]["elements"]:
        nodes.update(f"{prefix}.{node}" for node in connections if node not in ports and node != "0")
        if called in found:
            nodes.update(inner_nodes(found, called, f"{prefix}.{instance}"))
    return nodes


def chain_nodes(found, name, port):
    """Inner nodes of a subcircuit that reach port through resistors alone and touch only resistors and capacitors.

    These are the nodes of a slow resistor chain, whose charge no fast device sets.
    """
    links, driven = {}, set()
    for element, connections, called in found[name]["elements"]:
        # a kit device by its name after the library prefix, a primitive by its first letter
        kind = called.split("__")[-1][:3] if called else element[0]
        if kind in ("res", "r"):
            first, second = connections[:2]
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
        elif kind not in ("cap", "c"):
            driven.update(connections)
    ports = set(found[name]["ports"])
    reached, pending = set(), [port]
    while pending:
        for node in links.get(pending.pop(), ()):
            if node not in reached | ports | driven and node != "0":
                reached.add(node)
                pending.append(node)
    return sorted(reached)


def analog_netlist():
    texts = [path.read_text() for path in sorted(spice.CELLS.glob("*.spice"))]
    texts.append((spice.pdk_root() / spice.KIT_CELLS).read_text())
    found = subcircuits(texts)
    if "hasvel_analog" not in found:
        raise spice.SimulationError("no hasvel_analog in cells/")
    return found


def trim_chain():
    """The trim filter's chain nodes by ngspice's dotted name, which the settling deck starts at the trim level."""
    found = analog_netlist()
    instances = [instance for instance, _, called in found["hasvel_analog"]["elements"] if called == "hasvel_trim"]
    if len(instances) != 1 or "vtrim" not in found["hasvel_trim"]["ports"]:
        raise spice.SimulationError("hasvel_analog needs one hasvel_trim with a vtrim port")
    return [f"xana.{instances[0]}.{node}" for node in chain_nodes(found, "hasvel_trim", "vtrim")]


def window_nodes():
    """The window's instance in hasvel_analog and its filter nodes, those that hold a kit capacitor."""
    found = analog_netlist()
    instances = [instance for instance, _, called in found["hasvel_analog"]["elements"] if called == "hasvel_window"]
    if len(instances) != 1:
        raise spice.SimulationError("hasvel_analog needs one hasvel_window")
    ports = set(found["hasvel_window"]["ports"])
    nodes = {node for _, connections, called in found["hasvel_window"]["elements"]
             if called and called.split("__")[-1].startswith("cap") for node in connections}
    return instances[0], sorted(nodes - ports - {"0"})


def window_start(folder, vctrl, delay):
    """Each window filter node at a deck's start, as it stands once the comparators' kickback has settled.

    From the operating point the kickback lifts the mean of each filter node by several millivolts, which then
    drains through the node's resistor over about 1.5 us, tens of nanoamperes into vctrl at first. The window
    runs alone with vctrl held, and each node's level at the instant of the cycle at which the decks start is
    extrapolated from three cycles. Returns the start and settled level of each node by its name in the decks.
    """
    instance, nodes = window_nodes()
    if not nodes:
        return {}
    columns = " ".join(f"v(xwindow.{node})" for node in nodes)
    files = {"window.ctl": f"* window filter nodes\n.control\nwrdata window.txt {columns}\n.endc\n"}
    params = {"delay": delay, "vctrl": vctrl, "stop": WINDOW_CYCLES * T_REF + 1e-9}
    run_folder, _ = run_deck("loop_window.sp", folder, "window", params, files)
    data = measure.read_wrdata(run_folder / "window.txt")
    return {f"xana.{instance}.{node}": settled_level(data["time"], data[f"v(xwindow.{node})"]) for node in nodes}


def settled_level(time, level):
    """A node's level at the run's start and its limit at the same instant of later cycles."""
    if time[-1] < WINDOW_CYCLES * T_REF:
        raise spice.SimulationError(f"the window run ends at {time[-1] * 1e9:.1f} ns")
    samples = np.array([0, WINDOW_CYCLES // 3, 2 * WINDOW_CYCLES // 3, WINDOW_CYCLES]) * T_REF
    start, *later = np.interp(samples, time, level)
    return float(start), measure.geometric_limit(*later, floor=WINDOW_FLOOR)


def start_files(chain, window, vctrl):
    """Start of the trim chain at the trim level and of the window's filter nodes at their settled levels.

    A window node that starts at vctrl follows the deck's own vctrl, which the closed run moves.
    """
    lines = [f".ic v({node})={{vtrim}}" for node in chain]
    for node, (start, level) in window.items():
        value = f"{{vctrl + ({level - start:.6g})}}" if abs(start - vctrl) < 1e-6 else f"{level:.9g}"
        lines.append(f".ic v({node})={value}")
    return {"start.spice": "\n".join(lines) + "\n" if lines else "* no start levels\n"}


def snapshot_nodes():
    """The detector's, pumps' and PFD's nodes, with the analog nets between them, that start the transistor deck."""
    found = analog_netlist()
    top = found.get("hasvel_analog")
    nodes = {f"xana.{net}" for net in SNAPSHOT_NETS} | set(BENCH_NETS)
    for instance, _, called in top["elements"]:
        if instance in SNAPSHOT_BLOCKS:
            nodes.update(inner_nodes(found, called, f"xana.{instance}"))
    missing = {f"xana.{block}" for block in SNAPSHOT_BLOCKS} - {f"xana.{i}" for i, _, _ in top["elements"]}
    if missing:
        raise spice.SimulationError(f"hasvel_analog has no {', '.join(sorted(missing))}")
    return sorted(nodes - DECK_START)


def snapshot_files(nodes):
    """Save lines for the settling run and the script that reads every node at the snapshot time."""
    saves = "".join(f".save v({node})\n" for node in nodes) or "* no snapshot\n"
    script = ["* detector state at the snapshot time", ".control"]
    for start in range(0, len(nodes), SNAPSHOT_GROUP):
        script.append("foreach node " + " ".join(nodes[start:start + SNAPSHOT_GROUP]))
        script += ["  let snapshot = v($node)[length(time) - 1]",
                   '  echo "snapshot $node $&snapshot"', "end"]
    script += [".endc", ""]
    return {"snapshot.spice": saves, "snapshot.ctl": "\n".join(script)}


def read_snapshot(output, nodes):
    """Node voltages printed by the snapshot script, every node once and each a plausible voltage."""
    return read_levels(output, "snapshot", nodes, "")


def start_lines(snapshot):
    if not snapshot:
        return "* no snapshot, every other node from the operating point\n"
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in snapshot.items())


# SETTLED TEST

def judge_files(vdd, gain):
    """Shell script that runs the settled test on the run so far, gain being the ring's fractional gain per volt.

    ngspice takes a '>' on its own command line as its own redirect, so the command sits in a script.
    """
    command = f"{sys.executable} {Path(__file__).resolve()} --settled . --vdd {vdd:g} --gain {gain:.6g}"
    return {"judge.sh": command + " > judge.log 2>&1\n"}


def settled_errors(errors, zeros, gain):
    """Whether the last SETTLED_SPAN cycles hold within SETTLED_LIMIT with the filter's integrator standing still.

    At the turning point of an undershoot the phase holds still while the pump still charges C1, so the step of
    the zero node over the span, held as a frequency for another span, must move the phase no further either.
    """
    if len(errors) < SETTLED_SPAN or len(zeros) != len(errors):
        return False
    return (measure.held(errors, SETTLED_SPAN, SETTLED_LIMIT)
            and measure.drift_within(zeros[-SETTLED_SPAN:], gain, T_REF, SETTLED_LIMIT))


def settled_so_far(folder, vdd, gain):
    """Whether the settling run so far has settled after the hand-over, and the cycles it has run since."""
    data = measure.read_wrdata(Path(folder, "judge.txt"))
    enables = rising(data, "v(sspd_en)", vdd)
    if enables.size == 0:
        return False, 0
    cycles = measure.sampled_errors(data["time"], data["v(xana.xsspd.trk)"], data["v(xana.outp)"],
                                    data["v(xana.outn)"], vdd)
    counts = np.where(cycles.count < 0, N, cycles.count)
    after = cycles.edge > enables[0] - 1e-9
    errors = measure.unwrap(cycles.error, counts, N, 1 / F_TARGET)[after]
    zeros = np.interp(cycles.edge[after], data["time"], data["v(xana.xfilter.zero)"])
    return settled_errors(errors, zeros, gain), errors.size


def judge(folder, vdd, gain):
    """Write the verdict as a one-point ASCII rawfile, which the settling run loads as a plot of its own."""
    settled, cycles = settled_so_far(folder, vdd, gain)
    lines = ["Title: settled test", "Date: none", f"Plotname: verdict after {cycles} cycles", "Flags: real",
             "No. Variables: 1", "No. Points: 1", "Variables:", "\t0\tverdict\tnotype", "Values:",
             f" 0\t{0 if settled else 1}", ""]
    Path(folder, "verdict.raw").write_text("\n".join(lines))
    print(f"settled = {int(settled)}")
    print(f"cycles_after_handover = {cycles}")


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
            "trim_gain": TRIM_GAIN,
            "swing": swing, "shape": shape, "early_phase": ring["early_phase"], "late_phase": ring["late_phase"]}


def fitted_frequency(fit, vctrl, vtrim):
    """Frequency of the fitted ring at vctrl and vtrim (numbers or arrays alike), as the behavioural ring computes
    it in its one band."""
    vctrl, vtrim = np.asarray(vctrl, dtype=float), np.asarray(vtrim, dtype=float)
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vtrim))):
        raise ValueError("vctrl and vtrim must be finite")
    frequency = (fit["fastest_ghz"] * 1e9 * (1 + fit["trim_gain"] * (vtrim - fit["trim_mid"]))
                 * np.maximum(0.05, 1 + fit["vco_gain"] * (vctrl - 0.9)))
    return float(frequency) if frequency.ndim == 0 else frequency


def zero_node_frequency_error(fit, data, t0, t1):
    """Mean frequency error over [t0, t1] of the fitted ring with vctrl at the zero node.

    Between the pump's pulses the sampler's standing sink holds vctrl below the zero node, and in lock the pulses
    cancel it, so a cycle's mean vctrl sits at the zero node. The ring's frequency there is the one that the
    loop must hold once the hand-over is done, the trim filter's step at the hand-over included.
    """
    frequency = fitted_frequency(fit, data["v(xana.xfilter.zero)"], data["v(xana.vtrim)"])
    return measure.mean_between(data["time"], frequency, t0, t1) / F_TARGET - 1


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


def plan_closed_run(data, vdd, read_frequency, closed_frequency, handover_edge, count_open):
    """Reference shift and divider count for the closed run.

    The fitted ring's phase runs from a fixed start, and the closed run differs from the open run by a fixed
    step of vctrl, so its crossings are those of the open run scaled by the ratio of the open run's frequency
    over the read window to the closed run's. The shift puts a rising crossing START_ERROR after the sampling
    edge of the hand-over cycle, and the count puts the divided edge nearest the reference edge there.
    """
    ring = measure.crossings(data["time"], data["v(xana.outp)"] - data["v(xana.outn)"], 0.0, rising=True,
                             hysteresis=0.1)
    edges = data["cycles"].edge
    clocks = rising(data, "v(clk_ref)", vdd)
    divided = rising(data, "v(xana.div)", vdd)
    if ring.size < 4 or divided.size < 2 or clocks.size < 2:
        raise spice.SimulationError("the open-loop run has too few ring, divider or clock edges")
    scale = read_frequency / closed_frequency
    clock = clocks[np.argmin(np.abs(clocks - handover_edge))]
    sample = edges[np.argmin(np.abs(edges - clock))]
    if abs(clock - handover_edge) > T_REF / 4 or abs(sample - clock) > T_REF / 4:
        raise spice.SimulationError("the open-loop run has no clock or sampling edge at the hand-over")

    shifts = ring * scale - START_ERROR - sample
    shift = float(shifts[np.argmin(np.abs(shifts))])

    # divided edge as a ring crossing plus a fixed lag, moved by whole ring periods by the count
    last = divided[np.argmin(np.abs(divided - clock))]
    lead = ring[ring <= last][-1]
    target = clock + shift
    divided_closed = lead * scale + last - lead
    steps = np.round((divided_closed - target) * F_TARGET)
    count = int((count_open + steps) % N)
    offset = divided_closed - steps / F_TARGET - target
    return shift, count, float(offset)


def closed_schedule(delay, handover_edge, start_delay):
    """End, first check and check interval of the closed run.

    The transistor deck starts start_delay before its first reference edge, so every check and the end fall
    at the matching instant of a cycle. The run reaches SETTLING_CYCLES past the hand-over unless it settles
    before.
    """
    # A deck that starts more than a period before its first edge holds the reference low until then, so
    # its start matches an instant late in the low half of a cycle.
    lead = start_delay if start_delay < T_REF else LOW_LEAD
    phase = (-lead) % T_REF
    # The last sampling edge needs a ring crossing after it, so the run goes on 2 ns past it at least.
    cycles = np.ceil((handover_edge + SETTLING_CYCLES * T_REF + 2e-9 - delay - phase) / T_REF)
    stop = delay + phase + cycles * T_REF
    interval = CHECK_CYCLES * T_REF
    check = stop - np.floor((stop - handover_edge - 2 * SETTLED_CYCLES * T_REF) / interval) * interval
    return float(stop), float(check), interval, lead


def read_edges(cycles, handover):
    """Indices of the START_EDGES sampling edges from the first one after the hand-over."""
    first = np.flatnonzero(cycles.edge > handover - 1e-9)
    if first.size < START_EDGES:
        raise spice.SimulationError(f"{first.size} sampling edges after the hand-over, need {START_EDGES}")
    return first[:START_EDGES]


def settling_run(folder, vdd, band, vctrl0, ring, pool, beside=None, handover_cycles=None):
    """Open loop through the hand-over, frequency correction, then the closed loop from a START_ERROR phase error.

    The open-loop run takes the logic through the same hand-over as the closed run with both pumps held off,
    and reads the ring's frequency over the sampling edges at which the closed run's start is read. beside, if
    given, runs on the pool beside the closed run. handover_cycles ends the closed run that many cycles after
    the hand-over, for development.
    """
    fit = fitted_ring(ring)
    vvp = compile_logic(folder, band)
    # The behavioural divider adds about 13 ps of bridges and edges to its counter's delay.
    counter_delay = max(ring["divider_delay"] - 13e-12, 1e-12)
    gain = ring["gain"] / F_TARGET
    delay0 = 2e-9
    count_open = 0

    # WINDOW FILTERS AND THE HAND-OVER PROBE
    handover_edge = handover_probe(folder, band, delay0, vvp)
    windowed = pool.submit(window_start, folder, vctrl0, delay0)
    files = dict(behavioural_files(), **judge_files(vdd, gain),
                 **start_files(trim_chain(), windowed.result(), vctrl0))

    # OPEN LOOP THROUGH THE HAND-OVER, BOTH PUMPS OFF
    # the last read edge needs a ring crossing after it
    open_stop = handover_edge + (START_EDGES - 1) * T_REF + 2e-9
    params = {"delay": delay0, "release": RESET_RELEASE, "stop": open_stop, "step": STEP, "vctrl": vctrl0,
              "vtrim": ring["vtrim"], "divider_count": count_open, "divider_delay": counter_delay,
              "check": 1.0, "interval": 1.0, "pumps": 0, "quiet": int(HELPER_QUIET)}
    params.update({f"fit_{key}": value for key, value in fit.items()})
    nodes = snapshot_nodes()
    # The open loop keeps no snapshot, so it saves no more vectors than it reads.
    opened = pool.submit(run_deck, "loop_settling.sp", folder, "open", params,
                         dict(files, **snapshot_files([]), **{"logic.spice": logic_model(vvp, band, 1)}))
    files.update(snapshot_files(nodes))
    open_folder, _ = opened.result()
    data = settling_data(open_folder / "settling.txt", vdd)
    cycles = data["cycles"]
    counts = np.where(cycles.count < 0, N, cycles.count)
    errors = measure.unwrap(cycles.error, counts, N, 1 / F_TARGET)
    read = read_edges(cycles, handover_edge)
    open_error = measure.frequency_error(errors[read], T_REF)
    # With the detector's pump held off its standing sink current holds vctrl below the zero node by I R. In
    # lock the pump's pulses cancel it and a cycle's mean vctrl sits at the zero node, so the ring's frequency
    # there, not at vctrl, is the one that the hand-over must put on target.
    split = data["v(xana.xfilter.zero)"] - data["v(xana.vctrl)"]
    standing = measure.mean_between(data["time"], split, cycles.edge[read[0]], cycles.edge[read[-1]])
    standing_edge = float(np.mean(np.interp(cycles.edge[read], data["time"], split)))
    stored_error = zero_node_frequency_error(fit, data, cycles.edge[read[0]], cycles.edge[read[-1]])
    vctrl1 = vctrl0 - stored_error * F_TARGET / ring["gain"]
    shift, count, divider_offset = plan_closed_run(data, vdd, read_frequency=F_TARGET * (1 + open_error),
                                                   closed_frequency=F_TARGET * (1 + open_error - stored_error),
                                                   handover_edge=handover_edge, count_open=count_open)
    delay = delay0 + shift
    handover_edge += shift
    fitting = pool.submit(beside) if beside else None

    # CLOSED LOOP
    # The transistor deck's first reference edge is the first divided edge after RING_SETTLE, more than a period
    # after its start, so the run needs no probe to find the instant at which it ends.
    stop, check, interval, lead = closed_schedule(delay, handover_edge, RING_SETTLE)
    if handover_cycles:
        stop, check = handover_edge + handover_cycles * T_REF + 2e-9, 1.0
    params.update({"delay": delay, "stop": stop, "vctrl": vctrl1, "divider_count": count, "check": check,
                   "interval": interval, "pumps": 1})
    closed_folder, output = run_deck("loop_settling.sp", folder, "closed", params,
                                     dict(files, **{"logic.spice": logic_model(vvp, band, 1)}))
    snapshot = read_snapshot(output, nodes)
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
    read = read_edges(cycles, handover)
    zeros = np.interp(cycles.edge[after], time, data["v(xana.xfilter.zero)"])
    if not handover_cycles and after.sum() < SETTLED_CYCLES + 1:
        raise spice.SimulationError(f"only {after.sum()} sampling edges after the hand-over")
    if not handover_cycles and after.sum() <= SETTLING_CYCLES and not settled_errors(errors[after], zeros, gain):
        raise spice.SimulationError(f"the settling run ended {after.sum() - 1} cycles past the hand-over, "
                                    "neither settled nor at its end")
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
    first = read[0]
    vctrl_first, vtrim_first = (float(np.interp(cycles.edge[first], time, data[f"v(xana.{node})"]))
                                for node in ("vctrl", "vtrim"))
    ring_start = fitted_frequency(fit, vctrl_first, vtrim_first)
    # The model carries the pump's standing current inside each cycle's charge, so its vctrl starts without
    # the standing drop across R that the open run shows at the sampling edges.
    start = {"phase": float(errors[first]), "vctrl": vctrl_first + standing_edge,
             "zero": float(np.interp(cycles.edge[first], time, data["v(xana.xfilter.zero)"])),
             "errors": errors[after]}
    # The fitted ring's law is exact for this run's ring, so the model's ring runs as this ring would at the
    # model's start vctrl, and the hand-over's frequency is this ring's at the zero node.
    start["model_frequency"] = fitted_frequency(fit, start["vctrl"], vtrim_first)
    handover_error = zero_node_frequency_error(fit, data, cycles.edge[read[0]], cycles.edge[read[-1]])
    figures = {
        "fit_shape": fit["shape"],
        "open_loop_freq_error_ppm": open_error * 1e6,
        "open_loop_standing_drop_mv": standing * 1e3,
        "open_loop_standing_drop_edge_mv": standing_edge * 1e3,
        "open_loop_zero_freq_error_ppm": stored_error * 1e6,
        "start_read_freq_error_ppm": measure.frequency_error(errors[read], T_REF) * 1e6,
        "start_ring_freq_error_ppm": (ring_start / F_TARGET - 1) * 1e6,
        "start_freq_error_ppm": handover_error * 1e6,
        "start_phase_ps": errors[first] * 1e12,
        "start_divider_offset_ps": divider_offset * 1e12,
        "divider_count": count,
        "vctrl_start_v": vctrl1,
        "helper_pulses_before_handover": acquiring,
        "helper_pulses_after_handover": surviving,
        "settling_cycles": int(after.sum()) - 1,
        "settling_slips": len(measure.slips(cycles.count[after], N)),
        "settling_locked": int(data["v(locked)"][-1] > vdd / 2),
    }
    if handover_cycles:
        return figures, None, start, fitting
    settled = measure.settled(errors[after], SETTLED_CYCLES)
    state = {
        "vctrl": snapshot["xana.vctrl"], "zero": snapshot["xana.xfilter.zero"],
        "vtrim": float(data["v(xana.vtrim)"][-1]), "band": code(levels, CONTROLS[:4], vdd),
        "trim": code(levels, CONTROLS[4:11], vdd), "wsel": code(levels, CONTROLS[11:], vdd),
        "static_error": settled.static_error, "sampling_latency": latency, "clock_latency": clock_latency,
        "divider_offset": divided_end, "snapshot": snapshot, "lead": lead,
    }
    figures.update({
        "vctrl_end_v": state["vctrl"],
        "divider_offset_end_ps": divided_end * 1e12,
        "snapshot_nodes": len(snapshot),
        "lock_wander_ps": settled.lock_wander * 1e12,
        "static_error_ps": settled.static_error * 1e12,
    })
    return figures, state, start, fitting


# TEN CYCLES ON TRANSISTORS ALONE

FAR = 1e-3  # a reference edge that never comes in the run


def early_pulse(state, vdd):
    """Start of the transistor deck's early reference pulse, the high phase the deck starts in, if any.

    If the settling run's reference was high at the instant the deck starts from, the pulse rose one period
    before that instant's next edge, so the deck's reference is high at t = 0 and falls as it did there.
    """
    return state["lead"] - T_REF if state["snapshot"]["ref"] > vdd / 2 else FAR


def transistor_params(state, delay, stop, early, period=T_REF, shift=0.0):
    params = {"delay": delay, "early": early, "period": period, "stop": stop, "step": STEP,
              "vctrl": state["vctrl"] + shift, "zero": state["zero"] + shift, "vtrim": state["vtrim"]}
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


def probe_ring(data):
    """Ring crossings of a probe from RING_SETTLE on, their steady frequency and the mean vctrl over them."""
    time = data["time"]
    ring = measure.crossings(time, data["v(xana.outp)"] - data["v(xana.outn)"], 0.0, rising=True, hysteresis=0.1)
    ring = ring[ring > RING_SETTLE]
    start, period = steady_start(ring)
    if start > ring[0]:
        raise spice.SimulationError(f"the transistor ring is still starting at {start * 1e9:.2f} ns")
    late = (time >= ring[0]) & (time <= ring[-1])
    vctrl = np.trapezoid(data["v(xana.vctrl)"][late], time[late]) / (time[late][-1] - time[late][0])
    return ring, 1 / period, float(vctrl)


def plan_transistor_run(data, vdd, state, scale=1.0):
    """Reference delay that puts the ring at the settled phase error, with the first reference edge at a divided edge.

    The reference stands still in the probe, so the ring and divider run as they will until the first
    reference edge, with every time in the run scale times that in the probe. The ring's tuning lines settle
    over some 30 ns, so the first reference edge is put at the first divided edge after RING_SETTLE, where the
    settling run left the divided edge against clk_ref. Of the ring crossings near there, the one that puts
    the sampling edge at the static error is taken.
    """
    divided = rising(data, "v(xana.div)", vdd)
    divided = divided[divided > RING_SETTLE]
    if divided.size == 0:
        raise spice.SimulationError(f"the transistor divider gives no edge after {RING_SETTLE * 1e9:.0f} ns "
                                    "in the probe run")
    ring, frequency, _ = probe_ring(data)
    if ring[0] > divided[0]:
        raise spice.SimulationError("no ring crossing before the divider's first edge in the probe run")

    # divided edge as a ring crossing plus a fixed lag, both moved to the run's time
    lead = ring[ring <= divided[0]][-1]
    divided_run = lead * scale + divided[0] - lead
    ring, period = ring * scale, scale / frequency
    clock = divided_run - state["divider_offset"]
    wanted = clock - state["clock_latency"] + state["sampling_latency"] + state["static_error"]
    candidates = np.concatenate((ring, ring[-1] + np.arange(1, 4) * period))
    crossing = candidates[np.argmin(np.abs(candidates - wanted))]
    if abs(crossing - wanted) > period:
        raise spice.SimulationError("no ring crossing fits the divider's first edge")
    delay = crossing - state["static_error"] - state["sampling_latency"]
    return delay, divided_run - (delay + state["clock_latency"]), frequency


def transistor_probe(folder, vdd, state, name="transistor_probe", start=None, early=FAR):
    """Ring and divider from the transistor deck's start with no reference rising edge."""
    params = transistor_params(state, FAR, PROBE_TIME, early, FAR)
    files = {"start.spice": start if isinstance(start, str) else start_lines(start or {})}
    probe_folder, _ = run_deck("loop_transistor.sp", folder, name, params, files)
    return measure.read_wrdata(probe_folder / "transistor.txt")


def start_shift(frequency, vctrl, settled, gain):
    """Step of vctrl and the zero node that puts the transistor ring at the target, and the run's time scale.

    settled is the zero node at the settling run's end. Between the pump's pulses the sampler's standing sink
    holds vctrl below the zero node, and in lock the pulses cancel it, so a cycle's mean vctrl sits at the zero
    node. The probe's frequency at its mean vctrl, where the reference stands still and no pulse comes, is
    therefore taken to the settled zero node.
    """
    if gain <= 0 or frequency <= 0:
        raise ValueError("the ring's frequency and gain must be positive")
    shift = (F_TARGET - frequency) / gain + vctrl - settled
    return shift, frequency / (frequency + gain * shift)


def window_levels(folder, lead):
    """The window's filter nodes at the transistor deck's start, from the settling run's window run.

    Each node is read at the instant of the cycle at which the deck starts, lead before a reference edge,
    and extrapolated from three cycles 20 apart as in window_start. A node of the vctrl side is returned as
    its offset from the window run's vctrl, the others as a level.
    """
    run_folder = Path(folder, "window")
    if not (run_folder / "params.spice").is_file():
        raise spice.SimulationError(f"{run_folder}: no window run")
    params = dict(re.findall(r"^\.param (\w+)=(\S+)$", (run_folder / "params.spice").read_text(), re.M))
    if "delay" not in params or "vctrl" not in params:
        raise spice.SimulationError(f"{run_folder}: no delay or vctrl in params.spice")
    delay, vctrl = float(params["delay"]), float(params["vctrl"])
    data = measure.read_wrdata(run_folder / "window.txt")
    instance, nodes = window_nodes()
    last = np.floor((data["time"][-1] - delay + lead) / T_REF)
    if last < 40:
        raise spice.SimulationError(f"the window run ends at {data['time'][-1] * 1e9:.1f} ns")
    samples = delay - lead + np.array([last - 40, last - 20, last]) * T_REF
    levels = {}
    for node in nodes:
        level = data[f"v(xwindow.{node})"]
        limit = measure.geometric_limit(*np.interp(samples, data["time"], level), floor=WINDOW_FLOOR)
        follows = bool(abs(level[0] - vctrl) < 1e-6)
        levels[f"xana.{instance}.{node}"] = (follows, limit - vctrl if follows else limit)
    return levels


def window_lines(levels):
    """Window filter nodes at the deck's start, those of the vctrl side at the deck's own vctrl."""
    return "".join(f".ic v({node})={{vctrl + ({value:.6g})}}\n" if follows else f".ic v({node})={value:.9g}\n"
                   for node, (follows, value) in levels.items())


def transistor_run(folder, vdd, state, gain):
    """Ten reference cycles on transistors alone: period count and supply power, and each cycle's phase error and
    net charge into the filter, whose signs judge_transistor_signs judges.

    A second probe starts from the settled state and the snapshot, with the reference as it stood at the
    snapshot but no rising edge, so the ring and the divider start as in the run. The probe gives the
    transistor ring's frequency once steady, and the run starts vctrl and the zero node shifted by the step
    that moves it to the target, gain being the ring's gain in Hz/V.
    """
    starting = {node: value for node, value in state["snapshot"].items()
                if node not in ("xana.vctrl", "xana.xfilter.zero")}
    start = start_lines(starting) + window_lines(window_levels(folder, state["lead"]))
    early = early_pulse(state, vdd)
    probe = transistor_probe(folder, vdd, state, "transistor_start", start, early)

    _, frequency, vctrl = probe_ring(probe)
    shift, scale = start_shift(frequency, vctrl, state["zero"], gain)
    delay, divider_offset, _ = plan_transistor_run(probe, vdd, state, scale)

    first_edge = delay + state["sampling_latency"]
    stop = first_edge + TRANSISTOR_CYCLES * T_REF + 1.5e-9
    run_folder, _ = run_deck("loop_transistor.sp", folder, "transistor",
                             transistor_params(state, delay, stop, early, shift=shift), {"start.spice": start})
    data = measure.read_wrdata(run_folder / "transistor.txt")
    time = data["time"]
    cycles = measure.sampled_errors(time, data["v(xana.xsspd.trk)"], data["v(xana.outp)"],
                                    data["v(xana.outn)"], vdd)
    if cycles.edge.size != TRANSISTOR_CYCLES + 1:
        raise spice.SimulationError(f"{cycles.edge.size} sampling edges in the transistor run, "
                                    f"need {TRANSISTOR_CYCLES + 1}")
    charges = measure.cycle_charges(time, data["v(xana.xfilter.zero)"], data["v(xana.vctrl)"], cycles.edge, C1, C2)
    errors = cycles.error[:-1]
    power = measure.supply_power(time, data["i(vsupply)"], vdd, cycles.edge[0], cycles.edge[-1])
    helper = sum(measure.pulses(time, data[name], vdd, cycles.edge[0], cycles.edge[-1])
                 for name in ("v(xana.up)", "v(xana.dn)"))
    np.savetxt(Path(folder, "transistor_cycles.txt"),
               np.column_stack([cycles.edge[:-1], errors, cycles.count[1:], charges]),
               header="edge_s error_s ring_periods_to_next charge_c")
    return {
        "transistor_probe_mhz": frequency / 1e6,
        "transistor_start_vctrl_shift_mv": shift * 1e3,
        "transistor_start_divider_offset_ps": divider_offset * 1e12,
        "transistor_cycles": TRANSISTOR_CYCLES,
        "transistor_count_errors": int(np.sum(cycles.count[1:] != N)),
        "transistor_helper_pulses": helper,
        "transistor_phase_first_ps": errors[0] * 1e12,
        "transistor_phase_last_ps": cycles.error[-1] * 1e12,
        "transistor_charge_first_fc": charges[0] * 1e15,
        "transistor_charge_rms_fc": float(np.sqrt(np.mean(charges ** 2))) * 1e15,
        "power_mw": power * 1e3,
    }, errors, charges


def judge_transistor_signs(parameters, temperature, errors, charges):
    """Wrong signs of the ten cycles' charges, judged against the detector's null.

    Fifty cycles after the hand-over the loop still carries the charge that its integrator took in while it pulled
    in, and bleeds it off over R C1 with the phase held some way from the null. A correct pump then charges the
    filter by the phase's distance from the null, not from that held phase, so the null of the detector fitted at
    the corner is the reference.
    """
    from hasvel import model
    null = model.pump_null(parameters, N - model.N_BASE, F_TARGET, temperature)
    signs = measure.judge_signs(errors, charges, null, SIGN_THRESHOLD)
    return {"transistor_sign_reference_ps": null * 1e12, "transistor_sign_cycles": signs.judged,
            "transistor_sign_errors": signs.wrong}


# MODEL FROM THE SAME START

def model_fit(corner, folder):
    from hasvel import fit
    temperature = float(spice.corner(corner)["temp"])
    # The comparison runs the model at N = 14 alone, so only its bands are searched and swept.
    parameters, _ = fit.measure_all(corner, Path(folder, "model"), (temperature,), jobs=1, every_band=False,
                                    nsels=(N - 12,))
    return parameters


def model_settling(parameters, band, temperature, start, cycles, offset):
    """Phase error of the model over the settling run's cycles, started as the transistors were at the hand-over.

    The model starts at the first sampling edge after the hand-over from the measured phase error, vctrl and zero
    node, with the ring offset from the model's table by the fraction offset.
    """
    from hasvel import model
    # fll_en is low from the hand-over on, as the logic holds it in tracking, so the bypass is open.
    controls = model.locked_controls(band, N - 12, temperature, trim=TRIM_MID, helper=False)
    loop = model.Loop(parameters, controls, start["vctrl"], phase_error=start["phase"], frequency_error=offset)
    loop.state = dataclasses.replace(loop.state, zero=start["zero"])
    errors, counts = [start["phase"]], [N]
    for _ in range(cycles - 1):
        seen = loop.cycle(controls)
        errors.append(seen.phase_error)
        counts.append(seen.ring_periods)
    return measure.unwrap(errors, counts, N, 1 / F_TARGET)


def start_frequency(parameters, band, temperature, start):
    """Ring's frequency error at the hand-over and its offset from the model's table.

    The transistors' frequency over the first START_EDGES sampling edges holds the detector's first corrections.
    The model's own correction over the same edges, its mean frequency error there less its error at the start,
    is taken off. That correction depends a little on the offset, so the two are solved together.
    """
    from hasvel import model
    if len(start["errors"]) < START_EDGES:
        raise ValueError(f"{len(start['errors'])} phase errors after the hand-over, need {START_EDGES}")
    read = measure.frequency_error(start["errors"][:START_EDGES], T_REF)
    vtrim = model.trim_voltage(parameters, TRIM_MID)
    table, _ = model.ring(parameters, band, vtrim, start["vctrl"], temperature)
    offset = 0.0
    for _ in range(OFFSET_PASSES):
        modelled = model_settling(parameters, band, temperature, start, START_EDGES, offset)
        correction = measure.frequency_error(modelled, T_REF) - (table * (1 + offset) / F_TARGET - 1)
        error = read - correction
        offset, previous = F_TARGET * (1 + error) / table - 1, offset
        if abs(offset - previous) < OFFSET_TOLERANCE:
            return error, offset
    raise spice.SimulationError(f"the model's start offset did not settle in {OFFSET_PASSES} passes")


def model_comparison(parameters, band, temperature, start):
    """The model from the settling run's start, its ring offset from its table to run as the settling run's ring
    does at the start vctrl.

    start_frequency's reading, the read edges less the model's own correction, is printed beside it. The model
    carries the sampler's standing sink inside each cycle's charge while the transistors carry it all the time,
    so over the first cycles that reading is off by tens of ppm.
    """
    from hasvel import model
    measured = start["errors"]
    table, _ = model.ring(parameters, band, model.trim_voltage(parameters, TRIM_MID), start["vctrl"], temperature)
    offset = start["model_frequency"] / table - 1
    read_error, _ = start_frequency(parameters, band, temperature, start)
    modelled = model_settling(parameters, band, temperature, start, measured.size, offset)
    figures = {"start_model_freq_error_ppm": read_error * 1e6, "model_start_offset_ppm": offset * 1e6}
    if measured.size > SETTLED_CYCLES:
        own = measure.settled(modelled, SETTLED_CYCLES)
        figures.update({"model_lock_wander_ps": own.lock_wander * 1e12,
                        "model_static_error_ps": own.static_error * 1e12})
    figures["model_error_pct"] = measure.model_error(modelled, measured) * 100
    return figures, modelled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=2, help="ngspice runs at a time")
    parser.add_argument("--settled", type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--vdd", type=float, help=argparse.SUPPRESS)
    parser.add_argument("--gain", type=float, help=argparse.SUPPRESS)
    parser.add_argument("--handover-cycles", type=int, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.settled:
        judge(args.settled, args.vdd, args.gain)
        return 0
    corner = spice.corner(args.corner)
    vdd = float(corner["vdd"])
    temperature = float(corner["temp"])
    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "loop" / args.corner)
    try:
        spice.prepare(folder, args.corner)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            band, vctrl0, ring = start_point(folder, vdd, pool)
            fitting = lambda: model_fit(args.corner, folder)  # noqa: E731
            settling, state, start, fitted = settling_run(folder, vdd, band, vctrl0, ring, pool,
                                                          fitting if args.jobs > 1 else None,
                                                          args.handover_cycles)
            # kept so that the transistor cycles can be run again from the same settling run
            Path(folder, "state.json").write_text(json.dumps(
                {"state": state, "band": band, "start": {key: value for key, value in start.items()
                                                         if key != "errors"}}, indent=1))
            transistor, cycle_errors, cycle_charges = (transistor_run(folder, vdd, state, ring["gain"]) if state
                                                       else ({}, None, None))
            # With one job the fit runs alone, so its own and its runs' CPU time is read around it.
            before = process_cpu()
            parameters = fitted.result() if fitted else fitting()
            fit_cpu = None if fitted else process_cpu() - before
        if state:
            transistor.update(judge_transistor_signs(parameters, temperature, cycle_errors, cycle_charges))
        compared, modelled = model_comparison(parameters, band, temperature, start)
        np.savetxt(Path(folder, "model_phase_error.txt"), np.column_stack([start["errors"], modelled]),
                   header="transistor_s model_s, settling cycles from the hand-over")
    except (RuntimeError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = list(settling.values()) + list(transistor.values()) + list(compared.values())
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

    # MODEL FROM THE SAME START
    for name, value in compared.items():
        print(f"{name} = {value:.4f}")

    # COST
    start_cpu = sum(cost["cpu_s"] for name, cost in COSTS.items() if name.startswith(("ring_", "search_")))
    print(f"cpu_start_point_s = {start_cpu:.0f}")
    for name in ("window", "open", "closed", "transistor_start", "transistor"):
        cost = COSTS.get(name)
        if cost is None:
            continue
        print(f"cpu_{name}_s = {cost['cpu_s']:.0f}")
        if "mean_step_ps" in cost:
            print(f"mean_step_{name}_ps = {cost['mean_step_ps']:.2f}")
        if "iterations_per_step" in cost:
            print(f"iterations_per_step_{name} = {cost['iterations_per_step']:.2f}")
    total = cpu.ru_utime + cpu.ru_stime
    if fit_cpu is None:
        fit_cpu = total - sum(cost["cpu_s"] for cost in COSTS.values())
    print(f"cpu_model_fit_s = {fit_cpu:.0f}")
    print(f"cpu_s = {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
