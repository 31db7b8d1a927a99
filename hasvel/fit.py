"""Block benches that give the sampled model its parameters at one corner."""

import math
import re
import shutil
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hasvel import measure, model, spice, vco

BENCHES = spice.ROOT / "benches"
CONTROL_GRID = (0.55, 0.9, 1.25)
SEARCH_CONTROL = 0.9
TRIM_CODES = (0, 32, 64, 96, 127)
TRIM_MID = 64
RING_SETTLE = 8e-9
RING_PERIODS = 4
RING_STEPS = 40  # time steps a ring period
RING_RETRIES = 2  # longer runs for a band slower than its guess
START_BAND = 7
BAND_RATIO = 1.08  # frequency ratio of neighbouring bands, for first guesses only


class FitError(RuntimeError):
    pass


# FIGURES

def figure(figures, name, run):
    """One printed figure, which must be there and be a finite number."""
    if name not in figures:
        raise FitError(f"{run}: figure {name} is missing")
    value = figures[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise FitError(f"{run}: figure {name} is not a finite number ({value!r})")
    return value


MEASURED = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)")


def figures_of(output):
    """Echoed figures and .meas results of a run, the last value of a name kept."""
    found = {}
    for line in output.splitlines():
        match = MEASURED.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def waveform(path, run):
    """A wrdata file of a run, with its time and vectors checked."""
    try:
        return measure.read_wrdata(path)
    except ValueError as error:
        raise FitError(f"{run}: {error}") from error


def crossings_of(run, time, signal, level, rising=True, hysteresis=0.0):
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise FitError(f"{run}: a waveform holds a value that is not a finite number")
    try:
        return measure.crossings(time, signal, level, rising=rising, hysteresis=hysteresis)
    except ValueError as error:
        raise FitError(f"{run}: {error}") from error


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# RUN FOLDERS

class Runs:
    """Header, cells and start-up file of the corner, copied into one folder per run, with at most jobs
    ngspice runs at a time."""

    def __init__(self, corner, folder, jobs=1):
        self.corner = corner
        self.folder = Path(folder)
        self.base = spice.prepare(self.folder / "base", corner)
        header = (self.base / "header.spice").read_text()
        if not re.search(r"^\.temp\s", header, re.M):
            raise FitError("the corner header sets no temperature")
        self.header = header
        self.vdd = float(spice.corner(corner)["vdd"])
        self.temperature = float(spice.corner(corner)["temp"])
        self.slots = threading.Semaphore(max(1, jobs))

    def run(self, name, deck, params=None, temperature=None, files=None):
        """Run one of the benches' decks in its own folder; params go to params.spice as .param and
        .csparam lines, files are written beside it."""
        folder = self.folder / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        header = self.header
        if temperature is not None:
            header = re.sub(r"^\.temp\s.*$", f".temp {temperature:g}", header, flags=re.M)
        (folder / "header.spice").write_text(header)
        for shared in ("cells.spice", ".spiceinit"):
            shutil.copyfile(self.base / shared, folder / shared)
        (folder / "params.spice").write_text(params_text(params or {}))
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        with self.slots:
            output = spice.run((BENCHES / deck).read_text(), folder, name)
        return folder, figures_of(output)


def params_text(params):
    lines = []
    for key, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"deck parameter {key} is not a finite number ({value!r})")
        lines += [f".param {key}={value:.12g}", f".csparam {key}={value:.12g}"]
    return "\n".join(lines) + "\n"


# RING

def ring_params(band, vtrim, vctrl, period):
    """Deck parameters of one ring point, with a window for RING_PERIODS periods after settling when the
    ring runs within 20% of period."""
    params = {f"band{bit}": float(level) for bit, level in enumerate(bits(band, 4))}
    params.update(vtrim=vtrim, vctrl=vctrl, run_step=period / RING_STEPS,
                  run_stop=RING_SETTLE + (RING_PERIODS + 1.5) * period * 1.25)
    return params


def ring_control(controls, params):
    """Control section of the ring deck: a transient over the window of params at each control voltage, each
    written to its own waveform file, ring_0.txt on. The first voltage is the deck's vctrl parameter."""
    # Six digits, as ngspice expands a parameter in a control line, because the step's later digits alone
    # moved a point's frequency by 12 ppm.
    step, stop = f"{params['run_step']:.6G}", f"{params['run_stop']:.6G}"
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save outp outn tap_early tap_late"]
    for index, vctrl in enumerate(controls):
        lines += [f"alter vcontrol dc = {vctrl:.12g}"] if index else []
        lines += [f"tran {step} {stop} 0 {step}", f"wrdata ring_{index}.txt v(outp) v(outn) v(tap_early) v(tap_late)"]
    return {"ring_runs.spice": "\n".join(lines + [".endc"]) + "\n"}


def settled_crossings(time, diff, run):
    """Rising zero crossings of the ring's differential output after RING_SETTLE."""
    crossings = crossings_of(run, time, diff, 0.0, rising=True, hysteresis=0.1)
    return crossings[crossings > RING_SETTLE]


def ring_frequency(crossings, run):
    """Frequency from the first RING_PERIODS whole periods after settling."""
    if crossings.size < RING_PERIODS + 1:
        raise FitError(f"{run}: {crossings.size} ring crossings after settling, {RING_PERIODS + 1} needed")
    span = crossings[RING_PERIODS] - crossings[0]
    if not span > 0:
        raise FitError(f"{run}: the ring's crossings do not follow in time")
    return RING_PERIODS / span


