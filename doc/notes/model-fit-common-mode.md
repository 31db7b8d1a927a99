# Model fit at the ring's held common mode

The fit reads the pump at the held common mode that the running ring gives at the corner's temperature, and every detector it runs is clocked through hasvel_refbuf with the loads that the buffer drives in the IP:

- benches/model_sample.sp samples the running ring at nsel 2. Besides the held difference against phase, each sample's held common mode is read 0.8 ns after the sampling edge, and the common mode at zero held difference is taken on the line through the nearest sample on each side of zero.
- The target is that common mode at the corner's temperature, straight between the two fitted temperatures around it (the model bench fits at -40 and 105 degC, so tt takes it between them).
- benches/model_common.sp drives one detector from a level input through the pump deck's input network, with the pump deck's 20 ns reference cycle, at levels from 0.5 V to 0.3 V below the supply in 0.2 V steps, two cycles a level. The input level that gives the target is interpolated between the two levels around it.
- benches/model_pump.sp centres its staircase on that level, and reads each detector's held voltages 0.8 ns after its own sampling edge, as on the ring. The fit fails if the pump deck's held common mode at zero level misses the ring's by more than 30 mV.
- The model bench prints both as held_common_v (ring) and pump_common_v (pump deck).

The sampler on the ring no longer waits for the pump run. Its pilot edge is placed with a guessed delay, which only has to land somewhere on the ring, and the pilot measures the real delay. The pump run now waits for the samplers at the temperatures around the corner's, which the ring search visits first.

## Cause

At ss the fit gave 0.0168 fC/ps at N = 14 against 0.0106 fC/ps on the detector bench. Three pieces of the fit differed from the detector they stand for. Each was measured on the schematic at ss, 105 degC, on the detector before its input attenuator, where the detector bench figures were taken:

| Piece | Old fit | Detector bench or fix | Charge gain at N = 14 |
|---|---|---|---|
| Held common mode at the pump | 0.84 V, staircase about vdd / 2 | 1.16 to 1.18 V on the bench, 1.17 V on the ring sample run | 0.0168 to 0.0139 fC/ps |
| Pump start after the sampling edge | 2.28 ns, shared kit clock buffers | 2.75 ns through hasvel_refbuf, as on the bench | 0.0139 to 0.0130 fC/ps |
| Held slope on the ring | 23 mV/ps, kit clock buffers on the sampler | 19.8 mV/ps through hasvel_refbuf, 20.1 mV/ps on the bench | 0.0135 to 0.0122 fC/ps |

The switches' charge sets the held common mode, and it is steep in the input level. There a level input at 0.855 V held 0.84 V and one at 1.17 V held 1.48 V. It is also sensitive to the clocking, so the sweep that finds the pump deck's level runs on a detector clocked exactly as in the pump deck. A short 5 ns sweep cycle agreed with the 20 ns cycle on that detector, but on an early version of the attenuated one it read 0.25 V lower, so the sweep keeps the pump deck's cycle.

The kit buffers had also moved the sampling instant. On the ring the fitted held zero moved from -31.1 ps to -26.5 ps when the sampler was clocked through hasvel_refbuf, and the bench's held difference crosses zero near -25 ps. The held slope of the old sample run was 15% above the bench's.

The runs that show each step are under /work/runs/h2-fit (dev/ss_c0855, dev/ss_c102, dev/ss_c102_late, dev/ss_rb_c095 and dev/ss_rb_c102 for the pump deck, dev/det_ss, dev/det2_ss and dev/det3_ss for the detector bench, model_ss_before for the old fit, head_ss_3 for the new one).

## Figures

Model bench at each corner (signoff sim, schematic, the detector before its input attenuator, runs /work/runs/h2-fit/head_ss_3, head_tt_2 and head_ff_1), against the detector bench at N = 14 on the same detector:

| Corner | Ring held common mode | Pump deck | Fit, N = 14 | Old fit | Detector bench |
|---|---|---|---|---|---|
| ss | 1.176 V | 1.172 V | 0.0123 fC/ps | 0.0168 fC/ps | 0.0106 fC/ps |
| tt | 1.317 V | 1.339 V | 0.0214 fC/ps | 0.0186 fC/ps | 0.0177 fC/ps |
| ff | 1.528 V | 1.544 V | 0.0363 fC/ps | 0.0330 fC/ps | 0.0317 fC/ps |

The fit now lies 15 to 21% above the detector bench at every corner, so it misses the 10% everywhere, where the old fit missed it at ss alone with errors that cancelled at tt and ff. With the higher gain the model bench's widest bandwidth at ff is 3.10 MHz against the 3 MHz limit (head_ff_1, with the 35 kOhm, 80 pF filter of that time), so that row now fails at ff. At ss it is 1.45 MHz and at tt 2.30 MHz.

On the detector with its input attenuator, as the work tree held it later (40 pF filter), the fit at ss read a held common mode of 1.156 V on the ring and 1.168 V in the pump deck, and gave 0.0104 fC/ps at N = 14 against 0.0096 fC/ps on the detector bench, 8% above it (runs /work/runs/h2-fit/model_ss and detector_ss, schematic). tt and ff were not run on that detector.

## What is left

At ss part of the rest is the detector bench's own reading. It holds each phase level for three cycles and reads the third, and at ss the charge still moves by 0.065 fC in that cycle against a 0.33 fC step (dev/det2_ss). The same bench with six cycles a level gave 0.0118 fC/ps (dev/det3_ss), within 5% of the fit. The settled charges that the two-level run points to (0.318 and -0.053 fC, extrapolated from its three cycles) fall on the fitted pump curve within 0.01 fC.

At tt the bench's third cycle has settled to within 0.01 fC, so the reading does not explain the rest. The bench was not rerun at ff. On the bench run dev/det2_tt the held slope is 24.3 mV/ps over 30 ps about the zero, and the pump gives 0.69 to 0.71 fC per held volt at a held common mode of 1.30 V, with the pump on from 2.03 ns after the sampling edge for 8.30 ns. The fit has the same window and common mode, but 0.78 fC per held volt, and a held slope of about 26 mV/ps taken between the -40 and 105 degC samples. We have not found why the pump deck's charge per held volt is 10% above the bench's at tt when it agrees at ss. The bench's pump sees the ring's swing through the open switches during the hold (about 17 mV peak to peak of held difference), its filter node is not held by a source, and it runs the ring in its own band (the fit takes the band the model picks for N = 14 at each temperature). None of these has been run on its own.

The detector bench and the fit now clock the detector alike and agree on the held common mode, the pump window and, at ss, the held slope. The charge gain agreement stays a listed miss at every corner until the rest is found, and the bandwidth at ff with it.
