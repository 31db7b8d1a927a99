model divider: count of each nsel at one clock frequency
.include header.spice
.include cells.spice
.include params.spice
.csparam supply={vdd}
.option method=trap noinit

* SUPPLIES
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
vset_high set_high 0 {vdd}
xbuf_high set_high 0 0 vbench vbench high sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vbench vbench low sky130_fd_sc_hd__buf_2

* DIVIDERS
* One divider for each nsel, each behind its own clkbuf_16, as the sweep of the divider bench drives it.
vclock clock_source 0 pulse(0 {vdd} 0 {clock_rise} {clock_rise} {clock_period / 2 - clock_rise} {clock_period})
xclk0 clock_source 0 0 vbench vbench clock0 sky130_fd_sc_hd__clkbuf_16
xclk1 clock_source 0 0 vbench vbench clock1 sky130_fd_sc_hd__clkbuf_16
xclk2 clock_source 0 0 vbench vbench clock2 sky130_fd_sc_hd__clkbuf_16
xclk3 clock_source 0 0 vbench vbench clock3 sky130_fd_sc_hd__clkbuf_16
cclk0 clock0 0 10f
cclk1 clock1 0 10f
cclk2 clock2 0 10f
cclk3 clock3 0 10f
xdiv0 vdd 0 clock0 low low divided0 hasvel_div
xdiv1 vdd 0 clock1 low high divided1 hasvel_div
xdiv2 vdd 0 clock2 high low divided2 hasvel_div
xdiv3 vdd 0 clock3 high high divided3 hasvel_div
cdiv0 divided0 0 10f
cdiv1 divided1 0 10f
cdiv2 divided2 0 10f
cdiv3 divided3 0 10f
xdivload0 divided0 0 0 vbench vbench divload0 sky130_fd_sc_hd__clkbuf_4
xdivload1 divided1 0 0 vbench vbench divload1 sky130_fd_sc_hd__clkbuf_4
xdivload2 divided2 0 0 vbench vbench divload2 sky130_fd_sc_hd__clkbuf_4
xdivload3 divided3 0 0 vbench vbench divload3 sky130_fd_sc_hd__clkbuf_4

.control
let mid = supply / 2
tran $&run_step $&run_stop

* DIVIDED EDGES
* A window of exactly the counted number of divided periods holds that many rising edges wherever the
* divider's count started.
let last = length(time) - 1
let high = v(divided0) gt mid
let inside = (time gt from12) * (time le to12)
let rises = mean(inside[1,last] * high[1,last] * (1 - high[0,last-1])) * last
let ratio = rises / counted
echo "count_n12 = $&ratio"
let high = v(divided1) gt mid
let inside = (time gt from13) * (time le to13)
let rises = mean(inside[1,last] * high[1,last] * (1 - high[0,last-1])) * last
let ratio = rises / counted
echo "count_n13 = $&ratio"
let high = v(divided2) gt mid
let inside = (time gt from14) * (time le to14)
let rises = mean(inside[1,last] * high[1,last] * (1 - high[0,last-1])) * last
let ratio = rises / counted
echo "count_n14 = $&ratio"
let high = v(divided3) gt mid
let inside = (time gt from15) * (time le to15)
let rises = mean(inside[1,last] * high[1,last] * (1 - high[0,last-1])) * last
let ratio = rises / counted
echo "count_n15 = $&ratio"

* DELAY
* clock to divided edge at nsel 2, from the divider's own clock input, at the lowest frequency only
if delay_wanted > 0
  meas tran divided_edge when v(divided2)=mid rise=2
  let before = divided_edge - clock_period
  meas tran clock_edge when v(clock2)=mid rise=1 td=$&before
  let delay_ps = (divided_edge - clock_edge) * 1e12
  echo "divider_delay_ps = $&delay_ps"
end
.endc
.end