class Ring:
    """Ring frequencies at one corner, measured on demand and kept for the fit."""

    def __init__(self, runs, trim_voltages):
        self.runs = runs
        self.trim_voltages = trim_voltages
        self.found = {}  # (temperature, band, trim, vctrl) -> Hz
        self.count = 0
        self.lock = threading.Lock()

    def guess(self, temperature, band, trim=TRIM_MID):
        """A first frequency for the run window: the band's own points, then its nearest measured band at
        this temperature, then at any temperature, at the same trim code."""
        for same_temperature in (True, False):
            known = {}
            for (t, b, code, _), hertz in self.found.items():
                if code == trim and (t == temperature or not same_temperature):
                    known.setdefault(b, []).append(hertz)
            if known:
                nearest = min(known, key=lambda b: abs(b - band))
                return float(np.mean(known[nearest])) * BAND_RATIO ** (nearest - band)
        if trim != TRIM_MID:
            # The lowest trim code runs the ring some 27% slower than the middle one.
            return self.guess(temperature, band) * (0.7 if trim < TRIM_MID else 1.0)
        return 700e6

    def points(self, temperature, band, trim, controls):
        """Ring points of one band and trim code at several control voltages, in one ngspice run over the
        window of the band's guess, which spares a netlist load for each point after the first. Returns each
        point's frequency and waveform file."""
        with self.lock:
            self.count += 1
            name = f"ring_{temperature:g}c_band{band}_trim{trim}_{self.count}"
            period = 1 / self.guess(temperature, band, trim)
        params = ring_params(band, self.trim_voltages[trim], controls[0], period)
        folder, _ = self.runs.run(name, "model_ring.sp", params, temperature, ring_control(controls, params))
        return [self.point(name, folder / f"ring_{index}.txt", temperature, band,
                           dict(params, vctrl=vctrl)) for index, vctrl in enumerate(controls)]

    def point(self, name, path, temperature, band, params):
        """Frequency of one point from its waveform; a band slower than its guess is rerun alone over a longer
        window, RING_RETRIES times."""
        vctrl, run = params["vctrl"], name
        for attempt in range(1 + RING_RETRIES):
            if attempt:
                run = f"{name}_{vctrl:g}v_{attempt}"
                folder, _ = self.runs.run(run, "model_ring.sp", params, temperature, ring_control([vctrl], params))
                path = folder / "ring_0.txt"
            data = waveform(path, run)
            crossings = settled_crossings(data["time"], data["v(outp)"] - data["v(outn)"], run)
            if crossings.size > RING_PERIODS:
                return ring_frequency(crossings, run), path
            window = params["run_stop"] - RING_SETTLE
            if crossings.size >= 2:
                period = float(np.median(np.diff(crossings)))
                params["run_stop"] = RING_SETTLE + max((RING_PERIODS + 1.5) * period * 1.25, 1.5 * window)
                params["run_step"] = period / RING_STEPS
            else:
                params["run_stop"] = RING_SETTLE + 2 * window
        raise FitError(f"{name}: band {band} at {temperature:g} C and {vctrl:g} V gives {crossings.size} ring "
                       f"crossings in {window * 1e9:.1f} ns after settling, so it does not oscillate or runs below "
                       f"{RING_PERIODS / window / 1e6:.0f} MHz")

    def measure(self, temperature, band, controls, trim=TRIM_MID, wave=False):
        wanted = [v for v in controls if (temperature, band, trim, v) not in self.found or wave]
        paths = []
        if wanted:
            for vctrl, (hertz, path) in zip(wanted, self.points(temperature, band, trim, wanted)):
                self.found[temperature, band, trim, vctrl] = hertz
                paths.append(path)
        hertz = [self.found[temperature, band, trim, v] for v in controls]
        return (hertz, paths[0] if paths else None) if wave else hertz

    def frequency(self, temperature, band, vctrl=SEARCH_CONTROL):
        return self.measure(temperature, band, [vctrl])[0]

    def rows(self):
        table = {}
        for (temperature, band, trim, vctrl), hertz in self.found.items():
            if trim == TRIM_MID:
                table.setdefault((temperature, band), {})[vctrl] = hertz
        keys = sorted(table)
        return (tuple(float(key[0]) for key in keys), tuple(key[1] for key in keys),
                tuple(tuple(sorted(table[key])) for key in keys),
                tuple(tuple(table[key][v] for v in sorted(table[key])) for key in keys))


def nearest_band(frequency_of, target, start, bands=16):
    """Band whose frequency is nearest target, walked from start held within the codes."""
    return vco.walk_band(frequency_of, target, min(max(int(start), 0), bands - 1), bands)


def band_guess(known, target, bands=16):
    """Start of the walk for target from frequencies already measured at 0.9 V, by band."""
    if not known:
        return START_BAND
    band, hertz = min(known.items(), key=lambda item: abs(math.log(item[1] / target)))
    return min(max(band + round(math.log(hertz / target) / math.log(BAND_RATIO)), 0), bands - 1)


def search_bands(ring, temperature, targets):
    """Bands the band search can pick for each target: the pair around it at 0.9 V that reach it in range."""
    picked = {}
    for target in sorted(targets):
        known = {b: hz for (t, b, trim, v), hz in ring.found.items()
                 if t == temperature and trim == TRIM_MID and v == SEARCH_CONTROL}
        if not known:
            others = [t for (t, _, _, _) in ring.found if t != temperature]
            if others:
                nearest = min(others, key=lambda t: abs(t - temperature))
                known = {b: hz for (t, b, trim, v), hz in ring.found.items()
                         if t == nearest and trim == TRIM_MID and v == SEARCH_CONTROL}
        start = band_guess(known, target)
        nearest = nearest_band(lambda band: ring.frequency(temperature, band), target, start)
        pair = sorted({nearest, nearest + (1 if ring.frequency(temperature, nearest) > target else -1)})
        picked[target] = [band for band in pair if 0 <= band <= 15]
    return picked


# TRIM

def trim_figures(figures, run):
    voltages = {code: figure(figures, f"code{code}_v", run) for code in TRIM_CODES}
    levels = [voltages[code] for code in TRIM_CODES]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise FitError(f"{run}: the DAC's level does not rise with the code: {levels}")
    tau = figure(figures, "tau_us", run) * 1e-6
    if not tau > 0:
        raise FitError(f"{run}: the low-pass time constant is not positive")
    return voltages, tau


# PUMP AGAINST HELD VOLTAGE

# The tap source's edge is placed against the sampling edge that the common-mode run found. The flip-flops
# capture some 140 ps before the sampling edge in the tap's own time, and the tap node lags its source by
# 150 ps with bare flip-flops and by 420 ps with 25 fF on each slip input, so the sweep spans 740 ps.
TAP_OFFSETS = tuple(-800e-12 + 32e-12 * k for k in range(24))
REF_RISE = 0.25e-9  # from each 20 ns edge to the rise of the pump deck's reference source

# The pump saturates beyond 0.5 V, so one level pair at 1 V stands for the rest.
PUMP_LEVELS = (0.0, 0.1, -0.1, 0.25, -0.25, 0.5, -0.5, 1.0, -1.0)
PUMP_REPEAT = 2  # cycles at each later level
STEP_CYCLES = 3  # cycles at the first step, 0 to PUMP_LEVELS[1], for the shares of later cycles
# At ss the bias takes some 40 ns to start and the pump's charge still creeps for some 60 ns after, so the
# first cycles are left out and zero is held again last.
PUMP_SETTLE = 5
PUMP_ROUNDS = 20  # turns of the joint solve for levels and shares


def pump_schedule():
    """Held level of every cycle. The first PUMP_SETTLE cycles hold zero while the bias starts."""
    levels = [0.0] * PUMP_SETTLE + [PUMP_LEVELS[1]] * STEP_CYCLES
    for level in PUMP_LEVELS[2:] + (PUMP_LEVELS[0],):
        levels += [level] * PUMP_REPEAT
    return levels


def pump_files(vdd, centre, delay):
    """Parameters and included files of the pump deck, its staircase centred on centre. delay runs from a
    reference source's rise to the sampling edge, and the held voltages are read SAMPLE_READ after that
    edge, as on the running ring."""
    levels = pump_schedule()
    tap = ["0 0"]
    for cycle in range(1, len(levels)):
        sampling = cycle * 20e-9 + REF_RISE + delay
        edge = sampling + TAP_OFFSETS[cycle % len(TAP_OFFSETS)]
        tap += [f"{edge:.6g} 0", f"{edge + 50e-12:.6g} {vdd:g}", f"{sampling + 5e-9:.6g} {vdd:g}",
                f"{sampling + 5.05e-9:.6g} 0"]
    sources = "".join(f"{name} {node} 0 pwl({' '.join(points)})\n" for name, node, points in (
        ("vlevel_p", "level_p", _steps(levels, centre, +1)), ("vlevel_n", "level_n", _steps(levels, centre, -1)),
        ("vtap", "tap_source", tap)))

    mid = vdd / 2
    measures = ""
    for cycle in range(len(levels)):
        start, stop = cycle * 20e-9 + 0.3e-9, (cycle + 1) * 20e-9 + 0.3e-9
        read = cycle * 20e-9 + REF_RISE + delay + SAMPLE_READ
        for k in range(4):
            measures += (f".meas tran q{k}_{cycle} integ i(vsense{k}) from={start:.4g} to={stop:.4g}\n"
                         f".meas tran hp{k}_{cycle} find v(vsp{k}) at={read:.6g}\n"
                         f".meas tran hn{k}_{cycle} find v(vsn{k}) at={read:.6g}\n")
        if cycle:
            measures += (f".meas tran trk_{cycle} when v(xsspd0.trk)={mid:g} fall=1 td={cycle * 20e-9:.4g}\n"
                         f".meas tran tapat_{cycle} when v(tap)={mid:g} rise=1 td={cycle * 20e-9:.4g}\n"
                         f".meas tran hi_{cycle} find v(phase_hi) at={start + 15e-9:.4g}\n"
                         f".meas tran lo_{cycle} find v(phase_lo) at={start + 15e-9:.4g}\n")
    measures += f".meas tran pump_on when v(xsspd0.henb)={mid:g} fall=1 td=20n\n"
    measures += f".meas tran pump_off when v(xsspd0.henb)={mid:g} rise=1 td=20n\n"
    params = {"run_stop": len(levels) * 20e-9 + 0.5e-9, "ref_rise": REF_RISE}
    return params, {"pump_sources.spice": sources, "pump_measures.spice": measures}


