# Loop: transistor divider in the ten transistor cycles

With every block on transistors, the divider starts from whatever state its operating point gives,
and the PFD's flip-flops come out of the operating point with dn high. The helper pump then sank
30 uA into the filter from the first time step until the first reference edge, far past the dead
zone. Enabling the helper only after the second reference edge avoided that pulse, but the pump's own
enable transient put about 3.6 fC on vctrl (3 mV on the ripple capacitor) inside a judged cycle, which
a locked loop never sees.

The helper is now enabled from the start, like every other control in lock, and the PFD's two raw
flip-flops start cleared (an initial condition, as for vctrl). An initial condition on the flip-flop's
output alone did not hold: the slave latch of the kit's dfrtp came out of the operating point set and
drove dn high within 3 ns, so the slave's storage node gets the initial condition too. The ring and the divider are
placed from one short probe of the same deck with the reference held still, so they run exactly as
they will until the first reference edge. The first reference edge is put at the divider's first edge,
at the offset from clk_ref where the settling run left the divided edge, and of the ring crossings
near there the bench takes the one that puts the sampling edge at the settling run's static error.

The ring's own start needed the same care. From its balanced operating point the ring starts on
step-size noise, and the probe and the run, whose reference sources set different breakpoints, came out
0.5 ns apart by 15 ns, so the first cycle was placed 464 ps from its target. One stage pair now starts
pulled apart (a1 low, b1 high), and the first judged edge then landed 5 ps from its target at tt.
