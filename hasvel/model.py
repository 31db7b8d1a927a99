"""Sampled loop model of Hasvel, one step a reference cycle, with every figure from block benches at one corner."""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

F_REF = 50e6
T_REF = 1 / F_REF
N_BASE = 12  # N = 12 + nsel
TRACK, CENTRE, ENDS = 0, 1, 2


class ModelError(ValueError):
    pass


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float

    # ring, one row per measured (temperature, band), trim at mid code
    ring_temperatures: tuple[float, ...]
    ring_bands: tuple[int, ...]
    ring_controls: tuple[tuple[float, ...], ...]  # vctrl of each point, V
    ring_frequencies: tuple[tuple[float, ...], ...]  # Hz
    trim_codes: tuple[int, ...]
    trim_voltages: tuple[float, ...]  # vtrim at each code, V
    trim_factors: tuple[float, ...]  # ring frequency over its mid-code value, at each code
    trim_tau: float  # slow low-pass, s
    kick: float  # ring delay added at each sampling edge, s
    pull: float  # share of the phase error the sampler alone pulls in each cycle

    # detector: charge into vctrl per held sample against the phase error, by temperature and nsel
    detector_temperatures: tuple[float, ...]
    detector_frequencies: tuple[float, ...]  # ring frequency at which each row's phases were taken, Hz
    detector_phases: tuple[tuple[float, ...], ...]  # s, positive when the ring lags
    detector_charges: tuple[tuple[tuple[float, ...], ...], ...]  # C
    pump_shares: tuple[float, ...]  # of a sample's charge, in its own cycle and the two after
    pump_start: float  # from the sampling edge, s
    pump_width: float  # s

    # filter
    resistance: float  # Ohm
    c1: float  # F, zero node
    c2: float  # F, vctrl
    preset_voltage: float  # V
    preset_tau: float  # s

    # helper
    divider_top: float  # highest ring frequency the divider counts correctly, Hz
    divider_overrun: float  # divided edges per N ring periods beyond the top count
    divider_delay: float  # s
    dead_zone_up: float  # s
    dead_zone_dn: float  # s
    helper_up: float  # A
    helper_dn: float  # A

    # flags
    slip_lag: tuple[float, ...]  # phase_hi trip by nsel, s
    slip_lead: tuple[float, ...]  # phase_lo trip by nsel, s (positive, ring leading)
    window_high: tuple[float, ...]  # win_hi threshold by wsel, V
    window_low: tuple[float, ...]  # win_lo threshold by wsel, V

    sources: dict = field(default_factory=dict, compare=False)  # bench run of each group

    def __post_init__(self):
        check(self)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        raw = json.loads(text)
        names = {item.name for item in fields(cls)}
        if set(raw) != names:
            raise ModelError(f"parameters differ in fields: {sorted(set(raw) ^ names)}")
        return cls(**{name: _tuples(value) if name != "sources" else value for name, value in raw.items()})


def _tuples(value):
    return tuple(_tuples(item) for item in value) if isinstance(value, list) else value


def _finite(name, value):
    if isinstance(value, tuple):
        for item in value:
            _finite(name, item)
    elif not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"parameter {name} is not a finite number: {value!r}")


