import math

import numpy as np
import pytest

from hasvel import fit, vco

PERIOD = 1 / 700e6
VDD = 1.8


def sine(hertz, stop, steps=40, delay=0.0, amplitude=1.2):
    time = np.arange(0.0, stop, 1 / hertz / steps)
    return time, amplitude * np.sin(2 * np.pi * hertz * (time - delay))


# RING

def test_ring_frequency_from_whole_periods_after_settling():
    time, diff = sine(700e6, 20e-9)
    crossings = fit.settled_crossings(time, diff, "ring")
    assert crossings[0] > fit.RING_SETTLE
    assert fit.ring_frequency(crossings, "ring") == pytest.approx(700e6, rel=1e-6)
    time, diff = sine(350e6, 30e-9)
    assert fit.ring_frequency(fit.settled_crossings(time, diff, "ring"), "ring") == pytest.approx(350e6, rel=1e-6)


def test_ring_with_too_few_crossings_fails():
    time, diff = sine(200e6, 20e-9)
    with pytest.raises(fit.FitError, match="crossings"):
        fit.ring_frequency(fit.settled_crossings(time, diff, "ring"), "ring")


def test_garbled_ring_waveform_fails():
    time, diff = sine(700e6, 20e-9)
    diff[100] = math.nan
    with pytest.raises(fit.FitError):
        fit.settled_crossings(time, diff, "ring")


class FakeRuns:
    """Writes a ring waveform of a set frequency for each band over the run's window."""

    def __init__(self, folder, hertz):
        self.folder = folder
        self.hertz = hertz
        self.stops = []

    def run(self, name, deck, params=None, temperature=None, files=None):
        band = sum(int(params[f"band{bit}"]) << bit for bit in range(4))
        self.stops.append(params["run_stop"])
        folder = self.folder / name
        folder.mkdir(exist_ok=True)
        if self.hertz[band]:
            time, diff = sine(self.hertz[band], params["run_stop"], delay=0.3e-9)
        else:
            time = np.arange(0.0, params["run_stop"], 50e-12)
            diff = 0.01 * np.ones_like(time)
        rows = ["time v(outp) v(outn) v(tap_early) v(tap_late)"]
        rows += [f"{t:.12e} {0.9 + d / 2:.9e} {0.9 - d / 2:.9e} 0 0" for t, d in zip(time, diff)]
        points = files["ring_runs.spice"].count("\ntran ")
        for index in range(points):
            (folder / f"ring_{index}.txt").write_text("\n".join(rows) + "\n")
        return folder, {}


def test_slow_band_is_rerun_over_a_longer_window(tmp_path):
    runs = FakeRuns(tmp_path, {7: 700e6, 11: 330e6})
    ring = fit.Ring(runs, {fit.TRIM_MID: 0.9})
    ring.found[27.0, 10, fit.TRIM_MID, 0.9] = 700e6  # a wrong neighbour makes the first window too short
    assert ring.frequency(27.0, 11) == pytest.approx(330e6, rel=1e-6)
    assert len(runs.stops) == 2 and runs.stops[1] > runs.stops[0]


def test_ring_points_of_a_band_share_one_run_with_a_transient_each():
    control = fit.ring_control([0.55, 1.25], {"run_step": 3.319124390071e-11, "run_stop": 1.712759207e-08})
    lines = control["ring_runs.spice"].splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    runs = [line for line in lines if line.startswith("tran ")]
    assert runs == ["tran 3.31912E-11 1.71276E-08 0 3.31912E-11"] * 2
    # the first point is the deck's own vctrl, the second is set before its transient
    assert lines.index("alter vcontrol dc = 1.25") == lines.index(runs[0]) + 2
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["ring_0.txt", "ring_1.txt"]


def test_grid_points_of_a_band_run_together_and_a_slow_one_alone(tmp_path):
    runs = FakeRuns(tmp_path, {5: 700e6})
    ring = fit.Ring(runs, {fit.TRIM_MID: 0.9})
    assert ring.measure(27.0, 5, [0.55, 0.9, 1.25]) == pytest.approx([700e6] * 3, rel=1e-6)
    assert len(runs.stops) == 1
    slow = FakeRuns(tmp_path / "slow", {5: 330e6})
    (tmp_path / "slow").mkdir()
    ring = fit.Ring(slow, {fit.TRIM_MID: 0.9})
    ring.found[27.0, 5, fit.TRIM_MID, 0.9] = 700e6  # a wrong guess makes the shared window too short
    assert ring.measure(27.0, 5, [0.55, 1.25]) == pytest.approx([330e6] * 2, rel=1e-6)
    assert len(slow.stops) == 3 and slow.stops[1] == slow.stops[2] > slow.stops[0]


