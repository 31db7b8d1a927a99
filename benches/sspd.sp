Sub-sampling phase detector and pump against the ring at 700 MHz, filter held at 0.9 V
.include header.spice
.include cells.spice

* The ring runs in band 6 with its control forced near 700 MHz and sees the sampler only through its
* own buffers, so it runs free. A short first run measures its period and the phase of its edges, and
* the sampling phases are then moved and given a period of 14 ring periods plus walk_ps. The ring's
* frequency still drifts by a few tenths of a percent over the run, so the phase does not walk evenly.
* At tt it starts near the zero and moves earlier by 1 to 6 ps a cycle, which keeps most cycles
* inside the linear range, and fit_cycles below 6 says when it does not.
.param ring_control=0.888

* SUPPLIES
* The detector has its own supply, so that its power is read apart from the ring and the drivers.
Vdd vdd 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* RING
Vcontrol control_source 0 {ring_control}
XRcontrol control_source ring_control 0 sky130_fd_pr__res_high_po_0p69 l=2 $ source impedance of the forced control
XCcontrol ring_control 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ the filter's ripple capacitor
Vtrim trim_source 0 0.898
XRtrim trim_source vtrim 0 sky130_fd_pr__res_high_po_0p69 l=20 $ the trim DAC at mid code through its output resistance
Ctrim vtrim 0 8f
Vband3 band3_source 0 0
Vband2 band2_source 0 {vdd}
Vband1 band1_source 0 {vdd}
Vband0 band0_source 0 0
Xband3 band3_source 0 0 vdd_drive vdd_drive band3 sky130_fd_sc_hd__buf_2
Xband2 band2_source 0 0 vdd_drive vdd_drive band2 sky130_fd_sc_hd__buf_2
Xband1 band1_source 0 0 vdd_drive vdd_drive band1 sky130_fd_sc_hd__buf_2
Xband0 band0_source 0 0 vdd_drive vdd_drive band0 sky130_fd_sc_hd__buf_2
Xring vdd_drive 0 ring_control vtrim band3 band2 band1 band0 inp inn tap_div tap_out tap_early tap_late hasvel_ring
Cwire_p inp 0 4f
Cwire_n inn 0 4f

* TAP LOADS
* Inverters with the input devices of a kit inv_4 stand in for the divider's clock input and for
* the output buffer.
Cwire_div tap_div 0 5f
XMdivider_n divider_clock tap_div 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 input
XMdivider_p divider_clock tap_div vdd_drive vdd_drive sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inv_4 input
Cwire_out tap_out 0 5f
XMbuffer_n buffer_input tap_out 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 input
XMbuffer_p buffer_input tap_out vdd_drive vdd_drive sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inv_4 input

* SAMPLING PHASES
* s_track falls about 0.25 ns after each 20 ns reference edge, s_hold is high from about 0.4 ns to
* 10.45 ns and s_track rises again at about 10.65 ns. The control section moves all three sources.
Vtrack track_source 0 pulse(0 {vdd} 10.5n 100p 100p 9.55n 20n)
Vhold hold_source 0 pulse(0 {vdd} 0.3n 100p 100p 9.95n 20n)
Xtrack track_source 0 0 vdd_drive vdd_drive s_track sky130_fd_sc_hd__buf_2
Xhold hold_source 0 0 vdd_drive vdd_drive s_hold sky130_fd_sc_hd__buf_2

* CONTROLS
Venable enable_source 0 {vdd}
Vnsel1 nsel1_source 0 {vdd}
Vnsel0 nsel0_source 0 0
Xenable enable_source 0 0 vdd_drive vdd_drive sspd_en sky130_fd_sc_hd__buf_2
Xnsel1 nsel1_source 0 0 vdd_drive vdd_drive nsel1 sky130_fd_sc_hd__buf_2
Xnsel0 nsel0_source 0 0 vdd_drive vdd_drive nsel0 sky130_fd_sc_hd__buf_2

* BIAS
Xbias vdd_drive 0 ib_sspd ib_cp ib_trim hasvel_bias
XMtrim_load ib_trim ib_trim vdd_drive vdd_drive sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trim DAC's diode

