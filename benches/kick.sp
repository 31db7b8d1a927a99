Sampler kick on the ring: two sampling copies at opposite phase errors against a twin whose sampler never switches
.include header.spice
.include cells.spice

* Three copies of ring, bias and detector start from the same state. The lag copy samples about 100 ps
* before its ring's rising crossing and the lead copy about 100 ps after it. The twin's sampler tracks
* throughout, so its ring carries the same load but takes no kick. Each cycle's change in a sampling
* copy's ring phase against the twin is that cycle's kick.

* SUPPLIES
Vdd vdd 0 {vdd}

* SHARED SOURCES
* Ideal sources only, each copy has its own buffers, resistors and capacitors behind them.
Vcontrol control_source 0 0.9
Vtrim trim_source 0 0.898
Vcentre centre_source 0 0.9
Vband3 band3_source 0 0
Vband2 band2_source 0 {vdd}
Vband1 band1_source 0 {vdd}
Vband0 band0_source 0 0
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vref_lag ref_lag_source 0 pulse(0 {vdd} 40n 100p 100p 9.9n 20n)
Vref_lead ref_lead_source 0 pulse(0 {vdd} 40.2n 100p 100p 9.9n 20n)

* LAG COPY
XRcontrol_lag control_source control_lag 0 sky130_fd_pr__res_high_po_0p69 l=2 $ source impedance of the forced control
XCcontrol_lag control_lag 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ the filter's ripple capacitor
XRtrim_lag trim_source vtrim_lag 0 sky130_fd_pr__res_high_po_0p69 l=20 $ the trim DAC at mid code through its output resistance
Ctrim_lag vtrim_lag 0 8f $ wire estimate
Xband3_lag band3_source 0 0 vdd vdd band3_lag sky130_fd_sc_hd__buf_2
Xband2_lag band2_source 0 0 vdd vdd band2_lag sky130_fd_sc_hd__buf_2
Xband1_lag band1_source 0 0 vdd vdd band1_lag sky130_fd_sc_hd__buf_2
Xband0_lag band0_source 0 0 vdd vdd band0_lag sky130_fd_sc_hd__buf_2
Xring_lag vdd 0 control_lag vtrim_lag band3_lag band2_lag band1_lag band0_lag inp_lag inn_lag div_lag out_lag
+ early_lag late_lag hasvel_ring
Cinp_lag inp_lag 0 4f $ wire estimate
Cinn_lag inn_lag 0 4f $ wire estimate
Xbias_lag vdd 0 ib_sspd_lag ib_cp_lag ib_trim_lag hasvel_bias
XMcp_lag ib_cp_lag ib_cp_lag vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helper pump's diode
XMtrim_lag ib_trim_lag ib_trim_lag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trim DAC's diode
Xref_lag ref_lag_source 0 0 vdd vdd ref_lag sky130_fd_sc_hd__clkbuf_4
Xrefbuf_lag vdd 0 ref_lag track_lag hold_lag compare_lag clock_lag hasvel_refbuf
Ctrack_lag track_lag 0 12f $ wire estimate
Chold_lag hold_lag 0 12f $ wire estimate
Xsspd_lag vdd 0 inp_lag inn_lag track_lag hold_lag sspd_en nsel1 nsel0 ib_sspd_lag vsp_lag vsn_lag pump_lag
+ hasvel_sspd
XRpump_lag centre_source pump_lag 0 sky130_fd_pr__res_high_po_0p69 l=2 $ holds the pump output near 0.9 V
XCpump_lag pump_lag 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ the filter's ripple capacitor

* LEAD COPY
XRcontrol_lead control_source control_lead 0 sky130_fd_pr__res_high_po_0p69 l=2 $ as the lag copy
XCcontrol_lead control_lead 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ as the lag copy
XRtrim_lead trim_source vtrim_lead 0 sky130_fd_pr__res_high_po_0p69 l=20 $ as the lag copy
Ctrim_lead vtrim_lead 0 8f $ wire estimate
Xband3_lead band3_source 0 0 vdd vdd band3_lead sky130_fd_sc_hd__buf_2
Xband2_lead band2_source 0 0 vdd vdd band2_lead sky130_fd_sc_hd__buf_2
Xband1_lead band1_source 0 0 vdd vdd band1_lead sky130_fd_sc_hd__buf_2
Xband0_lead band0_source 0 0 vdd vdd band0_lead sky130_fd_sc_hd__buf_2
Xring_lead vdd 0 control_lead vtrim_lead band3_lead band2_lead band1_lead band0_lead inp_lead inn_lead div_lead
+ out_lead early_lead late_lead hasvel_ring
Cinp_lead inp_lead 0 4f $ wire estimate
Cinn_lead inn_lead 0 4f $ wire estimate
Xbias_lead vdd 0 ib_sspd_lead ib_cp_lead ib_trim_lead hasvel_bias
XMcp_lead ib_cp_lead ib_cp_lead vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the lag copy
XMtrim_lead ib_trim_lead ib_trim_lead vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the lag copy
Xref_lead ref_lead_source 0 0 vdd vdd ref_lead sky130_fd_sc_hd__clkbuf_4
Xrefbuf_lead vdd 0 ref_lead track_lead hold_lead compare_lead clock_lead hasvel_refbuf
Ctrack_lead track_lead 0 12f $ wire estimate
Chold_lead hold_lead 0 12f $ wire estimate
Xsspd_lead vdd 0 inp_lead inn_lead track_lead hold_lead sspd_en nsel1 nsel0 ib_sspd_lead vsp_lead vsn_lead
+ pump_lead hasvel_sspd
XRpump_lead centre_source pump_lead 0 sky130_fd_pr__res_high_po_0p69 l=2 $ as the lag copy
XCpump_lead pump_lead 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ as the lag copy

