model trim: DAC levels at several codes, and the slow low-pass from an AC run
.include header.spice
.include cells.spice
.csparam supply={vdd}

* SUPPLIES
* The DAC ladder runs from its own supply, so the AC run sees the ladder and low-pass alone.
vsupply vdd 0 {vdd}
vladder vdd_trim 0 {vdd} ac 1
vbench vbench 0 {vdd}

* CODE AND BYPASS THROUGH KIT BUFFERS
vset_trim0 set_trim0 0 0
vset_trim1 set_trim1 0 0
vset_trim2 set_trim2 0 0
vset_trim3 set_trim3 0 0
vset_trim4 set_trim4 0 0
vset_trim5 set_trim5 0 0
vset_trim6 set_trim6 0 0
xbuf_trim0 set_trim0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 set_trim1 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
xbuf_trim2 set_trim2 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
xbuf_trim3 set_trim3 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
xbuf_trim4 set_trim4 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
xbuf_trim5 set_trim5 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
xbuf_trim6 set_trim6 0 0 vbench vbench trim6 sky130_fd_sc_hd__buf_2
vset_fast set_fast 0 {vdd}
xbuf_fast set_fast 0 0 vbench vbench trim_fast sky130_fd_sc_hd__buf_2

* DAC
xbias vdd 0 ib_sspd ib_cp ib_trim hasvel_bias
xmsspd ib_sspd ib_sspd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim vdd_trim 0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast ib_trim vtrim hasvel_trim
* the ring's two tuning followers load vtrim with gates only
cw_vtrim vtrim 0 8f

.control

* LEVELS
alter vset_trim0 dc = 0
alter vset_trim1 dc = 0
alter vset_trim2 dc = 0
alter vset_trim3 dc = 0
alter vset_trim4 dc = 0
alter vset_trim5 dc = 0
alter vset_trim6 dc = 0
op
let volts = v(vtrim)
echo "code0_v = $&volts"
alter vset_trim0 dc = 0
alter vset_trim1 dc = 0
alter vset_trim2 dc = 0
alter vset_trim3 dc = 0
alter vset_trim4 dc = 0
alter vset_trim5 dc = $&supply
alter vset_trim6 dc = 0
op
let volts = v(vtrim)
echo "code32_v = $&volts"
alter vset_trim0 dc = 0
alter vset_trim1 dc = 0
alter vset_trim2 dc = 0
alter vset_trim3 dc = 0
alter vset_trim4 dc = 0
alter vset_trim5 dc = 0
alter vset_trim6 dc = $&supply
op
let volts = v(vtrim)
echo "code64_v = $&volts"
alter vset_trim0 dc = 0
alter vset_trim1 dc = 0
alter vset_trim2 dc = 0
alter vset_trim3 dc = 0
alter vset_trim4 dc = 0
alter vset_trim5 dc = $&supply
alter vset_trim6 dc = $&supply
op
let volts = v(vtrim)
echo "code96_v = $&volts"
alter vset_trim0 dc = $&supply
alter vset_trim1 dc = $&supply
alter vset_trim2 dc = $&supply
alter vset_trim3 dc = $&supply
alter vset_trim4 dc = $&supply
alter vset_trim5 dc = $&supply
alter vset_trim6 dc = $&supply
op
let volts = v(vtrim)
echo "code127_v = $&volts"

* LOW-PASS
* Mid code with the bypass open.
alter vset_trim0 dc = 0
alter vset_trim1 dc = 0
alter vset_trim2 dc = 0
alter vset_trim3 dc = 0
alter vset_trim4 dc = 0
alter vset_trim5 dc = 0
alter vset_trim6 dc = $&supply
alter vset_fast dc = 0
op
ac dec 20 10 100k
let gain = mag(v(vtrim))
let corner = gain[0] / sqrt(2)
meas ac f3db when gain=$&corner fall=1
let tau_us = 1e6 / (2 * pi * f3db)
echo "tau_us = $&tau_us"
.endc
.end
