# Slip detector on the ring taps

hasvel_slip decides a slip from the ring's own edges, not from the held voltage. Two kit flip-flops (dfxtp_1) sample tap_early and tap_late, buffered copies of ring nodes b3 and b2 that rise about 60 degrees before and after the edge the sampler takes. They are clocked by one kit inverter on s_track, so they capture close to the sampling instant. A slip of more than about T/6 carries one tap's edge across that instant. The trip point is then a time set by the ring's own stage delay, independent of the held common mode and of the edge rate.

| Output | Asserted when |
|---|---|
| phase_hi | tap_early was still low at the sampling instant (the ring lags) |
| phase_lo | tap_late was already high at the sampling instant (the ring leads) |

Each decision is registered again by a dfrtn_1 on the falling edge of clk_ref, half a reference cycle later. A tap edge that sits on the sampling instant can leave the first flip-flop metastable, and the second stage gives it 10 ns to resolve. phase_hi and phase_lo are therefore levels that are steady across the logic's rising clk_ref edge, and the logic reads at edge k+1 the decision taken at edge k.

outp and outn reach the sampler through the ring's sampler buffers, which lag stage 1 by 110 to 180 ps against some 40 ps for a tap buffer, so the taps are not centred on the sampled edge (see the note on the sampler buffers). The flip-flops' own clock path, one inverter and the dfxtp_1's clock input after the falling s_track, puts their capture close to the middle of the two taps. The balance must be measured again if the sampler buffers change.

Each tap sees one dfxtp_1 D input and a 25 fF MIM load, equal on both, and s_track sees one inv_1. The load delays both taps by about 38 ps at tt to match the detector's attenuator (see the note on the slip trips after the detector's attenuator).

## Testbench

benches/slip.sp runs hasvel_ring with hasvel_bias, the trim level through a res_high_po and the band controls through kit buffers, hasvel_refbuf from a clkbuf_4, hasvel_sspd as the load on outp, outn and s_track (pump into a held 0.9 V node), and hasvel_slip, whose outputs feed two dfxtp_1 clocked by clk_ref. For each N (15 starting in band 5, 12 in band 8) a short run measures the ring's period, moves to the band that the error asks for if the ring is more than 7% off N x 50 MHz, and moves the trim level if it is more than 1% off. The first reference edge of the main run is placed from that period some 80 ps beyond the expected lead trip, and the phase then walks across zero and past the lag trip. Each cycle's phase error (trk falling at mid-supply to the nearest rising zero crossing of outp - outn) and the flags read from the logic's flip-flops after the next edge are measured, and a window that does not hold its trip fails the run.

The reference period is N ring periods less 25 ps, so the phase walks towards lag by 10 to 35 ps a cycle (the sampler's pull slows it near zero). A walk of a few ps a cycle stalls against that pull, see the note on the bench walk. A uniform walk of a few ps a cycle across a whole period would take some 150 reference cycles for each N. At about 0.4 s of one thread per ns of this deck that is far beyond a few minutes,, so the walk is coarser and starts near the lead trip.

## Results

Schematic, before the detector's attenuator and the tap loads, from `python3 -m hasvel.bench benches/slip.sp --corner CORNER`. The figures of the present cell are in the note on the slip trips after the detector's attenuator. The trip lies between the last
cycle without the flag and the first with it, and is given as the first with it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lag trip, N = 15 / N = 12 | 201.4 / 290.6 ps | 117.5 / 204.3 ps | 280.9 / 337.1 ps |
| Lead trip, N = 15 / N = 12 | 204.1 / 258.2 ps | 230.0 / 284.7 ps | 200.3 / 248.9 ps |
| Larger trip over T/4 | 0.70 | 0.69 | 0.84 |
| Flags in cycles within +-60 ps | 0 | 0 | 0 |
| Cycles past a trip without a flag | 0 | 0 | 0 |

One run takes about 450 s of one thread.