* DEVICE UNDER TEST
Xsspd vdd 0 inp inn s_track s_hold sspd_en nsel1 nsel0 ib_sspd vsp vsn vctrl hasvel_sspd

* STEP RESPONSE
* A second detector samples a held differential input that steps from -50 to +50 mV during one hold
* phase. Its charge per cycle after the step gives the share of a cycle's charge that arrives in the
* following cycles, which the fits below take out. It has its own phase buffers, so that the
* detector under test sees the same edges, and takes the helper pump's bias output.
Xtrack_step track_source 0 0 vdd_drive vdd_drive step_track sky130_fd_sc_hd__buf_2
Xhold_step hold_source 0 0 vdd_drive vdd_drive step_hold sky130_fd_sc_hd__buf_2
Vstep_p step_p_source 0 pwl(0 0.83 125n 0.83 125.1n 0.93)
Vstep_n step_n_source 0 pwl(0 0.93 125n 0.93 125.1n 0.83)
XRstep_p step_p_source step_p 0 sky130_fd_pr__res_high_po_0p69 l=4 $ about 2 kOhm of source impedance
XRstep_n step_n_source step_n 0 sky130_fd_pr__res_high_po_0p69 l=4 $ matches XRstep_p
XCstep_p step_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, a ring node's size
XCstep_n step_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches XCstep_p
Xstep vdd_drive 0 step_p step_n step_track step_hold sspd_en nsel1 nsel0 ib_cp step_vsp step_vsn step_vctrl hasvel_sspd
Vstep_sense step_vctrl step_filter 0
Xstep_filter vdd_drive 0 step_filter preset vpreset preset hasvel_filter

* LOOP FILTER
* The loop's filter, preset and fll_en off and started at 0.9 V. The pump's net charge moves it by
* millivolts only.
Vpreset preset_source 0 0
Xpreset preset_source 0 0 vdd_drive vdd_drive preset sky130_fd_sc_hd__buf_2
Vcentre centre_source 0 0.9
XRcentre centre_source vpreset 0 sky130_fd_pr__res_high_po_0p35 l=10 $ the window ladder's tap impedance
Vsense vctrl filter 0
Xfilter vdd_drive 0 filter preset vpreset preset hasvel_filter
.ic v(xfilter.zero)=0.9 v(filter)=0.9 v(xstep_filter.zero)=0.9 v(step_filter)=0.9 v(inp)=1.7 v(inn)=0.1

.option method=trap
.tran 5p 303n 0 25p

.control

* RING PERIOD AND PHASE
* The ring does not see the sampling phases, so its edges in this run are those of the runs below.
* The period is taken from the divider tap, because the sampler's switching kicks its own buffer
* outputs and can add a crossing.
let walk_ps = 6
tran 5p 62n
let supply = v(vdd)[0]
let mid = supply / 2
meas tran ring_from when v(tap_div)=$&mid rise=8
meas tran ring_to when v(tap_div)=$&mid rise=30
meas tran ring_mark when v(inp)=v(inn) rise=1 td=39n
meas tran first_edge when v(xsspd.trk)=$&mid fall=2
let ring_period = (ring_to - ring_from) / 22
let period = 14 * ring_period + walk_ps * 1e-12
let offset = first_edge - 40.15e-9
let nominal = 10.5e-9 + 9.65e-9 + period + offset
let turns = floor((nominal + 5e-12 - ring_mark) / ring_period) + 1
let shift = ring_mark + turns * ring_period - 5e-12 - nominal
let track_delay = 10.5e-9 + shift
let hold_delay = 0.3e-9 + shift
let step_time = 10.5e-9 + shift + 9.65e-9 + 5 * period + 4.85e-9
let step_end = step_time + 0.1e-9
alter @vtrack[pulse] = [ 0 $&supply $&track_delay 100p 100p 9.55n $&period ]
alter @vhold[pulse] = [ 0 $&supply $&hold_delay 100p 100p 9.95n $&period ]
alter @vstep_p[pwl] = [ 0 0.83 $&step_time 0.83 $&step_end 0.93 ]
alter @vstep_n[pwl] = [ 0 0.93 $&step_time 0.93 $&step_end 0.83 ]
let ring_mhz = 1e-6 / ring_period
echo "ring_mhz = $&ring_mhz"
set ringv = "$&ring_period"
let stop = track_delay + 9.65e-9 + 14 * period + 1e-9
set stopv = "$&stop"

