# Loop: slow pull-in at ss

At ss the settling run does not settle. From the 200 ps start the phase error falls to about 147 ps in five
cycles, climbs back to about 175 ps and then moves towards lock by only 2.5 to 4 ps a cycle, so it is still
moving at the end of the run. At tt the same bench falls from 186 ps to zero in about 30 cycles, but it also
stalls for five cycles between 120 and 133 ps. With the earlier detector the tt run stalled only briefly, near 95 ps.

The bench was run twice at ss, both times with the detector as it now stands (fitted ring and divider, other
blocks schematic, settling run 60 cycles past the hand-over):

| Run | Change | Phase error at the end | lock_wander_ps | static_error_ps |
|---|---|---|---|---|
| run 2 | KLU, reset released 5 ns after the first edge, 60 cycles | -0.1 ps, still falling | 78.2 | +40.0 |
| run 3 | fitted ring read from 40 ns on, shunt on every node | 26.3 ps, still falling | 71.5 | +63.2 |

In the second run the transistor probe failed for a reason of its own (see the note on the operating point
under KLU), and the ten transistor cycles were run again from the same settling run once the transistor deck
was back on Sparse 1.3. Both transistor runs started from a loop that was still moving, with the static error
taken as the mean of that ramp, and every judged cycle had the wrong sign (10 of 10), with the phase walking by
about -53 ps a cycle in the second.

The cause lies in the detector. Between about +130 and +200 ps its net charge a cycle is far below what its
gain near lock gives, so the loop drifts in on the frequency error left by the open-loop correction rather
than being pulled in. No change to the bench moves this. A start error inside the detector's range would
settle, but the 200 ps start is what the loop must recover from, so the detector's large-error charge must be
measured at ss on the detector bench and brought up to its small-error slope.
