hasvel settling run, fitted ring and behavioural divider, the other blocks on transistors, logic in d_cosim
.include header.spice
.include params.spice
.include hasvel_ring_beh.spice
.include hasvel_div_beh.spice

* RING AND DIVIDER, BEHAVIOURAL
* ngspice keeps the first definition of a subcircuit and ignores later ones, so these two stand in for the
* cells' own ring and divider inside hasvel_analog as long as they come before cells.spice.
.subckt hasvel_ring vdd vss vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late
xfit vdd vss vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late hasvel_ring_beh
+ fastest_ghz={fit_fastest_ghz} band_step=0 vco_gain={fit_vco_gain} trim_gain={fit_trim_gain} trim_mid={fit_trim_mid}
+ swing={fit_swing} shape={fit_shape} tap_shape=3 early_phase={fit_early_phase} late_phase={fit_late_phase}
.ends
.subckt hasvel_div vdd vss clk nsel1 nsel0 div
xbeh vdd vss clk nsel1 nsel0 div hasvel_div_beh count={divider_count} delay={divider_delay}
.ends

.include cells.spice
.include logic.spice
.include snapshot.spice
* KLU finds no operating point at ff unless every node has 1 TOhm to ground, which moves no edge by more
* than 0.1 ps.
.option method=trap klu rshunt=1e12
.csparam stop={stop}
.csparam step={step}
.csparam check={check}
.csparam interval={interval}

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE THROUGH A KIT CLOCK BUFFER
vref ref_pulse 0 pulse(0 {vdd} {delay} 100p 100p 9.9n 20n)
xrefdrv ref_pulse 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
vreset rst_n 0 pwl(0 0 {delay + release} 0 {delay + release + 100p} {vdd})

* ANALOG
xana vdd 0 ref band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim_fast nsel1 nsel0
+ wsel1 wsel0 fll_en sspd_en dz_en preset win_hi win_lo slip phase_hi phase_lo clk_ref clk_out
+ hasvel_analog
xload clk_out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 100f

* LOGIC
asense [rst_n clk_ref win_hi win_lo slip phase_hi phase_lo]
+ [d_rst_n d_clk_ref d_win_hi d_win_lo d_slip d_phase_hi d_phase_lo] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [d_rst_n d_clk_ref d_win_hi d_win_lo d_slip d_phase_hi d_phase_lo]
+ [d_band3 d_band2 d_band1 d_band0 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_nsel1 d_nsel0
+ d_wsel1 d_wsel0 d_fll_logic d_sspd_logic d_dz_en d_preset d_trim_fast d_locked d_loss_of_lock] logic

