model pump: four detectors, one for each nsel, sampling a staircase of differential levels
.include header.spice
.include cells.spice
.include params.spice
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

* STAIRCASE, RAMP AND TAP SOURCES
* pump_sources.spice holds the pwl sources level_p, level_n and tap_source.
.include pump_sources.spice

* HELD LEVELS
* The differential level changes in the middle of each hold, so every sample sees a settled input. A
* ring node's drive (about 2 kOhm) and load (about 100 fF) sit between the source and each sampler.
xbias0 vdd 0 ib0 ib_cp0 ib_trim0 hasvel_bias
xmcp0 ib_cp0 ib_cp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim0 ib_trim0 ib_trim0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr0p level_p in0p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr0n level_n in0n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc0p in0p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc0n in0n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd0 vdd 0 in0p in0n s_track s_hold high low low ib0 vsp0 vsn0 out0 hasvel_sspd
vsense0 out0 0 0.9
xbias1 vdd 0 ib1 ib_cp1 ib_trim1 hasvel_bias
xmcp1 ib_cp1 ib_cp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim1 ib_trim1 ib_trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1p level_p in1p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr1n level_n in1n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc1p in1p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1n in1n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd1 vdd 0 in1p in1n s_track s_hold high low high ib1 vsp1 vsn1 out1 hasvel_sspd
vsense1 out1 0 0.9
xbias2 vdd 0 ib2 ib_cp2 ib_trim2 hasvel_bias
xmcp2 ib_cp2 ib_cp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim2 ib_trim2 ib_trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2p level_p in2p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr2n level_n in2n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc2p in2p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2n in2n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd2 vdd 0 in2p in2n s_track s_hold high high low ib2 vsp2 vsn2 out2 hasvel_sspd
vsense2 out2 0 0.9
xbias3 vdd 0 ib3 ib_cp3 ib_trim3 hasvel_bias
xmcp3 ib_cp3 ib_cp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim3 ib_trim3 ib_trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr3p level_p in3p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr3n level_n in3n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc3p in3p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3n in3n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd3 vdd 0 in3p in3n s_track s_hold high high high ib3 vsp3 vsn3 out3 hasvel_sspd
vsense3 out3 0 0.9

* SLIP FLIP-FLOPS
* Both taps carry one edge that rises at a different offset from the sampling edge in each cycle, so
* phase_lo shows it was caught high and phase_hi that it was caught low.
vref ref_source 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
xref ref_source 0 0 vbench vbench clk_ref sky130_fd_sc_hd__clkbuf_4
cw_ref clk_ref 0 12f
xtap tap_source 0 0 vbench vbench tap sky130_fd_sc_hd__buf_2
cw_tap tap 0 5f
xslip vdd 0 tap tap s_track clk_ref phase_hi phase_lo hasvel_slip

* MEASURES
* Charge and held difference of each cycle, and the sampling edge and flags, from pump_measures.spice.
.include pump_measures.spice

* At ss a 40 ps step stopped on a time step too small at 70 ns, in the settling cycles.
.control
tran 20p $&run_stop 0 35p
.endc
.end
