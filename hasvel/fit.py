"""Block benches that give the sampled model its parameters at one corner."""

import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hasvel import measure, model, spice, vco

BENCHES = spice.ROOT / "benches"
CONTROL_GRID = (0.55, 0.9, 1.25)
SEARCH_CONTROL = 0.9
TRIM_CODES = (0, 32, 64, 96, 127)
TRIM_MID = 64
RING_SETTLE = 8e-9
RING_PERIODS = 8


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


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# RUN FOLDERS

class Runs:
    """Header, cells and start-up file of the corner, copied into one folder per run."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.base = spice.prepare(self.folder / "base", corner)
        header = (self.base / "header.spice").read_text()
        if not re.search(r"^\.temp\s", header, re.M):
            raise FitError("the corner header sets no temperature")
        self.header = header
        self.vdd = float(spice.corner(corner)["vdd"])
        self.temperature = float(spice.corner(corner)["temp"])

    def run(self, name, deck, temperature=None):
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
        output = spice.run(deck.replace("{vdd}", f"{self.vdd:g}"), folder, name)
        return folder, figures_of(output)


# RING

RING_DECK = """\
model ring: ring with its sampler, divider and output buffer loads, one band over the control voltages
.include header.spice
.include cells.spice
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* BAND THROUGH KIT BUFFERS
{sources}
* TRIM
* The DAC's level at the code comes from the trim run, through the DAC's output resistance.
vtrimming trim_in 0 {vtrim}
xrtrim trim_in vtrim 0 sky130_fd_pr__res_high_po_0p69 l=20
cw_vtrim vtrim 0 8f

* CONTROL VOLTAGE
* vctrl sees the loop filter's ripple capacitor through a small resistance.
vcontrol control_in 0 0.9
xrcontrol control_in vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2
xccontrol vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* RING
xring vdd 0 vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring
cw_outp outp 0 4f
cw_outn outn 0 4f

* SAMPLER LOAD
* The sampler's switches and hold capacitors with their gates held in the track phase: one conducting
* gate into the hold node and one open dummy gate on each side, as hasvel_sspd presents in either phase.
xmnon_p outp vdd holdp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpon_p outp 0 holdp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchold_p holdp 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnoff_p outp 0 dummyp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpoff_p outp vdd dummyp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdummy_p dummyp 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnon_n outn vdd holdn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpon_n outn 0 holdn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchold_n holdn 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnoff_n outn 0 dummyn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpoff_n outn vdd dummyn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdummy_n dummyn 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* TAP LOADS
* Inverters with the input devices of a kit inv_4 and of a dfxtp_1 stand in for the divider's clock input
* and the slip flip-flops, and the output buffer drives the input devices of a clkbuf_16.
cw_tapdiv tap_div 0 5f
xmndiv divider_clock tap_div 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmpdiv divider_clock tap_div vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_tapearly tap_early 0 5f
xmnearly early_load tap_early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpearly early_load tap_early vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.94 ps=1.94
cw_taplate tap_late 0 5f
xmnlate late_load tap_late 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmplate late_load tap_late vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.94 ps=1.94
cw_tapout tap_out 0 5f
xoutbuf vdd 0 tap_out clk_out hasvel_outbuf
xmntree tree clk_out 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmptree tree clk_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_clkout clk_out 0 100f

* A small kick starts the ring the same way in every run. A full-swing one jolts the starvers' gate lines.
.ic v(xring.a1)=0.95 v(xring.b1)=0.85

