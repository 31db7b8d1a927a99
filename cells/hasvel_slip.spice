.subckt hasvel_slip vdd vss tap_early tap_late s_track clk_ref phase_hi phase_lo

* SAMPLING CLOCK
* One small inverter is all that s_track sees, because s_track also sets the sampler's instant.
Xclock s_track vss vss vdd vdd sample_clk sky130_fd_sc_hd__inv_1 $ about 2.5 fF on s_track

* TAP DELAYS
* outp and outn reach the sampler through the ring's sampler buffers, which lag the stage nodes far more
* than a tap buffer does. Both taps are delayed alike by a kit buffer, which puts the two trips about equally
* far either side of the sampled edge at tt.
Xdelay_early tap_early vss vss vdd vdd early_tap sky130_fd_sc_hd__buf_1 $ about 60 ps, centres the trips
Xdelay_late tap_late vss vss vdd vdd late_tap sky130_fd_sc_hd__buf_1 $ matches Xdelay_early

* TAP SAMPLES
* tap_early rises 60 degrees before the ring's sampled edge and tap_late 60 degrees after it, so either
* one crosses the sampling instant only when the phase error passes T/6. Both flip-flops are the same cell,
* which keeps the two taps' loads equal.
Xearly sample_clk early_tap vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1 $ same cell on both taps
Xlate sample_clk late_tap vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1 $ matches Xearly

* FALLING-EDGE REGISTERS
* A sample can be metastable when a tap edge sits on the sampling instant. Half a reference cycle later it
* is taken again on the falling edge of clk_ref, so the flags are steady across the logic's rising edge.
Xhold_early clk_ref early vdd vss vss vdd vdd held_early sky130_fd_sc_hd__dfrtn_1 $ reset tied off
Xhold_late clk_ref late vdd vss vss vdd vdd held_late sky130_fd_sc_hd__dfrtn_1 $ matches Xhold_early

* OUTPUTS
Xlag held_early vss vss vdd vdd phase_hi sky130_fd_sc_hd__inv_1 $ ring lags when tap_early is still low
Xlead held_late vss vss vdd vdd phase_lo sky130_fd_sc_hd__buf_1 $ ring leads when tap_late is already high
.ends hasvel_slip