def test_band_that_does_not_oscillate_fails_after_its_retries(tmp_path):
    runs = FakeRuns(tmp_path, {3: 0.0})
    ring = fit.Ring(runs, {fit.TRIM_MID: 0.9})
    with pytest.raises(fit.FitError, match="does not oscillate"):
        ring.frequency(27.0, 3)
    assert len(runs.stops) == 1 + fit.RING_RETRIES


def table(top=900e6, ratio=1.08):
    return [top / ratio ** band for band in range(16)]


@pytest.mark.parametrize("target", [890e6, 700e6, 652e6, 610e6, 300e6])
@pytest.mark.parametrize("start", [0, 6, 9, 15])
def test_stepping_search_finds_the_bisection_band_from_any_start(target, start):
    hertz = table()
    asked = []

    def frequency(band):
        asked.append(band)
        return hertz[band]

    assert fit.nearest_band(frequency, target, start) == vco.nearest_band(lambda band: hertz[band], target)


def test_stepping_search_picks_the_nearer_neighbour_in_both_orders():
    hertz = table()
    just_above = hertz[6] * 0.999 + hertz[5] * 0.001
    just_below = hertz[6] * 0.001 + hertz[5] * 0.999
    assert fit.nearest_band(lambda band: hertz[band], just_above, 0) == 6
    assert fit.nearest_band(lambda band: hertz[band], just_below, 15) == 5


def test_band_guess_steps_from_the_nearest_known_band():
    hertz = table()
    assert fit.band_guess({}, 700e6) == fit.START_BAND
    assert fit.band_guess({7: hertz[7]}, hertz[4]) == 4
    assert fit.band_guess({2: hertz[2]}, hertz[12]) == 12
    assert fit.band_guess({15: hertz[15]}, 100e6) == 15


# TRIM

def test_trim_levels_and_low_pass():
    figures = {f"code{code}_v": 0.45 + code * 0.007 for code in fit.TRIM_CODES}
    figures["tau_us"] = 57.0
    voltages, tau = fit.trim_figures(figures, "trim")
    assert voltages[64] == pytest.approx(0.898) and tau == pytest.approx(57e-6)
    figures["code96_v"], figures["code32_v"] = figures["code32_v"], figures["code96_v"]
    with pytest.raises(fit.FitError, match="rise"):
        fit.trim_figures(figures, "trim")
    del figures["tau_us"]
    with pytest.raises(fit.FitError):
        fit.trim_figures(figures, "trim")


def test_deck_parameters_refuse_a_nan():
    assert ".csparam vctrl=0.9" in fit.params_text({"vctrl": 0.9})
    with pytest.raises(fit.FitError, match="vctrl"):
        fit.params_text({"vctrl": math.nan})


# PUMP

def pump_run(shares=(0.45, 0.7, -0.15), gain=2.3, capture=-150e-12):
    levels = fit.pump_schedule()
    curve = {level: -2.6e-15 * 0.3 * math.tanh(level / 0.3) + 0.01e-15 for level in set(levels)}
    figures = {"pump_on": 21.7e-9, "pump_off": 30.0e-9}
    for k in range(4):
        scale = 12 / (12 + k)
        for cycle in range(len(levels)):
            charge = sum(share * curve[levels[max(cycle - lag, 0)]] for lag, share in enumerate(shares))
            figures[f"q{k}_{cycle}"] = scale * charge
            figures[f"hp{k}_{cycle}"] = 0.95 + 0.002 * k + (gain * levels[cycle] + 0.002 * k) / 2
            figures[f"hn{k}_{cycle}"] = 0.95 + 0.002 * k - (gain * levels[cycle] + 0.002 * k) / 2
    for cycle in range(1, len(levels)):
        edge = cycle * 20e-9 + 0.5e-9
        figures[f"trk_{cycle}"] = edge
        taken = fit.TAP_OFFSETS[cycle % len(fit.TAP_OFFSETS)] + 160e-12
        figures[f"tapat_{cycle}"] = edge + taken
        late = taken > capture
        figures[f"hi_{cycle}"], figures[f"lo_{cycle}"] = (1.8, 0.0) if late else (0.0, 1.8)
    return figures, curve


