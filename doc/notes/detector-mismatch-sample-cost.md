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
their settled values at the final control, 0.04 V away. The ring then drifted by 4.5 ps over the three
cycles of the first level instead of 1.5 ps, the levels landed some 6 ps elsewhere on a charge curve that is
not straight (a chord of 0.0188 fC/ps against 0.0167 fC/ps), and the zeros of samples 1 and 2 at 0.55 V
moved by -2.3 and -1.4 ps. That weakens the measurement, so every sample keeps the two-segment gain run.

## KLU

Every deck of the bench now runs on KLU. On the 0.55 V level run of sample 2 at tt, KLU took the same 5,122
time points and 25,441 iterations as Sparse 1.3, no saved vector moved by more than 3 nV or 2 nA, and the run
took 70 s against 91 s back to back. The operating point under the calibration's initial conditions, which
needs dynamic gmin stepping, took 6 s against 15 s of that. The bench converged at tt, ss and ff with no
shunt resistance.

| Run | static_error_55_ps | static_error_125_ps | charge_gain_fc_ps | spur_dbc | kick_mrad | CPU of one thread |
|---|---|---|---|---|---|---|
RESULT_ROWS

TABLE_TEXT

## Charge gain at N = 14

The nominal run also prints the charge gain at each end (charge_gain_55_fc_ps, charge_gain_125_fc_ps) and
their mean as charge_gain_n14_fc_per_ps, the slope at the null midway in the control range, where the loop
sits and where the model bench's figure of the same name is read. charge_gain_fc_ps stays the gain at the
worse end.

| Corner | charge_gain_55_fc_ps | charge_gain_125_fc_ps | charge_gain_n14_fc_per_ps |
|---|---|---|---|
| tt | 0.01702 | 0.01768 | 0.01735 |
| ss | 0.01057 | 0.01048 | 0.01052 |
| ff | 0.03390 | 0.03089 | 0.03240 |

These are on the cells of commit 520b492, before the sampler's attenuator. The bench prints cpu_s, the CPU of
the whole run with its ngspice runs, and its parts cpu_search_s, cpu_calibrate_s and cpu_levels_s.
