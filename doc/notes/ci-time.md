# CI time

The sign-off run is bound by the loop bench, which runs at tt, ss and ff side by side. At each corner it runs
its start point, the open-loop run, the settling run and the ten transistor cycles one after the other, at most
two ngspice runs at a time, and prints the CPU time of each run. The other benches run beside it: vco at both
temperature ends of three corners, kick, slip and pfd at three corners, the detector bench nominal at three
corners and 30 mismatch samples at tt, and the reset test.

| Run | What | CPU or wall time |
|---|---|---|
| `python3 benches/loop.py --corner tt --jobs 1`, settling run 60 cycles past the hand-over | loop bench at tt: start point 181 s, open loop 240 s, settling run 1,462 s, probe 56 s, ten transistor cycles 255 s | 2,175 s of CPU |
| `python3 benches/loop.py --corner ss --jobs 1`, settling run 60 cycles past the hand-over | loop bench at ss: start point 131 s, open loop 157 s, settling run 1,242 s, probe 53 s, ten transistor cycles 264 s | 1,847 s of CPU |
| `python3 benches/loop.py --corner ff --jobs 1`, settling run 60 cycles past the hand-over | loop bench at ff: start point 157 s, open loop 212 s, settling run 1,651 s, probe 62 s, ten transistor cycles 294 s | 2,391 s of CPU |
| `signoff sim signoff/hasvel.toml detector --corner tt` | 30 mismatch samples, eight at a time | about 125 s of one thread a sample in the last whole sign-off run |
| `python3 -m hasvel.bench benches/slip.sp` | slip bench, one corner | about 450 s of one thread at tt, over 20 minutes of wall time at ff beside the other benches |
| `python3 -m hasvel.bench benches/kick.sp` | kick bench, one corner | about 6 minutes of one thread |
| `python3 -m hasvel.bench benches/pfd.sp` | pfd bench, one corner | 72 to 83 s of one thread |
| `signoff sim signoff/hasvel.toml vco`, each corner and temperature | vco bench | about 1 to 3 minutes of one thread |

The loop figures come from runs with three loop corners and several other benches sharing the eight cores,
with the detector as it now stands unless noted. The settling run costs 1.06 s of one thread a nanosecond at
tt, 0.90 s at ss and 1.19 s at ff, with a mean step of 15 to 19 ps, and it is the larger part of every corner.
The bench keeps 80 cycles past the hand-over (`loop-settling-slow-tail.md`), which adds about 420 s at tt to the
figures above and puts tt near 43 minutes of one thread, ss near 37 and ff near 47. The loop bench's time limit in sign-off
is 90 minutes, to leave room for a loaded machine.

The slip bench at ff was stopped by its 20-minute limit in a full sign-off run, because its calibration
steps through bands and its ring runs fastest there. Its limit is now 45 minutes and the kick bench's 30.

## Measured in a whole sign-off run

`.ci/run` in a clean clone took 5,315 s of wall time on eight cores, against the 60 minutes aimed at. The
loop benches started about 10 minutes after sign-off began and took 2,867, 2,271 and 3,338 s of CPU at tt, ss
and ff (80 cycles past the hand-over), so tt and ff stay over 40 minutes of one thread. The calibration bench
took 1,382 s at tt and 1,971 s at ff, most of it the model's fit (850 and 1,314 s), and the model bench 736,
757 and 1,095 s. The faults check ran after the rows and took 1,116 s, most of it the model bench at three
corners for the filter fault and the logic bench's fit for the loss-of-lock fault. The detector's 30 mismatch
samples now cost about 125 s of one thread each.

We must cut the loop's settling run, the model's fit and the faults' reruns before CI can meet 60 minutes.
The later figures of each run are read from its `build/signoff/hasvel/report.json`.

## Bench costs after the rework of the benches

The sign-off tool runs the rows in the order of the specification's limits, so the vco runs and the detector's
30 mismatch samples go first and the loop benches start behind them. The figures below come from runs on a
machine with seven or eight other simulations running, so they swing by up to 50 % between runs of the same deck.

