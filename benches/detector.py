"""Sampler and pump driven by hasvel_ring at 700 MHz, filter held at each end of the control range."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hasvel import detector, measure, spice, vco  # noqa: E402

N = 14
F_REF = 50e6
F_TARGET = N * F_REF
TRIM_MID = 64
CENTRE = 0.9
CONTROL_ENDS = (0.55, 1.25)
# The mismatch samples run at the typical corner's worst control voltage alone, as the plan asks. The nominal
# run there holds both ends and fails if the other end becomes the worse one.
CONTROL_WORST = 0.55
SAMPLE_CORNER = "tt"
STEP = 28e-12

# Band search: each trial starts the ring from a kick and reads it once the edges are regular. The search
# starts from the corner's band and walks to the nearest, which mismatch moves by one step at most.
TRIAL_STOP = 12e-9
TRIAL_READ = 6e-9
BAND_GUESS = {"tt": 6, "ss": 3, "ff": 11}
MIDDLE_BAND = 7

# Tuning gain: one run holds the control below the estimate and then above it. The ring's bias lines
# settle with a time constant of about 8 ns after a start or a step, so each segment is long and only its
# last READ_SPAN is read.
GAIN_SPAN = 0.05
GAIN_SEGMENTS = (40e-9, 40e-9)
READ_SPAN = 8e-9
GUESS_GAIN = 150e6
# The ring must run within this share of 700 MHz once its control is set.
FREQUENCY_TOLERANCE = 0.01

# Phase levels: after WARM_UP the reference holds the ring's phase STEP_PS above the expected zero for three
# cycles and then STEP_PS below it for three. Only the third cycle of each level is read, because part of a
# cycle's charge arrives in the next two. The ring's bias lines settle for some 40 ns after a start, so the
# ring is read over the last READ_RING of the warm-up only. The level runs start from the calibration's
# state LEAD_IN before the end of its warm-up, which leaves the sampler about 10 ns to settle from its
# operating point.
WARM_UP = 45e-9
READ_RING = 12e-9
LEAD_IN = 12e-9
STEP_PS = 12e-12
PATTERN = (1, 1, 1, -1, -1, -1)
EXPECTED_ZERO = -10e-12
RETRIES = 2
REF_MID = 50e-12  # the reference pulse crosses mid-supply halfway up its 100 ps edge
REF_HIGH = 9.9e-9


COSTS = {}


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(deck, folder, name, step):
    """One ngspice run, its CPU time added to the step's."""
    before = children_cpu()
    try:
        return spice.run(deck, folder, name)
    finally:
        COSTS[step] = COSTS.get(step, 0.0) + children_cpu() - before


# DECKS

