hasvel hand-over probe for the loop bench, the logic alone
.include header.spice
.include cells.spice
.include params.spice
.include logic.spice
.csparam stop={stop}
.csparam half={vdd/2}

* REFERENCE AND RESET
vbench vbench 0 {vdd}
vref ref_pulse 0 pulse(0 {vdd} {delay} 100p 100p 9.9n 20n)
xrefdrv ref_pulse 0 0 vbench vbench clk_ref sky130_fd_sc_hd__clkbuf_4
vreset rst_n 0 pwl(0 0 {delay + release} 0 {delay + release + 100p} {vdd})

* LOGIC
* Every flag reads low, as in a loop that stays in lock.
asense [rst_n clk_ref 0 0 0 0 0] [d_rst_n d_clk_ref d_win_hi d_win_lo d_slip d_phase_hi d_phase_lo] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [d_rst_n d_clk_ref d_win_hi d_win_lo d_slip d_phase_hi d_phase_lo]
+ [d_band3 d_band2 d_band1 d_band0 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_nsel1 d_nsel0
+ d_wsel1 d_wsel0 d_fll_en d_sspd_en d_dz_en d_preset d_trim_fast d_locked d_loss_of_lock] logic
adrive [d_sspd_en] [sspd_en] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
rload sspd_en 0 1meg

.control
tran 100p $&stop
rusage all
meas tran handover when v(sspd_en)=$&half rise=1
echo "handover = $&handover"
.endc
.end
