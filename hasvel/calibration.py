"""Cold lock, ramp error, loss of lock and trim reach from per-cycle traces of the logic around the model."""

import math

SETTLE_BAND = 50e-12  # phase error band that ends a cold lock, s


def _numbers(name, values):
    values = list(values)
    if not values:
        raise ValueError(f"{name}: empty trace")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}[{index}]: {value!r} is not a finite number")
    return values


def _flags(name, values, length):
    values = list(values)
    if len(values) != length:
        raise ValueError(f"{name}: {len(values)} samples against {length}")
    for index, value in enumerate(values):
        if value not in (0, 1, True, False):
            raise ValueError(f"{name}[{index}]: {value!r} is not a flag")
    return [bool(value) for value in values]


def cold_lock_time(times, phase_error, slips, locked, band=SETTLE_BAND):
    """Time from reset release to the later of the last rise of the lock status and the last exit of the
    phase error from +-band, a slip counting as outside. times[k] is the k-th sampling edge after release.
    A trace that ends unlocked or outside the band gives infinity."""
    times = _numbers("times", times)
    phase_error = _numbers("phase_error", phase_error)
    if len(phase_error) != len(times):
        raise ValueError(f"phase_error: {len(phase_error)} samples against {len(times)}")
    slips = _flags("slips", slips, len(times))
    locked = _flags("locked", locked, len(times))
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times: not increasing")
    if band <= 0:
        raise ValueError("band: must be positive")

    if not locked[-1]:
        return math.inf
    lock_index = len(locked) - 1
    while lock_index > 0 and locked[lock_index - 1]:
        lock_index -= 1

    outside = [index for index, (error, slip) in enumerate(zip(phase_error, slips)) if slip or abs(error) > band]
    if outside and outside[-1] == len(times) - 1:
        return math.inf
    settle_time = times[outside[-1] + 1] if outside else times[0]
    return max(times[lock_index], settle_time)


def ramp_error(phase_error, slips, period):
    """Largest absolute phase error, a slip counting as one full output period."""
    phase_error = _numbers("phase_error", phase_error)
    slips = _flags("slips", slips, len(phase_error))
    if not (isinstance(period, (int, float)) and math.isfinite(period) and period > 0):
        raise ValueError(f"period: {period!r} is not a positive time")
    return max(max(period, abs(error)) if slip else abs(error) for error, slip in zip(phase_error, slips))


def loss_of_lock_count(lost, slips):
    """Assertions of the logic's loss of lock (rising edges of its one-cycle flag) and slips, together."""
    lost = list(lost)
    if not lost:
        raise ValueError("lost: empty trace")
    lost = _flags("lost", lost, len(lost))
    slips = _flags("slips", slips, len(lost))
    rises = sum(1 for before, now in zip([False, *lost], lost) if now and not before)
    return rises + sum(slips)


def trim_reach(target, mid, slow_end, fast_end, resolution):
    """Trim range in the direction the ring must move over the move it needs, as fractions of frequency.
    mid, slow_end and fast_end are the ring's frequencies at the far temperature with the start band, the
    control voltage at the window centre and the trim at mid code, at the code that slows the ring most and at
    the one that speeds it most. A need below one step of resolution (a fraction) is taken as one step."""
    values = _numbers("frequencies", (target, mid, slow_end, fast_end, resolution))
    if min(values) <= 0:
        raise ValueError("frequencies and resolution must be positive")
    if not slow_end < mid < fast_end:
        raise ValueError(f"trim does not move the ring monotonically: {slow_end:.6g}, {mid:.6g}, {fast_end:.6g} Hz")

    need = target / mid - 1
    if abs(need) < resolution:
        need = math.copysign(resolution, need)
    available = fast_end / mid - 1 if need > 0 else slow_end / mid - 1
    return available / need


def helper_pulse_count(cycles):
    """Current segments that the helper pump drove, summed over the cycles. Each cycle is a sequence of
    (start, end, amps) segments, and a pulse that runs over a cycle boundary counts once in each cycle."""
    cycles = list(cycles)
    if not cycles:
        raise ValueError("helper segments: empty trace")
    count = 0
    for index, segments in enumerate(cycles):
        if isinstance(segments, (str, bytes)) or not hasattr(segments, "__len__"):
            raise ValueError(f"helper segments[{index}]: {segments!r} is not a list of segments")
        for segment in segments:
            if isinstance(segment, (str, bytes)) or not hasattr(segment, "__len__") or len(segment) != 3:
                raise ValueError(f"helper segments[{index}]: {segment!r} is not (start, end, amps)")
            start, end, amps = _numbers(f"helper segments[{index}]", segment)
            if not start < end:
                raise ValueError(f"helper segments[{index}]: ends at {end!r} before it starts at {start!r}")
            if amps == 0:
                raise ValueError(f"helper segments[{index}]: no current")
            count += 1
    return count
