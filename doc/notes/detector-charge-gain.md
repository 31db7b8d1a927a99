# Charge gain of the detector and pump

The loop sees the charge that the pump delivers per reference cycle while the phase stays at its operating point, including the part that arrives one or two cycles late. The charge gain is the slope of that settled charge against the phase at the static error, and both benches meant this.

The two figures disagreed for two reasons.

- The 0.0238 fC/ps of benches/sspd.sp at N = 14 was measured before the ring had its sampler buffers, with a held slope of 11.2 mV/ps. On the buffered ring the same bench gives 0.0429 fC/ps at N = 14, with 22.8 mV of held voltage per ps and 1.89 fC per held volt, and 0.0499, 0.0462 and 0.0402 fC/ps at N = 12, 13 and 15 (benches/sspd.sp, schematic, tt, the first cell).
- The detector bench's 0.034 fC/ps was the chord between the two cycles of a sweep that bracket the zero. These sat 25 to 35 ps apart, and each still carried 0.6 to 0.7 cycles of charge from a phase 30 ps away, on the part of the curve where the pump compresses. The measurement was about 25% low.

The detector bench now holds the phase at two levels 24 ps apart for three cycles each and reads the third cycle of each level, which has settled to within 0.03 fC. On the first cell it gave 0.046 fC/ps (schematic, tt). The fit of benches/sspd.sp spans ±0.5 V of held voltage, about ±22 ps, and reads 7% lower because the pump already compresses there.

The pump was therefore 1.8 times the 0.0256 fC/ps that the note on the charge gain for a 1.7 MHz loop sets, which puts the loop near 3 MHz. The output mirrors now divide by 78 instead of 33 (26 diode units against three output units in series). At N = 14 with the filter held at 0.55 V the detector bench gives 0.024 fC/ps at tt, 0.014 fC/ps at ss and 0.037 fC/ps at ff (signoff sim, schematic), and 0.017 to 0.029 fC/ps over the 30 mismatch samples at tt. The figure is a chord between two levels that lie 18 to 33 ps apart, so it moves by some 10% with where they land. benches/sspd.sp gives 0.0302, 0.0278, 0.0257 and 0.0239 fC/ps at N = 12, 13, 14 and 15, within 0.8% of 14/N (schematic, tt). The pump's gm falls with the high resistor corner while the filter's R rises, so the loop gain spreads less than the charge gain, but 0.014 to 0.037 fC/ps is a spread of 2.7 that the model bench must check against its window.

We first lengthened the output stacks to seven units (division by 77). At 57 nA their channels are so slow that one level's charge was still rising well into the next level, and the detector bench found a charge that did not rise with the phase at tt.

## Model fit against the detector bench

The last whole sign-off run gave 0.034 fC/ps at N = 14 from the model fit (model bench, tt) against 0.0175 fC/ps from the detector bench (schematic, tt, the 1.25 V end) and 0.0257 fC/ps from benches/sspd.sp. The detector bench's figure is the right one. The fit was wrong, and it put the pump's null at -43 ps where the running ring puts it at -13 ps.

We reran the detector bench's 1.25 V level deck from that run with the hold nodes, s_hold and the pump enable saved (schematic, tt). The sampler held -0.385 V at +3.3 ps of phase and +0.286 V at -24.8 ps, so it holds 23.8 mV per ps of phase, and the pump gave 0.73 fC per held volt. The pump ran from 2.0 ns after the sampling edge for 8.3 ns, as in the fit's pump run. The bench's own method with the filter at 0.9 V and the two levels 8 ps apart about the zero gave 0.0178 fC/ps and a zero at -13.5 ps, so the 28 ps chord of the sign-off figure costs little.

| Piece | Old fit | Running ring |
|---|---|---|
| Ring slope at the crossing (held by the sampler while tracking) | 11.1 mV/ps on the fit's stand-in load | 12.9 mV/ps on hasvel_sspd |
| Held difference over the ring's difference | lumped into the pump curve | 2.2 to 2.5 with DC inputs, 2.3 on the ring at -40 degC |
| Sampling offset | -44 ps from an edge through 2 kOhm and 100 fF | -13 to -15 ps |
| Charge per held volt near zero | about 1.3 fC/V, one segment | 0.73 to 0.78 fC/V |

