import numpy as np
import pytest

from hasvel import vco

F_RING = 700e6


def jittered_time(periods, frequency=F_RING, seed=1):
    """About 50 steps a period, each step varied by up to 30% as a variable-step run gives."""
    rng = np.random.default_rng(seed)
    step = 1 / frequency / 50
    steps = step * (1 + 0.6 * (rng.random(int(periods * 50)) - 0.5))
    return np.concatenate(([0.0], np.cumsum(steps)))


# FREQUENCY

def test_sine_gives_its_frequency():
    time = jittered_time(20)
    assert vco.frequency(time, 0.9 * np.sin(2 * np.pi * F_RING * time)) == pytest.approx(F_RING, rel=1e-3)


def test_clipped_wave_with_start_up_gives_its_frequency():
    # a slow first period stands for the start-up that the settling periods drop
    time = jittered_time(20)
    phase = F_RING * time - 0.4 * np.exp(-F_RING * time)
    signal = 1.8 * np.tanh(3 * np.sin(2 * np.pi * phase))
    assert vco.frequency(time, signal) == pytest.approx(F_RING, rel=2e-3)


def test_rising_crossings_fall_on_rising_edges():
    time = jittered_time(10)
    crossings = vco.rising_crossings(time, np.sin(2 * np.pi * F_RING * time))
    assert crossings * F_RING == pytest.approx(np.arange(1, crossings.size + 1), abs=1e-3)
    inverted = vco.rising_crossings(time, -np.sin(2 * np.pi * F_RING * time))
    assert inverted * F_RING == pytest.approx(np.arange(inverted.size) + 0.5, abs=1e-3)


def test_glitch_near_zero_is_one_crossing():
    time = jittered_time(20)
    signal = np.sin(2 * np.pi * F_RING * time) + 0.05 * np.sin(2 * np.pi * 25 * F_RING * time)
    assert vco.frequency(time, signal) == pytest.approx(F_RING, rel=2e-3)


def test_unsteady_or_short_waveform_raises():
    time = jittered_time(20)
    chirp = np.sin(2 * np.pi * F_RING * time * (1 + 0.05 * F_RING * time))
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time, chirp)
    with pytest.raises(vco.MeasurementError):
        vco.frequency(time[:300], np.sin(2 * np.pi * F_RING * time[:300]))


@pytest.mark.parametrize("signal", [np.zeros(500), np.full(500, np.nan)])
def test_flat_or_garbled_waveform_raises(signal):
    with pytest.raises(vco.MeasurementError):
        vco.frequency(jittered_time(10)[:500], signal)


def test_waveform_file_round_trip_and_errors(tmp_path):
    good = tmp_path / "wave.txt"
    good.write_text(" time diff\n 0 -1\n 1e-10 0.5\n 2e-10 1\n")
    time, signal = vco.read_waveform(good)
    assert time[1] == pytest.approx(1e-10) and signal[2] == pytest.approx(1)
    with pytest.raises(vco.MeasurementError):
        vco.read_waveform(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time diff\n 0 -1\n 1e-10 x\n")
    with pytest.raises(vco.MeasurementError):
        vco.read_waveform(garbled)


# OVERLAP

def test_overlap_of_unequal_bands_in_both_orders():
    slow, fast = (600e6, 700e6), (680e6, 800e6)  # 20 MHz shared, smaller span 100 MHz
    assert vco.pair_overlap(slow, fast) == pytest.approx(20)
    assert vco.pair_overlap(fast, slow) == pytest.approx(20)


def test_overlap_takes_the_least_pair():
    bands = [(900e6, 1100e6), (800e6, 950e6), (700e6, 840e6)]  # 50/150 and 40/140
    assert vco.overlap(bands) == pytest.approx(100 * 40 / 140)
    assert vco.overlap(bands[::-1]) == pytest.approx(100 * 40 / 140)


def test_gap_is_negative():
    assert vco.overlap([(700e6, 800e6), (500e6, 690e6)]) == pytest.approx(-10)


@pytest.mark.parametrize("bands", [
    [(600e6, 700e6)],
    [(600e6, 700e6), (650e6, None)],
    [(600e6, 700e6), (750e6, 650e6)],
    [(600e6, 700e6), (float("nan"), 720e6)],
    [(600e6, 700e6), (650e6,)],
])
def test_missing_or_garbled_band_raises(bands):
    with pytest.raises(vco.MeasurementError):
        vco.overlap(bands)


# BAND SEARCH

PLAN = [1150e6 / (1 + 0.068 * band) for band in range(16)]


@pytest.mark.parametrize("target", [700e6, 600e6, 750e6, 1200e6, 300e6])
def test_nearest_band_matches_a_full_scan(target):
    asked = []

    def frequency_of(band):
        asked.append(band)
        return PLAN[band]

    found = vco.nearest_band(frequency_of, target)
    assert found == min(range(16), key=lambda band: abs(PLAN[band] - target))
    assert len(set(asked)) <= 6


def test_nearest_band_picks_the_nearer_neighbour_either_side():
    # 700 MHz lies between bands 6 and 7; moving the target across the midpoint swaps the answer
    middle = (PLAN[6] + PLAN[7]) / 2
    assert vco.nearest_band(PLAN.__getitem__, middle + 1e6) == 6
    assert vco.nearest_band(PLAN.__getitem__, middle - 1e6) == 7


def test_nearest_band_passes_a_failed_run_on():
    def frequency_of(band):
        raise vco.MeasurementError("no oscillation")

    with pytest.raises(vco.MeasurementError):
        vco.nearest_band(frequency_of, 700e6)
