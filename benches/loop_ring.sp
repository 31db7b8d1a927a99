hasvel ring start point for the loop bench, one band and control voltage
.include header.spice
.include cells.spice
.include params.spice
* KLU finds no operating point at ff unless every node has 1 TOhm to ground, which moves no edge by more
* than 0.1 ps.
.option method=trap klu rshunt=1e12
.csparam stop={stop}
.csparam step={step}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* CONTROL LEVELS THROUGH KIT BUFFERS
* trim at mid code with its filter bypassed, N = 14, the sampler tracking with its pump off
vset_band3 set_band3 0 {band3*vdd}
vset_band2 set_band2 0 {band2*vdd}
vset_band1 set_band1 0 {band1*vdd}
vset_band0 set_band0 0 {band0*vdd}
vset_high set_high 0 {vdd}
xbuf_band3 set_band3 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_2
xbuf_band2 set_band2 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_2
xbuf_band1 set_band1 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_2
xbuf_band0 set_band0 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_2
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* CONTROL VOLTAGE
vcontrol vctrl 0 {vctrl}

* RING AND ITS LOOP LOADS
xbias vdd 0 ib_sspd ib_cp ib_trim hasvel_bias
xtrim vdd 0 high low low low low low low high ib_trim vtrim hasvel_trim
xring vdd 0 vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring
xsspd vdd 0 outp outn high low low high low ib_sspd vsp vsn vctrl_load hasvel_sspd
vload vctrl_load 0 0.9
xdiv vdd 0 tap_div high low div hasvel_div
xout vdd 0 tap_out clk_out hasvel_outbuf
xload clk_out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 100f

* WIRE ESTIMATES
cw_outp outp 0 4f
cw_outn outn 0 4f
cw_tapdiv tap_div 0 5f
cw_tapout tap_out 0 5f
cw_tapearly tap_early 0 5f
cw_taplate tap_late 0 5f
cw_div div 0 5f
cw_vtrim vtrim 0 8f

.control
save outp outn vtrim tap_div div tap_early tap_late xring.vbp xring.vbn xring.st xring.sc
tran $&step $&stop 0 $&step
rusage all

* TUNING NODES
* The starvers' gate lines and the followers' sources settle over some 30 ns, so the transistor deck starts
* them at their mean over the last 20 ns.
let from = stop - 20n
foreach node vbp vbn st sc
  let level = 1e30
  meas tran level avg v(xring.$node) from=$&from to=$&stop
  echo "ringnode $node $&level"
end
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(outp) v(outn) v(vtrim) v(tap_div) v(div) v(tap_early) v(tap_late)
.endc
.end
