import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from hasvel import detector, vco

BENCH_PATH = Path(__file__).resolve().parent.parent / "benches" / "detector.py"
BENCH_SPEC = importlib.util.spec_from_file_location("detector_bench", BENCH_PATH)
bench = importlib.util.module_from_spec(BENCH_SPEC)
BENCH_SPEC.loader.exec_module(bench)

VDD = 1.8
F_REF = 50e6
T_REF = 1 / F_REF
T_RING = T_REF / 14
PS = 1e-12


# SYNTHETIC WAVEFORMS

def grid(stop, step=T_RING / 200):
    return np.arange(0, stop, step)


def gate_drive(time, first=2e-9, low=10e-9):
    """Sampler gate drive falling at first + k T_REF and rising low seconds later."""
    points = [(0.0, VDD)]
    for cycle in range(int(time[-1] / T_REF) + 2):
        fall = first + cycle * T_REF
        points += [(fall - 20e-12, VDD), (fall + 20e-12, 0.0), (fall + low - 20e-12, 0.0), (fall + low + 20e-12, VDD)]
    edges, levels = zip(*points)
    return np.interp(time, edges, levels)


def ring(time, lag):
    """inp and inn whose rising differential crossings sit lag seconds after each sampling edge."""
    angle = 2 * np.pi * (time - 2e-9 - lag) / T_RING
    return VDD / 2 + 0.8 * np.sin(angle), VDD / 2 - 0.8 * np.sin(angle)


# CROSSINGS AND INTEGRALS

def test_crossings_of_a_sine_fall_on_its_zeros():
    time = grid(5 * T_RING)
    wave = np.sin(2 * np.pi * time / T_RING - 0.3)
    rising = detector.crossings(time, wave, 0.0)
    falling = detector.crossings(time, wave, 0.0, rising=False)
    assert rising[0] == pytest.approx(0.3 / (2 * np.pi) * T_RING, abs=0.05 * PS)
    assert falling[0] == pytest.approx((0.3 / (2 * np.pi) + 0.5) * T_RING, abs=0.05 * PS)


def test_integral_of_a_pulse_is_its_charge():
    time = grid(40e-9, 10e-12)
    current = np.where((time > 5e-9) & (time < 15e-9), 0.4e-6, 0.0)
    assert detector.integral(time, current, 2e-9, 22e-9) == pytest.approx(4e-15, rel=1e-3)
    assert detector.integral(time, -current, 2e-9, 22e-9) == pytest.approx(-4e-15, rel=1e-3)


def test_fundamental_ignores_a_ramp_and_keeps_the_amplitude():
    time = grid(2 * T_REF, 20e-12)
    wave = 0.9 + 3e-3 * np.sin(2 * np.pi * F_REF * time + 0.7) + 2e5 * time
    assert detector.fundamental(time, wave, 5e-9, T_REF) == pytest.approx(3e-3, rel=0.01)


# ZERO, SLOPE, KICK AND SPUR

@pytest.mark.parametrize("sign", [1, -1])
def test_zero_of_a_line(sign):
    phase = np.array([-50, -38, -26, -14, -2]) * PS
    charge = sign * 0.2e-15 / PS * (phase + 27 * PS)
    assert detector.zero(phase, charge) == pytest.approx(-27 * PS, abs=1e-3 * PS)
    assert detector.zero(phase[::-1], charge[::-1]) == pytest.approx(-27 * PS, abs=1e-3 * PS)


def test_zero_outside_the_sweep_raises():
    with pytest.raises(ValueError):
        detector.zero([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])


def test_phase_kick_of_one_displaced_edge():
    edges = np.arange(14) * T_RING
    edges[6] += 2 * PS
    assert detector.phase_kick(edges, T_RING) == pytest.approx(2 * np.pi * 2 * PS / T_RING, rel=0.05)


def test_spur_of_a_known_modulation():
    beta = 154e6 * 1e-3 / F_REF
    assert detector.spur_dbc(154e6, 1e-3, F_REF, 0.0) == pytest.approx(20 * math.log10(beta / 2))
    assert detector.spur_dbc(154e6, 0.0, F_REF, 0.02) == pytest.approx(20 * math.log10(0.01 / math.pi))


# WHOLE CYCLES

