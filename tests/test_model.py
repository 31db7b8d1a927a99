import dataclasses
import math

import numpy as np
import pytest

from hasvel import fit, model

F_RING = 700e6
KVCO = 160e6  # Hz/V at 700 MHz
GAIN = 0.024e-15 / 1e-12  # C per s of phase
R, C1, C2 = 25e3, 40e-12, 1.2e-12


def ring_rows(kvco=KVCO):
    controls = (0.5, 0.7, 0.9, 1.1, 1.3)
    temperatures, bands, grids, frequencies = [], [], [], []
    for band in range(16):
        centre = 1 / (1 / 1250e6 + band * (1 / 400e6 - 1 / 1250e6) / 15)
        temperatures.append(27.0)
        bands.append(band)
        grids.append(controls)
        frequencies.append(tuple(centre * (1 + kvco / F_RING * (v - 0.9)) for v in controls))
    return tuple(temperatures), tuple(bands), tuple(grids), tuple(frequencies)


def parameters(gain=GAIN, kvco=KVCO, r=R, c1=C1, c2=C2, shares=(1.0, 0.0, 0.0), width=300e-12, null=0.0,
               bypass=10e3, opening=0.0, leakage=0.0):
    phases = tuple(np.linspace(-700e-12, 700e-12, 281))
    row = tuple(float(gain * width * math.tanh((x - null) / width)) for x in phases)
    temperatures, bands, grids, frequencies = ring_rows(kvco)
    return model.Parameters(
        corner="tt", vdd=1.8, ring_temperatures=temperatures, ring_bands=bands, ring_controls=grids,
        ring_frequencies=frequencies, trim_codes=(0, 64, 127), trim_voltages=(0.45, 0.9, 1.35),
        trim_factors=(0.7, 1.0, 1.3), trim_tau=58e-6, kick=0.0, pull=0.0, detector_temperatures=(27.0,),
        detector_frequencies=(F_RING,), detector_phases=(phases,), detector_charges=((row,) * 4,),
        pump_shares=shares, pump_start=1.9e-9, pump_width=8.4e-9, resistance=r, c1=c1, c2=c2,
        preset_voltage=0.9, preset_tau=150e-9, bypass_resistance=bypass, bypass_charge=opening,
        filter_leakage=leakage, divider_top=4e9, divider_overrun=0.5, divider_delay=0.3e-9,
        dead_zone_up=1.65e-9, dead_zone_dn=1.62e-9, helper_up=30e-6, helper_dn=30e-6,
        slip_lag=(250e-12,) * 4, slip_lead=(300e-12,) * 4, window_high=(1.05, 0.9, 1.25, 1.05),
        window_low=(0.75, 0.9, 0.55, 0.75))


def continuous(gain, kvco_over_f, r=R, c1=C1, c2=C2):
    """Bandwidth (Hz) and peaking (dB) of the continuous-time type-II loop with a series RC and a ripple cap."""
    frequencies = np.geomspace(1e3, 25e6, 20000)
    s = 2j * np.pi * frequencies
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    loop = gain * model.F_REF * impedance * kvco_over_f / s
    closed = 20 * np.log10(np.abs(loop / (1 + loop)))
    return frequencies[np.argmax(closed < -3)], closed.max()


# LOOP RESPONSE

def test_bandwidth_and_peaking_match_continuous_loop():
    p = parameters()
    bandwidth, peaking, _ = model.response(p, 6, 2, 27.0)
    expected_bandwidth, expected_peaking = continuous(GAIN, KVCO / F_RING)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.04)
    assert peaking == pytest.approx(expected_peaking, abs=0.15)


def test_factor_two_in_charge_gain_is_seen():
    doubled = parameters(gain=2 * GAIN)
    bandwidth, _, _ = model.response(doubled, 6, 2, 27.0)
    nominal, _ = continuous(GAIN, KVCO / F_RING)
    assert abs(bandwidth / nominal - 1) > 0.3
    # at 3 MHz the hold delay already adds some 5 %
    assert bandwidth == pytest.approx(continuous(2 * GAIN, KVCO / F_RING)[0], rel=0.07)


