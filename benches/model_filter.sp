model filter: R, C1 and C2 from the admittance, the bypass branch, preset time constant, window thresholds
.include header.spice
.include cells.spice
.csparam supply={vdd}
.option method=trap

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* FILTER UNDER TEST
* preset and fll_en low, vctrl driven by a probe at 0.9 V
vprobe probe 0 dc 0.9 ac 1
xfilter vdd 0 probe low vpreset_probe low hasvel_filter
vpreset_probe vpreset_probe 0 0.9

* BYPASS
* The same filter with fll_en high, for the bypass branch across R
vprobe_bypass probe_bypass 0 dc 0.9 ac 1
xbypassing vdd 0 probe_bypass low vpreset_probe high hasvel_filter

* BYPASS OPENING
* A floating filter at 0.9 V whose fll_en falls at 1 us, for the charge the switch leaves on it
vopen set_open 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xbuf_open set_open 0 0 vbench vbench opening sky130_fd_sc_hd__buf_2
xopening vdd 0 vctrl_open low vpreset_probe opening hasvel_filter

* PRESET
* A second filter presets from the window ladder's centre tap, starting 0.4 V low.
vpreset set_preset 0 pwl(0 0 0.2u 0 0.2001u {vdd})
xbuf_preset set_preset 0 0 vbench vbench preset sky130_fd_sc_hd__buf_2
xpresetting vdd 0 vctrl_preset preset vpreset low hasvel_filter
vclock clock 0 0
vw1 set_w1 0 0
vw0 set_w0 0 0
xbuf_w1 set_w1 0 0 vbench vbench wsel1 sky130_fd_sc_hd__buf_2
xbuf_w0 set_w0 0 0 vbench vbench wsel0 sky130_fd_sc_hd__buf_2
xwindow vdd 0 vctrl_window clock wsel1 wsel0 win_hi win_lo vpreset hasvel_window
vwindow vctrl_window 0 0.9
.ic v(vctrl_preset)=0.5 v(xpresetting.zero)=0.5 v(vctrl_open)=0.9 v(xopening.zero)=0.9

.control

* LEAKAGE
* Current the filter's own devices push into vctrl at rest, preset and fll_en low
op
let leak_pa = i(vprobe) * 1e12
echo "leak_pa = $&leak_pa"

* ADMITTANCE
ac lin 1 1k 1k
let low_y = -i(vprobe)
let c_total_pf = imag(low_y) / (2 * pi * 1k) * 1e12
echo "c_total_pf = $&c_total_pf"
ac lin 1 50meg 50meg
let high_y = -i(vprobe)
let g_us = real(high_y) * 1e6
let b_us = imag(high_y) * 1e6
echo "g_us = $&g_us"
echo "b_us = $&b_us"
let bypass_y = -i(vprobe_bypass)
let bypass_g_us = real(bypass_y) * 1e6
let bypass_b_us = imag(bypass_y) * 1e6
echo "bypass_g_us = $&bypass_g_us"
echo "bypass_b_us = $&bypass_b_us"

* WINDOW THRESHOLDS
alter vw1 dc = 0
alter vw0 dc = 0
op
let volts = v(xwindow.selhi)
echo "high0_v = $&volts"
let volts = v(xwindow.sello)
echo "low0_v = $&volts"
alter vw1 dc = 0
alter vw0 dc = $&supply
op
let volts = v(xwindow.selhi)
echo "high1_v = $&volts"
let volts = v(xwindow.sello)
echo "low1_v = $&volts"
alter vw1 dc = $&supply
alter vw0 dc = 0
op
let volts = v(xwindow.selhi)
echo "high2_v = $&volts"
let volts = v(xwindow.sello)
echo "low2_v = $&volts"
alter vw1 dc = $&supply
alter vw0 dc = $&supply
op
let volts = v(xwindow.selhi)
echo "high3_v = $&volts"
let volts = v(xwindow.sello)
echo "low3_v = $&volts"
alter vw1 dc = 0
alter vw0 dc = 0

* PRESET
tran 2n 2.2u
meas tran settled find v(vctrl_preset) at=2.2u
let level = settled - (settled - 0.5) / exp(1)
meas tran reach when v(vctrl_preset)=$&level rise=1
let preset_tau_ns = (reach - 0.2u) * 1e9
echo "preset_v = $&settled"
echo "preset_tau_ns = $&preset_tau_ns"

* CHARGE AT THE BYPASS OPENING
* Tight tolerances, since the charge moves the nodes by some 10 uV. Both nodes have met 1.2 us after the edge.
option reltol=1e-5 vntol=1e-8
tran 1n 2.2u 0 1n
meas tran open_before find v(vctrl_open) at=0.95u
meas tran open_after find v(vctrl_open) at=2.2u
meas tran zero_after find v(xopening.zero) at=2.2u
let open_uv = (open_after - open_before) * 1e6
let open_gap_uv = (open_after - zero_after) * 1e6
echo "open_uv = $&open_uv"
echo "open_gap_uv = $&open_gap_uv"
.endc
.end