@pytest.mark.parametrize("lag", [30 * PS, -30 * PS])
def test_cycles_give_the_phase_with_its_sign_and_the_charge(lag):
    time = grid(4 * T_REF + 3e-9, 2e-12)
    inp, inn = ring(time, lag)
    current = np.where((time % T_REF > 3e-9) & (time % T_REF < 12e-9), 1e-6 * lag / (30 * PS), 0.0)
    control = 0.9 + 1e-3 * np.cos(2 * np.pi * F_REF * time)
    table = detector.cycles(time, gate_drive(time), inp, inn, current, control, VDD)
    assert table.shape == (4, 4)
    assert table[:, 0] == pytest.approx(np.full(4, lag), abs=0.1 * PS)
    assert table[:, 1] == pytest.approx(np.full(4, 9e-15 * lag / (30 * PS)), rel=0.01)
    assert table[:, 2] == pytest.approx(np.full(4, 1e-3), rel=0.02)
    assert table[:, 3] == pytest.approx(np.zeros(4), abs=1e-3)


def test_garbled_or_missing_waveforms_raise():
    time = grid(3 * T_REF)
    inp, inn = ring(time, 0.0)
    track = gate_drive(time)
    flat = np.zeros_like(time)
    broken = inp.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        detector.cycles(time, track, broken, inn, flat, flat, VDD)
    with pytest.raises(ValueError):
        detector.cycles(time, track, inp[:-1], inn, flat, flat, VDD)
    with pytest.raises(ValueError):
        detector.cycles([], [], [], [], [], [], VDD)
    with pytest.raises(ValueError):
        detector.cycles(time, np.full_like(time, VDD), inp, inn, flat, flat, VDD)


# RING EDGES AND PLACEMENT


def test_frequency_of_a_fast_ring():
    edges = np.arange(30) * (T_RING * 0.999)
    assert detector.frequency(edges, 0.0, edges[-1]) == pytest.approx(1 / (T_RING * 0.999), rel=1e-9)
    assert detector.frequency(edges, 10 * T_RING, edges[-1]) == pytest.approx(1 / (T_RING * 0.999), rel=1e-9)


def test_frequency_needs_edges_in_the_window():
    with pytest.raises(ValueError):
        detector.frequency(np.arange(10) * T_RING, 20 * T_RING, 30 * T_RING)


@pytest.mark.parametrize("shift", [0.3 * T_RING, 2.5 * T_RING])
def test_sample_times_put_the_edges_at_the_phases(shift):
    edges = 3e-9 + np.arange(10) * T_RING
    phases = np.array([0, 12, 12, -12, -12]) * PS
    samples = detector.sample_times(edges, edges[-1] + shift, phases, 14)
    ring = edges[0] + T_RING * np.round((samples + phases - edges[0]) / T_RING)
    assert ring - samples == pytest.approx(phases, abs=1e-3 * PS)
    assert np.diff(samples) == pytest.approx(14 * T_RING - np.diff(phases), abs=1e-3 * PS)
    assert samples[0] >= edges[-1] + shift
    assert samples[0] < edges[-1] + shift + T_RING


def test_sample_times_refuse_too_few_edges_or_no_phases():
    edges = 3e-9 + np.arange(10) * T_RING
    with pytest.raises(ValueError):
        detector.sample_times(edges[:4], edges[-1], [0.0], 14)
    with pytest.raises(ValueError):
        detector.sample_times(edges, edges[-1], [], 14)
    with pytest.raises(ValueError):
        detector.sample_times(edges, edges[-1], [float("nan")], 14)



@pytest.mark.parametrize("values, expected", [({0.55: -24.0, 1.25: -12.0}, 0.55), ({0.55: -12.0, 1.25: -24.0}, 1.25),
                                              ({0.55: 5.0, 1.25: -4.0}, 0.55), ({0.55: -4.0, 1.25: 5.0}, 1.25)])
def test_worst_takes_the_largest_magnitude(values, expected):
    assert detector.worst(values) == expected


def test_worst_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        detector.worst({})
    with pytest.raises(ValueError):
        detector.worst({0.55: float("nan"), 1.25: 1.0})


# KICKS AND PHASE

