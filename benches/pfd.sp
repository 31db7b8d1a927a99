hasvel_pfd: dead zone, slip flag and open pulses
.include header.spice
.include cells.spice
* KLU gives the same figures as Sparse 1.3 for less CPU.
.option method=trap noinit klu

* Offsets are how far div lags ref in each 20 ns cycle, so a positive offset asks for up pulses.
.param lag2=2.5n lag3=0.8n lag4=-2.5n lag5=-0.8n lag6=0.3n lag7=-0.3n dzoff=95n

* SUPPLIES
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}

* REFERENCE AND DIVIDED CLOCK, 50 MHZ THROUGH KIT CLOCK BUFFERS
Vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Vdiv divsrc 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0
+ {22n+lag2} 0 {22.1n+lag2} {vdd} {32n+lag2} {vdd} {32.1n+lag2} 0
+ {42n+lag3} 0 {42.1n+lag3} {vdd} {52n+lag3} {vdd} {52.1n+lag3} 0
+ {62n+lag4} 0 {62.1n+lag4} {vdd} {72n+lag4} {vdd} {72.1n+lag4} 0
+ {82n+lag5} 0 {82.1n+lag5} {vdd} {92n+lag5} {vdd} {92.1n+lag5} 0
+ {102n+lag6} 0 {102.1n+lag6} {vdd} {112n+lag6} {vdd} {112.1n+lag6} 0
+ {122n+lag7} 0 {122.1n+lag7} {vdd} {132n+lag7} {vdd} {132.1n+lag7} 0)
Xrefbuf refsrc 0 0 vbuf vbuf ref sky130_fd_sc_hd__clkbuf_4
Xdivbuf divsrc 0 0 vbuf vbuf div sky130_fd_sc_hd__clkbuf_4
Cref ref 0 10f $ wire from the reference buffer
Cdiv div 0 10f $ wire from the divider

* DEAD-ZONE ENABLE FROM THE LOGIC
Vdz dzsrc 0 pwl(0 {vdd} {dzoff} {vdd} {dzoff+100p} 0)
Xdzbuf dzsrc 0 0 vbuf vbuf dz_en sky130_fd_sc_hd__buf_2

* DETECTOR WITH THE PUMP INPUTS AND A LOGIC FLIP-FLOP AS LOADS
Xpfd vdd 0 ref div dz_en up dn slip hasvel_pfd
Cup up 0 10f $ wire to the pump
Cdn dn 0 10f $ wire to the pump
Xupload up 0 0 vbuf vbuf upload sky130_fd_sc_hd__inv_2
Xdnload dn 0 0 vbuf vbuf dnload sky130_fd_sc_hd__inv_2
Cslip slip 0 10f $ wire to the logic
Xslipload ref slip 0 0 vbuf vbuf slipseen sky130_fd_sc_hd__dfxtp_1

.save v(ref) v(up) v(dn) v(slip) v(vdd) v(xpfd.latched)

.control
* Every vector is made before the first analysis, so it lives in the constant plot and survives
* destroy all. Measures carry a leading underscore to keep them out of the printed figures.
let vth = 0
let before = 0
let after = 0
let high = 0
let seen = 0
let read = 0
let beyondup = 0
let beyonddn = 0
let insideup = 0
let insidedn = 0
let beyond = 0
let inside = 0
let widthup = 0
let widthdn = 0
let net = 0
let start = 0
let stop = 0
let lowup = 0.6e-9
let highup = 2.6e-9
let lowdn = 0.6e-9
let highdn = 2.6e-9
let middleup = 0
let middledn = 0
let lag = 0
let covered = 1
let step = 0
let deadup = 0
let deaddn = 0
let dead = 0

