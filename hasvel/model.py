"""Sampled loop model of Hasvel, one step a reference cycle, with every figure from block benches at one corner."""

import json
import math
import weakref
from bisect import bisect_left, bisect_right
from dataclasses import asdict, dataclass, field, fields, replace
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
    bypass_resistance: float  # Ohm, resistor and switch across R while fll_en is high
    bypass_charge: float  # C, into the filter as the bypass switch opens
    filter_leakage: float  # A, into the filter at rest from its own devices, preset and bypass off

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
        # numpy scalars from the fit are stored as plain numbers, which the cycle and the simulator's bus take
        for item in fields(self):
            if item.name not in ("corner", "sources"):
                object.__setattr__(self, item.name, _plain(getattr(self, item.name)))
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


def _plain(value):
    if isinstance(value, (tuple, list, np.ndarray)):
        return tuple(_plain(item) for item in value)
    if isinstance(value, np.generic):
        return value.item()
    return value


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
    for name in ("trim_tau", "pump_width", "resistance", "c1", "c2", "preset_tau", "bypass_resistance",
                 "divider_top", "helper_up", "helper_dn", "vdd"):
        if getattr(p, name) <= 0:
            raise ModelError(f"parameter {name} must be positive")
    if p.pump_start < 0 or p.pump_start + p.pump_width > T_REF or p.divider_overrun < 0:
        raise ModelError("pump window must lie inside a reference cycle and the overrun ratio be positive")


# RING

class _Curve:
    """Value and slope of a measured row: the parabola through its first or last three points at the ends, and
    between two inner points the blend of the two parabolas that share them."""

    def __init__(self, x, y):
        self.x = [float(value) for value in x]
        self.windows = []
        for start in range(len(self.x) - 2):
            x0, x1, x2 = self.x[start:start + 3]
            y0, y1, y2 = (float(value) for value in y[start:start + 3])
            self.windows.append((x0, x1, x2, y0 / ((x0 - x1) * (x0 - x2)), y1 / ((x1 - x0) * (x1 - x2)),
                                 y2 / ((x2 - x0) * (x2 - x1))))

    def _window(self, start, at):
        x0, x1, x2, w0, w1, w2 = self.windows[start]
        d0, d1, d2 = at - x0, at - x1, at - x2
        return w0 * d1 * d2 + w1 * d0 * d2 + w2 * d0 * d1, w0 * (d1 + d2) + w1 * (d0 + d2) + w2 * (d0 + d1)

    def __call__(self, at):
        x = self.x
        if len(self.windows) == 1 or at <= x[1]:
            return self._window(0, at)
        if at >= x[-2]:
            return self._window(len(self.windows) - 1, at)
        # Neighbouring parabolas disagree between their shared points, so the two are blended there to keep
        # the curve and its slope free of steps that a locked loop would cycle across.
        j = bisect_left(x, at) - 1
        first, second = self._window(j - 1, at), self._window(j, at)
        share = (at - x[j]) / (x[j + 1] - x[j])
        slope_share = 1 / (x[j + 1] - x[j])
        value = (1 - share) * first[0] + share * second[0]
        slope = (1 - share) * first[1] + share * second[1] + slope_share * (second[0] - first[0])
        return value, slope


def _scaled(curve, scale):
    def evaluate(vctrl):
        frequency, slope = curve(vctrl)
        return frequency * scale, slope * scale
    return evaluate


def _between(low, high, share):
    def evaluate(vctrl):
        (f_low, k_low), (f_high, k_high) = low(vctrl), high(vctrl)
        frequency = 1 / ((1 - share) / f_low + share / f_high)
        return frequency, frequency ** 2 * ((1 - share) * k_low / f_low ** 2 + share * k_high / f_high ** 2)
    return evaluate


def _refused(message):
    def evaluate(vctrl):
        raise ModelError(message)
    return evaluate


