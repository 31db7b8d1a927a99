# Loop: the settling run ended on the slow tail of the step

The first settling run with the helper on transistors ended 60 reference cycles after the hand-over
(1.2 us). The phase error fell from +187 ps to an undershoot of -64 ps at about 0.9 us and then crept back
towards its static point by about 0.7 ps a cycle, so the wander over the last 20 cycles was 14.4 ps against
the 10 ps of lock_typical, with no slip.

The loop is overdamped. With 0.0238 fC/ps, 164 MHz/V, 25 kOhm and 40 pF, the natural frequency is about
2.6 Mrad/s and the damping about 1.3, so the closed loop has poles near 5.8 and 1.2 Mrad/s. The slower one
(about 190 kHz, a time constant of 0.83 us) carries roughly a quarter of the initial error with the
opposite sign, which is the undershoot and the creep. Cutting the run at 1.2 us caught that tail.

A settling run of 100 reference cycles (2 us) past the hand-over, on the blocks as committed, gave a
wander of 2.7 ps over its last 20 cycles (mean -29.6 ps, no slip), and 3.2 ps over cycles 61 to 80. That run
takes about 66 minutes of one thread at tt, and the whole loop bench about 85, which left too little of CI's
time. The settling run therefore ends 80 cycles past the hand-over, which saves about 12 minutes.

The first 100-cycle attempt was stopped by the runner's one-hour time-out while the machine was loaded, so
the loop bench's runs now take a three-hour time-out and the sign-off bench's own limit governs.
