model sample: held difference of the sampler against the ring's phase, on the running ring
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* BAND THROUGH KIT BUFFERS
vset_band0 set_band0 0 {band0 * vdd}
vset_band1 set_band1 0 {band1 * vdd}
vset_band2 set_band2 0 {band2 * vdd}
vset_band3 set_band3 0 {band3 * vdd}
xbuf_band0 set_band0 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_2
xbuf_band1 set_band1 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_2
xbuf_band2 set_band2 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_2
xbuf_band3 set_band3 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_2

* TRIM
* The DAC's level at the code comes from the trim run, through the DAC's output resistance.
vtrimming trim_in 0 {vtrim}
xrtrim trim_in vtrim 0 sky130_fd_pr__res_high_po_0p69 l=20
cw_vtrim vtrim 0 8f

* CONTROL VOLTAGE
* vctrl sees the loop filter's ripple capacitor through a small resistance.
vcontrol control_in 0 {vctrl}
xrcontrol control_in vctrl 0 sky130_fd_pr__res_high_po_0p69 l=2
xccontrol vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* RING
xring vdd 0 vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring
cw_outp outp 0 4f
cw_outn outn 0 4f

* SAMPLER
* The detector at nsel 2 samples the ring through its own switches, clocked by hasvel_refbuf with the loads
* it drives in the IP, because the sampling instant and the held slope follow the buffer's edges. Short
* reference pulses put each sampling edge a little later on the ring's edge than the one before, and end
* each hold before the pump would start, so only the held difference is read.
.include sample_sources.spice
xref ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
xrefbuf vdd 0 ref s_track s_hold clk_cmp clk_ref hasvel_refbuf
cw_strack s_track 0 12f $ wire estimate
xslip_clock s_track 0 0 vbench vbench slip_clock sky130_fd_sc_hd__inv_1 $ the slip flip-flops' clock inverter
cw_shold s_hold 0 12f $ wire estimate
cw_clkcmp clk_cmp 0 15f $ wire estimate
cw_clkref clk_ref 0 12f $ wire estimate
xc_cmp_load clk_cmp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ the comparators' clock gates, 40 fF
xc_ref_load clk_ref 0 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3 $ the flip-flops' clock pins, 25 fF
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2
xbias vdd 0 ib_sspd ib_cp ib_trim hasvel_bias
xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsspd vdd 0 outp outn s_track s_hold high high low ib_sspd vsp vsn pump hasvel_sspd
vsense pump 0 0.9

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
save outp outn vsp vsn xsspd.trk
tran $&run_step $&run_stop 0 $&run_step
wrdata sample.txt v(outp) v(outn) v(vsp) v(vsn) v(xsspd.trk)
.endc
.end
