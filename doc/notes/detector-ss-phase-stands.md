# Phase stands still at the slow corner

At ss the swept detector bench found no zero of the pump's charge. In all three falling sweeps at 0.55 V the phase stayed within 2 ps of its start (42, 107 and 169 ps) and the charge kept one sign. The calibration had read the ring over 12 to 20 ns after its start, while the ring's bias lines were still settling, and measured 700.68 MHz. Once settled the ring ran at 699.95 MHz (detector bench, schematic, ss), so the sweeps that aimed at a walk of 20 ps a cycle did not walk at all.

The bench now lets the ring warm up for 45 ns and reads it over the last 12 ns of that, and it holds phase levels whose offset and drift each run measures for the next (see the note on the bench's phase levels). With the present cell it finds the zero at ss in its first run at each end, −22.1 ps at 0.55 V and −20.0 ps at 1.25 V (schematic).