| Bench | Before | After | Run |
|---|---|---|---|
| detector, one sample at tt | 120 s | 97 s | `signoff sim signoff/hasvel.toml detector --corner tt -j 1`, back to back |
| kick, tt / ss / ff | 512 / about 250 / about 585 s | 396 / 354 / 437 s | `python3 -m hasvel.bench benches/kick.sp --corner X` |
| slip, ff | 1,313 s | 1,217 s | same, `benches/slip.sp` |
| model, tt / ss / ff | 736 / 757 / 1,095 s | 422 / 388 / 544 s | `python3 benches/model.py --corner X --jobs 1` |
| calibration fit, tt / ss / ff | 850 / stopped / 1,314 s | 629 / 617 / 971 s | the fit of `benches/calibration.py` |
| loop, tt / ss / ff | 2,867 / 2,271 / 3,338 s | about 3,750 / 3,080 / 4,400 s | `python3 benches/loop.py --corner X --jobs 1` |

The loop bench now fits the model beside its settling run and compares the two, which adds 356 to 671 s of
CPU on its second thread. Its settling run stops early once the last 40 cycles hold within 5 ps, but on the
present loop no corner settles before 80 cycles, so it still runs them all. The settling run remains the
critical path of the sign-off, at about 2,300 to 2,550 s of one thread.

## Threads, and bench costs after KLU