@pytest.mark.parametrize("step", [3 * PS, -3 * PS])
def test_step_at_an_event(step):
    edges = np.arange(40) * T_RING
    edges[edges > 20e-9] += step
    assert detector.step_at(edges, 20.3e-9, 4.5e-9) == pytest.approx(step, abs=1e-3 * PS)


def test_cycle_kicks_give_each_event_its_advance():
    edges = np.arange(80) * T_RING
    samples = np.array([2e-9, 22e-9, 42e-9, 62e-9])
    reconnects = samples[:-1] + 10.5e-9
    edges[edges > reconnects[0]] -= 2 * PS
    edges[edges > samples[1]] += 1 * PS
    kicks = detector.cycle_kicks(edges, samples, reconnects, T_RING)
    assert kicks.shape == (3, 3)
    assert kicks[0, 1] == pytest.approx(2 * np.pi * 2 * PS / T_RING, rel=1e-3)
    assert kicks[1, 0] == pytest.approx(-2 * np.pi * 1 * PS / T_RING, rel=1e-3)
    assert kicks[0, 2] == pytest.approx(0.525, rel=1e-3)
    with pytest.raises(ValueError):
        detector.cycle_kicks(edges, samples, reconnects[:1], T_RING)


def test_modulation_of_one_kick_is_the_kick():
    assert detector.modulation(0.02, 0.0, 0.5) == pytest.approx(0.02)
    assert detector.modulation(0.0, -0.02, 0.5) == pytest.approx(0.02)
    assert detector.modulation(0.02, -0.02, 0.5) == pytest.approx(0.02)
    assert detector.modulation(0.02, 0.02, 0.5) == pytest.approx(0.02)
    assert detector.modulation(0.02, 0.02, 0.25) == pytest.approx(0.03)


def test_kick_gain_sign_follows_the_correction():
    phase = np.array([40, 20, 0, -20, -40]) * PS
    angle = 2 * np.pi * phase / T_RING
    pulling = np.c_[0.05 * angle, np.zeros(5), np.full(5, 0.5)]
    swing, gain = detector.kick_figures(phase, pulling, T_RING, 0.0)
    assert gain == pytest.approx(0.05)
    assert swing == pytest.approx(0.0, abs=1e-12)
    _, gain = detector.kick_figures(phase, -pulling, T_RING, 0.0)
    assert gain == pytest.approx(-0.05)
    with pytest.raises(ValueError):
        detector.kick_figures(phase, pulling[:3], T_RING, 0.0)


@pytest.mark.parametrize("lag", [30 * PS, -30 * PS])
def test_undisturbed_phase_ignores_the_edge_at_the_sample(lag):
    samples = np.array([20e-9, 40e-9])
    edges = np.sort(np.concatenate([sample + lag + np.arange(-6, 4) * T_RING for sample in samples]))
    disturbed = edges.copy()
    disturbed[np.argmin(abs(disturbed - samples[0] - lag))] -= 40 * PS
    assert detector.undisturbed_phases(disturbed, samples) == pytest.approx(np.full(2, lag), abs=1e-3 * PS)
    with pytest.raises(ValueError):
        detector.undisturbed_phases(edges[edges > 30e-9], samples)


def test_unlagged_zero_from_two_directions():
    zero, lag = detector.unlagged_zero([-5 * PS - 20 * PS * 0.8, -5 * PS + 15 * PS * 0.8], [-20 * PS, 15 * PS])
    assert zero == pytest.approx(-5 * PS)
    assert lag == pytest.approx(0.8)
    zero, lag = detector.unlagged_zero([-5 * PS + 15 * PS * 0.8, -5 * PS - 20 * PS * 0.8], [15 * PS, -20 * PS])
    assert zero == pytest.approx(-5 * PS)
    assert lag == pytest.approx(0.8)
    with pytest.raises(ValueError):
        detector.unlagged_zero([1 * PS, 2 * PS], [10 * PS, 20 * PS])
    with pytest.raises(ValueError):
        detector.unlagged_zero([1 * PS], [10 * PS])


@pytest.mark.parametrize("offset, drift", [(8 * PS, 2 * PS), (-3 * PS, -5 * PS)])
def test_placement_finds_offset_and_drift(offset, drift):
    targets = np.array([12, 12, 12, -12, -12, -12]) * PS
    phase = targets + offset + drift * np.arange(6)
    phase[0] = targets[0] + 40 * PS
    found = detector.placement(phase, targets)
    assert found == pytest.approx((offset, drift), abs=1e-4 * PS)


