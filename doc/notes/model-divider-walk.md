# Divided edge walking out of the dead zone in lock

The calibration bench's ramp at N = 15 (model fitted at tt, sign-off run) showed 33 loss-of-lock assertions and slips. Each began with the phase error steady at about -40 ps, then a PFD slip flag, then the error running away by a period. The detector held the ring, but the helper fired.

The model advanced its divider by the ring's start frequency times T_REF in every cycle, while the ring itself advanced by that amount plus the phase that vctrl adds over the cycle, less the sampler's kick. In lock the two differ by a small, steady amount (the kick alone is worth some 0.04 ps a cycle at tt), so the divided edge drifted away from the reference edge by that much in every cycle. After some tens of thousands of cycles it left the 1.6 ns dead zone, the helper pumped and the ring slipped. The real divider counts the ring's own crossings, so its edge can't walk away from the ring.

## Fix

The divider's count now advances by the ring's own phase over the cycle, kick included, so it keeps the ring's fraction of a period and its edges fall on the ring's crossings. Inside a cycle the crossings are first placed at the start frequency, then moved by the phase that vctrl adds up to each of them, taken from the filter run with the pulses they made. This is repeated until no edge moves by more than 1 fs (at most four filter runs a cycle). The measured top count is kept: above divider_top the divider counts divider_overrun of the ring's periods, and when it counts correctly again its count takes up the ring's crossings at once. divider_delay is added to every edge as before.

## Check

tests/test_model.py holds a loop locked from a 5 mV vctrl step with a 4.5 ps kick and a lagging pump for 100,000 cycles. Every cycle must count N periods with no PFD slip flag and the same vctrl as the loop with the helper off, the divided edge must stay within half a period of the sampling edge and, after the first 1,000 cycles, within 0.1 ps of where it settled. A second test checks that the divider's count keeps the ring's fraction of a period while a free ring runs 0.25 periods a cycle off N with the helper on.

With the old walk put back into a copy of the model, both tests fail: the helper changes vctrl in the long lock and the divider's count leaves the ring's crossings by 0.04 periods in the free run.

With the fix, the calibration bench at tt on a fresh model fit with ring tables at -40, 27 and 105 degC (`benches/calibration.py --corner tt --parameters` on the saved fit) ran the ramp at every N:

| N | ramp_error_ps | loss_of_lock |
|---|---|---|
| 12 | 43.5 | 0 |
| 13 | 43.7 | 0 |
| 14 | 43.6 | 0 |
| 15 | 43.4 | 0 |

The ramp error is the static error of the detector (about -43 ps at tt). The ring drifts by less than 2% between -40 and 105 degC at tt, so vctrl stayed inside the tracking window and the trim never stepped during these ramps.

The band search's result changed as well, because its trials run the helper alone and its divided edges now fall where the ring puts them. At N = 14 from -40 degC the sign-off run had chosen band 5, whose tracking window starts at 729 MHz, and the search now chooses band 6 (677 to 723 MHz over the window), so trim_reach at N = 14 rose from 3.15 to 15.8.
