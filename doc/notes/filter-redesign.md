# Filter for a dominant proportional path

With R = 25 kOhm, C1 = 40 pF and C2 = 1.2 pF the sampled loop model, run on the fitted block figures, has a slow pole of 32 to 43 cycles near the filter zero. From a 200 ps step it had not settled 80 cycles past the hand-over at ss and ff, and its mean error at ss stayed some 25 ps off the null even with a detector that never saturates. The redesign in the model gives R = 35 kOhm, C1 = 80 pF and C2 = 1.2 pF, which raises the loop gain by 35/25 with the detector's charge gain unchanged and moves the zero down by 2.8 times.

## Change

- xr_zero is 34.21 um of res_high_po_0p35 (35.00 kOhm at tt). The resistor measured 24.94 kOhm at 24.1 um and 34.53 kOhm at 33.74 um, so it has about 1 kOhm of its own at the ends and 0.995 kOhm per um.
- C1 is eight 10 pF MIM plates instead of four, and the wire estimate on `zero` is 30 fF for about 200 um across them.
- The preset follower now slews twice the capacitance. Its tail is 16 units (about 180 uA), and its input pair, PMOS mirror and the switch onto `zero` are twice as wide, so every device runs at the old current density and the time constant through the `zero` switch stays as it was. The vctrl switch is unchanged.

The logic gives the preset 25 reference cycles (0.5 us) before each band trial's helper run (hasvel_bandsearch, PRESET_CYCLES), and the follower must bring both nodes close to the tap in that time.

## Results

Filter bench, schematic, tt (`python3 -m hasvel.bench benches/filter.sp --corner tt`). The first column is the last run of the old filter, from the filter design note.

| Figure | 25 kOhm, 40 pF | 35 kOhm, 80 pF |
|---|---|---|
| R, C1, C2 | 24.94 kOhm, 40.06 pF, 1.21 pF | 35.00 kOhm, 80.13 pF, 1.21 pF |
| Within 5 mV of the tap, from 0.5 V and from 1.3 V | 0.69 and 0.73 us | 0.69 and 0.59 us |
| vctrl less tap 0.5 us after the edge, from below and above | -14.3 and +15.0 mV | -16.1 and +8.5 mV |
| vctrl less tap 1.5 us after the edge | -0.09 and +0.09 mV | -0.03 and -0.02 mV |
| Largest tap disturbance during the preset | 27 mV | 24.5 mV |
| vctrl step at release, settled and peak | -0.009 and 0.73 mV | -0.006 and 0.73 mV |
| Leakage into vctrl with the preset off | 1.6 pA | 1.6 pA |
| Power while presetting | 161 uW | 303 uW |

At ss (105 °C, high passives, 40.32 kOhm and 89.58 pF) the same bench settles within 5 mV in 1.02 and 0.94 us and is -39.9 and +25.0 mV off 0.5 us after the edge, and at ff (30.02 kOhm, 71.13 pF) it settles in 0.44 and 0.29 us. The old filter settled in 1.03 and 1.08 us at ss. At the end of the 0.5 us preset vctrl is therefore within 16 mV of the tap at tt and 40 mV at ss, against the ±150 mV window that the band trial reads after 2 us of helper, so the trial is not shortened. Note that the helper loop (30 uA into the same filter) now sees 1.4 times the proportional gain and a zero 2.8 times lower. Its 2 us trial and the 4 us allowed for the helper in the cold lock were not rerun on this filter.

The sign-off fault that plants a short zero resistor is a patch against the old xr_zero line and no longer applies. It needs the new line (l=3.421 for l=34.21, about 4 kOhm).

## C1 back to 40 pF

The calibration bench then ran the logic around the model at ss with R and C1 of the new filter. Most cold starts
timed out (`doc/notes/calibration-cold-lock-filter.md`). The helper sets the frequency within some 30 cycles
through R, but the zero node follows only as R times C1 (180 cycles at ss), and the helper is now off once the
detector has the loop. At the hand-over the zero node was up to 23 mV short, vctrl fell back to it and the ring
slipped. No helper time within the 25 us cold-lock budget or helper current cured it, and 50 pF still failed one
start in six. With 40 pF every start locked within 22.44 us at ss and 21.94 us at tt (model and RTL).

We therefore keep C1 at four 10 pF plates with R at 35 kOhm, and the preset follower is the one sized for 41 pF.
The model gives a closed-loop bandwidth of about 1.6 to 1.9 MHz at tt and a worst 20-cycle wander of 7 to 8 ps over
cycles 31 to 50 from 200 ps at every corner, against 3 to 6 ps with 80 pF. The filter bench figures above for
35 kOhm and 80 pF are not rerun for 35 kOhm and 40 pF.

## C1 at 80 pF again, with an acquisition bypass

C1 is back at eight 10 pF plates. While fll_en is high, a 12 kOhm res_high_po in series with a low-threshold
transmission gate stands across R, so the helper charges the zero node through 8 to 11 kOhm instead of 35 kOhm,
and the gate opens with the helper's pump at the hand-over. The preset follower and its zero-node switch are sized
for 81 pF again. See attempt 4 of `loop-settling-redesign.md` for the model figures and the cold-lock cases.
Filter bench at tt on the new cell (`python3 -m hasvel.bench benches/filter.sp --corner tt`, schematic): R 34.93
kOhm, C1 80.13 pF, C2 1.219 pF, within 5 mV of the preset tap in 0.69 and 0.59 us, leakage 3.22 pA (1.6 pA before).
