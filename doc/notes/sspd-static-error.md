# Static error from the hold nodes' lag

The detector's zero sits where the held difference is zero, so any lag of the hold nodes behind the ring's crossing moves the zero early. The ring's sampler buffers cross at 0.99 V with a differential slope of 12.6 mV/ps (detector bench, schematic, tt). At that level the low-threshold NMOS switches, with their body effect, have only about 0.1 V of overdrive and open while trk is still near 1.6 V, some 15 ps before the sampling edge. The PMOS switches carry most of the tracking and open as trkb passes 0.5 V, within a picosecond of the edge. The zero is therefore set by how far the hold nodes trail the inputs through the PMOS switches.

With the first cell the detector bench gave −23.6 ps at 0.55 V and −23.1 ps at 1.25 V (schematic, tt). We ran the drive of benches/sspd_alone.sp (stage stand-in and buffer copy) at exactly 14 ring periods a reference cycle, so that every cycle sampled the same phase, and read the waveforms at the sampling edge. With the switches fully on the hold nodes trailed the inputs by 12 ps on the rising side and 19 ps on the falling side, and the held difference crossed zero about 20 ps after the inputs' difference. By our estimate the hold node carried about 55 fF, most of it the switches' own channel and junctions, with 8 fF of MIM and the pump pair's gate.

## Fix

Every change below takes capacitance off the hold nodes or a disturbance off the inputs.

- The hold MIM capacitors are removed.
- The pump pair is 2 um wide instead of 6 um. Its larger offset is still well under 1 ps of phase at some 20 mV of held voltage per ps.
- Each switch is drawn as two fingers that share the hold-side diffusion.
- The dummy sampler is removed. The ring reaches the sampler only through its buffers, so the dummy no longer balances the ring's load, and its stale charge landed on the inputs some 15 ps after the edge (2 ps of the error in the fixed-phase runs).
- The PMOS switches are 20 um instead of 16 um.

| Run (schematic) | tt | ss | ff |
|---|---|---|---|
| Detector bench, filter at 0.55 / 1.25 V | −10.3 / −6.9 ps | −22.1 / −20.0 ps | +4.9 / +1.7 ps |
| sspd bench of the drawn block (benches/sspd_alone.sp) | −8.7 ps | −26.4 ps | +5.7 ps |
| benches/sspd.sp | −10.2 ps | | |

Over 30 mismatch samples at tt the detector bench gives a mean of −11.1 ps and a sigma of 4.8 ps, so 3 sigma reaches −25.5 ps (signoff sim, schematic). One zero of the detector bench carries a few ps of uncertainty from the levels' settling (see the note on its phase levels).

The output mirrors were changed at the same time to hold the charge gain (see the note on the charge gain of the detector and pump).

The detector bench on the ring followed the steps at tt (schematic, output mirrors unchanged):

| Cell | 0.55 V | 1.25 V |
|---|---|---|
| first cell | −23.6 ps | −23.1 ps |
| no MIM, pair 2 um, fingered switches | −13.7 ps | −12.7 ps |
| as above, no dummy sampler, PMOS 20 um | −5.2 ps | −4.4 ps |

The last row ran with a 30 ns warm-up, and the final cell, with the new mirrors, reads −6.0 and −4.8 ps in that form of the bench.

## Attempts

Fixed-phase runs of that drive at tt (held zero, schematic) sorted the suspects.

| Change from the first cell | Held zero |
|---|---|
| none | −25.8 ps |
| no hold MIM | −22.2 ps |
| no dummy sampler | −23.6 ps |
| PMOS switches 8 um | −29.9 ps |
| NMOS switches 20 um | about −30 ps |
| larger switch drivers, trkb 40 ps ahead of trk | about −41 ps |
| buffer NMOS 3 um, crossing lower | −22.9 ps |
| PMOS 24 um, NMOS 4 um, no MIM | −7.4 ps, held common mode 1.66 V |
| as above with a half-size PMOS dummy on each hold node | −17.8 ps, held common mode 1.03 V |
| no MIM, pair 2 um, fingered switches | −16.3 ps |
| as above without the dummy sampler | about −12 ps |

- Wider NMOS switches add junction capacitance but little conductance at 1.0 V, and they open early.
- The driver skew matters as much as the lag. Upsized drivers made trkb rise before trk fell, so the PMOS switches opened 40 ps early.
- A lower buffer crossing helps the NMOS switches, but they then set an early sampling instant, so the gain was only 3 ps.
- A PMOS-heavy sampler without a common-mode balance looked good, but its own injection lifted the held common mode to 1.66 V, so the gain came from injection that depends on the corner. Balancing the injection with PMOS dummies removed most of the gain.

The ss corner stays at −22 ps, inside the 40 ps row but twice the 10 ps that the drift budget gives the static error.

## Hold capacitor restored

The specification asks for a cap_mim_m3_1 hold capacitor, so the sampler cannot rest on its own
parasitics. Each hold node now carries the smallest MIM drawn as a device (2 x 2 um, about 9 fF). At
tt the detector bench then gives −12.7 ps at 0.55 V and −13.2 ps at 1.25 V, with a charge gain of
0.0175 fC/ps and a spur of −75.1 dBc (`signoff sim signoff/hasvel.toml detector --corner tt --samples 0`,
schematic). This is 3 ps over the 10 ps aim at tt. In the sign-off run of `make check` on this cell the
detector bench gave -31.2 ps at ss and -0.2 ps at ff, with charge gains of 0.0105 and 0.0346 fC/ps, and
the 30 mismatch samples at tt a mean of -16.3 ps and a sigma of 7.4 ps, so 3 sigma reaches -38.4 ps
(schematic). The hold capacitors cost about 9 ps at ss and most of the margin of the mismatch row.