def _steps(levels, centre, sign):
    points = [f"0 {centre + sign * levels[0] / 2:.5g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = (cycle - 1) * 20e-9 + 5e-9
            points.append(f"{change:.5g} {centre + sign * levels[cycle - 1] / 2:.5g}")
            points.append(f"{change + 0.1e-9:.5g} {centre + sign * levels[cycle] / 2:.5g}")
    return points


# HELPER: PFD, PUMP AND DIVIDER

PFD_LAGS = (0.0, 2.6e-9, 2.2e-9, -2.6e-9, -2.2e-9, 0.8e-9, -0.8e-9)
DIVIDER_GHZ = (1.2, 1.6, 2.0, 2.5, 3.2, 4.0)
DIVIDER_SETTLE = 1  # divided periods dropped
DIVIDER_COUNTED = 2  # divided periods counted, enough to tell a miscount


def helper_files(vdd):
    """Parameters and the PFD's div source and pulse-width measures for the helper deck."""
    points = ["0 0"]
    for cycle, lag in enumerate(PFD_LAGS):
        rise = 2e-9 + cycle * 20e-9 + lag
        points += [f"{rise:.5g} 0", f"{rise + 0.1e-9:.5g} {vdd:g}", f"{rise + 10e-9:.5g} {vdd:g}",
                   f"{rise + 10.1e-9:.5g} 0"]
    text = f"vdiv div_source 0 pwl({' '.join(points)})\n"
    for cycle in range(len(PFD_LAGS)):
        start, stop = cycle * 20e-9 - 6e-9 if cycle else 0, cycle * 20e-9 + 12e-9
        text += f".meas tran upw_{cycle} integ v(up) from={start:.5g} to={stop:.5g}\n"
        text += f".meas tran dnw_{cycle} integ v(dn) from={start:.5g} to={stop:.5g}\n"
    return {"run_stop": len(PFD_LAGS) * 20e-9}, {"pfd.spice": text}


def divider_params(index, delay_only=False):
    """Parameters of the divider deck at DIVIDER_GHZ[index]. A run for the delay alone stops once N = 14 has
    given its second divided edge, which the delay is read at, and its counts are not read."""
    period = 1e-9 / DIVIDER_GHZ[index]
    edge = min(50e-12, 0.2 * period)
    # The counts are digital, so only the run that reads the divider's delay takes the finer step.
    params = {"clock_period": period, "clock_rise": edge, "run_step": period / (20 if index == 0 else 10),
              "run_stop": (DIVIDER_SETTLE + DIVIDER_COUNTED + 0.2) * 15 * period,
              "counted": float(DIVIDER_COUNTED), "delay_wanted": 1.0 if index == 0 else 0.0}
    if delay_only:
        # the second divided edge comes within two divided periods of the start
        params["run_stop"] = 2.3 * 14 * period
    for n in range(12, 16):
        # A window of exactly DIVIDER_COUNTED divided periods holds that many rising edges wherever the
        # divider's count started.
        params[f"from{n}"] = DIVIDER_SETTLE * n * period
        params[f"to{n}"] = (DIVIDER_SETTLE + DIVIDER_COUNTED) * n * period
    return params


def counts_right(figures, index, run):
    return all(abs(figure(figures, f"count{index}_n{12 + k}", run) - 1) < 0.05 for k in range(4))


def divider_first(reach):
    """Index of the lowest frequency of DIVIDER_GHZ at or above reach, or of the highest."""
    for index, ghz in enumerate(DIVIDER_GHZ):
        if ghz * 1e9 >= reach:
            return index
    return len(DIVIDER_GHZ) - 1


def divider_walk(counts_at, reach):
    """Indices of DIVIDER_GHZ whose counts are run: the lowest frequency at or above reach, the fastest ring the
    fit can give, since no cycle of the model asks for more, then each lower one until one counts right.
    counts_at(index) runs one frequency and says whether it counts right."""
    index = divider_first(reach)
    counted = [index]
    while not counts_at(index) and index > 0:
        index -= 1
        counted.append(index)
    return counted


def helper_figures(figures, vdd, run, counted=range(len(DIVIDER_GHZ))):
    """Dead zones, pump currents, top count and what the divider counts beyond it, from the counted indices of
    DIVIDER_GHZ taken from the lowest up."""
    widths = {}
    for cycle, lag in enumerate(PFD_LAGS):
        up = figure(figures, f"upw_{cycle}", run) / vdd
        dn = figure(figures, f"dnw_{cycle}", run) / vdd
        widths[lag] = (up, dn)
    inside = [max(widths[lag]) for lag in PFD_LAGS if 0 < abs(lag) < 1.2e-9]
    if max(inside) > 0.05e-9:
        raise FitError(f"{run}: a pulse inside the dead zone reaches the pump ({max(inside) * 1e12:.0f} ps)")
    up_zone = [lag - widths[lag][0] for lag in PFD_LAGS if lag > 1.2e-9]
    dn_zone = [-lag - widths[lag][1] for lag in PFD_LAGS if lag < -1.2e-9]
    for zones, side in ((up_zone, "up"), (dn_zone, "dn")):
        if max(zones) - min(zones) > 0.1e-9 or min(zones) <= 0:
            raise FitError(f"{run}: {side} dead zone is not steady over the lags: {zones}")

    helper_up, helper_dn = figure(figures, "up_ua", run) * 1e-6, figure(figures, "dn_ua", run) * 1e-6
    if not (helper_up > 0 and helper_dn > 0):
        raise FitError(f"{run}: a helper pump current does not flow into its side ({helper_up:.3g}, {helper_dn:.3g} A)")

    # Counts above the first frequency that miscounts are not needed and may be missing. When every counted
    # frequency counts right, the top is the last of them and beyond it the model counts right too.
    top, overrun = None, None
    for index in sorted(counted):
        ratios = [figure(figures, f"count{index}_n{12 + k}", run) for k in range(4)]
        if not all(abs(ratio - 1) < 0.05 for ratio in ratios):
            overrun = min(ratios)
            break
        top = DIVIDER_GHZ[index] * 1e9
    if top is None:
        raise FitError(f"{run}: the divider does not count at {DIVIDER_GHZ[min(counted)]} GHz")
    if overrun is None:
        overrun = 1.0
    return {"dead_zone_up": float(np.mean(up_zone)), "dead_zone_dn": float(np.mean(dn_zone)),
            "helper_up": helper_up, "helper_dn": helper_dn,
            "divider_top": top, "divider_overrun": overrun,
            "divider_delay": figure(figures, "divider_delay_ps", run) * 1e-12}


# FILTER AND WINDOW

def filter_figures(figures, run):
    """R, C1 and C2 from the admittance at 1 kHz and 50 MHz, solved exactly for the series branch, the bypass
    from the same admittance with fll_en high, and the bypass's opening charge and the leakage at rest."""
    total = figure(figures, "c_total_pf", run) * 1e-12
    admittance = complex(figure(figures, "g_us", run), figure(figures, "b_us", run)) * 1e-6
    omega = 2 * math.pi * 50e6
    if total <= 0 or admittance.real <= 0:
        raise FitError(f"{run}: the filter's admittance is not that of a series RC with a shunt capacitor")

    # C2 is bisected until the series branch left over holds the rest of the total capacitance.
    def branch(c2):
        impedance = 1 / (admittance - 1j * omega * c2)
        return impedance.real, -1 / (omega * impedance.imag)

    low, high = 0.0, admittance.imag / omega
    for _ in range(80):
        c2 = (low + high) / 2
        resistance, c1 = branch(c2)
        low, high = (c2, high) if c1 + c2 < total else (low, c2)
    if not (resistance > 0 and c1 > 0 and c2 > 0):
        raise FitError(f"{run}: R, C1 and C2 do not come out positive")
    # With fll_en high the series branch is R in parallel with the bypass.
    bypassed = complex(figure(figures, "bypass_g_us", run), figure(figures, "bypass_b_us", run)) * 1e-6
    parallel = (1 / (bypassed - 1j * omega * c2)).real
    if not 0 < parallel < resistance:
        raise FitError(f"{run}: the bypass does not lower the filter's series resistance")
    result = {"resistance": resistance, "c1": c1, "c2": c2,
              "bypass_resistance": resistance * parallel / (resistance - parallel),
              "bypass_charge": figure(figures, "open_uv", run) * 1e-6 * total,
              "filter_leakage": figure(figures, "leak_pa", run) * 1e-12,
              "preset_voltage": figure(figures, "preset_v", run),
              "preset_tau": figure(figures, "preset_tau_ns", run) * 1e-9,
              "window_high": tuple(figure(figures, f"high{w}_v", run) for w in range(4)),
              "window_low": tuple(figure(figures, f"low{w}_v", run) for w in range(4))}
    if result["preset_tau"] <= 0:
        raise FitError(f"{run}: preset time constant is not positive")
    return result


# DETECTOR

def ring_edge(path, run):
    """Differential waveform around one rising crossing, its edge rate and the slip taps' offsets from it."""
    data = waveform(Path(path), run)
    time = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    crossings = crossings_of(run, time, diff, 0.0, rising=True, hysteresis=0.1)
    crossings = crossings[crossings > RING_SETTLE]
    if crossings.size < 4:
        raise FitError(f"{run}: the ring gives {crossings.size} crossings after settling, 4 needed")
    period = float(np.median(np.diff(crossings)))
    centre = crossings[-2]
    offsets = np.linspace(-period / 2, period / 2, 401)
    shape = np.interp(centre + offsets, time, diff)
    slope = float(np.interp(centre + 2e-12, time, diff) - np.interp(centre - 2e-12, time, diff)) / 4e-12
    vdd = float(np.max(data["v(tap_early)"]))
    early = crossings_of(run, time, data["v(tap_early)"], vdd / 2, rising=True)
    late = crossings_of(run, time, data["v(tap_late)"], vdd / 2, rising=True)
    early, late = early[early < centre], late[late > centre]
    if early.size == 0 or late.size == 0:
        raise FitError(f"{run}: a slip tap has no edge beside the ring's crossing")
    return {"period": period, "offsets": offsets, "shape": shape, "slope": slope, "crossings": crossings,
            "early": float(centre - early[-1]), "late": float(late[0] - centre)}


def pump_figures(figures, run):
    """Steady charge against the held input for each nsel with the held difference at each input, the shares
    of later cycles, the slip flip-flops' capture instant and the pump's window after the sampling edge."""
    levels = pump_schedule()
    charges = [[figure(figures, f"q{k}_{cycle}", run) for cycle in range(len(levels))] for k in range(4)]
    inputs = sorted(set(levels))

    # shares of a sample's charge in its own cycle and the two after, first from the step after the settling
    # cycles
    before, step = PUMP_SETTLE - 1, PUMP_SETTLE
    shares_by_nsel = []
    for k in range(4):
        change = charges[k][step + STEP_CYCLES - 1] - charges[k][before]
        if abs(change) < 1e-17:
            raise FitError(f"{run}: the held step moves no charge")
        share0 = (charges[k][step] - charges[k][before]) / change
        share1 = (charges[k][step + 1] - charges[k][step]) / change
        shares_by_nsel.append((share0, share1, 1 - share0 - share1))
    shares = np.mean(shares_by_nsel, axis=0)

    # Every cycle's charge carries the tails of the two levels before it, so the charge of each level held
    # steadily and the shares are solved from all cycles together, in turn, starting from the step's shares.
    # The step alone comes right after the bias has started and moved the levels by up to 25% between
    # otherwise equal runs.
    cycles = range(PUMP_SETTLE, len(levels))
    for _ in range(PUMP_ROUNDS):
        solved = []
        for k in range(4):
            rows = np.zeros((len(cycles), len(inputs)))
            for row, cycle in enumerate(cycles):
                for lag, share in enumerate(shares):
                    rows[row, inputs.index(levels[cycle - lag])] += share
            found, _, rank, _ = np.linalg.lstsq(rows, [charges[k][c] for c in cycles], rcond=None)
            if rank < len(inputs):
                raise FitError(f"{run}: the staircase does not separate every held level")
            solved.append(found)
        # q - L(c-2) = s0 (L(c) - L(c-2)) + s1 (L(c-1) - L(c-2)), with s2 = 1 - s0 - s1
        rows, values = [], []
        for k in range(4):
            level = [solved[k][inputs.index(levels[c])] for c in range(len(levels))]
            for cycle in cycles:
                rows.append((level[cycle] - level[cycle - 2], level[cycle - 1] - level[cycle - 2]))
                values.append(charges[k][cycle] - level[cycle - 2])
        (share0, share1), *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
        shares = np.array([share0, share1, 1 - share0 - share1])
    shares = tuple(float(s) for s in shares)
    if min(shares) < -0.5 or max(shares) > 1.5:
        raise FitError(f"{run}: the pump's shares {shares} are not a spread of one charge")

    curves = []
    for found in solved:
        # The pump's slow tail leaves the zero level, read between two large levels, some 0.1 fC off at ss,
        # so zero takes the mean of the three smallest levels, which keeps the slope through it from +-0.1 V.
        centre = inputs.index(0.0)
        found[centre] = np.mean(found[centre - 1:centre + 2])
        curves.append(tuple(float(q) for q in found))
    curves = tuple(curves)

    # held difference at each level, read in every cycle after the bias has started
    held = []
    for k in range(4):
        row = []
        for level in inputs:
            cycles = [c for c in range(PUMP_SETTLE, len(levels)) if levels[c] == level]
            row.append(float(np.mean([figure(figures, f"hp{k}_{c}", run) - figure(figures, f"hn{k}_{c}", run)
                                       for c in cycles])))
        if any(b <= a for a, b in zip(row, row[1:])):
            raise FitError(f"{run}: the held difference at nsel {k} does not rise with the input: {row}")
        held.append(tuple(row))

    caught = []
    for cycle in range(1, len(levels)):
        taken = figure(figures, f"tapat_{cycle}", run) - figure(figures, f"trk_{cycle}", run)
        high, low = figure(figures, f"hi_{cycle}", run), figure(figures, f"lo_{cycle}", run)
        caught.append((taken, high > low))
    caught.sort()
    flags = [late for _, late in caught]
    if flags != sorted(flags) or not any(flags) or all(flags):
        raise FitError(f"{run}: the slip flip-flops do not switch once over the tap offsets: {caught}")
    first = flags.index(True)
    capture = (caught[first - 1][0] + caught[first][0]) / 2
    start = figure(figures, "pump_on", run) - figure(figures, "trk_1", run)
    width = figure(figures, "pump_off", run) - figure(figures, "pump_on", run)
    return {"inputs": tuple(inputs), "curves": curves, "held": tuple(held), "shares": shares,
            "capture": capture, "start": start, "width": width}


def detector_table(edge, pump, law, points=161):
    """Charge against phase error for each nsel: the ring's own edge, sampled by the law that the sampler
    showed on the running ring, through the pump's charge against the held difference."""
    period = edge["period"]
    phases = np.linspace(-period / 2, period / 2, points)
    # A lagging ring (positive phase) is sampled before its crossing.
    held = law["gain"] * np.interp(law["zero"] - phases, edge["offsets"], edge["shape"])
    rows = tuple(tuple(float(q) for q in np.interp(held, levels, curve))
                 for levels, curve in zip(pump["held"], pump["curves"]))
    return tuple(float(p) for p in phases), rows


# SAMPLER ON THE RING

SAMPLE_CYCLES = 16
SAMPLE_STEP = 8e-12  # each sampling edge this much later on the ring's edge than the one before
SAMPLE_ZERO = -15e-12  # first guess of the held zero, the middle of the sweep
SAMPLE_FIRST = 10e-9  # first sampling edge, once the ring runs steadily
SAMPLE_CYCLE = 4.2e-9  # about, made a whole number of ring periods
SAMPLE_HOLD = 1.2e-9
SAMPLE_READ = 0.8e-9  # from each sampling edge to the read of the held difference
SAMPLE_GUARD = 0.2e-9
# The sampler compresses beyond some 1 V of held difference at ss and limits near 2.4 V.
SAMPLE_SPAN = 1.0  # held difference, V, inside which the law is fitted
SAMPLE_RETRIES = 2
SAMPLE_GAIN = 2.0  # held over ring difference, for placing a further sweep only
SAMPLE_DELAY = 0.6e-9  # reference source to sampling edge, a guess that places the pilot edge only


def reference_pulses(rises, vdd, high=SAMPLE_HOLD):
    """Points of a reference source that rises at each of rises and stays high for high."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.7g} 0", f"{rise + 0.1e-9:.7g} {vdd:g}", f"{rise + 0.1e-9 + high:.7g} {vdd:g}",
                   f"{rise + 0.2e-9 + high:.7g} 0"]
    return points


def sample_files(crossing, period, delay, vdd, centre, cycles=SAMPLE_CYCLES):
    """A reference source whose sampling edges walk SAMPLE_STEP at a time across centre on the ring's edge,
    from the first ring crossing after SAMPLE_FIRST on a ring that crosses at crossing and runs at period.
    delay runs from the reference source's rise to the sampling edge. Returns the rising edges, the run's
    stop and the file."""
    count = max(2, round(SAMPLE_CYCLE / period))
    first = crossing + math.ceil((SAMPLE_FIRST - crossing) / period) * period
    rises = []
    for cycle in range(cycles):
        phase = centre + (cycle - (cycles - 1) / 2) * SAMPLE_STEP
        rises.append(first + cycle * count * period - phase - delay)
    stop = rises[-1] + delay + SAMPLE_READ + 0.3e-9
    text = f"vref ref_source 0 pwl({' '.join(reference_pulses(rises, vdd))})\n"
    return rises, stop, {"sample_sources.spice": text}


def pilot_timing(time, diff, track, vdd, rise, period, run):
    """Delay from the pilot's reference edge to its sampling edge, and the ring's last crossing before that
    edge, which the later run shares since it starts alike."""
    edges = crossings_of(run, time, track, vdd / 2, rising=False)
    if edges.size != 1:
        raise FitError(f"{run}: {edges.size} sampling edges, 1 expected")
    ring = crossings_of(run, time, diff, 0.0, rising=True, hysteresis=0.1)
    before = ring[(ring < edges[0] - SAMPLE_GUARD) & (ring > RING_SETTLE)]
    if before.size == 0 or edges[0] - before[-1] > 1.5 * period:
        raise FitError(f"{run}: no ring crossing within a period before the sampling edge")
    return float(edges[0] - rise), float(before[-1])


def sample_points(time, diff, held, common, track, vdd, period, run):
    """Phase of the ring at each sampling edge, from its last crossing before the edge, and the held
    difference and common mode SAMPLE_READ after it."""
    if not np.all(np.isfinite(common)):
        raise FitError(f"{run}: a waveform holds a value that is not a finite number")
    edges = crossings_of(run, time, track, vdd / 2, rising=False)
    if edges.size != SAMPLE_CYCLES:
        raise FitError(f"{run}: {edges.size} sampling edges, {SAMPLE_CYCLES} expected")
    ring = crossings_of(run, time, diff, 0.0, rising=True, hysteresis=0.1)
    phases, values, commons = [], [], []
    for edge in edges:
        before = ring[ring < edge - SAMPLE_GUARD]
        if before.size == 0 or edge - before[-1] > 1.5 * period:
            raise FitError(f"{run}: no ring crossing within a period before the sampling edge at {edge:.4g} s")
        last = before[-1]
        phases.append(last - edge if edge - last < period / 2 else last + period - edge)
        values.append(float(np.interp(edge + SAMPLE_READ, time, held)))
        commons.append(float(np.interp(edge + SAMPLE_READ, time, common)))
    return np.array(phases), np.array(values), np.array(commons)


def held_common(held, common, run):
    """Held common mode at zero held difference, on the line through the nearest sample on each side."""
    held, common = np.asarray(held, dtype=float), np.asarray(common, dtype=float)
    if held.shape != common.shape or not (np.all(np.isfinite(held)) and np.all(np.isfinite(common))):
        raise FitError(f"{run}: the held differences and common modes are not matching finite series")
    above, below = np.flatnonzero(held > 0), np.flatnonzero(held < 0)
    if above.size == 0 or below.size == 0:
        raise FitError(f"{run}: the held difference does not reach both sides of zero")
    high, low = above[np.argmin(held[above])], below[np.argmax(held[below])]
    return float(common[low] + (common[high] - common[low]) * -held[low] / (held[high] - held[low]))


def held_law(phases, held, edge, run):
    """Gain and zero of held = gain * shape(zero - phase), with the ring's own edge shape, fitted to the
    samples within SAMPLE_SPAN of zero."""
    phases, held = np.asarray(phases, dtype=float), np.asarray(held, dtype=float)
    if phases.shape != held.shape or not (np.all(np.isfinite(phases)) and np.all(np.isfinite(held))):
        raise FitError(f"{run}: the sampled phases and held differences are not matching finite series")
    inside = np.abs(held) < SAMPLE_SPAN
    if inside.sum() < 4 or not held[inside].max() > 0 > held[inside].min():
        raise FitError(f"{run}: {inside.sum()} samples lie within {SAMPLE_SPAN} V of a zero held difference, "
                       f"4 on both sides needed")
    period = edge["period"]
    best = None
    for zero in np.linspace(-period / 4, period / 4, 2001):
        shape = np.interp(zero - phases[inside], edge["offsets"], edge["shape"])
        norm = float(shape @ shape)
        if norm <= 0:
            continue
        gain = float(shape @ held[inside]) / norm
        residual = float(np.sum((held[inside] - gain * shape) ** 2))
        if best is None or residual < best[0]:
            best = (residual, gain, float(zero))
    residual, gain, zero = best
    spread = math.sqrt(residual / inside.sum())
    if not gain > 0:
        raise FitError(f"{run}: the held difference does not fall as the ring lags")
    # Each held sample scatters by some 0.05 V about the law, from cycle to cycle.
    if spread > 0.12:
        raise FitError(f"{run}: the held difference strays {spread:.3f} V from the ring's edge shape")
    return {"gain": gain, "zero": zero, "spread": spread}


def next_centre(phases, held, centre, edge, gain=SAMPLE_GAIN):
    """Middle of a further sweep: the phase at which the sample nearest zero would hold zero, with a guessed
    gain on the ring's edge, or a whole sweep further on if every sample is beyond the edge."""
    phases, held = np.asarray(phases), np.asarray(held)
    nearest = int(np.argmin(np.abs(held)))
    offsets, shape = np.asarray(edge["offsets"]), np.asarray(edge["shape"])
    middle = (offsets > -edge["period"] / 4) & (offsets < edge["period"] / 4)
    low, high = shape[middle].min(), shape[middle].max()
    span = SAMPLE_STEP * (phases.size - 1)
    target = held[nearest] / gain
    if not low < target < high:
        return float(centre - span if held[nearest] < 0 else centre + span)
    # held = gain * shape(zero - phase), and the shape rises through its middle
    return float(phases[nearest] + np.interp(target, shape[middle], offsets[middle]))


# HELD COMMON MODE

# The pump's gain moves with the held common mode, which the switches' charge sets steeply in the input
# level (0.4 V apart for inputs 0.2 V apart at ss). The pump deck's level is therefore found from a level
# sweep on one detector clocked as in the pump deck, at its 20 ns cycle: on a sampler with an input divider a
# 5 ns cycle read 0.25 V lower.
COMMON_FIRST = 40e-9  # first reference edge, once the bias has started at ss
COMMON_CYCLE = 20e-9
COMMON_HIGH = 9.9e-9  # reference high time, as in the pump deck
COMMON_REPEAT = 2  # cycles at each level, the last one read, since the first reads some 20 mV short at ss
COMMON_STEP = 0.2  # V between the input levels of the sweep
COMMON_LOWEST = 0.5  # V, lowest input level; the highest is no more than 0.3 V below the supply
COMMON_TOLERANCE = 0.03  # V, pump deck's held common mode against the ring's


def common_levels(vdd):
    count = int(math.floor((vdd - 0.3 - COMMON_LOWEST) / COMMON_STEP + 1e-9)) + 1
    return tuple(round(COMMON_LOWEST + COMMON_STEP * k, 6) for k in range(count))


def common_files(vdd, levels):
    """Parameters and sources of the common-mode deck. Each input level is held for COMMON_REPEAT reference
    cycles and changes in the middle of a hold, as the pump deck's staircase does. Returns the reference
    source's rising edges too."""
    inputs, rises = [f"0 {levels[0]:.6g}"], []
    for index, level in enumerate(levels):
        for repeat in range(COMMON_REPEAT):
            rise = COMMON_FIRST + (index * COMMON_REPEAT + repeat) * COMMON_CYCLE
            if index and not repeat:
                change = rise - COMMON_CYCLE + COMMON_HIGH / 2
                inputs += [f"{change:.7g} {levels[index - 1]:.6g}", f"{change + 0.1e-9:.7g} {level:.6g}"]
            rises.append(rise)
    text = (f"vlevel level 0 pwl({' '.join(inputs)})\n"
            f"vref ref_source 0 pwl({' '.join(reference_pulses(rises, vdd, COMMON_HIGH))})\n")
    params = {"run_step": 25e-12, "run_stop": rises[-1] + 2 * SAMPLE_READ}
    return params, {"common_sources.spice": text}, rises


def common_points(time, held, common, track, vdd, rises, run):
    """Held difference and common mode SAMPLE_READ after each sampling edge, and the mean delay from the
    reference source's rise to the sampling edge."""
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(common))):
        raise FitError(f"{run}: a waveform holds a value that is not a finite number")
    edges = crossings_of(run, time, track, vdd / 2, rising=False)
    if edges.size != len(rises):
        raise FitError(f"{run}: {edges.size} sampling edges, {len(rises)} expected")
    delays = edges - np.asarray(rises)
    if not (np.all(delays > 0) and np.all(delays < COMMON_HIGH)):
        raise FitError(f"{run}: a sampling edge does not follow its reference edge")
    reads = edges + SAMPLE_READ
    if reads[-1] > time[-1]:
        raise FitError(f"{run}: the run ends before the last read")
    return np.interp(reads, time, held), np.interp(reads, time, common), float(np.mean(delays))


