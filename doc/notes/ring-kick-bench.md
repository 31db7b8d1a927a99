# Kick bench

benches/kick.sp runs three copies of ring, bias and detector from the same start. Two copies sample, one about 100 ps before its ring's rising crossing (lag) and one about 100 ps after it (lead). The twin's sampler tracks throughout. The change of each sampling copy's ring phase against the twin, cycle by cycle, is the kick, and the difference between the two copies over the difference of their phase errors is the pull. The ring phase is read on the stage-1 nodes (a1 - b1), the phase error on outp - outn.

Two faults in the first versions cost runs:

- The `.save` list left out v(vdd), so the supply read in the control section was undefined and every measure against mid-supply failed. The list now saves it.
- The rings start hard from the initial condition, and their frequency then falls by about 0.15% over the first 200 ns while the starvers' gate lines settle. Tuned from the first 20 ns, the ring read 700.0 MHz but ran at 698.9 MHz in the main run, which walks the phase error by about 30 ps a cycle. The tuning runs now read the frequency from 19 to 38 ns and the reference starts at 40 ns.

A measured time in ngspice's control language keeps about seven digits, which is 0.1 ps at 200 ns, so each cycle's kick is quantised to 0.1 ps. Over five cycles this resolves about 0.1 mrad and a pull of about 3e-4, far below the limits.

As a check of the method, we ran the deck at tt with each sampler buffer replaced by a 1 mOhm resistor, so that the sampler sits on stage 1 as before. It gave a kick of 93 mrad and a pull of 0.40 of the error a cycle, close to the 105 mrad and 0.3 to 0.55 first seen. The pull was strong enough to drag the lead copy to +33 ps, so the two errors ended only 31 ps apart and the deck reported its own error for that.

## Cost

The bench first read eight kicks in a 242 ns main run, and every tuning run lasted 55 ns. It cost 512 s of one thread at tt on a loaded machine (`python3 -m hasvel.bench benches/kick.sp --corner tt`, schematic). The main run now holds six sampling edges, which give five kicks, and stops at 170 ns. The tuning runs after the first stop at 43 ns, once the twin's frequency is read and the first sampling edge placed. The first keeps 55 ns, because band 6 can run some 20% below 700 MHz at ss (as the slip bench's band 5 does at that corner against 750 MHz), which puts its 27th crossing near 47 ns. The tuning runs are unchanged up to their stop, so the band and control voltage are exactly those found before, and the main run differs only in how many cycles it averages.

| Corner | Run | Time points | CPU of one thread | kick_mrad | pull_fraction | kick_ps | pull_signed_fraction |
|---|---|---|---|---|---|---|---|
| tt | before | 17,956 | 512 s | 0.170 | 7.2e-5 | -0.039 | 7.2e-5 |
| tt | after | 13,640 | 396 s | 0.185 | 1.1e-4 | -0.042 | 1.1e-4 |
| ss | before, whole sign-off run | 23,514 | about 250 s | 0.062 | 7.1e-5 | -0.014 | 7.1e-5 |
| ss | after | 17,978 | 354 s | 0.106 | 1.1e-4 | -0.024 | 1.1e-4 |
| ff | before, whole sign-off run | 24,291 | about 585 s | 0.091 | 7.4e-6 | -0.021 | 7.4e-6 |
| ff | after | 18,518 | 437 s | 0.091 | 1.1e-4 | -0.021 | -1.1e-4 |

Every run is on the schematic. The tt runs are `python3 -m hasvel.bench benches/kick.sp` before and after the change. The ss and ff before figures are from the last whole sign-off run (`signoff run` on the sign-off configuration), and their times are its wall times with eight runs side by side. The machine ran six to eight other simulations during the runs after the change, so their CPU times are high against the time points, which fall by about 24% at every corner. The band and control voltage are the same before and after at every corner. The kick moved by at most 0.05 mrad and the pull by at most 1.1e-4, both within the resolution of a five-cycle mean and some 400 times below their limits of 20 mrad and 0.05. At ff the signed pull changed sign, from 7e-6 to -1.1e-4, which is below that resolution either way. The model's fit reads kick_ps and pull_signed_fraction from this bench, and both keep their meaning.
