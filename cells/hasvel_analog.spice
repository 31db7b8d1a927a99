* Hasvel analog top: every block of the loop, joined as the floorplan has them

.subckt hasvel_analog vdd vss ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast
+ nsel1 nsel0 wsel1 wsel0 fll_en sspd_en dz_en preset win_hi win_lo slip phase_hi phase_lo clk_ref clk_out

* BIAS AND TRIM
xbias vdd vss ib_sspd ib_cp ib_trim hasvel_bias
xtrim vdd vss trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast ib_trim vtrim hasvel_trim

* OSCILLATOR
xring vdd vss vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring
xout vdd vss tap_out clk_out hasvel_outbuf

* SAMPLING LOOP
xrefbuf vdd vss ref s_track s_hold clk_cmp clk_ref hasvel_refbuf
xsspd vdd vss outp outn s_track s_hold sspd_en nsel1 nsel0 ib_sspd vsp vsn vctrl hasvel_sspd
xfilter vdd vss vctrl preset vpreset fll_en hasvel_filter
xslip vdd vss tap_early tap_late s_track clk_ref phase_hi phase_lo hasvel_slip

* HELPER LOOP
xdiv vdd vss tap_div nsel1 nsel0 div hasvel_div
xpfd vdd vss clk_ref div dz_en up dn slip hasvel_pfd
xcp vdd vss up dn fll_en ib_cp vctrl hasvel_cp

* DRIFT WINDOW
xwindow vdd vss vctrl clk_cmp wsel1 wsel0 win_hi win_lo vpreset hasvel_window

* WIRE ESTIMATES
* vctrl runs past the ring, pump, filter, helper pump and window: about 150 um of metal 2
cw_vctrl vctrl vss 25f
* ring outputs to the sampler sit next to each other, 30 um each
cw_outp outp vss 4f
cw_outn outn vss 4f
* reference phases fan out across the detector and the comparators, 100 um each
cw_strack s_track vss 12f
cw_shold s_hold vss 12f
cw_clkcmp clk_cmp vss 15f
cw_clkref clk_ref vss 12f
* divider and output taps leave the ring core, 40 um each
cw_tapdiv tap_div vss 5f
cw_tapout tap_out vss 5f
cw_tapearly tap_early vss 5f
cw_taplate tap_late vss 5f
cw_div div vss 5f
cw_updn1 up vss 4f
cw_updn2 dn vss 4f
cw_vtrim vtrim vss 8f
cw_vpreset vpreset vss 6f
* fll_en reaches the helper pump and the filter's bypass, 100 um
cw_fllen fll_en vss 10f
* bias currents travel from the bias cell to three consumers, 100 um each
cw_ibsspd ib_sspd vss 10f
cw_ibcp ib_cp vss 10f
cw_ibtrim ib_trim vss 10f
.ends hasvel_analog