.control
set wr_singlescale
set wr_vecnames
save outp outn
{points}.endc
.end
"""

RING_POINT = """\
alter vcontrol dc = {vctrl:.6f}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
let diff = v(outp) - v(outn)
meas tran first when diff=0 rise={first}
meas tran last when diff=0 rise={last}
let mhz = {periods} / (last - first) / 1e6
echo "f{index}_mhz = $&mhz"
{wave}"""


def ring_deck(vdd, band, vtrim, controls, period=1.4e-9, wave=None):
    sources = ""
    for bit, level in enumerate(bits(band, 4)):
        sources += f"vset_band{bit} set_band{bit} 0 {level * vdd:g}\n"
        sources += f"xbuf_band{bit} set_band{bit} 0 0 vbench vbench band{bit} sky130_fd_sc_hd__buf_2\n"
    step = period / 40
    stop = RING_SETTLE + (RING_PERIODS + 3) * period * 1.25
    first = max(2, int(RING_SETTLE / period / 1.25))
    points = ""
    for index, vctrl in enumerate(controls):
        write = ""
        if wave is not None and index == wave:
            write = "wrdata ring_wave.txt v(outp) v(outn) v(tap_early) v(tap_late)\n"
        points += RING_POINT.format(vctrl=vctrl, step=step, stop=stop, first=first, last=first + RING_PERIODS,
                                    periods=RING_PERIODS, index=index, wave=write)
    deck = RING_DECK.replace("{sources}", sources).replace("{points}", points).replace("{vtrim}", f"{vtrim:.6f}")
    if wave is not None:
        deck = deck.replace("save outp outn", "save outp outn tap_early tap_late")
    return deck


class Ring:
    """Ring frequencies at one corner, measured on demand and kept for the fit."""

    def __init__(self, runs, trim_voltages):
        self.runs = runs
        self.trim_voltages = trim_voltages
        self.found = {}  # (temperature, band, trim, vctrl) -> Hz
        self.count = 0

    def measure(self, temperature, band, controls, trim=TRIM_MID, wave=False):
        wanted = [v for v in controls if (temperature, band, trim, v) not in self.found or wave]
        folder = None
        if wanted:
            self.count += 1
            name = f"ring_{temperature:g}c_band{band}_trim{trim}_{self.count}"
            guess = self.found.get((temperature, band, TRIM_MID, SEARCH_CONTROL), 700e6)
            deck = ring_deck(self.runs.vdd, band, self.trim_voltages[trim], wanted, 1 / guess,
                             0 if wave else None)
            folder, figures = self.runs.run(name, deck, temperature)
            for index, vctrl in enumerate(wanted):
                self.found[temperature, band, trim, vctrl] = figure(figures, f"f{index}_mhz", name) * 1e6
        hertz = [self.found[temperature, band, trim, v] for v in controls]
        return (hertz, folder) if wave else hertz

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


def search_bands(ring, temperature, targets):
    """Bands the band search can pick for each target: the pair around it at 0.9 V that reach it in range."""
    picked = {}
    for target in targets:
        nearest = vco.nearest_band(lambda band: ring.frequency(temperature, band), target)
        pair = sorted({nearest, nearest + (1 if ring.frequency(temperature, nearest) > target else -1)})
        picked[target] = [band for band in pair if 0 <= band <= 15]
    return picked


# TRIM

TRIM_DECK = """\
model trim: DAC levels at several codes, and the slow low-pass from an AC run
.include header.spice
.include cells.spice

* SUPPLIES
* The DAC ladder runs from its own supply, so the AC run sees the ladder and low-pass alone.
vsupply vdd 0 {vdd}
vladder vdd_trim 0 {vdd} ac 1
vbench vbench 0 {vdd}

* CODE AND BYPASS THROUGH KIT BUFFERS
{sources}
xbias vdd 0 ib_sspd ib_cp ib_trim hasvel_bias
xmsspd ib_sspd ib_sspd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim vdd_trim 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast ib_trim vtrim hasvel_trim
* the ring's two tuning followers load vtrim with gates only
cw_vtrim vtrim 0 8f

.control
{codes}alter vset_fast dc = 0
op
ac dec 20 10 100k
let gain = mag(v(vtrim))
let corner = gain[0] / sqrt(2)
meas ac f3db when gain=$&corner fall=1
let tau_us = 1e6 / (2 * pi * f3db)
echo "tau_us = $&tau_us"
.endc
.end
"""


def trim_deck(vdd, codes):
    sources = ""
    for bit in range(7):
        sources += f"vset_trim{bit} set_trim{bit} 0 0\n"
        sources += f"xbuf_trim{bit} set_trim{bit} 0 0 vbench vbench trim{bit} sky130_fd_sc_hd__buf_2\n"
    sources += f"vset_fast set_fast 0 {vdd:g}\nxbuf_fast set_fast 0 0 vbench vbench trim_fast sky130_fd_sc_hd__buf_2\n"
    lines = ""
    for code in codes:
        for bit, level in enumerate(bits(code, 7)):
            lines += f"alter vset_trim{bit} dc = {level * vdd:g}\n"
        lines += f"op\nlet volts = v(vtrim)\necho \"code{code}_v = $&volts\"\n"
    mid = ""
    for bit, level in enumerate(bits(TRIM_MID, 7)):
        mid += f"alter vset_trim{bit} dc = {level * vdd:g}\n"
    return TRIM_DECK.replace("{sources}", sources).replace("{codes}", lines + mid)


# PUMP AGAINST HELD VOLTAGE

PUMP_DECK = """\
model pump: four detectors, one for each nsel, sampling a staircase of differential levels
.include header.spice
.include cells.spice
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* SAMPLING PHASES
* Kit clock buffers give the reference buffer's timing: track ends 0.35 ns after each 20 ns edge, hold
* runs from 0.5 ns to 10.45 ns and tracking resumes at 10.65 ns.
vtrack track_source 0 pulse(0 {vdd} 10.5n 100p 100p 9.65n 20n)
vhold hold_source 0 pulse(0 {vdd} 0.4n 100p 100p 9.85n 20n)
xtrack track_source 0 0 vbench vbench s_track sky130_fd_sc_hd__clkbuf_4
xhold hold_source 0 0 vbench vbench s_hold sky130_fd_sc_hd__clkbuf_4
cw_track s_track 0 12f
cw_hold s_hold 0 12f