def test_factor_two_in_filter_resistor_is_seen():
    halved = parameters(r=R / 2)
    bandwidth, peaking, _ = model.response(halved, 6, 2, 27.0)
    assert abs(bandwidth / continuous(GAIN, KVCO / F_RING)[0] - 1) > 0.2
    assert peaking == pytest.approx(continuous(GAIN, KVCO / F_RING, r=R / 2)[1], abs=0.2)


def test_pump_lag_adds_peaking():
    prompt = model.response(parameters(), 6, 2, 27.0)[1]
    lagging = model.response(parameters(shares=(0.4, 0.6, 0.0)), 6, 2, 27.0)[1]
    assert lagging > prompt + 0.03


def test_phase_step_decays_at_known_rate():
    # C1 so large that the zero node stands still and C2 so small that vctrl follows the pump at once: each
    # cycle the ring then loses gain x R x K/f of its phase error.
    p = parameters(c1=1.0, c2=1e-16)
    band, nsel, temperature = 6, 2, 27.0
    vctrl, null = model.operating_point(p, band, nsel, temperature)
    frequency, kvco = model.ring(p, band, 0.9, vctrl, temperature)
    rate = 1 - GAIN * R * kvco / frequency
    controls = model.locked_controls(band, nsel, temperature, helper=False)
    loop = model.Loop(p, controls, vctrl, phase_error=null + 20e-12)
    errors = [loop.cycle(controls).phase_error - null for _ in range(6)]
    ratios = np.array(errors[1:]) / np.array(errors[:-1])
    assert 0.5 < rate < 0.95
    assert np.allclose(ratios, rate, rtol=0.02)


def test_ring_lag_is_positive_phase_error():
    p = parameters()
    vctrl, null = model.operating_point(p, 6, 2, 27.0)
    controls = model.locked_controls(6, 2, 27.0, helper=False)
    controls.sspd_en = False
    slow = model.Loop(p, controls, vctrl - 0.01, phase_error=0.0)
    errors = [slow.cycle(controls).phase_error for _ in range(3)]
    assert errors[0] > 0 and errors[1] > errors[0]


def test_slow_pole_and_settling():
    p = parameters()
    _, _, matrix = model.response(p, 6, 2, 27.0)
    pole = model.slow_pole(matrix)
    cycles, errors = model.settling(p, 6, 2, 27.0)
    assert 0 < cycles < 200
    assert abs(errors[0]) > 100e-12 and np.ptp(errors[cycles:cycles + 20]) < 5e-12
    assert np.ptp(errors[cycles - 1:cycles + 19]) >= 5e-12
    assert pole * model.F_REF > 5


def test_settled_from_a_geometric_decay():
    # 200 ps * 0.8**k: a 20-cycle run from k spans 200 ps * 0.8**k * (1 - 0.8**19), under 5 ps from k = 17
    errors = 200e-12 * 0.8 ** np.arange(120)
    assert model.settled_from(errors) == 17
    assert model.settled_from(-errors) == 17
    assert model.settled_from(errors, wander=10e-12) == 14


def test_settled_from_refuses_a_run_still_wandering_or_garbled():
    with pytest.raises(model.ModelError):
        model.settled_from(200e-12 * 0.99 ** np.arange(60))
    with pytest.raises(model.ModelError):
        model.settled_from([0.0] * 10)
    garbled = 200e-12 * 0.8 ** np.arange(60)
    garbled[40] = np.nan
    with pytest.raises(model.ModelError):
        model.settled_from(garbled)


@pytest.mark.parametrize("offset", [200e-6, -200e-6])
def test_settling_starts_off_frequency(offset):
    # a ring 200 ppm fast gains 4 ps on the reference in the first cycle, before the loop can answer
    p = parameters()
    _, on = model.settling(p, 6, 2, 27.0)
    _, off = model.settling(p, 6, 2, 27.0, frequency_error=offset)
    assert off[0] == on[0]
    assert off[1] - on[1] == pytest.approx(-offset * model.T_REF, rel=0.1)


