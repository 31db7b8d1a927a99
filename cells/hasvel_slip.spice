.subckt hasvel_slip vdd vss tap_early tap_late s_track clk_ref phase_hi phase_lo

* SAMPLING CLOCK
* One small inverter is all that s_track sees, because s_track also sets the sampler's instant.
Xclock s_track vss vss vdd vdd sample_clk sky130_fd_sc_hd__inv_1 $ about 2.5 fF on s_track

* TAP SAMPLES
* outp and outn reach the sampler through the ring's sampler buffers, which lag the stage nodes more than a
* tap buffer does, so at tt tap_early rises about 93 degrees before the sampled edge and tap_late about 27
* degrees after it. The flip-flops capture one inverter and their own clock path after the falling s_track,
* close to the middle of the two, so each trip lies some 190 ps from the sampled edge at N = 15. A kit
* buffer in front of each D input moved both trips by 60 to 100 ps towards the late tap and put the lag trip
* under 90 ps at ss. Both flip-flops are the same cell, which keeps the two taps' loads equal.
Xearly sample_clk tap_early vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1 $ same cell on both taps
Xlate sample_clk tap_late vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1 $ matches Xearly

* FALLING-EDGE REGISTERS
* A sample can be metastable when a tap edge sits on the sampling instant. Half a reference cycle later it
* is taken again on the falling edge of clk_ref, so the flags are steady across the logic's rising edge.
Xhold_early clk_ref early vdd vss vss vdd vdd held_early sky130_fd_sc_hd__dfrtn_1 $ reset tied off
Xhold_late clk_ref late vdd vss vss vdd vdd held_late sky130_fd_sc_hd__dfrtn_1 $ matches Xhold_early

* OUTPUTS
Xlag held_early vss vss vdd vdd phase_hi sky130_fd_sc_hd__inv_1 $ ring lags when tap_early is still low
Xlead held_late vss vss vdd vdd phase_lo sky130_fd_sc_hd__buf_1 $ ring leads when tap_late is already high
.ends hasvel_slip
