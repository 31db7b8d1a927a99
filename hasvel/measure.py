"""Phase error, slips, power and frequency from ngspice wrdata waveforms."""

import math
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

EDGE_HYSTERESIS = 0.1  # of vdd, on the sampling clock
PREDICT_PERIODS = 4  # ring periods before a sampling edge that set the predicted crossing after it


@dataclass(frozen=True)
class Cycles:
    edge: np.ndarray  # sampling edge, s
    error: np.ndarray  # phase error, s, positive when the ring lags
    count: np.ndarray  # ring periods since the previous sampling edge


class Settled(NamedTuple):
    static_error: float
    lock_wander: float


# WAVEFORM FILES

def read_wrdata(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, keyed by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read waveform file ({error.strerror})") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty waveform file")
    names = [name.lower() for name in lines[0][1]]
    rows = lines[1:]

    # header
    if _numeric(names[0]):
        raise ValueError(f"{path}: no header line (write it with 'set wr_vecnames')")
    if names[0] != "time":
        raise ValueError(f"{path}: first column is '{names[0]}', expected 'time' from a transient run")
    if "time" in names[1:]:
        raise ValueError(f"{path}: one time column per vector (write it with 'set wr_singlescale')")
    if len(names) < 2:
        raise ValueError(f"{path}: header names no vector besides time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in the header")
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    # rows
    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
    try:
        values = np.array([field for _, fields in rows for field in fields], dtype=float)
    except ValueError:
        values = None
    if values is None or not np.all(np.isfinite(values)):
        for number, fields in rows:
            bad = [field for field in fields if not _numeric(field) or not math.isfinite(float(field))]
            if bad:
                raise ValueError(f"{path}:{number}: not a finite number: '{bad[0]}'")
        raise ValueError(f"{path}: data rows are not plain numbers")
    values = values.reshape(len(rows), len(names))

    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"{path}:{rows[where][0]}: time does not increase")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _pair(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D arrays of the same length")
    if time.size < 2:
        raise ValueError("need at least two samples")
    return time, signal


# CROSSINGS

def crossings(time, signal, level, rising=True, hysteresis=0.0):
    """Linearly interpolated times at which signal crosses level in one direction.

    With hysteresis h, a crossing counts only once the signal has gone from below level - h to above
    level + h (rising), so a glitch that does not leave the band around level is ignored. The time given
    is that of the last pass through level before the far edge of the band.
    """
    time, signal = _pair(time, signal)
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if not rising:
        signal, level = -signal, -level

    zone = np.where(signal < level - hysteresis, -1, np.where(signal >= level + hysteresis, 1, 0))
    known = np.flatnonzero(zone)
    states = zone[known]
    arrivals = known[1:][(states[:-1] == -1) & (states[1:] == 1)]
    if arrivals.size == 0:
        return np.empty(0)

    upward = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    start = upward[np.searchsorted(upward, arrivals) - 1]
    fraction = (level - signal[start]) / (signal[start + 1] - signal[start])
    return time[start] + fraction * (time[start + 1] - time[start])


# PHASE ERROR AND SLIPS

def sampled_errors(time, s_track, outp, outn, vdd, hysteresis=0.1):
    """Phase error at every falling s_track edge, with the ring periods counted since the previous edge.

    The phase error is the time from the sampling edge (s_track falling through vdd/2) to the nearest
    rising zero crossing of outp - outn. The count is the number of ring periods between the crossings
    nearest two consecutive edges, so it is n in every cycle without a slip, even while the error moves
    back and forth across zero. The first edge has no count and reads -1. Edges without a ring crossing on
    both sides are dropped.

    The crossing after an edge is taken as the last crossing before it plus the mean period before that. The
    sampler's switches disturb the buffered outputs for some 100 ps after the sampling instant and move the
    crossing there, while the ring itself runs on undisturbed.
    """
    time, s_track = _pair(time, s_track)
    edges = crossings(time, s_track, vdd / 2, rising=False, hysteresis=EDGE_HYSTERESIS * vdd)
    ring = crossings(time, np.asarray(outp, dtype=float) - np.asarray(outn, dtype=float), 0.0,
                     hysteresis=hysteresis)
    if ring.size >= 2:
        edges = edges[(edges > ring[0]) & (edges < ring[-1])]
    else:
        edges = edges[:0]
    if edges.size < 2:
        raise ValueError(f"{edges.size} sampling edges with ring crossings on both sides, need at least 2")

    # mean period over up to PREDICT_PERIODS periods before the edge, the first period after it where
    # there is none before
    before = np.searchsorted(ring, edges) - 1
    span = np.minimum(before, PREDICT_PERIODS)
    period = np.where(span > 0, (ring[before] - ring[before - span]) / np.maximum(span, 1),
                      ring[np.minimum(before + 1, ring.size - 1)] - ring[before])
    predicted = ring[before] + period
    early = edges - ring[before] <= predicted - edges
    nearest = np.where(early, before, before + 1)
    error = np.where(early, ring[before], predicted) - edges
    return Cycles(edge=edges, error=error, count=np.concatenate(([-1], np.diff(nearest))))


def phase_errors(time, s_track, outp, outn, vdd, hysteresis=0.1):
    """As sampled_errors, without the first edge, which only starts the count."""
    cycles = sampled_errors(time, s_track, outp, outn, vdd, hysteresis)
    return Cycles(edge=cycles.edge[1:], error=cycles.error[1:], count=cycles.count[1:])


def slips(counts, n):
    """Indices of the cycles that hold other than n ring periods."""
    return np.flatnonzero(np.asarray(counts) != n)


def unwrap(errors, counts, n, period):
    """Phase error made continuous across slips, each slip counting as one output period.

    A cycle with fewer than n ring periods means the ring fell behind, so the error grows by period.
    Pass the locked output period (reference period / n) to get the lag in time at the target frequency.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.shape != counts.shape:
        raise ValueError("errors and counts must have the same length")
    return errors + np.cumsum(n - counts) * period


def settled(errors, count=20):
    """Mean and peak-to-peak of the last count cycles."""
    errors = np.asarray(errors, dtype=float).ravel()
    if count < 1:
        raise ValueError("count must be at least 1")
    if errors.size < count:
        raise ValueError(f"{errors.size} cycles, need at least {count}")
    tail = errors[-count:]
    return Settled(static_error=float(tail.mean()), lock_wander=float(tail.max() - tail.min()))


# CHARGE AND SIGN OF THE CORRECTION

def cycle_charges(time, zero, vctrl, edges, c1, c2):
    """Net charge into a series-RC filter with ripple capacitor between consecutive edges.

    The charge is c1 times the step of the zero node plus c2 times the step of vctrl, so the ripple
    capacitor's relaxation into the zero node cancels and only the pump's net charge is left.
    """
    time, zero = _pair(time, zero)
    vctrl = np.asarray(vctrl, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if vctrl.shape != time.shape:
        raise ValueError("vctrl must have the same length as time")
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("need at least two edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must increase")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError(f"edges {edges[0]:g} to {edges[-1]:g} s lie outside the record")
    if c1 <= 0 or c2 < 0:
        raise ValueError("capacitances must be positive")
    return c1 * np.diff(np.interp(edges, time, zero)) + c2 * np.diff(np.interp(edges, time, vctrl))


class Signs(NamedTuple):
    judged: int
    wrong: int


def judge_signs(errors, charges, static_error, threshold):
    """Cycles whose net charge has the wrong sign for their phase error less the static error.

    A ring that lags (positive error beyond the static point) must gain charge. Cycles within threshold of
    the static point are not judged, and a zero charge on a judged cycle counts as wrong.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1:
        raise ValueError("errors and charges must be 1-D and of the same length")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)) or not math.isfinite(static_error):
        raise ValueError("errors, charges and static error must be finite")
    if threshold < 0:
        raise ValueError("threshold must not be negative")
    deviation = errors - static_error
    judged = np.abs(deviation) > threshold
    wrong = judged & (np.sign(charges) != np.sign(deviation))
    return Signs(judged=int(judged.sum()), wrong=int(wrong.sum()))


