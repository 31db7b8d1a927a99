# Block benches too long for the model

The model bench was first meant to run the block benches as they are and read their figures. At tt, one thread each, they took far longer than the 5 minutes a corner that the model is allowed:

| Bench | CPU time at tt |
|---|---|
| benches/sspd.sp (charge gain at each nsel) | 413 s |
| benches/kick.sp (kick and pull) | 393 s |
| benches/pfd.sp (dead zones) | 92 s |
| benches/div.sp (count up to 6 GHz) | stopped after 368 s |
| benches/ring.sp (one band table) | stopped after 200 s |

The cost comes from the ring running under every measurement and from bisections that each restart a transient.

## Fix

The fit (hasvel/fit.py) runs short decks of its own on the same cells and takes only kick.sp as it is:

- The ring runs alone with its sampler, divider and output loads, one band a run, 8 periods a control voltage (about 2.5 s a point). The band search's bisection at 0.9 V picks the bands, and only those are swept over the control range.
- The pump is measured without the ring. Four detectors, one for each nsel, sample a staircase of held differential levels, so that the charge against the held input, its saturation and the share that arrives in later cycles come from one 480 ns run. A fifth detector samples a ring-like edge at a different offset each cycle and gives the phase at which the held difference is zero. The charge against phase error is then the ring's own differential waveform, taken from the ring run at the operating point, through that sampling offset and the pump curve.
- The slip flip-flops sample one tap edge at a different offset each cycle, which gives their capture instant. The trip phases follow from the taps' offsets to the ring's crossing in the same ring run.
- The dead zones come from six PFD cycles at fixed lags, the helper currents from two operating points, the divider's count from one run for each of nine clock frequencies with the four moduli side by side, and R, C1 and C2 from the filter's admittance at 1 kHz and 50 MHz.

kick.sp still sets the model bench's wall time, because it runs on the second thread beside everything else.

## Hazards met on the way

- A divided-edge count over a window that is not a whole number of divided periods is off by one edge in three, which read as a miscount at every frequency. The window is now exactly three divided periods.
- The dividers first shared the PFD's deck and ran at 1 GHz through its 140 ns transient, which took over 10 minutes. They have their own deck.
- The pump's answer to a held step overshoots. At tt, 0.44 of a sample's charge arrives in its own cycle, 0.74 in the next and -0.18 in the one after. A level read on its second cycle still carries the tail of the level before, which made the charge curve lopsided by 30%. Each level's steady charge is now solved from every cycle of the staircase with the measured shares, and the model delivers each sample's charge over three cycles with the same shares.
- At ss the bias cells take some 40 ns to start, and the pump run first read its zero level from those cycles. The zero level came out 0.23 fC high, which doubled the slope between it and the 0.1 V level and gave 0.037 fC/ps of charge gain for about 0.019. The run now holds zero for three cycles that are left out and holds it again at the end. Even then the pump's slow tail at ss leaves the zero level 0.1 fC off between two large levels, so zero takes the mean of the three smallest levels, which keeps the slope through it from the +-0.1 V levels.
- The kit buffers move the sampling edge by some 250 ps between corners, which put the held zero and the slip flip-flops' capture outside the first offset sweeps at ss. Both sweeps now span about 280 ps.
- The held difference of the ring-like edge scatters by about 0.1 V from cycle to cycle, so its zero is taken from a line through the samples within 0.5 V of zero.
