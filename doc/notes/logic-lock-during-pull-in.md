# Lock declared during the detector's pull-in at N = 13

In the logic bench around the model fitted at tt (schematic block benches, 27 degC), every N locks, but at N = 13 the lock is lost again about 35 cycles after the C code reads it. The helper hands over with the ring 640 ps (0.42 of a period) from the detector's null. The detector pulls the error through zero and on to about -210 ps. The lock count of 64 quiet cycles ends at -124 ps, while the error is still growing, because the fitted slip trips at N = 13 are +287 ps and -223 ps (about 0.19 of a period, not T/12). The error then passes -223 ps, phase_lo asserts and loss_of_lock is set. With relock set the helper runs alone again.

The logic does what the plan asks of it here, so the RTL is left as it is. The cause is in the loop. The trips sit far from T/12, so a lock count of 64 cycles lets through an error that is still slewing, and the pull-in from close to half a period overshoots by a third. The check stays in the bench as a listed miss ("N 13 holds 650 MHz") until the trips and the pull-in are mended.