def check(parameters):
    """Refuse parameters that a garbled or missing figure would leave behind."""
    for item in fields(parameters):
        if item.name not in ("corner", "sources"):
            _finite(item.name, getattr(parameters, item.name))
    p = parameters
    rows = len(p.ring_temperatures)
    if rows == 0 or not rows == len(p.ring_bands) == len(p.ring_controls) == len(p.ring_frequencies):
        raise ModelError("ring table rows do not line up")
    for controls, frequencies in zip(p.ring_controls, p.ring_frequencies):
        if len(controls) != len(frequencies) or not controls or min(frequencies) <= 0:
            raise ModelError("a ring row needs as many positive frequencies as control voltages")
        if any(np.diff(controls) <= 0):
            raise ModelError("ring control voltages must rise")
    if not len(p.trim_codes) == len(p.trim_voltages) == len(p.trim_factors) >= 2 or any(np.diff(p.trim_codes) <= 0):
        raise ModelError("trim table needs two or more rising codes with a voltage and factor each")
    rows = len(p.detector_temperatures)
    if rows == 0 or not rows == len(p.detector_frequencies) == len(p.detector_phases) == len(p.detector_charges):
        raise ModelError("detector table rows do not line up")
    for phases, charges in zip(p.detector_phases, p.detector_charges):
        if len(charges) != 4 or any(len(row) != len(phases) for row in charges):
            raise ModelError("detector table needs one charge row per nsel, each as long as its phases")
        if len(phases) < 3 or any(np.diff(phases) <= 0):
            raise ModelError("detector phases must rise, three or more")
    if len(p.pump_shares) != 3 or abs(sum(p.pump_shares) - 1) > 1e-6:
        raise ModelError("pump shares must be three and add up to one")
    if len(p.slip_lag) != 4 or len(p.slip_lead) != 4 or len(p.window_high) != 4 or len(p.window_low) != 4:
        raise ModelError("slip trips and window thresholds need one entry per nsel or wsel")
    for name in ("trim_tau", "pump_width", "resistance", "c1", "c2", "preset_tau",
                 "divider_top", "helper_up", "helper_dn", "vdd"):
        if getattr(p, name) <= 0:
            raise ModelError(f"parameter {name} must be positive")
    if p.pump_start < 0 or p.pump_start + p.pump_width > T_REF or p.divider_overrun < 0:
        raise ModelError("pump window must lie inside a reference cycle and the overrun ratio be positive")


# RING

