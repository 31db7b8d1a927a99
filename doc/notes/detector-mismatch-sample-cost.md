# Detector bench: mismatch samples and KLU

The 30 mismatch samples of static_error_mismatch are judged on static_error_ps alone. signoff sets
SIGNOFF_SEED to the sample's seed (1 or more) and leaves it empty in the nominal runs, so the bench takes a
run with a seed for a mismatch sample and fails on a seed that is not a whole number of 1 or more. A sample
runs the same decks as the nominal run and prints the static error at both ends of the control range, the
worse of the two, the settling of the third cycle and the ring's band, control and frequency. It leaves out
the kicks, ripple, spur, tuning gain and charge gain, which only the nominal rows and the model's comparison
read.

That saves almost no simulation. The kicks, ripple and charge gain come from the same level runs as the
static error, and the spur's K_vco comes from the gain run, whose two settled segments also set the control
voltage for 700 MHz and the bias rails that the later decks start from. We tried a sample path with one 40 ns
segment at the band trial's estimate and a step to 700 MHz by the guessed gain of 150 MHz/V, which saves
40 ns of the ring alone, about a twentieth of a sample. The control came within 1.5 mV of the two-segment
one and the ring within 0.2 MHz of 700 MHz, but the rails, now read at the estimate, started about 3 mV from
their settled values at the final control, 0.04 V away. The ring then drifted by 5.7 ps over the three
cycles of the first level instead of 1.5 ps (sample 1, 0.55 V), the levels landed some 6 ps elsewhere on a charge curve that is
not straight (a chord of about 0.0188 fC/ps against 0.0167 fC/ps), and the zeros of samples 1 and 2 at 0.55 V
moved by -2.3 and -1.4 ps. That weakens the measurement, so every sample keeps the two-segment gain run.

## KLU

Every deck of the bench now runs on KLU. On the 0.55 V level run of sample 2 at tt, KLU took the same 5,122
time points and 25,441 iterations as Sparse 1.3, no saved vector moved by more than 3 nV or 2 nA, and the run
took 70 s against 91 s back to back. Outside the transient itself (set-up and the operating point under the
carried initial conditions, which needs dynamic gmin stepping) it took 6 s against 15 s. The bench converged at tt, ss and ff with no
shunt resistance.