def common_centre(levels, commons, target, run):
    """Input level at which the held common mode reaches target, between the two levels of the sweep that
    bracket it. The held common mode must cross target exactly once, rising."""
    levels, commons = np.asarray(levels, dtype=float), np.asarray(commons, dtype=float)
    if levels.shape != commons.shape or levels.size < 2 or not np.all(np.isfinite(commons)):
        raise FitError(f"{run}: the input levels and held common modes are not matching finite series")
    if not math.isfinite(target):
        raise FitError(f"{run}: the ring's held common mode is not a finite number")
    above = commons >= target
    crossings = np.flatnonzero(above[1:] != above[:-1])
    if crossings.size != 1 or not above[crossings[0] + 1]:
        raise FitError(f"{run}: the held common mode ({commons.min():.3f} to {commons.max():.3f} V over the levels) "
                       f"does not rise through the ring's {target:.3f} V exactly once")
    k = int(crossings[0])
    return float(levels[k] + (target - commons[k]) * (levels[k + 1] - levels[k]) / (commons[k + 1] - commons[k]))


def common_at(values, temperature):
    """A value measured at some temperatures, straight between the two around temperature and held beyond
    the ends."""
    known = sorted(values)
    return float(np.interp(temperature, known, [values[t] for t in known]))


def pump_common(figures, delay, run):
    """Mean held common mode of the pump deck's detectors at zero level, in the cycles after the bias has
    started. Each read must fall after its cycle's sampling edge."""
    levels = pump_schedule()
    values = []
    for cycle in range(PUMP_SETTLE - 2, len(levels)):
        if levels[cycle] != 0.0:
            continue
        after = cycle * 20e-9 + REF_RISE + delay + SAMPLE_READ - figure(figures, f"trk_{cycle}", run)
        if not 0 < after < 2 * SAMPLE_READ:
            raise FitError(f"{run}: the held read falls {after * 1e9:.2f} ns after the sampling edge of cycle {cycle}")
        values += [(figure(figures, f"hp{k}_{cycle}", run) + figure(figures, f"hn{k}_{cycle}", run)) / 2
                   for k in range(4)]
    return float(np.mean(values))


