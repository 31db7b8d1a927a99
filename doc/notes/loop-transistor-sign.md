# Loop: sign of the correction in the transistor cycles

The first ten-cycle runs judged the pump's correction from the step of vctrl between sampling edges.
The ripple capacitor relaxes into C1 through the 25 kOhm resistor with a 30 ns time constant, so vctrl
at the next sampling edge mostly shows the previous cycles' charge, and a correct detector pulling in
from 150 ps scored wrong in 5 of 7 cycles. The phase was also taken against zero, not against the
detector's static point.

Each cycle's net charge into the filter is now C1 times the step of the zero node plus C2 times the
step of vctrl between consecutive sampling edges (C1 = 40 pF, C2 = 1.2 pF), in which the relaxation
cancels. Its sign is judged against the phase error at the first edge less the settling run's static
error, and a ring that lags must gain charge. Cycles within 3 ps of the static point are not judged.
At 0.024 fC/ps that leaves about 0.07 fC of pump charge, above the spread of the parasitic charge from
cycle to cycle, and the bench prints how many cycles it judged.

## Start state of the ten cycles

The ten cycles start from the settling run's end. The settling run therefore ends at the instant of a
reference cycle at which the transistor deck starts, a first probe of the transistor deck giving that instant
before the settling run begins. There it measures every node of the detector, both pumps, the PFD, the bias,
the reference buffer and the filter, 217 in all, and the transistor deck takes them as initial conditions. Its
reference stands as it stood at that instant, high in the hold phase or low in the track phase, and a second
probe with the same start places the first reference edge. Neither probe sees a rising reference edge. A
start-point run of the transistor ring at the settled vctrl gives the ring's own slow nodes.

The first cycles of the earlier runs charged the filter by about +0.8 fC, falling by half each cycle, whatever
the phase. Each attempt below ran the ten cycles from the settling runs of `python3 benches/loop.py --corner X
--jobs 1` (fitted ring and divider, other blocks schematic), except attempt 0:

| Attempt | Change | Wrong signs, tt / ss / ff | First cycle's charge, tt / ss / ff |
|---|---|---|---|
| 0, whole sign-off run | vctrl, zero node, vtrim, PFD flip-flops and one ring stage set, the rest from the operating point | 5 of 9 / 7 of 9 / 4 of 9 | +0.80 / +0.78 / +0.85 fC |
| 1 | 217 nodes of the detector, pumps, PFD, bias, reference buffer and filter from the settling run's end | no figure | no figure |
| 2 | attempt 1, with the probe at the trim level and the reference as at the snapshot | 6 of 9 / 8 of 9 / 0 of 9 | +0.82 / +0.76 / -2.41 fC |
| 3 | attempt 2, with the ring's vbp, vbn, st and sc from a start-point run at the settled vctrl | 7 of 10 / 8 of 9 / 0 of 7 | +0.78 / +0.75 / -2.41 fC |
| 4 | attempt 3, with the snapshot taken from the run's last time point, whole bench end to end | 0 of 10 / 0 of 10 / 0 of 10 | |

Attempt 1 gave no figure. Its first probe ran with vtrim at 0 V, so the ring started at 459 MHz, and where the
first reference edge lay more than a period after the start the deck's reference gave an extra edge. The bench
now avoids both.

Neither the detector's state nor the ring's tuning nodes moved the start charge at tt and ss, so it does not
come from either. At tt and ss the settling run ended in the track phase and the deck holds the reference low
for about 21 ns before its first edge, and there the charge falls from +0.8 fC to about zero by the seventh
cycle while the phase error walks from -36 to -276 ps (tt) and -26 to -520 ps (ss), where the pump should give
its saturated -1 fC. At ff the run ended 1 ns into the hold phase and the deck started there. Its charge was
-2.4 to -1.8 fC a cycle at -100 to -81 ps, every judged cycle had the right sign and the phase stayed within
20 ps of its start, with the transistor ring at 701.6 MHz. At tt and ss the transistor ring ran 0.8 to 1.5 %
fast (705.5 to 710.8 MHz over its first periods), which is the walk of -27 ps (tt) and -54 ps (ss) a cycle.

Attempts 2 and 3 reran the ten cycles from the saved end state of settling runs made before the bench's last
changes, which ended the settling run at the transistor deck's start instant. What differs between the
corners that pass and fail is the phase of the reference cycle at which the deck starts and the ring's start,
and the next step is to end the settling run in the hold phase at every corner, which needs the first
reference edge within a period of the deck's start.

Attempt 4 is the whole bench on the committed cells: tt and ff in the whole sign-off run of commit d6735d0
(`make check`), and ss in `signoff sim signoff/hasvel.toml loop --corner ss` on commit bcc1ce1, after the
snapshot fix in the note on the snapshot time. Every corner judged 10 cycles and found none of the wrong sign,
with no count error. The settling run now ends at the instant of the reference cycle at which the transistor
deck starts, and the deck takes the detector's state from that instant, so the start charge no longer appears.
transistor_sign is met at every corner.

## Judged against the fitted null

The settling run's last 20 cycles still bleed the charge that the integrator took in during the pull-in, so their
mean is not the loop's null, and a correct pump charges the filter by the phase's distance from the null. The sign
is now judged against the null of the detector that the loop bench fits at the corner
(`loop-handover-standing-drop.md`). Loop bench runs with the hand-over fix (fitted ring and divider, other blocks
schematic, the fit of the bench itself):

| | tt | ss |
|---|---|---|
| Fitted null | -4.24 ps | -13.88 ps |
| Phase over the ten cycles | -25.4 to -7.1 ps | -31.6 to +2.6 ps |
| Charge turns sign near | -7.3 ps | -12 ps |
| Judged, wrong | 8, 1 | 9, 0 |

These two runs used the first form of the hand-over fix, which handed over 32 ppm slow at tt. The wrong cycle at tt
lies 3.2 ps from the fitted null, 0.2 ps past the 3 ps that the bench leaves unjudged, with +0.005 fC. The
transistor pump's own null sits about 3 ps earlier than the fitted one at tt, as the detector bench's -6.9 ps does.
In the whole sign-off run of commit 96c68ff, with the hand-over on target, the ten cycles judged 10, 9 and 5 cycles
at tt, ss and ff and found none wrong; a cycle that ends near the fitted null can still read wrong by the 3 ps
between the two nulls.
