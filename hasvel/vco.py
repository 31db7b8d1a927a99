"""Ring frequency from a simulated differential waveform, and the overlap of the band plan."""

import math
from pathlib import Path

import numpy as np

HYSTERESIS = 0.2  # of the peak differential swing
SETTLING_PERIODS = 5
LEAST_PERIODS = 5
PERIOD_SPREAD = 0.03  # largest allowed (max - min) / mean of the counted periods


class MeasurementError(ValueError):
    pass


# WAVEFORM FILES

def read_waveform(path):
    """Time and one vector from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read waveform ({error.strerror})") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    if len(header) != 2 or header[0] != "time":
        raise MeasurementError(f"{path}: header '{' '.join(lines[0])}' is not 'time' and one vector")
    if any(len(row) != 2 for row in lines[1:]):
        raise MeasurementError(f"{path}: a data row does not have two columns")
    try:
        values = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    return values[:, 0], values[:, 1]


# FREQUENCY

def rising_crossings(time, signal):
    """Times at which signal rises through zero, interpolated, each after a dip below -HYSTERESIS of the peak."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise MeasurementError("time and signal must be one-dimensional and of equal length, at least 3 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    peak = np.max(np.abs(signal))
    if peak == 0:
        raise MeasurementError("waveform is flat")

    threshold = HYSTERESIS * peak
    crossings = []
    armed = False
    for index in range(1, signal.size):
        if signal[index - 1] < -threshold:
            armed = True
        if armed and signal[index - 1] < 0 <= signal[index]:
            fraction = -signal[index - 1] / (signal[index] - signal[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def frequency(time, signal, settling=SETTLING_PERIODS, least=LEAST_PERIODS):
    """Frequency in Hz from the rising zero crossings of a differential waveform.

    The first `settling` periods are dropped while the ring starts up. At least `least` whole periods must
    follow, and they must agree within PERIOD_SPREAD, or the waveform is not taken as a steady oscillation.
    """
    crossings = rising_crossings(time, signal)[settling:]
    if crossings.size < least + 1:
        raise MeasurementError(f"{crossings.size} rising crossings after settling, {least + 1} needed")
    periods = np.diff(crossings)
    spread = (periods.max() - periods.min()) / periods.mean()
    if spread > PERIOD_SPREAD:
        raise MeasurementError(f"periods spread by {100 * spread:.1f}%, the oscillation is not steady")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


# BAND PLAN

def _span(band):
    try:
        low, high = (float(value) for value in band)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"band {band!r} is not a pair of frequencies") from error
    if not (math.isfinite(low) and math.isfinite(high)) or not 0 < low < high:
        raise MeasurementError(f"band {band!r} needs 0 < low < high")
    return low, high


def pair_overlap(first, second):
    """Overlap of two bands in percent of the smaller span; negative for a gap between them."""
    low_a, high_a = _span(first)
    low_b, high_b = _span(second)
    shared = min(high_a, high_b) - max(low_a, low_b)
    return 100 * shared / min(high_a - low_a, high_b - low_b)


def overlap(bands):
    """Least overlap of adjacent bands, in percent; bands are (low, high) pairs in band-code order."""
    bands = list(bands)
    if len(bands) < 2:
        raise MeasurementError("at least two bands are needed for an overlap")
    return min(pair_overlap(first, second) for first, second in zip(bands, bands[1:]))


# BAND SEARCH

def nearest_band(frequency_of, target, bands=16):
    """Band whose frequency is nearest target, by bisection over a plan that slows as the code rises.

    frequency_of(band) runs or looks up one band, and is called for about log2(bands) + 1 bands.
    """
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        low, high = (middle + 1, high) if frequency_of(middle) > target else (low, middle)
    return min({low, max(low - 1, 0)}, key=lambda band: abs(frequency_of(band) - target))


def walk_band(frequency_of, target, start, bands=16):
    """Band whose frequency is nearest target, walking from start over a plan that slows as the code rises.

    It returns what nearest_band returns, and needs two runs when start or its neighbour is the answer.
    """
    if not 0 <= start < bands:
        raise ValueError(f"band {start} outside 0 to {bands - 1}")
    low = start
    if frequency_of(low) > target:
        while low < bands - 1 and frequency_of(low) > target:
            low += 1
    else:
        while low > 0 and frequency_of(low - 1) <= target:
            low -= 1
    return min(sorted({max(low - 1, 0), low}), key=lambda band: abs(frequency_of(band) - target))