def pulses(time, signal, vdd, t0=None, t1=None):
    """Rising edges of a logic signal through vdd/2 inside [t0, t1], with 0.1 vdd of hysteresis.

    A pulse already high at t0 is counted too, because it is still acting after t0.
    """
    time, signal = _pair(time, signal)
    start = time[0] if t0 is None else t0
    stop = time[-1] if t1 is None else t1
    if not start < stop:
        raise ValueError("window must have t0 < t1")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record")
    edges = crossings(time, signal, vdd / 2, rising=True, hysteresis=0.1 * vdd)
    count = int(np.sum((edges >= start) & (edges <= stop)))
    if np.interp(start, time, signal) > vdd / 2:
        count += 1
    return count


# POWER AND FREQUENCY

def mean_between(time, signal, t0, t1):
    """Time average of a signal over [t0, t1], by the trapezoid rule on its own points."""
    time, signal = _pair(time, signal)
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise ValueError("time and signal must be finite")
    if not t0 < t1:
        raise ValueError("window must have t0 < t1")
    if t0 < time[0] or t1 > time[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > t0) & (time < t1)
    window = np.concatenate(([t0], time[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, time, signal)], signal[inside], [np.interp(t1, time, signal)]))
    return float(np.trapezoid(samples, window) / (t1 - t0))


