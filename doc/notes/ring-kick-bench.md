# Kick bench

benches/kick.sp runs three copies of ring, bias and detector from the same start. Two copies sample, one about 100 ps before its ring's rising crossing (lag) and one about 100 ps after it (lead). The twin's sampler tracks throughout. The change of each sampling copy's ring phase against the twin, cycle by cycle, is the kick, and the difference between the two copies over the difference of their phase errors is the pull. The ring phase is read on the stage-1 nodes (a1 - b1), the phase error on outp - outn.

Two faults in the first versions cost runs:

- The `.save` list left out v(vdd), so the supply read in the control section was undefined and every measure against mid-supply failed. The list now saves it.
- The rings start hard from the initial condition, and their frequency then falls by about 0.15% over the first 200 ns while the starvers' gate lines settle. Tuned from the first 20 ns, the ring read 700.0 MHz but ran at 698.9 MHz in the main run, which walks the phase error by about 30 ps a cycle. The tuning runs now read the frequency from 19 to 38 ns and the reference starts at 40 ns.

A measured time in ngspice's control language keeps about seven digits, which is 0.1 ps at 200 ns, so each cycle's kick is quantised to 0.1 ps. Over eight cycles this resolves about 0.06 mrad and a pull of about 2e-4, far below the limits.

As a check of the method, we ran the deck at tt with each sampler buffer replaced by a 1 mOhm resistor, so that the sampler sits on stage 1 as before. It gave a kick of 93 mrad and a pull of 0.40 of the error a cycle, close to the 105 mrad and 0.3 to 0.55 first seen. The pull was strong enough to drag the lead copy to +33 ps, so the two errors ended only 31 ps apart and the deck reported its own error for that.
