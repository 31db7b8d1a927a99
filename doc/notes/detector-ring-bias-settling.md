# Ring bias lines settle slowly after a start

The ring's bias lines vbp and vbn (0.5 pF each) settle with a time constant of about 8 ns, and the frequency follows them. From rest the ring ran 710 MHz at 5 ns and 701 MHz only after 35 ns, and after a 0.1 V control step the frequency still moved after 35 ns. The first gain runs, with 14 ns segments, gave a gain that sent the calibration to the wrong control, and a 20 ns warm-up left the walk 30 ps a cycle away from the one measured.

Starting the lines at their settled values did not help, because a ring that starts from rest pulls both lines by about 6 mV in its first period. The gain run now uses 40 ns segments and measures that first-period pull, and the phase sweeps start the lines beyond their settled values by the pull. The frequency is then within 0.2 MHz of its final value from the third nanosecond.
