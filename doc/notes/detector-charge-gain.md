# Charge gain of the detector and pump

The loop sees the charge that the pump delivers per reference cycle while the phase stays at its operating point, including the part that arrives one or two cycles late. The charge gain is the slope of that settled charge against the phase at the static error, and both benches meant this.

The two figures disagreed for two reasons.

- The 0.0238 fC/ps of benches/sspd.sp at N = 14 was measured before the ring had its sampler buffers, with a held slope of 11.2 mV/ps. On the buffered ring the same bench gives 0.0429 fC/ps at N = 14, with 22.8 mV of held voltage per ps and 1.89 fC per held volt, and 0.0499, 0.0462 and 0.0402 fC/ps at N = 12, 13 and 15 (benches/sspd.sp, schematic, tt, the first cell).
- The detector bench's 0.034 fC/ps was the chord between the two cycles of a sweep that bracket the zero. These sat 25 to 35 ps apart, and each still carried 0.6 to 0.7 cycles of charge from a phase 30 ps away, on the part of the curve where the pump compresses. The measurement was about 25% low.

The detector bench now holds the phase at two levels 24 ps apart for three cycles each and reads the third cycle of each level, which has settled to within 0.03 fC. On the first cell it gave 0.046 fC/ps (schematic, tt). The fit of benches/sspd.sp spans ±0.5 V of held voltage, about ±22 ps, and reads 7% lower because the pump already compresses there.

The pump was therefore 1.8 times the 0.0256 fC/ps that the note on the charge gain for a 1.7 MHz loop sets, which puts the loop near 3 MHz. The output mirrors now divide by 78 instead of 33 (26 diode units against three output units in series). At N = 14 with the filter held at 0.55 V the detector bench gives 0.024 fC/ps at tt, 0.014 fC/ps at ss and 0.037 fC/ps at ff (signoff sim, schematic), and 0.017 to 0.029 fC/ps over the 30 mismatch samples at tt. The figure is a chord between two levels that lie 18 to 33 ps apart, so it moves by some 10% with where they land. benches/sspd.sp gives 0.0302, 0.0278, 0.0257 and 0.0239 fC/ps at N = 12, 13, 14 and 15, within 0.8% of 14/N (schematic, tt). The pump's gm falls with the high resistor corner while the filter's R rises, so the loop gain spreads less than the charge gain, but 0.014 to 0.037 fC/ps is a spread of 2.7 that the model bench must check against its window.

We first lengthened the output stacks to seven units (division by 77). At 57 nA their channels are so slow that one level's charge was still rising well into the next level, and the detector bench found a charge that did not rise with the phase at tt.
