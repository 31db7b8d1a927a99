model helper: PFD dead zone and helper pump currents
.include header.spice
.include cells.spice
.include params.spice
.csparam supply={vdd}
.option method=trap noinit

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* PFD
* div lags ref by a set time in each 20 ns cycle, so positive lags ask for up pulses. The dead zone is
* the lag less the width that reaches the pump. The div source and the pulse widths read in each cycle
* come from pfd.spice.
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
.include pfd.spice
xrefbuf ref_source 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
xdivbuf div_source 0 0 vbench vbench div sky130_fd_sc_hd__clkbuf_4
cref ref 0 10f
cdiv div 0 10f
xpfd vdd 0 ref div high up dn slip hasvel_pfd
cup up 0 10f
cdn dn 0 10f
xupload up 0 0 vbench vbench upload sky130_fd_sc_hd__inv_2
xdnload dn 0 0 vbench vbench dnload sky130_fd_sc_hd__inv_2

* HELPER PUMP
* The pump's switch inputs are held, and vctrl is held at 0.9 V through an ammeter.
xbias vdd 0 ib_sspd ib_cp ib_trim hasvel_bias
xmsspd ib_sspd ib_sspd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrim ib_trim ib_trim vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
vpump_up set_up 0 0
vpump_dn set_dn 0 0
xbuf_up set_up 0 0 vbench vbench pump_up sky130_fd_sc_hd__buf_2
xbuf_dn set_dn 0 0 vbench vbench pump_dn sky130_fd_sc_hd__buf_2
xcp vdd 0 pump_up pump_dn high ib_cp pump_out hasvel_cp
vmeter pump_out 0 0.9

.control

* HELPER CURRENTS
alter vpump_up dc = $&supply
op
let up_ua = i(vmeter) * 1e6
echo "up_ua = $&up_ua"
alter vpump_up dc = 0
alter vpump_dn dc = $&supply
op
let dn_ua = -i(vmeter) * 1e6
echo "dn_ua = $&dn_ua"
alter vpump_dn dc = 0

* DEAD ZONE
* A 30 ps limit on the step moved the dead zones by under 0.1% against 20 ps at tt and ss and by 0.7% at ff,
* and cut the time by a third. Limits of 40 and 50 ps moved them by 1.2 and 1.7% at ff.
tran 10p $&run_stop 0 30p
.endc
.end