# KICK

KICK_SOURCE = "benches/model_kick_tune.sp and benches/model_kick.sp"
KICK_PREROLL = 20e-9  # ring start to the first reference edge
KICK_READ = 10e-9  # twin frequency from this time on
KICK_CYCLES = 3  # sampling edges read, the start-up edge not counted
KICK_START_BAND = 6
KICK_BAND_RATIO = 1.075
KICK_N = 14
KICK_ERROR = 100e-12  # each copy's phase error, either side of the crossing


def kick_timing(time, twin, track, vdd, run):
    """Twin frequency over its last whole periods, and the first sampling edge after KICK_PREROLL with the
    twin's next rising crossing."""
    crossings = crossings_of(run, time, twin, 0.0, rising=True, hysteresis=0.1)
    read = crossings[crossings > KICK_READ]
    if read.size < 6:
        raise FitError(f"{run}: {read.size} twin crossings after {KICK_READ * 1e9:g} ns, 6 needed")
    hertz = (read.size - 1) / (read[-1] - read[0])
    edges = crossings_of(run, time, track, vdd / 2, rising=False)
    edges = edges[edges > KICK_PREROLL]
    if edges.size == 0:
        raise FitError(f"{run}: no sampling edge after the reference edge")
    after = crossings[crossings > edges[0]]
    if after.size == 0:
        raise FitError(f"{run}: no twin crossing after the sampling edge")
    return {"frequency": float(hertz), "edge": float(edges[0]), "crossing": float(after[0])}