| Run | static_error_55_ps | static_error_125_ps | charge_gain_fc_ps | spur_dbc | kick_mrad | CPU of one thread |
|---|---|---|---|---|---|---|
| tt nominal, before | -12.75 | -13.36 | 0.01768 | -75.23 | 1.00 | |
| tt nominal, after | -12.75 | -13.36 | 0.01768 | -75.23 | 1.00 | 252 s |
| tt sample 1, before | -20.71 | -19.05 | | | | 236 s |
| tt sample 1, after | -20.71 | -19.05 | | | | 207 s |
| tt sample 2, before | -12.66 | -11.37 | | | | about 220 s |
| ss nominal, before (note on the bench's cost) | -31.37 | -27.17 | 0.01057 | -76.91 | 0.85 | |
| ss nominal, after | -31.37 | -27.17 | 0.01057 | -76.91 | 0.85 | 197 s |
| ff nominal, before | -0.44 | -0.57 | 0.03172 | -79.96 | 0.40 | 348 s |
| ff nominal, after | +0.51 | -0.86 | 0.03089 | -77.28 | 0.64 | 291 s |

Every run is on the schematic with the cells of commit 520b492. The tt before runs are `signoff sim
signoff/hasvel.toml detector --corner tt --samples 2 -j 1` on those cells, and the other runs are
`python3 benches/detector.py --corner X` with the cells given through `SIGNOFF_NETLIST` and signoff's header
of that point (the old bench for the before runs). Sample 2 before gives its wall time in the signoff run.
The sample 1 pair ran back to back, and the ff pair half an hour apart. The machine ran four to nine other
simulations throughout, so the CPU times of runs made at different times do not compare. The sample 1 pair
shows 12% less CPU, and the level runs, which are about 70% of a sample, 23% less on the deck alone.

At tt and ss every figure is the same to the printed digits. At ff the gain run under KLU put the control
6 uV higher and the ring 0.02 MHz faster, and the figures downstream moved: the zeros by +0.94 and -0.28 ps,
the charge gain by -2.6%, the kick by 0.23 mrad and the spur by 2.7 dB, some 40 dB inside its limit. At ff
the reference-to-sampling delay already changes by up to 7.5 ps from cycle to cycle, and the same bench gave
zeros 0.25 to 0.68 ps and charge gains 8% apart across an earlier change that should have left them alone
(see the note on the bench's cost), so we take this as that corner's spread rather than a loss of accuracy.
The mismatch samples run at tt only.

## Charge gain at N = 14

The nominal run also prints the charge gain at each end (charge_gain_55_fc_ps, charge_gain_125_fc_ps) and
their mean as charge_gain_n14_fc_per_ps, the slope at the null midway in the control range, where the loop
sits. The model bench prints its fitted gain under the same name for the comparison. charge_gain_fc_ps stays the gain at the
worse end.

| Corner | charge_gain_55_fc_ps | charge_gain_125_fc_ps | charge_gain_n14_fc_per_ps |
|---|---|---|---|
| tt | 0.01702 | 0.01768 | 0.01735 |
| ss | 0.01057 | 0.01048 | 0.01052 |
| ff | 0.03390 | 0.03089 | 0.03240 |

These come from the runs after the change above, on the cells of commit 520b492, and will move with any change
of the sampler and pump. The bench also prints cpu_s, the CPU of the whole run with its ngspice runs, and
its parts cpu_search_s, cpu_calibrate_s and cpu_levels_s.

## Where a sample's time goes

We ran the 0.55 V level run of sample 1 at tt again with `rusage all` (schematic, ngspice 45, one thread,
nine to thirteen other simulations on the machine). It took 86 s. Loading, subcircuit expansion and parsing
took 3.0 s, the operating point under the carried state 5 s (403 iterations of dynamic gmin stepping), and
the transient 78 s. The transient has 5,490 time points over 134 ns (375 of them rejected), so the 28 ps step
limit sets nearly every step, and 4.6 Newton iterations a point. Device evaluation took 61 s of it, factor
and solve 10 s. The 1.25 V run spends 8 s on its operating point. A whole sample ran two band trials of
4.3 to 4.7 s (1.6 s of each is set-up), the 21 s gain run, a 2.8 s operating point for the node names, the
22 s calibration and two level runs of about 80 s, and 16 of the 30 samples of the last whole run needed a
third level run at 0.55 V.

Two changes take out work that no figure uses, and leave every figure as it was.

- Each level run gives the operating point a starting guess (.nodeset) for the sampler, pump and filter
  nodes, from the calibration's state at the same instant, with the control node at the held end. The
  operating point then converges in about 17 iterations without gmin stepping. Short runs back to back
  (set-up and operating point only, sample 1) took 2.6 s against 7.0 and 7.2 s at 0.55 V, and 2.3 and 2.4 s
  against 9.4 and 9.6 s at 1.25 V, so a sample saves about 12 s and each further level run about 4.5 s.
- The calibration saves every node from 32 ns on and the carried state comes from that run, so the run for
  the node names is gone. Saving every node costs 1.2 to 1.7 s of the calibration (two pairs back to back),
  so this saves about 1 s.

`signoff sim signoff/hasvel.toml detector --corner tt --samples 3 -j 1` before and after (schematic, cells
of commit 8aaf19a) printed the same static errors for samples 1 to 3 (-17.7777 and -16.8115, -15.3146 and -14.4651,
1.43267 and 2.69302 ps at 0.55 and 1.25 V) and the same nominal figures (static error -6.91053 ps, charge
gain 0.0191637 fC/ps, spur -73.46 dBc). The bench's cpu_s for a sample moved by up to 20% between runs of
the same deck at different times, more than these changes save, so only the paired runs above measure them.

We tried the following and left them out.

| Change | Saving | Effect on the figures |
|---|---|---|
| bypass=1 | device evaluation 35% faster | the ring ran about 1% fast, and the levels lost their place (some 190 ps a cycle) |
| reltol=2e-3 | 14% of a level run | ring phases 11 ps apart, zero moved 0.96 ps (sample 1, 0.55 V) |
| vntol=1e-5, abstol=1e-11 | none | |
| noopiter on the calibration | none | same waveforms |
| level runs from 2 ns before the first reference edge, the sampler taken from the calibration | 10 ns of each level run, about 7 s | samples 1 to 3 within 0.25 ps, but the nominal zero at 0.55 V moved by 0.53 ps and the charge gain by 2.8% |
| the first 0.55 V run centred on the sample's zero, as a retry would be | the retry of about half the samples | sample 1's zero moved from -17.78 to -17.00 ps |
| only the corner's worse end (0.55 V at tt) in each sample | one of the two level runs | 6 of the 30 samples of the last whole run move by more than 0.5 ps (up to 1.49 ps) |

The last two rows show that the zero moves by most of a picosecond when the levels land a few picoseconds
elsewhere, so any first guess that avoids the retry changes the figure by about that much. A sample stays
at about 200 s of one thread on a loaded machine. It simulates 313 ns of the whole deck and 104 ns of the
ring alone at the 28 ps step limit (50 steps a ring period), and the 10 s of the plan's budget is out of reach
for a measurement of this definition.
