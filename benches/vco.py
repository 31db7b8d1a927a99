"""Every band of the ring at both ends of the control range with the trim at mid code."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hasvel import spice, vco  # noqa: E402

BANDS = range(16)
CONTROL_TENTHS = (5, 13)
MID_CODE = 64
NOMINAL_TRIM = 0.45 + MID_CODE * 0.007
STEPS_PER_PERIOD = 50
PERIODS = 14

# The first band of each sweep has no measured period to size its run from, so it steps as for the
# fastest ring any corner gives and runs long enough for the slowest.
FIRST_STEP = "11p"
FIRST_STOP = "20n"

DECK = """\
vco bench: ring with its sampler, divider and output buffer loads
.include header.spice
.include cells.spice

* SUPPLIES
vsupply vdd 0 {{vdd}}
vground vss 0 0

* BAND CODE
vband3 band3_in 0 0
vband2 band2_in 0 0
vband1 band1_in 0 0
vband0 band0_in 0 0
xbuf3 band3_in vss vss vdd vdd band3 sky130_fd_sc_hd__buf_2
xbuf2 band2_in vss vss vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuf1 band1_in vss vss vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf0 band0_in vss vss vdd vdd band0 sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
* vctrl sees the loop filter's ripple capacitor.
vcontrol control_in 0 0.9
xrcontrol control_in vctrl vss sky130_fd_pr__res_high_po_0p69 l=2
xccontrol vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

{trim}
* RING
xring vdd vss vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring
cwoutp outp vss 4f
cwoutn outn vss 4f

* SAMPLER LOAD
* The sampler's switches and hold capacitors with their gates held in the track phase: one conducting
* gate into the hold node and one open dummy gate on each side, as hasvel_sspd presents in either phase.
xmnon_p outp vdd holdp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpon_p outp vss holdp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchold_p holdp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnoff_p outp vss dummyp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpoff_p outp vdd dummyp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdummy_p dummyp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnon_n outn vdd holdn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpon_n outn vss holdn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchold_n holdn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnoff_n outn vss dummyn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpoff_n outn vdd dummyn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdummy_n dummyn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* DIVIDER AND OUTPUT LOADS
* Inverters with the input devices of a kit inv_4 and of a clkbuf_16 stand in for the divider's clock
* input and for the clock tree behind the output buffer.
cwtapdiv tap_div vss 5f
xmndiv divider_clock tap_div vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmpdiv divider_clock tap_div vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwtapout tap_out vss 5f
xoutbuf vdd vss tap_out clk_out hasvel_outbuf
xmntree tree clk_out vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmptree tree clk_out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwclkout clk_out vss 100f

.option method=trap
* A small kick starts the ring. A full-swing one jolts the starvers' gate lines, which then take some
* 30 ns to settle and hold the frequency 1% off while they do.
.ic v(xring.a1)=0.95 v(xring.b1)=0.85
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
let rail = @vsupply[dc]
{sweeps}.endc
.end
"""

TRIM = """\
* TRIM AT MID CODE
vtrimming trim_in 0 {volts}
xrtrim trim_in vtrim vss sky130_fd_pr__res_high_po_0p69 l=20
cwtrim vtrim vss 8f
"""

# The bias and the trim DAC sit still through the sweep, so they run once at their operating point and
# the sweep holds vtrim at the voltage they give. Left in the sweep they would double its run time.
TRIM_POINT = """\
vco bench: trim DAC at mid code
.include header.spice
.include cells.spice
vsupply vdd 0 {{vdd}}
vground vss 0 0
xbias vdd vss ib_sspd ib_cp ib_trim hasvel_bias
xmsspd ib_sspd ib_sspd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
{buffers}xtrim vdd vss trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast ib_trim vtrim hasvel_trim
.control
op
let volts = v(vtrim)
echo "vtrim_v = $&volts"
.endc
.end
"""

SWEEP = """\
alter vcontrol dc = {volts}
let step = 0
let stop = 0
{bands}"""

BAND = """\
{bits}if step > 0
  tran $&step $&stop
else
  tran {first_step} {first_stop}