def kick_plan(timing, band):
    """Reference period and the two copies' reference delays, so that each sampling edge falls KICK_ERROR
    before (lag) or after (lead) a twin crossing."""
    period = KICK_N / timing["frequency"]
    lag = KICK_PREROLL + timing["crossing"] - timing["edge"] - KICK_ERROR
    return {"band": band, "ref_period": period, "lag_delay": lag, "lead_delay": lag + 2 * KICK_ERROR}


def kick(runs, vtrim):
    """Kick and pull at the corner's temperature. A first tuning run at KICK_START_BAND picks the band
    nearest N = 14 and a second one is made there if it differs."""
    band, timing, measured = KICK_START_BAND, None, None
    for attempt in range(2):
        measured = band
        params = {f"band{bit}": float(level) for bit, level in enumerate(bits(band, 4))}
        params.update(vctrl=SEARCH_CONTROL, vtrim=vtrim, first_edge=KICK_PREROLL, run_stop=KICK_PREROLL + 10e-9)
        name = f"kick_tune_{attempt}"
        folder, _ = runs.run(name, "model_kick_tune.sp", params)
        data = waveform(folder / "tune.txt", name)
        timing = kick_timing(data["time"], data["v(inp_twin)"] - data["v(inn_twin)"], data["v(xsspd_lag.trk)"],
                             runs.vdd, name)
        nearest = band + math.floor(math.log(timing["frequency"] / (KICK_N * model.F_REF))
                                    / math.log(KICK_BAND_RATIO) + 0.5)
        nearest = min(max(nearest, 0), 15)
        if nearest == band:
            break
        band = nearest
    plan = kick_plan(timing, measured)
    params = {f"band{bit}": float(level) for bit, level in enumerate(bits(measured, 4))}
    params.update(vctrl=SEARCH_CONTROL, vtrim=vtrim, ref_period=plan["ref_period"], lag_delay=plan["lag_delay"],
                  lead_delay=plan["lead_delay"], cycles=float(KICK_CYCLES),
                  run_stop=plan["lag_delay"] + KICK_CYCLES * plan["ref_period"] + 6e-9)
    _, figures = runs.run("kick", "model_kick.sp", params)
    return figure(figures, "kick_ps", "kick") * 1e-12, figure(figures, "pull_signed_fraction", "kick")


