Slip detector on the ring taps: trip points against the phase error at N = 15 and N = 12
.include header.spice
.include cells.spice
* KLU takes the same time points as Sparse 1.3 at about a quarter less CPU.
.option method=trap klu

* SUPPLIES
* The drivers and loads have their own supply, so the blocks' currents can be read apart.
Vdd vdd 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* RING
* The band is set for each N below, and the trim level tunes the ring near N x 50 MHz at the corner.
Vcontrol control_source 0 0.9
XRcontrol control_source ring_control 0 sky130_fd_pr__res_high_po_0p69 l=2 $ source impedance of the forced control
XCcontrol ring_control 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ the filter's ripple capacitor
Vtrim trim_source 0 0.898
XRtrim trim_source vtrim 0 sky130_fd_pr__res_high_po_0p69 l=20 $ the trim DAC's output resistance
Ctrim vtrim 0 8f $ wire estimate
Vband3 band3_source 0 0
Vband2 band2_source 0 0
Vband1 band1_source 0 0
Vband0 band0_source 0 0
Xband3 band3_source 0 0 vdd_drive vdd_drive band3 sky130_fd_sc_hd__buf_2
Xband2 band2_source 0 0 vdd_drive vdd_drive band2 sky130_fd_sc_hd__buf_2
Xband1 band1_source 0 0 vdd_drive vdd_drive band1 sky130_fd_sc_hd__buf_2
Xband0 band0_source 0 0 vdd_drive vdd_drive band0 sky130_fd_sc_hd__buf_2
Xring vdd 0 ring_control vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring
Cwire_p outp 0 4f $ wire estimate
Cwire_n outn 0 4f $ wire estimate
.ic v(xring.a1)=0.95 v(xring.b1)=0.85

* BIAS
Xbias vdd_drive 0 ib_sspd ib_cp ib_trim hasvel_bias
XMtrim_load ib_trim ib_trim vdd_drive vdd_drive sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trim DAC's diode
XMcp_load ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ helper pump's mirror
Cbias_sspd ib_sspd 0 10f $ wire estimate
Cbias_cp ib_cp 0 10f $ wire estimate
Cbias_trim ib_trim 0 10f $ wire estimate

* TAP LOADS
* Inverters with the input devices of a kit inv_4 stand in for the divider's clock input and the
* output buffer.
Cwire_div tap_div 0 5f $ wire estimate
XMdivider_n divider_clock tap_div 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 input
XMdivider_p divider_clock tap_div vdd_drive vdd_drive sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inv_4 input
Cwire_out tap_out 0 5f $ wire estimate
XMbuffer_n buffer_input tap_out 0 0 sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ inv_4 input
XMbuffer_p buffer_input tap_out vdd_drive vdd_drive sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inv_4 input
Cwire_early tap_early 0 5f $ wire estimate
Cwire_late tap_late 0 5f $ wire estimate

* REFERENCE
* Every run sets the edges again, from the ring's measured period.
Vref ref_source 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
Xref ref_source 0 0 vdd_drive vdd_drive ref sky130_fd_sc_hd__clkbuf_4
Xrefbuf vdd 0 ref s_track s_hold clk_cmp clk_ref hasvel_refbuf
Cwire_track s_track 0 12f $ wire estimate
Cwire_hold s_hold 0 12f $ wire estimate
Cwire_compare clk_cmp 0 15f $ wire estimate
Cwire_clock clk_ref 0 12f $ wire estimate
XMcompare_n compare_load clk_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four comparator clocks
XMcompare_p compare_load clk_cmp vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four comparator clocks
Xpfd_clock clk_ref ref_toggle 0 0 vdd_drive vdd_drive pfd_state sky130_fd_sc_hd__dfxtp_1
Xpfd_toggle pfd_state 0 0 vdd_drive vdd_drive ref_toggle sky130_fd_sc_hd__inv_1