def _band_curves(p, temperature):
    """Frequency and df/dvctrl of every band at one measured temperature, as functions of vctrl.

    A band measured at 0.9 V alone takes its shape (f over f at its own points) from the nearest band measured
    over the control range. A band not measured at all follows 1/f linear in code between its neighbours,
    because the bank's capacitance is binary.
    """
    rows = {}
    for index, (t, band) in enumerate(zip(p.ring_temperatures, p.ring_bands)):
        if t == temperature:
            rows.setdefault(band, index)
    shaped = {band: _Curve(p.ring_controls[row], p.ring_frequencies[row]) for band, row in rows.items()
              if len(p.ring_controls[row]) >= 3}
    if not shaped:
        return [_refused(f"no band at {temperature} C is measured over the control range")] * 16

    measured = {}
    for band, row in rows.items():
        if band in shaped:
            measured[band] = shaped[band]
            continue
        controls, frequencies = p.ring_controls[row], p.ring_frequencies[row]
        nearest = shaped[min(shaped, key=lambda b: (abs(b - band), b))]
        scale = frequencies[len(controls) // 2] / nearest(controls[len(controls) // 2])[0]
        measured[band] = _scaled(nearest, scale)

    curves = []
    bands = sorted(measured)
    for band in range(16):
        if band in measured:
            curves.append(measured[band])
            continue
        below = [b for b in bands if b < band]
        above = [b for b in bands if b > band]
        if not below or not above:
            curves.append(_refused(f"band {band} lies outside the bands measured at {temperature} C"))
            continue
        low, high = below[-1], above[0]
        curves.append(_between(measured[low], measured[high], (band - low) / (high - low)))
    return curves


def _interpolate(xp, fp, x):
    """np.interp for one point, clamped at both ends."""
    if x <= xp[0]:
        return fp[0]
    if x >= xp[-1]:
        return fp[-1]
    j = bisect_right(xp, x) - 1
    return (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j]) * (x - xp[j]) + fp[j]


def _null(phases, charges):
    """Phase at which a detector row's charge rises through zero, nearest zero phase; zero if it never does."""
    nulls = [phases[k] - charges[k] * (phases[k + 1] - phases[k]) / (charges[k + 1] - charges[k])
             for k in range(len(phases) - 1) if charges[k] < 0 <= charges[k + 1]]
    return min(nulls, key=abs) if nulls else 0.0


def _remembered(curve):
    """The curve with its last point kept, because a cycle's end and the next cycle's start read the ring at
    the same vctrl."""
    last = [None, None]

    def evaluate(vctrl):
        if vctrl != last[0]:
            last[1] = curve(vctrl)
            last[0] = vctrl
        return last[1]
    return evaluate