* PHASE SWEEP AT N = 14
* Phase is positive when the ring lags the falling mid-supply crossing of trk, the local switch
* driver. Against the s_track pin it is larger by driver_delay_ps. The first cycle is the start-up.
* The switches kick the sampler's buffer outputs within some 30 ps of the sampling edge, which moves
* their crossing there, so the phase is read one ring period earlier and the period added back. The
* buffers carry less load while the sampler holds, so a crossing in the hold phase reads early.
tran 5p $stopv 0 25p
let supply = v(vdd)[0]
let mid = supply / 2
let cycles = 14
let phase = vector(cycles)
let held = vector(cycles)
let charge = vector(cycles)
let edge = vector(cycles + 1)
let k = 0
while k <= cycles
  let count = k + 1
  meas tran sample_edge when v(xsspd.trk)=$&mid fall=$&count
  let edge[k] = sample_edge
  let k = k + 1
end
let k = 0
while k < cycles
  let start = edge[k] - 0.7e-9 - $ringv
  let late = edge[k] + 5e-9
  let stop = edge[k + 1]
  let here = edge[k]
  meas tran ring_edge when v(inp)=v(inn) rise=1 td=$&start
  meas tran held_p find v(vsp) at=$&late
  meas tran held_n find v(vsn) at=$&late
  meas tran cycle_charge integ i(vsense) from=$&here to=$&stop
  let phase[k] = (ring_edge + $ringv - edge[k]) * 1e12
  let held[k] = held_p - held_n
  let charge[k] = cycle_charge * 1e15
  let k = k + 1
end
print phase held charge

* STEP WEIGHTS
* The held voltage of the step detector changes at edge 6. Cycle 5 is the old steady state and
* cycle 10 the new one.
let step_charge = vector(cycles)
let k = 4
while k < 11
  let here = edge[k]
  let stop = edge[k + 1]
  meas tran step_cycle integ i(vstep_sense) from=$&here to=$&stop
  let step_charge[k] = step_cycle * 1e15
  let k = k + 1
end
let before = edge[5] + 5e-9
let after = edge[10] + 5e-9
meas tran step_old_p find v(step_vsp) at=$&before
meas tran step_old_n find v(step_vsn) at=$&before
meas tran step_new_p find v(step_vsp) at=$&after
meas tran step_new_n find v(step_vsn) at=$&after
let change = step_charge[10] - step_charge[5]
let share0 = (step_charge[6] - step_charge[5]) / change
let share1 = (step_charge[7] - step_charge[6]) / change
let share2 = 1 - share0 - share1
let lag = share1 + 2 * share2
let held_volt = -change / (step_new_p - step_new_n - step_old_p + step_old_n)
echo "lag_cycles = $&lag"
echo "held_step_charge_per_volt_fc = $&held_volt"

* LINEAR FITS
* Each cycle's charge is fitted against the held voltages of the cycles that deliver it, weighted by
* the step shares. Only cycles whose three held voltages are inside +-0.5 V count.
let use = vector(cycles) * 0
let mixed = vector(cycles) * 0
let k = 3
while k < cycles
  if abs(held[k]) < 0.5 and abs(held[k - 1]) < 0.5 and abs(held[k - 2]) < 0.5
    let use[k] = 1
    let mixed[k] = share0 * held[k] + share1 * held[k - 1] + share2 * held[k - 2]
  end
  let k = k + 1
end
let used = mean(use) * cycles
let sx = mean(use * phase) * cycles
let sh = mean(use * held) * cycles
let sxx = mean(use * phase * phase) * cycles
let sxh = mean(use * phase * held) * cycles
let sm = mean(use * mixed) * cycles
let sq = mean(use * charge) * cycles
let smm = mean(use * mixed * mixed) * cycles
let smq = mean(use * mixed * charge) * cycles
let slope = -(used * sxh - sx * sh) / (used * sxx - sx * sx)
let held_zero = (sh + slope * sx) / used / slope
let per_volt = -(used * smq - sm * sq) / (used * smm - sm * sm)
let parasitic = (sq + per_volt * sm) / used
let static = held_zero - parasitic / per_volt / slope
let gain = per_volt * slope
let walk = 0
let k = 1
while k < cycles
  let walk = walk + use[k] * abs(phase[k] - phase[k - 1]) / used
  let k = k + 1