The old fit went wrong in three places:

- The sampling offset came from a ring-like ramp through the ring's drive resistance and load, about half as steep as the ring at the sampler. The held zero came out 30 ps early.
- The pump curve was taken against the source level, with each level's charge solved with the shares of the first step. That step comes right after the bias has started, and two runs of the same deck that differed only in a fifth detector gave curves 25% apart at 0.25 V, while their later cycles agreed within 0.01 fC.
- The slope at the null fell on the one segment of that curve between 0 and -0.1 V (2.95 fC/V, against 2.2 fC/V through +-0.1 V), and was multiplied by the edge of a stand-in sampler load that is heavier than hasvel_sspd.

A DC level into the pump alone (0.2 V, kit clock buffers or hasvel_refbuf, three cycles a level) held 0.45 to 0.49 V and gave 0.77 to 0.78 fC per held volt, which agrees with the detector bench.

## Fix

The fit now measures the sampler on the running ring and the pump against the held difference:

- benches/model_sample.sp runs the ring with hasvel_sspd at nsel 2 and short track and hold cycles from kit clock buffers, each sampling edge some 8 ps later on the ring's edge than the one before. A pilot edge first gives that temperature's sampling delay and the ring's phase. The phase of each sample comes from the ring's last crossing before the edge and the held difference is read 0.8 ns after it. A gain and a zero are fitted to held = gain * shape(zero - phase) over the samples within 1 V of zero, with the ring's own edge shape from the wave run, at every temperature of the fit. Beyond about 1 V the sampler compresses, at ss most.
- benches/model_pump.sp reads each detector's held difference at every level, and each level's charge and the three shares are solved together from all cycles after five settling cycles.
- The detector table is the pump's charge at gain * shape(zero - phase).

The model bench (`python3 benches/model.py --corner X`, model fitted on the schematic) now gives:

| Corner | Charge gain at N = 12, 13, 14, 15 (fC/ps) | Null (ps) | Pump shares | Detector bench at N = 14 |
|---|---|---|---|---|
| tt | 0.0189, 0.0187, 0.0186, 0.0184 | -15.7 | 0.39, 0.53, 0.08 | 0.0175 fC/ps, -13.2 ps |
| ss (105 degC) | 0.0160, 0.0164, 0.0168, 0.0173 | -31.7 | 0.31, 0.55, 0.15 | 0.0105 fC/ps, -31.2 ps |
| ff (-40 degC) | 0.0329, 0.0329, 0.0330, 0.0331 | -1.2 | 0.50, 0.44, 0.07 | 0.0346 fC/ps, -0.2 ps |

The detector bench's figures are those of the last whole sign-off run (signoff sim, schematic, the end with the larger static error). Its first level at tt shows shares of 0.41, 0.51 and 0.07. At tt the 5% between 0.0186 and 0.0178 is the bench's chord and its last cycle, which still moved by 0.037 fC. At ss the fit is 60% above the bench, which the held common mode below may explain in part, and at ff it is 5% below. The bandwidth that follows is in the note on the model bench cost.

One difference remains. The staircase holds its levels about vdd / 2, so the pump's pair sees a held common mode of 0.93 V, while on the running ring the held common mode near zero difference is 1.21 to 1.24 V at -40 degC and about 1.41 V at 105 degC (sample runs of the model bench at tt), and 1.31 V in the detector bench. The pump's charge per held volt may differ by some 10% between the two, which would cover most of what is left against the detector bench. Centring the staircase on the common mode that the sample run finds would close it, at the cost of running the pump after the sample run.

The fit now does so, and clocks its detectors through hasvel_refbuf. On the detector before its input attenuator that brought the fit to 0.0123 fC/ps at ss, and it rose to 0.0214 fC/ps at tt and 0.0363 fC/ps at ff, 15 to 21% above the detector bench at every corner (see the note on the model fit at the ring's held common mode).

benches/sspd.sp was not rerun. It reads the held slope and the charge per held volt from a free-running walk over +-0.5 V of held difference with kit buffers, which is the same approach, so its 0.0257 fC/ps is not explained here.