def ring_lines(vdd, band, control, start):
    """Supplies, levels, bias, trim and the ring, identical in every deck of a run so that a mismatch
    sample draws the same devices for them."""
    lines = [
        "* SUPPLIES",
        "vsupply vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* LEVELS",
        "vhigh set_high 0 {vdd}",
        "vlow set_low 0 0",
        "xhigh set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2",
        "xlow set_low 0 0 vbench vbench low sky130_fd_sc_hd__buf_2",
    ]
    for name, level in zip(["band3", "band2", "band1", "band0"], bits(band, 4)):
        lines.append(f"v{name} set_{name} 0 {level * vdd}")
        lines.append(f"x{name} set_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    trim = " ".join("high" if level else "low" for level in bits(TRIM_MID, 7))
    lines += [
        "",
        "* BIAS AND TRIM",
        "xbias vdd 0 ib_sspd ib_cp ib_trim hasvel_bias",
        f"xtrim vdd 0 {trim} low ib_trim vtrim hasvel_trim",
        "xcp_bias ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58"
        " $ helper pump's bias diode",
        "cw_ibsspd ib_sspd 0 10f $ wire estimate",
        "cw_ibtrim ib_trim 0 10f $ wire estimate",
        "cw_vtrim vtrim 0 8f $ wire estimate",
        "",
        "* RING",
        "* The control is forced through a low resistance, so that a step settles in about a nanosecond.",
        f"vcontrol set_control 0 {control}",
        "xr_control set_control ring_vctrl 0 sky130_fd_pr__res_high_po_5p73 l=2",
        "xc_control ring_vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35 $ the filter's ripple capacitor",
        "xring vdd 0 ring_vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late"
        " hasvel_ring",
        "cw_outp outp 0 4f $ wire estimate",
        "cw_outn outn 0 4f $ wire estimate",
        "",
        "* TAP LOADS",
        "* The divider is replaced by the clock gates of its four TSPC flip-flops, which are all that",
        "* tap_div sees of it.",
        "cw_tapdiv tap_div 0 9f $ wire estimate, tap and the divider's clock spine",
        "xdiv_head vdd tap_div vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 m=4 ad=0.348 as=0.348 pd=2.98 ps=2.98",
        "xdiv_precharge vdd tap_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xdiv_foot 0 tap_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cw_tapout tap_out 0 5f $ wire estimate",
        "xout vdd 0 tap_out clk_out hasvel_outbuf",
        "xc_out clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ the clock output's 110 fF",
        "cw_tapearly tap_early 0 5f $ wire estimate",
        "cw_taplate tap_late 0 5f $ wire estimate",
        "xearly sample_clk tap_early 0 0 vdd vdd early sky130_fd_sc_hd__dfxtp_1",
        "xlate sample_clk tap_late 0 0 vdd vdd late sky130_fd_sc_hd__dfxtp_1",
    ]
    ics = [f"v(xring.a1)=0 v(xring.b1)={vdd}"]
    if start:
        ics.append(f"v(xring.vbp)={start['vbp']:.6f} v(xring.vbn)={start['vbn']:.6f}")
    return lines, ics


def search_deck(vdd, band, control, name, start=None):
    """The ring and its tap loads alone, the slip flip-flops' clock idle as while tracking."""
    lines, ics = ring_lines(vdd, band, control, start)
    stop = TRIAL_STOP if isinstance(control, float) else sum(GAIN_SEGMENTS)
    lines += [
        "xsample_clock high 0 0 vdd vdd sample_clk sky130_fd_sc_hd__inv_1",
        f".ic {' '.join(ics)}",
        ".option method=trap klu",
        ".control",
        "save outp outn xring.vbp xring.vbn",
        f"tran {STEP} {stop:.6e} 0 {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(outp) v(outn) v(xring.vbp) v(xring.vbn)",
        ".endc",
        ".end",
    ]
    return "\n".join(["hasvel detector bench, ring search", ".include header.spice", ".include cells.spice"]
                     + lines + [""])


def carried(node):
    """Nodes that a level run takes from the calibration's state: the ring, its bias, trim and loads and the
    reference path. The sampler, pump and filter start from their operating point at the held end, as in a
    fresh run."""
    free = {"vsp", "vsn", "vctrl", "filter", "vpreset", "ref_pulse", "vdd", "vbench"}
    return not (node in free or node.startswith(("xsspd.", "xfilter.", "xr_centre.", "set_", "m.")))


def guessed(node):
    """Nodes that a level run's operating point solves afresh, its search started from the calibration's
    state."""
    fixed = {"filter", "xfilter.zero", "ref_pulse", "vdd", "vbench"}
    return not (carried(node) or node in fixed or node.startswith(("set_", "m.")))


def card_lines(card, values):
    """.ic or .nodeset lines for a list of 'v(node)=value' entries, eight to a line."""
    rows = [" ".join(values[k:k + 8]) for k in range(0, len(values), 8)]
    return [f"{card} {rows[0]}"] + [f"+ {row}" for row in rows[1:]]


def sweep_deck(vdd, band, control, start, held, reference, stop, name, keep_from=0.0, state=None, guess=None,
               every=False):
    """Ring, reference buffer, sampler and pump, the pump into the filter held at held. reference is the
    list of times at which the reference pulse starts to rise. A run given a state starts the nodes it
    holds there, and one given a guess starts its operating point's search of the other nodes from it.
    Every run writes its waveforms from keep_from on, and a run with every set also writes every node to
    a raw file."""
    lines, ics = ring_lines(vdd, band, control, start)
    if state:
        ics = [f"v({node})={value:.9g}" for node, value in state.items()]
    lines += [
        "xsample_clock s_track 0 0 vdd vdd sample_clk sky130_fd_sc_hd__inv_1",
        "",
        "* REFERENCE",
        f"vref ref_pulse 0 {reference_pwl(reference, vdd)}",
        "xref_driver ref_pulse 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4",
        "xrefbuf vdd 0 ref s_track s_hold clk_cmp clk_ref hasvel_refbuf",
        "cw_strack s_track 0 12f $ wire estimate",
        "cw_shold s_hold 0 12f $ wire estimate",
        "cw_clkcmp clk_cmp 0 15f $ wire estimate",
        "cw_clkref clk_ref 0 12f $ wire estimate",
        "xc_cmp_load clk_cmp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ the comparators' clock gates, 40 fF",
        "xc_ref_load clk_ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ the flip-flops' clock pins, 25 fF",
        "",
        "* DETECTOR AND FILTER",
        "xsspd vdd 0 outp outn s_track s_hold high high low ib_sspd vsp vsn vctrl hasvel_sspd",
        "vsense vctrl filter 0",
        "cw_vctrl filter 0 25f $ wire estimate",
        f"vcentre set_centre 0 {CENTRE}",
        "xr_centre set_centre vpreset 0 sky130_fd_pr__res_high_po_0p35 l=10 $ the window ladder's tap",
        "xfilter vdd 0 filter low vpreset low hasvel_filter",
        *card_lines(".ic", ics + [f"v(xfilter.zero)={held}", f"v(filter)={held}"]),
    ]
    # The carried state alone left the operating point to dynamic gmin stepping, 5 to 8 s of a level run.
    if guess:
        lines += card_lines(".nodeset", [f"v({node})={value:.9g}" for node, value in guess.items()])
    lines += [
        # KLU takes the same time points as Sparse 1.3 and moves no node by more than a few nanovolts,
        # at about a quarter less CPU.
        ".option method=trap klu",
        ".control",
    ]
    # Without a save line ngspice keeps every node, and it stores nothing before keep_from.
    if not every:
        lines.append("save outp outn xring.a1 xring.b1 xsspd.trk vsense#branch filter")
    lines += [
        f"tran {STEP} {stop:.6e} {keep_from:.6e} {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(outp) v(outn) v(xring.a1) v(xring.b1) v(xsspd.trk) i(vsense) v(filter)",
    ]
    if every:
        lines += ["set filetype=binary", f"write {name}.raw"]
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(["hasvel detector bench, phase sweep", ".include header.spice", ".include cells.spice"]
                     + lines + [""])


# STEPS

def ring_edges(path):
    data = measure.read_wrdata(path)
    return data, detector.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)


