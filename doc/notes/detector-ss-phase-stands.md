# Phase stands still at the slow corner

At ss the detector bench finds no zero of the pump's charge. The calibration run, with the sampler tracking throughout, walked the ring 19 ps a reference cycle, but in all three falling sweeps at 0.55 V the phase stayed within 2 ps of its start (42, 107 and 169 ps) and the charge kept one sign. Either the sampler's switching slows the ring by exactly that walk at ss, or the ring is pulled to the sampling edge there. This is not resolved. The kicks and the ring's period with and without sampling should be compared at ss (the sweep files keep a1 and b1 for this).
