# Sampler charge kicks on the ring

Against the ring, the sampler moves the ring's phase twice a reference cycle. When tracking resumes, the hold capacitors return to the ring at the sampled voltage (gain 2.2) while the ring is near its falling crossing, and at the sampling edge the dummy returns with the ring's value from the start of tracking. Each event shortens one ring period by 10 to 30 ps, and the sum depends on the phase error, so the kicks pull the ring towards a phase some 50 ps early by about 0.1 to 0.3 ps per ps of error each cycle. At the static point the project's kick measure gives about 105 mrad, which makes spur_dbc about -35.5 dBc against the ring, while the ring-like inverter drive of the detector bench shows only 18 mrad. This is not fixed. Slowing the switch-on edges of the main and dummy switches made it worse (one period 110 ps short), and a shorter tracking window that starts near the sampling edge, or a smaller hold capacitance, would need the reference buffer's timing to change.

The ring's sampler buffers have since taken the sampler off the ring's stage nodes, and the dummy sampler is removed.
