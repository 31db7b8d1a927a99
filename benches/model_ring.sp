model ring: ring with its sampler, divider and output buffer loads at one band and control voltage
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

* SAMPLER LOAD
* The sampler's switches and hold capacitors with their gates held in the track phase: one conducting
* gate into the hold node and one open dummy gate on each side, as hasvel_sspd presents in either phase.
xmnon_p outp vdd holdp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpon_p outp 0 holdp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchold_p holdp 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnoff_p outp 0 dummyp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpoff_p outp vdd dummyp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdummy_p dummyp 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnon_n outn vdd holdn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpon_n outn 0 holdn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchold_n holdn 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmnoff_n outn 0 dummyn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpoff_n outn vdd dummyn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcdummy_n dummyn 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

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

* RUNS
* ring_runs.spice holds the control section, with a transient at each control voltage of the run (set on
* vcontrol), each from its own operating point with the kick above and with its own waveform file.
.include ring_runs.spice
.end