* TWIN
* s_track is held high and s_hold low, so the switches stay closed, which is the load the sampling
* copies present while they track.
XRcontrol_twin control_source control_twin 0 sky130_fd_pr__res_high_po_0p69 l=2 $ as the lag copy
XCcontrol_twin control_twin 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ as the lag copy
XRtrim_twin trim_source vtrim_twin 0 sky130_fd_pr__res_high_po_0p69 l=20 $ as the lag copy
Ctrim_twin vtrim_twin 0 8f $ wire estimate
Xband3_twin band3_source 0 0 vdd vdd band3_twin sky130_fd_sc_hd__buf_2
Xband2_twin band2_source 0 0 vdd vdd band2_twin sky130_fd_sc_hd__buf_2
Xband1_twin band1_source 0 0 vdd vdd band1_twin sky130_fd_sc_hd__buf_2
Xband0_twin band0_source 0 0 vdd vdd band0_twin sky130_fd_sc_hd__buf_2
Xring_twin vdd 0 control_twin vtrim_twin band3_twin band2_twin band1_twin band0_twin inp_twin inn_twin div_twin
+ out_twin early_twin late_twin hasvel_ring
Cinp_twin inp_twin 0 4f $ wire estimate
Cinn_twin inn_twin 0 4f $ wire estimate
Xbias_twin vdd 0 ib_sspd_twin ib_cp_twin ib_trim_twin hasvel_bias
XMcp_twin ib_cp_twin ib_cp_twin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the lag copy
XMtrim_twin ib_trim_twin ib_trim_twin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as the lag copy
Xtrack_twin high_source 0 0 vdd vdd track_twin sky130_fd_sc_hd__buf_2
Xhold_twin low_source 0 0 vdd vdd hold_twin sky130_fd_sc_hd__buf_2
Ctrack_twin track_twin 0 12f $ wire estimate
Chold_twin hold_twin 0 12f $ wire estimate
Xsspd_twin vdd 0 inp_twin inn_twin track_twin hold_twin sspd_en nsel1 nsel0 ib_sspd_twin vsp_twin vsn_twin
+ pump_twin hasvel_sspd
XRpump_twin centre_source pump_twin 0 sky130_fd_pr__res_high_po_0p69 l=2 $ as the lag copy
XCpump_twin pump_twin 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ as the lag copy

* DETECTOR CONTROLS
* sspd_en high and N = 14.
Xenable high_source 0 0 vdd vdd sspd_en sky130_fd_sc_hd__buf_2
Xnsel1 high_source 0 0 vdd vdd nsel1 sky130_fd_sc_hd__buf_2
Xnsel0 low_source 0 0 vdd vdd nsel0 sky130_fd_sc_hd__buf_2

* KLU takes the same time points as Sparse 1.3 at about a quarter less CPU.
.option method=trap klu
* Every ring gets the same small kick to start.
.ic v(xring_lag.a1)=0.95 v(xring_lag.b1)=0.85 v(xring_lead.a1)=0.95 v(xring_lead.b1)=0.85
+ v(xring_twin.a1)=0.95 v(xring_twin.b1)=0.85
.save v(inp_lag) v(inn_lag) v(inp_lead) v(inn_lead) v(inp_twin) v(inn_twin) v(xring_lag.a1) v(xring_lag.b1)
+ v(xring_lead.a1) v(xring_lead.b1) v(xring_twin.a1) v(xring_twin.b1) v(xsspd_lag.trk) v(xsspd_lead.trk)
+ v(vsp_lag) v(vsn_lag) v(vsp_lead) v(vsn_lead) v(vdd) i(vdd)

.control

