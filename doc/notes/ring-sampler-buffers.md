# Sampler buffers on stage 1

The sampler kicked and pulled the ring while its switches sat on the stage-1 nodes, so outp and outn are now buffered copies of stage 1 (nodes a1 and b1). Each buffer is two inverters. The first has the same input as a tap (1/2 um at minimum length), so every stage node carries one equal buffer input. The second drives the sampler's main and dummy switches and sets the edge that the detector sees.

## Buffer edge

Our first buffer used 1/2 um in both inverters. Into the sampler's load it gave a differential slope of only 5.9 mV/ps at the crossing of outp - outn, and outp lagged a1 so far that tap_early rose 109 degrees before outp and tap_late 11 degrees after it. A second inverter of 2/4 um gives 11.3 mV/ps, which stays linear over about 100 ps either side of the crossing, and moves the taps to -93 and +27 degrees. The buffer still lags the taps by about 33 degrees (130 ps at 700 MHz), because its output ramps into roughly 80 fF while a tap drives only its wire, so the slip taps are no longer symmetric about the sampled edge.

## Band plan

With the sampler gone from stage 1 the ring ran 27% faster in band 0 (1371 to 1609 MHz against 1082 to 1273 MHz) and 10% faster in band 15, so the plan widened to 3.8:1. A fixed MIM capacitor on every stage node restores it. 38 fF was too much (band 0 at 980 to 1152 MHz), and 20 fF left band 6 at 734 MHz at vctrl 0.9 V. 29 fF puts band 6 back at 702 MHz and gives 386 to 1248 MHz over the 16 bands at tt, with every span between 16.0 and 18.0% of f.

## Results at tt

From benches/ring.sp (schematic, tt, 1.8 V, 27 C), trim at mid code:

| Figure | Value |
|---|---|
| Band 0, vctrl 0.5 / 0.9 / 1.3 V | 1064 / 1154 / 1248 MHz, span 16.0% |
| Band 5 | 691 / 756 / 827 MHz, span 18.0% |
| Band 10 | 496 / 541 / 591 MHz, span 17.7% |
| Band 15 | 386 / 421 / 459 MHz, span 17.4% |
| Band 6 at 0.9 V | 702 MHz |
| K_vco at 0.9 V, band 6 | 23.2%/V, 163 MHz/V |
| Trim step, codes 63 and 65 | -0.50% and +0.46% |
| Trim range, codes 0 and 127 | -28.9% and +28.8% |
| Slope of outp - outn at its rising crossing | 11.3 mV/ps |
| Power of ring, taps, buffers and tuning bias | 4.40 mW |

The buffers cost about 0.5 mW over the 3.87 mW of the unbuffered ring.

The vco bench under signoff at tt gives fmin 386.9 MHz, fmax 1267.9 MHz and a least overlap of 44.3% at -40 C, and 385.2 MHz, 1219.6 MHz and 53.1% at 105 C.

## Kick

From benches/kick.sp (schematic), each with the band and control voltage that the deck tunes for 700 MHz:

| Corner | Band, vctrl | Ring | Slope of outp - outn | Kick | Pull |
|---|---|---|---|---|---|
| tt | 6, 0.894 V | 699.9 MHz | 11.7 mV/ps | 0.03 mrad | 8e-5 |
| ss | 3, 0.803 V | 699.6 MHz | 8.8 mV/ps | 0.14 mrad | 9e-5 |
| ff | 10, 0.759 V | 700.0 MHz | 15.3 mV/ps | below 0.06 mrad | below 2e-4 |

Every figure is at or below the bench's resolution, against limits of 20 mrad and 0.05 of the error a cycle.

The edge up to the sampling instant does not depend on the sampler's state (the lead copy's buffer delay matches the twin's within 0.02 ps at tt). In the 100 ps after the sampling edge it does, because the dummy closes onto outp with the voltage it held since the start of tracking. A crossing there comes 46 to 73 ps early over the three corners. This happens after the sample is taken and never reaches the ring.

The held difference is not linear over 100 ps. At tt it is 2.0 V at 62 ps of lag and 1.3 V at 86 ps of lead, two to three times the difference at outp - outn, so it reaches the rails within about 70 ps. The detector slope of 12.8 to 14 mV/ps in the architecture's Budgets table was measured with the unbuffered ring, whose edge was 6.5 mV/ps at outp - outn. A second inverter of 1/2 um (5.9 mV/ps) would keep that slope and range, at the cost of the tap skew described above.
