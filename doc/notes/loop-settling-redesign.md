# Settling from a 200 ps start

The last whole sign-off runs had not settled 80 cycles past the hand-over at ss and ff. The sampled model with the
fitted block figures showed why: a slow pole of 32 to 43 cycles near the filter zero, and a detector whose charge
saturates at 0.6 to 0.9 fC a cycle beyond about 40 ps, so that the 200 ps start is a slew. We aimed for a 20-cycle
wander under 5 ps within 40 cycles of the hand-over, from 200 ps and 25 ppm, worst over N, bands and both
temperature ends (model bench, settling_cycles).

The design was first explored in the model on the parameters fitted at each corner, with the ss charge table scaled
to the detector bench's gain (0.0106 against 0.0168 fC/ps), and the detector's linear range in phase stretched by a
factor s at a fixed charge gain. Settling cycles, worst case:

| Filter, detector | tt | ss | ff |
|---|---|---|---|
| 25 kOhm, 40 pF, 1.2 pF, detector as it was | 87 | 127 | not run |
| 35 kOhm, 80 pF, 1.2 pF, detector as it was | 45 | 61 | 40 |
| 35 kOhm, 80 pF, 1.2 pF, s = 2.5 | 28 | 33 | 25 |
| 35 kOhm, 40 pF, 1.2 pF, s = 2.7 | 40 | 58 | 63 |

These are model figures from the scripts of the design study, not from the model bench. The bandwidth stays
between 1.0 and 2.9 MHz in every row, because the charge gain was held.

## Attempts

1. Filter 35 kOhm, 80 pF, 1.2 pF (`doc/notes/filter-redesign.md`). The model settled in 45, 61 and 40 cycles with
   the detector as it was, so the detector had to change as well.
2. Pump tail current 2.5 times with the degeneration kept (`doc/notes/sspd-saturated-charge.md`). The pump's
   charge still stopped near 1 V of held difference, because the pair's sources limit the degeneration to about
   1 V whatever the tail. It saturated at 1.9 times the old charge with 50 % more gain. Not taken.
3. A compensated attenuator at the sampler's inputs and mirrors that divide by 30 (`doc/notes/sspd-attenuator.md`).
   The held slope fell to 0.37 of its old value and the saturated charge rose 2.5 times at the old charge gain. With
   80 pF the model settled in 28, 33 and 25 cycles, but the calibration bench then timed out on most cold starts at
   ss, because the helper cannot charge 80 pF through 35 kOhm before the hand-over now that it is off in tracking
   (`doc/notes/calibration-cold-lock-filter.md`). C1 went back to 40 pF, which the cold lock needs.

With 40 pF the model bench at ss gives 69 cycles on the fitted cells (`signoff sim signoff/hasvel.toml model
--corner ss`, model fitted to the schematic). Its worst 20-cycle wander over cycles 31 to 50, which the lock rows
judge at 10 ps, is 7 to 8 ps at every corner in the design study. The settling row stays pending. A faster start
needs the zero node charged before the hand-over by some other path than R, for example a helper pump that
also drives the zero node during acquisition, so that C1 can grow again.

## Attempt 4: C1 at 80 pF with an acquisition bypass

While fll_en is high, a 12 kOhm res_high_po and a low-threshold transmission gate (0.4 to 1.9 kOhm over 0.5 to
1.3 V; standard-threshold devices of the same size reached 6 to 10 kOhm near 0.9 V) stand across R. The helper then
acquires through 9.5, 11.3 and 8.0 kOhm at tt, ss and ff, which gives its loop a zero of its own: damping 0.68 to
0.89, 0.93 to 1.18 and 0.52 to 0.66 over N and K_vco, against 2.5 to 4.2 without the bypass, and a zero-node time
constant of 38, 51 and 28 cycles against 140, 180 and 107. The gate opens with the helper's pump at the hand-over.
The fit's filter bench measures the bypass's resistance, the charge it leaves as it opens (2.2, 3.1 and 1.6 fC) and
the filter's leakage at rest, and the model carries all three.

Settling cycles in the model, on the sign-off fit of commit 3b3ceac with C1 scaled (design study scripts):

| Filter | tt | ss | ff |
|---|---|---|---|
| 35 kOhm, 40 pF (as fitted) | 64 | 69 | 57 |
| 35 kOhm, 80 pF | 31 | 36 | 26 |
| 35 kOhm, 100 pF | 31 | 36 | 24 |

Above 80 pF the detector's saturated charge sets the settling: the worst case (ss, -40 C, N = 15, band 1, -25 ppm)
moves about 7 ps a cycle for 25 cycles and crosses zero at cycle 30. Bandwidth with 80 pF is 1.45 to 1.84, 1.15 to
1.54 and 1.98 to 2.98 MHz, peaking 0.44 dB. The helper, from the preset, brings the zero node within 1 mV in 197,
228 and 219 cycles at worst (tt, ss, ff) against 600 or more without the bypass, within its 500 cycles.

On the new cells, the model bench gives 31 cycles at tt and 36 at ss (`signoff sim signoff/hasvel.toml model
--corner X`, model fitted to the schematic; ss: bandwidth 1.15 to 1.51 MHz, peaking 0.43 dB, C1 89.5 pF as fitted
with the high-cap corner). The ff model bench on the new cells runs in the whole sign-off run. The calibration bench
at ss locks every cold start (22.44 us) with a ramp error of 49.0 ps, against 60.

## After the hand-over fix

With the zero node on target at the hand-over (`loop-handover-standing-drop.md`), the settling run's static error
is -18.9, -22.4 and -7.3 ps at tt, ss and ff, and the wander of its last 20 cycles 4.6, 16.8 and 7.9 ps (whole
sign-off run of commit 96c68ff, fitted ring and divider, other blocks schematic). At ss the phase crosses zero
about 36 cycles after the hand-over and is still moving 0.8 ps a cycle at the end, so the lock row stays open
there. The model from the same start moves faster (model_lock_wander_ps 7.7 ps), because its pump reads the charge
per mV 15 % high (`fit-pump-levels.md`). The step still to take is more saturated charge at ss without more
small-signal gain at ff, where the model bench's bandwidth is 2.98 MHz of the 3 MHz allowed on the present pump
reading, and about 2.66 MHz on the corrected one.