Sign-off hands one of its `-j` cores to each bench run, whatever the run starts itself. The loop bench ran
two ngspice at a time (the transistor probe beside the open-loop run, the model's fit beside the settling
run), and so did the model bench (its fit's default `--jobs 2`), so with `-j 7` the three loop corners and
four other runs put ten to eleven threads on the eight cores. Four runs at a time (`-j 4`) would have kept
even four two-thread runs within eight threads, but would have left cores idle for most of each loop bench,
whose second thread works only during the probe and the fit (about 450 to 840 s of 3,700 to 4,400 s). Both
benches now run one ngspice at a time (`--jobs 1` in their commands), and `signoff run -j 8` keeps eight
cores busy at eight threads.

The detector, kick and slip benches now run on KLU, the kick bench's last tuning run is its main run (see
the note on the kick bench's tuning run), and a mismatch sample of the detector leaves out the figures that
only the nominal rows read (see the note on the detector's mismatch samples). Every run below is on the
schematic with the cells of commit 520b492, one ngspice at a time, beside four to nine other simulations on
the eight cores. Only the pairs run back to back compare, because the CPU time of one deck swings by up to
50% with the load.

| Bench | Run | Before | After | Back to back |
|---|---|---|---|---|
| detector, tt sample 1 | `python3 benches/detector.py --corner tt`, `SIGNOFF_SEED=1` | 236 s | 207 s | yes |
| detector, tt / ss / ff nominal | same, no seed | | 252 / 197 / 291 s | no |
| kick, tt | `python3 -m hasvel.bench benches/kick.sp --corner tt` | 433 s | 308 s, and 288 s again | yes |
| kick, ss / ff | same | | 414 / 580 s | no |
| slip, tt | `python3 -m hasvel.bench benches/slip.sp --corner tt` | 1,115 s | 896 s | yes |
| slip, ss / ff | same | | 946 / 1,911 s | no |
| slip, ff, Sparse against KLU back to back | same | | not finished: stopped to leave the cores to a whole sign-off run | |

Every row figure of these benches is unchanged at tt and ss. At ff the detector's figures moved within
that corner's spread, and the kick's within a five-cycle mean's resolution. The detector's 30 samples are the
largest share of these benches. A sample took 207 s of one thread here and 100 to 125 s in earlier runs on a
less loaded machine, and its level runs are 70% of it.

What is still over: we take the earlier figures for the benches not run here (loop 3 x 3,700 s, calibration
3 x 2,300 to 2,900 s, model 3 x 450 s, logic 800 s, vco 6 x 120 s, pfd 3 x 80 s, faults about 2,400 s), and
the earlier figures of the detector, kick and slip benches less the cuts measured back to back (12%, 29% and
20%). A whole sign-off is then about 30,000 s of one thread, which is 63 minutes of eight cores packed
without a gap, and the loop bench at ff alone is 62 to 73 minutes of wall time. Scheduling the runs in
sign-off's order with those times (our estimate, not run, with the faults after the last row) gives about
87 minutes with every bench at one ngspice and `-j 8`, against 130 minutes at `-j 4` with the two-thread
benches and 111 minutes with only the model bench at one ngspice and `-j 5`. CI meets 60 minutes only once
the loop's settling run and the calibration's fit come down, since those two are 19,000 of the 30,000 s.

## Whole run with every bench on one thread

Every bench now runs one ngspice at a time (the loop bench with `--jobs 1`, its model fit after the transistor
cycles, and the model bench with `--jobs 1`), and `make check` runs `signoff run -j 8`, so sign-off never starts
more threads than there are cores. `.ci/run` on a fresh clone of commit 3b3ceac, with a read-only copy of the
shared folder beside it and an empty HOME, started at 12:35. The figures below are the benches' own `cpu_s`.

| Bench | tt | ss | ff |
|---|---|---|---|
| model | 716 s | 627 s | 1,006 s |
| calibration | 1,938 s | 1,790 s | 2,375 s |
| detector, nominal | 238 s | 219 s | 397 s |
| kick | 348 s | | |

The 30 detector samples ran from about 12:40 to 13:45 on six to seven slots. The loop bench at tt stopped after
25 minutes in its transistor probe (`doc/notes/loop-transistor-helper-off.md`), and the settling runs at ss and ff
ran 50 to 60 minutes of one thread. The slip benches started only after the detector's samples, about 70 minutes
in, because the project's rows come after the included ones, and the slip bench at ff alone takes about
33 minutes of one thread. The run had not ended when this note was written; its wall time is therefore over 85
minutes, against 60. The settling run and the calibration's fit remain the largest shares, and the detector's
30 samples at about 250 s each come next.

## Cuts after the whole run of commit 3b3ceac

Each change below keeps the figures it touches, compared run against run on the same cells unless said. The
CPU times come from a machine with 8 to 13 other simulations, so they compare only in pairs.

| Bench | Change | Before | After |
|---|---|---|---|
| detector, one mismatch sample | the level runs start their operating point from the calibration's state (`.nodeset`), and the names run is gone | 215 to 255 s | 205 to 222 s, static errors identical (seeds 1 to 3) |
| detector, one mismatch sample | run at the typical corner's worst control voltage alone (0.55 V), as the plan asks; the nominal run holds both ends and fails if the other becomes the worse | both ends | one end, about half the level runs; over the 30 samples of the last whole run the figure moves from -43.34 to -43.06 ps (3 sigma) |
| calibration, cocotb part | clock inside the simulator, one wake-up a cycle, flags written on change, model cycle shortcuts | 640 / 649 s (tt / ss) | 368 / 379 s, figures and logs identical |
| logic, cocotb part | same harness | 14.8 s | 8.3 s |
| loop, start point | walk from band 6 instead of bisecting 16 bands | 4 search runs at tt | 2, same band and ring runs |
| loop, first transistor probe | dropped, since the transistor deck now always starts its reference a period out | 280 s | none |
| kick, pfd | first tuning run stops at 42 ns where it can; pfd on KLU with shorter bisection runs | | about 5 % and 13 % fewer iterations, figures identical |

The ten transistor cycles cost more than before (probe of 63 ns, about 340 s, and the cycles about 830 s at ss),
because the transistor ring now runs up for 40 ns with the reference held before the first edge
(`loop-transistor-start.md`).

What did not pay: the settling run's step control. XSPICE forces trtol to 1, and either `xtrtol=7` (27 % less
CPU) or a 40 ps maximum step (11 %) moved the sampled phase errors by 1.3 to 11 ps, against the 0.2 ps we allowed.
In a 30 ns copy of the closed run, the output buffer's own edges caused about 70 % of the rejected time points and a
third of the CPU; the buffer stays on transistors, as the plan keeps every block but the ring and the divider.
The slip bench could not be made cheaper without moving its trips (`slip-bench-cost.md`), nor the detector's level
runs without moving the null by more than 0.5 ps (`detector-mismatch-sample-cost.md`).

A cache of the model fit's ngspice runs, keyed by their inputs, was built and measured (the model bench at tt again
in the same build: 0.1 s against 735 s; the logic bench after the calibration bench: 45 of 49 runs found), and
left out. The plan's tool notes (section signoff) say that benches share no results and write no cache.

