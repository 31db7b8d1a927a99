# Ramp sawtooth at ss from a step in the model's ring curve

The calibration bench at ss gives ramp_error_ps = 86.8 at N = 14, against 34 to 40 ps at the other N. The phase error follows a sawtooth of 13 to 14 cycles near 105 degC with the trim at 56. It was taken for the armed helper firing past the end of the dead zone, but with the helper's pump current traced over the ramp no pulse reaches the pump and the PFD never flags, with the helper armed in tracking or not (see the note on the helper pump off while the detector holds the loop). The figure is the same in both.

## Cause

The model gives each band's frequency against vctrl as a parabola through the three measured points nearest vctrl, and it changes from one triple to the next halfway between the outer points. Where two parabolas disagree, the curve steps. The ss fit measures band 2 at 105 degC at 0.55, 0.569, 0.9 and 1.25 V, so the parabola through 0.55, 0.569 and 0.9 V is used up to 0.725 V and extrapolates badly from the two close points. At 105 degC and trim code 56 the ring runs 699.58 MHz at 0.725 V and 701.30 MHz at 0.730 V, a step of about 0.87 MHz (1,240 ppm) beside a 0.85 MHz rise from the slope alone. The target of 700 MHz falls inside the step, so no vctrl holds it, and the loop runs a limit cycle across the step. Its phase moves about 15 ps a cycle each way, which is the sawtooth.

The model alone shows it (`hasvel.model.Loop` on the ss parameters, band 2, N = 14, detector on, helper off, 400 cycles from the null):

| Temperature, trim code | vctrl at lock | Phase error over cycles 200 to 400 |
|---|---|---|
| 105 degC, 56 | 0.725 V | -85.2 to 17.5 ps |
| 105 degC, 60 and 64 | 0.649 and 0.571 V | -31.7 ps, still |
| 90 and 27 degC, 56 to 64 | 0.597 to 0.862 V | -31.4 and -30.0 ps, still |

A real ring has no such step, so the miss belongs to the model, not to the design.

## Fix

The band curve must be continuous in value and slope. As a trial on a copy of the model, we blended the two parabolas linearly between neighbouring measured points. The step then disappears (699.99 MHz at 0.725 V and 700.86 MHz at 0.730 V), and the model alone holds -31.7 ps at 105 degC and code 56. The calibration cases on the same ss parameters then gave the figures below. The product's model is unchanged, so drift_error stays open at ss until the model's curve is mended and the bench is rerun.

| N | ramp_error_ps, model as it stands | ramp_error_ps, blended curve |
|---|---|---|
| 12 | 34.8 | 34.8 |
| 13 | 39.8 | 39.8 |
| 14 | 86.8 | 34.3 |
| 15 | 34.2 | 34.2 |

Both columns come from the same fit (`benches/calibration.py --corner ss`, schematic block benches, ring tables at -40, 27 and 105 degC). loss_of_lock is 0 and no helper pulse reaches the pump at any N in either column, and cold_lock_us (21.94) and trim_reach (1.81) are the same in both.
