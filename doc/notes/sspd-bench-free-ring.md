# Phase sweep against the buffered ring

With the sampler behind the ring's own buffers the ring no longer pulls towards the detector's zero, so a forced control voltage left it about 2 MHz off and the phase walked 400 to 600 ps a reference cycle. Setting the control to the tenth of a millivolt is not practical at every corner, so the bench now runs the ring alone for 62 ns first, takes its period from the divider tap and gives the sampling phases a period of 14 ring periods plus a few ps. The period is read on the divider tap because the sampler's buffer outputs pick up extra crossings when the hold capacitors reconnect. The runs' length follows the period, since a fixed 303 ns held too few reference cycles for the slower ring at ss.

The crossing at the sampler's inputs is also moved by the sampler itself. The switches' turn-off stalls the input difference for about 15 ps before the sampling edge, and the dummy, which connects some 15 ps after it with a charge from the start of the hold, steepens the edge there. Crossings read at the sampling edge bunched near +17 ps whatever the reference period, so the bench reads the crossing one ring period later and takes the period back.

The ring's frequency still moves by a few tenths of a percent over a run (10-period windows between 706.8 and 707.6 MHz at tt), so the phase path is curved rather than an even walk. The start is placed so that most cycles lie in the linear range, and fit_cycles below 6 flags a sweep that misses it.

At ss and ff the sweep does not yet fit. The control is forced at one value, so band 6 runs at 549 MHz at ss and 920 MHz at ff, the phase there walks 15 to 20 ps a cycle or stays outside the linear range, and the runs end with fit_cycles of 3 and 0. The control (or the band) and the start phase must be set for each corner.

Without the dummy sampler the buffer outputs carry less load while the sampler holds and cross earlier, so a crossing one period after the sampling edge read the static error as −79 ps against −10 ps (schematic, tt). The bench now reads the crossing one ring period before the sampling edge, while the sampler still tracks, and adds the period back.