* CONTROLS
* Each detector has its own bias cell, because one bias output feeds one consumer.
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* HELD LEVELS
* The differential level changes in the middle of each hold, so every sample sees a settled input. A
* ring node's drive (about 2 kOhm) and load (about 100 fF) sit between the source and each sampler.
vlevel_p level_p 0 pwl({plus})
vlevel_n level_n 0 pwl({minus})
{detectors}
* SAMPLING INSTANT
* A fifth detector samples a ring-like edge that crosses zero at a different offset from the sampling edge
* in each cycle, which gives the phase at which the held difference is zero.
vramp_p ramp_p 0 pwl({ramp_plus})
vramp_n ramp_n 0 pwl({ramp_minus})
xrrp ramp_p inrp 0 sky130_fd_pr__res_high_po_0p69 l=4
xrrn ramp_n inrn 0 sky130_fd_pr__res_high_po_0p69 l=4
xcrp inrp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcrn inrn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbiasr vdd 0 ibr ib_cpr ib_trimr hasvel_bias
xmcpr ib_cpr ib_cpr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrimr ib_trimr ib_trimr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsspdr vdd 0 inrp inrn s_track s_hold high high low ibr vspr vsnr outr hasvel_sspd
vsenser outr 0 0.9

* SLIP FLIP-FLOPS
* Both taps carry one edge that rises at a different offset from the sampling edge in each cycle, so
* phase_lo shows it was caught high and phase_hi that it was caught low.
vref ref_source 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xref ref_source 0 0 vbench vbench clk_ref sky130_fd_sc_hd__clkbuf_4
cw_ref clk_ref 0 12f
vtap tap_source 0 pwl({tap})
xtap tap_source 0 0 vbench vbench tap sky130_fd_sc_hd__buf_2
cw_tap tap 0 5f
xslip vdd 0 tap tap s_track clk_ref phase_hi phase_lo hasvel_slip

.control
tran 20p {stop} 0 40p
{measures}.endc
.end
"""

# The kit buffers move the sampling edge by some 250 ps between ss and ff, so both sweeps are wide.
RAMP_OFFSETS = tuple(-250e-12 + 12e-12 * k for k in range(24))
TAP_OFFSETS = tuple(-100e-12 + 16e-12 * k for k in range(24))


PUMP_DETECTOR = """\
xr{k}p level_p in{k}p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr{k}n level_n in{k}n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc{k}p in{k}p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc{k}n in{k}n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd{k} vdd 0 in{k}p in{k}n s_track s_hold high {nsel1} {nsel0} ib{k} vsp{k} vsn{k} out{k} hasvel_sspd
vsense{k} out{k} 0 0.9
"""

PUMP_LEVELS = (0.0, 0.1, -0.1, 0.25, -0.25, 0.5, -0.5, 0.9, -0.9, 1.4, -1.4)
PUMP_REPEAT = 2  # cycles at each later level
STEP_CYCLES = 4  # cycles at the first step, 0 to PUMP_LEVELS[1], for the shares of later cycles
# At ss the bias takes some 40 ns to start, so the first cycles are left out and zero is held again last.
PUMP_SETTLE = 3


def pump_schedule():
    """Held level of every cycle. The first PUMP_SETTLE cycles hold zero while the bias starts."""
    levels = [0.0] * PUMP_SETTLE + [PUMP_LEVELS[1]] * STEP_CYCLES
    for level in PUMP_LEVELS[2:] + (PUMP_LEVELS[0],):
        levels += [level] * PUMP_REPEAT
    return levels


def pump_deck(vdd, slope):
    """The pump deck; slope is the ring's differential edge rate at its crossing, V/s."""
    levels = pump_schedule()
    centre = vdd / 2
    detectors = ""
    for k in range(4):
        detectors += f"xbias{k} vdd 0 ib{k} ib_cp{k} ib_trim{k} hasvel_bias\n"
        detectors += (f"xmcp{k} ib_cp{k} ib_cp{k} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 "
                      f"ps=4.58\n")
        detectors += (f"xmtrim{k} ib_trim{k} ib_trim{k} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 "
                      f"pd=40.58 ps=40.58\n")
        detectors += PUMP_DETECTOR.format(k=k, nsel1="high" if k & 2 else "low", nsel0="high" if k & 1 else "low")

    # ring-like edges and tap edges
    swing = 1.2
    ramp_plus, ramp_minus, tap = [f"0 {centre - swing / 2:.5g}"], [f"0 {centre + swing / 2:.5g}"], ["0 0"]
    half = swing / slope
    for cycle in range(len(levels)):
        base = cycle * 20e-9 + 0.5e-9
        if cycle:
            offset = RAMP_OFFSETS[cycle % len(RAMP_OFFSETS)]
            for time, level in ((base + offset - half, -swing), (base + offset + half, swing),
                                (base + 5e-9, swing), (base + 5.1e-9, -swing)):
                ramp_plus.append(f"{time:.6g} {centre + level / 2:.5g}")
                ramp_minus.append(f"{time:.6g} {centre - level / 2:.5g}")
            edge = base + TAP_OFFSETS[cycle % len(TAP_OFFSETS)] - 0.1e-9
            tap += [f"{edge:.6g} 0", f"{edge + 50e-12:.6g} {vdd:g}", f"{base + 5e-9:.6g} {vdd:g}",
                    f"{base + 5.05e-9:.6g} 0"]

    measures = f"let mid = {vdd / 2:g}\n"
    for cycle in range(len(levels)):
        start, stop = cycle * 20e-9 + 0.3e-9, (cycle + 1) * 20e-9 + 0.3e-9
        for k in range(4):
            measures += f"meas tran q{k}_{cycle} integ i(vsense{k}) from={start:.4g} to={stop:.4g}\n"
        if cycle:
            measures += f"meas tran trk_{cycle} when v(xsspdr.trk)=mid fall={cycle}\n"
            measures += f"meas tran rp_{cycle} find v(vspr) at={start + 5e-9:.4g}\n"
            measures += f"meas tran rn_{cycle} find v(vsnr) at={start + 5e-9:.4g}\n"
            measures += f"meas tran cross_{cycle} when v(inrp)=v(inrn) rise=1 td={start - 1e-9:.4g}\n"
            measures += f"meas tran tapat_{cycle} when v(tap)=mid rise=1 td={start - 1e-9:.4g}\n"
            measures += f"meas tran hi_{cycle} find v(phase_hi) at={start + 15e-9:.4g}\n"
            measures += f"meas tran lo_{cycle} find v(phase_lo) at={start + 15e-9:.4g}\n"
    measures += "meas tran pump_on when v(xsspd0.henb)=mid fall=2\n"
    measures += "meas tran pump_off when v(xsspd0.henb)=mid rise=2\n"
    stop = len(levels) * 20e-9 + 0.5e-9
    deck = PUMP_DECK
    for key, text in (("{plus}", " ".join(_steps(levels, centre, +1))),
                      ("{minus}", " ".join(_steps(levels, centre, -1))),
                      ("{detectors}", detectors), ("{measures}", measures), ("{stop}", f"{stop:.4g}"),
                      ("{ramp_plus}", " ".join(ramp_plus)), ("{ramp_minus}", " ".join(ramp_minus)),
                      ("{tap}", " ".join(tap))):
        deck = deck.replace(key, text)
    return deck


