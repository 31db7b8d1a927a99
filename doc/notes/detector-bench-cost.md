# Detector bench cost

A detector sample runs two band trials, the 80 ns gain run, the 47 ns calibration and one level run for each end of the control range. The level runs no longer repeat most of the 45 ns warm-up. The calibration writes the voltages of the ring side and the reference path (ring, bias, trim, band and level buffers, tap loads, slip flip-flops and reference buffer) from 32 ns on, and each level run starts those nodes from the calibration's last time point at or before 33 ns. The sampler, pump and filter start from their operating point at the held end, as they did at the start of the old run. A level run then lasts 133 ns instead of 166 ns.

The sampler's source nodes settle about 8 ns after an operating point (6.8 mV off at 3 ns, 1.2 mV at 5 ns, 0.2 mV at 8 ns), so the first reference edge comes 12 ns after the start. A first version started 5 ns before it and took the reference buffer from its operating point as well. At ff it moved the sampling edges by up to 3 ps from one cycle to the next against the old run, while the ring's own edges agreed within about 1 ps, and the zero at 0.55 V moved by 2.0 ps and the charge gain by 20%.

For the 0.55 V end the old level run and the calibration were the same deck up to the first reference edge, so the level run now continues the ring it would have had. The 1.25 V end continues the same ring and reference buffer, whose state does not depend on the held end, with its own filter and pump. The calibration saves every node from 32 ns on, and each level run takes both its carried state and a starting guess for its operating point from it (see the note on the detector's mismatch samples, section on where a sample's time goes).

The band search starts from the corner's band (6 at tt, 3 at ss, 11 at ff, 7 elsewhere) and walks to the nearest band. It returns the band that the bisection returned and runs two trials instead of four when the corner's band or its neighbour is the answer, which mismatch allows at tt.

## Before and after

Every run below is on the schematic. Before is the last whole sign-off run (`signoff run` on the sign-off configuration, eight runs side by side). After is `signoff sim signoff/hasvel.toml detector --corner tt --samples 5 -j 1`, which runs the nominal deck and samples 1 to 5, and `python3 benches/detector.py --corner ss` and `--corner ff`. Each pair shows before / after, and the change in brackets.

| Run | static_error_55_ps | static_error_125_ps | static_error_ps | charge_gain_fc_ps | spur_dbc | kick_mrad | Time points |
|---|---|---|---|---|---|---|---|
| tt | -12.72 / -12.75 (-0.02) | -13.22 / -13.36 (-0.13) | -13.22 / -13.36 (-0.13) | 0.01750 / 0.01768 (+1.1%) | -75.13 / -75.23 | 1.01 / 1.00 | 19,339 / 15,952 |
| tt sample 1 | -20.70 / -20.71 (-0.01) | -19.26 / -19.05 (+0.21) | -20.70 / -20.71 (-0.01) | 0.01684 / 0.01682 (-0.1%) | -75.67 / -75.85 | 0.94 / 0.92 | 19,280 / 15,913 |
| tt sample 2 | -12.62 / -12.66 (-0.04) | -12.00 / -11.37 (+0.63) | -12.62 / -12.66 (-0.04) | 0.01751 / 0.01764 (+0.8%) | -75.05 / -74.71 | 1.02 / 1.07 | 19,271 / 15,917 |
| tt sample 3 | -20.91 / -21.21 (-0.30) | -17.64 / -17.45 (+0.19) | -20.91 / -21.21 (-0.30) | 0.01672 / 0.01693 (+1.3%) | -77.51 / -76.68 | 0.74 / 0.82 | 19,470 / 16,053 |
| tt sample 4 | -16.64 / -16.58 (+0.06) | -17.94 / -18.03 (-0.09) | -17.94 / -18.03 (-0.09) | 0.01720 / 0.01711 (-0.5%) | -73.78 / -73.75 | 1.18 / 1.19 | 19,250 / 15,889 |
| tt sample 5 | -20.12 / -19.90 (+0.21) | -18.28 / -18.39 (-0.11) | -20.12 / -19.90 (+0.21) | 0.01939 / 0.01960 (+1.1%) | -73.96 / -74.01 | 1.17 / 1.16 | 19,374 / 15,988 |
| ss | -31.25 / -31.37 (-0.13) | -27.24 / -27.17 (+0.07) | -31.25 / -31.37 (-0.13) | 0.01055 / 0.01057 (+0.2%) | -76.97 / -76.91 | 0.84 / 0.85 | 18,818 / 15,531 |
| ff | -0.19 / -0.44 (-0.25) | 0.10 / -0.57 (-0.68) | -0.19 / -0.57 (-0.38) | 0.03459 / 0.03172 (-8.3%) | -76.45 / -79.95 | 0.74 / 0.40 | 20,353 / 16,791 |