def test_pump_figures_recover_shares_curves_held_levels_and_capture():
    figures, curve = pump_run()
    found = fit.pump_figures(figures, "pump")
    assert found["shares"] == pytest.approx((0.45, 0.7, -0.15), abs=1e-6)
    for k, row in enumerate(found["curves"]):
        assert row == pytest.approx([12 / (12 + k) * curve[level] for level in found["inputs"]], abs=1e-20)
        assert found["held"][k] == pytest.approx([2.3 * level + 0.002 * k for level in found["inputs"]])
    assert found["capture"] == pytest.approx(-150e-12, abs=16e-12)
    assert found["start"] == pytest.approx(1.2e-9) and found["width"] == pytest.approx(8.3e-9)


def test_pump_figures_refuse_held_levels_that_do_not_rise():
    figures, _ = pump_run(gain=-2.3)
    with pytest.raises(fit.FitError, match="held"):
        fit.pump_figures(figures, "pump")


def test_pump_figures_refuse_flags_that_do_not_switch_once():
    figures, _ = pump_run()
    for cycle in range(1, len(fit.pump_schedule())):
        figures[f"hi_{cycle}"], figures[f"lo_{cycle}"] = 0.0, 1.8
    with pytest.raises(fit.FitError, match="slip"):
        fit.pump_figures(figures, "pump")


def test_pump_figures_refuse_a_missing_held_level():
    figures, _ = pump_run()
    del figures["hn2_9"]
    with pytest.raises(fit.FitError, match="missing"):
        fit.pump_figures(figures, "pump")


def test_pump_deck_reads_after_each_sampling_edge_and_sweeps_the_tap_about_it():
    delay, centre = 0.62e-9, 1.03
    params, files = fit.pump_files(VDD, centre, delay)
    levels = fit.pump_schedule()
    measures = files["pump_measures.spice"]
    for cycle in (1, 7, len(levels) - 1):
        read = cycle * 20e-9 + fit.REF_RISE + delay + fit.SAMPLE_READ
        assert f"hp2_{cycle} find v(vsp2) at={read:.6g}" in measures
    assert params["ref_rise"] == fit.REF_RISE and params["run_stop"] > len(levels) * 20e-9
    tap = next(line for line in files["pump_sources.spice"].splitlines() if line.startswith("vtap"))
    points = [float(x) for x in tap[tap.index("(") + 1:-1].split()]
    rises = [points[k] for k in range(2, len(points), 8)]
    for cycle, rise in enumerate(rises, start=1):
        offset = rise - (cycle * 20e-9 + fit.REF_RISE + delay)
        assert offset == pytest.approx(fit.TAP_OFFSETS[cycle % len(fit.TAP_OFFSETS)], abs=1e-15)
    level_p = next(line for line in files["pump_sources.spice"].splitlines() if line.startswith("vlevel_p"))
    first = [float(x) for x in level_p[level_p.index("(") + 1:-1].split()][:2]
    assert first == pytest.approx([0.0, centre])


def test_pump_common_mode_at_zero_level_and_a_read_before_the_edge():
    figures, _ = pump_run()
    delay = 0.3e-9  # the run's sampling edges fall 0.25 ns after the reference, so reads land 0.85 ns after
    assert fit.pump_common(figures, delay, "pump") == pytest.approx(0.95 + 0.003, abs=1e-12)
    with pytest.raises(fit.FitError, match="after the sampling edge"):
        fit.pump_common(figures, -0.9e-9, "pump")
    levels = fit.pump_schedule()
    del figures[f"hp1_{len(levels) - 1}"]
    with pytest.raises(fit.FitError, match="missing"):
        fit.pump_common(figures, delay, "pump")


# SAMPLER ON THE RING

def edge_shape(slope=12e9, swing=1.8):
    offsets = np.linspace(-PERIOD / 2, PERIOD / 2, 401)
    return {"period": PERIOD, "offsets": offsets, "shape": swing * np.tanh(slope * offsets / swing)}


@pytest.mark.parametrize("zero", [-13e-12, 25e-12])
def test_held_law_recovers_gain_and_zero(zero):
    edge = edge_shape()
    phases = np.linspace(-60e-12, 60e-12, 13) + zero
    held = 1.9 * np.interp(zero - phases, edge["offsets"], edge["shape"])
    law = fit.held_law(phases, held, edge, "sample")
    assert law["gain"] == pytest.approx(1.9, rel=1e-3)
    assert law["zero"] == pytest.approx(zero, abs=0.5e-12)


