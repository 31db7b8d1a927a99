# Ring fit stopping on a slow band

The calibration bench's fit at ss stopped in the every-band sweep at -40 degC: "meas tran last when diff=0 rise=12 failed" in band 11. The fit ran each band for a fixed window sized from a 700 MHz guess (8 ns of settling and 11 periods of 1.43 ns, 27.6 ns in all) and read the frequency between rising crossings 4 and 12. Band 11 at ss and -40 degC runs at 373 MHz (model ring deck run alone, schematic), so only 10 rising crossings fell inside the window. The ring oscillated normally. The same window held band 10 (384 MHz) with one crossing to spare, so every band below about 380 MHz would have stopped the fit.

## Fix

The ring deck (benches/model_ring.sp) now writes its differential output, and the fit counts the crossings itself:

- Each run's window comes from a guess of the band's frequency: the band's own earlier points, or the nearest band already measured at that temperature scaled by 1.08 a band, or the same band at another temperature.
- The frequency is read over 4 whole periods after 8 ns of settling.
- A run with too few crossings is repeated with a window sized from the periods it did see, or twice as long if it saw fewer than two, at most twice. A band that still gives too few crossings stops the fit with a message that it does not oscillate or runs below the frequency the last window could hold. No band is skipped.

The calibration's fit at ss (fit.measure_all at ss with temperatures -40, 27 and 105 degC and every band, as model.fit runs it, schematic) now runs to the end, with 101 ring runs and 617 s of CPU. Bands 11 to 15 at -40 degC run at 362, 344, 325, 310 and 295 MHz at 0.9 V.
