model kick tuning: band, frequency and reference placement for the kick deck, on the twin alone
.include header.spice
.include cells.spice
.include params.spice

* The twin is that of model_kick.sp, so its crossings here are those of the kick run at the same band.
* The kick run's reference follows the twin's frequency, so no control voltage is tuned.

* SUPPLIES
Vdd vdd 0 {vdd}

* SHARED SOURCES
Vcontrol control_source 0 {vctrl}
Vtrim trim_source 0 {vtrim}
Vcentre centre_source 0 0.9
Vband3 band3_source 0 {band3 * vdd}
Vband2 band2_source 0 {band2 * vdd}
Vband1 band1_source 0 {band1 * vdd}
Vband0 band0_source 0 {band0 * vdd}
Vhigh high_source 0 {vdd}
Vlow low_source 0 0
Vref_lag ref_lag_source 0 pulse(0 {vdd} {first_edge} 100p 100p 9.9n 20n)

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

* LAG SAMPLING EDGE
* The lag copy's reference buffer and sampler give the delay from a reference edge to the sampling edge.
* Their inputs sit at a fixed level, since the delay does not depend on the ring.
Xbias_lag vdd 0 ib_sspd_lag ib_cp_lag ib_trim_lag hasvel_bias
XMcp_lag ib_cp_lag ib_cp_lag vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helper pump's diode
XMtrim_lag ib_trim_lag ib_trim_lag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trim DAC's diode
Xref_lag ref_lag_source 0 0 vdd vdd ref_lag sky130_fd_sc_hd__clkbuf_4
Xrefbuf_lag vdd 0 ref_lag track_lag hold_lag compare_lag clock_lag hasvel_refbuf
Ctrack_lag track_lag 0 12f $ wire estimate
Chold_lag hold_lag 0 12f $ wire estimate
Xsspd_lag vdd 0 centre_source centre_source track_lag hold_lag sspd_en nsel1 nsel0 ib_sspd_lag vsp_lag vsn_lag
+ pump_lag hasvel_sspd
XRpump_lag centre_source pump_lag 0 sky130_fd_pr__res_high_po_0p69 l=2 $ holds the pump output near 0.9 V
XCpump_lag pump_lag 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ the filter's ripple capacitor

* DETECTOR CONTROLS
* sspd_en high and N = 14.
Xenable high_source 0 0 vdd vdd sspd_en sky130_fd_sc_hd__buf_2
Xnsel1 high_source 0 0 vdd vdd nsel1 sky130_fd_sc_hd__buf_2
Xnsel0 low_source 0 0 vdd vdd nsel0 sky130_fd_sc_hd__buf_2

.option method=trap
.ic v(xring_twin.a1)=0.95 v(xring_twin.b1)=0.85
.save v(inp_twin) v(inn_twin) v(xsspd_lag.trk)

.control
set wr_singlescale
set wr_vecnames
tran 5p $&run_stop 0 20p
wrdata tune.txt v(inp_twin) v(inn_twin) v(xsspd_lag.trk)
.endc
.end