def _quadratic(x, y, at):
    """Value and slope at `at` of the parabola through the three points of x nearest to it."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size == 1:
        return float(y[0]), math.nan
    if x.size == 2:
        slope = (y[1] - y[0]) / (x[1] - x[0])
        return float(y[0] + slope * (at - x[0])), float(slope)
    start = int(np.clip(np.searchsorted(x, at) - 2, 0, x.size - 3))
    if at - x[start] > x[start + 2] - at and start + 3 < x.size:
        start += 1
    a, b, c = np.polyfit(x[start:start + 3] - at, y[start:start + 3], 2)
    return float(c), float(b)


def _band_row(p, temperature, band):
    """Frequency and gain at trim mid for one measured temperature, against vctrl."""
    rows = [index for index, (t, b) in enumerate(zip(p.ring_temperatures, p.ring_bands))
            if t == temperature and b == band]
    return rows[0] if rows else None


def _at_temperature(p, temperature, band, vctrl):
    """Frequency and df/dvctrl of one band at one measured temperature.

    A band measured at 0.9 V alone takes its shape (f over f at its own points) from the nearest band measured
    over the control range. A band not measured at all follows 1/f linear in code between its neighbours,
    because the bank's capacitance is binary.
    """
    bands = sorted({b for t, b in zip(p.ring_temperatures, p.ring_bands) if t == temperature})
    shaped = [b for b in bands if len(p.ring_controls[_band_row(p, temperature, b)]) >= 3]
    if not shaped:
        raise ModelError(f"no band at {temperature} C is measured over the control range")

    def shape(band_code, at):
        nearest = min(shaped, key=lambda b: (abs(b - band_code), b))
        row = _band_row(p, temperature, nearest)
        return _quadratic(p.ring_controls[row], p.ring_frequencies[row], at)

    def measured(band_code):
        row = _band_row(p, temperature, band_code)
        controls, frequencies = p.ring_controls[row], p.ring_frequencies[row]
        if len(controls) >= 3:
            return _quadratic(controls, frequencies, vctrl)
        anchor = controls[len(controls) // 2]
        f_anchor = frequencies[len(controls) // 2]
        f_shape, slope_shape = shape(band_code, vctrl)
        reference, _ = shape(band_code, anchor)
        scale = f_anchor / reference
        return f_shape * scale, slope_shape * scale

    if band in bands:
        return measured(band)
    below = [b for b in bands if b < band]
    above = [b for b in bands if b > band]
    if not below or not above:
        raise ModelError(f"band {band} lies outside the bands measured at {temperature} C")
    low, high = below[-1], above[0]
    share = (band - low) / (high - low)
    (f_low, k_low), (f_high, k_high) = measured(low), measured(high)
    inverse = (1 - share) / f_low + share / f_high
    frequency = 1 / inverse
    gain = frequency ** 2 * ((1 - share) * k_low / f_low ** 2 + share * k_high / f_high ** 2)
    return frequency, gain


def trim_voltage(p, code):
    if not 0 <= code <= 127:
        raise ModelError(f"trim code {code} outside 0 to 127")
    return float(np.interp(code, p.trim_codes, p.trim_voltages))


def trim_factor(p, vtrim):
    order = np.argsort(p.trim_voltages)
    return float(np.interp(vtrim, np.asarray(p.trim_voltages)[order], np.asarray(p.trim_factors)[order]))


def ring(p, band, vtrim, vctrl, temperature):
    """Ring frequency (Hz) and tuning gain (Hz/V), interpolated in temperature between measured ends."""
    measured = sorted(set(p.ring_temperatures))
    if len(measured) == 1 or temperature <= measured[0]:
        pair, share = (measured[0], measured[0]), 0.0
    elif temperature >= measured[-1]:
        pair, share = (measured[-1], measured[-1]), 0.0
    else:
        upper = int(np.searchsorted(measured, temperature))
        pair = (measured[upper - 1], measured[upper])
        share = (temperature - pair[0]) / (pair[1] - pair[0])
    (f0, k0), (f1, k1) = (_at_temperature(p, t, band, vctrl) for t in pair)
    factor = trim_factor(p, vtrim)
    return factor * ((1 - share) * f0 + share * f1), factor * ((1 - share) * k0 + share * k1)


# DETECTOR

def _detector_row(p, row, nsel, phase_error, frequency):
    phase = phase_error * frequency / p.detector_frequencies[row]
    phases = p.detector_phases[row]
    return float(np.interp(min(max(phase, phases[0]), phases[-1]), phases, p.detector_charges[row][nsel]))


def detector_charge(p, nsel, phase_error, frequency, temperature):
    """Pump charge for one held sample (C). Phases scale with the ring period away from the fitted frequency."""
    temperatures = p.detector_temperatures
    if len(temperatures) == 1 or temperature <= min(temperatures):
        return _detector_row(p, int(np.argmin(temperatures)), nsel, phase_error, frequency)
    if temperature >= max(temperatures):
        return _detector_row(p, int(np.argmax(temperatures)), nsel, phase_error, frequency)
    order = np.argsort(temperatures)
    ordered = np.asarray(temperatures)[order]
    upper = int(np.searchsorted(ordered, temperature))
    low, high = int(order[upper - 1]), int(order[upper])
    share = (temperature - temperatures[low]) / (temperatures[high] - temperatures[low])
    return ((1 - share) * _detector_row(p, low, nsel, phase_error, frequency)
            + share * _detector_row(p, high, nsel, phase_error, frequency))


# FILTER

def filter_step(p, vctrl, zero, current, duration):
    """Exact R, C1, C2 update for a constant current into vctrl. Returns vctrl, zero and the integral of vctrl.

    The total charge rises linearly and the difference vctrl - zero relaxes with R times C1 in series with C2.
    """
    total = p.c1 + p.c2
    tau = p.resistance * p.c1 * p.c2 / total
    mean = (p.c1 * zero + p.c2 * vctrl) / total
    difference = vctrl - zero
    settled = current * tau / p.c2
    decay = math.exp(-duration / tau)
    new_mean = mean + current * duration / total
    new_difference = settled + (difference - settled) * decay
    area = (mean * duration + current * duration ** 2 / (2 * total)
            + p.c1 / total * (settled * duration + (difference - settled) * tau * (1 - decay)))
    return new_mean + p.c1 / total * new_difference, new_mean - p.c2 / total * new_difference, area


def preset_step(p, vctrl, zero, duration):
    """Both filter nodes pulled towards the preset voltage by the follower."""
    decay = math.exp(-duration / p.preset_tau)
    target = p.preset_voltage
    area = target * duration + (vctrl - target) * p.preset_tau * (1 - decay)
    return target + (vctrl - target) * decay, target + (zero - target) * decay, area


# CONTROLS, OBSERVATION, STATE

@dataclass
class Controls:
    band: int
    trim: int
    nsel: int
    wsel: int
    fll_en: bool
    sspd_en: bool
    dz_en: bool
    preset: bool
    trim_fast: bool
    temperature: float


@dataclass
class Observation:
    phase_error: float  # s, positive when the ring lags
    ring_periods: int
    slip: bool
    phase_hi: bool
    phase_lo: bool
    win_hi: bool
    win_lo: bool
    vctrl: float
    frequency: float


@dataclass(frozen=True)
class State:
    turn: float  # ring phase at the sampling edge, in periods, 0 to 1; a rising crossing at 0
    vctrl: float
    zero: float
    vtrim: float
    divider: float  # ring periods counted since the last divided edge
    pfd: int  # +1 up pulse standing, -1 dn pulse standing, 0 idle
    pfd_since: float  # start of the standing pulse, s before the cycle's reference edge
    sample: float  # phase error held at the last sampling edge, s
    earlier: tuple[float, float] = (0.0, 0.0)  # the last two samples' charges, C


def _aligned(turn, n):
    """Divider count that puts the divided edge on the ring crossing nearest the sampling edge."""
    return (turn - round(turn)) % n


def phase_error(turn, frequency):
    """Time from the sampling edge to the nearest rising crossing, positive when the ring lags."""
    return (round(turn) - turn) / frequency


# HELPER

def pfd_pulses(p, controls, state, frequency):
    """Divided edges in one cycle and the PFD pulses they make, as (sign, start, end) in s from the reference edge.

    A pulse still standing at the cycle's end is cut there and carried over.
    """
    if frequency <= p.divider_top:
        counted = frequency
    else:
        counted = frequency * p.divider_overrun
    n = N_BASE + controls.nsel
    edges = []
    if counted > 0:
        # An edge counted just before the reference edge can still leave the divider after it.
        edges = [(k * n - state.divider) / counted + p.divider_delay for k in range(int(T_REF * counted / n) + 3)]
        edges = [edge for edge in edges if 0 <= edge < T_REF]
    divider = (state.divider + counted * T_REF) % n if counted > 0 else state.divider

    pulses = []
    mode, since = state.pfd, -state.pfd_since
    events = sorted([(0.0, +1)] + [(edge, -1) for edge in edges])
    for time, kind in events:
        if mode == 0:
            mode, since = kind, time
        elif mode != kind:
            pulses.append((mode, since, time))
            mode = 0
    if mode != 0:
        pulses.append((mode, since, T_REF))
    carried = (mode, T_REF - since if mode else 0.0)
    return pulses, divider, carried


def helper_current(p, controls, pulses):
    """Pump current segments (start, end, amps) and whether any pulse outlasted its dead-zone copy."""
    segments = []
    slip = False
    for sign, start, end in pulses:
        dead = p.dead_zone_up if sign > 0 else p.dead_zone_dn
        if end - start > dead and start < T_REF / 2:
            slip = True
        begin = start + dead if controls.dz_en else start
        begin = max(begin, 0.0)
        if controls.fll_en and end > begin:
            segments.append((begin, end, p.helper_up if sign > 0 else -p.helper_dn))
    return segments, slip


# ONE CYCLE

def advance(p, controls, state, offset=0.0):
    """One reference cycle from a sampling edge to the next. Returns the new state and what the logic sees."""
    if not 0 <= controls.nsel <= 3 or not 0 <= controls.wsel <= 3 or not 0 <= controls.band <= 15:
        raise ModelError(f"control out of range: {controls}")
    f_start, gain = ring(p, controls.band, state.vtrim, state.vctrl, controls.temperature)
    f_start *= 1 + offset
    gain *= 1 + offset

    # sampler: the held phase and its kick on the ring
    held = phase_error(state.turn, f_start)
    kicked = held + p.kick - p.pull * held
    turn = state.turn + (held - kicked) * f_start

    # pump currents through the cycle
    # A sample's charge spreads over its own cycle and the two after, as the pump's mirrors settle.
    charge = detector_charge(p, controls.nsel, held, f_start, controls.temperature) if controls.sspd_en else 0.0
    share0, share1, share2 = p.pump_shares
    delivered = share0 * charge + share1 * state.earlier[0] + share2 * state.earlier[1]
    segments = []
    if delivered:
        segments.append((p.pump_start, p.pump_start + p.pump_width, delivered / p.pump_width))
    pulses, divider, (pfd, pfd_since) = pfd_pulses(p, controls, state, f_start)
    helper, slip = helper_current(p, controls, pulses)
    segments += helper

    # filter, exactly between current changes
    times = sorted({0.0, T_REF, *[t for s in segments for t in s[:2] if 0 < t < T_REF]})
    vctrl, zero, area = state.vctrl, state.zero, 0.0
    for start, end in zip(times, times[1:]):
        if controls.preset:
            vctrl, zero, piece = preset_step(p, vctrl, zero, end - start)
        else:
            current = sum(amps for begin, stop, amps in segments if begin <= start and end <= stop)
            vctrl, zero, piece = filter_step(p, vctrl, zero, current, end - start)
        area += piece

    # trim low-pass
    target = trim_voltage(p, controls.trim)
    vtrim = target if controls.trim_fast else target + (state.vtrim - target) * math.exp(-T_REF / p.trim_tau)

    # ring phase over the cycle, linear in vctrl about its start
    advance_turns = f_start * T_REF + gain * (area - state.vctrl * T_REF)
    periods = math.floor(turn + advance_turns)
    turn = (turn + advance_turns) % 1.0

    f_end, _ = ring(p, controls.band, vtrim, vctrl, controls.temperature)
    f_end *= 1 + offset
    new = State(turn=turn, vctrl=vctrl, zero=zero, vtrim=vtrim, divider=divider, pfd=pfd,
                pfd_since=pfd_since, sample=held, earlier=(charge, state.earlier[0]))
    seen = Observation(
        phase_error=phase_error(turn, f_end),
        ring_periods=periods,
        slip=slip,
        phase_hi=held > p.slip_lag[controls.nsel],
        phase_lo=held < -p.slip_lead[controls.nsel],
        win_hi=vctrl > p.window_high[controls.wsel],
        win_lo=vctrl < p.window_low[controls.wsel],
        vctrl=vctrl,
        frequency=f_end,
    )
    return new, seen


class Loop:
    def __init__(self, parameters: Parameters, controls: Controls, vctrl: float, phase_error: float = 0.0,
                 frequency_error: float = 0.0):
        """The loop at a sampling edge, filter settled at vctrl and the trim at its code.

        frequency_error is a fractional offset of the ring from its measured tables, held for the whole run.
        """
        self.parameters = parameters
        self.offset = frequency_error
        vtrim = trim_voltage(parameters, controls.trim)
        frequency, _ = ring(parameters, controls.band, vtrim, vctrl, controls.temperature)
        frequency *= 1 + frequency_error
        turn = (-phase_error * frequency) % 1.0
        self.state = State(turn=turn, vctrl=vctrl, zero=vctrl, vtrim=vtrim,
                           divider=_aligned(turn, N_BASE + controls.nsel), pfd=0, pfd_since=0.0, sample=phase_error)

    def cycle(self, controls: Controls) -> Observation:
        """Run one reference cycle and return what the logic sees at its next rising edge.

        Order within the cycle: the sampler holds the ring's phase at the sampling edge and kicks it, the
        detector pump (if sspd_en) puts that sample's charge into vctrl during the hold, the PFD compares the
        reference edge with the divided edges and the helper pump (if fll_en) acts on what outlasts the dead
        zone (if dz_en), the filter integrates both exactly (or follows the preset), the trim moves through
        its low-pass (bypassed by trim_fast) and the ring advances to the next sampling edge. The slip
        comparators' flags belong to the sample at the cycle's start and the PFD slip flag to its pulses,
        both registered on the falling reference edge. The window flags compare vctrl at the cycle's end.
        """
        self.state, seen = advance(self.parameters, controls, self.state, self.offset)
        return seen


# LOOP RESPONSE

def pump_null(p, nsel, target, temperature):
    """Phase error at which the pump's charge rises through zero, nearest zero phase."""
    period = 1 / target
    grid = np.linspace(-period / 2, period / 2, 721)
    charges = np.array([detector_charge(p, nsel, phase, target, temperature) for phase in grid])
    rising = np.where((charges[:-1] < 0) & (charges[1:] >= 0))[0]
    if rising.size == 0:
        raise ModelError(f"the detector's charge at nsel {nsel} never rises through zero")
    k = rising[np.argmin(np.abs(grid[rising]))]
    low, high = grid[k], grid[k + 1]
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if detector_charge(p, nsel, middle, target, temperature) < 0 else (low, middle)
    null = (low + high) / 2
    return null