# FIT

def targets():
    return {nsel: (model.N_BASE + nsel) * model.F_REF for nsel in range(4)}


def around(temperatures, temperature):
    """The measured temperatures next to temperature on either side, or the nearest one beyond the ends."""
    below = [t for t in temperatures if t <= temperature]
    above = [t for t in temperatures if t >= temperature]
    return sorted(({max(below)} if below else set()) | ({min(above)} if above else set()))


def ring_reach(ring, factors, vdd):
    """Highest frequency the fitted ring can reach: each band's frequency at 0.9 V times the largest rise from
    0.9 V to the supply that a band measured over the control range shows (extrapolated on the parabola
    through its three highest points, as the model does), times the largest trim factor."""
    rows = {}
    for (temperature, band, trim, vctrl), hertz in ring.found.items():
        if trim == TRIM_MID:
            rows.setdefault((temperature, band), {})[vctrl] = hertz
    rise = 1.0
    for row in rows.values():
        controls = sorted(row)
        if len(controls) >= 3 and SEARCH_CONTROL in row:
            top = np.polyval(np.polyfit(controls[-3:], [row[v] for v in controls[-3:]], 2), vdd)
            rise = max(rise, max(top, max(row.values())) / row[SEARCH_CONTROL])
    middle = [row[SEARCH_CONTROL] for row in rows.values() if SEARCH_CONTROL in row]
    if not middle:
        raise FitError("no ring frequency at 0.9 V for the divider's reach")
    return max(middle) * rise * max(factors)


def _forward(source, target):
    """Pass a future's outcome on to another future."""
    def done(future):
        error = future.exception()
        if error is None:
            target.set_result(future.result())
        else:
            target.set_exception(error)
    source.add_done_callback(done)


