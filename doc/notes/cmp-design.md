# Comparator

hasvel_cmp is a StrongARM latch with an nfet_01v8_lvt input pair (W = 10 um, L = 0.5 um), a clocked NMOS tail and PMOS resets on the latch nodes and on the pair's drains. Each latch node drives two small inverters, and those drive a NAND SR latch, so out holds its value while clk is low and the SR latch's state-dependent load stays off the latch nodes. out rises when inp > inn at the rise of clk.

The low-threshold pair keeps the comparator working at 0.55 V common mode at tt, where a regular-threshold pair did not finish within the 10 ns evaluation; at ss, -40 °C and 1.71 V it does not resolve near 0.5 V common mode. The pair's area sets the offset. By the kit's matching constants (5.456 mV um for nfet_01v8_lvt, 3.356 mV um for nfet_01v8), the pair gives 3.45 mV sigma. The latch NMOS (W = 2 um, L = 0.15 um) give 8.7 mV sigma, which a 20 mV gate shift in simulation showed to reach the input scaled by 0.025, 0.125 and 0.275 at 0.55, 0.9 and 1.3 V common mode. The latch PMOS and the resets reach it scaled by under 0.03. The Pelgrom estimate is therefore 3.5, 3.6 and 4.2 mV sigma at those common modes.

The comparator's inputs pull about 14 fC out of their sources at the clock's rise (at 0.9 V) and return it at the fall. Sources with a long time constant should see equal capacitance on both inputs, or the shifted filter node moves the threshold.

## Results

The comparator bench at tt, 27 °C (schematic) clocks four comparators at 50 MHz from a clkbuf_4, with inp stepping ±5 mV about the common mode through 2 kOhm and 0.46 pF per input, and each output loaded by a dfxtp_1 and 20 fF. Twelve more comparators with the kit's mismatch switched on see one ramp of 1 mV a cycle at 0.9 V.

| Figure | Value |
|---|---|
| Wrong decisions at ±5 mV, 0.55 to 1.3 V | 0 of 16 |
| Decision time, clk to out at vdd/2, ±5 mV, 0.55 / 0.75 / 0.9 / 1.3 V | 1804 / 576 / 479 / 447 ps |
| Kickback at 0.9 V on 2 kOhm and 0.46 pF, common and differential | 31.4 mV (14.4 fC) and 3.8 mV |
| Supply power at 50 MHz, 0.55 / 0.9 / 1.3 V | 11.5 / 14.0 / 17.1 uW |
| Offset over 12 mismatch samples at 0.9 V, mean and sigma | 0.70 mV and 4.19 mV |

The decision takes longer than 1 ns only at 0.55 V, which the window uses for the low end of the control range, where the comparator has the whole 10 ns high phase. Decks that simulate this comparator must use time steps of 20 ps or less (see the note on time steps).