def settled_rails(data, start, stop):
    """Mean bias lines of the ring between start and stop, or their values at start if both are equal."""
    time = data["time"]
    if start == stop:
        return {name: float(np.interp(start, time, data[f"v(xring.{name})"])) for name in ("vbp", "vbn")}
    grid = np.linspace(start, stop, 200)
    return {name: float(np.mean(np.interp(grid, time, data[f"v(xring.{name})"]))) for name in ("vbp", "vbn")}


def search(folder, vdd, corner):
    """Band nearest 700 MHz at the centre control, then the tuning gain around 700 MHz."""
    found = {}

    def frequency(band):
        if band not in found:
            name = f"band{band}"
            simulate(search_deck(vdd, band, CENTRE, name), folder, name, "search")
            _, edges = ring_edges(Path(folder, f"{name}.txt"))
            found[band] = detector.frequency(edges, TRIAL_READ, TRIAL_STOP)
        return found[band]

    band = vco.walk_band(frequency, F_TARGET, BAND_GUESS.get(corner, MIDDLE_BAND))

    estimate = float(np.clip(CENTRE + (F_TARGET - frequency(band)) / GUESS_GAIN, 0.3, 1.5))
    lower, upper = estimate - GAIN_SPAN, estimate + GAIN_SPAN
    ends = np.cumsum(GAIN_SEGMENTS)
    points = [(0, lower), (ends[0], lower), (ends[0] + 0.2e-9, upper)]
    control = "pwl(" + " ".join(f"{time:.4e} {value:.5f}" for time, value in points) + ")"
    simulate(search_deck(vdd, band, control, "gain"), folder, "gain", "search")
    data, edges = ring_edges(Path(folder, "gain.txt"))
    f_lower = detector.frequency(edges, ends[0] - READ_SPAN, ends[0])
    f_upper = detector.frequency(edges, ends[1] - READ_SPAN, ends[1])
    gain = (f_upper - f_lower) / (upper - lower)
    if not gain > 0:
        raise ValueError(f"the ring's tuning gain in band {band} is not positive ({gain / 1e6:.4g} MHz/V)")
    # A ring started from rest pulls its bias lines by several millivolts in its first period, which then
    # take tens of nanoseconds to return. The later decks start the lines that far beyond their settled
    # values, so the start-up pull brings them to rest at once.
    first = edges[1]
    pull = {name: start - value for (name, start), value in
            zip(settled_rails(data, 0.0, 0.0).items(), settled_rails(data, edges[0], first).values())}
    rails = [{name: value + pull[name] for name, value in settled_rails(data, end - READ_SPAN, end).items()}
             for end in ends]
    return {"band": band, "f_centre": frequency(band), "kvco": gain, "lower": lower, "upper": upper,
            "control": detector.control_step(lower, f_lower, F_TARGET, gain), "rails": rails}