* PUMP ENABLES
* The open-loop run takes the logic through the hand-over with both pumps held off (pumps = 0). With quiet = 1
* the helper's pump is enabled only with its dead zone, so the run enters tracking directly.
vpumps pumps_level 0 {pumps*vdd}
vloud loud_level 0 {(1 - quiet)*vdd}
aconstants [pumps_level loud_level] [d_pumps d_loud] sense
ahelper_allowed [d_dz_en d_loud] d_helper_allowed either
afll_gate [d_fll_logic d_pumps d_helper_allowed] d_fll_en both
asspd_gate [d_sspd_logic d_pumps] d_sspd_en both
.model either d_or(rise_delay=1p fall_delay=1p input_load=0)
.model both d_and(rise_delay=1p fall_delay=1p input_load=0)
adrive [d_band3 d_band2 d_band1 d_band0 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_nsel1
+ d_nsel0 d_wsel1 d_wsel0 d_fll_en d_sspd_en d_dz_en d_preset d_trim_fast d_locked d_loss_of_lock]
+ [a_band3 a_band2 a_band1 a_band0 a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_nsel1
+ a_nsel0 a_wsel1 a_wsel0 a_fll_en a_sspd_en a_dz_en a_preset a_trim_fast a_locked a_loss_of_lock] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* LOGIC OUTPUTS THROUGH KIT BUFFERS
xbuf_band3 a_band3 0 0 vbench vbench band3 sky130_fd_sc_hd__buf_2
xbuf_band2 a_band2 0 0 vbench vbench band2 sky130_fd_sc_hd__buf_2
xbuf_band1 a_band1 0 0 vbench vbench band1 sky130_fd_sc_hd__buf_2
xbuf_band0 a_band0 0 0 vbench vbench band0 sky130_fd_sc_hd__buf_2
xbuf_trim6 a_trim6 0 0 vbench vbench trim6 sky130_fd_sc_hd__buf_2
xbuf_trim5 a_trim5 0 0 vbench vbench trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 a_trim4 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 a_trim3 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 a_trim2 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 a_trim1 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 a_trim0 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xbuf_nsel1 a_nsel1 0 0 vbench vbench nsel1 sky130_fd_sc_hd__buf_2
xbuf_nsel0 a_nsel0 0 0 vbench vbench nsel0 sky130_fd_sc_hd__buf_2
xbuf_wsel1 a_wsel1 0 0 vbench vbench wsel1 sky130_fd_sc_hd__buf_2
xbuf_wsel0 a_wsel0 0 0 vbench vbench wsel0 sky130_fd_sc_hd__buf_2
xbuf_fll_en a_fll_en 0 0 vbench vbench fll_en sky130_fd_sc_hd__buf_2
xbuf_sspd_en a_sspd_en 0 0 vbench vbench sspd_en sky130_fd_sc_hd__buf_2
xbuf_dz_en a_dz_en 0 0 vbench vbench dz_en sky130_fd_sc_hd__buf_2
xbuf_preset a_preset 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2
xbuf_trim_fast a_trim_fast 0 0 vbench vbench trim_fast sky130_fd_sc_hd__buf_2
xbuf_locked a_locked 0 0 vbench vbench locked sky130_fd_sc_hd__buf_2
xbuf_loss_of_lock a_loss_of_lock 0 0 vbench vbench loss_of_lock sky130_fd_sc_hd__buf_2

* START POINT
* The logic's outputs read low at the operating point, before reset reaches them, so the trim filter
* starts at the mid-code level that the start-point run measured. start.spice holds the nodes of the trim's
* slow resistor chain at the same level, or they charge from their code-0 levels into vtrim for microseconds.
.ic v(xana.vctrl)={vctrl} v(xana.xfilter.zero)={vctrl} v(xana.vtrim)={vtrim}
.include start.spice

.control
save xana.xsspd.trk xana.outp xana.outn clk_ref xana.div xana.up xana.dn xana.vctrl xana.xfilter.zero xana.vtrim sspd_en fll_en locked trim_fast band3 band2 band1 band0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 wsel1 wsel0 dz_en vsupply#branch
set wr_singlescale
set wr_vecnames
let going = 1
stop when time > $&check
tran $&step $&stop 0 $&step

* SETTLED TEST
* The run pauses at every check, and the bench's settled test on the phase errors so far decides whether
* it goes on. The verdict comes back as a plot, because a script read by source becomes a circuit, and
* resume then crashes once it is removed. going lives in the const plot so that every plot sees it.
set settling = $curplot
while going
  if check < stop - 1n
    wrdata judge.txt v(xana.xsspd.trk) v(xana.outp) v(xana.outn) v(sspd_en) v(xana.xfilter.zero)
    shell rm -f verdict.raw
    shell sh judge.sh
    load verdict.raw
    if verdict < 0.5
      setplot const
      let going = 0
    end
    setplot $settling
    if going
      delete all
      let check = check + interval
      if check < stop - 1n
        stop when time > $&check
      end
      resume
    end
  else
    let going = 0
  end
end

rusage all
wrdata settling.txt v(xana.xsspd.trk) v(xana.outp) v(xana.outn) v(clk_ref) v(xana.div) v(xana.up) v(xana.dn) v(xana.vctrl) v(xana.xfilter.zero) v(xana.vtrim) v(sspd_en) v(fll_en) v(locked) v(trim_fast) v(band3) v(band2) v(band1) v(band0) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(wsel1) v(wsel0) v(dz_en) i(vsupply)
* The snapshot is the last time point, at the end or at the pause that settled. A time written out by
* $& keeps six digits, which can fall past the last point.
let snap = time[length(time) - 1]
echo "snapshot_time = $&snap"
source snapshot.ctl
.endc
.end
