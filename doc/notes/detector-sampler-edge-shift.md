# Sampler moves the crossing it samples

With hasvel_ring driving the detector bench, the period of outp - outn that contains the sampling instant was about 48 ps short and the next one about 54 ps long, while every period of stage 1 inside the ring (a1 - b1) stayed within 0.3 ps of 1429.6 ps. The ring's sampler buffers keep the ring's phase clean, but the switches opening at the sampling edge load the buffer outputs and move the very crossing being sampled. Taking the phase from that crossing compressed the sweep (undisturbed phases of 97 to 161 ps read as 49 to 70 ps) and put the zero in the wrong place.

The bench now takes the phase from the line through the rising crossings in the 4.5 ns before each sampling edge, which is where the ring's own edge is. The kick is read on a1 - b1, from lines fitted on each side of the sampling edge and of the reconnection, and comes out near 1 mrad at tt.