def rails_at(ring, control):
    """Bias rails of the running ring at a control voltage, between the two that the gain run settled."""
    share = (control - ring["lower"]) / (ring["upper"] - ring["lower"])
    low, high = ring["rails"]
    return {name: low[name] + share * (high[name] - low[name]) for name in low}


def reference_pwl(starts, vdd):
    """A pwl source of 100 ps edges that rises at each start and stays high for REF_HIGH."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + 100e-12, vdd), (start + 100e-12 + REF_HIGH, vdd),
                   (start + 200e-12 + REF_HIGH, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:.4g}" for time, level in points) + ")"


def calibrate(folder, vdd, ring):
    """The whole deck with the sampler tracking until one reference edge at WARM_UP: the ring's last edges,
    the delay from a reference edge to the sampling edge, and the carried nodes' state LEAD_IN before it."""
    control = f"{ring['control']:.6f}"
    rails = rails_at(ring, ring["control"])
    first = WARM_UP - max(READ_RING, LEAD_IN) - 1e-9
    simulate(sweep_deck(vdd, ring["band"], control, rails, CONTROL_ENDS[0], [WARM_UP], WARM_UP + 2e-9, "calibrate",
                        keep_from=first, every=True), folder, "calibrate", "calibrate")
    raw = Path(folder, "calibrate.raw")
    names, values = detector.read_raw(raw)
    raw.unlink()
    state, begin = detector.state_at(names, values, WARM_UP - LEAD_IN, carried)
    guess, _ = detector.state_at(names, values, WARM_UP - LEAD_IN, guessed)
    data, edges = ring_edges(Path(folder, "calibrate.txt"))
    track = detector.crossings(data["time"], data["v(xsspd.trk)"], vdd / 2, rising=False)
    if track.size != 1:
        raise ValueError(f"calibrate: {track.size} sampling edges after the reference edge, expected 1")
    frequency = detector.frequency(edges, WARM_UP - READ_RING, WARM_UP)
    if abs(frequency / F_TARGET - 1) > FREQUENCY_TOLERANCE:
        raise ValueError(f"calibrate: the ring runs at {frequency / 1e6:.2f} MHz at {control} V, "
                         f"more than {FREQUENCY_TOLERANCE:.0%} off {F_TARGET / 1e6:.0f} MHz")
    return {"control": ring["control"], "edges": edges[(edges > WARM_UP - READ_RING) & (edges < WARM_UP)],
            "delay": float(track[0] - (WARM_UP + REF_MID)), "frequency": frequency, "offset": 0.0, "drift": 0.0,
            "state": state, "guess": guess, "begin": begin}