* DETECTOR
* The sampler is the real load on outp, outn and s_track. Its pump drives a held node.
Venable enable_source 0 {vdd}
Vnsel1 nsel1_source 0 {vdd}
Vnsel0 nsel0_source 0 {vdd}
Xenable enable_source 0 0 vdd_drive vdd_drive sspd_en sky130_fd_sc_hd__buf_2
Xnsel1 nsel1_source 0 0 vdd_drive vdd_drive nsel1 sky130_fd_sc_hd__buf_2
Xnsel0 nsel0_source 0 0 vdd_drive vdd_drive nsel0 sky130_fd_sc_hd__buf_2
Vheld pump_out 0 0.9
Xsspd vdd 0 outp outn s_track s_hold sspd_en nsel1 nsel0 ib_sspd vsp vsn pump_out hasvel_sspd

* DEVICE UNDER TEST
Xslip vdd 0 tap_early tap_late s_track clk_ref phase_hi phase_lo hasvel_slip
Cwire_hi phase_hi 0 20f $ wire estimate
Cwire_lo phase_lo 0 20f $ wire estimate
Xlogic_hi clk_ref phase_hi 0 0 vdd_drive vdd_drive read_hi sky130_fd_sc_hd__dfxtp_1
Xlogic_lo clk_ref phase_lo 0 0 vdd_drive vdd_drive read_lo sky130_fd_sc_hd__dfxtp_1

.control
* The walk is the ring's lag gained each reference cycle. The sampler pulls the ring towards its own null
* by up to about 10 ps a cycle, so a smaller walk stalls short of the trips. The trips are expected near
* the taps' own timing plus capture_ps, and the walk starts walk_margin_ps beyond the lead trip.
* Vectors that outlive a run are kept in the constant plot. Every PWL handed to alter has the same
* length, padded with points after the run, because ngspice crashed when a second alter lengthened one.
let points = 400
setplot const
let capture_ps = -120
let walk_ps = 25
let walk_margin_ps = 80
let trim_gain = 0.65
let supply = @vdd[dc]
let mid = supply / 2
let trip_lag_all = vector(2)
let trip_lead_all = vector(2)
let quarter_all = vector(2)
let flagged = 0
let near_zero = 0
let missed = 0
let case = 0
let code = 0
let code_n15 = 0
let select = 0
let target = 0
let trim = 0
let tries = 0
let settled = 0
let steps = 0
let period = 0
let first_crossing = 0
let first_edge = 0
let driver = 0
let advance_early = 0
let delay_late = 0
let cycles = 0
let quarter = 0
save v(outp) v(outn) v(xsspd.trk) v(tap_early) v(tap_late) v(read_hi) v(read_lo)