def operating_point(p, band, nsel, temperature, trim=64):
    """vctrl that puts N ring periods in a reference cycle, and the phase where the pump's charge is zero."""
    n = N_BASE + nsel
    target = n * F_REF
    vtrim = trim_voltage(p, trim)
    low, high = 0.0, p.vdd
    f_low, _ = ring(p, band, vtrim, low, temperature)
    f_high, _ = ring(p, band, vtrim, high, temperature)
    if not f_low <= target <= f_high:
        raise ModelError(f"band {band} does not reach {target / 1e6:.0f} MHz at {temperature} C")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ring(p, band, vtrim, middle, temperature)[0] < target else (low, middle)
    vctrl = (low + high) / 2

    null = pump_null(p, nsel, target, temperature)
    return vctrl, null


def charge_gain(p, nsel, temperature):
    """Slope of the pump's charge against phase error at its null, C per s of phase."""
    target = (N_BASE + nsel) * F_REF
    null = pump_null(p, nsel, target, temperature)
    step = 0.5e-12
    return (detector_charge(p, nsel, null + step, target, temperature)
            - detector_charge(p, nsel, null - step, target, temperature)) / (2 * step)


def locked_controls(band, nsel, temperature, trim=64, helper=True):
    return Controls(band=band, trim=trim, nsel=nsel, wsel=TRACK, fll_en=helper, sspd_en=True, dz_en=True,
                    preset=False, trim_fast=False, temperature=temperature)


