# Charge gain for a 1.7 MHz loop

The main loop has no divider, so its gain is referred to the output phase. A charge gain Kq per ps of phase gives an average pump current Kq·f_ref per ps, and with the phase in radians of the output the open-loop gain is

L(s) = Kq·f_ref·K_vco/f_out · Z(s)/s · exp(−sτ)

with Z(s) = (1 + sRC1) / (s(C1 + C2)(1 + sRC1C2/(C1 + C2))). The pump conducts from about 1.9 to 10.3 ns after the sample, so we take τ as the middle of that window, 6.1 ns. The closed-loop response is L/(1 + L).

We used R = 25 kOhm, C1 = 40 pF, C2 = 1.2 pF, f_ref = 50 MHz, f_out = 700 MHz and the ring's K_vco of 163 MHz/V (ring bench at tt, band 6, 702 MHz at 0.9 V, buffered sampler outputs). The high-frequency loop gain is Kq·f_ref·K_vco·R/f_out, which at the old 0.0394 fC/ps is 1.16·10^7 rad/s, a crossover near 1.8 MHz before the delay. Solving numerically on a log grid:

| Kq at N = 14 | −3 dB bandwidth | Peaking | Crossover |
|---|---|---|---|
| 0.0394 fC/ps | 2.78 MHz | 0.69 dB | 1.70 MHz |
| 0.0256 fC/ps | 1.70 MHz | 0.92 dB | 1.14 MHz |
| 0.024 fC/ps | 1.58 MHz | 0.96 dB | 1.07 MHz |

The target is therefore 0.0256 fC/ps at N = 14, with the nsel steps scaling it as 14/N. The gain is cut in the output mirrors, so the degeneration resistor, which sets the nsel steps, is unchanged. After the ring gained its sampler buffers the pump measured 0.046 fC/ps on the ring (detector bench, schematic, tt), and the mirrors now divide by 78 (26 diode units against three output units in series), which gives 0.024 fC/ps at tt, 0.014 fC/ps at ss and 0.037 fC/ps at ff (detector bench, schematic, N = 14) and 0.0257 fC/ps at tt on benches/sspd.sp. The charge gain note says how that figure is measured. About 0.6 cycles of each cycle's charge arrive in the next two cycles, a delay that is not in the arithmetic above and must be carried into the loop model.