def test_held_law_refuses_a_rising_held_difference_and_one_sided_samples():
    edge = edge_shape()
    phases = np.linspace(-60e-12, 60e-12, 13)
    held = np.interp(-phases, edge["offsets"], edge["shape"])
    with pytest.raises(fit.FitError, match="lags"):
        fit.held_law(phases, -held, edge, "sample")
    with pytest.raises(fit.FitError, match="both sides"):
        fit.held_law(phases + 100e-12, np.interp(-phases - 100e-12, edge["offsets"], edge["shape"]), edge, "sample")
    held[3] = math.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.held_law(phases, held, edge, "sample")


def test_sample_points_read_phase_and_held_difference():
    hertz = 1 / PERIOD
    time = np.arange(0.0, 50e-9, PERIOD / 200)
    diff = 1.2 * np.sin(2 * np.pi * hertz * time)
    edges = [10.1e-9 + k * 2.53e-9 for k in range(fit.SAMPLE_CYCLES)]
    points = [(0.0, VDD)]
    for edge in edges:
        points += [(edge - 10e-12, VDD), (edge + 10e-12, 0.0), (edge + 1e-9, 0.0), (edge + 1.02e-9, VDD)]
    track = np.interp(time, *zip(*points))
    held = np.interp(time, [0, 50e-9], [0.0, 0.5])
    common = np.interp(time, [0, 50e-9], [1.4, 1.0])
    phases, values, commons = fit.sample_points(time, diff, held, common, track, VDD, PERIOD, "sample")
    crossings = np.arange(0, 60) * PERIOD
    for edge, phase, value, level in zip(edges, phases, values, commons):
        nearest = crossings[np.argmin(abs(crossings - edge))]
        assert phase == pytest.approx(nearest - edge, abs=2e-13)
        assert value == pytest.approx(0.5 * (edge + fit.SAMPLE_READ) / 50e-9, rel=1e-3)
        assert level == pytest.approx(1.4 - 0.4 * (edge + fit.SAMPLE_READ) / 50e-9, rel=1e-4)
    garbled = common.copy()
    garbled[500] = math.nan
    with pytest.raises(fit.FitError, match="finite"):
        fit.sample_points(time, diff, held, garbled, track, VDD, PERIOD, "sample")
    track[time > edges[-1] - 0.5e-9] = VDD
    with pytest.raises(fit.FitError, match="sampling edges"):
        fit.sample_points(time, diff, held, common, track, VDD, PERIOD, "sample")


# HELD COMMON MODE

@pytest.mark.parametrize("order", [1, -1])
def test_held_common_mode_at_zero_from_the_nearest_sample_on_each_side(order):
    held = np.array([1.1, 0.7, 0.3, -0.1, -0.5, -0.9])[::order]
    common = 1.2 - 0.25 * np.abs(held) + 0.05 * held  # peaks at zero, as on the ring
    # on the line through (0.3, 1.14) and (-0.1, 1.17)
    assert fit.held_common(held, common, "sample") == pytest.approx(1.1625, abs=1e-9)


def test_held_common_mode_refuses_one_sided_or_garbled_samples():
    held = np.array([0.9, 0.5, 0.2])
    with pytest.raises(fit.FitError, match="both sides"):
        fit.held_common(held, np.full(3, 1.2), "sample")
    with pytest.raises(fit.FitError, match="finite"):
        fit.held_common(np.array([0.5, -0.5]), np.array([1.2, math.nan]), "sample")
    with pytest.raises(fit.FitError, match="matching"):
        fit.held_common(np.array([0.5, -0.5]), np.array([1.2]), "sample")


def test_common_levels_span_half_a_volt_to_below_the_supply():
    assert fit.common_levels(1.71) == pytest.approx([0.5, 0.7, 0.9, 1.1, 1.3])
    assert fit.common_levels(1.8) == pytest.approx([0.5, 0.7, 0.9, 1.1, 1.3, 1.5])


def common_run(levels, transfer, delay=0.6e-9):
    """Waveforms of the common-mode deck: the sampling edge delay after each reference rise, and the held
    common mode transfer(level) from each edge on."""
    _, files, rises = fit.common_files(VDD, levels)
    inputs = [level for level in levels for _ in range(fit.COMMON_REPEAT)]
    time = np.arange(0.0, rises[-1] + delay + 1.4e-9, 5e-12)
    track = np.full_like(time, VDD)
    common = np.full_like(time, 0.5)
    for rise, level in zip(rises, inputs):
        edge = rise + delay
        track[(time >= edge) & (time < edge + 9.9e-9)] = 0.0
        common[time >= edge] = transfer(level)
    return time, common, track, rises, files


