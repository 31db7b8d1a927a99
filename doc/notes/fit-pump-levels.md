# Fit: the pump's charge per mV read 10 to 17% high

The model's charge gain at N = 14 was 9% above the detector bench at tt and 24% above it at ff (sign-off run
of commit 3f47a30). We split both into held slope and pump charge per mV of held difference. The detector
bench's level runs were rerun with vsp and vsn saved (schematic, ff and tt), and the fit's pump, sample and
ring runs of the sign-off model folders were read again with the fit's own functions.

| ff, -40 C | fit | detector bench |
|---|---|---|
| held slope, mV/ps | 11.4 tangent at the null, 12.4 over the table's step there | 12.3 (1.25 V end), 11.0 (0.55 V end), 11.7 line through all cycles |
| pump, fC/V | 3.0 at the null (held -100 mV) | 2.59 and 2.53 at the two ends, 2.68 over all cycles |
| charge gain, fC/ps | 0.0370 | 0.0298 |

| tt, 27 C | fit | detector bench |
|---|---|---|
| held slope, mV/ps | 7.9 | 7.2 (1.25 V end), 9.5 (0.55 V end), 8.4 line through all cycles |
| pump, fC/V | 2.36 | 2.07 and 2.03, 2.14 over all cycles |
| charge gain, fC/ps | 0.0186 | 0.0170 |

The pump is the factor that is high at both corners. Its cause is the pump deck's staircase: each later
level was held two cycles, and the steady charge of a level came from a joint solve with three shares. The
large levels set the third share (0.05 at ff), while the small levels show none: two cycles after the -1 V
level the zero level's charge is within 0.007 fC of its settled value, and the three cycles at +0.1 V fit
shares of 0.82, 0.18 and 0. The solve therefore extrapolated every two-cycle level too far. Read from their
last cycles, the pump deck's levels give 2.65 fC/V at ff and 2.1 at tt, as the bench does.

Neither the pump's output voltage nor the held common mode explains it: the pump deck with its outputs at
0.55 V and at 1.25 V moved no cycle's charge by more than 0.005 fC, and the bench's pump matches the deck's
last cycles within 3%, at held common modes 0.03 to 0.06 V apart at tt.

Proposed fix: PUMP_REPEAT = 3, so the last cycle of each level carries all three of its shares. Pump deck rerun with it
(schematic): shares 0.79, 0.21, 0.004 at ff and 0.69, 0.30, 0.01 at tt; the model's charge gain at N = 14 is
0.0334 fC/ps at ff (bench 0.0298, 12% high) and 0.01745 at tt (bench 0.0170, 2.6% high). Read as the bench
reads it, as the secant between the phases that its runs reached, the model gives 0.0324 at ff and 0.0171 at
tt. The bandwidth of the model's cases falls with it, at ff from 2.98 to 2.66 MHz at most and at tt from 1.44
to 1.33 MHz at least.

Open: at ff the fit's held slope at the null is 6% above the bench's line, and the bench's two ends differ by
13% over the same phase span (held difference against phase scatters by some 14 mV a cycle on the bench's
28 ps step). The ring wave the law is fitted on has 35 ps steps (40 a period), so the law's slope steps from
11.4 to 13.1 mV/ps 3 ps after the ff null; at 4.4 ps steps the model's gain moved by +1% at ff and +10% at
tt.

The model bench at ss with the fix (`python3 benches/model.py --corner ss --jobs 1`, model fitted to the schematic
on the cells of this commit) gives a charge gain of 0.00943 fC/ps at N = 14 (detector bench 0.0096, 1.8% low), a
least bandwidth of 1.019 MHz (105 C, N = 14, band 2) against the 1 MHz floor, peaking 0.47 dB and 38 settling
cycles. The bandwidth at ss had been 1.15 MHz only on the pump's high reading, so the loop's margin there is 2%,
while ff now has 11% below 3 MHz. The spread of the charge gain over the corners (3.5 times from ss to ff) is the
detector's, and the drawn detector is where it can narrow.

## Not taken yet

The loop bench's own fit at tt (27 C, `loop.model_fit` on the cells of this commit with PUMP_REPEAT = 3) stops in
the pump: the longer staircase holds 1.283 V of common mode against the ring's 1.247 V, past the fit's 30 mV
tolerance, while the fits at 105 C (ss) passed. The staircase places its reads by a sampling delay and a common
mode that both move with its length (the note on the fit's cost found the same). PUMP_REPEAT stays at 2 until the
staircase is centred again for three cycles a level, and review-charge-gain-agreement stays open with this cause.