def _steps(levels, centre, sign):
    points = [f"0 {centre + sign * levels[0] / 2:.5g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = (cycle - 1) * 20e-9 + 5e-9
            points.append(f"{change:.5g} {centre + sign * levels[cycle - 1] / 2:.5g}")
            points.append(f"{change + 0.1e-9:.5g} {centre + sign * levels[cycle] / 2:.5g}")
    return points


# HELPER: PFD, PUMP AND DIVIDER

HELPER_DECK = """\
model helper: PFD dead zone, helper pump currents, divider count against clock frequency
.include header.spice
.include cells.spice
.option method=trap noinit

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* PFD
* div lags ref by a set time in each 20 ns cycle, so positive lags ask for up pulses. The dead zone is
* the lag less the width that reaches the pump.
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
vdiv div_source 0 pwl({divider})
xrefbuf ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
xdivbuf div_source 0 0 vbench vbench div sky130_fd_sc_hd__clkbuf_4
cref ref 0 10f
cdiv div 0 10f
xpfd vdd 0 ref div high up dn slip hasvel_pfd
cup up 0 10f
cdn dn 0 10f
xupload up 0 0 vbench vbench upload sky130_fd_sc_hd__inv_2
xdnload dn 0 0 vbench vbench dnload sky130_fd_sc_hd__inv_2

* HELPER PUMP
* The pump's switch inputs are held, and vctrl is held at 0.9 V through an ammeter.
xbias vdd 0 ib_sspd ib_cp ib_trim hasvel_bias
xmsspd ib_sspd ib_sspd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vpump_up set_up 0 0
vpump_dn set_dn 0 0
xbuf_up set_up 0 0 vbench vbench pump_up sky130_fd_sc_hd__buf_2
xbuf_dn set_dn 0 0 vbench vbench pump_dn sky130_fd_sc_hd__buf_2
xcp vdd 0 pump_up pump_dn high ib_cp pump_out hasvel_cp
vmeter pump_out 0 0.9

.control
alter vpump_up dc = {vdd}
op
let up_ua = i(vmeter) * 1e6
echo "up_ua = $&up_ua"
alter vpump_up dc = 0
alter vpump_dn dc = {vdd}
op
let dn_ua = -i(vmeter) * 1e6
echo "dn_ua = $&dn_ua"
alter vpump_dn dc = 0

tran 10p {pfd_stop} 0 20p
{pfd_measures}
.endc
.end
"""

DIVIDER_DECK = """\
model divider: count of each nsel against the clock frequency
.include header.spice
.include cells.spice
.option method=trap noinit

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* DIVIDERS
* One divider for each nsel, each behind its own clkbuf_16, as the sweep of the divider bench drives it.
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 0.4n 1n)
{dividers}
.control
let mid = {vdd} / 2
{divider_runs}.endc
.end
"""

PFD_LAGS = (0.0, 2.6e-9, 2.2e-9, -2.6e-9, -2.2e-9, 0.8e-9, -0.8e-9)
DIVIDER_GHZ = (1.2, 1.6, 2.0, 2.5, 3.2, 4.0)
DIVIDER_SETTLE = 2  # divided periods dropped
DIVIDER_COUNTED = 3  # divided periods counted


def helper_decks(vdd):
    """The PFD and pump deck, and the divider deck."""
    points = ["0 0"]
    for cycle, lag in enumerate(PFD_LAGS):
        rise = 2e-9 + cycle * 20e-9 + lag
        points += [f"{rise:.5g} 0", f"{rise + 0.1e-9:.5g} {vdd:g}", f"{rise + 10e-9:.5g} {vdd:g}",
                   f"{rise + 10.1e-9:.5g} 0"]
    measures = f"let mid = {vdd / 2:g}\n"
    for cycle in range(len(PFD_LAGS)):
        start, stop = cycle * 20e-9 - 6e-9 if cycle else 0, cycle * 20e-9 + 12e-9
        measures += f"meas tran upw_{cycle} integ v(up) from={start:.5g} to={stop:.5g}\n"
        measures += f"meas tran dnw_{cycle} integ v(dn) from={start:.5g} to={stop:.5g}\n"
    dividers = ""
    for k in range(4):
        dividers += (f"xclk{k} clock_source 0 0 vbench vbench clock{k} sky130_fd_sc_hd__clkbuf_16\n"
                     f"cclk{k} clock{k} 0 10f\n"
                     f"xdiv{k} vdd 0 clock{k} {'high' if k & 2 else 'low'} {'high' if k & 1 else 'low'} "
                     f"divided{k} hasvel_div\ncdiv{k} divided{k} 0 10f\n"
                     f"xdivload{k} divided{k} 0 0 vbench vbench divload{k} sky130_fd_sc_hd__clkbuf_4\n")
    runs = ""
    for index, ghz in enumerate(DIVIDER_GHZ):
        period = 1e-9 / ghz
        edge = min(50e-12, 0.2 * period)
        stop = (DIVIDER_SETTLE + DIVIDER_COUNTED + 0.2) * 15 * period
        runs += (f"alter @vclock[pulse] = [ 0 {vdd:g} 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.4g} {period:.4g} ]\n"
                 f"tran {period / 20:.4g} {stop:.4g}\n")
        for k in range(4):
            n = 12 + k
            # A window of exactly DIVIDER_COUNTED divided periods holds that many rising edges wherever
            # the divider's count started.
            start = DIVIDER_SETTLE * n * period
            end = start + DIVIDER_COUNTED * n * period
            runs += (f"let high = v(divided{k}) gt mid\n"
                     f"let inside = (time gt {start:.5g}) * (time le {end:.5g})\n"
                     f"let last = length(high) - 1\n"
                     f"let rises = mean(inside[1,last] * high[1,last] * (1 - high[0,last-1])) * last\n"
                     f"let ratio = rises / {DIVIDER_COUNTED}\n"
                     f"echo \"count{index}_n{n} = $&ratio\"\n")
        if index == 0:
            # clock to divided edge at nsel 2, from the divider's own clock input
            runs += (f"meas tran divided_edge when v(divided2)=mid rise=2\n"
                     f"let before = divided_edge - {period:.6g}\n"
                     f"meas tran clock_edge when v(clock2)=mid rise=1 td=$&before\n"
                     f"let delay_ps = (divided_edge - clock_edge) * 1e12\n"
                     f"echo \"divider_delay_ps = $&delay_ps\"\n")
        runs += "destroy all\n" if index < len(DIVIDER_GHZ) - 1 else ""
    deck = HELPER_DECK.replace("{divider}", " ".join(points)).replace("{pfd_measures}", measures)
    helper = deck.replace("{pfd_stop}", f"{len(PFD_LAGS) * 20e-9:.5g}").replace("{vdd}", f"{vdd:g}")
    divider = DIVIDER_DECK.replace("{dividers}", dividers).replace("{divider_runs}", runs)
    return helper, divider.replace("{vdd}", f"{vdd:g}")


def helper_figures(figures, vdd, run):
    """Dead zones, pump currents, top count and what the divider counts beyond it."""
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

    top, overrun = None, None
    for index, ghz in enumerate(DIVIDER_GHZ):
        ratios = [figure(figures, f"count{index}_n{12 + k}", run) for k in range(4)]
        if all(abs(ratio - 1) < 0.05 for ratio in ratios):
            if overrun is None:
                top = ghz * 1e9
        elif overrun is None:
            overrun = min(ratios)
    if top is None:
        raise FitError(f"{run}: the divider does not count at {DIVIDER_GHZ[0]} GHz")
    if overrun is None:
        overrun = 1.0
    return {"dead_zone_up": float(np.mean(up_zone)), "dead_zone_dn": float(np.mean(dn_zone)),
            "helper_up": figure(figures, "up_ua", run) * 1e-6, "helper_dn": figure(figures, "dn_ua", run) * 1e-6,
            "divider_top": top, "divider_overrun": overrun,
            "divider_delay": figure(figures, "divider_delay_ps", run) * 1e-12}


# FILTER AND WINDOW

FILTER_DECK = """\
model filter: R, C1 and C2 from the admittance, preset time constant, window thresholds
.include header.spice
.include cells.spice
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* FILTER UNDER TEST
* preset low, vctrl driven by a probe at 0.9 V
vprobe probe 0 dc 0.9 ac 1
xfilter vdd 0 probe low vpreset_probe hasvel_filter
vpreset_probe vpreset_probe 0 0.9

* PRESET
* A second filter presets from the window ladder's centre tap, starting 0.4 V low.
vpreset set_preset 0 pwl(0 0 0.2u 0 0.2001u {vdd})
xbuf_preset set_preset 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2
xpresetting vdd 0 vctrl_preset preset vpreset hasvel_filter
vclock clock 0 0
vw1 set_w1 0 0
vw0 set_w0 0 0
xbuf_w1 set_w1 0 0 vbench vbench wsel1 sky130_fd_sc_hd__buf_2
xbuf_w0 set_w0 0 0 vbench vbench wsel0 sky130_fd_sc_hd__buf_2
xwindow vdd 0 vctrl_window clock wsel1 wsel0 win_hi win_lo vpreset hasvel_window
vwindow vctrl_window 0 0.9
.ic v(vctrl_preset)=0.5 v(xpresetting.zero)=0.5

.control
ac lin 1 1k 1k
let low_y = -i(vprobe)
let c_total_pf = imag(low_y) / (2 * pi * 1k) * 1e12
echo "c_total_pf = $&c_total_pf"
ac lin 1 50meg 50meg
let high_y = -i(vprobe)
let g_us = real(high_y) * 1e6
let b_us = imag(high_y) * 1e6
echo "g_us = $&g_us"
echo "b_us = $&b_us"
{wsel}
tran 2n 2.2u
meas tran settled find v(vctrl_preset) at=2.2u
let level = settled - (settled - 0.5) / exp(1)
meas tran reach when v(vctrl_preset)=$&level rise=1
let preset_tau_ns = (reach - 0.2u) * 1e9
echo "preset_v = $&settled"
echo "preset_tau_ns = $&preset_tau_ns"
.endc
.end
"""


def filter_deck(vdd):
    lines = ""
    for wsel in range(4):
        lines += f"alter vw1 dc = {((wsel >> 1) & 1) * vdd:g}\nalter vw0 dc = {(wsel & 1) * vdd:g}\nop\n"
        lines += f"let volts = v(xwindow.selhi)\necho \"high{wsel}_v = $&volts\"\n"
        lines += f"let volts = v(xwindow.sello)\necho \"low{wsel}_v = $&volts\"\n"
    lines += "alter vw1 dc = 0\nalter vw0 dc = 0\n"
    return FILTER_DECK.replace("{wsel}", lines).replace("{vdd}", f"{vdd:g}")


def filter_figures(figures, run):
    """R, C1 and C2 from the admittance at 1 kHz and 50 MHz, solved exactly for the series branch."""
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
    result = {"resistance": resistance, "c1": c1, "c2": c2,
              "preset_voltage": figure(figures, "preset_v", run),
              "preset_tau": figure(figures, "preset_tau_ns", run) * 1e-9,
              "window_high": tuple(figure(figures, f"high{w}_v", run) for w in range(4)),
              "window_low": tuple(figure(figures, f"low{w}_v", run) for w in range(4))}
    if result["preset_tau"] <= 0:
        raise FitError(f"{run}: preset time constant is not positive")
    return result


# DETECTOR

def ring_edge(folder, run):
    """Differential waveform around one rising crossing, its edge rate and the slip taps' offsets from it."""
    data = measure.read_wrdata(Path(folder) / "ring_wave.txt")
    time = data["time"]
    diff = data["v(outp)"] - data["v(outn)"]
    crossings = measure.crossings(time, diff, 0.0, rising=True, hysteresis=0.1)
    crossings = crossings[crossings > RING_SETTLE]
    if crossings.size < 4:
        raise FitError(f"{run}: the ring gives {crossings.size} crossings after settling, 4 needed")
    period = float(np.median(np.diff(crossings)))
    centre = crossings[-2]
    offsets = np.linspace(-period / 2, period / 2, 401)
    shape = np.interp(centre + offsets, time, diff)
    slope = float(np.interp(centre + 2e-12, time, diff) - np.interp(centre - 2e-12, time, diff)) / 4e-12
    vdd = float(np.max(data["v(tap_early)"]))
    early = measure.crossings(time, data["v(tap_early)"], vdd / 2, rising=True)
    late = measure.crossings(time, data["v(tap_late)"], vdd / 2, rising=True)
    early, late = early[early < centre], late[late > centre]
    if early.size == 0 or late.size == 0:
        raise FitError(f"{run}: a slip tap has no edge beside the ring's crossing")
    return {"period": period, "offsets": offsets, "shape": shape, "slope": slope,
            "early": float(centre - early[-1]), "late": float(late[0] - centre)}


def pump_figures(figures, run):
    """Steady charge against the held input for each nsel, the shares of later cycles, the sampling offset
    at which the held difference is zero, and the slip flip-flops' capture instant."""
    levels = pump_schedule()
    charges = [[figure(figures, f"q{k}_{cycle}", run) for cycle in range(len(levels))] for k in range(4)]
    inputs = sorted(set(levels))

    # shares of a sample's charge in its own cycle and the two after, from the step at the third cycle
    before, step = PUMP_SETTLE - 1, PUMP_SETTLE
    shares_by_nsel = []
    for k in range(4):
        change = charges[k][step + STEP_CYCLES - 1] - charges[k][before]
        if abs(change) < 1e-17:
            raise FitError(f"{run}: the held step moves no charge")
        share0 = (charges[k][step] - charges[k][before]) / change
        share1 = (charges[k][step + 1] - charges[k][step]) / change
        shares_by_nsel.append((share0, share1, 1 - share0 - share1))
    shares = tuple(float(np.mean([row[j] for row in shares_by_nsel])) for j in range(3))
    if min(shares) < -0.5 or max(shares) > 1.5:
        raise FitError(f"{run}: the pump's step shares {shares} are not a spread of one charge")

    # Every cycle's charge carries the tails of the two levels before it, so the charge of each level held
    # steadily is solved from all cycles together.
    curves = []
    for k in range(4):
        rows, values = [], []
        for cycle in range(PUMP_SETTLE, len(levels)):
            row = np.zeros(len(inputs))
            for lag, share in enumerate(shares_by_nsel[k]):
                row[inputs.index(levels[cycle - lag])] += share
            rows.append(row)
            values.append(charges[k][cycle])
        solved, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
        if rank < len(inputs):
            raise FitError(f"{run}: the staircase does not separate every held level")
        # The pump's slow tail leaves the zero level, read between two large levels, some 0.1 fC off at ss,
        # so zero takes the mean of the three smallest levels, which keeps the slope through it from +-0.1 V.
        centre = inputs.index(0.0)
        solved[centre] = np.mean(solved[centre - 1:centre + 2])
        curves.append(tuple(float(q) for q in solved))
    curves = tuple(curves)

    offsets, held = [], []
    for cycle in range(1, len(levels)):
        offsets.append(figure(figures, f"cross_{cycle}", run) - figure(figures, f"trk_{cycle}", run))
        held.append(figure(figures, f"rp_{cycle}", run) - figure(figures, f"rn_{cycle}", run))
    offsets, held = np.array(offsets), np.array(held)
    # The held difference carries some 0.1 V of cycle-to-cycle scatter, so its zero comes from a line
    # through the samples inside +-0.5 V rather than from the two around the sign change.
    inside = np.abs(held) < 0.5
    if inside.sum() < 5 or not (held.max() > 0 > held.min()):
        raise FitError(f"{run}: the held difference does not pass through zero over the offsets")
    slope, intercept = np.polyfit(offsets[inside], held[inside], 1)
    if slope >= 0:
        raise FitError(f"{run}: the held difference does not fall as the edge comes later")
    held_zero = float(-intercept / slope)
    if not offsets.min() < held_zero < offsets.max():
        raise FitError(f"{run}: the held zero lies outside the offsets swept")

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
    return {"inputs": tuple(inputs), "curves": curves, "shares": shares,
            "held_zero": held_zero, "capture": capture, "start": start, "width": width}


def detector_table(edge, pump, points=161):
    """Charge against phase error for each nsel, the ring's own edge through the sampler and the pump."""
    period = edge["period"]
    phases = np.linspace(-period / 2, period / 2, points)
    # A lagging ring (positive phase) is sampled before its crossing, shifted by the sampler's own offset.
    sampled = np.interp(pump["held_zero"] - phases, edge["offsets"], edge["shape"])
    rows = tuple(tuple(float(q) for q in np.interp(sampled, pump["inputs"], curve)) for curve in pump["curves"])
    return tuple(float(p) for p in phases), rows


# KICK

def kick(runs):
    folder = runs.folder / "kick"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(runs.header)
    for shared in ("cells.spice", ".spiceinit"):
        shutil.copyfile(runs.base / shared, folder / shared)
    figures = spice.figures(spice.run((BENCHES / "kick.sp").read_text(), folder, "kick"))
    return figure(figures, "kick_ps", "kick") * 1e-12, figure(figures, "pull_signed_fraction", "kick")


# FIT

def targets():
    return {nsel: (model.N_BASE + nsel) * model.F_REF for nsel in range(4)}


def measure_all(corner, folder, temperatures=None, jobs=2, every_band=True, with_kick=True):
    """Every bench of the fit at one corner. Returns the parameters and the bands picked for each N."""
    runs = Runs(corner, folder)
    temperatures = tuple(float(t) for t in (temperatures or (runs.temperature,)))
    trim_run, trim = runs.run("trim", trim_deck(runs.vdd, TRIM_CODES))
    trim_voltages = {code: figure(trim, f"code{code}_v", "trim") for code in TRIM_CODES}
    ring = Ring(runs, trim_voltages)
    picked, edges = {}, {}

    def oscillator(temperature):
        bands = search_bands(ring, temperature, targets().values())
        picked[temperature] = bands
        chosen = sorted({band for pair in bands.values() for band in pair})
        if every_band:
            for band in range(16):
                ring.frequency(temperature, band)
            chosen = sorted(set(chosen) | {0, 5, 10, 15})
        for band in chosen:
            ring.measure(temperature, band, CONTROL_GRID)
        detector_band = bands[targets()[2]][0]
        vctrl = _crossing(ring, temperature, detector_band, targets()[2])
        (_,), wave_folder = ring.measure(temperature, detector_band, [vctrl], wave=True)
        edges[temperature] = ring_edge(wave_folder, f"ring wave at {temperature:g} C")
        return detector_band

    def trim_law(band):
        temperature = temperatures[0]
        return [ring.measure(temperature, band, [SEARCH_CONTROL], trim=code)[0] for code in TRIM_CODES]

    def pump():
        slope = next(iter(edges.values()))["slope"]
        _, figures = runs.run("pump", pump_deck(runs.vdd, slope))
        return pump_figures(figures, "pump")

    def helper():
        helper_text, divider_text = helper_decks(runs.vdd)
        _, figures = runs.run("helper", helper_text)
        _, more = runs.run("divider", divider_text)
        figures.update(more)
        _, filtered = runs.run("filter", filter_deck(runs.vdd))
        return helper_figures(figures, runs.vdd, "helper"), filter_figures(filtered, "filter")

    # kick.sp is the longest run, so it takes the second thread while everything else runs in turn.
    with ThreadPoolExecutor(max_workers=1) as pool:
        kicked = pool.submit(kick, runs) if with_kick and jobs > 1 else None
        detector_band = oscillator(temperatures[0])
        pumped = pump()
        for temperature in temperatures[1:]:
            oscillator(temperature)
        law = trim_law(detector_band)
        helper_values, filter_values = helper()
        if kicked:
            kick_time, pull = kicked.result()
        else:
            kick_time, pull = kick(runs) if with_kick else (0.0, 0.0)

    detector_temperatures = tuple(sorted(edges))
    tables = [detector_table(edges[t], pumped) for t in detector_temperatures]
    nearest = min(detector_temperatures, key=lambda t: abs(t - runs.temperature))
    edge = edges[nearest]
    scale = [edge["period"] * f for f in targets().values()]
    rings = ring.rows()
    mid = law[TRIM_CODES.index(TRIM_MID)]
    parameters = model.Parameters(
        corner=corner, vdd=runs.vdd,
        ring_temperatures=rings[0], ring_bands=rings[1], ring_controls=rings[2], ring_frequencies=rings[3],
        trim_codes=TRIM_CODES, trim_voltages=tuple(trim_voltages[c] for c in TRIM_CODES),
        trim_factors=tuple(f / mid for f in law), trim_tau=figure(trim, "tau_us", "trim") * 1e-6,
        kick=kick_time, pull=pull,
        detector_temperatures=detector_temperatures,
        detector_frequencies=tuple(1 / edges[t]["period"] for t in detector_temperatures),
        detector_phases=tuple(tuple(table[0]) for table in tables),
        detector_charges=tuple(table[1] for table in tables),
        pump_shares=pumped["shares"],
        pump_start=pumped["start"], pump_width=pumped["width"],
        slip_lag=tuple(edge["early"] / s + pumped["capture"] for s in scale),
        slip_lead=tuple(edge["late"] / s - pumped["capture"] for s in scale),
        sources={"ring": "model ring runs", "detector": "model pump run and ring waves",
                 "helper": "model helper and divider runs", "filter": "model filter run",
                 "kick": "benches/kick.sp" if with_kick else "not run"},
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
