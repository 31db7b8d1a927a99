# Attenuator at the sampler inputs

The loop needs the detector's linear range in phase widened about 2.5 times at the same charge gain, so that the saturated charge rises about 2.5 times. The pump pair's sources hold its degeneration to about 1.0 V of held difference whatever the tail current (see the note on the saturated charge), so we lowered the held slope instead. Each of inp and inn now reaches its switches through a compensated divider to a shared vref, and the output mirrors divide by 30 instead of 78 to restore the gain.

## Design

Per side, inp reaches xp through XR5 (22 kOhm) in parallel with XC3 (159 fF), and xp reaches vref through XR6 (10.3 kOhm) in parallel with XC4 (219 fF). The switches, hold capacitor and pair gate put about 130 fF on xp while tracking, which sits on the lower side, so the two time constants match at about 3.5 ns and the ratio is 0.311 at DC and 0.305 one nanosecond after a step (a tracking step into a cell copy, schematic, tt). The switches sample xp and xn. vref comes from a res_high_po divider (30 and 160 kOhm) with a 1 pF MIM, and sits near 1.15 V with the inputs' mean pulling on it through the dividers.

Three things set the values:

- The load on the ring's buffer must stay as it was. The buffer's edge is set by its load, and a lighter load gives back the slope the divider takes away. The divider therefore presents about the switches' own load (XC3 in series with the lower side, about 110 fF).
- The resistors must be low. When tracking resumes, the hold node brings back a charge of about the hold capacitance times the ring's difference at that instant, and only the resistors carry it away. With hundreds of kOhm (about 25 ns) some two thirds of it would still sit on xp at the next sample, by our estimate a held offset of several ps whose sign depends on where the ring is at the reconnection, and so on N. At 3.5 ns it decays to about 6% within the 9.6 ns of tracking. This was estimated, not simulated.
- The mirrors' division follows the held slope measured on the ring, not 78 times the ratio (see below).

| Device | Size | Value |
|---|---|---|
| XR5, XR7 | res_high_po_0p35, l = 22 um | 22 kOhm |
| XC3, XC9 | cap_mim_m3_1, 8.77 x 8.77 um | 159 fF |
| XR6, XR8 | res_high_po_0p35, l = 10.3 um | 10.3 kOhm |
| XC4, XC10 | cap_mim_m3_1, 10.3 x 10.3 um | 219 fF |
| XR9, XR10 | res_high_po_0p35, l = 30 and 160 um | vref near 1.15 V |
| XC11 | cap_mim_m3_1, 22 x 22 um | 1 pF |
| XM79, XM83 | 10 units each | mirrors divide by 30, 147 nA standing |

## First attempt

A tracking step into a cell copy with 300 and 200 kOhm (schematic, tt) held 0.26 of the input step 0.6 ns after it, rising to 0.40 only some 100 ns later, the slow recovery described above. The first detector run used 30 and 20 kOhm with XC3 at 81 fF and the smallest MIM for XC4, and mirrors dividing by 33 (ratio 0.39). With DC inputs it held 0.94 V per input volt against 2.33 before, as designed. On the ring the detector bench gave 0.040 fC/ps at N = 14 (static error -12.4 ps, `signoff sim signoff/hasvel.toml detector --corner tt -j 1 --samples 0`, schematic, run det_tt). The ring's buffers, now driving about 50 fF instead of the switches' 110 fF, crossed at 25 mV/ps of differential slope instead of 13.1 mV/ps, so the held slope hardly moved. A stand-in of the buffer into cell copies (the drive of benches/sspd_alone.sp) gave 15.5 mV/ps on the old cell, 24.1 mV/ps on this one and 11.3 mV/ps with about 130 fF of load. XC3 and XC4 were then sized to load the buffer as the switches did, which took the ratio to 0.31 for 0.4 of the held slope in phase.

## Results

Schematic, tt, 27 C, 1.8 V. The staircase is a hand deck in the form of the model's pump deck (one hasvel_sspd at N = 14 with its own hasvel_bias, inputs through 2 kOhm and 100 fF centred on 0.95 V, three cycles a level), reading the last cycle of each level. Today's row is the same deck centred on 0.9 V.

| Cell | Held per input volt | Charge per held volt | Charge per input volt | Charge at input +-1.0 V | Charge at input +-1.8 V (rail to rail) | Shares, cycles 0 to 2 |
|---|---|---|---|---|---|---|
| Today | 2.33 | 0.74 fC/V | 1.72 fC/V | -0.76, +0.79 fC | -0.76, +0.80 fC | 0.41, 0.52, 0.06 |
| Attenuator, mirrors divide by 30 | 0.675 | 2.01 fC/V | 1.36 fC/V | -1.29, +1.32 fC | -1.94, +2.01 fC | 0.70, 0.30, 0.01 |

