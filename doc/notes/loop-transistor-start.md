# Loop: start of the ten transistor cycles

The ten all-transistor cycles should start in lock from the settling run's end. In the last whole sign-off run
(commit 3b3ceac, loop bench at ss, every block of the ten cycles schematic) they did not. The transistor ring ran
at 707 to 722 MHz for its first 20 ns and at about 701.5 MHz after that, vctrl rose from 0.9430 to 0.9461 V in
the first 10 ns, and the phase error walked from -58 to -454 ps over the ten cycles. The net charge reached
-5.5 fC in a cycle, several times its saturated correction.

## Causes

We reran the deck from the saved state of that run with the reference held still, and with a 0 V source in each
branch of vctrl (ring, detector, filter, helper pump, window) in a diagnostic copy of the analog top. Four
things set the start:

- The ring's tuning lines. vbp and vbn carry 0.5 pF each and the starvers' gates, and the running ring's
  kickback moves their mean by about 6 mV from the operating point's, with a time constant near 9 ns. The
  deck's initial conditions hold them only in the operating point. The ring ran 721.8 MHz at 2.5 ns and
  704.4 MHz at 20 ns with the levels of a start-point run, and 721.1 and 703.5 MHz in the run's first probe,
  which started without them at a vctrl 0.7 mV lower.
- The vctrl step. The deck of that run armed the helper pump, whose nodes came from a settling run in which the
  logic held it off. With fll_en low, as the deck now has it, vctrl held still over the first 10 ns, and no
  branch but the window's carried more than 30 nA.
- The window. Its filter nodes were not in the start state and came out of the operating point at vctrl. Once
  the reference fell, the comparators' kickback left them some 16 mV below vctrl, against 8.7 mV settled in that
  phase, and the window drew 100 to 110 nA from vctrl instead of 58 nA. The extra current alone is about 1 fC a
  reference cycle. The settling run starts these nodes at their settled levels, so this charge is the
  transistor deck's alone.
- The ring's own frequency. Once steady, the transistor ring in the whole deck runs 0.2 % fast against the
  start-point deck and the fitted ring (701.4 MHz at 0.9419 V, against 700.2 MHz at 0.9430 V), which alone walks
  the phase by about -40 ps a cycle. The tuning lines agree with the start-point run within 0.4 mV and both
  runs take the same 24 ps mean step, so the cause is still open.

## Start

- The deck holds the reference still until the first divided edge after 40 ns (RING_SETTLE), where the ring is
  within about 0.05 % of its final frequency. The divided edges before it leave the PFD's dn high, which the
  helper pump, held off, does not pass. The first reference edge meets a divided edge at the settling run's
  offset and clears it.
- An early reference pulse in series keeps the reference high at the start where the settling run's reference
  was high at that instant, and it falls where that one fell.
- The probe runs 63 ns and reads the ring's frequency and the mean vctrl from 40 ns on. The run starts vctrl and
  the zero node shifted by (700 MHz - f) / K_vco, less the droop of vctrl in the probe, as the hand-over corrects
  the preset, and the probe's times are scaled by the frequency ratio to place the first edge.
- The window's filter nodes start at their levels at the deck's start instant, read from the window run of the
  settling stage and extrapolated over three cycles 20 apart.
- The start-point run at the settled vctrl, which gave the tuning lines, is no longer run.

## Runs

Ten cycles at ss from the saved settling state of commit 3b3ceac's sign-off run (fitted ring in the settling
run, every block schematic in the ten cycles). The static error of that settling run is -52.6 ps.

| Cycle | Phase error, before | Charge, before | Phase error, now | Charge, now | Phase error, placed at 0 ps | Charge, placed at 0 ps |
|---|---|---|---|---|---|---|
| 1 | -58.4 ps | -0.38 fC | -58.6 ps | -0.34 fC | -5.8 ps | -0.09 fC |
| 2 | -176.2 ps | -1.19 fC | -50.9 ps | -0.40 fC | +2.6 ps | +0.00 fC |
| 3 | -235.2 ps | -1.70 fC | -42.5 ps | -0.35 fC | +10.5 ps | +0.06 fC |
| 4 | -282.3 ps | -2.55 fC | -36.8 ps | -0.30 fC | +15.9 ps | +0.09 fC |
| 5 | -325.3 ps | -3.82 fC | -31.0 ps | -0.25 fC | +19.0 ps | +0.11 fC |
| 6 | -361.7 ps | -5.51 fC | -27.6 ps | -0.22 fC | +20.0 ps | +0.12 fC |
| 7 | -391.2 ps | -3.99 fC | -26.1 ps | -0.21 fC | +19.9 ps | +0.13 fC |
| 8 | -405.1 ps | -2.33 fC | -24.8 ps | -0.20 fC | +18.6 ps | +0.12 fC |
| 9 | -417.0 ps | -2.11 fC | -24.6 ps | -0.19 fC | +16.4 ps | +0.11 fC |
| 10 | -432.8 ps | -2.07 fC | -25.1 ps | -0.19 fC | +13.3 ps | +0.10 fC |

"Before" is the sign-off run itself (deck with the helper pump armed). "Now" is `transistor_run` on a copy of its
folder, with vctrl and the zero node 9.4 mV lower. Over the ten cycles the ring now averages 699.9 MHz. The last
column places the first edge at 0 ps instead of the static error, from the same probe. It ran on the work tree's
filter with C1 at 80 pF, and its charge is taken with 80 pF. The "now" run repeated on that filter gave the same
phase errors within 0.5 ps and the same charges within 0.01 fC, so the two columns can be compared.

Taken cycle by cycle between the two runs, the transistor loop's charge changes sign near +13 ps in the first
cycle and at +2 to +4 ps from the second on. The settling run's static error lies some 55 ps below that, so a
loop that starts in lock at -52.6 ps pumps down while its phase lies above -52.6 ps. 8 of the 9 judged cycles are
then of the wrong sign, and transistor_sign fails at ss. The earlier passes at ss had walked 400 ps off, far
beyond both points. The sign judgement needs a static error that the transistor loop shares, which the settling
run with the fitted ring does not give at ss.

## Open

- The static error of the settling run against the transistor loop's null, above.
- Holding the reference low for 54 ns lets the window (58 nA) and the sampler draw vctrl down by 1.0 mV against
  the zero node. It walks the phase by about +33 ps over the first five cycles and cancels out of the charge.
  Setting vctrl higher at the start would need about 3.7 times the droop, since the ripple capacitor relaxes
  with some 41 ns.
- The 0.2 % offset between the transistor ring in the whole deck and the start-point deck.
- The divided edges of the hold leave the PFD's dn high until 1.1 ns after the first reference edge, past the
  first sampling edge, so transistor_helper_pulses reads 1 where it read 0. The helper pump is off and passes
  no charge.
- The first probe in the settling run now always places its edge more than a period out, so the settling run
  always ends LOW_LEAD before an edge, and that probe (about 300 s of one thread at ss) could be dropped.

The probe costs 342 s and the ten cycles 832 s of one thread at ss, against 303 s, 789 s and 61 s for the
probe, the cycles and the start-point run before.