# DETECTOR

@pytest.mark.parametrize("nsel", [0, 3])
def test_detector_null_is_a_delay_and_its_slope_scales_with_frequency(nsel):
    p = parameters(null=-40e-12)
    target = (model.N_BASE + nsel) * model.F_REF
    assert model.pump_null(p, nsel, target, 27.0) == pytest.approx(-40e-12, abs=0.05e-12)
    assert model.charge_gain(p, nsel, 27.0) == pytest.approx(GAIN * target / F_RING, rel=1e-3)
    lagging = model.detector_charge(p, nsel, -40e-12 + 100e-12, target, 27.0)
    assert lagging == pytest.approx(GAIN * 300e-12 * math.tanh(100e-12 * target / F_RING / 300e-12), rel=1e-6)


# PERIOD COUNT

def free_ring(p, phase_error, turns):
    """A ring with both pumps off that advances exactly `turns` periods a cycle."""
    controls = model.locked_controls(6, 2, 27.0, helper=False)
    controls.sspd_en = False
    frequency, _ = model.ring(p, 6, model.trim_voltage(p, 64), 0.9, 27.0)
    offset = turns / (frequency * model.T_REF) - 1
    return model.Loop(p, controls, 0.9, phase_error=phase_error / (frequency * (1 + offset)),
                      frequency_error=offset), controls


@pytest.mark.parametrize("start, turns, periods", [
    (0.001, 14.002, 14),  # lock, the error crosses zero from lag to lead
    (-0.001, 13.998, 14),  # lock, from lead to lag
    (0.45, 13.9, 13),  # the lag passes half a period, one period lost
    (-0.45, 14.1, 15),  # the lead passes half a period, one period gained
    (0.2, 14.0, 14),
])
def test_periods_counted_between_nearest_crossings(start, turns, periods):
    loop, controls = free_ring(parameters(), start, turns)
    assert loop.cycle(controls).ring_periods == periods


@pytest.mark.parametrize("turns, slipped", [(14.1, 15), (13.9, 13)])
def test_one_period_slip_in_ten_cycles_is_counted_once(turns, slipped):
    loop, controls = free_ring(parameters(), 0.0, turns)
    counts = [loop.cycle(controls).ring_periods for _ in range(10)]
    assert sorted(counts) == sorted([14] * 9 + [slipped])


# DIVIDER

def divided_edge(loop, n):
    """Time of the divided crossing nearest the sampling edge, s, positive after it."""
    state = loop.state
    frequency, _ = model.ring(loop.parameters, 6, state.vtrim, state.vctrl, 27.0)
    counted = (state.divider + n / 2) % n - n / 2
    return -counted / frequency


def test_divided_edge_stays_on_the_ring_in_a_long_lock():
    # A kick and a vctrl step make the ring's advance differ from its start frequency times T_REF in every
    # cycle. A divider that counted the start frequency would walk out of the dead zone within 500 cycles.
    # The bypass is left open, so that fll_en changes only the helper.
    p = dataclasses.replace(parameters(shares=(0.4, 0.5, 0.1), bypass=1e30), kick=4.5e-12)
    band, nsel, n = 6, 2, 14
    vctrl, null = model.operating_point(p, band, nsel, 27.0)
    helped = model.locked_controls(band, nsel, 27.0)
    alone = model.locked_controls(band, nsel, 27.0, helper=False)
    loop = model.Loop(p, helped, vctrl + 0.005, phase_error=null)
    reference = model.Loop(p, alone, vctrl + 0.005, phase_error=null)
    edges = []
    for _ in range(100_000):
        seen = loop.cycle(helped)
        assert not seen.slip and seen.ring_periods == n
        assert seen.vctrl == reference.cycle(alone).vctrl
        edges.append(divided_edge(loop, n))
    frequency = seen.frequency
    assert seen.phase_error == pytest.approx(null, abs=1e-12)
    assert frequency * model.T_REF - n == pytest.approx(4.5e-12 * frequency, rel=1e-3)
    assert max(abs(edge) for edge in edges) < 0.5 / frequency
    assert np.ptp(edges[1000:]) < 1e-13


