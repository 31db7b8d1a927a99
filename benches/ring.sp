ring oscillator with its sampler, divider and output buffer loads
.include header.spice
.include cells.spice

* SUPPLIES
* The ring has its own supply source so that its power is read apart from the loads and drivers.
vring vddring 0 {vdd}
vsupply vdd 0 {vdd}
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

* BIAS AND TRIM
* The trim DAC sits at mid code (64) unless a run below sets another code.
xbias vdd vss ib_sspd ib_cp ib_trim hasvel_bias
xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtrim6 trim6_in 0 {vdd}
vtrim5 trim5_in 0 0
vtrim4 trim4_in 0 0
vtrim3 trim3_in 0 0
vtrim2 trim2_in 0 0
vtrim1 trim1_in 0 0
vtrim0 trim0_in 0 0
vfast fast_in 0 0
xtrimbuf6 trim6_in vss vss vdd vdd trim6 sky130_fd_sc_hd__buf_2
xtrimbuf5 trim5_in vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xtrimbuf4 trim4_in vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xtrimbuf3 trim3_in vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xtrimbuf2 trim2_in vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xtrimbuf1 trim1_in vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xtrimbuf0 trim0_in vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xfastbuf fast_in vss vss vdd vdd trim_fast sky130_fd_sc_hd__buf_2
xtrim vdd vss trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast ib_trim vtrim hasvel_trim
cwtrim vtrim vss 8f

* CONTROL VOLTAGE
* vctrl sees the loop filter's ripple capacitor.
vcontrol control_in 0 0.9
xrcontrol control_in vctrl vss sky130_fd_pr__res_high_po_0p69 l=2
xccontrol vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* RING
xring vddring vss vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring
cwoutp outp vss 4f
cwoutn outn vss 4f

* SAMPLER
* The sampler tracks, which is the load the ring's buffers see while the switches are closed. The pump
* is off, so vctrl takes no charge from it.
vtrack track_in 0 {vdd}
vhold hold_in 0 0
venable enable_in 0 0
vnsel1 nsel1_in 0 {vdd}
vnsel0 nsel0_in 0 0
xtrackbuf track_in vss vss vdd vdd s_track sky130_fd_sc_hd__buf_2
xholdbuf hold_in vss vss vdd vdd s_hold sky130_fd_sc_hd__buf_2
xenablebuf enable_in vss vss vdd vdd sspd_en sky130_fd_sc_hd__buf_2
xnselbuf1 nsel1_in vss vss vdd vdd nsel1 sky130_fd_sc_hd__buf_2
xnselbuf0 nsel0_in vss vss vdd vdd nsel0 sky130_fd_sc_hd__buf_2
xsspd vdd vss outp outn s_track s_hold sspd_en nsel1 nsel0 ib_sspd vsp vsn vctrl hasvel_sspd

* DIVIDER AND OUTPUT BUFFER
* The divider counts N = 14, and a kit inverter stands in for the PFD input behind it.
cwtapdiv tap_div vss 5f
xdiv vdd vss tap_div nsel1 nsel0 div hasvel_div
cwdiv div vss 5f
xpfdin div vss vss vdd vdd pfd_input sky130_fd_sc_hd__inv_1
cwtapout tap_out vss 5f
xoutbuf vdd vss tap_out clk_out hasvel_outbuf
xclkload clk_out vss vss vdd vdd clock_tree sky130_fd_sc_hd__clkbuf_16
cwclkout clk_out vss 100f

.option method=trap
* A small kick starts the ring. A full-swing one jolts the starvers' gate lines, which then take some
* 30 ns to settle and hold the frequency 1% off while they do.
.ic v(xring.a1)=0.95 v(xring.b1)=0.85
.save v(outp) v(outn) i(vring) v(tap_div) v(clk_out) v(tap_early) v(tap_late)

.control
* The band used for power, gain and trim is the one that runs at 700 MHz at vctrl = 0.9 V.
let centre = 6
let rail = @vring[dc]

