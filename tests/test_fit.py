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
        (folder / "ring.txt").write_text("\n".join(rows) + "\n")
        return folder, {}


def test_slow_band_is_rerun_over_a_longer_window(tmp_path):
    runs = FakeRuns(tmp_path, {7: 700e6, 11: 330e6})
    ring = fit.Ring(runs, {fit.TRIM_MID: 0.9})
    ring.found[27.0, 10, fit.TRIM_MID, 0.9] = 700e6  # a wrong neighbour makes the first window too short
    assert ring.frequency(27.0, 11) == pytest.approx(330e6, rel=1e-6)
    assert len(runs.stops) == 2 and runs.stops[1] > runs.stops[0]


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

def pump_run(shares=(0.45, 0.7, -0.15), gain=2.3, capture=-90e-12):
    levels = fit.pump_schedule()
    curve = {level: -2.6e-15 * 0.3 * math.tanh(level / 0.3) + 0.01e-15 for level in set(levels)}
    figures = {"pump_on": 21.7e-9, "pump_off": 30.0e-9}
    for k in range(4):
        scale = 12 / (12 + k)
        for cycle in range(len(levels)):
            charge = sum(share * curve[levels[max(cycle - lag, 0)]] for lag, share in enumerate(shares))
            figures[f"q{k}_{cycle}"] = scale * charge
            figures[f"hp{k}_{cycle}"] = 0.95 + (gain * levels[cycle] + 0.002 * k) / 2
            figures[f"hn{k}_{cycle}"] = 0.95 - (gain * levels[cycle] + 0.002 * k) / 2
    for cycle in range(1, len(levels)):
        edge = cycle * 20e-9 + 0.5e-9
        figures[f"trk_{cycle}"] = edge
        taken = fit.TAP_OFFSETS[cycle % len(fit.TAP_OFFSETS)] - 150e-12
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
    assert found["capture"] == pytest.approx(-90e-12, abs=9e-12)
    assert found["start"] == pytest.approx(1.2e-9) and found["width"] == pytest.approx(8.3e-9)
    assert found["delay"] == pytest.approx(0.25e-9)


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
    phases, values = fit.sample_points(time, diff, held, track, VDD, PERIOD, "sample")
    crossings = np.arange(0, 60) * PERIOD
    for edge, phase, value in zip(edges, phases, values):
        nearest = crossings[np.argmin(abs(crossings - edge))]
        assert phase == pytest.approx(nearest - edge, abs=2e-13)
        assert value == pytest.approx(0.5 * (edge + fit.SAMPLE_READ) / 50e-9, rel=1e-3)
    track[time > edges[-1] - 0.5e-9] = VDD
    with pytest.raises(fit.FitError, match="sampling edges"):
        fit.sample_points(time, diff, held, track, VDD, PERIOD, "sample")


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
    assert files["sample_sources.spice"].count("pwl(") == 2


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