def test_divided_edges_count_every_ring_period():
    p = parameters()
    loop, controls = free_ring(p, 0.3, 14.25)
    controls.fll_en = True
    controls.dz_en = False
    for _ in range(40):
        loop.cycle(controls)
        state = loop.state
        assert (state.divider - state.turn + 0.5) % 1.0 - 0.5 == pytest.approx(0.0, abs=1e-9)


def test_divider_above_its_top_counts_the_measured_share():
    p = dataclasses.replace(parameters(), divider_top=500e6, divider_overrun=0.5)
    loop, controls = free_ring(p, 0.3, 14.25)
    counts = []
    for _ in range(6):
        before = loop.state.divider
        loop.cycle(controls)
        counts.append((loop.state.divider - before) % 14)
    assert counts == pytest.approx([0.5 * 14.25] * 6, abs=1e-9)


# FILTER UPDATE

def fine_integration(p, vctrl, zero, current, duration, steps=200000, resistance=None):
    resistance = resistance or p.resistance
    dt = duration / steps
    area = 0.0
    for _ in range(steps):
        flow = (vctrl - zero) / resistance
        area += vctrl * dt
        vctrl += (current - flow) / p.c2 * dt
        zero += (flow + p.filter_leakage) / p.c1 * dt
    return vctrl, zero, area


@pytest.mark.parametrize("current", [2e-6, -3e-6, 0.0])
@pytest.mark.parametrize("bypass", [False, True])
@pytest.mark.parametrize("leakage", [0.0, -40e-9])
def test_exact_filter_update_matches_fine_integration(current, bypass, leakage):
    p = parameters(bypass=10e3, leakage=leakage)
    resistance = R * 10e3 / (R + 10e3) if bypass else R
    exact = model.filter_step(p, 0.93, 0.9, current, 8.4e-9, bypass)
    fine = fine_integration(p, 0.93, 0.9, current, 8.4e-9, resistance=resistance)
    assert exact[0] == pytest.approx(fine[0], abs=2e-5)
    assert exact[1] == pytest.approx(fine[1], abs=2e-6)
    assert exact[2] == pytest.approx(fine[2], rel=1e-4)


def test_bypass_speeds_the_zero_node_by_the_parallel_resistance():
    p = parameters(bypass=R / 3)
    tau = R * C1 * C2 / (C1 + C2)
    _, slow, _ = model.filter_step(p, 1.0, 0.9, 0.0, tau, bypass=False)
    _, fast, _ = model.filter_step(p, 1.0, 0.9, 0.0, tau, bypass=True)
    share = C2 / (C1 + C2) * 0.1
    assert slow - 0.9 == pytest.approx(share * (1 - math.exp(-1)), rel=1e-9)
    assert fast - 0.9 == pytest.approx(share * (1 - math.exp(-4)), rel=1e-9)


def test_bypass_opening_leaves_its_charge_once_at_the_hand_over():
    p = parameters(opening=8e-15)
    acquire = model.locked_controls(6, 2, 27.0)
    track = model.locked_controls(6, 2, 27.0, helper=False)
    vctrl, _ = model.operating_point(p, 6, 2, 27.0)
    loop = model.Loop(p, acquire, vctrl)
    loop.state = dataclasses.replace(loop.state, bypass=True)
    charge = lambda state: C1 * state.zero + C2 * state.vctrl  # noqa: E731
    before = charge(loop.state)
    advanced, _ = model.advance(p, dataclasses.replace(track, sspd_en=False), loop.state)
    assert charge(advanced) - before == pytest.approx(8e-15, rel=1e-6)
    assert not advanced.bypass
    again, _ = model.advance(p, dataclasses.replace(track, sspd_en=False), advanced)
    assert charge(again) - charge(advanced) == pytest.approx(0.0, abs=1e-21)
    closed, _ = model.advance(p, dataclasses.replace(acquire, fll_en=True, sspd_en=False, dz_en=True), advanced)
    assert closed.bypass


