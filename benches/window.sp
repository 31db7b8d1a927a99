Hasvel window: thresholds in every tap setting, kickback on the loop filter, power
.include header.spice
.include cells.spice
.option method=trap

* SUPPLY AND CLOCKS
* The sweeps run on a 100 MHz clock to keep the bench short. Their thresholds are static, and the kickback case
* keeps the 50 MHz reference clock.
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
Xclk ref 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cclk clk 0 10f $ wire to one window
Vfast fast 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Xclkfast fast 0 0 vdd vdd clkfast sky130_fd_sc_hd__clkbuf_4
Cclkfast clkfast 0 50f $ wire to seven windows

* SWEEP CASE
* vctrl ramps at 1 mV a cycle through 1 kOhm, from 5 mV below the threshold under test. The four filter nodes
* start on their steady lag behind the ramp, and a bare copy of one filter gives the lagged vctrl that the
* thresholds are read from.
.subckt sweepcase vdd clk hi lo th=0.9 w1=0 w0=0
.param slope=100k lag={slope*0.3u}
Vsupply vddw vdd 0
Vw1 w1in 0 {w1*vdd}
Vw0 w0in 0 {w0*vdd}
Xb1 w1in 0 0 vdd vdd wsel1 sky130_fd_sc_hd__buf_2
Xb0 w0in 0 0 vdd vdd wsel0 sky130_fd_sc_hd__buf_2
Vramp ramp 0 pwl(0 {th-5m+lag} 1u {th-5m+lag+slope*1u})
XRs ramp vctrl 0 sky130_fd_pr__res_high_po_0p35 l=0.04
Xw vddw 0 vctrl clk wsel1 wsel0 hi lo vpreset hasvel_window
XRcopy vctrl lagged 0 sky130_fd_pr__res_high_po_0p35 l=300.5
XCcopy lagged 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ic v(xw.vfhi)={th-5m} v(xw.vflo)={th-5m} v(lagged)={th-5m}
Cvpreset vpreset 0 20f $ wire to the loop filter
Chi hi 0 20f $ wire to the logic
Clo lo 0 20f $ wire to the logic
Xfhi clk hi 0 0 vdd vdd qhi sky130_fd_sc_hd__dfxtp_1
Xflo clk lo 0 0 vdd vdd qlo sky130_fd_sc_hd__dfxtp_1
.ends

Xtracklow vdd clkfast tracklow_hi tracklow_lo sweepcase th=0.75 w1=0 w0=0
Xtrackhigh vdd clkfast trackhigh_hi trackhigh_lo sweepcase th=1.05 w1=0 w0=0
Xcentre vdd clkfast centre_hi centre_lo sweepcase th=0.9 w1=0 w0=1
Xendslow vdd clkfast endslow_hi endslow_lo sweepcase th=0.55 w1=1 w0=0
Xendshigh vdd clkfast endshigh_hi endshigh_lo sweepcase th=1.25 w1=1 w0=0
Xalsolow vdd clkfast alsolow_hi alsolow_lo sweepcase th=0.75 w1=1 w0=1
Xalsohigh vdd clkfast alsohigh_hi alsohigh_lo sweepcase th=1.05 w1=1 w0=1

* KICKBACK CASE
* vctrl sits on a model of the loop filter alone (35 kOhm and 40 pF, 1.2 pF across), as in lock with the
* pumps quiet, in the tracking setting. Vsense carries the current into the window.
Vsupplyk vddk vdd 0
Vk1 k1in 0 0
Vk0 k0in 0 0
Xbk1 k1in 0 0 vdd vdd ksel1 sky130_fd_sc_hd__buf_2
Xbk0 k0in 0 0 vdd vdd ksel0 sky130_fd_sc_hd__buf_2
XRk kctrl kzero 0 sky130_fd_pr__res_high_po_0p35 l=34.21
XC1k kzero 0 sky130_fd_pr__cap_mim_m3_1 w=141.27 l=141.27
XC2k kctrl 0 sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
Vsense kctrl kin 0
Xwk vddk 0 kin clk ksel1 ksel0 khi klo kpreset hasvel_window
Ckpreset kpreset 0 20f $ wire to the loop filter
Ckhi khi 0 20f $ wire to the logic
Cklo klo 0 20f $ wire to the logic
Xfkhi clk khi 0 0 vdd vdd kqhi sky130_fd_sc_hd__dfxtp_1
Xfklo clk klo 0 0 vdd vdd kqlo sky130_fd_sc_hd__dfxtp_1
.ic v(kctrl)=0.9 v(kzero)=0.9

