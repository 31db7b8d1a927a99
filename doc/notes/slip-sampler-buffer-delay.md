# Tap flip-flops against the sampler buffers

The tap-sampling detector assumed that tap_early and tap_late rise 60 degrees either side of the edge the sampler takes. On the first ring runs at tt (N = 15, 754 MHz) they did not. tap_early rose 400 ps before the rising zero crossing of outp - outn and tap_late 44 ps after it while the sampler held, and 335 and 107 ps while it tracked, instead of about 222 ps either side. The ring's sampler buffers drive the sampler's switches and hold capacitors and lag stage 1 by 110 to 180 ps, while the tap buffers drive one flip-flop.

We delay both taps alike inside hasvel_slip, so the taps and the sampled edge line up again. The attempts at tt, N = 15:

| Tap delay | Lag trip | Lead trip |
|---|---|---|
| clkdlybuf4s15_1 and buf_1, about 180 ps | 67 to 73 ps | 285 to 302 ps |
| buf_1, about 60 ps | 101 to 126 ps | 235 to 258 ps |
| none | 201 ps | 204 ps |

The trips moved by only about 45 ps for 120 ps of delay, and their sum (about 360 ps) is less than the taps' spacing measured at a quiet moment (about 440 ps), because the sampling edge itself moves the sampler buffers' timing. With the buf_1 the lag trip fell to 87 ps at ss (N = 15), under the 90 ps floor, because a kit buffer slows
more at ss than the ring's buffers do. Taking the taps straight into the flip-flops centred the trips at tt
and kept both above 117 ps at every corner. The delay was therefore set from the measured trips, not from
the tap timing. It must be set again whenever the ring's sampler buffers or the sampler's load change. A tap buffer inside the ring with the sampler buffer's own load would follow the corners better. After the detector's attenuator the taps carry a 25 fF MIM each (see the note on the slip trips after the detector's attenuator).