def supply_power(time, current, vdd, t0, t1):
    """Mean power in watts that a supply source delivers over [t0, t1].

    ngspice gives the current of a voltage source flowing into its positive node, so a source feeding
    the circuit reads negative and its power is -vdd times the current.
    """
    return -vdd * mean_between(time, current, t0, t1)


def frequency(time, signal, level, t0=None, t1=None, hysteresis=0.0):
    """Mean frequency in hertz from the rising crossings of level inside [t0, t1]."""
    edges = crossings(time, signal, level, rising=True, hysteresis=hysteresis)
    if t0 is not None:
        edges = edges[edges >= t0]
    if t1 is not None:
        edges = edges[edges <= t1]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings in the window, need at least 2")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def frequency_error(errors, period):
    """Mean fractional frequency error of the ring from phase errors sampled one reference period apart.

    A ring that runs fast reaches each sampling edge earlier, so its phase error falls by the fractional error
    times the period each cycle. The errors must be unwrapped across slips.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError("need a 1-D run of at least two phase errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be finite")
    if not period > 0:
        raise ValueError("period must be positive")
    return float(-(errors[-1] - errors[0]) / ((errors.size - 1) * period))


# SETTLING AND MODEL AGREEMENT

def held(errors, span, limit):
    """Whether the last span phase errors stay within limit peak to peak.

    Fewer than span errors are not yet held. Across the turning point of an undershoot a short window can
    look still, so span should cover the loop's slow pole and not just the judged window.
    """
    errors = np.asarray(errors, dtype=float).ravel()
    if span < 2:
        raise ValueError("span must be at least 2")
    if limit <= 0:
        raise ValueError("limit must be positive")
    if not np.all(np.isfinite(errors)):
        raise ValueError("phase errors must be finite")
    if errors.size < span:
        return False
    tail = errors[-span:]
    return bool(tail.max() - tail.min() <= limit)


def drift_within(levels, gain, period, limit):
    """Whether a tuning node's step over samples one period apart, held as a frequency for as long again,
    moves the phase by at most limit. gain is the fractional frequency change per volt.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise ValueError("need a 1-D run of at least two levels")
    if not np.all(np.isfinite(levels)) or not math.isfinite(gain):
        raise ValueError("levels and gain must be finite")
    if not period > 0 or not limit > 0:
        raise ValueError("period and limit must be positive")
    span = (levels.size - 1) * period
    return bool(abs(gain * (levels[-1] - levels[0])) * span <= limit)


def geometric_limit(first, second, third, floor):
    """Limit of a level that closes on it geometrically, from three samples equally spaced in time.

    Samples a, b, c of L + A r^k give L = c + (c - b) r / (1 - r) with r = (c - b) / (b - a). A level whose
    last step is within floor has settled at c. A level that does not close (r outside 0 to 1) has no limit.
    """
    values = (first, second, third)
    if not all(math.isfinite(value) for value in values) or not floor > 0:
        raise ValueError("levels must be finite and floor positive")
    early, late = second - first, third - second
    if abs(late) <= floor:
        return float(third)
    ratio = late / early if early else math.inf
    if not 0 < ratio < 1:
        raise ValueError(f"the level does not settle: steps {early:.3g} and {late:.3g}")
    return float(third + late * ratio / (1 - ratio))


def model_error(model_errors, measured_errors):
    """Largest difference between modelled and measured phase errors over the measured start error.

    Both sequences start at the same sampling edge and go on cycle by cycle.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    measured_errors = np.asarray(measured_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != measured_errors.shape:
        raise ValueError("model and measured phase errors must be 1-D and of the same length")
    if measured_errors.size < 2:
        raise ValueError("need at least two cycles to compare")
    if not np.all(np.isfinite(model_errors)) or not np.all(np.isfinite(measured_errors)):
        raise ValueError("phase errors must be finite")
    if measured_errors[0] == 0:
        raise ValueError("the measured start error is zero")
    return float(np.max(np.abs(model_errors - measured_errors)) / abs(measured_errors[0]))