.control
save v(vdd) v(kctrl) v(khi) v(klo) i(vsupplyk) i(vsense)
save v(tracklow_hi) v(tracklow_lo) v(trackhigh_hi) v(trackhigh_lo) v(centre_hi) v(centre_lo) v(endslow_hi) v(endslow_lo) v(endshigh_hi) v(endshigh_lo) v(alsolow_hi) v(alsolow_lo) v(alsohigh_hi) v(alsohigh_lo)
save v(xtracklow.lagged) v(xtrackhigh.lagged) v(xcentre.lagged) v(xendslow.lagged) v(xendshigh.lagged) v(xalsolow.lagged) v(xalsohigh.lagged)
tran 20p 121n
let half = v(vdd)[0] / 2

* THRESHOLDS
* Cycle 1 starts from an unknown latch state, so cycle 2 sets each flag's starting level. The first later
* cycle that decides otherwise marks the crossing, and the threshold is the mean of the lagged vctrl at that
* clock edge and the one before. A flag that should stay put in a setting is counted as wrong if it moves.
compose watchhi values 0 1 1 0 1 0 1
compose watchlo values 1 0 1 1 0 1 0
let wrong = 0
let index = 0
foreach case tracklow trackhigh centre endslow endshigh alsolow alsohigh
  foreach flag hi lo
    meas tran level2 find v({$case}_{$flag}) at=15n > /dev/null
    let found = 0
    foreach k 3 4 5 6 7 8 9 10 11 12
      if found = 0
        let tread = ($k - 1) * 10n + 5n
        meas tran level find v({$case}_{$flag}) at=$&tread > /dev/null
        if abs(level - level2) > half
          let found = $k
          let tedge = ($k - 1) * 10n + 1n
          let tprev = tedge - 10n
          meas tran atedge find v(x{$case}.lagged) at=$&tedge > /dev/null
          meas tran atprev find v(x{$case}.lagged) at=$&tprev > /dev/null
        end
      end
    end
    let watched = watch{$flag}[$&index]
    if watched = 1
      if found = 0
        let wrong = wrong + 1
      else
        let threshold_mv = (atedge + atprev) / 2 * 1e3
        echo "threshold_{$case}_{$flag}_mv = $&threshold_mv"
      end
    else
      if found > 0
        let wrong = wrong + 1
      end
    end
  end
  let index = index + 1
end

* KICKBACK ON VCTRL AND POWER
* Ripple is the swing of vctrl within cycle 5, and the charge is the largest excursion of the integrated
* current into the window within that cycle.
meas tran ripmax max v(kctrl) from=81n to=101n > /dev/null
meas tran ripmin min v(kctrl) from=81n to=101n > /dev/null
let charge = integ(i(vsense))
meas tran qmax max charge from=81n to=101n > /dev/null
meas tran qmin min charge from=81n to=101n > /dev/null
meas tran iavg avg i(vsupplyk) from=21n to=121n > /dev/null
meas tran flaghi find v(khi) at=90n > /dev/null
meas tran flaglo find v(klo) at=90n > /dev/null
if (flaghi > half) | (flaglo > half)
  let wrong = wrong + 1
end
let kickback_ripple_uv = (ripmax - ripmin) * 1e6
let kickback_charge_fc = (qmax - qmin) * 1e15
let power_uw = -iavg * 2 * half * 1e6
echo "wrong_flags = $&wrong"
echo "kickback_ripple_uv = $&kickback_ripple_uv"
echo "kickback_charge_fc = $&kickback_charge_fc"
echo "power_uw = $&power_uw"
.endc
.end
