# Loop: static error at ff

At ff the loop's static error is not yet static at the end of the settling run. From its 175.7 ps start the
phase error undershoots to -92.8 ps about 50 cycles after the hand-over and then turns back by up to 3 ps a
cycle, so the last 20 of 80 cycles read the return from the undershoot. The whole sign-off run (`.ci/run`,
loop bench at ff, fitted ring and divider, other blocks schematic) gave a wander of 33.7 ps and a mean of
-75.4 ps there, against -0.2 ps for the detector bench's static error at ff.

## Cause

The detector's charge a cycle saturates a few tens of picoseconds from its null. We took each cycle's net
charge into the filter (C1 times the step of the zero node plus C2 times the step of vctrl, with the ff values
of 35.6 pF and 1.07 pF) from the same sign-off run:

| Cycles after the hand-over | Phase error | Charge a cycle |
|---|---|---|
| 9 | +77.4 ps | +1.13 fC |
| 15 | +18.9 ps | +0.86 fC |
| 18 | -10.2 ps | +0.41 fC |
| 21 | -33.8 ps | -0.43 fC |
| 30 | -66.0 ps | -0.72 fC |
| 51 | -92.8 ps | -0.83 fC |
| 78 | -58.6 ps | -0.84 fC |

Beyond about 50 ps either side the pump gives a fixed charge, and the loop pulls in at the rate that charge
allows. The integrator takes up the same charge on the way in, so the ring still runs fast when the phase
passes the null, and the loop needs as many cycles again to slew back. The charge changes sign near -22 ps,
which is where this loop settles at ff. The model's pump table at ff has its null at -23 ps and saturates at
+-0.93 fC, so the model bench sees the same shape.

We looked at the other causes and none of them moves the end of the run by more than a few picoseconds:

- Helper: 17 pulses before the hand-over and one after it. The one after is a dn pulse that starts 12 ps
  before the hand-over and is cut by dz_en after 148 ps, about 4 fC, which moves vctrl by 0.12 mV, or
  27 ppm. None follows.
- Start state: the ring runs 76 ppm slow at the hand-over, which the integrator takes up in the first
  cycles.
- Fitted ring kick: the kick bench gives under 0.2 mrad a cycle, 45 fs.
- The detector's null: -22 ps in the loop against -0.2 ps on the detector bench, so it sets part of the
  static error but not the -75 ps.

In cycles 4 to 6 after the hand-over the net charge goes the wrong way at tt and at ff (-1.6 and -3.1 fC at
+88 and +81 ps at ff, -2.9 fC at +115 ps at tt) with no helper pulse and no control change. It shows as a
bump of 3 to 8 ps in the phase error, and the model does not have it. It does not move the static error.

## Attempts

| Run | Change | Phase error at the end | lock_wander_ps | static_error_ps |
|---|---|---|---|---|
| loop bench at ff, previous detector, 60 cycles | none | settled | 4.7 | -22.7 |
| loop bench at ff, detector as it now stands, 60 cycles | none | -90.7 ps, turning | 8.4 | -90.7 |
| whole sign-off run, 80 cycles | none | -56 ps, rising 2.4 ps a cycle | 33.7 | -75.4 |
| `python3 benches/loop.py --corner ff --jobs 1` | settled test every 5 cycles from 40 on, run ends at the transistor deck's start, 79 cycles | -59.1 ps, rising | 33.7 | -78.8 |

The end of the settling run can only be read as a static error once the loop has come out of saturation.
That needs a pump whose saturated charge is several times its gain near the null times 200 ps, which is a
change of the detector, not of the bench. The row stays unmet at ff until then.