class _Tables:
    """Lookup tables of one parameter set, built once so that a cycle does no searching or fitting."""

    def __init__(self, p):
        self.temperatures = sorted(set(p.ring_temperatures))
        self.curves = {t: [_remembered(curve) for curve in _band_curves(p, t)] for t in self.temperatures}
        order = np.argsort(p.trim_voltages)
        self.trim_voltages = [float(v) for v in np.asarray(p.trim_voltages)[order]]
        self.trim_factors = [float(f) for f in np.asarray(p.trim_factors)[order]]
        self.detector_rows = []
        for phases, charges, frequency in zip(p.detector_phases, p.detector_charges, p.detector_frequencies):
            phases = [float(x) for x in phases]
            charges = [[float(q) for q in row] for row in charges]
            self.detector_rows.append((phases, charges, [_null(phases, row) for row in charges], float(frequency)))
        temperatures = list(p.detector_temperatures)
        self.detector_temperatures = temperatures
        self.detector_order = sorted(range(len(temperatures)), key=lambda index: temperatures[index])
        self.coldest = int(np.argmin(temperatures))
        self.hottest = int(np.argmax(temperatures))
        self.trim_codes = ([float(code) for code in p.trim_codes], [float(v) for v in p.trim_voltages])
        self.trim_decay = math.exp(-T_REF / p.trim_tau)
        self.trim_by_code = {}

    def trim_voltage(self, code):
        found = self.trim_by_code.get(code)
        if found is None:
            found = self.trim_by_code[code] = _interpolate(*self.trim_codes, code)
        return found

    def band(self, band, vctrl, temperature):
        measured = self.temperatures
        if len(measured) == 1 or temperature <= measured[0]:
            return self.curves[measured[0]][band](vctrl)
        if temperature >= measured[-1]:
            return self.curves[measured[-1]][band](vctrl)
        upper = bisect_left(measured, temperature)
        low, high = measured[upper - 1], measured[upper]
        share = (temperature - low) / (high - low)
        f0, k0 = self.curves[low][band](vctrl)
        f1, k1 = self.curves[high][band](vctrl)
        return (1 - share) * f0 + share * f1, (1 - share) * k0 + share * k1

    def ring(self, band, vtrim, vctrl, temperature):
        frequency, gain = self.band(band, vctrl, temperature)
        factor = _interpolate(self.trim_voltages, self.trim_factors, vtrim)
        return factor * frequency, factor * gain

    def detector_row(self, row, nsel, phase_error, frequency):
        # The ring's edge scales with its period, but the sampler's own offset, which sets the null, is a
        # delay. The row is therefore stretched about its null, not about zero phase.
        phases, charges, nulls, measured = self.detector_rows[row]
        null = nulls[nsel]
        return _interpolate(phases, charges[nsel], (phase_error - null) * frequency / measured + null)

    def detector(self, nsel, phase_error, frequency, temperature):
        temperatures = self.detector_temperatures
        if len(temperatures) == 1 or temperature <= temperatures[self.coldest]:
            return self.detector_row(self.coldest, nsel, phase_error, frequency)
        if temperature >= temperatures[self.hottest]:
            return self.detector_row(self.hottest, nsel, phase_error, frequency)
        order = self.detector_order
        upper = bisect_left([temperatures[index] for index in order], temperature)
        low, high = order[upper - 1], order[upper]
        share = (temperature - temperatures[low]) / (temperatures[high] - temperatures[low])
        return ((1 - share) * self.detector_row(low, nsel, phase_error, frequency)
                + share * self.detector_row(high, nsel, phase_error, frequency))


_TABLES = {}


def _tables(p):
    # Keyed on the object itself, because hashing a whole parameter set costs more than a cycle.
    found = _TABLES.get(id(p))
    if found is None or found[0]() is not p:
        found = (weakref.ref(p), _Tables(p))
        _TABLES[id(p)] = found
        weakref.finalize(p, _TABLES.pop, id(p), None)
    return found[1]


def trim_voltage(p, code):
    if not 0 <= code <= 127:
        raise ModelError(f"trim code {code} outside 0 to 127")
    return _tables(p).trim_voltage(code)


def trim_factor(p, vtrim):
    tables = _tables(p)
    return _interpolate(tables.trim_voltages, tables.trim_factors, vtrim)


def ring(p, band, vtrim, vctrl, temperature):
    """Ring frequency (Hz) and tuning gain (Hz/V), interpolated in temperature between measured ends."""
    return _tables(p).ring(band, vtrim, vctrl, temperature)


# DETECTOR

def detector_charge(p, nsel, phase_error, frequency, temperature):
    """Pump charge for one held sample (C). Away from the fitted frequency the phases scale with the ring period
    about the null."""
    return _tables(p).detector(nsel, phase_error, frequency, temperature)


# FILTER

