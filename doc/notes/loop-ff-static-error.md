# Loop: static error at ff

At ff the settling run with the detector as it now stands undershoots from its 200 ps start to -92.8 ps about
45 cycles after the hand-over and turns back only slowly, so the last 20 of 60 cycles give a wander of 8.4 ps
and a mean of -90.7 ps, against the 40 ps row (loop bench at ff, fitted ring and divider, other blocks
schematic). An earlier run of the bench at ff with the previous detector (fitted ring read from 15 ns on, no shunt)
settled to a wander of 4.7 ps and a mean of -22.7 ps, with no slip in either run.

Nothing in the bench moves a static error by 70 ps, and apart from the detector the two runs differ only
in the start-point window and the shunt, which moved the tt result by under 5 ps. The detector's null at ff must be measured on
the detector bench, which drives it from the ring at that corner, before the loop is run there again. Only one
run was made with this detector at ff, so no further attempt is recorded here.
