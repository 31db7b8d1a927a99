import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from hasvel import measure, spice  # noqa: E402

FREQUENCY = 700e6


def write_ring(path, amplitude=0.8, frequency=FREQUENCY, offset=0.0):
    time = np.arange(0, 50e-9, 5e-12)
    phase = 2 * np.pi * frequency * time + offset
    outp = 0.9 + amplitude * np.sin(phase)
    outn = 0.9 - amplitude * np.sin(phase)
    vtrim = np.full_like(time, 0.8988)
    lines = [" time v(outp) v(outn) v(vtrim)"]
    lines += [f" {t:.12e} {p:.12e} {n:.12e} {v:.12e}" for t, p, n, v in zip(time, outp, outn, vtrim)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ring_figures_of_a_known_sine(tmp_path):
    found = loop.ring_figures(write_ring(tmp_path / "ring.txt"))
    assert found["f0"] == pytest.approx(FREQUENCY, rel=1e-3)
    assert found["peak"] == pytest.approx(1.6, rel=1e-3)
    # secant from -0.2 V to +0.2 V of a 1.6 V sine
    secant = 0.4 * 2 * np.pi * FREQUENCY / (2 * np.arcsin(0.2 / 1.6))
    assert found["slope"] == pytest.approx(secant, rel=1e-2)
    assert found["vtrim"] == pytest.approx(0.8988)


def test_ring_figures_scale_with_amplitude(tmp_path):
    small = loop.ring_figures(write_ring(tmp_path / "small.txt", amplitude=0.4))
    large = loop.ring_figures(write_ring(tmp_path / "large.txt", amplitude=0.8))
    assert large["slope"] / small["slope"] == pytest.approx(2, rel=0.02)
    assert large["f0"] == pytest.approx(small["f0"], rel=1e-3)


def test_ring_figures_fail_without_oscillation(tmp_path):
    with pytest.raises((spice.SimulationError, ValueError)):
        loop.ring_figures(write_ring(tmp_path / "flat.txt", amplitude=0.0))
    with pytest.raises(ValueError):
        loop.ring_figures(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(outp) v(outn) v(vtrim)\n 0 0.9 0.9\n")
    with pytest.raises(ValueError):
        loop.ring_figures(garbled)


def fitted(ratio, peak=1.6, vctrl=0.9):
    ring = {"f0": FREQUENCY, "gain": 0.23 * FREQUENCY, "peak": peak, "vtrim": 0.8988, "vctrl": vctrl,
            "slope": ratio * peak * 2 * np.pi * FREQUENCY, "early_phase": 0.26, "late_phase": 0.075}
    return loop.fitted_ring(ring)


def test_fitted_ring_matches_a_square_edge():
    values = fitted(2.0)
    shape = values["shape"]
    assert shape / np.tanh(shape) == pytest.approx(2.0, rel=1e-4)
    assert values["swing"] == pytest.approx(1.6)
    assert values["vco_gain"] == pytest.approx(0.23)
    assert (values["early_phase"], values["late_phase"]) == (0.26, 0.075)


def test_fitted_ring_keeps_the_edge_rate_of_a_round_ring():
    values = fitted(0.9)
    assert values["swing"] == pytest.approx(0.9 * 1.6, rel=1e-6)
    assert values["shape"] < 0.1


@pytest.mark.parametrize("vctrl", [0.8, 1.05])
def test_fitted_ring_passes_through_the_operating_point(vctrl):
    values = fitted(2.0, vctrl=vctrl)
    law = values["fastest_ghz"] * 1e9 * (1 + values["vco_gain"] * (vctrl - 0.9))
    slope = values["fastest_ghz"] * 1e9 * values["vco_gain"]
    assert law == pytest.approx(FREQUENCY, rel=1e-9)
    assert slope == pytest.approx(0.23 * FREQUENCY, rel=1e-9)


def test_fitted_frequency_follows_the_behavioural_law():
    values = fitted(2.0, vctrl=0.95)
    assert loop.fitted_frequency(values, 0.95, 0.8988) == pytest.approx(FREQUENCY, rel=1e-12)
    # 1 mV of vctrl moves the ring by its gain, and one 7 mV trim code by 0.5 %
    assert loop.fitted_frequency(values, 0.951, 0.8988) - FREQUENCY == pytest.approx(0.23e-3 * FREQUENCY, rel=1e-9)
    ratio = loop.fitted_frequency(values, 0.95, 0.8988 + 7e-3) / FREQUENCY
    assert ratio == pytest.approx(1.005, rel=1e-12)
    with pytest.raises(ValueError):
        loop.fitted_frequency(values, np.nan, 0.8988)
    both = loop.fitted_frequency(values, np.array([0.95, 0.951]), np.array([0.8988, 0.8988]))
    assert both == pytest.approx([FREQUENCY, FREQUENCY * (1 + 0.23e-3)], rel=1e-9)
    with pytest.raises(ValueError):
        loop.fitted_frequency(values, np.array([0.95, np.nan]), 0.8988)


def test_zero_node_frequency_error_reads_the_zero_node_and_the_trim_step():
    values = fitted(2.0, vctrl=0.95)
    time = np.linspace(0, 60e-9, 6001)
    # the zero node 0.1 mV above the operating point is +23 ppm; vctrl 0.4 mV below it counts for nothing
    zero = np.full_like(time, 0.9501)
    vctrl = zero - 0.4e-3
    # the trim steps up by 0.044 mV (+31.4 ppm) halfway through the window
    vtrim = np.where(time < 30e-9, 0.8988, 0.8988 + 0.044e-3)
    data = {"time": time, "v(xana.xfilter.zero)": zero, "v(xana.vctrl)": vctrl, "v(xana.vtrim)": vtrim}
    error = loop.zero_node_frequency_error(values, data, 20e-9, 40e-9)
    assert error * 1e6 == pytest.approx(23.0 + 31.43 / 2, abs=0.3)
    assert loop.zero_node_frequency_error(values, data, 5e-9, 25e-9) * 1e6 == pytest.approx(23.0, abs=0.1)
    data["v(xana.xfilter.zero)"] = np.full_like(time, 0.9499)
    assert loop.zero_node_frequency_error(values, data, 5e-9, 25e-9) * 1e6 == pytest.approx(-23.0, abs=0.1)
    data["v(xana.vtrim)"] = np.full_like(time, np.nan)
    with pytest.raises(ValueError):
        loop.zero_node_frequency_error(values, data, 5e-9, 25e-9)


def test_settling_deck_passes_every_fitted_parameter():
    deck = (loop.BENCHES / "loop_settling.sp").read_text()
    ring = loop.behavioural_files()["hasvel_ring_beh.spice"]
    for name in fitted(2.0):
        assert re.search(rf"\b{name}={{fit_{name}}}", deck), name
        assert re.search(rf"\b{name}=", ring), name


RUSAGE_LINES = """Total elapsed time (seconds) = 268.227
Total iterations = 42028
Transient iterations = 41686
Transient timepoints = 10545
Accepted timepoints = 8315
Rejected timepoints = 2230
Total analysis time (seconds) = 265.492
"""


def test_run_cost_from_rusage():
    cost = loop.run_cost(RUSAGE_LINES, stop=140e-9)
    assert cost["cpu_s"] == pytest.approx(265.492)
    # accepted steps, not every step tried
    assert cost["mean_step_ps"] == pytest.approx(140e3 / 8315)
    assert cost["iterations_per_step"] == pytest.approx(41686 / 8315)


def test_run_cost_needs_the_analysis_time():
    with pytest.raises(spice.SimulationError):
        loop.run_cost(RUSAGE_LINES.replace("Total analysis time", "Total analysis"))
    with pytest.raises(spice.SimulationError):
        loop.run_cost("")


def test_divider_delay_from_the_ring_crossing():
    time = np.arange(0, 60e-9, 2e-12)
    ring = np.sin(2 * np.pi * FREQUENCY * time)
    crossings = np.arange(0, 60e-9, 1 / FREQUENCY)
    divided = np.zeros_like(time)
    for edge in crossings[::14] + 0.887e-9:
        divided[(time >= edge) & (time < edge + 10e-9)] = 1.8
    assert loop.divider_delay(time, ring, divided, 1.8) == pytest.approx(0.887e-9, abs=3e-12)
    with pytest.raises(spice.SimulationError):
        loop.divider_delay(time, ring, np.zeros_like(time), 1.8)


@pytest.mark.parametrize("order", [1, -1], ids=["slow start", "fast start"])
def test_steady_start_skips_the_start_up(order):
    period = 1 / FREQUENCY
    start_up = period * (1 + order * np.array([0.3, 0.2, 0.1, 0.05]))
    periods = np.concatenate((start_up, np.full(20, period)))
    crossings = np.concatenate(([0.0], np.cumsum(periods)))
    first, found = loop.steady_start(crossings)
    assert first == pytest.approx(crossings[4])
    assert found == pytest.approx(period)


def test_steady_start_fails_on_a_ring_still_starting():
    crossings = np.cumsum(np.linspace(2e-9, 1.4e-9, 12))
    with pytest.raises(spice.SimulationError):
        loop.steady_start(crossings)


def tap_waves(lead_cycles, frequency=FREQUENCY):
    time = np.arange(0, 50e-9, 2e-12)
    ring = 0.8 * np.sin(2 * np.pi * frequency * time)
    tap = 0.9 + 0.9 * np.tanh(8 * np.sin(2 * np.pi * (frequency * time + lead_cycles)))
    return time, ring, tap


@pytest.mark.parametrize("lead", [0.26, 0.075])
def test_tap_phase_of_a_leading_tap(lead):
    time, ring, tap = tap_waves(lead)
    assert loop.tap_phase(time, ring, tap, 1.8, FREQUENCY, leads=True) == pytest.approx(lead, abs=2e-3)
    # the same tap read as a lagging one sits a whole period less its lead behind
    assert loop.tap_phase(time, ring, tap, 1.8, FREQUENCY, leads=False) == pytest.approx(1 - lead, abs=2e-3)


def test_tap_phase_of_a_lagging_tap():
    time, ring, tap = tap_waves(-0.075)
    assert loop.tap_phase(time, ring, tap, 1.8, FREQUENCY, leads=False) == pytest.approx(0.075, abs=2e-3)


def test_tap_phase_without_tap_edges_fails():
    time, ring, _ = tap_waves(0.2)
    with pytest.raises(spice.SimulationError):
        loop.tap_phase(time, ring, np.zeros_like(time), 1.8, FREQUENCY, leads=True)


# DETECTOR STATE AT THE END OF THE SETTLING RUN

NETLIST = """\
.subckt top vdd vss in out
xa vdd vss in mid blk
xb vdd vss mid out blk w=1
cw mid vss 2f
.ends
.subckt blk vdd vss a y
* inverter with a named inner node
XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XM2 y a inner vdd sky130_fd_pr__pfet_01v8 w=2
+ l=0.15 $ continued
XR1 inner vdd vss sky130_fd_pr__res_high_po_0p35 l=2
xff a vdd vss y sky130_fd_sc_hd__inv_1
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB Y
X0 Y A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_inner_nodes_of_nested_instances():
    found = loop.subcircuits([NETLIST])
    assert loop.inner_nodes(found, "blk", "xana.xa") == {"xana.xa.inner", "xana.xa.xff.a_27_47#"}
    # ports of the top level are the caller's, not inner nodes
    assert loop.inner_nodes(found, "top", "x") == {"x.mid", "x.xa.inner", "x.xa.xff.a_27_47#", "x.xb.inner",
                                                   "x.xb.xff.a_27_47#"}


CHAIN = """\
.subckt slow vdd vss in out
xn in gate out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xr0 in a vss sky130_fd_pr__res_high_po_0p35 l=10
xr1 a b vss sky130_fd_pr__res_high_po_0p35 l=10
rlast b out 1meg
cb b vss 5f
xc out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr2 in tap vss sky130_fd_pr__res_high_po_0p35 l=10
xp tap gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
cpreset tap vss 1f
.ends
"""


def test_chain_nodes_stop_at_transistors():
    found = loop.subcircuits([CHAIN])
    assert loop.chain_nodes(found, "slow", "out") == ["a", "b"]
    # tap touches a transistor, so the walk from in reaches the chain only
    assert loop.chain_nodes(found, "slow", "in") == ["a", "b"]


def test_trim_chain_of_the_cells():
    chain = loop.trim_chain()
    assert chain and all(node.startswith("xana.xtrim.") for node in chain)
    assert "xana.xtrim.vtrim" not in chain
    assert loop.start_files(chain, {}, 0.9)["start.spice"].count(".ic v(xana.xtrim.") == len(chain)


def test_window_nodes_of_the_cells():
    instance, nodes = loop.window_nodes()
    assert instance == "xwindow"
    assert {"vfhi", "vflo"} <= set(nodes)
    assert "vctrl" not in nodes


def window_level(time, settled=0.9333, step=9e-3, tau=0.4e-6):
    """A filter node kicked up at every clock edge and draining with tau, read at whole cycles."""
    phase = time % loop.T_REF
    ripple = 10e-3 * ((phase > 5e-9) & (phase < 15e-9))
    return settled + step * np.exp(-time / tau) + ripple


@pytest.mark.parametrize("step", [9e-3, -6e-3], ids=["above", "below"])
def test_settled_level_extrapolates_the_drain(step):
    time = np.arange(0, (loop.WINDOW_CYCLES + 0.1) * loop.T_REF, 0.25e-9)
    start, settled = loop.settled_level(time, window_level(time, step=step))
    assert start == pytest.approx(0.9333 + step, abs=1e-9)
    assert settled == pytest.approx(0.9333, abs=2e-6)
    # the last cycle alone is still some 0.05 mV off
    assert abs(window_level(np.array([loop.WINDOW_CYCLES * loop.T_REF]), step=step)[0] - 0.9333) > 4e-5


def test_settled_level_rejects():
    time = np.arange(0, (loop.WINDOW_CYCLES + 0.1) * loop.T_REF, 0.25e-9)
    with pytest.raises(ValueError):
        loop.settled_level(time, 0.9 + 1e-3 * time / time[-1])
    with pytest.raises(spice.SimulationError):
        loop.settled_level(time[:100], window_level(time[:100]))


def test_start_files_follow_vctrl():
    window = {"xana.xwindow.vfhi": (0.94233, 0.933247), "xana.xwindow.refhi": (0.9975, 0.98822)}
    text = loop.start_files(["xana.xtrim.slow1"], window, 0.94233)["start.spice"]
    assert text.splitlines() == [".ic v(xana.xtrim.slow1)={vtrim}", ".ic v(xana.xwindow.vfhi)={vctrl + (-0.009083)}",
                                 ".ic v(xana.xwindow.refhi)=0.98822"]
    assert "ic" not in loop.start_files([], {}, 0.9)["start.spice"]


def test_snapshot_nodes_of_the_cells():
    nodes = loop.snapshot_nodes()
    assert "xana.xsspd.vsp" not in nodes  # the hold node is a net of the analog top, not of the detector
    assert {"xana.vsp", "xana.vsn", "xana.vctrl", "xana.xfilter.zero", "xana.xsspd.pag", "xana.xsspd.nom",
            "xana.xcp.tail_p", "xana.xpfd.uprc", "xana.xbias.nbias"} <= set(nodes)
    assert not loop.DECK_START & set(nodes)
    assert not [node for node in nodes if node.startswith(("xana.xring.", "xana.xdiv."))]


def test_snapshot_script_reads_every_node():
    nodes = [f"xana.node{index}" for index in range(40)]
    files = loop.snapshot_files(nodes)
    assert files["snapshot.spice"].count(".save v(") == 40
    script = files["snapshot.ctl"]
    assert script.count("foreach node") == 3
    assert all(node in script for node in nodes)
    assert script.count("let snapshot = v($node)[length(time) - 1]") == 3
    assert "at=" not in script


def test_read_snapshot_known_values():
    output = "snapshot xana.a 0.9\nsnapshot_time = 1.2e-06\nsnapshot xana.b -1.5e-3\nsnapshot xana.a 0.91\n"
    assert loop.read_snapshot(output, ["xana.a", "xana.b"]) == {"xana.a": 0.91, "xana.b": -1.5e-3}


@pytest.mark.parametrize("output", ["snapshot xana.a 0.9\n", "snapshot xana.a 0.9\nsnapshot xana.b 1E+30\n",
                                    "snapshot xana.a 0.9\nsnapshot xana.b 0.9V\n",
                                    "snapshot xana.a 0.9\nsnapshot xana.b nan\n"],
                         ids=["missing", "failed measure", "garbled", "nan"])
def test_read_snapshot_rejects(output):
    with pytest.raises(spice.SimulationError):
        loop.read_snapshot(output, ["xana.a", "xana.b"])


def test_start_lines():
    assert loop.start_lines({"xana.a": 0.5, "xana.xpfd.x#": 1.8}) == ".ic v(xana.a)=0.5\n.ic v(xana.xpfd.x#)=1.8\n"
    assert ".ic" not in loop.start_lines({})


# SETTLED TEST ON THE RUN SO FAR

def write_judge(path, errors, handover=3, vdd=1.8, zeros=None):
    """Sampling clock, ring, detector enable and zero node whose sampled phase errors are the given ones."""
    first = 5e-9
    time = np.arange(0, first + len(errors) * 20e-9 - 5e-9, 25e-12)
    edges = first + np.arange(len(errors)) * 20e-9
    corners = [(0.0, vdd)]
    for edge in edges:
        corners += [(edge - 50e-12, vdd), (edge + 50e-12, 0.0), (edge + 10e-9, 0.0), (edge + 10.1e-9, vdd)]
    track = np.interp(time, *zip(*corners))
    lag = np.interp(time, edges, errors)
    turns = (time - first - lag) * 700e6
    ring = 0.8 * np.sin(2 * np.pi * turns)
    enable = np.where(time > edges[handover] - 5e-9, vdd, 0.0)
    zero = np.interp(time, edges, np.full(len(errors), 0.9) if zeros is None else zeros)
    lines = [" time v(xana.xsspd.trk) v(xana.outp) v(xana.outn) v(sspd_en) v(xana.xfilter.zero)"]
    lines += [f" {t:.12e} {a:.6e} {0.9 + r:.9e} {0.9 - r:.9e} {e:.6e} {z:.9e}" for t, a, r, e, z in
              zip(time, track, ring, enable, zero)]
    Path(path, "judge.txt").write_text("\n".join(lines) + "\n")


GAIN = 0.25  # of the frequency, per volt


def test_judge_ends_a_settled_run(tmp_path):
    errors = np.concatenate((np.linspace(200e-12, -20e-12, 12), np.full(33, -20e-12)))
    errors[-20:] += 2e-12 * np.sin(np.arange(20))
    write_judge(tmp_path, errors)
    assert loop.settled_so_far(tmp_path, 1.8, GAIN) == (True, errors.size - 3)
    loop.judge(tmp_path, 1.8, GAIN)
    assert (tmp_path / "verdict.raw").read_text().splitlines()[-1].split() == ["0", "0"]


def test_judge_goes_on_while_the_error_moves(tmp_path):
    errors = np.concatenate((np.linspace(200e-12, -20e-12, 12), np.linspace(-20e-12, -33e-12, 33)))
    write_judge(tmp_path, errors)
    assert loop.settled_so_far(tmp_path, 1.8, GAIN) == (False, errors.size - 3)
    loop.judge(tmp_path, 1.8, GAIN)
    assert (tmp_path / "verdict.raw").read_text().splitlines()[-1].split() == ["0", "1"]


@pytest.mark.parametrize("step", [0.1e-3, -0.1e-3], ids=["rising", "falling"])
def test_judge_goes_on_at_a_turning_point(tmp_path, step):
    # 0.1 mV on the zero node over 20 cycles is 25 ppm, which moves the phase 10 ps over the next 20 cycles
    errors = np.concatenate((np.linspace(200e-12, -40e-12, 25), np.full(20, -40e-12)))
    zeros = 0.9 + np.concatenate((np.zeros(25), np.linspace(0, step, 20)))
    write_judge(tmp_path, errors, zeros=zeros)
    assert loop.settled_so_far(tmp_path, 1.8, GAIN) == (False, errors.size - 3)
    write_judge(tmp_path, errors, zeros=0.9 + np.concatenate((np.zeros(25), np.linspace(0, step / 4, 20))))
    assert loop.settled_so_far(tmp_path, 1.8, GAIN) == (True, errors.size - 3)


def test_settled_test_is_no_looser_than_the_lock_rows():
    # 20 cycles within 10 ps pass the lock rows, and the settled test asks for more
    assert loop.SETTLED_SPAN >= loop.SETTLED_CYCLES
    assert loop.SETTLED_LIMIT <= 10e-12
    errors = np.full(40, -20e-12)
    errors[-20:] += np.linspace(0, 7e-12, 20)
    assert not loop.settled_errors(errors, np.full(40, 0.9), GAIN)
    assert not loop.settled_errors(errors[-19:], np.full(19, 0.9), GAIN)


def test_judge_fails_without_the_run(tmp_path):
    with pytest.raises(ValueError):
        loop.judge(tmp_path, 1.8, GAIN)
    assert not (tmp_path / "verdict.raw").exists()


# MODEL FROM THE SAME START

def model_parameters(gain):
    from test_model import parameters
    return parameters(gain=gain)


def model_start(p, phase, offset, cycles=12):
    from hasvel import model
    vctrl, null = model.operating_point(p, 6, 2, 27.0)
    frequency, _ = model.ring(p, 6, model.trim_voltage(p, 64), vctrl, 27.0)
    return {"phase": phase, "frequency": frequency * (1 + offset), "model_frequency": frequency * (1 + offset),
            "vctrl": vctrl, "zero": vctrl, "errors": np.zeros(cycles)}, null


@pytest.mark.parametrize("offset", [1e-4, -1e-4], ids=["fast", "slow"])
def test_model_settling_keeps_the_start_frequency(offset):
    # with no pump, a ring 1e-4 fast leads 2 ps more each cycle
    p = model_parameters(1e-30)
    start, _ = model_start(p, 50e-12, offset)
    errors = loop.model_settling(p, 6, 27.0, start, 12, offset)
    assert errors[0] == pytest.approx(50e-12)
    assert np.allclose(np.diff(errors), -offset * 20e-9, atol=0.01e-12)


def test_model_settling_pulls_in():
    p = model_parameters(0.024e-3)
    start, null = model_start(p, 150e-12, 0.0, 60)
    errors = loop.model_settling(p, 6, 27.0, start, 60, 0.0)
    assert abs(errors[-1] - null) < 0.1 * abs(errors[0] - null)


@pytest.mark.parametrize("offset", [150e-6, -60e-6], ids=["fast", "slow"])
def test_start_frequency_takes_off_the_model_correction(offset):
    # transistors that behave exactly as the model with a known offset give that offset back
    p = model_parameters(0.024e-3)
    start, _ = model_start(p, 180e-12, offset, 40)
    start["errors"] = loop.model_settling(p, 6, 27.0, start, 40, offset)
    error, found = loop.start_frequency(p, 6, 27.0, start)
    assert found == pytest.approx(offset, abs=0.5e-6)
    assert error * 1e6 == pytest.approx((start["frequency"] / loop.F_TARGET - 1) * 1e6, abs=0.5)
    # the read alone holds the pump's first corrections, some 200 ppm of apparent speed from 180 ps
    read = measure.frequency_error(start["errors"][:loop.START_EDGES], loop.T_REF)
    assert read - error > 100e-6


@pytest.mark.parametrize("errors", [[200e-12, 190e-12], [200e-12, np.nan, 180e-12, 170e-12, 160e-12]],
                         ids=["too few", "nan"])
def test_start_frequency_rejects(errors):
    p = model_parameters(0.024e-3)
    start, _ = model_start(p, 200e-12, 0.0)
    start["errors"] = np.array(errors)
    with pytest.raises(ValueError):
        loop.start_frequency(p, 6, 27.0, start)


@pytest.mark.parametrize("offset", [0.0, 120e-6, -80e-6], ids=["on target", "fast", "slow"])
def test_model_comparison_figures(offset):
    p = model_parameters(0.024e-3)
    start, _ = model_start(p, 150e-12, offset, 40)
    modelled = loop.model_settling(p, 6, 27.0, start, 40, offset)
    start["errors"] = modelled.copy()
    start["errors"][7] += 15e-12
    figures, again = loop.model_comparison(p, 6, 27.0, start)
    assert np.allclose(again, modelled, atol=0.01e-12)
    assert figures["model_start_offset_ppm"] == pytest.approx(offset * 1e6, abs=0.01)
    assert figures["model_error_pct"] == pytest.approx(10.0, abs=0.05)
    assert figures["start_model_freq_error_ppm"] == pytest.approx((start["frequency"] / loop.F_TARGET - 1) * 1e6,
                                                                  abs=0.5)
    settled = measure.settled(modelled, 20)
    assert figures["model_static_error_ps"] == pytest.approx(settled.static_error * 1e12, abs=0.01)
    assert figures["model_lock_wander_ps"] == pytest.approx(settled.lock_wander * 1e12, abs=0.01)


def test_model_settling_starts_from_the_zero_node():
    # charge left on the ripple capacitor moves into C1, so a zero node below vctrl slows the ring for good
    p = model_parameters(1e-30)
    start, _ = model_start(p, 50e-12, 0.0)
    settled = loop.model_settling(p, 6, 27.0, start, 12, 0.0)
    start["zero"] = start["vctrl"] - 2e-3
    slowed = loop.model_settling(p, 6, 27.0, start, 12, 0.0)
    assert np.all(np.diff(slowed)[2:] > np.diff(settled)[2:] + 1e-12)


def open_run(frequency, lag=0.9e-9, delay=2.3e-9, latency=0.07e-9, cycles=12):
    """Ring, reference clock, sampling edges and divided clock of an open run at a fixed frequency."""
    time = np.arange(0, delay + cycles * loop.T_REF + 2e-9, 2e-12)
    ring = 0.8 * np.sin(2 * np.pi * frequency * time)
    clocks = delay + np.arange(cycles + 1) * loop.T_REF
    clock = 1.8 * ((((time - delay) % loop.T_REF) < loop.T_REF / 2) & (time >= delay))
    crossings = np.arange(1, int(time[-1] * frequency) + 1) / frequency
    divided = np.zeros_like(time)
    for edge in crossings[::loop.N] + lag:
        divided[(time >= edge) & (time < edge + loop.T_REF / 2)] = 1.8
    edges = clocks + latency
    errors = np.array([crossings[np.argmin(np.abs(crossings - edge))] - edge for edge in edges])
    data = {"time": time, "v(xana.outp)": 0.9 + ring / 2, "v(xana.outn)": 0.9 - ring / 2, "v(clk_ref)": clock,
            "v(xana.div)": divided,
            "cycles": measure.Cycles(edge=edges, error=errors, count=np.full(edges.size, loop.N))}
    return data, clocks, crossings


@pytest.mark.parametrize("ppm, closed_ppm", [(-180, 0), (250, 0), (-180, -150), (250, 140)])
def test_plan_closed_run_puts_the_start_error_at_the_handover(ppm, closed_ppm):
    frequency = loop.F_TARGET * (1 + ppm * 1e-6)
    closed_frequency = loop.F_TARGET * (1 + closed_ppm * 1e-6)
    data, clocks, crossings = open_run(frequency)
    handover = clocks[9]
    shift, count, offset = loop.plan_closed_run(data, 1.8, frequency, closed_frequency, handover, 0)
    # once corrected, the ring's crossings come at their open-run times scaled by the frequency ratio
    closed = crossings * frequency / closed_frequency
    sample = handover + 0.07e-9 + shift
    after = closed[closed > sample][0]
    assert after - sample == pytest.approx(loop.START_ERROR, abs=0.01e-12)
    assert abs(shift) <= 0.5 / loop.F_TARGET + 1e-15
    assert 0 <= count < loop.N
    assert abs(offset) <= 0.5 / loop.F_TARGET + 1e-15


def test_plan_closed_run_needs_the_handover_in_the_run():
    data, clocks, _ = open_run(loop.F_TARGET)
    with pytest.raises(spice.SimulationError):
        loop.plan_closed_run(data, 1.8, loop.F_TARGET, loop.F_TARGET, clocks[-1] + 3 * loop.T_REF, 0)


def test_read_edges_from_the_handover():
    cycles = measure.Cycles(edge=np.arange(10) * loop.T_REF + 3e-9, error=np.zeros(10), count=np.full(10, 14))
    assert list(loop.read_edges(cycles, 5 * loop.T_REF + 2.9e-9)) == [5, 6, 7]
    with pytest.raises(spice.SimulationError):
        loop.read_edges(cycles, 8 * loop.T_REF + 3e-9)


@pytest.mark.parametrize("start_delay", [14.1e-9, 3.2e-9, 25.0e-9])
def test_closed_schedule_ends_where_the_transistor_deck_starts(start_delay):
    delay, handover = 2.52e-9, 2.52e-9 + 9 * 20e-9
    stop, check, interval, lead = loop.closed_schedule(delay, handover, start_delay)
    # The end and every check lie at the instant of a cycle where the transistor deck starts, which holds its
    # reference low from its start to a first edge more than a period away.
    assert lead == (start_delay if start_delay < 20e-9 else loop.LOW_LEAD)
    for moment in (stop, check, check + interval):
        cycles = (moment + lead - delay) / 20e-9
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert handover + loop.SETTLING_CYCLES * 20e-9 + 2e-9 <= stop < handover + (loop.SETTLING_CYCLES + 1) * 20e-9 + 2e-9
    assert check >= handover + 2 * loop.SETTLED_CYCLES * 20e-9
    assert check < handover + 2 * loop.SETTLED_CYCLES * 20e-9 + interval
    assert ((stop - check) / interval) == pytest.approx(round((stop - check) / interval))


@pytest.mark.parametrize("lead", [14.6e-9, 11.0e-9, 5.0e-9])
def test_early_pulse_holds_the_reference_as_at_the_snapshot(lead):
    # The settling run's reference rose lead before the next edge and stays high for 10 ns of each period.
    high = (-lead) % 20e-9 < 10e-9
    state = {"lead": lead, "snapshot": {"ref": 1.71 if high else 0.0}}
    early = loop.early_pulse(state, 1.71)
    if high:
        # pulse(0 vdd early 100p 100p 9.9n 1) is high at t = 0 and falls where the settling run's fell
        assert early == pytest.approx(lead - 20e-9)
        assert -10e-9 < early < 0
    else:
        assert early == loop.FAR
        assert early > loop.PROBE_TIME + 12 * 20e-9


# TRANSISTOR CYCLES

def probe_data(frequency=FREQUENCY, fast=0.03, until=20e-9, lag=0.9e-9, first=3, vctrl_drift=-2e-3):
    """A probe run: a ring fast by fast until until, steady after, a divider edge lag after every 14th crossing."""
    time = np.arange(0, loop.PROBE_TIME, 2e-12)
    cycles = frequency * (time + fast * np.minimum(time, until))
    ring = np.sin(2 * np.pi * cycles)
    crossings = np.interp(np.arange(1, int(cycles[-1])), cycles, time)
    divided = np.zeros_like(time)
    for edge in crossings[first::14] + lag:
        divided[(time >= edge) & (time < edge + 10e-9)] = 1.8
    vctrl = 0.94 + vctrl_drift * time / time[-1]
    data = {"time": time, "v(xana.outp)": 0.9 + 0.8 * ring, "v(xana.outn)": 0.9 - 0.8 * ring,
            "v(xana.div)": divided, "v(xana.vctrl)": vctrl}
    return data, crossings, crossings[first::14] + lag


@pytest.mark.parametrize("frequency", [700e6, 702.1e6])
def test_probe_ring_reads_the_steady_ring(frequency):
    data, crossings, _ = probe_data(frequency)
    ring, found, vctrl = loop.probe_ring(data)
    assert ring[0] > loop.RING_SETTLE
    assert ring[0] == pytest.approx(crossings[crossings > loop.RING_SETTLE][0], abs=2e-12)
    assert found == pytest.approx(frequency, rel=2e-5)
    # the mean over the crossings read, not over the whole run
    middle = (ring[0] + ring[-1]) / 2
    assert vctrl == pytest.approx(0.94 - 2e-3 * middle / data["time"][-1], abs=2e-6)


def test_probe_ring_fails_on_a_ring_still_starting():
    data, _, _ = probe_data(fast=0.03, until=55e-9)
    with pytest.raises(spice.SimulationError):
        loop.probe_ring(data)


STATE = {"divider_offset": -0.19e-9, "clock_latency": 0.31e-9, "sampling_latency": 0.64e-9, "static_error": -52e-12}


@pytest.mark.parametrize("scale", [1.0, 0.997, 1.002])
def test_plan_transistor_run_meets_a_divided_edge_after_the_ring_settles(scale):
    data, crossings, divided = probe_data()
    delay, offset, frequency = loop.plan_transistor_run(data, 1.8, STATE, scale)
    assert frequency == pytest.approx(FREQUENCY, rel=2e-5)
    # the sampling edge falls the static error before a crossing of the run's ring
    sampling = delay + STATE["sampling_latency"] + STATE["static_error"]
    assert np.min(np.abs(crossings * scale - sampling)) < 2e-12
    # the first reference edge meets the first divided edge after RING_SETTLE, moved to the run's time
    edge = divided[divided > loop.RING_SETTLE][0]
    edge_run = edge + (scale - 1) * (edge - 0.9e-9)
    assert offset == pytest.approx(edge_run - delay - STATE["clock_latency"], abs=3e-12)
    assert abs(offset - STATE["divider_offset"]) < 0.5 / FREQUENCY + 1e-12
    assert delay > loop.RING_SETTLE


def test_plan_transistor_run_scales_the_probe():
    data, _, _ = probe_data()
    plain, _, _ = loop.plan_transistor_run(data, 1.8, STATE)
    slower, _, _ = loop.plan_transistor_run(data, 1.8, STATE, 1.003)
    # 0.3 % of the chosen crossing at some 46 ns, not a whole ring period either way
    crossing = plain + STATE["sampling_latency"] + STATE["static_error"]
    assert slower - plain == pytest.approx(0.003 * crossing, abs=1e-12)


def test_plan_transistor_run_needs_a_divided_edge_after_the_ring_settles():
    data, _, _ = probe_data()
    data["v(xana.div)"] = np.where(data["time"] < loop.RING_SETTLE, data["v(xana.div)"], 0.0)
    with pytest.raises(spice.SimulationError):
        loop.plan_transistor_run(data, 1.8, STATE)


@pytest.mark.parametrize("frequency, vctrl, shift", [(701.4e6, 0.943, -1.4e6 / 177e6),
                                                     (699.0e6, 0.943, 1.0e6 / 177e6),
                                                     (701.4e6, 0.941, -1.4e6 / 177e6 - 2e-3)],
                         ids=["fast", "slow", "fast with vctrl drawn down"])
def test_start_shift_puts_the_ring_at_the_target(frequency, vctrl, shift):
    found, scale = loop.start_shift(frequency, vctrl, 0.943, 177e6)
    assert found == pytest.approx(shift, rel=1e-9)
    # the run's ring runs at the probe's frequency plus the gain times the step
    assert scale == pytest.approx(frequency / (frequency + 177e6 * shift), rel=1e-12)
    if vctrl == 0.943:
        assert frequency / scale == pytest.approx(loop.F_TARGET, rel=1e-12)
    with pytest.raises(ValueError):
        loop.start_shift(frequency, vctrl, 0.943, -177e6)


def write_window_run(folder, vctrl=0.9423, delay=2e-9):
    run = folder / "window"
    run.mkdir()
    (run / "params.spice").write_text(f".param delay={delay}\n.param vctrl={vctrl}\n.param stop=1.201e-06\n")
    time = np.arange(0, (loop.WINDOW_CYCLES * loop.T_REF) + 1e-9, 0.25e-9)
    # kicked up for the high half of each reference cycle and draining with 0.4 us
    high = ((time - delay) % loop.T_REF) < 10e-9
    vfhi = vctrl - 8.7e-3 + 18.5e-3 * high + 6e-3 * np.exp(-time / 0.4e-6)
    vfhi[0] = vctrl
    refhi = 1.0075 + 10e-3 * np.exp(-time / 0.4e-6)
    nodes = loop.window_nodes()[1]
    columns = {f"v(xwindow.{node})": vfhi if node.startswith("vf") else refhi for node in nodes}
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    (run / "window.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("lead", [14.64e-9, 5e-9], ids=["hold phase", "track phase"])
def test_window_levels_at_the_deck_start(tmp_path, lead):
    write_window_run(tmp_path)
    levels = loop.window_levels(tmp_path, lead)
    offset = 9.8e-3 if (-lead) % loop.T_REF < 10e-9 else -8.7e-3
    assert levels["xana.xwindow.vfhi"] == (True, pytest.approx(offset, abs=1e-5))
    assert levels["xana.xwindow.refhi"] == (False, pytest.approx(1.0075, abs=1e-5))
    lines = loop.window_lines(levels).splitlines()
    assert f".ic v(xana.xwindow.vfhi)={{vctrl + ({levels['xana.xwindow.vfhi'][1]:.6g})}}" in lines
    assert any(line.startswith(".ic v(xana.xwindow.refhi)=1.0075") for line in lines)


def test_window_levels_fail_without_the_window_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        loop.window_levels(tmp_path, 5e-9)
    write_window_run(tmp_path)
    (tmp_path / "window" / "params.spice").write_text(".param stop=1e-6\n")
    with pytest.raises(spice.SimulationError):
        loop.window_levels(tmp_path, 5e-9)


# START POINT

def fake_ring(plan, asked):
    """ring_point on a plan of frequencies at 0.9 V by band, with a linear law of 23 %/V."""
    def ring_point(folder, band, vctrl, vdd, divider=True, search=False):
        asked.append((band, vctrl, search))
        frequency = plan[band] * (1 + 0.23 * (vctrl - 0.9))
        return {"f0": frequency, "peak": 1.6, "slope": 1e10, "vtrim": 0.8988, "divider_delay": 0.9e-9,
                "early_phase": 0.26, "late_phase": 0.075, "tuning": {}}
    return ring_point


class Serial:
    def map(self, function, items):
        return map(function, items)


@pytest.mark.parametrize("scale", [1.0, 0.78, 1.31, 0.55, 1.6])
def test_start_point_walks_to_the_bisection_band(monkeypatch, scale):
    plan = [scale * 1150e6 / (1.08 ** band) for band in range(16)]
    asked = []
    monkeypatch.setattr(loop, "ring_point", fake_ring(plan, asked))
    band, vctrl, _ = loop.start_point(None, 1.8, Serial())
    assert band == min(range(16), key=lambda code: abs(plan[code] - loop.F_TARGET))
    assert plan[band] * (1 + 0.23 * (vctrl - 0.9)) == pytest.approx(loop.F_TARGET, rel=1e-9)
    searches = [code for code, _, search in asked if search]
    assert len(searches) == len(set(searches))
    assert len(searches) <= (2 if scale == 1.0 else 4)


def test_transistor_signs_are_judged_against_the_fitted_null():
    from test_model import parameters
    null = -20e-12
    fitted = parameters(null=null)
    # a loop held 20 ps early of the null bleeds its integrator: every cycle loses charge
    errors = np.array([-46, -42, -38, -34, -40, -28]) * 1e-12
    charges = np.array([-0.25, -0.22, -0.18, -0.14, -0.2, -0.08]) * 1e-15
    judged = loop.judge_transistor_signs(fitted, 27.0, errors, charges)
    assert judged["transistor_sign_reference_ps"] == pytest.approx(-20.0, abs=0.2)
    assert judged["transistor_sign_cycles"] == 6
    assert judged["transistor_sign_errors"] == 0
    # judged against their own mean phase the two cycles above it would read as wrong
    assert measure.judge_signs(errors, charges, errors.mean(), loop.SIGN_THRESHOLD).wrong == 2
    assert loop.judge_transistor_signs(fitted, 27.0, errors, -charges)["transistor_sign_errors"] == 6


def test_transistor_signs_refuse_a_garbled_cycle():
    from test_model import parameters
    with pytest.raises(ValueError):
        loop.judge_transistor_signs(parameters(), 27.0, np.array([1e-11, np.nan]), np.array([1e-16, 1e-16]))
