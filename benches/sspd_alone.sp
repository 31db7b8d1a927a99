Hasvel sampler and pump alone, driven as the ring drives them, filter held at 0.9 V

* The drive runs slow, then fast, by slip a ring period, so the phase walks 14 slip a reference cycle
* through the detector's zero, up from about -100 ps in the first run and down from about +100 ps in the
* second. The pump's lag moves the two zeros to opposite sides, and the post script takes it out.
* drive_start centres the sweeps on the sampling edge at tt (about -90 to +90 ps), which keeps the zero
* inside both sweeps at ss and ff.
.param slip=1p
.param ring_period={1/700e6 + slip}
.param drive_start={20n + 90p - 7.5 * 14 * slip}

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* RING-LIKE DRIVE
* Stage 1 of the ring is stood in for by an RC node with the ring's edge and load, and it drives a copy
* of the ring's sampler buffer (hasvel_ring_drive), which must follow any change to that buffer.
Vstage_p stage_p_source 0 pulse(0 {vdd} {drive_start} 0.5n 0.5n {ring_period / 2 - 0.5n} {ring_period})
Vstage_n stage_n_source 0 pulse({vdd} 0 {drive_start} 0.5n 0.5n {ring_period / 2 - 0.5n} {ring_period})
XRstage_p stage_p_source stage_p 0 sky130_fd_pr__res_high_po_0p69 l=1 $ about 3 kOhm, a ring stage's drive
XRstage_n stage_n_source stage_n 0 sky130_fd_pr__res_high_po_0p69 l=1 $ matches XRstage_p
XCstage_p stage_p 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 60 fF, with the buffer a ring node's edge
XCstage_n stage_n 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches XCstage_p
XMbuffer_p1n mid_p stage_p 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuffer_p1p mid_p stage_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuffer_p2n inp mid_p 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuffer_p2p inp mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbuffer_n1n mid_n stage_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbuffer_n1p mid_n stage_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuffer_n2n inn mid_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbuffer_n2p inn mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire_p inp 0 4f $ wire estimate, ring to sampler
Cwire_n inn 0 4f $ wire estimate, ring to sampler

* SAMPLING PHASES
* Kit clock buffers give s_track and s_hold the reference buffer's timing: track ends 0.35 ns after each
* 20 ns edge, hold runs from 0.5 ns to 10.45 ns and tracking resumes at 10.65 ns.
Vtrack track_source 0 pulse(0 {vdd} 10.5n 100p 100p 9.65n 20n)
Vhold hold_source 0 pulse(0 {vdd} 0.4n 100p 100p 9.85n 20n)
Xtrack track_source 0 0 vbench vbench s_track sky130_fd_sc_hd__clkbuf_4
Xhold hold_source 0 0 vbench vbench s_hold sky130_fd_sc_hd__clkbuf_4
Xslip_clock s_track 0 0 vbench vbench sample_clk sky130_fd_sc_hd__inv_1 $ the slip flip-flops' clock input
Cwire_track s_track 0 12f $ wire estimate
Cwire_hold s_hold 0 12f $ wire estimate

* CONTROLS AND BIAS
Venable enable_source 0 {vdd}
Vnsel1 nsel1_source 0 {vdd}
Vnsel0 nsel0_source 0 0
Xenable enable_source 0 0 vbench vbench sspd_en sky130_fd_sc_hd__buf_2
Xnsel1 nsel1_source 0 0 vbench vbench nsel1 sky130_fd_sc_hd__buf_2
Xnsel0 nsel0_source 0 0 vbench vbench nsel0 sky130_fd_sc_hd__buf_2
XRbias bias 0 0 sky130_fd_pr__res_high_po_0p35 l=120 $ sinks about 10 uA from the bias diode, as hasvel_bias does
Cwire_bias bias 0 10f $ wire estimate

* DEVICE UNDER TEST
Xdut vdd 0 inp inn s_track s_hold sspd_en nsel1 nsel0 bias vsp vsn vctrl hasvel_sspd

* LOOP FILTER
* The loop filter's own passives, started at 0.9 V. A cycle's net charge moves it by microvolts.
Vsense vctrl filter 0
XRzero filter zero 0 sky130_fd_pr__res_high_po_0p35 l=34.21 $ 35 kOhm
XCzero zero 0 sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 m=4 $ 40 pF
XCripple filter 0 sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35 $ 1.2 pF
Cwire_filter filter 0 25f $ wire estimate
.ic v(zero)=0.9 v(filter)=0.9

.option method=trap
.control
set wr_singlescale
set wr_vecnames
save inp inn xdut.trk vsense#branch filter
tran 28p 322n 0 28p
wrdata sspd_rise.txt v(inp) v(inn) v(xdut.trk) i(vsense) v(filter)
alterparam slip=-1p
reset
tran 28p 322n 0 28p
wrdata sspd_fall.txt v(inp) v(inn) v(xdut.trk) i(vsense) v(filter)
.endc
.end
