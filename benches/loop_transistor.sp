hasvel transistor cycles, every block on transistors, controls held in the locked state
.include header.spice
.include cells.spice
.include params.spice
.include start.spice
* Sparse rather than KLU, because the shunt that KLU needs at ff changes the divider's start state.
.option method=trap
.csparam stop={stop}
.csparam step={step}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE THROUGH A KIT CLOCK BUFFER
* The first rising edge is at delay, more than 40 ns after the start, so the ring and its tuning lines
* settle with the reference still. The early pulse, in series, holds the reference high at the start
* where it stood high at the settling run's instant in start.spice, and falls as it fell there.
vearly ref_early 0 pulse(0 {vdd} {early} 100p 100p 9.9n 1)
vref ref_pulse ref_early pulse(0 {vdd} {delay} 100p 100p 9.9n {period})
xrefdrv ref_pulse 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4

* LOCKED CONTROLS THROUGH KIT BUFFERS
vset_band3 set_band3 0 {band3*vdd}
vset_band2 set_band2 0 {band2*vdd}
vset_band1 set_band1 0 {band1*vdd}
vset_band0 set_band0 0 {band0*vdd}
vset_trim6 set_trim6 0 {trim6*vdd}
vset_trim5 set_trim5 0 {trim5*vdd}
vset_trim4 set_trim4 0 {trim4*vdd}
vset_trim3 set_trim3 0 {trim3*vdd}
vset_trim2 set_trim2 0 {trim2*vdd}
vset_trim1 set_trim1 0 {trim1*vdd}
vset_trim0 set_trim0 0 {trim0*vdd}
vset_nsel1 set_nsel1 0 {nsel1*vdd}
vset_nsel0 set_nsel0 0 {nsel0*vdd}
vset_wsel1 set_wsel1 0 {wsel1*vdd}
vset_wsel0 set_wsel0 0 {wsel0*vdd}
vset_high set_high 0 {vdd}
xbuf_band3 set_band3 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_2
xbuf_band2 set_band2 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_2
xbuf_band1 set_band1 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_2
xbuf_band0 set_band0 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_2
xbuf_trim6 set_trim6 0 0 vbench vbench trim6 sky130_fd_sc_hd__buf_2
xbuf_trim5 set_trim5 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 set_trim4 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 set_trim3 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 set_trim2 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 set_trim1 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 set_trim0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xbuf_nsel1 set_nsel1 0 0 vbench vbench nsel1 sky130_fd_sc_hd__buf_2
xbuf_nsel0 set_nsel0 0 0 vbench vbench nsel0 sky130_fd_sc_hd__buf_2
xbuf_wsel1 set_wsel1 0 0 vbench vbench wsel1 sky130_fd_sc_hd__buf_2
xbuf_wsel0 set_wsel0 0 0 vbench vbench wsel0 sky130_fd_sc_hd__buf_2
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* ANALOG
* the logic's tracking state: detector pump and dead zone on, helper pump off, trim filter in use, no preset
xana vdd 0 ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 low nsel1 nsel0
+ wsel1 wsel0 low high high low win_hi win_lo slip phase_hi phase_lo clk_ref clk_out hasvel_analog
xload clk_out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 100f

* FLAG LOADS
* The logic's input flip-flops and their wires
cflag_win_hi win_hi 0 5f
cflag_win_lo win_lo 0 5f
cflag_slip slip 0 5f
cflag_phase_hi phase_hi 0 5f
cflag_phase_lo phase_lo 0 5f

* LOCKED STATE FROM THE SETTLING RUN
* start.spice holds the detector's, pumps', PFD's and window's nodes at the settling run's end, which falls at
* the same instant of the reference cycle as this deck's start.
.ic v(xana.vctrl)={vctrl} v(xana.xfilter.zero)={zero} v(xana.vtrim)={vtrim}
* The PFD's flip-flops start cleared. The divided edges before the first reference edge leave dn high, which
* the held-off helper pump does not pass, and the first reference edge meets a divided edge and clears it.
* The slave latch (a_1108_47# in the kit's dfrtp) is set as well, or the latch overrides its output once
* released.
.ic v(xana.xpfd.upraw)=0 v(xana.xpfd.dnraw)=0
.ic v(xana.xpfd.xupff.a_1108_47#)=0 v(xana.xpfd.xdnff.a_1108_47#)=0
* The ring starts from one stage pulled apart, not from its balanced operating point, where step-size
* noise sets its phase and the probe and the run would start differently.
.ic v(xana.xring.a1)=0 v(xana.xring.b1)={vdd}

.control
save xana.xsspd.trk xana.outp xana.outn clk_ref xana.div xana.up xana.dn xana.vctrl xana.xfilter.zero vsupply#branch
tran $&step $&stop 0 $&step
rusage all
set wr_singlescale
set wr_vecnames
wrdata transistor.txt v(xana.xsspd.trk) v(xana.outp) v(xana.outn) v(clk_ref) v(xana.div) v(xana.up) v(xana.dn) v(xana.vctrl) v(xana.xfilter.zero) i(vsupply)
.endc
.end
