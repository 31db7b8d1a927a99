# Model cycle too slow for the ramp at every N

One Loop.cycle took 0.75 to 0.85 ms, measured over 5,000 cycles in lock at N = 14 (band 7, temperature moving 0.001 degC a cycle) on the parameters of the sign-off model fit at tt. Every call to ring() fitted a parabola with np.polyfit for each of the two measured temperatures, searched the ring table for its rows, and converted the detector and trim tables to arrays for np.interp. The calibration bench's cocotb part then cost about 530 s of one thread with one ramp, so a ramp at every N did not fit in its budget.

## Fix

The model builds its lookup tables once per parameter set, keyed on the object itself (hashing the frozen parameters costs more than a cycle). Each measured ring row keeps the Lagrange weights of its three-point windows, so a value and slope is a window search and a few products. A band measured at one voltage keeps its scale, and an unmeasured band keeps its two neighbours and its share. The detector rows, the trim table and the trim filter's decay are held as plain lists and numbers, and one-point interpolation is done without numpy.

The same 5,000 cycles now take 0.06 to 0.08 ms each. The new tables were compared with the old code at 30,000 random points on the tt, ss and ff parameters of the sign-off fits (largest relative difference 5.5e-12), and whole cycles with the helper off were compared over 54,000 cycles (largest difference 6e-12 of a period in phase error, 1e-13 in vctrl). That comparison was made before the detector's null was held as a delay (see the calibration notes on N = 12), which changes the results on purpose away from 700 MHz.

The same cycles took 0.07 to 0.08 ms after the divider's edges were placed on the ring's crossings (see the notes on the divider), which adds one to three filter runs in a cycle where the helper pumps.

With a 500,000-cycle ramp at every N, the calibration bench (model fitted at each corner with ring tables at -40, 27 and 105 degC, one thread) cost:

| Corner | Whole bench | Fit | Cocotb part |
|---|---|---|---|
| tt | 998 s | 618 s | 380 s |
| ff | 1,380 s | 892 s | 488 s |
| ss | 968 s | 703 s | 265 s |

Before, with the ramp at N = 15 only, it cost 1,382 s at tt (fit 850 s) and 1,971 s at ff (fit 1,314 s). The ss cocotb part is shorter because the cold start at N = 13 from -40 degC timed out, so its ramp was not run.