def level_run(folder, vdd, ring, timing, held, centre, attempt, sample):
    """One run of the phase levels around centre with the filter held at held: phase, charge, ripple and
    kicks of each cycle, the kicks left out in a mismatch sample."""
    targets = centre + STEP_PS * np.array(PATTERN)
    samples = detector.sample_times(timing["edges"], WARM_UP + REF_MID + timing["delay"], targets, N)
    cycle = np.arange(len(PATTERN))
    samples[1:] += timing["offset"] + timing["drift"] * cycle[1:]
    reference = samples - timing["delay"] - REF_MID
    # One more sampling edge closes the last cycle.
    reference = np.append(reference, reference[-1] + 1 / F_REF)
    stop = reference[-1] + 1e-9
    name = f"levels_{round(held * 100)}_{attempt}"
    begin = timing["begin"]
    simulate(sweep_deck(vdd, ring["band"], f"{timing['control']:.6f}", None, held, reference - begin,
                        stop - begin, name, state=timing["state"], guess=timing["guess"] | {"vctrl": held}),
             folder, name, "levels")
    data = measure.read_wrdata(Path(folder, f"{name}.txt"))
    data["time"] = data["time"] + begin
    edges = detector.crossings(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)
    time, track = data["time"], data["v(xsspd.trk)"]
    table = detector.cycles(time, track, data["v(outp)"], data["v(outn)"], data["i(vsense)"],
                            data["v(filter)"], vdd)
    found = detector.crossings(time, track, vdd / 2, rising=False)
    if found.size != len(PATTERN) + 1:
        raise ValueError(f"{name}: {found.size} sampling edges, expected {len(PATTERN) + 1}")
    phase = detector.undisturbed_phases(edges, found[:-1])
    kicks = None
    if not sample:
        reconnects = detector.crossings(time, track, vdd / 2, rising=True)
        inner = detector.crossings(time, data["v(xring.a1)"] - data["v(xring.b1)"], 0.0)
        kicks = detector.cycle_kicks(inner, found, reconnects, 1 / F_TARGET)
    _, charge, ripple, _ = table.T
    # Every run starts the ring alike, so the later runs place their cycles by the offset and drift from the
    # targets that this run found. The start-up cycle moves the ring's phase once, by some 8 ps at tt, and
    # the ring still drifts by a few ps a cycle after the warm-up.
    offset, drift = detector.placement(phase, targets)
    timing["offset"] += offset
    timing["drift"] += drift
    return phase, charge, ripple, kicks


def measure_end(folder, vdd, ring, timing, held, centre, sample):
    """Static error at one end of the control range, with a further run about the zero found when it lies
    outside the levels of the run that found it, since the pump compresses beyond some 20 ps."""
    for attempt in range(1 + RETRIES):
        phase, charge, ripple, kicks = level_run(folder, vdd, ring, timing, held, centre, attempt, sample)
        levels = detector.held_levels(phase, charge, PATTERN)
        low, high = levels["phases"]
        if low <= levels["zero"] <= high:
            break
        centre = levels["zero"]
    else:
        raise ValueError(f"the zero at {held} V stays beyond the phase levels after {1 + RETRIES} runs "
                         f"(last {levels['zero'] * 1e12:.1f} ps)")
    if sample:
        return {"static": levels["zero"], "settling": levels["settling"]}
    # The first cycle follows the whole warm-up of tracking, so its kicks and ripple are left out.
    modulation, kick_gain = detector.kick_figures(phase[1:], kicks[1:], 1 / F_TARGET, levels["zero"])
    return {"static": levels["zero"], "gain": levels["gain"], "settling": levels["settling"],
            "ripple": float(np.mean(ripple[1:])), "kick": modulation, "kick_gain": kick_gain}