def test_filter_leakage_moves_a_quiet_filter():
    p = parameters(leakage=2e-12)
    vctrl, zero, _ = model.filter_step(p, 0.9, 0.9, 0.0, 1e-6)
    assert C1 * (zero - 0.9) + C2 * (vctrl - 0.9) == pytest.approx(2e-12 * 1e-6, rel=1e-9)


def test_filter_update_keeps_charge():
    p = parameters()
    vctrl, zero, _ = model.filter_step(p, 0.9, 0.9, 5e-6, 4e-9)
    assert p.c1 * (zero - 0.9) + p.c2 * (vctrl - 0.9) == pytest.approx(5e-6 * 4e-9, rel=1e-9)


@pytest.mark.parametrize("preset, segments", [(False, [(1.9e-9, 10.3e-9, 2e-6), (12e-9, 19.9e-9, -30e-6)]),
                                              (False, [(3e-9, 20e-9, 30e-6)]), (True, [])])
def test_integral_past_the_cycle_runs_on_from_the_total(preset, segments):
    p = parameters()
    vctrl, _, area, pieces = model.integrate(p, preset, 0.93, 0.9, segments)
    for time in (model.T_REF, 1.3 * model.T_REF, 3 * model.T_REF):
        assert model.area_until(p, pieces, time) == area + vctrl * (time - model.T_REF)
    assert model.area_until(p, pieces, 0.5 * model.T_REF) < 0.6 * area


# WORST CASE

def test_worst_picks_case_nearest_either_limit_in_both_orders():
    wide = {"bandwidth": 2.9e6, "peaking": 0.5}
    narrow = {"bandwidth": 1.2e6, "peaking": 1.5}
    for order in ([wide, narrow], [narrow, wide]):
        bandwidth, peaking = model.worst(order)
        assert bandwidth is wide and peaking is narrow
    outside = {"bandwidth": 3.4e6, "peaking": 0.1}
    for order in ([narrow, outside], [outside, narrow]):
        assert model.worst(order)[0] is outside


# BENCH FIGURES

def test_missing_figure_fails():
    with pytest.raises(fit.FitError, match="missing"):
        fit.figure({"r_kohm": 25.0}, "c1_pf", "filter")


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_garbled_figure_fails(value):
    with pytest.raises(fit.FitError, match="finite"):
        fit.figure({"c1_pf": value}, "c1_pf", "filter")


def test_figures_of_reads_echo_and_measure_lines():
    found = fit.figures_of("q0_3                =  -4.97558e-16 from=  1.003e-07 to=  1.203e-07\n"
                           "up_ua = 30.1\nno figure here\nbad = 1.2.3x\n")
    assert found == {"q0_3": -4.97558e-16, "up_ua": 30.1}


def test_parameters_refuse_garbled_values():
    p = parameters()
    with pytest.raises(model.ModelError):
        dataclasses.replace(p, c1=math.nan)
    with pytest.raises(model.ModelError):
        dataclasses.replace(p, resistance=-25e3)
    with pytest.raises(model.ModelError):
        dataclasses.replace(p, pump_shares=(0.5, 0.2, 0.1))


def test_json_round_trip_and_missing_field():
    p = parameters()
    assert model.Parameters.from_json(p.to_json()) == p
    text = p.to_json().replace('"c2"', '"c_two"')
    with pytest.raises(model.ModelError):
        model.Parameters.from_json(text)


def network(resistance):
    omega = 2 * math.pi * 50e6
    return 1j * omega * C2 + 1j * omega * C1 / (1 + 1j * omega * resistance * C1)