end
let slope_mv = slope * 1e3
echo "detector_slope_mv_ps = $&slope_mv"
echo "held_zero_ps = $&held_zero"
echo "charge_per_volt_fc = $&per_volt"
echo "parasitic_fc = $&parasitic"
echo "static_error_ps = $&static"
echo "charge_gain_fc_ps = $&gain"
echo "fit_cycles = $&used"
if used < 6
  echo "error: the phase sweep has too few cycles inside the linear range"
end
echo "walk_ps_per_cycle = $&walk"

* RING, DRIVER, HOLD AND POWER
let first = edge[1]
let last = edge[cycles]
meas tran supply_current avg i(vdd) from=$&first to=$&last
let power = -supply_current * supply * 1e6
echo "power_uw = $&power"
meas tran hold_rise when v(xsspd.henb)=$&mid fall=2
meas tran hold_fall when v(xsspd.henb)=$&mid rise=2
let hold_ns = (hold_fall - hold_rise) * 1e9
echo "hold_ns = $&hold_ns"
meas tran pin_edge when v(s_track)=$&mid fall=2
meas tran gate_edge when v(xsspd.trk)=$&mid fall=2
let delay = (gate_edge - pin_edge) * 1e12
echo "driver_delay_ps = $&delay"

* GAIN FOR EACH NSEL
* The pump does not act on the ring, so every run repeats the same phase sweep and the charge per
* held volt of each nsel is fitted over the same cycles. Each run opens a new plot, so what the runs
* share is kept in variables.
set midv = "$&mid"
set slopev = "$&slope"
set volt14 = "$&per_volt"
set supplyv = "$&supply"
set share0v = "$&share0"
set share1v = "$&share1"
set share2v = "$&share2"
foreach select 0 1 3
  let top = 0
  let low = 0
  if $select > 1
    let top = $supplyv
  end
  if $select = 1 or $select = 3
    let low = $supplyv
  end
  alter vnsel1 dc = $&top
  alter vnsel0 dc = $&low
  tran 5p $stopv 0 25p
  let cycles = 14
  let held = vector(cycles)
  let charge = vector(cycles)
  let k = 0
  while k < cycles
    let count = k + 1
    let next = k + 2
    meas tran from_edge when v(xsspd.trk)=$midv fall=$&count
    meas tran to_edge when v(xsspd.trk)=$midv fall=$&next
    let late = from_edge + 5e-9
    meas tran held_p find v(vsp) at=$&late
    meas tran held_n find v(vsn) at=$&late
    meas tran cycle_charge integ i(vsense) from=$&from_edge to=$&to_edge
    let held[k] = held_p - held_n
    let charge[k] = cycle_charge * 1e15
    let k = k + 1
  end
  let use = vector(cycles) * 0
  let mixed = vector(cycles) * 0
  let k = 3
  while k < cycles
    if abs(held[k]) < 0.5 and abs(held[k - 1]) < 0.5 and abs(held[k - 2]) < 0.5
      let use[k] = 1
      let mixed[k] = $share0v * held[k] + $share1v * held[k - 1] + $share2v * held[k - 2]
    end
    let k = k + 1
  end
  let used = mean(use) * cycles
  let sm = mean(use * mixed) * cycles
  let sq = mean(use * charge) * cycles
  let smm = mean(use * mixed * mixed) * cycles
  let smq = mean(use * mixed * charge) * cycles
  let per_volt = -(used * smq - sm * sq) / (used * smm - sm * sm)
  let gain = per_volt * $slopev
  let error = 100 * (per_volt / $volt14 * (12 + $select) / 14 - 1)
  echo "charge_gain_fc_ps_nsel$select = $&gain"
  echo "step_error_pct_nsel$select = $&error"
end
.endc
.end