def test_common_files_hold_each_level_for_its_cycles_and_change_it_mid_hold():
    levels = fit.common_levels(VDD)
    _, files, rises = fit.common_files(VDD, levels)
    assert len(rises) == fit.COMMON_REPEAT * len(levels)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, fit.COMMON_CYCLE))
    text = files["common_sources.spice"]
    level_line = next(line for line in text.splitlines() if line.startswith("vlevel"))
    points = [float(x) for x in level_line[level_line.index("(") + 1:-1].split()]
    times, values = points[0::2], points[1::2]
    for index, rise in enumerate(rises):
        level = levels[index // fit.COMMON_REPEAT]
        # in force over the whole track phase before the edge
        assert np.interp(rise, times, values) == pytest.approx(level)
        assert np.interp(rise - fit.COMMON_CYCLE + fit.COMMON_HIGH + 0.3e-9, times, values) == pytest.approx(level)
    changes = times[1::2]
    for change in changes:
        since = (change - fit.COMMON_FIRST) % fit.COMMON_CYCLE
        assert 0.3e-9 < since < fit.COMMON_HIGH - 0.3e-9
    reference = next(line for line in text.splitlines() if line.startswith("vref"))
    assert reference.count(f"{rises[1] + 0.1e-9 + fit.COMMON_HIGH:.7g} {VDD:g}") == 1


def test_common_points_read_the_held_common_mode_and_the_delay():
    levels = fit.common_levels(VDD)
    time, common, track, rises, _ = common_run(levels, lambda level: 2 * level - 0.8)
    held, commons, delay = fit.common_points(time, np.zeros_like(time), common, track, VDD, rises, "common")
    assert delay == pytest.approx(0.6e-9, abs=6e-12)
    assert commons[fit.COMMON_REPEAT - 1::fit.COMMON_REPEAT] == pytest.approx([2 * level - 0.8 for level in levels])
    assert held == pytest.approx(np.zeros(len(rises)))
    with pytest.raises(fit.FitError, match="sampling edges"):
        fit.common_points(time, np.zeros_like(time), common, np.full_like(time, VDD), VDD, rises, "common")
    common[100] = math.inf
    with pytest.raises(fit.FitError, match="finite"):
        fit.common_points(time, np.zeros_like(time), common, track, VDD, rises, "common")


def test_common_points_refuse_an_edge_that_does_not_follow_its_reference():
    levels = fit.common_levels(VDD)
    time, common, track, rises, _ = common_run(levels, lambda level: level, delay=fit.COMMON_HIGH + 0.05e-9)
    with pytest.raises(fit.FitError, match="does not follow"):
        fit.common_points(time, np.zeros_like(time), common, track, VDD, rises, "common")


def test_common_points_refuse_a_run_that_ends_before_the_last_read():
    levels = fit.common_levels(VDD)
    time, common, track, rises, _ = common_run(levels, lambda level: level)
    keep = time < rises[-1] + 0.6e-9 + 0.5e-9
    with pytest.raises(fit.FitError, match="ends before"):
        fit.common_points(time[keep], np.zeros(keep.sum()), common[keep], track[keep], VDD, rises, "common")


def test_common_centre_inverts_a_rising_curved_transfer():
    levels = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]
    commons = [0.30, 0.42, 0.58, 0.78, 0.98, 1.19, 1.40]
    assert fit.common_centre(levels, commons, 1.17, "common") == pytest.approx(0.9 + 0.1 * 0.19 / 0.21)
    assert fit.common_centre(levels, commons, 0.42, "common") == pytest.approx(0.6)


def test_common_centre_refuses_an_unreached_or_folded_target():
    levels = [0.5, 0.6, 0.7, 0.8]
    with pytest.raises(fit.FitError, match="exactly once"):
        fit.common_centre(levels, [0.3, 0.4, 0.5, 0.6], 1.2, "common")
    with pytest.raises(fit.FitError, match="exactly once"):
        fit.common_centre(levels, [0.3, 1.3, 1.0, 1.4], 1.2, "common")
    with pytest.raises(fit.FitError, match="exactly once"):
        fit.common_centre(levels, [1.4, 1.3, 1.1, 1.0], 1.2, "common")
    with pytest.raises(fit.FitError, match="finite"):
        fit.common_centre(levels, [0.3, math.nan, 1.0, 1.4], 1.2, "common")


