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

- The open run's reading is taken to the zero node: the frequency error to correct is the read error plus the
  fitted ring's gain times the time average of zero less vctrl between the first and last read edges, and the
  closed run starts both nodes at the corrected level. The bench prints both (open_loop_freq_error_ppm,
  open_loop_zero_freq_error_ppm) and the standing drop, averaged and at the edges.
- The model carries the sink inside each cycle's charge, so the model comparison starts its vctrl at the measured
  vctrl plus the standing drop that the open run shows at the same sampling edges.
- The ten transistor cycles' probe shift puts the transistor ring on target at the settled zero node, not at the
  settled vctrl.
- A loop that still bleeds its integrator holds its phase off the null, and a correct pump then charges the filter
  by the phase's distance from the null. The sign of each transistor cycle is therefore judged against the null of
  the detector fitted at the corner (the loop bench's own fit), and the bench prints that reference.

## Result

(see the section below once the runs are in)