def alone(folder):
    """Static error from the two sweeps that benches/sspd_alone.sp writes, for its post script."""
    zeros, walks = [], []
    for name in ("sspd_rise", "sspd_fall"):
        data = measure.read_wrdata(Path(folder, f"{name}.txt"))
        time, track = data["time"], data["v(xdut.trk)"]
        vdd = float(np.max(track))
        table = detector.cycles(time, track, data["v(inp)"], data["v(inn)"], data["i(vsense)"], data["v(filter)"],
                                vdd)[1:]
        samples = detector.crossings(time, track, vdd / 2, rising=False)
        edges = detector.crossings(time, data["v(inp)"] - data["v(inn)"], 0.0)
        phase = detector.undisturbed_phases(edges, samples[1:-1])
        zeros.append(detector.zero(phase, table[:, 1]))
        walks.append(float(np.mean(np.diff(phase))))
    static, lag = detector.unlagged_zero(zeros, walks)
    return {"static_error_ps": static * 1e12, "lag_cycles": lag}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--alone", action="store_true", help="read the sspd_alone deck's sweeps in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    if args.alone:
        try:
            figures = alone(Path(os.environ.get("SIGNOFF_DIR", ".")))
        except (ValueError, OSError) as error:
            print(f"detector: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    vdd = float(spice.corner(args.corner)["vdd"])
    folder = Path(os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "bench" / "detector" / args.corner)
    spice.prepare(folder, args.corner)
    try:
        sample = detector.mismatch_sample(os.environ)
        ring = search(folder, vdd, args.corner)
        timing = calibrate(folder, vdd, ring)
        ends = {}
        centre = EXPECTED_ZERO
        for held in (CONTROL_WORST,) if sample else CONTROL_ENDS:
            ends[held] = measure_end(folder, vdd, ring, timing, held, centre, sample)
            centre = ends[held]["static"]
        # The end with the larger static error is the one reported.
        worst = detector.worst({held: result["static"] for held, result in ends.items()})
        if not sample and args.corner == SAMPLE_CORNER and worst != CONTROL_WORST:
            raise ValueError(f"the worst control voltage at {args.corner} is {worst} V, not the {CONTROL_WORST} V "
                             "at which the mismatch samples run")
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1

    figures = {
        "static_error_ps": ends[worst]["static"] * 1e12,
        "control_v": worst,
        "band": ring["band"],
        "settling_fc": max(result["settling"] for result in ends.values()) * 1e15,
        "ring_control_v": timing["control"],
        "ring_mhz": timing["frequency"] / 1e6,
        "reference_delay_ps": timing["delay"] * 1e12,
    }
    for held in ends:
        figures[f"static_error_{round(held * 100)}_ps"] = ends[held]["static"] * 1e12
    if not sample:
        spurs = {held: detector.spur_dbc(ring["kvco"], result["ripple"], F_REF, result["kick"])
                 for held, result in ends.items()}
        figures |= {
            "spur_dbc": max(spurs.values()),
            "kick_mrad": max(result["kick"] for result in ends.values()) * 1e3,
            "kick_gain": max((result["kick_gain"] for result in ends.values()), key=abs),
            "charge_gain_fc_ps": ends[worst]["gain"] * 1e3,
            f"charge_gain_n{N}_fc_per_ps": detector.middle_gain([result["gain"] for result in ends.values()]) * 1e3,
            "ripple_mv": max(result["ripple"] for result in ends.values()) * 1e3,
            "kvco_mhz_per_v": ring["kvco"] / 1e6,
        }
        for held in CONTROL_ENDS:
            figures[f"charge_gain_{round(held * 100)}_fc_ps"] = ends[held]["gain"] * 1e3
    for step in ("search", "calibrate", "levels"):
        figures[f"cpu_{step}_s"] = COSTS.get(step, 0.0)
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = children_cpu() + own.ru_utime + own.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
