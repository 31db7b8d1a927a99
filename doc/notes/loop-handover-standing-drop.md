# Loop: the zero node at the hand-over, and the sampler's standing current

The settling runs of the whole sign-off run of commit 3f47a30 ended 30 ps (ss), 24 ps (tt) and 18 ps (ff) early of
the detector bench's null, with the phase still creeping back at about 0.3 ps a cycle, and the ten transistor cycles
that start from that end charged the filter by the same sign in every cycle.

## What we saw

Short runs at tt and ff on the same cells (`python3 benches/loop.py --corner X --handover-cycles 10`, fitted ring and
divider, other blocks schematic), read at every reference edge:

- In the open-loop run, with both pumps held off, vctrl falls below the zero node within about 100 ns and stays
  there: 0.636 mV (tt) and 0.79 mV (ff) at the sampling edges, and 0.406 mV at tt averaged over a cycle, since
  some charge comes back into vctrl once a cycle. A copy of the tt open run with a 0 V source in each block's vctrl
  pin (140 ns) finds hasvel_sspd sinking 10.9 nA, the window 1.4 nA and the helper pump 0.01 nA, and 0.406 mV over
  R (34.9 kOhm) is 11.6 nA. The sampler's sink stack is built stronger on purpose, to move its null late
  (`sspd-null-offset.md`), and that current flows whether or not the pump gate is on.
- At the end of the settling run, between the pump's pulses, vctrl again sits 0.62, 0.54 and 0.68 mV below the zero
  node (tt, ss, ff). In lock the pulses cancel the sink, so a cycle's mean vctrl sits at the zero node, and the ring
  runs at the frequency the zero node gives, not the one vctrl gives between pulses.
- The open run read the ring's frequency over the read edges (-238 ppm at tt) and moved both nodes by that. The
  closed run therefore handed over with the ring on target as it ran, but with the zero node 0.41 mV higher than
  the lock needs, about +94 ppm at tt (23.2 % per volt). The loop's integrator then took that charge off through
  R C1, about 180 cycles, with the phase held early of the null. The first fix took the split at the sampling
  edges (0.636 mV) and overshot to about -88 ppm in a short run at tt; the cycle's mean is the one that counts.
- The model, started from 200 ps with the fitted parameters at each corner's band and temperature (N = 14), gives
  a mean over cycles 31 to 50 of -15.4, -23.7 and -6.1 ps at tt, ss and ff with the ring on target, and -33.6,
  -53.5 and -17.3 ps with the zero node 150 ppm fast, which is what the transistors showed (-29.9, -43.4 and
  -14.9 ps). These are figures from a study script on the parameters of the whole sign-off run, not from a bench.

## Fix

- The frequency that the hand-over must put on target is the ring's with vctrl at the zero node. The settling
  run's ring is the fitted ring, whose law in vctrl and vtrim is exact for it, so the bench reads that frequency
  directly: the fitted law at the zero node and vtrim, averaged from the first to the third sampling edge after
  the hand-over. The average takes in the trim filter's step at the hand-over (+0.044 mV of vtrim at tt, +31 ppm),
  which comes between the first and second read edges. The open run's figure of the same kind is the correction,
  the closed run starts both nodes corrected by it, and the closed run's figure is start_freq_error_ppm, the
  project row handover_frequency.
- A first form of the fix took the open run's phase reading plus the gain times the mean split. In the tt run it
  handed over 32 ppm slow, because the read window's phase slope and the trim step do not fall alike; the direct
  reading has no such part.
- The model carries the sink inside each cycle's charge, so the model comparison starts its vctrl at the measured
  vctrl plus the standing drop that the open run shows at the same sampling edges, and its ring offset from its
  table so that it runs as the fitted ring would at that vctrl. The reading over the read edges less the model's
  own correction, which the row used before, is still printed (start_model_freq_error_ppm). It reads 60 to 75 ppm
  below the direct figure, because the model delivers the standing sink as part of each pulse while the
  transistors carry it all the time, so over the first cycles its correction is too large.
- The ten transistor cycles' probe shift puts the transistor ring on target at the settled zero node, not at the
  settled vctrl.
- A loop that still bleeds its integrator holds its phase off the null, and a correct pump then charges the filter
  by the phase's distance from the null. The sign of each transistor cycle is therefore judged against the null of
  the detector fitted at the corner (the loop bench's own fit), and the bench prints that reference.

## Result

Whole sign-off run of commit 96c68ff (`.ci/run` on a clean clone; fitted ring and divider, other blocks schematic):

| | tt | ss | ff |
|---|---|---|---|
| Open run's zero-node frequency error, the correction | -146.5 ppm | -191.0 ppm | -93.8 ppm |
| start_freq_error_ppm (row handover_frequency, 25 ppm) | +1.8 | +0.7 | +1.2 |
| Model-corrected reading, printed beside it | -85.1 | -73.6 | -111.6 |
| Static error (row 40 ps), before: -29.9 / -43.4 / -14.9 ps | -18.9 ps | -22.4 ps | -7.3 ps |
| Wander of the last 20 cycles (row 10 ps), before: 6.1 / 12.4 / 9.0 ps | 4.6 ps | 16.8 ps | 7.9 ps |
| Ten transistor cycles: judged, wrong, against the fitted null | 10, 0 | 9, 0 | 5, 0 |
| model_error_pct (row 20) | 8.9 | 7.3 | 8.8 |

The static error is now within 9 ps of the model's figure for an on-target start. At ss the pull-in itself is
slower than 30 cycles, so the lock row stays open there (`loop-settling-redesign.md`).
