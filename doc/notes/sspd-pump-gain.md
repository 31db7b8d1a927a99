# Pump charge gain eight times the loop's

The loop was planned for about 0.04 fC of pump charge per ps of phase, from a detector slope of 4 mV/ps and a gm of 0.8 uS. The sampler's slope is far steeper, because its signal-dependent injection and the pair's gate bootstrap give the held voltage a gain of about 2.2 and the ring's differential edge is about 6 mV/ps, so the held voltage moves 12.8 mV/ps (36 mV/ps against the inverter drive). With gm kept at 0.8 uS the pump gave 0.30 fC/ps against the inverter drive, which puts the crossover near 14 MHz with a 50 MHz reference. We now cut the gain in the output mirrors, which divide by 22 (11 unit devices in parallel on each diode side, two in series on each output), and keep R at N x 16.6 kOhm, so the pump gives 3.1 fC per held volt (DC gm 0.33 uS at N = 14) and 0.039 fC/ps with the ring. A larger degeneration was tried first. At R = N x 50 kOhm the charge per held volt fell only to 5.8 fC/V and the nsel steps shrank to 8% from N = 12 to 15, because the charge that the sources move while settling after the clamp lets go, and the tails' output conductance, do not scale with R and made up two thirds of the signal.

On the buffered ring this division gave 0.046 fC/ps, and the mirrors now divide by 78 (see the charge gain note).