## The loop's fit beside its settling run

The whole sign-off run of commit 3f47a30 put the loop bench at ff on the critical path: its closed run from 19:17 to
about 20:05, then the ten transistor cycles and only then the model fit, with the faults' reruns after every row.
The loop bench now runs with `--jobs 2`, so the fit (one ngspice at a time, about 10 minutes on a loaded machine)
runs beside the settling run, and the three loop corners hold eleven threads on the eight cores while they fit.

## Model fit cost

We timed every ngspice run of the model bench's fit at tt (`python3 benches/model.py --corner tt --jobs 1`) by
the user and system CPU of its ngspice process. The fit before the cuts (commit 66556fe, from a copy of the tree)
and the fit after them ran side by side, one ngspice each, beside six to nine other simulations on the eight
cores. At that load the CPU of one deck swings by up to 35% between runs (the same 1.6 GHz divider run took 37.5
and 50.5 s in these two fits), so the table also gives ngspice's iteration counts for the runs whose work
changed, measured on the same decks alone.

| Run | Before | After | Figures moved |
|---|---|---|---|
| pump staircase | 154 s | 141 s | none |
| ring points at the middle trim code (band search, control grid, edge wave) | 32 runs, 112 s | 22 runs, 110 s | none, every frequency bit for bit |
| trim law, four codes | 19 s | 17 s | none |
| helper (dead zones, helper currents) | 47 s, 23,421 iterations | 33 s, 16,519 iterations | dead zones 0.05 and 0.07% |
| divider at 1.2 GHz, counts and delay, now the delay alone | 49 s, 9,022 iterations | 31 s, 6,078 iterations | none, 95.42 ps in both |
| divider at 1.6 GHz, counts | 38 s | 51 s | none |
| sampler pilots and runs on the ring, two temperatures | 57 s | 61 s | none |
| held common-mode sweep | 21 s | 23 s | none |
| filter and trim DAC | 15 s | 15 s | none |
| whole bench, its cpu_s | 47 runs, 512 s | 37 runs, 482 s | |

The runs are /work/runs/fitcost/before2_tt and after3_tt. An earlier pair on a lighter load gave 635 and 539 s.
Every printed figure, every table row and every fitted parameter is identical between the two fits but the dead
zones. The cuts are these.

- The helper deck's transient runs with a 30 ps step limit instead of 20 ps. The dead zones moved by under 0.1%
  at tt and ss and by 0.7 and 0.6% (up and down) at ff, each deck run alone. Limits of 40 and 50 ps moved the ff
  dead zones by 1.2 and 1.7%, so we did not take them.
- The divider's counts start at the lowest frequency of its list at or above the fitted ring's reach and walk down
  until one counts right, where they walked up from 1.2 GHz. The delay is still read at 1.2 GHz, in a run that stops
  after the second divided edge of N = 14 (2.3 x 14 clock periods instead of 48). At tt and ff the fit now counts
  at 1.6 GHz alone, with the same top count. A divider that counted right at 1.6 GHz and wrongly at 1.2 GHz would
  no longer be seen, which a static divider does not do.
- The ring points of one band share one ngspice run with a transient each, so a band's control grid costs one
  netlist load (1.3 to 2.6 s of CPU on this machine) instead of two or three. The window is written with the six
  digits that ngspice gives a parameter in a control line. With more digits the step alone moved a point's
  frequency by 12 ppm.