def jacobian(p, controls, vctrl, null, steps=(0.02e-12, 0.02e-3, 0.02e-3, 0.002e-15, 0.002e-15)):
    """One-cycle map of (phase error, vctrl, zero, last two charges) about lock, by central differences of the
    model itself."""
    frequency, _ = ring(p, controls.band, trim_voltage(p, controls.trim), vctrl, controls.temperature)

    def state_of(error, v, z, first, second):
        turn = (-error * frequency) % 1.0
        return State(turn=turn, vctrl=v, zero=z, vtrim=trim_voltage(p, controls.trim),
                     divider=_aligned(turn, N_BASE + controls.nsel), pfd=0, pfd_since=0.0, sample=error,
                     earlier=(first, second))

    def step(vector):
        new, _ = advance(p, controls, state_of(*vector))
        # The new phase error is read against the frequency at the cycle's start, as state_of sets it up.
        return np.array([phase_error(new.turn, frequency), new.vctrl, new.zero, *new.earlier])

    base = np.array([null, vctrl, vctrl, 0.0, 0.0])
    size = len(base)
    matrix = np.zeros((size, size))
    for column, delta_size in enumerate(steps):
        delta = np.zeros(size)
        delta[column] = delta_size
        matrix[:, column] = (step(base + delta) - step(base - delta)) / (2 * delta_size)
    return matrix