Every static error agrees within 0.7 ps, and every charge gain at tt and ss within 1.3%. At ff the charge gain does not hold to 5%. The ff zero lies near 0 ps, so the lower level, placed about 12 ps below the expected zero of -10 ps, sits some 20 ps below the zero, where the pump compresses: from -18.7 to -21.5 ps the third cycle's charge grows by only 0.02 fC, a fifth of the chord's slope. The charge gain at ff is therefore a chord whose end moves with the level's phase, and that phase moves by 2 to 7 ps between runs of the same deck (-18.7, -13.4, -21.5 and -20.0 ps in the two ends before and after). Most of that comes from the sampling edge itself. At ff the delay from a reference edge to the sampling edge changes from cycle to cycle by up to 7.5 ps within one run (298 to 306 ps at 1.25 V, 297 to 301 ps at 0.55 V), in the old runs as in the new, and a cycle whose delay differs between the runs lands its phase that much apart. The same chord gave 0.0346 and 0.0389 fC/ps at the two ends before, and 0.0315 and 0.0317 after. The zero, which lies between the levels, moves much less. A first guess of the zero for each corner would centre the levels at ff and ss, but it moves every level at those corners, so it was left for a later change with its own comparison.

The kick that goes into the spur moved by up to 0.34 mrad (ff), which moves a spur some 40 dB inside its limit by up to 3.5 dB.

## Cost

| Run | CPU of one thread |
|---|---|
| after and then before, tt, `python3 benches/detector.py --corner tt` back to back | 97 s and 120 s |
| before, tt, the same at two earlier times | 144 s and 181 s |
| before, whole sign-off run, tt nominal and samples 1 to 5 | 126 to 131 s of wall time each |
| before, whole sign-off run, ss and ff | 111 s and 237 s of wall time |
| after, tt nominal and samples 1 to 5, one signoff sim | 844 s, 141 s a run |
| after, ss and ff | 96 s and 178 s |

The machine ran six to eight other simulations throughout, and the same unchanged run took 120 s, 144 s and 181 s at three times, so only the runs made back to back compare well, and they show 19% less CPU. The time points fall by 17.5% at every run, and those of the whole deck, which cost about twice as much each as the ring alone, by 17%. The calibration writes only its last 15 ns, so its time points are counted from the old calibration, which is the same simulation.

## What is left

The six level cycles of each end, 121 ns, are now about 70% of a sample, and a sample costs about 100 to 140 s of one thread on a loaded machine, against 120 to 180 s before, far short of the 40 to 50 s aimed at. Reading the second cycle of each level instead of the third, tried on the waveforms of the 33 runs of the last sign-off (30 samples and three corners, both ends), moved the zero by -1.5 ps on average and by up to 10 ps, so the levels keep three cycles. The zero also moves by 0.8 ps when the cycle boundary is read at 0.94 V of the sampler gate drive instead of 0.9 V on the same waveforms (tt, 0.55 V), which is about the agreement that any change of placement can show.
