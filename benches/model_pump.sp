model pump: four detectors, one for each nsel, sampling a staircase of differential levels
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* SAMPLING PHASES
* Each detector has its own hasvel_refbuf with the loads it drives in the IP, because the pump's charge
* depends on how long after the sampling edge it starts, and shared kit buffers started it 0.5 ns early at ss.
vref ref_source 0 pulse(0 {vdd} {ref_rise} 100p 100p 9.9n 20n)
xref0 ref_source 0 0 vbench vbench ref0 sky130_fd_sc_hd__clkbuf_4
xrefbuf0 vdd 0 ref0 s_track0 s_hold0 clk_cmp0 clk_ref0 hasvel_refbuf
cw_strack0 s_track0 0 12f $ wire estimate
cw_shold0 s_hold0 0 12f $ wire estimate
cw_clkcmp0 clk_cmp0 0 15f $ wire estimate
cw_clkref0 clk_ref0 0 12f $ wire estimate
xc_cmp_load0 clk_cmp0 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ the comparators' clock gates, 40 fF
xc_ref_load0 clk_ref0 0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ the flip-flops' clock pins, 25 fF
xref1 ref_source 0 0 vbench vbench ref1 sky130_fd_sc_hd__clkbuf_4
xrefbuf1 vdd 0 ref1 s_track1 s_hold1 clk_cmp1 clk_ref1 hasvel_refbuf
cw_strack1 s_track1 0 12f $ wire estimate
xslip_clock1 s_track1 0 0 vbench vbench slip_clock1 sky130_fd_sc_hd__inv_1 $ the slip flip-flops' clock inverter, as hasvel_slip loads s_track0
cw_shold1 s_hold1 0 12f $ wire estimate
cw_clkcmp1 clk_cmp1 0 15f $ wire estimate
cw_clkref1 clk_ref1 0 12f $ wire estimate
xc_cmp_load1 clk_cmp1 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ the comparators' clock gates, 40 fF
xc_ref_load1 clk_ref1 0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ the flip-flops' clock pins, 25 fF
xref2 ref_source 0 0 vbench vbench ref2 sky130_fd_sc_hd__clkbuf_4
xrefbuf2 vdd 0 ref2 s_track2 s_hold2 clk_cmp2 clk_ref2 hasvel_refbuf
cw_strack2 s_track2 0 12f $ wire estimate
xslip_clock2 s_track2 0 0 vbench vbench slip_clock2 sky130_fd_sc_hd__inv_1 $ the slip flip-flops' clock inverter, as hasvel_slip loads s_track0
cw_shold2 s_hold2 0 12f $ wire estimate
cw_clkcmp2 clk_cmp2 0 15f $ wire estimate
cw_clkref2 clk_ref2 0 12f $ wire estimate
xc_cmp_load2 clk_cmp2 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ the comparators' clock gates, 40 fF
xc_ref_load2 clk_ref2 0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ the flip-flops' clock pins, 25 fF
xref3 ref_source 0 0 vbench vbench ref3 sky130_fd_sc_hd__clkbuf_4
xrefbuf3 vdd 0 ref3 s_track3 s_hold3 clk_cmp3 clk_ref3 hasvel_refbuf
cw_strack3 s_track3 0 12f $ wire estimate
xslip_clock3 s_track3 0 0 vbench vbench slip_clock3 sky130_fd_sc_hd__inv_1 $ the slip flip-flops' clock inverter, as hasvel_slip loads s_track0
cw_shold3 s_hold3 0 12f $ wire estimate
cw_clkcmp3 clk_cmp3 0 15f $ wire estimate
cw_clkref3 clk_ref3 0 12f $ wire estimate
xc_cmp_load3 clk_cmp3 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ the comparators' clock gates, 40 fF
xc_ref_load3 clk_ref3 0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ the flip-flops' clock pins, 25 fF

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
xsspd0 vdd 0 in0p in0n s_track0 s_hold0 high low low ib0 vsp0 vsn0 out0 hasvel_sspd
vsense0 out0 0 0.9
xbias1 vdd 0 ib1 ib_cp1 ib_trim1 hasvel_bias
xmcp1 ib_cp1 ib_cp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim1 ib_trim1 ib_trim1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1p level_p in1p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr1n level_n in1n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc1p in1p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc1n in1n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd1 vdd 0 in1p in1n s_track1 s_hold1 high low high ib1 vsp1 vsn1 out1 hasvel_sspd
vsense1 out1 0 0.9
xbias2 vdd 0 ib2 ib_cp2 ib_trim2 hasvel_bias
xmcp2 ib_cp2 ib_cp2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim2 ib_trim2 ib_trim2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2p level_p in2p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr2n level_n in2n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc2p in2p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2n in2n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd2 vdd 0 in2p in2n s_track2 s_hold2 high high low ib2 vsp2 vsn2 out2 hasvel_sspd
vsense2 out2 0 0.9
xbias3 vdd 0 ib3 ib_cp3 ib_trim3 hasvel_bias
xmcp3 ib_cp3 ib_cp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim3 ib_trim3 ib_trim3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr3p level_p in3p 0 sky130_fd_pr__res_high_po_0p69 l=4
xr3n level_n in3n 0 sky130_fd_pr__res_high_po_0p69 l=4
xc3p in3p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc3n in3n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsspd3 vdd 0 in3p in3n s_track3 s_hold3 high high high ib3 vsp3 vsn3 out3 hasvel_sspd
vsense3 out3 0 0.9

* SLIP FLIP-FLOPS
* Both taps carry one edge that rises at a different offset from the sampling edge in each cycle, so
* phase_lo shows it was caught high and phase_hi that it was caught low. They take their clocks from the
* nsel 0 detector's reference buffer, as the slip flip-flops share it with the sampler in the IP.
xtap tap_source 0 0 vbench vbench tap sky130_fd_sc_hd__buf_2
cw_tap tap 0 5f
xslip vdd 0 tap tap s_track0 clk_ref0 phase_hi phase_lo hasvel_slip

* MEASURES
* Charge and held difference of each cycle, and the sampling edge and flags, from pump_measures.spice.
.include pump_measures.spice

* An 80 ps limit on the step moved single cycles' charge by up to 0.011 fC against 35 ps and cost half the
* time. The charge gain at N = 14 moved by 1.4% at ss, less than the 3.4% that 50 ps moved it.
.control
tran 20p $&run_stop 0 80p
.endc
.end