def closed_loop(matrix, frequencies):
    """Output phase over reference phase at each frequency (Hz), from the one-cycle map."""
    size = matrix.shape[0]
    b = np.zeros(size)
    b[0] = -1.0
    response = []
    for frequency in frequencies:
        z = np.exp(2j * np.pi * frequency * T_REF)
        x = np.linalg.solve(z * np.eye(size) - matrix, b * (z - 1))
        response.append(1 + x[0])
    return np.array(response)


def bandwidth_and_peaking(matrix, points=4000):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop up to half the reference.

    An unstable map still gives both from its transfer function, so that a loop that rings apart is judged
    by the rows rather than stopping the bench. stable() says which it is.
    """
    frequencies = np.geomspace(1e3, F_REF / 2, points)
    gain = 20 * np.log10(np.abs(closed_loop(matrix, frequencies)))
    below = np.where(gain < -3)[0]
    if below.size == 0:
        raise ModelError("the closed loop never falls 3 dB below its DC gain")
    first = below[0]
    x0, x1 = np.log(frequencies[first - 1]), np.log(frequencies[first])
    y0, y1 = gain[first - 1], gain[first]
    bandwidth = float(np.exp(x0 + (-3 - y0) * (x1 - x0) / (y1 - y0)))
    return bandwidth, float(max(gain.max(), 0.0))


def stable(matrix):
    return bool(np.max(np.abs(np.linalg.eigvals(matrix))) < 1)


def slow_pole(matrix):
    """Slowest eigenvalue of the one-cycle map, as a time constant in s."""
    radius = float(np.max(np.abs(np.linalg.eigvals(matrix))))
    return -T_REF / math.log(radius) if radius < 1 else math.inf


def response(p, band, nsel, temperature, trim=64):
    """Bandwidth (Hz), peaking (dB) and the one-cycle map of the loop locked in one band."""
    # The helper is left off, because in lock its pulses stay inside the dead zone and add nothing.
    controls = locked_controls(band, nsel, temperature, trim, helper=False)
    vctrl, null = operating_point(p, band, nsel, temperature, trim)
    matrix = jacobian(p, controls, vctrl, null)
    bandwidth, peaking = bandwidth_and_peaking(matrix)
    return bandwidth, peaking, matrix


def settling(p, band, nsel, temperature, step=200e-12, cycles=400, window=20, wander=10e-12, trim=64):
    """Cycles from a phase step until every later 20-cycle stretch stays within `wander` peak to peak."""
    vctrl, null = operating_point(p, band, nsel, temperature, trim)
    controls = locked_controls(band, nsel, temperature, trim)
    loop = Loop(p, controls, vctrl, phase_error=null + step)
    errors = np.array([loop.cycle(controls).phase_error for _ in range(cycles)])
    for start in range(cycles - window + 1):
        tail = errors[start:]
        spans = [np.ptp(tail[k:k + window]) for k in range(tail.size - window + 1)]
        if max(spans) <= wander:
            return start, errors
    raise ModelError(f"the phase step does not settle within {cycles} cycles")


def worst(results, low=1e6, high=3e6):
    """The case whose bandwidth lies nearest or furthest outside the window, and the case with most peaking.

    results are dicts with 'bandwidth' (Hz) and 'peaking' (dB).
    """
    if not results:
        raise ModelError("no loop cases to judge")
    narrowest = min(results, key=lambda case: min(case["bandwidth"] / low, high / case["bandwidth"]))
    return narrowest, max(results, key=lambda case: case["peaking"])


def save(parameters, path):
    Path(path).write_text(parameters.to_json())


def load(path):
    return Parameters.from_json(Path(path).read_text())


__all__ = ["Parameters", "Controls", "Observation", "Loop", "fit", "ModelError", "F_REF", "T_REF"]


def fit(corner: str, folder: Path, temperatures: tuple[float, ...] | None = None, jobs: int = 2) -> Parameters:
    """Run the block benches at the corner and return the model's parameters."""
    from hasvel import fit as benches
    return benches.fit(corner, folder, temperatures, jobs)