def test_placement_refuses_too_few_cycles_or_nan():
    with pytest.raises(ValueError):
        detector.placement([1 * PS, 2 * PS], [0.0, 0.0])
    with pytest.raises(ValueError):
        detector.placement([1 * PS, float("nan"), 3 * PS], [0.0, 0.0, 0.0])


# HELD PHASE LEVELS

PATTERN = (1, 1, 1, -1, -1, -1)


def held(zero, gain, share=0.3, levels=(12, -12)):
    """Charge of a pump that delivers share of a level change one cycle late."""
    phase = np.array([levels[0]] * 3 + [levels[1]] * 3, dtype=float) * PS
    steady = gain * (phase - zero)
    charge = steady.copy()
    charge[1:] = (1 - share) * steady[1:] + share * steady[:-1]
    return phase, charge


@pytest.mark.parametrize("zero", [-9 * PS, 14 * PS])
def test_held_levels_give_zero_and_gain(zero):
    phase, charge = held(zero, 0.03e-15 / PS)
    found = detector.held_levels(phase, charge, PATTERN)
    assert found["zero"] == pytest.approx(zero, abs=1e-3 * PS)
    assert found["gain"] == pytest.approx(0.03e-15 / PS, rel=1e-6)
    assert found["settling"] == pytest.approx(0.0, abs=1e-21)


def test_held_levels_in_either_order_and_unsettled():
    phase, charge = held(-5 * PS, 0.025e-15 / PS, levels=(-12, 12))
    found = detector.held_levels(phase, charge, PATTERN[::-1])
    assert found["zero"] == pytest.approx(-5 * PS, abs=1e-3 * PS)
    assert found["gain"] == pytest.approx(0.025e-15 / PS, rel=1e-6)
    charge[-1] += 0.1e-15
    assert detector.held_levels(phase, charge, PATTERN[::-1])["settling"] == pytest.approx(0.1e-15)


def test_held_levels_refuse_a_falling_charge_or_a_bad_pattern():
    phase, charge = held(-9 * PS, 0.03e-15 / PS)
    with pytest.raises(ValueError):
        detector.held_levels(phase, -charge, PATTERN)
    with pytest.raises(ValueError):
        detector.held_levels(phase, charge, PATTERN[::-1])
    with pytest.raises(ValueError):
        detector.held_levels(phase, charge, (1, -1, 1, -1, 1, -1))
    with pytest.raises(ValueError):
        detector.held_levels(phase[:5], charge[:5], PATTERN)
    with pytest.raises(ValueError):
        detector.held_levels(phase, np.where(np.arange(6) == 2, np.nan, charge), PATTERN)


# BAND SEARCH

def plan(band):
    return 1.2e9 / 1.075 ** band


@pytest.mark.parametrize("target", [700e6, 652e6, plan(7) * 1.01, plan(7) * 0.99])
def test_walk_band_any_guess_is_the_nearest(target):
    nearest = min(range(16), key=lambda band: abs(plan(band) - target))
    for guess in range(16):
        assert vco.walk_band(plan, target, guess) == nearest


@pytest.mark.parametrize("guess", [0, 3, 6, 11, 15])
def test_walk_band_agrees_with_the_bisection(guess):
    for target in (400e6, 560e6, 700e6, 850e6, 1.1e9):
        assert vco.walk_band(plan, target, guess) == vco.nearest_band(plan, target)


def test_walk_band_a_good_guess_runs_two_bands():
    runs = []

    def frequency(band):
        runs.append(band)
        return plan(band)

    nearest = min(range(16), key=lambda band: abs(plan(band) - 700e6))
    assert vco.walk_band(frequency, 700e6, nearest) == nearest
    assert len(set(runs)) == 2


def test_walk_band_the_ends_and_a_bad_guess():
    assert vco.walk_band(plan, 2e9, 5) == 0
    assert vco.walk_band(plan, 1e6, 5) == 15
    with pytest.raises(ValueError):
        vco.walk_band(plan, 700e6, 16)


# MISMATCH SAMPLES AND CONTROL