def test_filter_figures_recover_known_network():
    admittance = network(R)
    bypassed = network(R * 12e3 / (R + 12e3))
    figures = {"c_total_pf": (C1 + C2) * 1e12, "g_us": admittance.real * 1e6, "b_us": admittance.imag * 1e6,
               "bypass_g_us": bypassed.real * 1e6, "bypass_b_us": bypassed.imag * 1e6, "open_uv": 50.0,
               "leak_pa": -0.4, "preset_v": 0.9, "preset_tau_ns": 150.0}
    for wsel, (high, low) in enumerate([(1.05, 0.75), (0.9, 0.9), (1.25, 0.55), (1.05, 0.75)]):
        figures[f"high{wsel}_v"], figures[f"low{wsel}_v"] = high, low
    found = fit.filter_figures(figures, "filter")
    assert found["resistance"] == pytest.approx(R, rel=1e-6)
    assert found["c1"] == pytest.approx(C1, rel=1e-6)
    assert found["c2"] == pytest.approx(C2, rel=1e-6)
    assert found["bypass_resistance"] == pytest.approx(12e3, rel=1e-6)
    assert found["bypass_charge"] == pytest.approx(50e-6 * (C1 + C2), rel=1e-9)
    assert found["filter_leakage"] == pytest.approx(-0.4e-12, rel=1e-9)
    assert found["window_high"][2] == 1.25 and found["window_low"][2] == 0.55
    for name in ("g_us", "bypass_g_us", "open_uv", "leak_pa"):
        with pytest.raises(fit.FitError):
            fit.filter_figures({key: value for key, value in figures.items() if key != name}, "filter")
    # a bypass that does not lower the series resistance is refused
    figures["bypass_g_us"], figures["bypass_b_us"] = admittance.real * 1e6, admittance.imag * 1e6
    with pytest.raises(fit.FitError, match="bypass"):
        fit.filter_figures(figures, "filter")


def helper_run(up_zone=1.65e-9, dn_zone=1.60e-9, vdd=1.8, counts=None):
    figures = {"up_ua": 30.0, "dn_ua": 31.0, "divider_delay_ps": 240.0}
    for cycle, lag in enumerate(fit.PFD_LAGS):
        up = max(lag - up_zone, 0) if lag > 0 else 0.0
        dn = max(-lag - dn_zone, 0) if lag < 0 else 0.0
        figures[f"upw_{cycle}"], figures[f"dnw_{cycle}"] = up * vdd, dn * vdd
    for index, ghz in enumerate(fit.DIVIDER_GHZ):
        for n in range(12, 16):
            figures[f"count{index}_n{n}"] = (counts or {}).get((ghz, n), 1.0)
    return figures


def test_helper_figures_known_dead_zones_and_currents():
    found = fit.helper_figures(helper_run(), 1.8, "helper")
    assert found["dead_zone_up"] == pytest.approx(1.65e-9, abs=1e-13)
    assert found["dead_zone_dn"] == pytest.approx(1.60e-9, abs=1e-13)
    assert found["helper_up"] == pytest.approx(30e-6) and found["helper_dn"] == pytest.approx(31e-6)
    swapped = fit.helper_figures(helper_run(up_zone=1.60e-9, dn_zone=1.65e-9), 1.8, "helper")
    assert swapped["dead_zone_up"] < swapped["dead_zone_dn"]


def test_divider_top_count_is_last_frequency_before_a_miscount():
    counts = {(3.2, 15): 0.5, (4.0, 12): 0.0}
    found = fit.helper_figures(helper_run(counts=counts), 1.8, "helper")
    assert found["divider_top"] == pytest.approx(2.5e9)
    assert found["divider_overrun"] == pytest.approx(0.5)


def test_pulse_inside_dead_zone_reaching_pump_fails():
    figures = helper_run()
    inside = fit.PFD_LAGS.index(0.8e-9)
    figures[f"upw_{inside}"] = 0.3e-9 * 1.8
    with pytest.raises(fit.FitError, match="inside"):
        fit.helper_figures(figures, 1.8, "helper")


# MODEL BENCH