* SLIP AND OPEN PULSES, ONE RUN
* The cycle at 2 ns clears the power-up states. With dz_en high, the cycles at 22, 42, 62 and 82 ns lag
* by +2.5, +0.8, -2.5 and -0.8 ns, and each one's slip is read 0.5 ns either side of the next rising ref
* edge. dz_en falls at 95 ns, and the cycles at 102 and 122 ns lag by +0.3 and -0.3 ns.
tran 10p 135n 0 20p
let vth = v(vdd)[0]/2
foreach edge 42 62 82 102
  let read = $edge*1e-9 - 0.5e-9
  meas tran _before find v(slip) at=$&read
  let read = $edge*1e-9 + 0.5e-9
  meas tran _after find v(slip) at=$&read
  let before = _before
  let after = _after
  let high = 0
  if before gt vth
    if after gt vth
      let high = 1
    end
  end
  let seen = 0
  if before gt vth
    let seen = 1
  end
  if after gt vth
    let seen = 1
  end
  if $edge eq 42
    let beyondup = high
  end
  if $edge eq 62
    let insideup = seen
  end
  if $edge eq 82
    let beyonddn = high
  end
  if $edge eq 102
    let insidedn = seen
  end
end
echo "slip_beyond_up = $&beyondup"
echo "slip_beyond_dn = $&beyonddn"
echo "slip_inside_up = $&insideup"
echo "slip_inside_dn = $&insidedn"
let beyond = beyondup*beyonddn
let inside = 0
if insideup + insidedn gt 0
  let inside = 1
end
echo "slip_beyond = $&beyond"
echo "slip_inside = $&inside"

foreach cycle 100 120
  set side = lead
  if $cycle eq 120
    set side = lag
  end
  let start = $cycle*1e-9
  let stop = start + 15e-9
  meas tran _peakup max v(up) from=$&start to=$&stop
  meas tran _peakdn max v(dn) from=$&start to=$&stop
  let widthup = 0
  let widthdn = 0
  if _peakup gt vth
    meas tran _uprise when v(up)=$&vth rise=1 td=$&start
    meas tran _upfall when v(up)=$&vth fall=1 td=$&start
    let widthup = (_upfall - _uprise)*1e12
  end
  if _peakdn gt vth
    meas tran _dnrise when v(dn)=$&vth rise=1 td=$&start
    meas tran _dnfall when v(dn)=$&vth fall=1 td=$&start
    let widthdn = (_dnfall - _dnrise)*1e12
  end
  let net = widthup - widthdn
  echo "open_{$side}_up_ps = $&widthup"
  echo "open_{$side}_dn_ps = $&widthdn"
  echo "open_{$side}_net_ps = $&net"
end
destroy all

* DEAD ZONE BY BISECTION
* Each run searches both signs, up in the cycle at 22 ns and dn in the cycle at 42 ns. The dead zone of a
* sign is the least offset whose pulse still crosses mid-supply at its output. The slip latch must be set
* at every offset tried whose pulse reaches the output, so slip never misses a pulse that the pump sees.
* Eight halvings of 0.6 to 2.6 ns leave 8 ps, and a dead zone outside that span ends at one of its ends.
* A run stops at 46 ns, 4 ns after the reference edge that ends the dn cycle's pulse.
while step lt 8
  let middleup = (lowup + highup)/2
  let middledn = (lowdn + highdn)/2
  let lag = middleup
  alterparam lag2 = $&lag
  let lag = -middledn
  alterparam lag3 = $&lag
  reset
  tran 10p 46n 0 20p
  let vth = v(vdd)[0]/2

  meas tran _peakup max v(up) from=18e-9 to=32e-9
  meas tran _latchup max v(xpfd.latched) from=18e-9 to=32e-9
  if _peakup gt vth
    let highup = middleup
    if _latchup lt vth
      let covered = 0
    end
  else
    let lowup = middleup
  end

  meas tran _peakdn max v(dn) from=36e-9 to=46e-9
  meas tran _latchdn max v(xpfd.latched) from=36e-9 to=46e-9
  if _peakdn gt vth
    let highdn = middledn
    if _latchdn lt vth
      let covered = 0
    end
  else
    let lowdn = middledn
  end

  destroy all
  let step = step + 1
end
let deadup = (lowup + highup)/2*1e9
let deaddn = (lowdn + highdn)/2*1e9
let dead = deadup
if deaddn lt deadup
  let dead = deaddn
end
echo "dead_zone_up_ns = $&deadup"
echo "dead_zone_dn_ns = $&deaddn"
echo "dead_zone_ns = $&dead"
echo "slip_covers = $&covered"
.endc
.end
