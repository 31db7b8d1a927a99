# Slip bench phase walk against the sampler's pull

The slip bench first placed each reference edge at a planned phase, computed from the ring's period in a short calibration run: fine steps of 12 ps through a window around each expected trip, and five cycles from -60 to +60 ps. The phases reached followed the plan only far from zero. Near it the sampler pulled the ring back towards its null by about 8 ps a cycle, so a planned jump of 114 ps gave 7 ps and the steps of 12 ps in the lag window gave 3 to 5 ps. The lag window never reached its trip. The pull is the sampler's kick on the ring through the sampler buffers, about 0.1 of the error a cycle at 70 ps.

We now walk at a constant reference period, N ring periods less 25 ps, which is the ring running 0.125% slow against the reference. That is more than the pull, so the phase crosses zero and both trips without stalling, at 10 to 35 ps a cycle. The trips are read to that step, and the bench fails when no unflagged cycle lies within two walks below a trip. The first edge is placed some 80 ps beyond the expected lead trip, and the run lasts long enough to pass the expected lag trip by as much at 0.8 of the nominal walk.

Two hazards of the control language cost runs. vector() gives 0, 1, 2 and so on, not zeros, so a PWL built from it held the reference at 1 V and up, and every such vector is now multiplied by zero. ngspice also crashed without a message after a vector kept in the constant plot had been handed to alter @vref[pwl] and was used again, so each run now hands alter a vector made new in the current plot.
