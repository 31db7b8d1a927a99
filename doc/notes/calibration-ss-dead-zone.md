# Cold lock at ss held off by the helper after a slip at hand-over

The calibration bench at ss (`benches/calibration.py --corner ss`, model fitted at ss with ring tables at -40, 27 and 105 degC) timed out at N = 13 from -40 degC and at N = 12 from 27 degC. Both were traced cycle by cycle around the model, and both failed the same way.

- The helper alone pulls in slowly at ss. After its 200 cycles the divided edge was still moving towards the reference edge (0.17 and 0.14 of a ring period short of it) and the ring was 0.4 MHz slow.
- The detector took over with that frequency error and slipped one period during its pull-in (the phase error passed -765 ps at N = 13).
- The slip moved the divided edge by one ring period, to about 1.54 ns after the reference edge. The PFD's dead zones at ss are 1.52 ns (up) and 1.48 ns (down), shorter than the ring's period at N = 12 (1.67 ns) and N = 13 (1.54 ns).
- From then on the up pulse outlasted the dead zone in every cycle. The PFD slip flag stayed high, so lock was never declared, and the helper pumped against the detector, which held the phase error at -115 ps (N = 13) and about -240 ps (N = 12).

The architecture relies on a one-period slip moving the divided edge by less than the dead zone. With a dead zone allowed down to 1.2 ns that holds at no N, and at ss it fails at N = 12 and 13. The model and the bench do what the blocks do here. The causes lie in the helper time (HELPER_CYCLES in the logic, 200) and in the PFD's dead zone against the ring period.

| Attempt | Run | Figure |
|---|---|---|
| ss bench, model fit at ss with the present fit, helper 200 cycles | `benches/calibration.py --corner ss` | cold_lock_us = inf at N = 12 and 13, 18.96 and 20.26 us at N = 14 and 15 |
| helper 300 cycles, same parameters | `benches/calibration.py --corner ss --parameters` on the saved ss fit | 21.82, 23.58, 19.94 and 19.94 us at N = 12 to 15 |
| helper 400 cycles, same parameters | same | 21.94 us at every N |

The same run gave ramp_error_ps = 86.8 at N = 14, over the 60 ps limit, with no slip and no loss of lock, and 34.8 and 34.2 ps at N = 12 and 15. trim_reach was -inf (no cold lock at N = 13 from -40 degC, so no band to judge), and 1.81 at N = 12.

A rerun of the N = 14 ramp alone with the error traced showed the peak near 105 degC, with the trim held at 56. The phase error there follows a sawtooth that repeats every 14 or 15 cycles: it falls by about 20 ps a cycle for four cycles to -70 to -87 ps and then recovers. This fits the helper firing a short pulse whenever the divided edge, about one ring period from the reference edge, touches the end of the dead zone, but the pulses were not traced, so the cause is not yet confirmed. They have since been traced over the ramp, and none reaches the pump. The sawtooth comes from a step in the model's ring curve (see the note on the ramp sawtooth at ss).

## Fix

The helper now runs for 400 reference cycles (8 us) before the hand-over, where the plan's cold-lock budget
gives it 4 us. At ss it then leaves the divided edge close enough to the reference edge that the detector pulls
in without a slip, and every N locks in 21.94 us at ss and at tt (`benches/calibration.py --parameters` on the
saved ss and tt fits, model). That leaves 3 us to the 25 us cold-lock limit. The logic bench around the model at
tt still passes every check with the longer helper time.

A dead zone that can be shorter than a ring period stays a hazard, since any slip after the hand-over still
parks the divided edge outside it. The ramp error of 86.8 ps at N = 14 and ss did not change with the helper time
(same runs), so drift_error stays open at ss.
