# N = 12 never reaching cold lock

In the sign-off run of the calibration bench at tt (model), every cold start at N = 12 returned OK from the C code but gave an infinite cold_lock_us at -40, 27 and 105 degC. The loop locked in band 8 and stayed locked, but its phase error settled at -50.5 ps, just outside the ±50 ps band that ends a cold lock. At N = 15 it settled at -40.1 ps (the start of the ramp in the same run).

The detector's table is taken at about 700 MHz and the model scaled its phases by the ring's frequency over that one, as if the whole curve were a fixed share of a period. The fit builds the table from the ring's differential edge sampled at the sampler's own offset (held_zero), and that offset is a delay of the kit buffers and the switch drivers, not a share of the ring's period. Only the edge scales with the period. Scaling the offset too moved the null from -43.3 ps at 700 MHz to -43.3 x 700 / 600 = -50.5 ps at 600 MHz.

## Fix

The model now stretches each detector row about its own null (the phase where the charge rises through zero, nearest zero phase) rather than about zero phase. The null sits at the sampler's offset up to the pump's input offset, which is below 1 ps, so the null is now the same delay at every N and the slope still scales with the ring's frequency. tests/test_model.py checks both on a table with its null at -40 ps, at nsel 0 and 3.

With the fix, the calibration bench on the tt parameters of the sign-off fit (model, `benches/calibration.py --corner tt --parameters`) gave a static error of -43.1 ps at N = 12 and cold_lock_us = 17.94 at N = 12 from every start temperature.

The margin left is small. A static error of -43 ps leaves 7 ps to the cold-lock band and is four times the nominal 10 ps allowed before trim (the architecture, section Budgets). It comes from the detector's held zero at tt, not from the logic or the model. At ff the same bench gave a static error below 2 ps.
