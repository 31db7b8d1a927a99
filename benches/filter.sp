Filter: R and C from the admittance, preset settling from both sides, release step
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND PRESET PULSE
vsupply vdd 0 {vdd}
vpreset_pulse preset_in 0 pulse(0 {vdd} 0.2u 100p 100p 5u 20u)
xbuf_preset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xbuf_idle 0 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2

* PRESET FROM BELOW
* Each filter gets its own 0.9 V tap of two 50 kOhm, so the source impedance is 25 kOhm as at the window ladder.
xtop_low vdd tap_low 0 sky130_fd_pr__res_high_po_0p35 l=49.3
xbottom_low tap_low 0 0 sky130_fd_pr__res_high_po_0p35 l=49.3
vlow_supply vdd_low 0 {vdd}
xfilter_low vdd_low 0 ctrl_low preset tap_low idle hasvel_filter
xgate_low 0 ctrl_low 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire_low ctrl_low 0 25f

* PRESET FROM ABOVE
xtop_high vdd tap_high 0 sky130_fd_pr__res_high_po_0p35 l=49.3
xbottom_high tap_high 0 0 sky130_fd_pr__res_high_po_0p35 l=49.3
xfilter_high vdd 0 ctrl_high preset tap_high idle hasvel_filter
xgate_high 0 ctrl_high 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cwire_high ctrl_high 0 25f

.ic v(ctrl_low)=0.5 v(xfilter_low.zero)=0.5 v(ctrl_high)=1.3 v(xfilter_high.zero)=1.3

* ADMITTANCE, PRESET HELD OFF
xtop_ac vdd tap_ac 0 sky130_fd_pr__res_high_po_0p35 l=49.3
xbottom_ac tap_ac 0 0 sky130_fd_pr__res_high_po_0p35 l=49.3
xfilter_ac vdd 0 ctrl_ac idle tap_ac idle hasvel_filter
vprobe ctrl_ac 0 dc 0.9 ac 1

.control
* leakage into vctrl with the preset off, across the control range
alter vprobe dc=0.5
op
set leak_low = $&i(vprobe)
alter vprobe dc=0.9
op
set leak_mid = $&i(vprobe)
alter vprobe dc=1.3
op
set leak_high = $&i(vprobe)
let leaks = abs(vector(3))
let leaks[0] = abs($leak_low) * 1e12
let leaks[1] = abs($leak_mid) * 1e12
let leaks[2] = abs($leak_high) * 1e12
let leak_pa = vecmax(leaks)
echo "leak_pa = $&leak_pa"
alter vprobe dc=0.9

* C1 + C2 at 100 Hz, R and C2 at 50 MHz
ac lin 1 100 100
let c_total_pf = imag(-i(vprobe)) / (2 * pi * 100) * 1e12
set c_total_pf = $&c_total_pf
ac lin 1 50meg 50meg
let r_kohm = 1 / real(-i(vprobe)) / 1e3
let c2_pf = imag(-i(vprobe)) / (2 * pi * 50e6) * 1e12
let c1_pf = $c_total_pf - c2_pf
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

tran 2n 7u

* settling, within 5 mV of the unloaded tap, and the offset 1.5 us and 0.5 us after the preset edge
meas tran tap_v find v(tap_low) at=0.15u
let near_low = tap_v - 5m
let near_high = tap_v + 5m
set near_low = $&near_low
set near_high = $&near_high
meas tran settle_low_us when v(ctrl_low)=$near_low rise=1
meas tran settle_high_us when v(ctrl_high)=$near_high fall=1
let settle_low_us = (settle_low_us - 0.2u) * 1e6
let settle_high_us = (settle_high_us - 0.2u) * 1e6
echo "settle_low_us = $&settle_low_us"
echo "settle_high_us = $&settle_high_us"
meas tran preset_low_v find v(ctrl_low) at=1.7u
meas tran preset_high_v find v(ctrl_high) at=1.7u
let offset_low_mv = (preset_low_v - tap_v) * 1e3
let offset_high_mv = (preset_high_v - tap_v) * 1e3
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
meas tran short_low_v find v(ctrl_low) at=0.7u
meas tran short_high_v find v(ctrl_high) at=0.7u
let short_low_mv = (short_low_v - tap_v) * 1e3
let short_high_mv = (short_high_v - tap_v) * 1e3
echo "short_low_mv = $&short_low_mv"
echo "short_high_mv = $&short_high_mv"
meas tran tap_low_min_v min v(tap_low) from=0.2u to=5.2u
meas tran tap_low_max_v max v(tap_low) from=0.2u to=5.2u
let tap_kick_mv = (tap_low_max_v - tap_low_min_v) * 1e3
echo "tap_kick_mv = $&tap_kick_mv"

* release at 5.2 us
meas tran held_v find v(ctrl_low) at=5.1u
meas tran released_v find v(ctrl_low) at=6.2u
let final_offset_mv = (held_v - tap_v) * 1e3
echo "final_offset_mv = $&final_offset_mv"
meas tran glitch_max_v max v(ctrl_low) from=5.2u to=5.4u
meas tran glitch_min_v min v(ctrl_low) from=5.2u to=5.4u
let release_mv = (released_v - held_v) * 1e3
let release_peak_mv = max(abs(glitch_max_v - held_v), abs(glitch_min_v - held_v)) * 1e3
echo "release_mv = $&release_mv"
echo "release_peak_mv = $&release_peak_mv"

* supply of the filter from below, while presetting and after
meas tran preset_uw avg i(vlow_supply) from=2u to=5u
meas tran idle_uw avg i(vlow_supply) from=6.5u to=7u
let preset_uw = -preset_uw * 1e6 * mean(v(vdd_low))
let idle_uw = -idle_uw * 1e6 * mean(v(vdd_low))
echo "preset_uw = $&preset_uw"
echo "idle_uw = $&idle_uw"
.endc
.end
