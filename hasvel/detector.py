"""Waveform arithmetic for the detector bench: edges, charge per cycle, static error and reference spur."""

import math

import numpy as np


def _series(*arrays):
    checked = []
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.ndim != 1 or array.size < 2:
            raise ValueError("a waveform needs at least two samples")
        if not np.all(np.isfinite(array)):
            raise ValueError("a waveform holds a value that is not a number")
        checked.append(array)
    if len({array.size for array in checked}) != 1:
        raise ValueError("waveforms of unequal length")
    return checked


def crossings(time, signal, level, rising=True):
    """Times at which signal passes level in one direction, by linear interpolation."""
    time, signal = _series(time, signal)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    before, after = signal[:-1] - level, signal[1:] - level
    found = np.where((before < 0) & (after >= 0))[0] if rising else np.where((before > 0) & (after <= 0))[0]
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def integral(time, signal, start, stop):
    """Integral of signal from start to stop, both inside the waveform."""
    time, signal = _series(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("integration window outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def fundamental(time, signal, start, period, points=512):
    """Amplitude of the component at 1/period over one period from start, with the period's ramp removed."""
    time, signal = _series(time, signal)
    if period <= 0 or not (time[0] <= start and start + period <= time[-1]):
        raise ValueError("analysis window outside the waveform")
    grid = start + period * np.arange(points + 1) / points
    values = np.interp(grid, time, signal)
    values = values - (values[0] + (values[-1] - values[0]) * np.arange(points + 1) / points)
    angle = 2 * np.pi * np.arange(points) / points
    return float(2 * abs(np.mean(values[:-1] * np.exp(-1j * angle))))


def zero(x, y):
    """Where y crosses zero against x, by linear interpolation between the two points that bracket it."""
    x, y = _series(x, y)
    order = np.argsort(x)
    x, y = x[order], y[order]
    for k in range(x.size - 1):
        if y[k] == 0:
            return float(x[k])
        if y[k] * y[k + 1] < 0:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if y[-1] == 0:
        return float(x[-1])
    raise ValueError("no zero crossing inside the sweep")



def phase_kick(edges, period):
    """Largest displacement of one edge against a straight line through all of them, in radians.

    The drive is periodic, so the residual of each edge time comes from the load it sees. A free-running
    ring keeps such a displacement as a phase step.
    """
    (edges,) = _series(edges)
    if period <= 0:
        raise ValueError("period must be positive")
    count = np.arange(edges.size)
    fit = np.polyfit(count, edges, 1)
    residual = edges - np.polyval(fit, count)
    return float(2 * np.pi * (residual.max() - residual.min()) / period)


def spur_dbc(kvco, v1, fref, dphi):
    """Reference spur for a frequency modulation K_vco V1 / f_ref plus a phase kick dphi each cycle."""
    for value in (kvco, v1, fref, dphi):
        if not math.isfinite(value):
            raise ValueError("spur input is not a number")
    if kvco <= 0 or fref <= 0 or v1 < 0 or dphi < 0:
        raise ValueError("spur inputs must be positive")
    beta = kvco * v1 / fref + dphi / math.pi
    if beta <= 0:
        raise ValueError("no modulation, the spur is not defined")
    return 20 * math.log10(beta / 2)


def cycles(time, track, inp, inn, current, control, supply):
    """Per reference cycle: phase in seconds, net charge into vctrl, vctrl's amplitude at f_ref, phase kick.

    A cycle runs from one falling mid-supply crossing of the sampler gate drive to the next. Phase is the
    time from that edge to the nearest rising zero crossing of inp - inn, positive when the ring lags.
    """
    time, track, inp, inn, current, control = _series(time, track, inp, inn, current, control)
    edges = crossings(time, track, supply / 2, rising=False)
    if edges.size < 3:
        raise ValueError("fewer than two whole reference cycles")
    ring = crossings(time, inp - inn, 0.0)
    if ring.size < 2:
        raise ValueError("the ring waveform does not cross")
    ring_period = float(np.median(np.diff(ring)))
    rows = []
    for start, stop in zip(edges[:-1], edges[1:]):
        nearest = ring[np.argmin(abs(ring - start))]
        inside = ring[(ring > start) & (ring < stop)]
        rows.append((nearest - start, integral(time, current, start, stop),
                     fundamental(time, control, start, stop - start), phase_kick(inside, ring_period)))
    return np.array(rows)


def frequency(edges, start, stop):
    """Mean frequency of the rising edges that fall between start and stop."""
    (edges,) = _series(edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} ring edges between {start:.4g} and {stop:.4g} s, need at least 3")
    return float((inside.size - 1) / (inside[-1] - inside[0]))




def worst(values):
    """Key of the value with the largest magnitude."""
    if not values:
        raise ValueError("nothing to choose from")
    for value in values.values():
        if not math.isfinite(value):
            raise ValueError("a value is not a number")
    return max(values, key=lambda key: abs(values[key]))


def step_at(edges, event, span):
    """Displacement of the edges after an event against the line through the edges before it.

    Rising edges within span on each side are fitted with one line each, and the later line is compared
    with the earlier one at the event. Negative when the edges after the event come early.
    """
    (edges,) = _series(edges)
    before = np.flatnonzero((edges >= event - span) & (edges < event))
    after = np.flatnonzero((edges > event) & (edges <= event + span))
    if before.size < 2 or after.size < 2:
        raise ValueError(f"too few ring edges around the event at {event:.4g} s")
    slope, intercept = np.polyfit(before, edges[before], 1)
    position = (event - intercept) / slope
    later_slope, later_intercept = np.polyfit(after, edges[after], 1)
    return float(later_intercept + later_slope * position - event)


def cycle_kicks(edges, samples, reconnects, period, span=4.5e-9):
    """Phase advance in radians at each sampling edge and at the reconnection that follows it, and the
    reconnection's place as a fraction of the cycle. One row for each sampling edge but the last."""
    (samples,) = _series(samples)
    reconnects = np.asarray(reconnects, dtype=float)
    rows = []
    for start, stop in zip(samples[:-1], samples[1:]):
        inside = reconnects[(reconnects > start) & (reconnects < stop)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} reconnections in the cycle from {start:.4g} s, expected 1")
        rows.append((-2 * np.pi * step_at(edges, start, span) / period,
                     -2 * np.pi * step_at(edges, inside[0], span) / period, (inside[0] - start) / (stop - start)))
    return np.array(rows)


def modulation(sample_kick, reconnect_kick, place):
    """Peak-to-peak phase modulation of a cycle with two kicks, the net advance spread over the cycle."""
    net = sample_kick + reconnect_kick
    levels = [sample_kick, sample_kick - net * place, sample_kick - net * place + reconnect_kick, 0.0]
    return float(max(levels) - min(levels))


def kick_figures(phase, kicks, period, at):
    """The phase modulation at phase at, and the share of the phase error that the kicks remove each cycle."""
    phase = np.asarray(phase, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 2 or kicks.shape != (phase.size, 3) or phase.size < 2:
        raise ValueError("one row of kicks for each cycle is needed")
    if not (np.all(np.isfinite(kicks)) and np.all(np.isfinite(phase))):
        raise ValueError("a kick or phase is not a number")
    swing = np.array([modulation(*row) for row in kicks])
    order = np.argsort(phase)
    slope = np.polyfit(2 * np.pi * phase / period, kicks[:, 0] + kicks[:, 1], 1)[0]
    return float(np.interp(at, phase[order], swing[order])), float(slope)


def undisturbed_phases(edges, samples, span=4.5e-9, guard=0.2e-9):
    """Phase of the ring at each sampling edge, from the line through the rising edges before it.

    The sampler's switches load the buffered outputs as they open, which moves the crossing at the
    sampling instant itself, so the phase is taken from where the earlier edges put that crossing.
    Positive when the ring lags.
    """
    (edges,) = _series(edges)
    phases = []
    for sample in np.atleast_1d(np.asarray(samples, dtype=float)):
        before = np.flatnonzero((edges >= sample - span) & (edges < sample - guard))
        if before.size < 2:
            raise ValueError(f"too few ring edges before the sampling edge at {sample:.4g} s")
        slope, intercept = np.polyfit(before, edges[before], 1)
        position = np.round((sample - intercept) / slope)
        phases.append(intercept + slope * position - sample)
    return np.array(phases, dtype=float)


def unlagged_zero(zeros, walks):
    """Zero at no walk, and the lag in cycles, from the zeros of two sweeps that walk in opposite directions.

    Charge that arrives lag cycles late moves a sweep's zero by walk times lag.
    """
    if len(zeros) != 2 or len(walks) != 2:
        raise ValueError("two sweeps are needed")
    (first, second), (walk_first, walk_second) = zeros, walks
    if not all(math.isfinite(value) for value in (first, second, walk_first, walk_second)):
        raise ValueError("a zero or walk is not a number")
    if walk_first * walk_second >= 0:
        raise ValueError("the two sweeps must walk in opposite directions")
    lag = (second - first) / (walk_second - walk_first)
    return float(first - walk_first * lag), float(lag)


def sample_times(edges, after, phases, n, count=6):
    """Sampling instants that put the ring's rising edges at the given phases, one every n ring periods.

    The ring's period and phase come from its last count edges, so the ring must run steadily from there on.
    The first instant is the earliest one after the given time.
    """
    (edges,) = _series(edges)
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 1 or not np.all(np.isfinite(phases)):
        raise ValueError("phases must be a list of numbers")
    if edges.size < count + 1:
        raise ValueError(f"{edges.size} ring edges, need at least {count + 1} to extrapolate")
    last = edges[-count - 1:]
    period = float((last[-1] - last[0]) / count)
    if period <= 0:
        raise ValueError("edges do not increase")
    first = last[-1] + max(0, math.ceil((after + phases[0] - last[-1]) / period)) * period
    return first + n * period * np.arange(phases.size) - phases


def placement(phase, targets):
    """Offset and drift per cycle of the phases that a run reached against its targets, from the second
    cycle on, since the first one is placed before the ring has seen any sampling."""
    phase, targets = _series(phase, targets)
    if phase.size < 3:
        raise ValueError(f"{phase.size} cycles, need at least 3")
    drift, offset = np.polyfit(np.arange(1, phase.size), phase[1:] - targets[1:], 1)
    return float(offset), float(drift)


def held_levels(phase, charge, pattern):
    """Zero and slope of the charge per cycle against the phase, from a path that holds two phase levels.

    pattern gives each cycle's level (+1 or -1), and each level lasts several cycles. Part of a cycle's
    charge arrives in later cycles, so only the last cycle of each level is read, and the change of its
    charge from the cycle before says how far it still was from settling.
    """
    phase, charge = _series(phase, charge)
    pattern = np.asarray(pattern)
    if pattern.shape != phase.shape:
        raise ValueError("one level is needed for each cycle")
    read = {}
    for level in (1, -1):
        cycles = np.flatnonzero(pattern == level)
        if cycles.size < 2 or np.any(np.diff(cycles) != 1):
            raise ValueError(f"level {level:+d} must hold for at least two cycles in a row")
        read[level] = cycles[-1]
    high, low = read[1], read[-1]
    if not phase[high] - phase[low] > 0:
        raise ValueError("the high level's phase is not above the low level's")
    gain = (charge[high] - charge[low]) / (phase[high] - phase[low])
    if not gain > 0:
        raise ValueError("the charge does not rise with the phase")
    settling = max(abs(charge[cycle] - charge[cycle - 1]) for cycle in read.values())
    return {"zero": float(phase[low] - charge[low] / gain), "gain": float(gain), "settling": float(settling),
            "phases": (float(phase[low]), float(phase[high]))}


def read_raw(path):
    """Names and values of an ngspice binary raw file of real vectors, one row for each time point."""
    data = open(path, "rb").read()
    marker = b"Binary:\n"
    if marker not in data:
        raise ValueError(f"{path}: not a binary raw file")
    at = data.index(marker)
    lines = data[:at].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: garbled raw header") from error
    if any("complex" in line for line in lines if line.startswith("Flags:")):
        raise ValueError(f"{path}: complex vectors")
    body = data[at + len(marker):]
    if len(body) < 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype=np.float64, count=count * points).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not a number")
    return names, values


def state_at(names, values, time, keep):
    """Node voltages at the last time point not after time, for the nodes whose names keep accepts, and
    that point's time."""
    if not names or names[0] != "time":
        raise ValueError("the first vector must be time")
    times = values[:, 0]
    if np.any(np.diff(times) <= 0):
        raise ValueError("time must increase")
    index = int(np.searchsorted(times, time, side="right")) - 1
    if index < 0:
        raise ValueError(f"no time point at or before {time:.4g} s")
    state = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")") and keep(name[2:-1]):
            state[name[2:-1]] = float(values[index, column])
    if not state:
        raise ValueError("no node kept")
    return state, float(times[index])


def mismatch_sample(environment):
    """True when signoff runs the bench as a mismatch sample, which it marks with a seed of 1 or more."""
    seed = environment.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return False
    if not seed.isdigit() or int(seed) < 1:
        raise ValueError(f"SIGNOFF_SEED is '{seed}', not a seed of 1 or more")
    return True


def control_step(control, frequency, target, gain):
    """Control voltage that moves a ring from frequency to target at a tuning gain in Hz/V."""
    for value in (control, frequency, target, gain):
        if not math.isfinite(value):
            raise ValueError("a control step input is not a number")
    if gain <= 0 or frequency <= 0 or target <= 0:
        raise ValueError("gain and frequencies must be positive")
    return control + (target - frequency) / gain


def middle_gain(gains):
    """Charge gain midway between the two ends of the control range, from the gain at each end."""
    gains = list(gains)
    if len(gains) != 2:
        raise ValueError(f"{len(gains)} charge gains, expected one at each end")
    if not all(math.isfinite(gain) and gain > 0 for gain in gains):
        raise ValueError("a charge gain is not a positive number")
    return (gains[0] + gains[1]) / 2