* TUNING
* Short runs set the band and then the control voltage so that the ring runs at 14 times the reference
* within 1e-4, which keeps the phase error's walk near 2 ps a cycle. The frequency is read after the
* starvers' gate lines have settled from the start. The band comes from the first run
* at band 6, the control voltage from a Newton step and then secant steps. Every run opens a new plot,
* so what the runs share is kept in variables. The first run pauses at 42 ns, after the lag copy's first
* sampling edge, and goes on to 55 ns only when its 27th crossing, projected from the 14th and 20th, is
* not in yet, as for a slow corner's band 6. A run at another band stops at 43 ns, once the frequency is
* read and the first sampling edge placed.
stop when time > 42n
tran 5p 55n 0 20p
let supply = v(vdd)[0]
let mid = supply / 2
let twin = v(inp_twin) - v(inn_twin)
meas tran tbegin when twin=0 rise=14
meas tran tnext when twin=0 rise=20
let projected = tbegin + 13.5 * (tnext - tbegin) / 6
if projected > time[length(time) - 1]
  delete all
  resume
end
delete all
let twin = v(inp_twin) - v(inn_twin)
meas tran tend when twin=0 rise=27
let frequency = 13 / (tend - tbegin)
let band = 6 + floor(ln(frequency / 700e6) / ln(1.075) + 0.5)
if band < 0
  let band = 0
end
if band > 15
  let band = 15
end
let level3 = supply * floor(band / 8)
let level2 = supply * (floor(band / 4) - 2 * floor(band / 8))
let level1 = supply * (floor(band / 2) - 2 * floor(band / 4))
let level0 = supply * (band - 2 * floor(band / 2))
alter vband3 dc = $&level3
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0
set band = "$&band"
set fprevious = "$&frequency"
meas tran edge_first when v(xsspd_lag.trk)=$&mid fall=1
let sample_delay = edge_first - 40e-9
set sample_delay = "$&sample_delay"
if band <> 6
  tran 5p 43n 0 20p
  let twin = v(inp_twin) - v(inn_twin)
  meas tran tbegin when twin=0 rise=14
  meas tran tend when twin=0 rise=27
  let frequency = 13 / (tend - tbegin)
  set fprevious = "$&frequency"
end

* The control voltage runs are the main run's first 39.5 ns. Each pauses there, before the first
* reference edge, and the run that meets 1e-4 places the sampling edges and goes on as the main run.
* The others are dropped, and the next tran starts afresh.
set vprevious = 0.9
let volts = 0.9 + (700e6 / $fprevious - 1) / 0.23
set volts = "$&volts"
set miss = 1
set placed = 0
stop when time > 39.5n
repeat 5
  let miss = $miss
  if abs(miss) > 1e-4
    alter vcontrol dc = $volts
    tran 5p 170n 0 20p
    let twin = v(inp_twin) - v(inn_twin)
    meas tran tbegin when twin=0 rise=14
    meas tran tend when twin=0 rise=27
    let frequency = 13 / (tend - tbegin)
    let miss = frequency / 700e6 - 1
    let next = $volts + (700e6 - frequency) * ($volts - $vprevious) / (frequency - $fprevious)
    set vprevious = $volts
    set fprevious = "$&frequency"
    set miss = "$&miss"
    if abs(miss) > 1e-4
      set volts = "$&next"
    else

      * REFERENCE PLACEMENT
      * The twin's rising crossings so far, carried on at the period just read, place the sampling
      * edges. The first run's lag copy gives the delay from a reference edge to its sampling edge. The
      * lag copy's first edge goes 100 ps before a twin crossing and the lead copy's 100 ps after it.
      let supply = v(vdd)[0]
      let period = (tend - tbegin) / 13
      let edge_first = 40e-9 + $sample_delay
      let crossing_first = tend + period * ceil((edge_first - tend) / period)
      let lag_delay = 40e-9 + crossing_first - edge_first - 100e-12
      let lead_delay = lag_delay + 200e-12
      echo "edge_first = $&edge_first"
      echo "crossing_first = $&crossing_first"
      alter @vref_lag[pulse] = [ 0 $&supply $&lag_delay 1e-10 1e-10 9.9e-9 2e-8 ]
      alter @vref_lead[pulse] = [ 0 $&supply $&lead_delay 1e-10 1e-10 9.9e-9 2e-8 ]

      * MAIN RUN
      * The rings run 40 ns before the first reference edge, while their starvers' gate lines settle from
      * the start. The first sampling cycle is the sampler's own start-up, and six further edges give five
      * kicks.
      set placed = 1
      delete all
      resume
    end
  end
end
if $placed = 0
  echo "error: the ring could not be tuned to 700 MHz"
  quit 1
end
echo "band = $band"
echo "ring_control_v = $volts"

let supply = v(vdd)[0]
let mid = supply / 2
let twin = v(inp_twin) - v(inn_twin)
let core_twin = v(xring_twin.a1) - v(xring_twin.b1)
let skip = 1
let cycles = 6
let used = cycles - 1

