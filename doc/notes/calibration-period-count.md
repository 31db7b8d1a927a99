# False slips from an edge-based period count

The first runs of the logic bench around the model reported a slip in the 200 locked cycles after a clean lock, with the phase error never above 16 ps. The model then counted the ring periods of a cycle between the two sampling edges (the whole periods of the ring's phase advance). A locked loop whose error crosses zero, which the first trim step after lock makes it do, moves a crossing across the sampling edge and gives N + 1 and N - 1 in turn. The same count misses a real slip through half a period, where the nearest crossing changes but the edge count does not.

The project defines a slip on the count between the rising crossings nearest two sampling edges (as the loop bench's measurement does). The benches first converted the model's count with a helper in hasvel/calibration.py that added one when the error at the later edge was a lag and took one away when the error at the earlier edge was.

## Fix

The model now counts the periods between the nearest crossings itself, as the difference of the ring's phase at the two sampling edges, each rounded to its nearest crossing. The kick is applied after the sample, so the earlier crossing is taken before it. The conversion and its callers in the logic and calibration benches are removed. tests/test_model.py holds the known answers (an error crossing zero in both directions counts N, a lag or lead through half a period counts N - 1 or N + 1) and a free ring that gains or loses exactly one period in ten cycles, counted once.

The new count was compared with the old edge count plus the conversion over 54,000 cycles of the model alone, on the parameters of the sign-off model fits at tt, ss and ff, with the helper off and the detector, preset, trim and temperature changing. Every count agreed.
