# Static error from the sampler's tracking lag

On the buffered ring at tt the sspd bench gives a static error of −21.4 ps, of which the held zero is −20.9 ps and the net parasitic charge 0.013 fC a cycle. We tested the suspects one at a time.

- Pump and gating edges. Both inputs were held at 0.9 V through 2 kOhm and a ring node's 100 fF, and vctrl was held by a source at 0.55, 0.9 and 1.25 V. The net charge was −0.031, −0.033 and −0.037 fC a cycle with the mirrors dividing by 22, about 1 ps of phase, and the held difference was −1 mV. The mirrors' standing currents and the steering edges are therefore not the cause at any point of the control range. This run was not repeated after the mirrors were changed to divide by 33.
- Tracking lag. Waveforms at a sampling edge show the hold nodes about 10 ps behind the inputs while the inputs are near the rails and 20 to 30 ps behind near mid-rail, where both devices of each transmission gate are weak and the lvt NMOS carries body effect. At the mid-supply crossing of trk the held difference was −0.46 V against −0.33 V at the inputs.
- Injection at turn-off. The low side dropped by 150 mV and the high side rose by 105 mV, which roughly doubles the held difference (the sampler's gain near 2) but moves its zero by only a few ps, since both sides inject alike at the crossing.
- Kick on the inputs. The turn-off stalls the input difference for about 15 ps before the edge, and the dummy, connecting about 15 ps after the edge with a charge from the start of the hold, steepens the crossing there. The ring's own edge is not moved by this, but the sampler sees a lagging input, which adds a few ps in the same direction.
- Clamp release and dummy timing were not isolated in a separate run.

The offset is therefore set by the sampler's bandwidth with its present hold capacitance and by the slow edge of the sampler buffer (about 8 mV/ps on each side, a 1.6 V swing over some 200 ps), not by the pump.

## Attempts

- Hold capacitors XC1 and XC2 removed, dummy capacitors cut to 5 fF. The zero moved by no more than the fit's scatter (about −24 to −33 ps against −18 to −28 ps for the present cell), because the junctions, overlaps and channels of the switches make up most of the hold node.

A wider NMOS switch (20 um) was prepared but not run. The lag would fall only if the switch resistance near mid-rail falls faster than the node capacitance rises, and a stronger sampler buffer in the ring would also cut the input kicks. The static error remains above the 10 ps target.
