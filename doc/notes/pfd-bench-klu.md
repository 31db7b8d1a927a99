# PFD bench on KLU, bisection runs stopped at 46 ns

The pfd bench now runs on KLU, and each of its eight bisection runs stops at 46 ns instead of 50 ns. The dn
cycle's pulse ends just after the reference edge at 42 ns, and the pulse and the latch are all that the
bisection reads, so the time points up to 46 ns and every figure are the same as before. The bisection drops 32 of the bench's 535 ns.

KLU took the same 6,921 time points and 22,339 Newton iterations as Sparse 1.3 over the bench's first run
(135 ns at tt), and halved the solver's part of it (factor and solve 13.5 s against 6.9 s). Loading the devices
is about 80% of the CPU, so the solver can give back no more than that.

| Corner | Figures against the run before | CPU of one thread, before | after |
|---|---|---|---|
| tt | every printed figure the same (dead_zone_ns 1.71328) | 158 s | 132 s, and 189 s again |
| ss | every printed figure the same (dead_zone_ns 1.62734) | 151 s | 224 s |
| ff | every printed figure the same as the last whole sign-off run (dead_zone_ns 1.25234) | | 123 s |

Every run is on the schematic, `python3 -m hasvel.bench DECK --corner X`, beside three to twelve other
simulations on the eight cores. The CPU time of one deck swung by up to 45% between runs, which hides a cut of
about a tenth, so the solver times and time points above are the measure.
