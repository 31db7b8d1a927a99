# Loop: slow pull-in at ss

At ss the settling run does not settle. From the 200 ps start the phase error falls to about 145 ps in five
cycles, climbs back to about 168 ps and then moves towards lock by only 2.5 to 4 ps a cycle, so it is still
moving at the end of the run. At tt the same bench falls from 184 ps to its undershoot in about 45 cycles.

## Cause

The detector's charge a cycle saturates, and at ss it saturates lowest. From the whole sign-off run (`.ci/run`,
loop bench at ss, fitted ring and divider, other blocks schematic) we took each cycle's net charge into the
filter (C1 times the step of the zero node plus C2 times the step of vctrl, 44.8 pF and 1.34 pF at ss):

| Cycles after the hand-over | Phase error | Charge a cycle |
|---|---|---|
| 9 | +167.6 ps | +0.98 fC |
| 21 | +141.6 ps | +0.85 fC |
| 39 | +84.7 ps | +0.74 fC |
| 57 | +15.8 ps | +0.58 fC |
| 66 | -19.5 ps | +0.29 fC |
| 78 | -39.7 ps | -0.03 fC |

Between +15 and +170 ps the charge stays within 0.6 to 1.0 fC, where a linear detector with the gain near
its null (0.024 fC/ps in the model bench at ss) would give up to 4 fC. Each cycle then moves vctrl on C1 by
about 20 uV, which is 3.5 kHz of the ring, and the proportional step is about 6 ps, less what the ring
still runs slow, so from 170 ps the loop needs 50 to 70 cycles. The charge passes zero near -38 ps, where the loop ends. At tt the same
measure saturates near 1.0 fC and at ff near 0.85 fC (see the note on the static error at ff).

The model, with the parameters that a model bench run fitted at ss and started from the sign-off run's phase,
frequency, vctrl and zero node at the hand-over, does not pull in at all within 80 cycles. Its pump table at ss
saturates at 0.40 fC, about half of what the loop shows, which is too little to take up the ring's start
offset.

## Attempts

| Run | Change | Phase error at the end | lock_wander_ps | static_error_ps |
|---|---|---|---|---|
| loop bench at ss, run 2 | KLU, reset released 5 ns after the first edge, 60 cycles | -0.1 ps, still falling | 78.2 | +40.0 |
| loop bench at ss, run 3 | fitted ring read from 40 ns on, shunt on every node | 26.3 ps, still falling | 71.5 | +63.2 |
| whole sign-off run | settling run 80 cycles past the hand-over | -39.7 ps, flattening | 43.8 | -24.5 |
| `python3 benches/loop.py --corner ss --jobs 1` | settled test every 5 cycles from 40 on, run ends at the transistor deck's start | -41.2 ps, flattening | 40.4 | -26.8 |

No change to the bench moves this. A start error inside the detector's range would settle, but the 200 ps
start is what the loop must recover from. The pump must give a saturated charge of several femtocoulombs,
about its gain near lock times 150 ps, while its gain near lock stays where the bandwidth row puts it. That
is a change of the detector, and the row stays unmet at ss until it is made.