def model_bench():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("order", [(12, 31), (31, 12)])
def test_model_bench_puts_the_slowest_settling_first(monkeypatch, order):
    bench = model_bench()
    by_band = dict(zip((3, 4), order))
    monkeypatch.setattr(bench.model, "settling",
                        lambda p, band, nsel, t, step, frequency_error: (by_band[band] + (frequency_error < 0), None))
    cases = [{"temperature": -40.0, "n": 14, "band": 3}, {"temperature": 105.0, "n": 14, "band": 4}]
    found = bench.settling_cases(None, cases)
    assert found[0]["settling"] == 32 and found[0]["offset"] < 0
    assert [case["settling"] for case in found] == sorted((case["settling"] for case in found), reverse=True)


def test_model_bench_counts_a_case_that_never_settles_as_slowest(monkeypatch):
    bench = model_bench()

    def settling(p, band, nsel, t, step, frequency_error):
        if band == 4:
            raise model.ModelError("still wandering")
        return 20, None

    monkeypatch.setattr(bench.model, "settling", settling)
    found = bench.settling_cases(None, [{"temperature": 27.0, "n": 12, "band": 3}, {"temperature": 27.0, "n": 12, "band": 4}])
    assert found[0]["band"] == 4 and found[0]["settling"] == math.inf


# RING CURVE

def test_ring_curve_has_no_step_between_its_parabolas():
    # exp() bends more at each point, so neighbouring parabolas disagree between their shared points
    x = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    curve = model._Curve(x, 700e6 * np.exp(x))
    grid = np.linspace(0.5, 1.3, 8001)
    values = np.array([curve(v)[0] for v in grid])
    slopes = np.array([curve(v)[1] for v in grid])
    assert [curve(v)[0] for v in x] == pytest.approx(700e6 * np.exp(x), rel=1e-12)
    assert np.max(np.abs(np.diff(values))) < 2 * np.max(np.abs(slopes)) * (grid[1] - grid[0])
    numeric = np.gradient(values, grid)
    assert np.max(np.abs(numeric[1:-1] - slopes[1:-1])) < 1e-3 * np.max(slopes)
    assert curve(0.8)[0] == pytest.approx(700e6 * np.exp(0.8), rel=2e-4)


def test_remembered_curve_answers_every_point_afresh():
    x = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    curve = model._Curve(x, 700e6 * np.exp(x))
    remembered = model._remembered(curve)
    for vctrl in (0.8, 0.8, 1.2, 0.8, 1.2, 1.2, 0.55):
        assert remembered(vctrl) == curve(vctrl)
    assert remembered(0.8)[0] == pytest.approx(700e6 * np.exp(0.8), rel=2e-4)
    assert remembered(1.2)[0] > 1.5 * remembered(0.55)[0]


def test_ring_read_twice_at_one_vctrl_across_temperatures():
    p = parameters()
    hot = dataclasses.replace(p, ring_temperatures=(27.0,) * 16 + (105.0,) * 16,
                              ring_bands=p.ring_bands * 2, ring_controls=p.ring_controls * 2,
                              ring_frequencies=p.ring_frequencies + tuple(tuple(0.8 * f for f in row)
                                                                          for row in p.ring_frequencies))
    for temperature, factor in ((27.0, 1.0), (66.0, 0.9), (105.0, 0.8), (66.0, 0.9)):
        frequency = model.ring(hot, 7, 0.9, 1.0, temperature)[0]
        assert frequency == pytest.approx(factor * model.ring(p, 7, 0.9, 1.0, 27.0)[0], rel=1e-12)


# TRIM

def test_trim_voltage_between_codes_and_again():
    p = parameters()
    codes = (32, 0, 96, 127, 32, 96)
    voltages = [model.trim_voltage(p, code) for code in codes]
    assert voltages[:4] == pytest.approx([0.675, 0.45, 0.9 + 0.45 * 32 / 63, 1.35], rel=1e-12)
    assert voltages[4:] == voltages[0:3:2]
    with pytest.raises(model.ModelError):
        model.trim_voltage(p, 128)
