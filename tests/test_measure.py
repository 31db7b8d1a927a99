import numpy as np
import pytest

from hasvel import measure

VDD = 1.8
F_REF = 50e6
N = 14
T_REF = 1 / F_REF
T_RING = T_REF / N
FIRST_EDGE = 2.25e-9
TRACK_TIME = 10.45e-9  # s_track low, falling edge to rising edge
PS = 1e-12


# SYNTHETIC WAVEFORMS

def time_grid(cycles, seed=1):
    """About 50 steps a ring period, each step jittered by up to 30% as a variable-step run would be."""
    rng = np.random.default_rng(seed)
    step = T_RING / 50
    count = int((FIRST_EDGE + cycles * T_REF + 2e-9) / step)
    steps = step * (1 + 0.6 * (rng.random(count) - 0.5))
    return np.concatenate(([0.0], np.cumsum(steps)))


def sampling_clock(time, cycles):
    points = [(0.0, VDD)]
    for cycle in range(cycles + 1):
        fall = FIRST_EDGE + cycle * T_REF
        rise = fall + TRACK_TIME
        points += [(fall - 50e-12, VDD), (fall + 50e-12, 0.0), (rise - 50e-12, 0.0), (rise + 50e-12, VDD)]
    edges, levels = zip(*points)
    return np.interp(time, edges, levels)


def ring_outputs(phase, square=False):
    """Differential ring outputs whose rising zero crossings fall where phase (in cycles) is an integer."""
    wave = np.sin(2 * np.pi * phase)
    if square:
        wave = np.tanh(4 * wave)
    return 0.9 + 0.45 * wave, 0.9 - 0.45 * wave


def smooth_step(time, start, stop):
    fraction = np.clip((time - start) / (stop - start), 0.0, 1.0)
    return (1 - np.cos(np.pi * fraction)) / 2


