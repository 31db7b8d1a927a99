# Detector bench on held phase levels

The detector bench finds the ring's band and tuning gain, runs the whole deck once with the sampler tracking to read the ring's edges, and then runs one deck for each end of the control range. In that run the reference holds the ring's phase 12 ps above the expected zero for three cycles and 12 ps below it for three. Only the third cycle of each level is read, because about 0.6 cycles of a cycle's charge arrive in the next two. The zero and the charge gain follow from the two settled points. A zero outside the two levels starts a further run centred on it, because the pump compresses beyond some 20 ps and a line through two points on one side misplaces the zero.

The reference is a pwl source, so each edge is placed on the ring's predicted edge less the target phase. Every level run starts the ring alike, from the calibration's state 12 ns before the end of its warm-up (see the note on the bench's cost), and the first sampling cycle moves the ring's phase once (by some 8 ps at tt) while the ring still drifts by a few ps a cycle. Each run fits that offset and drift against the targets, and the next run places its edges with them. The first run of a sample places its levels without them, so they land some 33 ps apart instead of 24 at tt.

The third cycle of a level has not quite settled. Its charge still moved by 0.04 to 0.19 fC from the second cycle over the 30 mismatch samples at tt, part of it from the ring's own drift, so one zero carries an uncertainty of a few ps (0.1 fC is about 6 ps at tt, at 0.0175 fC/ps).

## Cost

One sample cost about 125 s of one thread at tt, against about 5 minutes for the swept bench: four 12 ns band trials, an 80 ns gain run, a 47 ns calibration and one 166 ns run for each end (signoff sim at tt with 30 samples and two at a time, 3888 s of CPU for the nominal run and 30 samples, 34 minutes of wall time). With two band trials and level runs of 133 ns that start from the calibration's state, a sample now has 17.5% fewer time points and takes about 19% less CPU (see the note on the bench's cost). The 10 s that the architecture's budget table allows is not reachable with the transistor ring, whose start alone takes some 40 ns of simulation. The band trials and the gain run are repeated in every mismatch sample, because the ring's mismatch moves its control voltage by up to 0.19 V and its band by one step, and the bench shares no results.