* N = 15 from band 5, and N = 12 three bands above the one that N = 15 settled in
foreach divide 15 12
  let code = 5
  let select = 3
  if $divide = 12
    let code = code_n15 + 3
    if code > 15
      let code = 15
    end
    let select = 0
  end
  let high = supply * floor(select / 2)
  let low = supply * (select - 2 * floor(select / 2))
  alter vnsel1 dc = $&high
  alter vnsel0 dc = $&low
  let target = $divide * 50e6
  let trim = 0.898

  * CALIBRATION
  * The netlist's own reference waveform: one edge, then the ring's period over 10 periods once it has settled. A ring more than 7%
  * off N x 50 MHz moves to the band that its error asks for, at about 6.8% a band, and one more than 1% off has its trim level
  * moved, and is measured again. Band 5 is the typical corner's for N = 15. At N = 12 the ring runs 20% slower,
  * which is three bands up at every corner, so a slow or fast corner does not step through the bands twice.
  let tries = 0
  let settled = 0
  while settled = 0
    let bit3 = supply * floor(code / 8)
    let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
    let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
    let bit0 = supply * (code - 2 * floor(code / 2))
    alter vband3 dc = $&bit3
    alter vband2 dc = $&bit2
    alter vband1 dc = $&bit1
    alter vband0 dc = $&bit0
    alter vtrim dc = $&trim
    if (case > 0) | (tries > 0)
      let cal_points = vector(points) * 0
      let cal_points[2] = 2n
      let cal_points[4] = 2.1n
      let cal_points[5] = supply
      let cal_points[6] = 12n
      let cal_points[7] = supply
      let cal_points[8] = 12.1n
      let k = 10
      while k < points
        let cal_points[k] = 10u + k * 1p
        let k = k + 2
      end
      alter @vref[pwl] = cal_points
    end
    let stop = 30n + 18 / target
    tran 25p $&stop
    let diff = v(outp) - v(outn)
    meas tran ring_a when diff=0 rise=1 td=30n > /dev/null
    meas tran ring_b when diff=0 rise=11 td=30n > /dev/null
    let first_crossing = ring_a
    let period = (ring_b - ring_a) / 10
    let error = 1 / period / target - 1
    echo "calibration at N = $divide: band $&code, trim $&trim V, frequency error $&error"
    let tries = tries + 1
    if abs(error) < 0.01
      let settled = 1
    else
      if tries > 4
        echo "error: the ring cannot be tuned to $&target Hz"
        quit 1
      end
      if abs(error) > 0.07
        let steps = floor(error / 0.068 + 0.5)
        let code = code + steps
        if code < 0
          let code = 0
        end
        if code > 15
          let code = 15
        end
      else
        let trim = trim - error / trim_gain
      end
    end
  end
  if $divide = 15
    let code_n15 = code
  end
  meas tran sample_cal when v(xsspd.trk)=$&mid fall=1 td=1.5n > /dev/null
  let driver = sample_cal - 2.05n
  let search = ring_a - period / 2
  meas tran early_rise when v(tap_early)=$&mid rise=1 td=$&search > /dev/null
  meas tran late_rise when v(tap_late)=$&mid rise=1 td=$&ring_a > /dev/null
  let advance_early = (ring_a - early_rise) * 1e12
  let delay_late = (late_rise - ring_a) * 1e12
  let mhz = 1 / period / 1e6
  echo "ring_mhz_n$divide = $&mhz"
  echo "tap_early_advance_ps_n$divide = $&advance_early"
  echo "tap_late_delay_ps_n$divide = $&delay_late"

  * REFERENCE EDGES
  * The reference period is N ring periods less the walk, so the ring lags walk_ps more every cycle. The
  * first edge is placed from the calibration's crossings, with one extra edge to read the last flags.
  let lead_centre = delay_late - capture_ps
  let lag_centre = advance_early + capture_ps
  let start = -lead_centre - walk_margin_ps
  let cycles = floor((lead_centre + lag_centre + 2 * walk_margin_ps) / (0.8 * walk_ps)) + 1
  let reference = $divide * period - walk_ps * 1e-12
  let wanted = 4n + driver + start * 1e-12
  let count = floor((wanted - first_crossing) / period + 0.5)
  let first_edge = first_crossing + count * period - start * 1e-12 - driver
  if 4 * cycles + 10 > points
    echo "error: the walk at N = $divide needs more reference edges than the deck holds"
    quit 1
  end
  let ref_points = vector(points) * 0
  let k = 0
  while k <= cycles
    let rising = first_edge + k * reference
    let ref_points[4 * k + 2] = rising
    let ref_points[4 * k + 3] = 0
    let ref_points[4 * k + 4] = rising + 100p
    let ref_points[4 * k + 5] = supply
    let ref_points[4 * k + 6] = rising + 10n
    let ref_points[4 * k + 7] = supply
    let ref_points[4 * k + 8] = rising + 10.1n
    let ref_points[4 * k + 9] = 0
    let k = k + 1
  end
  let k = 4 * cycles + 10
  while k < points
    let ref_points[k] = 10u + k * 1p
    let k = k + 2
  end
  alter @vref[pwl] = ref_points
  let stop = rising + 4n
  tran 25p $&stop

  * PHASE AND FLAGS OF EACH CYCLE
  * The flags are read from the logic's flip-flops 2 ns after the next sampling edge.
  let diff = v(outp) - v(outn)
  let phase = vector(cycles)
  let hi = vector(cycles)
  let lo = vector(cycles)
  let first_read = first_edge - 1n
  let k = 0
  while k < cycles
    let count = k + 1
    meas tran sample when v(xsspd.trk)=$&mid fall=$&count td=$&first_read > /dev/null
    let search = sample - period / 2
    meas tran crossing when diff=0 rise=1 td=$&search > /dev/null
    let phase[k] = (crossing - sample) * 1e12
    let count = k + 2
    meas tran next_sample when v(xsspd.trk)=$&mid fall=$&count td=$&first_read > /dev/null
    let read = next_sample + 2n
    meas tran read_hi_level find v(read_hi) at=$&read > /dev/null
    meas tran read_lo_level find v(read_lo) at=$&read > /dev/null
    let hi[k] = read_hi_level gt mid
    let lo[k] = read_lo_level gt mid
    let cycle_phase = phase[k]
    let cycle_hi = hi[k]
    let cycle_lo = lo[k]
    echo "cycle $&k: phase $&cycle_phase ps, phase_hi $&cycle_hi, phase_lo $&cycle_lo"
    let k = k + 1
  end

  * TRIP POINTS
  * Each trip is the least phase magnitude that raised its flag. The walk must also hold a cycle without
  * the flag less than two walks below it, and every cycle past the trip and short of T/4 must raise it.
  let quarter = period * 1e12 / 4
  let trip_lag = quarter * 10
  let trip_lead = quarter * 10
  let k = 0
  while k < cycles
    if abs(phase[k]) <= 60
      let flagged = flagged + hi[k] + lo[k]
      let near_zero = near_zero + 1
    end
    if (phase[k] > 0) & (hi[k] > 0) & (phase[k] < trip_lag)
      let trip_lag = phase[k]
    end
    if (phase[k] < 0) & (lo[k] > 0) & (-phase[k] < trip_lead)
      let trip_lead = -phase[k]
    end
    let k = k + 1
  end
  let below_lag = 0
  let below_lead = 0
  let k = 0
  while k < cycles
    if (phase[k] > 0) & (phase[k] < trip_lag) & (phase[k] > trip_lag - 2 * walk_ps)
      let below_lag = below_lag + 1
    end
    if (phase[k] < 0) & (-phase[k] < trip_lead) & (-phase[k] > trip_lead - 2 * walk_ps)
      let below_lead = below_lead + 1
    end
    if (phase[k] > trip_lag) & (phase[k] < quarter) & (hi[k] = 0)
      let missed = missed + 1
    end
    if (-phase[k] > trip_lead) & (-phase[k] < quarter) & (lo[k] = 0)
      let missed = missed + 1
    end
    let k = k + 1
  end
  if (trip_lag > quarter * 5) | (below_lag = 0)
    echo "error: the walk at N = $divide does not bracket the lag trip"
  end
  if (trip_lead > quarter * 5) | (below_lead = 0)
    echo "error: the walk at N = $divide does not bracket the lead trip"
  end
  echo "trip_lag_ps_n$divide = $&trip_lag"
  echo "trip_lead_ps_n$divide = $&trip_lead"
  let trip_lag_all[case] = trip_lag
  let trip_lead_all[case] = trip_lead
  let quarter_all[case] = trip_lag / quarter
  if trip_lead > trip_lag
    let quarter_all[case] = trip_lead / quarter
  end
  let case = case + 1
end

* FIGURES
if near_zero = 0
  echo "error: no cycle came within 60 ps of zero"
end
let trip_lag_ps = vecmin(trip_lag_all)
let trip_lead_ps = vecmin(trip_lead_all)
let trip_min_ps = vecmin(trip_lag_all)
if trip_lead_ps < trip_min_ps
  let trip_min_ps = trip_lead_ps
end
let trip_quarter_ratio = vecmax(quarter_all)
echo "trip_lag_ps = $&trip_lag_ps"
echo "trip_lead_ps = $&trip_lead_ps"
echo "trip_min_ps = $&trip_min_ps"
echo "trip_quarter_ratio = $&trip_quarter_ratio"
echo "flags_at_60ps = $&flagged"
echo "cycles_within_60ps = $&near_zero"
echo "missed_flags = $&missed"
rusage time
.endc
.end
