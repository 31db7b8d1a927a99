import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from hasvel import spice  # noqa: E402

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
