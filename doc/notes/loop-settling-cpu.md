# Loop: CPU time of the settling run

The settling deck keeps every block but the ring and the divider on transistors, so it costs about as much
per nanosecond as the whole transistor deck. We profiled it on the closed run of a 100-cycle sign-off run at tt
(fitted ring and divider, other blocks schematic), stopped after 140 ns, with `rusage all`.

| Run, first 140 ns at tt | CPU | Accepted steps | Rejected steps |
|---|---|---|---|
| as committed (trap, 25 ps largest step, Sparse 1.3) | 263 s | 8,315 | 2,230 |
| largest step 50 ps | 262 s | 7,511 | 2,937 |
| clkbuf_16 output load removed | 257 s | 8,367 | 2,277 |
| KLU | 182 s | 8,301 | 2,228 |

The mean accepted step is 16.8 ps, or 85 steps a ring period, and each step takes about five Newton iterations
counting the rejected ones. Most steps are set by the truncation error of the transistor blocks that follow the
ring all through the cycle (sampler, slip flip-flops, output buffer), so a longer largest step only trades
accepted steps for rejected ones. Edges at about 0.15 and 0.7 of a ring period after the rising crossing add
about a fifth more steps. Over the first 300 ns, trtol = 20 did not help (584 s) and
reltol = 2e-3 saved 27 % (413 s against about 560 s) but moved the sampled phase error by up to 2.7 ps
before the hand-over, so we left the tolerances alone.

KLU gives the same steps as Sparse 1.3 and the phase errors of the first seven cycles agree within 0.75 ps,
which is the spread we also see between runs that differ only in their breakpoints. The start-point and
settling decks now use KLU, and the transistor deck stays on Sparse 1.3 (see the note on the operating point
under KLU). The bench also releases reset 5 ns after the first reference edge rather than 25 ns, which takes one
reference cycle out of both the open-loop run and the time before the hand-over, and it prints the CPU time,
mean step and iterations a step of each run.
