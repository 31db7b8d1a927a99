# CI time

The sign-off run is bound by the loop bench at the typical corner, which runs its start point, the open-loop
run, the settling run and the ten transistor cycles one after the other, at most two ngspice runs at a time.
The other benches run beside it: vco at both temperature ends of three corners, kick, slip and pfd at three
corners, the detector bench nominal at three corners and 30 mismatch samples at tt, and the reset test.

| Run | What | CPU or wall time |
|---|---|---|
| `python3 benches/loop.py --corner tt`, settling run 60 cycles past the hand-over | loop bench alone | 3,059 s of CPU |
| `signoff sim signoff/hasvel.toml detector --corner tt` | 30 mismatch samples, eight at a time | about 4.5 minutes of one thread a sample, 35 minutes of wall time beside other runs |
| `python3 -m hasvel.bench benches/slip.sp` | slip bench, one corner | about 450 s of one thread at tt, over 20 minutes of wall time at ff beside the other benches |
| `python3 -m hasvel.bench benches/kick.sp` | kick bench, one corner | about 6 minutes of one thread |
| `python3 -m hasvel.bench benches/pfd.sp` | pfd bench, one corner | 72 to 83 s of one thread |
| `signoff sim signoff/hasvel.toml vco`, each corner and temperature | vco bench | about 1 to 3 minutes of one thread |

With the helper's PFD and pump and the output buffer on transistors, the settling run costs about 1.8 s of
one thread a nanosecond, as much as the whole transistor deck (`loop-settling-cpu.md`). The loop is
overdamped (its slow pole lies near 190 kHz), so the last part of the phase step decays with a time
constant of about 0.8 us and the settling run needs 80 reference cycles past the hand-over, not 60, before
its last 20 cycles stand still. That puts the loop bench at about 70 minutes of one thread, over the 45
minutes planned for it, and keeps the loop bench at ss and ff out of CI for now. In a full sign-off run the
loop bench started some 20 minutes after the others, once the detector's mismatch samples had left it a
slot, which the CI time must allow for.

The slip bench at ff was stopped by its 20-minute limit in a full sign-off run, because its calibration
steps through bands and its ring runs fastest there. Its limit is now 45 minutes and the kick bench's 30.

The wall time of each CI run is given in the closing note of the session that ran it, since this file is
committed before the run.
