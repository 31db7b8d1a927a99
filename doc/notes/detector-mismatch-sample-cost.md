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
