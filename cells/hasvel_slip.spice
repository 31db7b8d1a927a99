.subckt hasvel_slip vdd vss tap_early tap_late s_track clk_ref phase_hi phase_lo

* SAMPLING CLOCK
* One small inverter is all that s_track sees, because s_track also sets the sampler's instant.
Xclock s_track vss vss vdd vdd sample_clk sky130_fd_sc_hd__inv_1 $ about 2.5 fF on s_track

* TAP SAMPLES
* outp and outn reach the sampler through the ring's sampler buffers, which lag the stage nodes more than a
* tap buffer does, so at tt tap_early rises about 93 degrees before the sampled edge and tap_late about 27
* degrees after it. The flip-flops capture one inverter and their own clock path after the falling s_track,
* close to the middle of the two. The detector's attenuator moved the sampled edge 20 to 40 ps later
* against the taps, so each tap carries a MIM load that delays it by about 38 ps at tt (28 ps at ff, 52 ps
* at ss) and puts the trips back either side of the sampled edge. A kit buffer there moved both trips by 60
* to 100 ps and put the lag trip under 90 ps at ss. Both taps' loads must stay equal.
Cearly_wire tap_early vss 2f $ wire inside the cell, port to D and MIM
Clate_wire tap_late vss 2f $ matches Cearly_wire
Xearly_delay tap_early vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 25 fF on the tap buffer's 1.5 kOhm
Xlate_delay tap_late vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ matches Xearly_delay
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
