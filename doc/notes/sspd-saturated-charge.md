# Saturated charge of the pump

The loop redesign needs a pump whose charge keeps rising with the held difference out to the sampler's own limit (about 2.4 V of held difference), or at least 2.5 times today's saturated charge, with the charge gain near the null unchanged. Today the pump saturates at about +0.79 and -0.72 fC a cycle at tt. Raising the pair's tail and fill currents does not get there, and the cell is unchanged until a larger input range is chosen.

## What limits it

The pair's difference current is the voltage between its sources over the degeneration R (N x 16.6 kOhm). Linear operation needs the sources to follow the gates, so the voltage across R must equal the held difference. On the staircase the sources sit at 0.27 to 0.31 V at zero held difference (lvt NMOS at 11 uA, with body effect, under a held common mode of 0.94 V). The low side's source reaches 0.02 to 0.05 V, where its tail is deep in triode, by about 0.9 V of held difference, and the high side's source stops near 1.07 V. The voltage across R therefore never exceeds about 1.0 V, so the linear range is about 1 V of held difference whatever the tail current. At a fixed charge gain the saturated charge is the gain times that range, about 0.74 fC/V x 1.05 V today. Even a pump that was linear to 2.4 V of held difference would give 1.78 fC, 2.3 times today's, and reaching 2.5 times at the same gain requires a pump that expands.

More tail current adds charge only through the tails themselves. Once the low side's tail leaves saturation, the tail currents follow the source voltages, so the gain near the null rises, the curve expands up to about 0.9 V of held difference, and this part of the gain does not scale with R, which flattens the nsel steps.

## Staircase runs

A hand deck in the form of the model's pump deck (one hasvel_sspd at N = 14 with its own hasvel_bias, inputs through 2 kOhm and 100 fF, the model deck's sampling phases, inputs centred on 0.9 V, three cycles a level) read the charge of the last cycle at each level and the held difference 4 ns into the cycle. Schematic, tt, one run each, in a folder of their own with copies of the cell. The gain is the chord between the two signs of a level.

| Cell | Gain at ±0.12 V | Gain at ±0.46 V | Gain at ±0.89 V | Saturated charge, + and - | Shares of a step, cycles 0 to 2 |
|---|---|---|---|---|---|
| Today (4.4 uA tails, w=16 l=4) | 0.74 fC/V | 0.79 fC/V | 0.73 fC/V | -0.76, +0.80 fC | 0.41, 0.52, 0.06 |
| 11 uA, tails and fills w=40 l=4, mirrors and switches 2.5 times as wide | not run | 1.20 fC/V | 1.36 fC/V | -1.53, +1.41 fC | 0.54, 0.42, 0.03 |
| 11 uA, tails and fills w=16 l=1.6, mirrors as above | 0.80 fC/V | 0.85 fC/V | 1.01 fC/V | -1.23, +1.03 fC | 0.30, 0.56, 0.12 |
| 17.6 uA, tails and fills w=64 l=4, mirrors as above | 0.99 fC/V | 1.85 fC/V | 2.06 fC/V | -2.06, +2.30 fC | 0.64, 0.35, 0.01 |
| 11 uA, tails and fills w=32 l=1 on a w=5.8 l=1 reference, pair w=2 | 1.00 fC/V | 1.11 fC/V | 1.55 fC/V | -1.62, +1.80 fC | 0.44, 0.51, 0.05 |
| as above, pair and fill copies w=4 | 1.00 fC/V | 1.05 fC/V | 1.50 fC/V | -1.63, +1.86 fC | 0.44, 0.51, 0.05 |
| 17.6 uA, w=64 l=4, mirrors 4 times as wide, output stacks of four (division 104) | 0.62 fC/V | 1.20 fC/V | 1.27 fC/V | -1.30, +1.19 fC | 0.31, 0.51, 0.14 |

The first row agrees with the detector bench's 0.73 to 0.78 fC per held volt near the null. Scaled back to today's gain near the null, the best of the others saturates at about 1.6 fC (17.6 uA, w=64 l=4), about twice today's, but it does so with a gain that doubles between the null and 0.9 V of held difference, through tails in triode. That gain and its spread over corners and nsel were not measured on the ring, so we did not take it.

## What would reach the target

- A complementary input (a degenerated PMOS pair beside the NMOS pair, its currents folded into the same mirrors) keeps one pair in its linear range from the held low end near 0 V to the high end near 2 V, so the charge can follow the held voltage's own compression. It needs its own gating, fill currents and source clamps, and a new balance of the standing currents at vctrl.
- A gentler held slope widens the phase range of the same 1 V, but the slope is set by the ring's sampler buffers in hasvel_ring, and slowing them moves the sampled crossing against the slip taps.

The detector bench was not rerun, because the cell in the tree is unchanged.

The gentler held slope was then taken inside hasvel_sspd, with a compensated divider at each sampler input that leaves the ring's buffers as they were. The note on the attenuator has the design and its figures.
