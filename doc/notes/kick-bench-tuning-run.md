# Kick bench: the last tuning run is the main run

The kick bench tunes its three rings to 700 MHz within 1e-4 in short runs and then starts the 170 ns main
run from time zero. At tt it ran three transients: the 55 ns run at band 6, one secant run of 43 ns that met
1e-4, and the main run, whose first 40 ns repeat that secant run exactly.

The control voltage runs are now the main run itself, paused at 39.5 ns with ngspice's `stop when`. That is
before the earliest reference edge that the placement can ask for (39.9 ns), and after the 27th rising
crossing of the twin, where the frequency is read (about 38 ns at 700 MHz, and 39 ns for a ring 3% slow). A
run that misses 1e-4 is dropped and the next `tran` starts afresh. The run that meets it places the sampling
edges and resumes to 170 ns. The placement no longer reads the twin's crossing after the lag copy's sampling
edge in the same run. It carries the twin's last read crossing on at the period just read, and takes the
delay from a reference edge to the lag copy's sampling edge from the first run, whose reference also rises at
40 ns. The run at another band, when the first run asks for one, still stops at 43 ns without a pause,
because its ring can be 3.75% off 700 MHz and its 27th crossing can then fall after 39.5 ns.

The deck also runs on KLU, which took the same time points as Sparse 1.3 on the detector bench's decks at
about a quarter less CPU.

## Runs

Every run is on the schematic, `python3 -m hasvel.bench benches/kick.sp --corner X`, with six to nine other
simulations on the eight cores. The tt pair ran back to back. The ss and ff runs after the change use the
cells of commit 520b492 (`SIGNOFF_NETLIST`), the cells of the earlier runs, and are set against the figures
in the note on the kick bench.

| Corner | Run | CPU of one thread | band | ring_control_v | error_lag_ps | error_lead_ps | kick_mrad | pull_fraction | kick_ps | pull_signed_fraction |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 433 s | 6 | 0.893754 | 68.97 | -87.59 | 0.185 | 1.1e-4 | -0.042 | 1.1e-4 |
| tt | after | 308 s | 6 | 0.893754 | 69.21 | -87.29 | 0.145 | 1.3e-5 | -0.033 | -1.3e-5 |
| ss | before (note on the kick bench) | 354 s | | | | | 0.106 | 1.1e-4 | -0.024 | 1.1e-4 |
| ss | after | 414 s | 3 | 0.80267 | 88.65 | -54.64 | 0.100 | 1.3e-4 | -0.023 | 1.3e-4 |
| ff | before (note on the kick bench) | 437 s | | | | | 0.091 | 1.1e-4 | -0.021 | -1.1e-4 |
| ff | after | 580 s | 10 | 0.758605 | 63.22 | -105.36 | 0.095 | 1.2e-4 | -0.022 | -1.2e-4 |

At tt the band and control voltage are those of the old bench, because the tuning runs are unchanged up to
their pause. The carried crossing placed the first sampling edge 0.5 ps from where the measured one put it at tt,
which moved both phase errors by 0.2 to 0.3 ps. The kicks and pulls moved by less than the 0.1 ps that a
measured time resolves over five cycles (0.1 mrad and 3e-4 of pull), some 100 and 400 times below the limits
of 20 mrad and 0.05, and at ss and ff they agree with the old figures within the same resolution. The CPU
times of runs made at different times swing by up to 50% on the loaded machine (the ss and ff runs after the
change ran with a load average of 8 to 9.5), so only the tt pair compares, and it shows 29% less CPU.
