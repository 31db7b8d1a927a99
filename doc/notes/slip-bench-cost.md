# Slip bench cost

The slip bench spends about nine tenths of its time in the two walks. Each walk holds 31 to 36 reference cycles of 20 ns, because it crosses some 530 to 800 ps of phase, from about 80 ps beyond the expected lead trip to past the lag trip, at 25 ps a cycle (see the note on the walk against the sampler's pull). The rest is the calibration, one run of 30 ns and 18 ring periods for each band or trim level tried.

At ss and ff the calibration used to step through the bands twice, once for each N. N = 15 starts from band 5, the typical corner's, and moved to band 2 at ss and band 10 at ff. N = 12 then started from band 8 and moved to band 5 at ss and band 13 at ff. The ring runs 20% slower at N = 12, which is three bands up at every corner, so N = 12 now starts three bands above the band that N = 15 settled in. At tt, ss and ff that is the band it ended in before, with the same trim level, so its remaining runs and every figure are exactly those of the old bench, and one calibration run is saved at ss and ff.

## Runs

| Corner | Run | Time points | Time | trip_min_ps | trip_quarter_ratio | flags_at_60ps | missed_flags |
|---|---|---|---|---|---|---|---|
| tt | before, whole sign-off run | 61,843 | 500 s of analysis | 176.9 | 0.672 | 0 | 0 |
| ss | before, whole sign-off run | 66,365 | 616 s of analysis | 149 | 0.737 | 0 | 0 |
| ff | before, whole sign-off run | 75,522 | 1,313 s of analysis | 208.5 | 0.635 | 0 | 0 |
| ff | after, `python3 -m hasvel.bench benches/slip.sp --corner ff` | 72,770 | 1,217 s of analysis, 1,181 s of CPU | 208.5 | 0.635 | 0 | 0 |

Every run is on the schematic. The before figures are from the last whole sign-off run (`signoff run` on the sign-off configuration, eight runs side by side), read from each corner's log, and the run after the change shared the machine with six to eight other simulations. At ff every figure of both N, the trips of each sign included, is the same as before, and the time points fall by 3.6%. At ss the same follows from the same bands and trim levels, but it was not run. At tt the bench runs exactly as before.

## The walk

The walk was kept as it is. Fine steps only within 80 to 100 ps of each expected trip and near zero, with 50 ps steps between, would save about two cycles in 31 at tt by our count of the planned phases (not run), because the trips lie between 75 ps inside and 26 ps outside the expected ones at the three corners and the windows that must allow for that cover most of the range. A walk of 50 ps a cycle everywhere would halve the walk, but the trips would then be read only to 50 ps. Shorter margins beyond the trips save one or two cycles at each end and leave less room for a trip that falls outside its expected place at another corner or sample. A cost near 400 s a corner is therefore not reached without a coarser reading of the trips.

## KLU

The deck now runs on KLU. At tt it took 896 s of CPU against 1,115 s for the deck before the change, run
back to back (`python3 -m hasvel.bench benches/slip.sp --corner tt`, schematic), and every figure of both N
was the same to the printed digits. At ss and ff, on the cells of commit 520b492, every figure is the one in
the table above (trip_min_ps 149 and 208.5, trip_quarter_ratio 0.737 and 0.635, no flag at 60 ps, no missed
flag), with the same bands and trim levels. Those two runs took 946 s and 1,911 s of CPU beside eight to nine
other simulations, against 616 s and 1,181 s for the old deck in other runs, so they do not show the gain.
SLIP_FF_AB

We also looked at running the walk straight on from the last calibration run of each N, as the kick bench
now does with its tuning. It would save one run of about 54 ns for each N, some 7% of the simulated time
(not run), but the walk would then start on a settled ring some 55 ns after the start instead of at 4 ns,
which moves every phase of the walk, so the trips would need a comparison of their own. We left it.

## Numerics

We looked for a cheaper slip bench that reads the same trips, on the schematic at tt with the cells of commit
8aaf19a. The walk reads each trip on a grid of 20 to 25 ps, and the grid's place follows the reference period
that the calibration run measured. A mismatch of 1e-4 between that period and the ring's own period in the walk
moves the walk by 2 ps a cycle, so by up to 50 ps at the lag trip. The calibration and the walk therefore have to run
with exactly the numerics they have now, and every change we tried moved the trips.

| Run | What changed | Trips, N = 15 lag / lead, N = 12 lag / lead | Cost |
|---|---|---|---|
| `python3 -m hasvel.bench benches/slip.sp --corner tt` | nothing | 206 / 236.4 / 267.2 / 290 ps | 1,032 s of CPU, 61,841 time points |
| same, `.option bypass=1` | device bypass | the walk at N = 15 stalls near 10 ps a cycle and never reaches the lag trip, N = 12 walks 30 to 40 ps a cycle | 772 s of analysis, 4.5 iterations a time point |
| same, `.option method=gear` | integration | 204 / 244.2 / 269.3 / 293.6 ps | 1,237 s of CPU, 83,216 time points with 14,144 rejected |

The runs shared the machine with five to ten other simulations, so the CPU times compare only roughly. With
bypass the calibrated frequency moved by 0.9%, and with gear by 0.2%.

A larger maximum step does not pay. One calibration run (55 ns, band 0, tt) took 2,143 time points with a 50 ps
limit against 2,247 with the 25 ps one, but rejected 534 against 50 and cost the same CPU, and its period came out
0.28% longer. The truncation error already holds the step near 25 ps.

The fast corner costs about twice the typical one because of its Newton iterations, not its band steps. One
calibration run at band 5 took 9.0 iterations a time point at ff (25,366 in 2,818 points, 274 rejected) against
4.7 at tt (10,413 in 2,202 points, 16 rejected). At ff the count was 10.5 at band 0, 8.0 at band 10 and 7.1 at
band 15, so the unswitched band capacitors add to it but do not explain it all. Gear brought band 0 at ff down to
5.0 iterations a time point with 2.7 times the rejected points, which would suit ff, but it moves the trips as above.

The calibration is 11% of the bench at tt (7,039 of 61,841 time points) and about 17% of the simulated time at ff.
Savings that leave every run exact remain there. Each calibration run after the first could stop once it has its
11 periods, and a short run could choose the band at ss and ff in place of the first full one. Together they save
1 to 3% at ss and ff and about 1% at tt (not run), so we left them out. A cost near 400 s a corner needs fewer walk
cycles or a second reading of the trips, which changes the figures.