def test_common_mode_between_temperatures_and_beyond_the_ends():
    values = {-40.0: 1.22, 105.0: 1.41}
    assert fit.common_at(values, 27.0) == pytest.approx(1.22 + 0.19 * 67 / 145)
    assert fit.common_at(values, 125.0) == pytest.approx(1.41)
    assert fit.common_at({105.0: 1.17}, 27.0) == pytest.approx(1.17)
    assert fit.around((-40.0, 105.0), 27.0) == [-40.0, 105.0]
    assert fit.around((105.0, -40.0), 105.0) == [105.0]
    assert fit.around((-40.0, 27.0, 105.0), 27.0) == [27.0]
    assert fit.around((27.0, 105.0), -40.0) == [27.0]
    assert fit.around((-40.0, 27.0), 105.0) == [27.0]


def test_detector_table_slope_and_null():
    edge = edge_shape(swing=0.9 * 1e3)  # straight over the table
    pump = {"held": ((-2.0, 0.0, 2.0),) * 4, "curves": ((2e-15, 0.0, -2e-15),) * 4}
    law = {"gain": 2.0, "zero": -20e-12}
    phases, rows = fit.detector_table(edge, pump, law)
    # a lagging ring holds a negative difference and the pump then charges vctrl up
    slope = (np.interp(-15e-12, phases, rows[0]) - np.interp(-25e-12, phases, rows[0])) / 10e-12
    assert slope == pytest.approx(2e-15 / 2.0 * 2.0 * 12e9, rel=1e-3)
    assert np.interp(-20e-12, phases, rows[0]) == pytest.approx(0.0, abs=1e-20)
    assert np.interp(100e-12, phases, rows[0]) > 0 > np.interp(-100e-12, phases, rows[0])


# KICK

def test_kick_timing_and_plan():
    time, twin = sine(690e6, 35e-9, steps=200)
    track = np.where((time > 25.4e-9) & (time < 27e-9), 0.0, VDD)
    timing = fit.kick_timing(time, twin, track, VDD, "kick")
    assert timing["frequency"] == pytest.approx(690e6, rel=1e-5)
    assert timing["edge"] == pytest.approx(25.4e-9, abs=1e-11)
    crossing = math.ceil(25.4e-9 * 690e6) / 690e6
    assert timing["crossing"] == pytest.approx(crossing, abs=1e-13)
    plan = fit.kick_plan(timing, 6)
    assert plan["ref_period"] == pytest.approx(14 / 690e6)
    assert plan["lag_delay"] + (timing["edge"] - fit.KICK_PREROLL) == pytest.approx(crossing - fit.KICK_ERROR)
    assert plan["lead_delay"] - plan["lag_delay"] == pytest.approx(2 * fit.KICK_ERROR)


def test_kick_timing_without_a_sampling_edge_fails():
    time, twin = sine(690e6, 35e-9, steps=200)
    with pytest.raises(fit.FitError, match="sampling edge"):
        fit.kick_timing(time, twin, np.full_like(time, VDD), VDD, "kick")


# DIVIDER

def test_divider_windows_hold_whole_divided_periods():
    for index, ghz in enumerate(fit.DIVIDER_GHZ):
        params = fit.divider_params(index)
        for n in range(12, 16):
            periods = (params[f"to{n}"] - params[f"from{n}"]) * ghz * 1e9 / n
            assert periods == pytest.approx(fit.DIVIDER_COUNTED)
            assert params[f"to{n}"] < params["run_stop"]
        assert params["delay_wanted"] == (1.0 if index == 0 else 0.0)


def helper_run(counts):
    figures = {"up_ua": 30.0, "dn_ua": 31.0, "divider_delay_ps": 240.0}
    for cycle, lag in enumerate(fit.PFD_LAGS):
        up = max(lag - 1.65e-9, 0) if lag > 0 else 0.0
        dn = max(-lag - 1.60e-9, 0) if lag < 0 else 0.0
        figures[f"upw_{cycle}"], figures[f"dnw_{cycle}"] = up * VDD, dn * VDD
    for index, ghz in enumerate(fit.DIVIDER_GHZ):
        for n in range(12, 16):
            if (ghz, n) in counts and counts[ghz, n] is None:
                continue
            figures[f"count{index}_n{n}"] = counts.get((ghz, n), 1.0)
    return figures


