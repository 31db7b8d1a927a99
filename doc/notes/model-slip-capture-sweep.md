# Slip capture sweep of the model's pump deck

The pump deck finds the slip flip-flops' capture instant from one tap edge a cycle, each at a different offset from the sampling edge, driven by a kit buf_2 into both slip inputs. The capture lies between the last tap that was caught high and the first that was caught low, in the time at which the tap node crosses mid-supply.

## Failure

With 25 fF MIMs on each slip input, the model bench stopped at ss with "the slip flip-flops do not switch once over the tap offsets": every tap was caught low (run /work/runs/h2-fit/model_ss_failed, schematic). The buf_2 drives both inputs, so the tap node now lags its source by about 420 ps instead of 150 ps, and the sweep, placed in the source's time, fell entirely after the capture. The capture itself stayed near -140 ps from the sampling edge in the tap node's time.

## Fix

The sweep is now 24 steps of 32 ps from 800 ps to 64 ps ahead of the sampling edge in the source's time, which covers the capture with either input load. The capture is read to half a step, 16 ps, where it was 8 ps. The slip trips the model takes from it lie 210 to 300 ps from the sampled crossing at N = 12 to 15.

## Still open

The model's slip trips add the capture to the ring's tap lead, which the ring deck (benches/model_ring.sp) measures on stand-in tap loads without the slip inputs' MIMs, so with the new inputs the tap lead is taken on a lighter load than the IP's.
