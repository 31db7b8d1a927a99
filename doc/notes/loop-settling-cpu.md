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

## Cuts in the bench

The settling run pauses every five reference cycles from 40 cycles past the hand-over on (ngspice's
`stop when` and `resume`), and the bench's settled test reads the phase errors and the zero node so far. The
run ends once the last 20 cycles stay within 5 ps peak to peak and the zero node's step over them, held as a
frequency for another 20 cycles, would move the phase by 5 ps at most. Otherwise it goes on to 50 cycles past
the hand-over, the design review's finding 22. The window is the one the lock rows judge, at half their
10 ps, so a run that stops early would pass them. The zero node guards against the turning point of an
undershoot, where 20 cycles hold within 5 ps while the pump still charges C1 and the loop is still 10 to 70 ps
from its static point (at 60 cycles at tt and 64 at ff in earlier sign-off runs). The test used to span
40 cycles for the same reason, which no run could meet before 45 cycles past the hand-over. The run ends at
the instant of a reference cycle at which the transistor deck starts, so that it can leave the detector's
state there.

The other cuts are in the short runs:

- The band search reads each band from 15 to 40 ns of a 40 ns run, since bands lie some 6 % apart. The three
  runs around the operating point keep 80 ns.
- The open-loop run saves no more than it reads.
- With two threads the transistor probe runs beside the open-loop run, and the model's fit beside the
  settling run.

Run costs, one thread each, from the whole sign-off run (`.ci/run`, eight cores shared by every bench) and
from `python3 benches/loop.py --corner X --jobs 1` with three loop corners and three other jobs' runs on
the eight cores (load average 7 to 8). Both are schematic apart from the fitted ring and divider.

| Run | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| start point | 203 s | 92 s | 233 s | 98 s | 266 s | 98 s |
| open loop, 207 ns | 328 s | 363 s | 254 s | 301 s | 322 s | 415 s |
| settling run, 80 cycles | 2,113 s | 2,262 s | 1,512 s | 1,800 s | 2,481 s | 2,544 s |
| its accepted steps | 105,300 | 106,377 | 95,300 | 96,189 | 115,700 | 115,651 |

The ten transistor cycles now take a start-point run of the ring at the settled vctrl (18 to 21 s), a
second probe from the snapshot (92 to 168 s) and the run itself (348 to 419 s), and the model's fit at the
corner adds 356 to 671 s. With one thread the whole bench thus costs about 3,750 s at tt, 3,080 s at ss and
4,400 s at ff on the loaded machine, and with two threads the fit moves beside the settling run.

The settling run takes the same steps as before, and the CPU time of a step rose by 5 to 20 % on the loaded
machine. None of the three corners held 40 cycles within 5 ps before the 80th cycle (at tt the phase error
still rose from -34.1 to -31.5 ps over the last ten cycles), so no settling run ended early and the settled test
saves nothing on the loop as it now stands. The loop bench at tt thus still needs about 45 minutes of one
thread before the model's fit, against the 40 minutes aimed at, and ff about 55 minutes. Only a loop that
settles within some 50 cycles of the hand-over brings the corners under 40 minutes.