def test_only_a_seed_marks_a_mismatch_sample():
    assert not detector.mismatch_sample({})
    assert not detector.mismatch_sample({"SIGNOFF_SEED": ""})
    assert detector.mismatch_sample({"SIGNOFF_SEED": "1"})
    assert detector.mismatch_sample({"SIGNOFF_SEED": "30"})
    for garbled in ("0", "-3", "seven", "1.5"):
        with pytest.raises(ValueError):
            detector.mismatch_sample({"SIGNOFF_SEED": garbled})


@pytest.mark.parametrize("frequency, expected", [(703e6, 0.88), (697e6, 0.92)])
def test_control_step_moves_the_ring_to_the_target(frequency, expected):
    assert detector.control_step(0.9, frequency, 700e6, 150e6) == pytest.approx(expected, abs=1e-9)
    assert detector.control_step(0.9, frequency, 700e6, 300e6) == pytest.approx((0.9 + expected) / 2, abs=1e-9)


def test_control_step_refuses_a_bad_gain_or_nan():
    for gain in (0.0, -150e6, float("nan")):
        with pytest.raises(ValueError):
            detector.control_step(0.9, 703e6, 700e6, gain)
    with pytest.raises(ValueError):
        detector.control_step(float("nan"), 703e6, 700e6, 150e6)


def test_middle_gain_of_the_two_ends():
    assert detector.middle_gain([0.016e-3, 0.020e-3]) == pytest.approx(0.018e-3)
    assert detector.middle_gain([0.020e-3, 0.016e-3]) == pytest.approx(0.018e-3)
    for gains in ([0.016e-3], [0.016e-3, 0.017e-3, 0.018e-3], [0.016e-3, -0.02e-3], [0.016e-3, float("nan")]):
        with pytest.raises(ValueError):
            detector.middle_gain(gains)


# RAW FILES AND RUN STATE

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype=np.float64).tobytes())


def test_raw_file_and_state_at_a_time(tmp_path):
    names = ["time", "v(xring.a1)", "v(xsspd.da)", "i(vsense)"]
    rows = [[0.0, 0.1, 0.5, 1e-6], [1e-9, 0.2, 0.6, 2e-6], [2e-9, 0.3, 0.7, 3e-6]]
    write_raw(tmp_path / "run.raw", names, rows)
    found, values = detector.read_raw(tmp_path / "run.raw")
    assert found == names
    assert values[2, 1] == pytest.approx(0.3)
    state, time = detector.state_at(found, values, 1.5e-9, lambda node: not node.startswith("xsspd."))
    assert state == {"xring.a1": pytest.approx(0.2)}
    assert time == pytest.approx(1e-9)
    state, time = detector.state_at(found, values, 2e-9, lambda node: True)
    assert state == {"xring.a1": pytest.approx(0.3), "xsspd.da": pytest.approx(0.7)}
    assert time == pytest.approx(2e-9)


