hasvel_cp: current match and charge into vctrl per reference cycle
.include header.spice
.include cells.spice
.option method=trap noinit

.param start=0.9 force=0.9 uphold=0 dnhold=0 uplevel=0 dnlevel=0 enlevel=1 upwidth=2n dnwidth=2n forced=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* BIAS SINK AS HASVEL_BIAS MAKES IT
Iref vbuf biasref 10u
xn_ref biasref biasref 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the bias block's mirror
xn_out bias biasref 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the bias block's mirror
Cbias bias 0 20f $ wire from the bias block, about 100 um

* PUMP CONTROLS FROM KIT GATES, PULSED ONCE PER 20 NS CYCLE
* The hold levels set the controls for the operating point, the pulse levels for the transient.
Vup upsrc 0 pulse({uphold*vdd} {uplevel*vdd} 2n 100p 100p {upwidth} 20n)
Vdn dnsrc 0 pulse({dnhold*vdd} {dnlevel*vdd} 2n 100p 100p {dnwidth} 20n)
Ven ensrc 0 {enlevel*vdd}
Xupbuf upsrc 0 0 vbuf vbuf up sky130_fd_sc_hd__buf_2
Xdnbuf dnsrc 0 0 vbuf vbuf dn sky130_fd_sc_hd__buf_2
Xenbuf ensrc 0 0 vbuf vbuf fll_en sky130_fd_sc_hd__buf_2
Cup up 0 10f $ wire from the PFD
Cdn dn 0 10f $ wire from the PFD

* PUMP INTO THE LOOP FILTER
* Vmeter is an ammeter between the pump and the filter. Vforce holds vctrl for the current match and is
* open (1 TOhm) for the charge runs.
Xcp vdd 0 up dn fll_en bias pump hasvel_cp
Vmeter pump vctrl 0
Xfilter vdd 0 vctrl preset vpreset fll_en hasvel_filter
Vpreset vpreset 0 0.9
Xpresetbuf 0 0 0 vbuf vbuf preset sky130_fd_sc_hd__buf_2
Rforce vctrl forcing {1 + (1 - forced)*1e12}
Vforce forcing 0 {force}
.ic v(vctrl)={start} v(xfilter.zero)={start}

.save v(vctrl) v(up) v(dn) v(vdd) i(vmeter) i(vdd)

.control
* Every vector is made before the first analysis, so it lives in the constant plot and survives
* destroy all.
let iup = 0
let idn = 0
let worst = 0
let match = 0
let percycle = 0
let supply = 0
let entry = 0
let width = 0
let level = 0
compose uplist values 0 0 0 0 0 0 1 1 1
compose dnlist values 0 0 0 0 0 0 0 0 1
compose enlist values 1 1 1 0 0 0 0 1 1
compose startlist values 0.5 0.9 1.3 0.5 0.9 1.3 0.9 0.9 0.9
compose widthlist values 2e-9 2e-9 2e-9 2e-9 2e-9 2e-9 2e-9 2e-9 0.2e-9
compose forcelist values 0.5 0.7 0.9 1.1 1.3

* UP AND DOWN CURRENTS WITH VCTRL HELD
alterparam forced = 1
foreach tag 0v5 0v7 0v9 1v1 1v3
  let level = forcelist[entry]
  alterparam force = $&level
  alterparam uphold = 1
  alterparam dnhold = 0
  reset
  op
  let iup = i(vmeter)*1e6
  alterparam uphold = 0
  alterparam dnhold = 1
  reset
  op
  let idn = -i(vmeter)*1e6
  let match = 200*(iup - idn)/(iup + idn)
  if abs(match) gt abs(worst)
    let worst = match
  end
  let entry = entry + 1
  echo "i_up_ua_$tag = $&iup"
  echo "i_dn_ua_$tag = $&idn"
  echo "mismatch_pct_$tag = $&match"
end
echo "mismatch_worst_pct = $&worst"
let entry = 0

* CHARGE PER CYCLE INTO THE FILTER
* Each run starts from its own vctrl, settles for five cycles and integrates the ammeter over the next
* twenty.
* The reset pulses are the 0.3 ns up and dn pulses that an ordinary PFD makes in lock.
alterparam forced = 0
alterparam force = 0.9
alterparam uphold = 0
alterparam dnhold = 0
foreach run held_enabled_0v5 held_enabled_0v9 held_enabled_1v3 held_disabled_0v5 held_disabled_0v9 held_disabled_1v3 up_disabled up_enabled reset_pulses
  let level = uplist[entry]
  alterparam uplevel = $&level
  let level = dnlist[entry]
  alterparam dnlevel = $&level
  let level = enlist[entry]
  alterparam enlevel = $&level
  let level = startlist[entry]
  alterparam start = $&level
  let width = widthlist[entry]
  alterparam upwidth = $&width
  alterparam dnwidth = $&width
  reset
  tran 20p 500n 0 50p
  meas tran _charge integ i(vmeter) from=100n to=500n
  meas tran _supply avg i(vdd) from=100n to=500n
  let percycle = _charge/20*1e15
  let supply = -_supply*v(vdd)[0]*1e3
  echo "charge_fc_per_cycle_$run = $&percycle"
  echo "power_mw_$run = $&supply"
  let entry = entry + 1
  destroy all
end
.endc
.end