The charge per held volt stays within 1% of 2.01 fC/V out to 0.65 V of held difference and falls only to 1.79 fC/V at rail-to-rail input (1.1 V held), so the pump no longer saturates inside the input's range. The saturated charge is 2.5 times today's. The staircase holds a held common mode of 1.40 V, above the ring's.

Detector bench (`signoff sim signoff/hasvel.toml detector --corner C -j 1 --samples 0`, schematic, N = 14):

| Corner | Static error, 0.55 / 1.25 V | Charge gain, 0.55 / 1.25 V | Charge gain at N = 14 | Spur | Kick | Today: static error, charge gain |
|---|---|---|---|---|---|---|
| tt | -18.4 / -18.5 ps | 0.0183 / 0.0170 fC/ps | 0.0176 fC/ps | -74.1 dBc | 1.07 mrad | -13.4 ps, 0.0177 fC/ps |
| ss | -34.8 / -33.7 ps | 0.0092 / 0.0092 fC/ps | 0.0092 fC/ps | -79.4 dBc | 0.59 mrad | -31.4 ps, 0.0106 fC/ps |
| ff | -2.4 / -2.8 ps | 0.0307 / 0.0345 fC/ps | 0.0326 fC/ps | -74.1 dBc | 0.85 mrad | -0.6 ps, 0.0317 fC/ps |

A rerun of the tt bench's 0.55 V level deck with the hold nodes saved (schematic) held a common mode of 1.23 to 1.28 V with vref at 1.12 V, inside the 1.2 to 1.3 V that suits the pair. The kick bench at tt (`signoff sim signoff/hasvel.toml kick --corner tt -j 1`, schematic) gave a kick of 0 mrad and a pull of 0 at its resolution and an outp - outn slope of 12.6 mV/ps. Its held differences were -1.10 V at 105 ps of lag and +0.60 V at 89 ps of lead, about 8.4 to 8.9 mV/ps from the null. The drawn block's bench on the schematic (`signoff sim signoff/hasvel_sspd.toml sspd --corner tt -j 1`) gave -18.0 ps with 0.41 cycles of lag.

The ring's differential slope at the sampler is 12.8 mV/ps (13.1 before) and its crossing common mode 0.87 V (1.03 V before), read on the 0.55 V level run of each bench. From the charge gain and the pump's 2.0 fC per held volt, the held slope is about 8.8 mV/ps, 0.37 of the 23.8 mV/ps before, so the pump's linear range of about 0.9 V of held difference spans about +-100 ps of phase. The staircase read the pump at 1.40 V of held common mode against the ring's 1.25 V, so the 2.0 fC per held volt may differ on the ring by the 10% or so that the common mode moves it.

## Open points

- The static error moved from -13.4 to -18.5 ps at tt, from -31.4 to -34.8 ps at ss and from -0.6 to -2.8 ps at ff, so ss sits at the edge of 35 ps. The switches now track from the divider's capacitors instead of the buffer, and the ring's crossing sits 0.16 V lower, so the hold nodes trail differently. The cause was not traced further.
- The standing currents at vctrl are 147 nA a side. A 1% mismatch between the output stacks is 0.029 fC a cycle, about 1.6 ps, against 0.4 ps before, which the mismatch samples of the detector bench must show.
- The charge gain at ss fell 13% against today's while tt held within 1% and ff rose 3%, so the corner spread of the loop gain widened.
- The slip bench fails at tt (`signoff sim signoff/hasvel.toml slip --corner tt -j 1`, schematic). At N = 15 the lead trip is 182 ps and the walk ends at +240 ps without a lag trip, and at N = 12 the trips are 247 and 331 ps, where the old cell gave about 204 and 201 ps at N = 15. The sampled crossing now comes some 20 to 40 ps later against the ring's taps. In a stand-in of the buffer with four cell copies (the drive of benches/sspd_alone.sp, schematic, tt) the crossing of outp - outn came 24 ps later than with the old cell, at a common mode of 0.88 V against 1.03 V, while its slope was 12.6 against 11.4 mV/ps. A smaller XC3 and XC4 (8.2 and 9.6 um) took back 11 ps of it but steepened the slope by 10%, and doubling the resistors did not help.

## Proposed fix for the slip trips

The slip note asks for the tap delay to be set again whenever the sampler's load changes. The trips' centre now sits 29 ps or more (N = 15) and 42 ps (N = 12) towards the lag. The buf_1 of the slip note moved that centre by about 65 ps for 60 ps of tap delay, so the taps need some 30 to 40 ps more delay, or a tap buffer inside hasvel_ring loaded like the sampler buffer. Either change lies outside hasvel_sspd and was not made. Inside hasvel_sspd the crossing can only be moved back at the cost of the held slope.
