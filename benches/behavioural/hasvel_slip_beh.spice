.subckt hasvel_slip_beh vdd vss tap_early tap_late s_track clk_ref phase_hi phase_lo
.param capture=1p

* INPUTS
Bearly early_level 0 V = v(tap_early,vss)/max(v(vdd,vss), 0.1)
Blate late_level 0 V = v(tap_late,vss)/max(v(vdd,vss), 0.1)
Btrack track_level 0 V = v(s_track,vss)/max(v(vdd,vss), 0.1)
Bclock clock_level 0 V = v(clk_ref,vss)/max(v(vdd,vss), 0.1)
Ainputs [early_level late_level track_level clock_level] [early late track clock] to_digital
.model to_digital adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)

* TAP SAMPLES
* Both taps are taken capture after s_track falls.
Asample_clock ~track sample_clock capture_delay
.model capture_delay d_buffer(rise_delay={capture} fall_delay=1p input_load=0)
Aearly early sample_clock null null early_sample early_sample_b flop
Alate late sample_clock null null late_sample late_sample_b flop
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* FALLING-EDGE REGISTERS
Ahold_early early_sample ~clock null null held_early held_early_b flop
Ahold_late late_sample ~clock null null held_late held_late_b flop

* OUTPUTS
* phase_hi while tap_early was still low, phase_lo once tap_late was already high.
Aoutputs [held_early_b held_late] [hi_level lo_level] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
Bhi phase_hi vss V = v(hi_level)*v(vdd,vss)
Blo phase_lo vss V = v(lo_level)*v(vdd,vss)

.ends