def test_garbled_or_short_raw_files_fail(tmp_path):
    names = ["time", "v(a)"]
    rows = [[0.0, 0.1], [1e-9, 0.2]]
    write_raw(tmp_path / "short.raw", names, rows, points=3)
    with pytest.raises(ValueError):
        detector.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "nan.raw", names, [[0.0, 0.1], [1e-9, float("nan")]])
    with pytest.raises(ValueError):
        detector.read_raw(tmp_path / "nan.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(ValueError):
        detector.read_raw(tmp_path / "text.raw")
    with pytest.raises(OSError):
        detector.read_raw(tmp_path / "missing.raw")


def test_state_needs_time_first_a_point_and_a_node():
    values = np.array([[0.0, 0.1], [1e-9, 0.2]])
    with pytest.raises(ValueError):
        detector.state_at(["v(a)", "time"], values, 1e-9, lambda node: True)
    with pytest.raises(ValueError):
        detector.state_at(["time", "v(a)"], values, -1e-9, lambda node: True)
    with pytest.raises(ValueError):
        detector.state_at(["time", "v(a)"], values, 1e-9, lambda node: False)
    with pytest.raises(ValueError):
        detector.state_at(["time", "v(a)"], values[::-1], 1e-9, lambda node: True)


# BENCH DECKS

def test_level_runs_carry_the_ring_and_solve_the_sampler_and_pump():
    for node in ("xring.a1", "xring.vbp", "xrefbuf.n1", "s_track", "xtrim.xr_step1.x0.rb"):
        assert bench.carried(node) and not bench.guessed(node)
    for node in ("vsp", "vsn", "xsspd.trk", "xsspd.pag", "vctrl", "vpreset", "xfilter.drive"):
        assert bench.guessed(node) and not bench.carried(node)
    for node in ("filter", "xfilter.zero", "vdd", "ref_pulse", "set_band0", "m.xring.x0.msky130_fd_pr__nfet_01v8#body"):
        assert not bench.carried(node) and not bench.guessed(node)


def test_card_lines_put_eight_entries_on_a_line():
    entries = [f"v(n{k})={k}" for k in range(9)]
    lines = bench.card_lines(".nodeset", entries)
    assert lines == [".nodeset " + " ".join(entries[:8]), "+ v(n8)=8"]


def test_level_deck_holds_the_state_and_guesses_the_rest():
    deck = bench.sweep_deck(VDD, 6, "0.9", None, 1.25, [45e-9], 60e-9, "run", state={"xring.a1": 0.25},
                            guess={"xsspd.pag": 1.2, "vctrl": 1.25})
    assert ".ic v(xring.a1)=0.25 v(xfilter.zero)=1.25 v(filter)=1.25" in deck.splitlines()
    assert ".nodeset v(xsspd.pag)=1.2 v(vctrl)=1.25" in deck.splitlines()
    assert "save outp outn xring.a1 xring.b1 xsspd.trk vsense#branch filter" in deck
    assert "write run.raw" not in deck


def test_calibration_deck_writes_every_node_and_guesses_nothing():
    deck = bench.sweep_deck(VDD, 6, "0.9", {"vbp": 0.6, "vbn": 0.7}, 0.55, [45e-9], 47e-9, "calibrate",
                            keep_from=32e-9, every=True)
    assert not any(line.startswith(("save", ".nodeset")) for line in deck.splitlines())
    assert "tran 2.8e-11 4.700000e-08 3.200000e-08 2.8e-11" in deck
    assert "write calibrate.raw" in deck


# MISMATCH SAMPLES AT THE WORST CONTROL VOLTAGE

def fake_bench(monkeypatch, tmp_path, statics):
    """The bench's runs replaced by a known static error at each held control voltage."""
    held_runs = []
    monkeypatch.setattr(bench, "search", lambda folder, vdd, corner: {"band": 6, "kvco": 150e6})
    monkeypatch.setattr(bench, "calibrate", lambda folder, vdd, ring: {"control": 0.9, "frequency": 700e6,
                                                                      "delay": 0.5e-9})
    monkeypatch.setattr(bench.spice, "prepare", lambda folder, corner=None: folder)

    def measure_end(folder, vdd, ring, timing, held, centre, sample):
        held_runs.append(held)
        return {"static": statics[held], "gain": 2e-5, "settling": 1e-18, "ripple": 1e-5, "kick": 1e-4,
                "kick_gain": 0.0}
    monkeypatch.setattr(bench, "measure_end", measure_end)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return held_runs


def test_a_sample_runs_the_worst_control_voltage_alone(monkeypatch, tmp_path, capsys):
    held_runs = fake_bench(monkeypatch, tmp_path, {0.55: -20e-12, 1.25: -30e-12})
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert bench.main(["--corner", "tt"]) == 0
    assert held_runs == [bench.CONTROL_WORST]
    assert "static_error_ps = -20" in capsys.readouterr().out


@pytest.mark.parametrize("statics,fails", [({0.55: -7e-12, 1.25: -5e-12}, False),
                                           ({0.55: -5e-12, 1.25: -7e-12}, True)])
def test_the_nominal_run_fails_when_the_other_end_is_worse(monkeypatch, tmp_path, capsys, statics, fails):
    held_runs = fake_bench(monkeypatch, tmp_path, statics)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert bench.main(["--corner", "tt"]) == (1 if fails else 0)
    assert held_runs == list(bench.CONTROL_ENDS)
    output = capsys.readouterr()
    assert ("not the 0.55 V" in output.err) == fails
    if not fails:
        assert "static_error_ps = -7" in output.out