* twin frequency and slope
meas tran tbegin when twin=0 rise=40
meas tran tend when twin=0 rise=110
let period = (tend - tbegin) / 70
let half = period / 2
let ring_mhz = 1e-6 / period
let twin_slope = deriv(twin)
meas tran slope_twin find twin_slope when twin=0 rise=100
let slope_mv_per_ps = slope_twin * 1e-9
echo "ring_mhz = $&ring_mhz"
echo "slope_mv_per_ps = $&slope_mv_per_ps"

* per-cycle phase error and ring phase against the twin
foreach copy lag lead
  let error_{$copy} = vector(cycles)
  let offset_{$copy} = vector(cycles)
  let buffer_{$copy} = vector(cycles)
  let held_{$copy} = vector(cycles)
  let out = v(inp_{$copy}) - v(inn_{$copy})
  let core = v(xring_{$copy}.a1) - v(xring_{$copy}.b1)
  let k = 0
  while k < cycles
    let count = k + 1 + skip
    meas tran edge when v(xsspd_{$copy}.trk)=$&mid fall=$&count
    let from = edge - half
    let late = edge + 5e-9
    meas tran out_cross when out=0 rise=1 td=$&from
    meas tran core_cross when core=0 rise=1 td=$&from
    meas tran twin_core when core_twin=0 rise=1 td=$&from
    meas tran twin_out when twin=0 rise=1 td=$&from
    meas tran held_p find v(vsp_{$copy}) at=$&late
    meas tran held_n find v(vsn_{$copy}) at=$&late
    let error_{$copy}[k] = (out_cross - edge) * 1e12
    let offset_{$copy}[k] = (core_cross - twin_core) * 1e12
    let buffer_{$copy}[k] = ((out_cross - core_cross) - (twin_out - twin_core)) * 1e12
    let held_{$copy}[k] = held_p - held_n
    let k = k + 1
  end
  print error_{$copy} offset_{$copy} buffer_{$copy} held_{$copy}
end

* KICK AND PULL
* Each cycle's kick is the change of the ring's offset from the twin, set against the phase error at
* the edge that starts the cycle. A positive kick delays the ring. A measured time keeps about seven
* digits, 0.1 ps at 200 ns, so the mean over five cycles resolves about 0.1 mrad.
let kick_lag = (offset_lag[cycles - 1] - offset_lag[0]) / used
let kick_lead = (offset_lead[cycles - 1] - offset_lead[0]) / used
let error_lag_mean = 0
let error_lead_mean = 0
let step_lag = vector(used)
let step_lead = vector(used)
let k = 0
while k < used
  let error_lag_mean = error_lag_mean + error_lag[k] / used
  let error_lead_mean = error_lead_mean + error_lead[k] / used
  let step_lag[k] = offset_lag[k + 1] - offset_lag[k]
  let step_lead[k] = offset_lead[k + 1] - offset_lead[k]
  let k = k + 1
end
let spread = error_lag_mean - error_lead_mean
if spread < 100
  echo "error: the two copies' phase errors are less than 100 ps apart"
end
let pull = -(kick_lag - kick_lead) / spread
let kick_ps = kick_lag + pull * error_lag_mean
let radians_per_ps = 2 * pi * 1e-12 / period
let kick_mrad = abs(kick_ps) * radians_per_ps * 1e3
let pull_fraction = abs(pull)
let kick_peak_mrad = max(vecmax(abs(step_lag)), vecmax(abs(step_lead))) * radians_per_ps * 1e3
echo "error_lag_ps = $&error_lag_mean"
echo "error_lead_ps = $&error_lead_mean"
echo "kick_lag_ps = $&kick_lag"
echo "kick_lead_ps = $&kick_lead"
echo "kick_ps = $&kick_ps"
echo "kick_mrad = $&kick_mrad"
echo "kick_peak_mrad = $&kick_peak_mrad"
echo "pull_signed_fraction = $&pull"
echo "pull_fraction = $&pull_fraction"

* EDGE AND LINEARITY
* The lag copy's crossings come while its sampler holds and the twin's while it tracks, so their buffer
* delays differ by the sampler state alone. The held difference over the phase error at +-100 ps,
* against the crossing slope, shows how linear the sampled edge is. A lagging ring holds a negative
* difference, so these slopes are negative.
let shift_hold = mean(buffer_lag)
let shift_track = mean(buffer_lead)
let held_slope_lag = mean(held_lag / error_lag) * 1e3
let held_slope_lead = mean(held_lead / error_lead) * 1e3
echo "edge_shift_hold_ps = $&shift_hold"
echo "edge_shift_track_ps = $&shift_track"
echo "held_slope_lag_mv_per_ps = $&held_slope_lag"
echo "held_slope_lead_mv_per_ps = $&held_slope_lead"
.endc
.end
