# Loop: wrong sign in the first transistor cycles at tt

With the detector as it now stands, the ten transistor cycles at tt count 14 ring periods in every cycle but
judge 5 of 9 cycles wrong. The net charge into the filter is positive in the first five cycles and decays by
about half each cycle, whatever the phase error does:

| Run | Phase error, first and last cycle | Charge a cycle, first six cycles (fC) | Wrong sign |
|---|---|---|---|
| run 2, fitted ring read from 15 ns on | -36.7 to -475.6 ps | +0.746 +0.331 +0.170 +0.109 +0.057 +0.020 | 5 of 9 |
| run 3, fitted ring read from 40 ns on | -42.3 to -282.8 ps | +0.732 +0.324 +0.158 +0.100 +0.052 +0.009 | 5 of 9 |

Both are loop bench runs at tt (transistor cycles all schematic, started from a 60-cycle settling run). The
same sequence in both runs, with the phase error walking at -47 and -30 ps a cycle, shows a start transient of
the detector and pump, not a response to the phase. The earlier detector gave +0.467 fC in the first cycle and
the right sign from the second on.

The transistor deck started vctrl, the filter's zero node, vtrim, the PFD's flip-flops and one ring stage from
the settling run's end state, and every other node from its operating point. Starting the detector's, pumps',
PFD's and bias nodes and then the ring's tuning nodes from the settled state as well left the start charge at
tt as it was (+0.82 and +0.78 fC in the first cycle, 6 of 9 and 7 of 10 wrong). The attempts are in the note
on the sign of the correction in the transistor cycles. The walk comes from the transistor ring's own start
(705 to 707 MHz over its first 20 periods), which the note on the fitted ring's start window covers.
