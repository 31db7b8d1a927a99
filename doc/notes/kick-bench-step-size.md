# Kick bench: first run paused, step size left at 20 ps

The kick bench's first tuning run now pauses at 42 ns, once the twin's 27th rising crossing and the lag copy's
first sampling edge are in, and goes on to 55 ns only when the 27th crossing, projected from the 14th and the
20th, falls later. That happens for a slow band 6 (at ss the 20th crossing comes near 35.6 ns), and such a ring
always moves to another band, whose own run gives the frequency that the tuning goes on from. At tt and ff the
first run is 13 ns shorter. Every time point before the pause is the same as in the 55 ns run, so the band,
the control voltage, the reference placement and every figure are unchanged.

The cut is small, because the main run (170 ns of three copies) is most of the bench and every run steps at
its 20 ps largest step. At tt, 95% of the main run's 8,696 time points sat at 20 ps, at 4.1 Newton iterations a
point, and about 80% of the CPU went into loading the devices.

## What did not pay

- A 40 ps largest step (36 points a ring cycle) halved the time points at tt and ss and cut their Newton
  iterations by 40%. At ff it took 61% more iterations, because the faster edges there need steps near 20 ps
  and every edge then threw out a step (1,320 rejected time points against 229). The tuned control voltage also moved by 8 mV, which is
  trap's own frequency error at the coarser step.
- `.option bypass=1` broke the ring at ff. In the first run the twin's 14th rising crossing came at 7.7 ns
  instead of 14.8 ns and its frequency read 17% high, and five control voltage runs then missed 1e-4.

## Resolution of the figures

A `meas` result keeps about seven digits, so each crossing time is rounded to 0.01 ps before 100 ns and to
0.1 ps after it, and kick_mrad moves in steps of about 0.09 mrad. We read the same offsets as trig-targ
differences, which keep their full resolution, in copies of the deck for these runs only. They agree with the
printed kick within a step.

## Runs

Every run is on the schematic, `python3 -m hasvel.bench DECK --corner X`, one ngspice at a time beside three to
twelve other simulations on the eight cores. The deck after the change does less work than the one before at
tt and ff, yet took 421 s against 305 s and 747 s against 588 s, so the Newton iterations of all runs together
are the better measure of the work. "Fine" is the trig-targ kick from the instrumented copies, which simulate
exactly as the deck does.

| Corner | Deck | Newton iterations | Time points | CPU of one thread | ring_control_v | kick_mrad | pull_fraction | fine kick, mrad |
|---|---|---|---|---|---|---|---|---|
| tt | before | 47,576 | 11,529 | 305 to 328 s | 0.893761 | 0 | 0 | 0.0022 |
| tt | after | about 44,900 | about 10,870 | 421 s | 0.893761 | 0 | 0 | |
| tt | 40 ps step | 28,406 | 5,851 | 198 s | 0.902225 | 0 | 0 | 0.0034 |
| ss | before | 60,932 | 15,667 | 427 s | 0.80258 | 0.1406 | 0 | 0.1379 |
| ss | after | about 60,900 | about 15,670 | 473 s | 0.80258 | 0.1406 | 0 | |
| ss | 40 ps step | 36,328 | 8,190 | 264 s | 0.811159 | 0.1407 | 0 | 0.1321 |
| ff | before | 85,400 | 16,259 | 588 s | 0.758584 | 0.0042 | 1.0e-5 | 0.0054 |
| ff | after | about 81,600 | about 15,580 | 747 s | 0.758584 | 0.0042 | 1.0e-5 | |
| ff | 40 ps step | 137,608 | 11,108 | 895 s | 0.766766 | 0 | 0 | 0.0007 |

The band is 6 at tt, 3 at ss and 10 at ff in every run. At ss the first run of the "after" deck went on to
55 ns and gave the same band and first sampling edge, and the band run then set the frequency, so every later
run was the same as before, and its counts are about those of the run before. The "after" counts at tt and ff
are estimates, the run before less the first run's points after 42 ns, which the pause leaves out.
