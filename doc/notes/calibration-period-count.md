# False slips from an edge-based period count

The first runs of the logic bench around the model reported a slip in the 200 locked cycles after a clean lock, with the phase error never above 16 ps. The model counts the ring periods of a cycle between the two sampling edges (the whole periods of the ring's phase advance). A locked loop whose error crosses zero, which the first trim step after lock makes it do, moves a crossing across the sampling edge and gives N + 1 and N - 1 in turn. The same count misses a real slip through half a period, where the nearest crossing changes but the edge count does not.

The project defines a slip on the count between the crossings nearest two sampling edges (as the loop bench's measurement does). The benches convert the model's count to that one with hasvel.calibration.crossing_periods, which adds one when the error at the later edge is a lag and takes one away when the error at the earlier edge is. The error at the start of each loop the bench builds is the one it builds the loop with. The model's own count is left as it is, so the conversion must be removed if the model changes to nearest crossings.