def filter_step(p, vctrl, zero, current, duration, bypass=False):
    """Exact R, C1, C2 update for a constant current into vctrl, the filter's own leakage into the zero node and,
    while bypass, the bypass branch across R. Returns vctrl, zero and the integral of vctrl.

    The total charge rises linearly and the difference vctrl - zero relaxes with R times C1 in series with C2.
    """
    total = p.c1 + p.c2
    resistance = (p.resistance * p.bypass_resistance / (p.resistance + p.bypass_resistance) if bypass
                  else p.resistance)
    tau = resistance * p.c1 * p.c2 / total
    mean = (p.c1 * zero + p.c2 * vctrl) / total
    difference = vctrl - zero
    settled = tau * (current / p.c2 - p.filter_leakage / p.c1)
    decay = math.exp(-duration / tau)
    new_mean = mean + (current + p.filter_leakage) * duration / total
    new_difference = settled + (difference - settled) * decay
    area = (mean * duration + (current + p.filter_leakage) * duration ** 2 / (2 * total)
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
    divider: float  # ring periods counted since the last divided edge, at the sampling edge before the kick
    pfd: int  # +1 up pulse standing, -1 dn pulse standing, 0 idle
    pfd_since: float  # start of the standing pulse, s before the cycle's reference edge
    sample: float  # phase error held at the last sampling edge, s
    earlier: tuple[float, float] = (0.0, 0.0)  # the last two samples' charges, C
    pending: bool = False  # the last divided crossing's edge has not left the divider yet
    bypass: bool = False  # the bypass switch across R was closed over the last cycle


def _aligned(turn, n):
    """Divider count that puts the divided edge on the ring crossing nearest the sampling edge."""
    return (turn - round(turn)) % n


def _pending(p, divider, frequency):
    """Whether the edge of the divided crossing `divider` periods before the sampling edge is still to leave."""
    return p.divider_delay - divider / frequency >= 0


def phase_error(turn, frequency):
    """Time from the sampling edge to the nearest rising crossing, positive when the ring lags."""
    return (round(turn) - turn) / frequency


# HELPER

EDGE_PASSES = 4  # filter runs a cycle at most, each with the divided edges of the one before
EDGE_TOLERANCE = 1e-15  # s


def divider_share(p, frequency):
    """Share of the ring's periods that the divider counts, one up to its measured top count."""
    return 1.0 if frequency <= p.divider_top else p.divider_overrun


def pfd_pulses(state, edges):
    """PFD pulses of one cycle as (sign, start, end) in s from the reference edge, and the pulse carried over.

    A pulse still standing at the cycle's end is cut there and carried over.
    """
    pulses = []
    mode, since = state.pfd, -state.pfd_since
    for time, kind in sorted([(0.0, +1)] + [(edge, -1) for edge in edges]):
        if mode == 0:
            mode, since = kind, time
        elif mode != kind:
            pulses.append((mode, since, time))
            mode = 0
    if mode != 0:
        pulses.append((mode, since, T_REF))
    return pulses, (mode, T_REF - since if mode else 0.0)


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


# FILTER THROUGH ONE CYCLE

def integrate(p, preset, vctrl, zero, segments, bypass=False):
    """Both filter nodes through one cycle, exactly between current changes.

    Returns vctrl, zero, the integral of vctrl and the pieces as (start, end, vctrl, zero, integral so far,
    current, bypass), the current None while the preset follower holds the nodes.
    """
    times = sorted({0.0, T_REF, *[t for s in segments for t in s[:2] if 0 < t < T_REF]})
    pieces = []
    area = 0.0
    for start, end in zip(times, times[1:]):
        if preset:
            current = None
            new_vctrl, new_zero, piece = preset_step(p, vctrl, zero, end - start)
        else:
            current = sum(amps for begin, stop, amps in segments if begin <= start and end <= stop)
            new_vctrl, new_zero, piece = filter_step(p, vctrl, zero, current, end - start, bypass)
        pieces.append((start, end, vctrl, zero, area, current, bypass))
        vctrl, zero, area = new_vctrl, new_zero, area + piece
    return vctrl, zero, area, pieces


def area_until(p, pieces, time):
    """Integral of vctrl from the cycle's start to time, with vctrl held at its end value beyond the cycle."""
    for start, end, vctrl, zero, area, current, bypass in pieces:
        if time < end:
            if current is None:
                return area + preset_step(p, vctrl, zero, time - start)[2]
            return area + filter_step(p, vctrl, zero, current, time - start, bypass)[2]
    start, end, vctrl, zero, area, current, bypass = pieces[-1]
    duration = end - start
    vctrl, _, piece = (preset_step(p, vctrl, zero, duration) if current is None
                       else filter_step(p, vctrl, zero, current, duration, bypass))
    return area + piece + vctrl * (time - end)


# ONE CYCLE

def advance(p, controls, state, offset=0.0):
    """One reference cycle from a sampling edge to the next. Returns the new state and what the logic sees."""
    if not 0 <= controls.nsel <= 3 or not 0 <= controls.wsel <= 3 or not 0 <= controls.band <= 15:
        raise ModelError(f"control out of range: {controls}")
    tables = _tables(p)
    if state.bypass and not controls.fll_en:
        # The opening switch puts its channel charge half on each side, through its resistor onto vctrl.
        state = replace(state, vctrl=state.vctrl + p.bypass_charge / (2 * p.c2),
                        zero=state.zero + p.bypass_charge / (2 * p.c1), bypass=False)
    f_start, gain = tables.ring(controls.band, state.vtrim, state.vctrl, controls.temperature)
    f_start *= 1 + offset
    gain *= 1 + offset

    # sampler: the held phase and its kick on the ring
    held = phase_error(state.turn, f_start)
    kicked = held + p.kick - p.pull * held
    shift = (held - kicked) * f_start
    turn = state.turn + shift

    # detector pump
    # A sample's charge spreads over its own cycle and the two after, as the pump's mirrors settle.
    charge = tables.detector(controls.nsel, held, f_start, controls.temperature) if controls.sspd_en else 0.0
    share0, share1, share2 = p.pump_shares
    delivered = share0 * charge + share1 * state.earlier[0] + share2 * state.earlier[1]
    pump = [(p.pump_start, p.pump_start + p.pump_width, delivered / p.pump_width)] if delivered else []

    # divided edges on the ring's own crossings
    # The divider counts the ring's phase, so its k-th crossing is where the phase since the sampling edge
    # reaches k N less the count. The crossings are first placed at the start frequency and then moved by
    # the phase that vctrl adds, from the filter run with the pulses they made, until they stand still.
    n = N_BASE + controls.nsel
    share = divider_share(p, f_start)
    linear = []
    if share > 0:
        linear = [((k * n - state.divider) / share - shift) / f_start
                  for k in range(int(T_REF * f_start * share / n) + 3)]
    crossings = linear
    helper = None
    for _ in range(EDGE_PASSES):
        # Each divided edge leaves in exactly one cycle. The crossing before the sampling edge sends its edge
        # now only if the last cycle did not, and no earlier than the reference edge, because the two cycles'
        # estimates of a crossing at their boundary can differ by a few fs.
        edges = [max(t + p.divider_delay, 0.0) for t in crossings[:1] if state.pending]
        edges += [t + p.divider_delay for t in crossings[1:] if t + p.divider_delay < T_REF]
        pulses, (pfd, pfd_since) = pfd_pulses(state, edges)
        segments, slip = helper_current(p, controls, pulses)
        if segments != helper:
            helper = segments
            vctrl, zero, area, pieces = integrate(p, controls.preset, state.vctrl, state.zero, pump + helper,
                                                  controls.fll_en)
        # Past the cycle's end the integral runs on at the end value, from the total that integrate gave.
        moved = [start - gain * ((area + vctrl * (t - T_REF) if t >= T_REF else area_until(p, pieces, t))
                                 - state.vctrl * t) / f_start if t > 0 else start
                 for start, t in zip(linear, crossings)]
        if all(abs(a - b) < EDGE_TOLERANCE for a, b in zip(moved, crossings)):
            break
        crossings = moved

    # trim low-pass
    target = trim_voltage(p, controls.trim)
    vtrim = target if controls.trim_fast else target + (state.vtrim - target) * tables.trim_decay

    # ring phase over the cycle, linear in vctrl about its start
    # Periods are counted between the rising crossings nearest the two sampling edges, as the logic counts them.
    advance_turns = f_start * T_REF + gain * (area - state.vctrl * T_REF)
    end = turn + advance_turns
    periods = round(end) - round(state.turn)
    turn = end % 1.0
    divider = state.divider
    pending = state.pending
    if share > 0:
        counted = divider + share * (shift + advance_turns)
        last = int(counted // n)
        if last > 0:
            pending = last >= len(crossings) or crossings[last] + p.divider_delay >= T_REF
        elif pending:
            pending = max(crossings[0] + p.divider_delay, 0.0) >= T_REF
        divider = counted % n
    if share == 1:
        # A count that resumes after an overrun takes up the ring's crossings again.
        divider = (divider + (turn - divider + 0.5) % 1.0 - 0.5) % n

    f_end, _ = tables.ring(controls.band, vtrim, vctrl, controls.temperature)
    f_end *= 1 + offset
    new = State(turn=turn, vctrl=vctrl, zero=zero, vtrim=vtrim, divider=divider, pfd=pfd,
                pfd_since=pfd_since, sample=held, earlier=(charge, state.earlier[0]), pending=pending,
                bypass=controls.fll_en)
    seen = Observation(
        phase_error=phase_error(turn, f_end),
        ring_periods=periods,
        slip=slip,
        phase_hi=bool(held > p.slip_lag[controls.nsel]),
        phase_lo=bool(held < -p.slip_lead[controls.nsel]),
        win_hi=bool(vctrl > p.window_high[controls.wsel]),
        win_lo=bool(vctrl < p.window_low[controls.wsel]),
        vctrl=float(vctrl),
        frequency=float(f_end),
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
        turn = float(-phase_error * frequency) % 1.0
        vctrl = float(vctrl)
        divider = _aligned(turn, N_BASE + controls.nsel)
        self.state = State(turn=turn, vctrl=vctrl, zero=vctrl, vtrim=vtrim, divider=divider, pfd=0, pfd_since=0.0,
                           sample=phase_error, pending=_pending(parameters, divider, frequency))

    def cycle(self, controls: Controls) -> Observation:
        """Run one reference cycle and return what the logic sees at its next rising edge.

        Order within the cycle: the sampler holds the ring's phase at the sampling edge and kicks it, the
        detector pump (if sspd_en) puts that sample's charge into vctrl during the hold, the PFD compares the
        reference edge with the divided edges, which fall on the ring's own crossings, and the helper pump (if
        fll_en) acts on what outlasts the dead zone (if dz_en), the filter integrates both exactly (or follows
        the preset), the trim moves through its low-pass (bypassed by trim_fast) and the ring advances to the
        next sampling edge. ring_periods counts the periods between the crossings nearest the two sampling
        edges. The slip comparators' flags belong to the sample at the cycle's start and the PFD slip flag
        to its pulses, both registered on the falling reference edge. The window flags compare vctrl at the
        cycle's end.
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
        divider = _aligned(turn, N_BASE + controls.nsel)
        return State(turn=turn, vctrl=v, zero=z, vtrim=trim_voltage(p, controls.trim), divider=divider, pfd=0,
                     pfd_since=0.0, sample=error, earlier=(first, second),
                     pending=_pending(p, divider, frequency))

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


def settled_from(errors, window=20, wander=5e-12):
    """First cycle from which every later run of `window` cycles wanders less than `wander` peak to peak."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window or not np.all(np.isfinite(errors)):
        raise ModelError(f"settling needs {window} or more finite phase errors")
    spans = np.array([np.ptp(errors[k:k + window]) for k in range(errors.size - window + 1)])
    wide = np.flatnonzero(spans >= wander)
    if wide.size and wide[-1] == spans.size - 1:
        raise ModelError(f"the phase error still wanders {spans[-1] * 1e12:.1f} ps over the last {window} cycles")
    return int(wide[-1] + 1) if wide.size else 0


def settling(p, band, nsel, temperature, step=200e-12, frequency_error=0.0, cycles=200, window=20, wander=5e-12,
             trim=64):
    """Cycles from a phase step at the hand-over, with the ring off its table by frequency_error, until every later
    20-cycle stretch wanders less than `wander` peak to peak."""
    vctrl, null = operating_point(p, band, nsel, temperature, trim)
    controls = locked_controls(band, nsel, temperature, trim, helper=False)
    loop = Loop(p, controls, vctrl, phase_error=null + step, frequency_error=frequency_error)
    errors = np.array([null + step] + [loop.cycle(controls).phase_error for _ in range(cycles)])
    return settled_from(errors, window, wander), errors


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