def test_divider_runs_start_at_the_ring_reach_and_walk_down_to_a_right_count():
    assert fit.divider_first(1.5e9) == 1 and fit.divider_first(1.6e9) == 1 and fit.divider_first(1.7e9) == 2
    assert fit.divider_first(0.9e9) == 0 and fit.divider_first(9e9) == len(fit.DIVIDER_GHZ) - 1
    for top, walked in ((1.6e9, [4, 3, 2, 1]), (2.0e9, [4, 3, 2])):
        runs = []

        def counts_at(index, top=top):
            runs.append(index)
            return fit.DIVIDER_GHZ[index] * 1e9 <= top
        assert fit.divider_walk(counts_at, 3.0e9) == runs == walked
    # a divider that counts at its first frequency runs nothing lower, and the lowest ends the walk
    assert fit.divider_walk(lambda index: True, 1.5e9) == [1]
    assert fit.divider_walk(lambda index: False, 1.5e9) == [1, 0]


def test_divider_delay_run_stops_after_the_second_divided_edge_at_n14():
    full, timed = fit.divider_params(0), fit.divider_params(0, delay_only=True)
    assert timed["delay_wanted"] == 1.0 and timed["run_step"] == full["run_step"]
    assert 2 * 14 * full["clock_period"] < timed["run_stop"] < full["run_stop"]


def test_ring_reach_takes_the_fastest_band_to_the_supply_and_the_top_trim():
    ring = fit.Ring(None, {})
    for band, top in ((0, 1.0e9), (5, 0.7e9)):
        for vctrl, share in ((0.55, 0.9), (0.9, 1.0), (1.25, 1.08)):
            ring.found[27.0, band, fit.TRIM_MID, vctrl] = top * share
    ring.found[27.0, 2, fit.TRIM_MID, 0.9] = 1.2e9  # the band survey's point alone
    ring.found[27.0, 2, 0, 0.9] = 2.0e9  # other trim codes come in through the factors
    # the parabola through 0.9, 1.0 and 1.08 at 0.55, 0.9 and 1.25 V reaches 1.132 at 1.8 V
    rise = np.polyval(np.polyfit([0.55, 0.9, 1.25], [0.9, 1.0, 1.08], 2), 1.8)
    assert fit.ring_reach(ring, [0.7, 1.0, 1.3], 1.8) == pytest.approx(1.2e9 * rise * 1.3)
    # a band that falls beyond its top point keeps its highest measured frequency
    for vctrl, share in ((0.55, 0.9), (0.9, 1.0), (1.25, 1.02)):
        ring.found[27.0, 0, fit.TRIM_MID, vctrl] = 1.0e9 * share
        ring.found[27.0, 5, fit.TRIM_MID, vctrl] = 0.7e9 * share
    assert fit.ring_reach(ring, [1.0], 1.8) == pytest.approx(1.2e9 * 1.02)
    with pytest.raises(fit.FitError, match="0.9 V"):
        fit.ring_reach(fit.Ring(None, {}), [1.0], 1.8)


def test_forwarded_futures_carry_results_and_errors():
    from concurrent.futures import Future
    source, target = Future(), Future()
    fit._forward(source, target)
    source.set_result(3.5)
    assert target.result(timeout=1) == 3.5
    source, target = Future(), Future()
    fit._forward(source, target)
    source.set_exception(fit.FitError("sample: no edge"))
    with pytest.raises(fit.FitError, match="no edge"):
        target.result(timeout=1)


def test_divider_top_is_the_last_counted_frequency_when_all_count_right():
    counts = {(ghz, n): None for ghz in fit.DIVIDER_GHZ[2:] for n in range(12, 16)}
    found = fit.helper_figures(helper_run(counts), VDD, "helper", range(2))
    assert found["divider_top"] == pytest.approx(1.6e9) and found["divider_overrun"] == pytest.approx(1.0)
    # the first frequency at or above the ring's reach alone
    counts.update({(1.2, n): None for n in range(12, 16)})
    found = fit.helper_figures(helper_run(counts), VDD, "helper", [1])
    assert found["divider_top"] == pytest.approx(1.6e9) and found["divider_overrun"] == pytest.approx(1.0)
    counts[1.6, 15] = None
    with pytest.raises(fit.FitError, match="count1_n15 is missing"):
        fit.helper_figures(helper_run(counts), VDD, "helper", [1])


