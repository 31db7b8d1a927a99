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
