model common: held common mode of the sampler at nsel 2 against the common mode of a level input
.include header.spice
.include cells.spice
.include params.spice
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* LEVEL AND REFERENCE SOURCES
* common_sources.spice holds the pwl sources level and ref_source.
.include common_sources.spice

* INPUT
* Both inputs sit at one level, through the same drive and load as in the pump deck.
xrp level inp 0 sky130_fd_pr__res_high_po_0p69 l=4 $ a ring node's drive, as in the pump deck
xrn level inn 0 sky130_fd_pr__res_high_po_0p69 l=4 $ matches xrp
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ a ring node's load, as in the pump deck
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcp

* SAMPLER
* The reference buffer, its loads and the 20 ns reference cycle are those of the pump deck, and the pump
* runs in every hold as it does there, because the held common mode follows the sampler's whole cycle.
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
xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helper pump's bias diode, as in the pump deck
xmtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ trim DAC's bias diode, as in the pump deck
xsspd vdd 0 inp inn s_track s_hold high high low ib_sspd vsp vsn pump hasvel_sspd
vsense pump 0 0.9

.control
set wr_singlescale
set wr_vecnames
save vsp vsn xsspd.trk
tran $&run_step $&run_stop 0 $&run_step
wrdata common.txt v(vsp) v(vsn) v(xsspd.trk)
.endc
.end