def measure_all(corner, folder, temperatures=None, jobs=2, every_band=True, with_kick=True, report=None,
                nsels=(0, 1, 2, 3)):
    """Every bench of the fit at one corner. Returns the parameters and the bands picked for each N of nsels,
    whose bands alone are searched and swept; N = 14 must be among them, since the ring's edge and the sampler
    are taken on its band. A report dictionary, if given, receives the held common mode the pump was read at and
    the divider's reach."""
    if 2 not in nsels:
        raise FitError("the fit needs the bands of N = 14 among those it searches")
    runs = Runs(corner, folder, jobs)
    temperatures = tuple(float(t) for t in (temperatures or (runs.temperature,)))
    _, trim = runs.run("trim", "model_trim.sp")
    trim_voltages, trim_tau = trim_figures(trim, "trim")
    ring = Ring(runs, trim_voltages)
    picked, edges, bands_used = {}, {}, {}
    # The pump waits for the sampler's laws at the temperatures around the corner's, and the divider for the
    # ring's reach.
    laws = {t: Future() for t in temperatures}
    reach = Future()

    def oscillator(temperature):
        if every_band:
            for band in range(16):
                ring.frequency(temperature, band)
        bands = search_bands(ring, temperature, [targets()[nsel] for nsel in nsels])
        picked[temperature] = bands
        chosen = sorted({band for pair in bands.values() for band in pair})
        if every_band:
            chosen = sorted(set(chosen) | {0, 5, 10, 15})
        for band in chosen:
            ring.measure(temperature, band, CONTROL_GRID)
        band = bands[targets()[2]][0]
        vctrl = _crossing(ring, temperature, band, targets()[2])
        (_,), wave = ring.measure(temperature, band, [vctrl], wave=True)
        edges[temperature] = ring_edge(wave, f"ring wave at {temperature:g} C")
        return band, vctrl

    def trim_law(band):
        temperature = temperatures[0]
        return [ring.measure(temperature, band, [SEARCH_CONTROL], trim=code)[0] for code in TRIM_CODES]

    def sampler(temperature, band, vctrl):
        edge = edges[temperature]
        period = edge["period"]
        params = ring_params(band, trim_voltages[TRIM_MID], vctrl, period)

        # A pilot edge gives this temperature's sampling delay and the ring's phase before any sampling.
        rises, params["run_stop"], files = sample_files(edge["crossings"][0], period, SAMPLE_DELAY, runs.vdd,
                                                        SAMPLE_ZERO, 1)
        name = f"sample_{temperature:g}c_pilot"
        folder, _ = runs.run(name, "model_sample.sp", params, temperature, files)
        data = waveform(folder / "sample.txt", name)
        delay, crossing = pilot_timing(data["time"], data["v(outp)"] - data["v(outn)"], data["v(xsspd.trk)"],
                                       runs.vdd, rises[0], period, name)

        centre = SAMPLE_ZERO
        for attempt in range(1 + SAMPLE_RETRIES):
            _, params["run_stop"], files = sample_files(crossing, period, delay, runs.vdd, centre)
            name = f"sample_{temperature:g}c_{attempt}"
            folder, _ = runs.run(name, "model_sample.sp", params, temperature, files)
            data = waveform(folder / "sample.txt", name)
            phases, held, common = sample_points(data["time"], data["v(outp)"] - data["v(outn)"],
                                                 data["v(vsp)"] - data["v(vsn)"],
                                                 (data["v(vsp)"] + data["v(vsn)"]) / 2, data["v(xsspd.trk)"],
                                                 runs.vdd, period, name)
            try:
                law = held_law(phases, held, edge, name)
            except FitError:
                if attempt == SAMPLE_RETRIES:
                    raise
                centre = next_centre(phases, held, centre, edge)
                continue
            law["common"] = held_common(held, common, name)
            return law

    def pump():
        # The pump is read at the corner's temperature, at the held common mode the ring gives there.
        found = {t: laws[t].result() for t in around(temperatures, runs.temperature)}
        target = common_at({t: law["common"] for t, law in found.items()}, runs.temperature)
        levels = common_levels(runs.vdd)
        params, files, rises = common_files(runs.vdd, levels)
        folder, _ = runs.run("common", "model_common.sp", params, files=files)
        data = waveform(folder / "common.txt", "common")
        _, commons, delay = common_points(data["time"], data["v(vsp)"] - data["v(vsn)"],
                                          (data["v(vsp)"] + data["v(vsn)"]) / 2, data["v(xsspd.trk)"], runs.vdd,
                                          rises, "common")
        centre = common_centre(levels, commons[COMMON_REPEAT - 1::COMMON_REPEAT], target, "common")

        params, files = pump_files(runs.vdd, centre, delay)
        _, figures = runs.run("pump", "model_pump.sp", params, files=files)
        result = pump_figures(figures, "pump")
        result["common"] = pump_common(figures, delay, "pump")
        if abs(result["common"] - target) > COMMON_TOLERANCE:
            raise FitError(f"pump: the staircase at {centre:.3f} V holds {result['common']:.3f} V of common mode, "
                           f"the ring {target:.3f} V")
        result.update(target=target, centre=centre)
        return result

    def helper():
        params, files = helper_files(runs.vdd)
        _, figures = runs.run("helper", "model_helper.sp", params, files=files)
        if divider_first(reach.result()) > 0:
            _, timed = runs.run("divider_delay", "model_divider.sp", divider_params(0, delay_only=True))
            figures["divider_delay_ps"] = figure(timed, "divider_delay_ps", "divider_delay")

        def counts_at(index):
            name = f"divider_{index}"
            _, counted = runs.run(name, "model_divider.sp", divider_params(index))
            figures.update({f"count{index}_n{n}": figure(counted, f"count_n{n}", name) for n in range(12, 16)})
            if index == 0:
                figures["divider_delay_ps"] = figure(counted, "divider_delay_ps", name)
            return counts_right(figures, index, name)

        return helper_figures(figures, runs.vdd, "helper", divider_walk(counts_at, reach.result()))

    def filtering():
        _, figures = runs.run("filter", "model_filter.sp")
        return filter_figures(figures, "filter")

    def oscillators():
        try:
            # The temperatures the pump needs come first.
            for temperature in sorted(temperatures, key=lambda t: abs(t - runs.temperature)):
                bands_used[temperature] = oscillator(temperature)
                _forward(pool.submit(sampler, temperature, *bands_used[temperature]), laws[temperature])
            law = trim_law(bands_used[temperatures[0]][0])
            reach.set_result(ring_reach(ring, [f / law[TRIM_CODES.index(TRIM_MID)] for f in law], runs.vdd))
            return law
        except BaseException as error:
            for waiting in (*laws.values(), reach):
                if not waiting.done():
                    waiting.set_exception(error)
            raise

    # Every group runs on its own thread, and the run slots hold the ngspice runs to jobs at a time.
    with ThreadPoolExecutor(max_workers=6 + len(temperatures)) as pool:
        kicked = pool.submit(kick, runs, trim_voltages[TRIM_MID]) if with_kick else None
        pumped = pool.submit(pump)
        rings = pool.submit(oscillators)
        helped = pool.submit(helper)
        filtered = pool.submit(filtering)
        law, pumped = rings.result(), pumped.result()
        sampled = {t: future.result() for t, future in laws.items()}
        helper_values, filter_values = helped.result(), filtered.result()
        kick_time, pull = kicked.result() if kicked else (0.0, 0.0)
    if report is not None:
        report.update(held_common=pumped["target"], pump_common=pumped["common"], pump_centre=pumped["centre"],
                      divider_reach=reach.result())

    detector_temperatures = tuple(sorted(edges))
    tables = [detector_table(edges[t], pumped, sampled[t]) for t in detector_temperatures]
    nearest = min(detector_temperatures, key=lambda t: abs(t - runs.temperature))
    edge = edges[nearest]
    scale = [edge["period"] * f for f in targets().values()]
    rings = ring.rows()
    mid = law[TRIM_CODES.index(TRIM_MID)]
    parameters = model.Parameters(
        corner=corner, vdd=runs.vdd,
        ring_temperatures=rings[0], ring_bands=rings[1], ring_controls=rings[2], ring_frequencies=rings[3],
        trim_codes=TRIM_CODES, trim_voltages=tuple(trim_voltages[c] for c in TRIM_CODES),
        trim_factors=tuple(f / mid for f in law), trim_tau=trim_tau,
        kick=kick_time, pull=pull,
        detector_temperatures=detector_temperatures,
        detector_frequencies=tuple(1 / edges[t]["period"] for t in detector_temperatures),
        detector_phases=tuple(tuple(table[0]) for table in tables),
        detector_charges=tuple(table[1] for table in tables),
        pump_shares=pumped["shares"],
        pump_start=pumped["start"], pump_width=pumped["width"],
        slip_lag=tuple(edge["early"] / s + pumped["capture"] for s in scale),
        slip_lead=tuple(edge["late"] / s - pumped["capture"] for s in scale),
        sources={"ring": "benches/model_ring.sp", "trim": "benches/model_trim.sp",
                 "detector": "benches/model_pump.sp, benches/model_common.sp, benches/model_sample.sp and ring waves",
                 "helper": "benches/model_helper.sp and benches/model_divider.sp",
                 "filter": "benches/model_filter.sp", "kick": KICK_SOURCE if with_kick else "not run"},
        **helper_values, **filter_values)
    return parameters, picked


def _crossing(ring, temperature, band, target):
    """vctrl at which a band reaches target, from its points over the control range."""
    controls = list(CONTROL_GRID)
    hertz = ring.measure(temperature, band, controls)
    if not min(hertz) <= target <= max(hertz):
        return SEARCH_CONTROL
    return float(np.interp(target, hertz, controls))


def fit(corner, folder, temperatures=None, jobs=2):
    parameters, _ = measure_all(corner, folder, temperatures, jobs)
    return parameters