def test_divider_top_below_a_miscount_in_either_order_of_the_runs():
    counts = {(2.0, 13): 0.5}
    counts.update({(ghz, n): None for ghz in fit.DIVIDER_GHZ[3:] for n in range(12, 16)})
    counts.update({(1.2, n): None for n in range(12, 16)})
    for counted in ([2, 1], [1, 2]):
        found = fit.helper_figures(helper_run(counts), VDD, "helper", counted)
        assert found["divider_top"] == pytest.approx(1.6e9) and found["divider_overrun"] == pytest.approx(0.5)
    with pytest.raises(fit.FitError, match="does not count at 2.0 GHz"):
        fit.helper_figures(helper_run(counts), VDD, "helper", [2])


def test_divider_counts_above_the_first_miscount_are_not_needed():
    counts = {(2.5, 13): 0.5}
    counts.update({(ghz, n): None for ghz in fit.DIVIDER_GHZ[4:] for n in range(12, 16)})
    found = fit.helper_figures(helper_run(counts), VDD, "helper")
    assert found["divider_top"] == pytest.approx(2.0e9) and found["divider_overrun"] == pytest.approx(0.5)


def test_helper_current_of_the_wrong_sign_fails():
    figures = helper_run({})
    figures["up_ua"] = -1e-3
    with pytest.raises(fit.FitError, match="helper pump current"):
        fit.helper_figures(figures, VDD, "helper")


def test_sample_files_place_each_edge_on_its_target_phase():
    crossing, delay = 3.3e-9, 0.45e-9
    falls, stop, files = fit.sample_files(crossing, PERIOD, delay, VDD, -15e-12)
    count = round(fit.SAMPLE_CYCLE / PERIOD)
    for cycle, fall in enumerate(falls):
        target = -15e-12 + (cycle - (fit.SAMPLE_CYCLES - 1) / 2) * fit.SAMPLE_STEP
        turns = (fall + delay + target - crossing) / PERIOD
        assert turns == pytest.approx(round(turns), abs=1e-6)
        assert round(turns) - round((falls[0] + delay + target - crossing) / PERIOD) == count * cycle
    assert falls[0] + delay > fit.SAMPLE_FIRST - PERIOD and stop > falls[-1] + delay + fit.SAMPLE_READ
    assert files["sample_sources.spice"].count("pwl(") == 1


def test_pilot_gives_delay_and_last_crossing_before_the_edge():
    hertz = 1 / PERIOD
    time = np.arange(0.0, 12e-9, PERIOD / 200)
    diff = 1.2 * np.sin(2 * np.pi * hertz * (time - 0.1e-9))
    track = np.interp(time, [0, 10.49e-9, 10.51e-9, 12e-9], [VDD, VDD, 0.0, 0.0])
    delay, crossing = fit.pilot_timing(time, diff, track, VDD, 10.05e-9, PERIOD, "pilot")
    assert delay == pytest.approx(0.45e-9, abs=1e-12)
    assert crossing == pytest.approx(0.1e-9 + 7 * PERIOD, abs=1e-13)
    with pytest.raises(fit.FitError, match="sampling edges"):
        fit.pilot_timing(time, diff, np.full_like(time, VDD), VDD, 10.05e-9, PERIOD, "pilot")


@pytest.mark.parametrize("zero", [-15e-12, 40e-12])
def test_next_sweep_is_centred_on_the_zero_in_either_direction(zero):
    edge = edge_shape()
    for shift in (-150e-12, 150e-12):
        phases = zero + shift + np.linspace(-40e-12, 40e-12, 9)
        held = fit.SAMPLE_GAIN * np.interp(zero - phases, edge["offsets"], edge["shape"])
        centre = fit.next_centre(phases, held, 0.0, edge)
        assert centre == pytest.approx(zero, abs=1e-12)
    saturated = np.full(9, -5.0)
    assert fit.next_centre(phases, saturated, 0.0, edge) < 0 < fit.next_centre(phases, -saturated, 0.0, edge)


def test_window_guess_takes_the_nearest_band_at_the_same_trim():
    ring = fit.Ring(None, {})
    assert ring.guess(27.0, 6) == pytest.approx(700e6)
    ring.found[27.0, 8, fit.TRIM_MID, 0.9] = 600e6
    ring.found[27.0, 8, 0, 0.9] = 440e6
    assert ring.guess(27.0, 6) == pytest.approx(600e6 * fit.BAND_RATIO ** 2)
    assert ring.guess(27.0, 8, 0) == pytest.approx(440e6)
    assert ring.guess(27.0, 8, 32) == pytest.approx(0.7 * 600e6)
    assert ring.guess(-40.0, 8) == pytest.approx(600e6)