def write_wrdata(path, columns):
    """Same layout as ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# WAVEFORM FILES

def test_read_wrdata_single_scale(tmp_path):
    time = np.array([0.0, 1e-10, 2.5e-10])
    path = tmp_path / "wave.txt"
    write_wrdata(path, {"time": time, "v(S_track)": [1.8, 0.9, 0.0], "i(vdd_supply)": [-1e-3, -2e-3, 0.0]})

    data = measure.read_wrdata(path)

    assert list(data) == ["time", "v(s_track)", "i(vdd_supply)"]
    assert np.array_equal(data["time"], time)
    assert np.allclose(data["i(vdd_supply)"], [-1e-3, -2e-3, 0.0])


BAD_FILES = {
    "empty": "",
    "header only": " time  v(a)\n",
    "no header": " 0.0 1.0\n 1e-9 1.2\n",
    "one time column per vector": " time v(a) time v(b)\n 0 1 0 2\n 1e-9 1 1e-9 2\n",
    "wrong first name": " v(a) v(b)\n 0 1\n 1 2\n",
    "garbled line": " time v(a)\n 0 1\n 1e-9 1.2x\n 2e-9 1\n",
    "wrong column count": " time v(a) v(b)\n 0 1 2\n 1e-9 1\n",
    "not finite": " time v(a)\n 0 1\n 1e-9 nan\n",
    "time repeats": " time v(a)\n 0 1\n 1e-9 1\n 1e-9 2\n",
    "time goes back": " time v(a)\n 0 1\n 2e-9 1\n 1e-9 2\n",
}


@pytest.mark.parametrize("case", BAD_FILES)
def test_read_wrdata_rejects(tmp_path, case):
    path = tmp_path / "wave.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(ValueError, match="wave.txt"):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_names_bad_line(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(BAD_FILES["garbled line"])
    with pytest.raises(ValueError, match=r"wave.txt:3: .*'1.2x'"):
        measure.read_wrdata(path)


# CROSSINGS

def test_crossings_of_sine():
    time = np.linspace(0, 3e-9, 301)
    signal = np.sin(2 * np.pi * 1e9 * time - 0.3)

    up = measure.crossings(time, signal, 0.0, rising=True)
    down = measure.crossings(time, signal, 0.0, rising=False)

    first = 0.3 / (2 * np.pi * 1e9)
    assert np.allclose(up, first + np.arange(3) * 1e-9, atol=0.05 * PS)
    assert np.allclose(down, first + 0.5e-9 + np.arange(3) * 1e-9, atol=0.05 * PS)


def test_crossings_hysteresis_ignores_glitch():
    time = np.arange(9) * 1e-10
    signal = np.array([-1.0, -1.0, 0.05, -0.05, 0.05, 1.0, 1.0, -1.0, -1.0])

    assert measure.crossings(time, signal, 0.0).size == 2
    single = measure.crossings(time, signal, 0.0, hysteresis=0.2)
    assert single.size == 1
    assert single[0] == pytest.approx(3.5e-10)


# PHASE ERROR AND SLIPS

@pytest.mark.parametrize("square", [False, True], ids=["sine", "square"])
@pytest.mark.parametrize("lag", [37 * PS, -37 * PS], ids=["lags", "leads"])
def test_phase_error_sign_and_scale(square, lag):
    cycles = 12
    time = time_grid(cycles)
    outp, outn = ring_outputs((time - FIRST_EDGE - lag) / T_RING, square)

    result = measure.phase_errors(time, sampling_clock(time, cycles), outp, outn, VDD)

    # the crossing after an edge is predicted from the periods before it, which doubles the interpolation
    # error of the steep square edges on this coarse grid
    assert result.error.size >= cycles - 1
    assert np.allclose(result.error, lag, atol=(1.0 if square else 0.5) * PS)
    assert np.all(result.count == N)


def test_phase_error_through_file(tmp_path):
    cycles = 6
    time = time_grid(cycles)
    outp, outn = ring_outputs((time - FIRST_EDGE - 37 * PS) / T_RING)
    path = tmp_path / "loop.txt"
    write_wrdata(path, {"time": time, "v(s_track)": sampling_clock(time, cycles), "v(outp)": outp, "v(outn)": outn})

    data = measure.read_wrdata(path)
    result = measure.phase_errors(data["time"], data["v(s_track)"], data["v(outp)"], data["v(outn)"], VDD)

    assert np.allclose(result.error, 37 * PS, atol=0.5 * PS)
    ring = measure.frequency(data["time"], data["v(outp)"] - data["v(outn)"], 0.0)
    assert ring == pytest.approx(700e6, rel=1e-5)


def test_falling_edge_is_the_sampling_edge():
    cycles = 8
    time = time_grid(cycles)
    clock = sampling_clock(time, cycles)
    outp, outn = ring_outputs((time - FIRST_EDGE - 37 * PS) / T_RING)

    falling = measure.phase_errors(time, clock, outp, outn, VDD)
    rising = measure.phase_errors(time, VDD - clock, outp, outn, VDD)

    expected = FIRST_EDGE + np.arange(1, falling.edge.size + 1) * T_REF
    assert np.allclose(falling.edge, expected, atol=0.1 * PS)
    assert np.allclose(falling.error, 37 * PS, atol=0.5 * PS)
    assert np.all(np.abs(rising.error - 37 * PS) > 100 * PS)


@pytest.mark.parametrize("direction", [1, -1], ids=["ring falls behind", "ring gains"])
def test_slip_counted_and_unwrapped(direction):
    cycles = 24
    time = time_grid(cycles)
    start = FIRST_EDGE + 10.5 * T_REF
    phase = (time - FIRST_EDGE - 37 * PS) / T_RING - direction * smooth_step(time, start, start + 3 * T_REF)
    outp, outn = ring_outputs(phase)

    result = measure.phase_errors(time, sampling_clock(time, cycles), outp, outn, VDD)
    slipped = measure.slips(result.count, N)
    unwrapped = measure.unwrap(result.error, result.count, N, T_RING)

    assert slipped.size == 1
    assert result.count[slipped[0]] == N - direction
    assert np.allclose(result.error[[0, -1]], 37 * PS, atol=0.5 * PS)
    assert unwrapped[-1] - unwrapped[0] == pytest.approx(direction * T_RING, abs=0.5 * PS)
    assert np.max(np.abs(np.diff(result.error))) > T_RING / 2
    assert np.max(np.abs(np.diff(unwrapped))) < T_RING / 2


def test_error_across_zero_is_no_slip():
    cycles = 10
    time = time_grid(cycles)
    # the phase moves only while the pump conducts, between the sampling edges, as in the loop
    since = (time - FIRST_EDGE) / T_REF
    wobble = 5 * PS * np.cos(np.pi * (np.floor(since) + smooth_step(since % 1, 0.2, 0.5)))
    outp, outn = ring_outputs((time - FIRST_EDGE - wobble) / T_RING)

    result = measure.phase_errors(time, sampling_clock(time, cycles), outp, outn, VDD)

    assert np.allclose(np.abs(result.error), 5 * PS, atol=0.5 * PS)
    assert set(np.sign(result.error)) == {-1.0, 1.0}
    assert measure.slips(result.count, N).size == 0


@pytest.mark.parametrize("lag", [37 * PS, 80 * PS, -37 * PS], ids=["lags", "lags more", "leads"])
def test_phase_error_ignores_the_kick_after_the_edge(lag):
    cycles = 10
    time = time_grid(cycles)
    clock = sampling_clock(time, cycles)
    outp, outn = ring_outputs((time - FIRST_EDGE - lag) / T_RING)
    # The sampler pulls the buffered outputs apart for 100 ps after each sampling edge, which moves a
    # crossing that falls there by tens of ps.
    since = (time - FIRST_EDGE) % T_REF
    kick = np.where(since < 100 * PS, 0.3 * np.sin(np.pi * since / (100 * PS)), 0.0)
    outp, outn = outp + kick / 2, outn - kick / 2

    result = measure.phase_errors(time, clock, outp, outn, VDD)

    assert np.allclose(result.error, lag, atol=0.5 * PS)
    assert np.all(result.count == N)


def test_phase_errors_needs_ring():
    time = time_grid(4)
    flat = np.full_like(time, 0.9)
    with pytest.raises(ValueError, match="sampling edges"):
        measure.phase_errors(time, sampling_clock(time, 4), flat, flat, VDD)


def test_sampled_errors_keep_the_first_edge():
    cycles = 6
    time = time_grid(cycles)
    outp, outn = ring_outputs((time - FIRST_EDGE - 37 * PS) / T_RING)

    every = measure.sampled_errors(time, sampling_clock(time, cycles), outp, outn, VDD)
    later = measure.phase_errors(time, sampling_clock(time, cycles), outp, outn, VDD)

    assert every.edge[0] == pytest.approx(FIRST_EDGE, abs=0.1 * PS)
    assert every.count[0] == -1
    assert np.array_equal(every.edge[1:], later.edge)
    assert np.array_equal(every.count[1:], later.count)
    assert np.allclose(every.error, 37 * PS, atol=0.5 * PS)


# SETTLED FIGURES

def test_settled_peak_to_peak_either_order():
    early = [0.0] * 5 + [12 * PS, 40 * PS]
    late = [0.0] * 5 + [40 * PS, 12 * PS]

    forward = measure.settled(early, count=2)
    backward = measure.settled(late, count=2)

    assert forward.lock_wander == pytest.approx(28 * PS)
    assert backward.lock_wander == pytest.approx(28 * PS)
    assert forward.static_error == pytest.approx(26 * PS)


def test_settled_uses_last_cycles_only():
    errors = [500 * PS] * 10 + [10 * PS, 12 * PS] * 10
    result = measure.settled(errors)
    assert result.static_error == pytest.approx(11 * PS)
    assert result.lock_wander == pytest.approx(2 * PS)


def test_settled_too_few_cycles():
    with pytest.raises(ValueError, match="19 cycles"):
        measure.settled(np.zeros(19))


# CHARGE AND SIGN

def filter_record(charges, edges, c1=40e-12, c2=1.2e-12, resistor=25e3):
    """Filter nodes driven by a pump pulse of the given charge 2 ns after each edge, finely stepped."""
    time = np.linspace(0, edges[-1] + 5e-9, 200001)
    zero = np.full_like(time, 0.9)
    vctrl = np.full_like(time, 0.9)
    step = time[1] - time[0]
    current = np.zeros_like(time)
    for edge, charge in zip(edges, charges):
        current[(time >= edge + 2e-9) & (time < edge + 3e-9)] = charge / 1e-9
    for index in range(1, time.size):
        flow = (vctrl[index - 1] - zero[index - 1]) / resistor
        vctrl[index] = vctrl[index - 1] + step * (current[index - 1] - flow) / c2
        zero[index] = zero[index - 1] + step * flow / c1
    return time, zero, vctrl


def test_cycle_charges_known_answer():
    edges = 1e-9 + np.arange(4) * T_REF
    injected = np.array([2e-15, -0.5e-15, 1e-15])
    time, zero, vctrl = filter_record(injected, edges)

    charges = measure.cycle_charges(time, zero, vctrl, edges, 40e-12, 1.2e-12)

    assert np.allclose(charges, injected, atol=0.01e-15)
    # vctrl alone at the edges is dominated by the ripple capacitor's relaxation
    ripple_only = 1.2e-12 * np.diff(np.interp(edges, time, vctrl))
    assert not np.allclose(ripple_only, injected, rtol=0.5, atol=0)


def test_cycle_charges_catch_swapped_capacitors():
    edges = 1e-9 + np.arange(3) * T_REF
    time, zero, vctrl = filter_record([3e-15, 3e-15], edges)

    right = measure.cycle_charges(time, zero, vctrl, edges, 40e-12, 1.2e-12)
    swapped = measure.cycle_charges(time, vctrl, zero, edges, 40e-12, 1.2e-12)
    doubled = measure.cycle_charges(time, zero, vctrl, edges, 80e-12, 2.4e-12)

    assert np.allclose(right, 3e-15, rtol=0.01, atol=0)
    assert not np.allclose(swapped, 3e-15, rtol=0.3, atol=0)
    assert np.allclose(doubled, 6e-15, rtol=0.01, atol=0)


@pytest.mark.parametrize("case", ["one edge", "edges out of order", "outside record", "short vctrl", "zero c1"])
def test_cycle_charges_reject(case):
    time = np.linspace(0, 100e-9, 1001)
    zero = np.full_like(time, 0.9)
    vctrl = zero.copy()
    edges = np.array([10e-9, 30e-9, 50e-9])
    c1 = 40e-12
    if case == "one edge":
        edges = edges[:1]
    elif case == "edges out of order":
        edges = edges[::-1]
    elif case == "outside record":
        edges = edges + 60e-9
    elif case == "short vctrl":
        vctrl = vctrl[:-1]
    else:
        c1 = 0.0
    with pytest.raises(ValueError):
        measure.cycle_charges(time, zero, vctrl, edges, c1, 1.2e-12)


def test_judge_signs_known_answer():
    static = -20 * PS
    errors = np.array([-20, -10, -30, 5, -45, -21]) * PS
    charges = np.array([0.5, 0.2, -0.3, -0.1, -0.6, 0.4]) * 1e-15

    result = measure.judge_signs(errors, charges, static, 3 * PS)

    # -20 and -21 ps sit within 3 ps of the static point; 5 ps lags it but loses charge
    assert result == (4, 1)


def test_judge_signs_uses_static_error_not_zero():
    errors = np.array([-10, -30]) * PS
    charges = np.array([0.2, -0.2]) * 1e-15

    assert measure.judge_signs(errors, charges, -20 * PS, 3 * PS) == (2, 0)
    assert measure.judge_signs(errors, charges, 0.0, 3 * PS) == (2, 1)


def test_judge_signs_flipped_pump_fails_every_cycle():
    errors = np.array([40, -40, 25, -25]) * PS
    charges = np.array([1, -1, 0.6, -0.6]) * 1e-15

    assert measure.judge_signs(errors, charges, 0.0, 3 * PS) == (4, 0)
    assert measure.judge_signs(errors, -charges, 0.0, 3 * PS) == (4, 4)
    assert measure.judge_signs(errors, np.zeros(4), 0.0, 3 * PS) == (4, 4)


@pytest.mark.parametrize("case", ["lengths", "nan charge", "nan static", "negative threshold"])
def test_judge_signs_reject(case):
    errors = np.array([10, -10]) * PS
    charges = np.array([1, -1]) * 1e-15
    static, threshold = 0.0, 3 * PS
    if case == "lengths":
        charges = charges[:1]
    elif case == "nan charge":
        charges = np.array([1e-15, np.nan])
    elif case == "nan static":
        static = float("nan")
    else:
        threshold = -1 * PS
    with pytest.raises(ValueError):
        measure.judge_signs(errors, charges, static, threshold)


def logic_pulses(time, starts, width):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = VDD
    return signal


def test_pulses_counted_in_window():
    time = np.linspace(0, 100e-9, 10001)
    signal = logic_pulses(time, [5e-9, 25e-9, 45e-9, 65e-9], 2e-9)

    assert measure.pulses(time, signal, VDD) == 4
    assert measure.pulses(time, signal, VDD, 20e-9, 100e-9) == 3
    assert measure.pulses(time, signal, VDD, 0.0, 30e-9) == 2
    # a pulse already high when the window opens still acts after it
    assert measure.pulses(time, signal, VDD, 26e-9, 100e-9) == 3


def test_pulses_ignore_glitch_below_hysteresis():
    time = np.linspace(0, 20e-9, 2001)
    signal = np.where((time > 5e-9) & (time < 6e-9), 0.95, 0.0) + logic_pulses(time, [10e-9], 1e-9)
    assert measure.pulses(time, signal, VDD) == 1


def test_pulses_reject_bad_window():
    time = np.linspace(0, 20e-9, 201)
    signal = np.zeros_like(time)
    with pytest.raises(ValueError):
        measure.pulses(time, signal, VDD, 10e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.pulses(time, signal, VDD, 0.0, 30e-9)
    with pytest.raises(ValueError):
        measure.pulses(time, signal[:-1], VDD)


# POWER AND FREQUENCY

def test_supply_power_of_known_current():
    time = time_grid(2)
    current = -2e-3 - 1e-3 * np.sin(2 * np.pi * F_REF * time)

    power = measure.supply_power(time, current, VDD, 0.0, T_REF)
    part = measure.supply_power(time, np.full_like(time, -2e-3), VDD, 1.234e-9, 7.891e-9)

    assert power == pytest.approx(3.6e-3, rel=1e-4)
    assert part == pytest.approx(3.6e-3, rel=1e-12)


def test_supply_power_window_outside_record():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="outside"):
        measure.supply_power(time, np.zeros(11), VDD, 0.5e-9, 2e-9)


def test_frequency_over_window():
    time = np.linspace(0, 100e-9, 20001)
    signal = np.where(time < 50e-9, np.sin(2 * np.pi * 600e6 * time), np.sin(2 * np.pi * 750e6 * time))

    assert measure.frequency(time, signal, 0.0, t0=1e-9, t1=49e-9) == pytest.approx(600e6, rel=1e-4)
    assert measure.frequency(time, signal, 0.0, t0=51e-9) == pytest.approx(750e6, rel=1e-4)
    with pytest.raises(ValueError, match="crossings"):
        measure.frequency(time, signal, 0.0, t0=10e-9, t1=11e-9)


@pytest.mark.parametrize("step, expected", [(-2 * PS, 100e-6), (3 * PS, -150e-6)], ids=["fast", "slow"])
def test_frequency_error_from_phase_errors(step, expected):
    # a ring 100 ppm fast gains 2 ps on a 20 ns reference each cycle, so its lag falls
    errors = 180 * PS + step * np.arange(5)
    assert measure.frequency_error(errors, T_REF) == pytest.approx(expected, rel=1e-9)
    assert measure.frequency_error(errors[:2], T_REF) == pytest.approx(expected, rel=1e-9)


def test_frequency_error_is_the_mean_over_the_run():
    errors = np.array([200, 190, 176, 166]) * PS
    assert measure.frequency_error(errors, T_REF) == pytest.approx(34 / 3 * PS / T_REF)


@pytest.mark.parametrize("errors, period", [([1e-12], T_REF), ([1e-12, np.nan, 2e-12], T_REF),
                                            ([[1e-12, 2e-12]], T_REF), ([1e-12, 2e-12], 0.0)],
                         ids=["one edge", "nan", "2-D", "no period"])
def test_frequency_error_rejects(errors, period):
    with pytest.raises(ValueError):
        measure.frequency_error(errors, period)


# SETTLED TEST

def undershoot(cycles):
    """Fast pull-in from 200 ps past the static point of -13 ps, then a slow return, as the loop settles."""
    k = np.arange(cycles)
    return (-13 + 260 * np.exp(-k / 8) - 47 * np.exp(-k / 40)) * PS


def test_held_after_settling():
    assert measure.held(undershoot(200), 40, 5 * PS)
    assert not measure.held(undershoot(200), 40, 0.4 * PS)


def test_held_rejects_the_turning_point():
    errors = undershoot(200)
    turning = int(np.argmin(errors))
    # 20 cycles around the bottom stay within 5 ps, 40 do not
    assert np.ptp(errors[turning - 10:turning + 10]) < 5 * PS
    assert not measure.held(errors[:turning + 10], 40, 5 * PS)


@pytest.mark.parametrize("order", [1, -1], ids=["ramp up", "ramp down"])
def test_held_ramp_fails_in_either_direction(order):
    ramp = order * np.arange(40) * 0.2 * PS
    assert measure.held(ramp[:20], 20, 5 * PS)
    assert not measure.held(ramp, 40, 5 * PS)


def test_held_needs_the_whole_span():
    assert not measure.held(np.zeros(39), 40, 5 * PS)
    assert measure.held(np.zeros(40), 40, 5 * PS)


@pytest.mark.parametrize("errors, span, limit", [([0.0, np.nan, 0.0], 2, 5 * PS), (np.zeros(5), 1, 5 * PS),
                                                 (np.zeros(5), 3, 0.0)], ids=["nan", "span", "limit"])
def test_held_rejects(errors, span, limit):
    with pytest.raises(ValueError):
        measure.held(errors, span, limit)


@pytest.mark.parametrize("step", [0.1e-3, -0.1e-3], ids=["rising", "falling"])
def test_drift_within_known_answer(step):
    # 0.1 mV at 25 %/V is 25 ppm, or 0.5 ps a 20 ns cycle, so 10 ps over 20 cycles
    levels = 0.9 + np.linspace(0, step, 21)
    assert measure.drift_within(levels, 0.25, T_REF, 10.5 * PS)
    assert not measure.drift_within(levels, 0.25, T_REF, 9.5 * PS)
    assert not measure.drift_within(levels, 0.5, T_REF, 10.5 * PS)


def test_drift_within_reads_the_step_not_the_ripple():
    levels = 0.9 + 1e-3 * np.sin(np.arange(21) * np.pi)
    assert measure.drift_within(levels, 0.25, T_REF, 0.1 * PS)


@pytest.mark.parametrize("levels, gain, limit", [([0.9], 0.25, 5 * PS), ([0.9, np.nan], 0.25, 5 * PS),
                                                 ([0.9, 0.9], np.inf, 5 * PS), ([0.9, 0.9], 0.25, 0.0)],
                         ids=["one level", "nan", "gain", "limit"])
def test_drift_within_rejects(levels, gain, limit):
    with pytest.raises(ValueError):
        measure.drift_within(levels, gain, T_REF, limit)


@pytest.mark.parametrize("amplitude", [9e-3, -6e-3], ids=["falling", "rising"])
def test_geometric_limit_known_answer(amplitude):
    levels = [0.9333 + amplitude * 0.6 ** k for k in (1, 2, 3)]
    assert measure.geometric_limit(*levels, floor=1e-6) == pytest.approx(0.9333, abs=1e-9)
    # the last sample alone is still 1.9 mV away
    assert abs(levels[-1] - 0.9333) > 1e-3


def test_geometric_limit_of_a_settled_level():
    assert measure.geometric_limit(0.9, 0.9 + 2e-7, 0.9 - 1e-7, floor=1e-6) == pytest.approx(0.9 - 1e-7)


@pytest.mark.parametrize("levels", [(0.90, 0.91, 0.93), (0.90, 0.91, 0.905), (0.90, 0.90, 0.91), (0.9, np.nan, 0.9)],
                         ids=["growing", "ringing", "kinked", "nan"])
def test_geometric_limit_rejects(levels):
    with pytest.raises(ValueError):
        measure.geometric_limit(*levels, floor=1e-6)


# MODEL AGREEMENT

def test_model_error_known_answer():
    measured = np.array([200, 150, 100, 60, 20, -10]) * PS
    modelled = measured + np.array([0, 4, -12, 6, 0, 3]) * PS
    assert measure.model_error(modelled, measured) == pytest.approx(12 / 200)


@pytest.mark.parametrize("where", [1, 4], ids=["early", "late"])
def test_model_error_finds_the_largest_difference_anywhere(where):
    measured = np.linspace(180, -20, 6) * PS
    modelled = measured.copy()
    modelled[where] += 30 * PS
    modelled[5 - where] -= 10 * PS
    assert measure.model_error(modelled, measured) == pytest.approx(30 / 180)


def test_model_error_is_over_the_measured_start():
    measured = np.array([-100, -50, -10]) * PS
    modelled = np.array([-100, -40, -10]) * PS
    assert measure.model_error(modelled, measured) == pytest.approx(0.1)
    # a factor of two in the model's pull-in shows in full
    assert measure.model_error(measured / 2, measured) == pytest.approx(0.5)


@pytest.mark.parametrize("modelled, measured", [
    ([1e-12, 2e-12], [1e-12, 2e-12, 3e-12]),
    ([1e-12, np.nan], [1e-12, 2e-12]),
    ([1e-12, 2e-12], [0.0, 2e-12]),
    ([1e-12], [1e-12]),
    ([[1e-12, 2e-12]], [[1e-12, 2e-12]]),
], ids=["lengths", "nan", "zero start", "one cycle", "2-D"])
def test_model_error_rejects(modelled, measured):
    with pytest.raises(ValueError):
        measure.model_error(modelled, measured)


def test_mean_between_of_a_sawtooth():
    # drops from 0.64 to 0.17 at the start of each 20 ns cycle and climbs back: mean 0.405
    time = np.linspace(0, 60e-9, 60001)
    phase = (time % 20e-9) / 20e-9
    split = 0.17 + 0.47 * phase
    assert measure.mean_between(time, split, 0.0, 40e-9) == pytest.approx(0.405, abs=1e-4)
    # a window of the rising half alone reads its own mean, not the cycle's
    assert measure.mean_between(time, split, 20e-9, 30e-9) == pytest.approx(0.2875, abs=1e-4)
    assert measure.mean_between(time, 2 * split, 0.0, 40e-9) == pytest.approx(0.81, abs=2e-4)


def test_mean_between_refuses_a_garbled_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_between(time, np.full(11, np.nan), 1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.mean_between(time, np.zeros(11), 5e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.mean_between(time, np.zeros(11), 1e-9, 12e-9)
    with pytest.raises(ValueError):
        measure.mean_between(time, np.zeros(10), 1e-9, 5e-9)