* BANDS ACROSS THE CONTROL RANGE
* Each run lasts about 16 periods of its band at vctrl = 0.5 V and measures the last ten.
foreach band 0 5 10 15
  let code = $band
  let bit3 = rail*floor(code/8)
  let bit2 = rail*(floor(code/4) - 2*floor(code/8))
  let bit1 = rail*(floor(code/2) - 2*floor(code/4))
  let bit0 = rail*(code - 2*floor(code/2))
  alter vband3 dc = $&bit3
  alter vband2 dc = $&bit2
  alter vband1 dc = $&bit1
  alter vband0 dc = $&bit0
  let stop = (18 + 2.2*code)*1e-9
  foreach tenths 5 9 13
    let volts = $tenths/10
    alter vcontrol dc = $&volts
    tran 15p $&stop
    let diff = v(outp) - v(outn)
    meas tran tbegin when diff=0 rise=6 > /dev/null
    meas tran tend when diff=0 rise=16 > /dev/null
    let mhz = 10/(tend - tbegin)/1e6
    set mhz$tenths = "$&mhz"
    echo "f_band{$band}_vctrl{$tenths}_mhz = $&mhz"
  end
  let span_pct = 100*($mhz13 - $mhz5)/$mhz9
  echo "span_band{$band}_pct = $&span_pct"
end

* CENTRE BAND
let code = centre
let bit3 = rail*floor(code/8)
let bit2 = rail*(floor(code/4) - 2*floor(code/8))
let bit1 = rail*(floor(code/2) - 2*floor(code/4))
let bit0 = rail*(code - 2*floor(code/2))
alter vband3 dc = $&bit3
alter vband2 dc = $&bit2
alter vband1 dc = $&bit1
alter vband0 dc = $&bit0

* frequency, power, output slope and swing at vctrl = 0.9 V, over 20 periods
alter vcontrol dc = 0.9
tran 6p 40n
let diff = v(outp) - v(outn)
let slope = deriv(diff)
meas tran tbegin when diff=0 rise=6 > /dev/null
meas tran tend when diff=0 rise=26 > /dev/null
meas tran supply avg i(vring) from=tbegin to=tend > /dev/null
meas tran rising find slope when diff=0 rise=20 > /dev/null
meas tran peak max diff from=tbegin to=tend > /dev/null
let fcentre = 20/(tend - tbegin)
let mhz = fcentre/1e6
let power_mw = -supply*rail*1000
let slope_v_per_ns = rising/1e9
set fcentre = "$&fcentre"
echo "f_centre_mhz = $&mhz"
echo "power_mw = $&power_mw"
echo "diff_slope_v_per_ns = $&slope_v_per_ns"
echo "diff_peak_v = $&peak"

* slip taps against the sampled edge, in degrees, positive when the tap rises after it
let middle = rail/2
meas tran sampled when diff=0 rise=20 > /dev/null
let from = sampled - 0.5/fcentre
meas tran early_rise when v(tap_early)=$&middle rise=1 td=$&from > /dev/null
meas tran late_rise when v(tap_late)=$&middle rise=1 td=$&from > /dev/null
let early_deg = 360*(early_rise - sampled)*fcentre
let late_deg = 360*(late_rise - sampled)*fcentre
echo "tap_early_deg = $&early_deg"
echo "tap_late_deg = $&late_deg"

* control gain from vctrl = 0.85 and 0.95 V
foreach millivolts 850 950
  let volts = $millivolts/1000
  alter vcontrol dc = $&volts
  tran 12p 40n
  let diff = v(outp) - v(outn)
  meas tran tbegin when diff=0 rise=6 > /dev/null
  meas tran tend when diff=0 rise=26 > /dev/null
  let fcontrol = 20/(tend - tbegin)
  set fcontrol$millivolts = "$&fcontrol"
end
let kvco_pct = 100*($fcontrol950 - $fcontrol850)/0.1/$fcentre
let kvco_mhz = ($fcontrol950 - $fcontrol850)/0.1/1e6
echo "kvco_pct_per_v = $&kvco_pct"
echo "kvco_mhz_per_v = $&kvco_mhz"
alter vcontrol dc = 0.9

* TRIM
* One code either side of mid over 20 periods, then the DAC's end codes over ten.
foreach trimcode 63 65 0 127
  let code = $trimcode
  let bit = 0
  repeat 7
    let level = rail*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    let index = bit
    alter vtrim$&index dc = $&level
    let bit = bit + 1
  end
  tran 12p 40n
  let diff = v(outp) - v(outn)
  if code = 63 | code = 65
    meas tran tbegin when diff=0 rise=6 > /dev/null
    meas tran tend when diff=0 rise=26 > /dev/null
    let ftrim = 20/(tend - tbegin)
  else
    meas tran tbegin when diff=0 rise=6 > /dev/null
    meas tran tend when diff=0 rise=16 > /dev/null
    let ftrim = 10/(tend - tbegin)
  end
  let trim_pct = 100*(ftrim/$fcentre - 1)
  echo "trim_code{$trimcode}_pct = $&trim_pct"
end
.endc
.end