end
let diff = v(outp) - v(outn)
wrdata {wave} diff
meas tran early when diff=0 rise=4 > /dev/null
meas tran late when diff=0 rise=8 > /dev/null
let period = (late - early)/4
let step = period/{steps}
let stop = {periods}*1.25*period
"""


def defined(name):
    """Whether a subcircuit is among the cells that the run will include."""
    texts = [path.read_text() for path in spice.CELLS.glob("*.spice")]
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        texts.append(Path(netlist).read_text())
    return any(name in spice.subcircuits(text) for text in texts)


def trim_voltage(folder):
    """vtrim at mid code from the bias and trim cells, or the nominal DAC voltage while they are missing."""
    if not (defined("hasvel_trim") and defined("hasvel_bias")):
        return NOMINAL_TRIM
    buffers = ""
    for bit in range(7):
        level = "{vdd}" if (MID_CODE >> bit) & 1 else "0"
        buffers += f"vtrim{bit} trim{bit}_in 0 {level}\n"
        buffers += f"xtrimbuf{bit} trim{bit}_in vss vss vdd vdd trim{bit} sky130_fd_sc_hd__buf_2\n"
    buffers += "vfast fast_in 0 0\nxfastbuf fast_in vss vss vdd vdd trim_fast sky130_fd_sc_hd__buf_2\n"
    output = spice.run(TRIM_POINT.format(buffers=buffers), folder, "trim")
    volts = spice.figures(output).get("vtrim_v")
    if volts is None:
        raise spice.SimulationError("the trim operating point printed no vtrim")
    return volts


def wave_name(band, tenths):
    return f"wave_band{band}_vctrl{tenths}.txt"


def deck(trim_volts):
    sweeps = ""
    for tenths in CONTROL_TENTHS:
        bands = ""
        for band in BANDS:
            bits = "".join(f"alter vband{bit} dc = {'rail' if (band >> bit) & 1 else '0'}\n" for bit in range(4))
            bits = bits.replace("dc = rail", "dc = $&rail")
            bands += BAND.format(bits=bits, first_step=FIRST_STEP, first_stop=FIRST_STOP,
                                 wave=wave_name(band, tenths), steps=STEPS_PER_PERIOD, periods=PERIODS)
        sweeps += SWEEP.format(volts=tenths / 10, bands=bands)
    return DECK.format(trim=TRIM.format(volts=f"{trim_volts:.6f}"), sweeps=sweeps)


def measure(folder):
    """Frequencies in Hz keyed by (band, tenths of a volt of vctrl)."""
    found = {}
    for tenths in CONTROL_TENTHS:
        for band in BANDS:
            time, signal = vco.read_waveform(folder / wave_name(band, tenths))
            try:
                found[band, tenths] = vco.frequency(time, signal)
            except vco.MeasurementError as error:
                raise vco.MeasurementError(f"band {band} at vctrl {tenths / 10} V: {error}") from error
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner from the limits (default: signoff's, else tt)")
    parser.add_argument("--temp", type=float, help="temperature in C, overriding the corner's")
    args = parser.parse_args(argv)

    under_signoff = "SIGNOFF_DIR" in os.environ
    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or "tt"
    if under_signoff:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        spice.corner(corner)
        label = corner if args.temp is None else f"{corner}_{args.temp:g}c"
        folder = spice.ROOT / "build" / "bench" / "vco" / label
    spice.prepare(folder, None if under_signoff and args.corner is None else corner)
    if args.temp is not None:
        header = folder / "header.spice"
        header.write_text(re.sub(r"^\.temp .*$", f".temp {args.temp:g}", header.read_text(), flags=re.M))
    for old in folder.glob("wave_*.txt"):
        old.unlink()

    try:
        trim_volts = trim_voltage(folder)
        spice.run(deck(trim_volts), folder, "vco")
        found = measure(folder)
    except (spice.SimulationError, vco.MeasurementError) as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1

    low, high = CONTROL_TENTHS
    bands = [(found[band, low], found[band, high]) for band in BANDS]
    for band, (slow, fast) in zip(BANDS, bands):
        print(f"band {band:2d}: {slow / 1e6:7.1f} to {fast / 1e6:7.1f} MHz", file=sys.stderr)
    try:
        least = vco.overlap(bands)
    except vco.MeasurementError as error:
        print(f"vco: {error}", file=sys.stderr)
        return 1
    print(f"fmin_mhz = {min(found.values()) / 1e6:.2f}")
    print(f"fmax_mhz = {max(found.values()) / 1e6:.2f}")
    print(f"overlap_pct = {least:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
