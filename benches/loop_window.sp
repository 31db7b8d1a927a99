hasvel window filters for the loop bench, clocked as in the settling run until the kickback has settled
.include header.spice
.include cells.spice
.include params.spice
.option method=trap
.csparam stop={stop}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE THROUGH A KIT CLOCK BUFFER AND THE REFERENCE BUFFER
vref ref_pulse 0 pulse(0 {vdd} {delay} 100p 100p 9.9n 20n)
xrefdrv ref_pulse 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
xrefbuf vdd 0 ref s_track s_hold clk_cmp clk_ref hasvel_refbuf
cw_strack s_track 0 12f
cw_shold s_hold 0 12f
cw_clkcmp clk_cmp 0 15f
cw_clkref clk_ref 0 12f

* WINDOW
* vctrl sits on the loop filter, whose 80 pF the kickback hardly moves, and wsel stays at its reset code.
vcontrol vctrl 0 {vctrl}
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2
xwindow vdd 0 vctrl clk_cmp low low win_hi win_lo vpreset hasvel_window
cw_vpreset vpreset 0 6f
cflag_win_hi win_hi 0 5f
cflag_win_lo win_lo 0 5f

.control
tran 50p $&stop
rusage all
set wr_singlescale
set wr_vecnames
source window.ctl
.endc
.end
