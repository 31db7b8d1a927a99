# Loop: the settling run ended on the slow tail of the step

The first settling run with the helper on transistors ended 60 reference cycles after the hand-over
(1.2 us). The phase error fell from +187 ps to an undershoot of -64 ps at about 0.9 us and then crept back
towards its static point by about 0.7 ps a cycle, so the wander over the last 20 cycles was 14.4 ps against
the 10 ps of lock_typical, with no slip.

The loop is overdamped. With 0.0238 fC/ps, 164 MHz/V, 25 kOhm and 40 pF, the natural frequency is about
2.6 Mrad/s and the damping about 1.3, so the closed loop has poles near 5.8 and 1.2 Mrad/s. The slower one
(about 190 kHz, a time constant of 0.83 us) lies just above the filter's zero at 1/(2 pi 25 kOhm 40 pF) =
159 kHz and carries roughly a quarter of the initial error with the opposite sign, which is the undershoot and
the creep.

A settling run of 100 reference cycles (2 us) past the hand-over, made by the loop bench under `signoff run`
at tt on the blocks as they now stand (fitted ring and divider, other blocks schematic), undershot to -54 ps
at 0.5 us. The last 20 cycles of windows ending at different points of that run give:

| Window ends, cycles past the hand-over | Wander | Mean |
|---|---|---|
| 50 | 9.8 ps | -38.4 ps |
| 60 | 5.1 ps | -34.9 ps |
| 80 | 3.2 ps | -31.5 ps |
| 100 | 2.6 ps | -29.5 ps |

With the detector as it now stands, a settling run of 60 cycles (loop bench at tt, fitted ring and divider,
other blocks schematic) gave a wander of 5.4 ps but a mean of -40.9 ps, still rising by about 0.25 ps a cycle
from its undershoot of -43 ps, against the 40 ps row. Ending at 60 cycles would save about seven minutes of one
thread at each corner, but the tail would then set the static error, so the settling run keeps 80 cycles.

The tail belongs to the filter. For a fixed crossover (K R, with K the loop's gain without the filter), the
slow pole lies near the zero, 1/(R C1), and carries a share of the step of about 1/(K R^2 C1). Its value at
1.2 us therefore falls as R C1 falls, while the damping, about sqrt(K R^2 C1)/2, falls with it. Halving C1 to
20 pF at 25 kOhm moves the zero to 318 kHz and the damping to about 0.93, and an averaged model of the loop
then puts the tail at 1.2 us about 40 % lower, at the cost of more peaking and some ringing in the first
microsecond. This must be weighed against the bandwidth and peaking rows in the model bench before the filter
is changed.

The first 100-cycle attempt was stopped by the runner's one-hour time-out while the machine was loaded, so
the loop bench's runs take a three-hour time-out and the sign-off bench's own limit governs.
