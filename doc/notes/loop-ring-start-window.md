# Loop: fitted ring read before the transistor ring had settled

The start-point runs read the transistor ring's frequency from 15 to 40 ns after its start, and the fitted
ring of the settling run took its law from them. The ring was still speeding up then. At tt, band 6 and
vctrl = 0.9048 V, a 120 ns run of the start-point deck (schematic ring with the loop's loads) gave:

| Window after the start | Frequency |
|---|---|
| 15 to 40 ns | 700.57 MHz |
| 40 to 80 ns | 701.32 MHz |
| 80 to 120 ns | 701.39 MHz |

Clocking the sampler from the reference instead of holding it in track moved these by less than 0.01 %, and
loading the slip taps with hasvel_slip by less than that. The fitted ring was therefore 0.12 % slow, so the
settling run locked with vctrl about 5 mV high. The ten transistor cycles then started from that state with the
transistor ring at 701.6 MHz, and the phase error walked by -47 ps a cycle, from -37 to -476 ps, far outside
the detector's linear range. With the detector as it now stands, 5 of the 9 judged cycles then had the wrong
sign (loop bench at tt, settling run 60 cycles, fitted ring and divider, other blocks schematic). An earlier
60-cycle run of the same bench with the previous detector showed the same walk, from -52 to -466 ps, with
no wrong sign.

The start-point runs now last 80 ns and read the ring from 40 ns on, where it lies within 0.01 % of its
value at 120 ns. This adds about 75 s of one thread to the start point. In the next run at tt the settling run
locked 4.7 mV lower, and the transistor ring ran at 704.1 MHz over its first 20 periods and 700.9 MHz after
that, so the walk fell to about -30 ps a cycle. The rest comes from the transistor ring's own start in the
ten-cycle run, which the probe places but does not settle.
