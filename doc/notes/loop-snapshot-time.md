# Loop: snapshot time past the end of the settling run

In the first whole sign-off run with the carried-over detector state, the loop bench at ss stopped after its
settling run. The snapshot script read every node with `meas tran ... find v(node) at=$&snap`, where snap was
the run's stop time, 1.78776625586 us. ngspice writes a vector out through `$&` with six significant digits,
so the measure asked for 1.78777 us, about 4 ps past the last time point, and every node's measure failed
with "out of interval". At tt and ff the stop time rounded down and the same script worked.

The snapshot now takes each node's last time point (`v(node)[length(time) - 1]`), which is the end of the run
or the pause at which the settled test stopped it, and prints that time as snapshot_time. No time passes
through `$&` on its way into a measure.

| Run | Figure |
|---|---|
| `signoff run signoff/hasvel.toml`, loop bench at ss, before the fix | every snapshot measure failed, bench stopped |
| `signoff sim signoff/hasvel.toml loop --corner ss`, after the fix | bench ran to the end: wander 40.9 ps, static error -26.9 ps, 0 of 10 wrong signs, model_error_pct 14.6 |
