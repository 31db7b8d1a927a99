# Loop: model against the settling run

The loop bench fits the sampled model at its corner (`fit.measure_all` at the corner's temperature, the bands
that the model's own search picks, with the kick) beside the settling run, and runs `model.Loop` over the
same cycles. model_error_pct is the largest difference between the two phase errors over the settling run,
in percent of the phase error at the first sampling edge after the hand-over. The bench also prints the
model's own wander and static error over its last 20 cycles.

The model starts as the transistors stood at that edge:

- the same band, mid trim code, N = 14 and the controls that the logic holds in tracking;
- the measured phase error;
- vctrl and the zero node, each as measured. Charge left on the ripple capacitor moves into C1, so a model
  started with both at vctrl would run fast or slow for good;
- the ring's offset from the model's table at which the model's phase over the first three sampling edges
  moves as the transistors' did. This is the frequency read over those edges less the correction that the
  model itself predicts for them (see the note on the ring frequency at the hand-over).

The offset used to come from the four cycles before the helper's enable, where vctrl stood still with both
pumps off. That held the ring's frequency before the hand-over, not at it, and the hand-over itself moved the
ring by up to several hundred ppm (trim filter, helper and window, in the same note), so model_error_pct
measured the start state as much as the model.

## Figures with the start before the helper's enable

The model's fit and the comparison ran once the settling runs of `python3 benches/loop.py --corner X --jobs 1`
had ended, from the start state each run saved, through the bench's own functions (model from its block
benches, settling run schematic but for the fitted ring and divider):

| Corner | model_error_pct | Model's wander | Model's static error | Settling run's wander and static error | Fit |
|---|---|---|---|---|---|
| tt | 65.6 | 9.0 ps | -23.5 ps | 8.0 ps, -34.5 ps | 370 s |
| ss | 14.6 | 57.8 ps | -13.2 ps | 40.4 ps, -26.8 ps | 356 s |
| ff | 59.9 | 4.5 ps | -9.2 ps | 33.7 ps, -78.8 ps | 671 s |

At tt the model pulls in far more slowly than the transistors. Over the first 40 cycles its phase error falls
by about 3 ps a cycle where the transistors' falls by about 6 ps, and the largest difference, 120 ps, comes 35
cycles after the hand-over. The model's pump table saturates at about 1.1 fC a cycle at tt, while the loop
itself delivers 1.7 to 2.1 fC a cycle between +146 and +184 ps in its first cycles (see the notes on the static
error at ff and the slow pull-in at ss).

At ff the model turns at -16 ps about 45 cycles after the hand-over and ends at -8 ps, while the transistors
undershoot to -96 ps and are still slewing back at the end. The largest difference, 102 ps, comes 21 cycles
after the hand-over, where the transistors have already passed the null. At ss, where both pull in slowly,
they agree within 15 %.

Neither the model nor the settling run is changed to close this, and the row stays unmet at tt and ff.