- The loop bench's model fit searches and sweeps the bands of N = 14 alone, the only N its comparison runs. Every
  field of `model.Parameters` is still measured, so the helper deck, the divider, the trim law and the kick stay.
  `loop.model_fit` at tt alone, before and after (not side by side), took 576 and 466 s with 30 and 19 runs, the
  ring runs 59 and 25 s. Its parameters are identical to the earlier fit's but for the ring table, which now holds
  bands 6 and 7 alone (bit for bit as before), and the dead zones. The loop's band in the last whole run (6, 3 and
  11 at tt, ss and ff) is in the fit's N = 14 pair at each corner.

We dropped one cut. With three zero cycles ahead of the pump's staircase instead of five, the charge gain at tt
moved by 6%, the share of the third cycle by 25%, and settling_cycles from 31 to 32, although the charge at zero
moves by 0.003 fC or less from the second cycle on at every corner. The held difference of one level moved by up to
11% between the two runs, alike at all four detectors, so the pump deck's figures depend on the exact timing of
its staircase by several percent. For that reason we left every run that places the staircase alone. The
common-mode sweep's levels above 1.1 V bracket the ring's held common mode at no corner (it is reached between
inputs of 0.7 and 1.1 V), but dropping them moves the mean sampling delay that places the pump deck's reads.

At ff, `python3 benches/model.py --corner ff --jobs 1` with every cut (run after2_ff) prints the figures and table
rows of the last whole sign-off run at ff unchanged, but for the dead zones (-0.73 and -0.64%), and every fitted
parameter but those two is identical. It took 733 s of CPU in 46 ngspice runs, against 846 s in 59 runs in
the whole run, on a different load.

The pump staircase (30% of the fit) and, in the fits of the loop and calibration benches, the kick (143 to 149 s
of the loop's fit at tt) are now the largest runs. Neither was cut here.

## CI of commit 66556fe, and the critical path

`.ci/run` as CI ran it on commit 66556fe (the loop's fit beside its settling run) took 6,294 s, 105 minutes. The
loop bench at ff sets that time: its start point (323 s of one thread in the whole run of commit 3f47a30), window
run (75 s), open-loop run (569 s), settling run (2,708 s) and the transistor probe and ten cycles (444 and 840 s)
run one after the other, about 83 minutes on a loaded machine, and the faults' reruns (the filter's fault reruns
the model bench at every corner) follow the last row. The other benches hold about 18,000 s of one thread, which
the other five to seven cores take in the same time. Meeting 60 minutes needs both the loop's chain and the total
cut by about a third. The settling run cannot lose its output buffer or take a looser time step without moving its
phases (`Cuts after the whole run of commit 3b3ceac` above), and the transistor cycles need the settling run's end
state, so neither overlaps the other. The model fits are cut in the section above.

## Whole run of commit 96c68ff

`.ci/run` on a fresh clone of commit 96c68ff, with a read-only copy of the shared folder beside it and an empty HOME,
started at 01:03. Its spec check took 4,902 s and the faults' reruns 1,087 s (all three caught); the whole run took 102 minutes. Its last line was `make: *** [Makefile:51: signoff] Error 1`: hasvel ended SIGNOFF FAIL only because its pending list still held transistor_sign, which this run met at every corner, and the row was then removed. hasvel_sspd ended SIGNOFF OPEN. Each bench's
own `cpu_s`, one thread, beside seven to eleven other simulations:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop (start point, open run, settling run, transistor probe, ten cycles) | 4,344 s (198, 486, 2,439, 305, 722) | 3,868 s (192, 429, 2,185, 241, 657) | 5,329 s (223, 611, 2,724, 423, 851) |
| model | 487 s | 439 s | 728 s |
| calibration, its fit | 1,179 s, 884 s | 1,120 s, 812 s | 1,452 s, 1,177 s |
| detector, nominal | 159 s | 149 s | 255 s |
| detector, 30 mismatch samples | 3,734 s in all | | |
| kick | 252 s | 360 s | 474 s |
| slip | 741 s | 756 s | 1,437 s |
| pfd | 105 s | 105 s | 119 s |

Against the whole run of commit 3f47a30 the model bench is 22 to 32 % cheaper and the calibration bench 19 to 27 %,
mostly from the fit's cuts (section above). The loop bench at ff, started at once, is still the critical path.
