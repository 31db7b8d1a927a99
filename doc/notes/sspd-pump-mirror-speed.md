# Slow pump mirrors smeared the charge over several cycles

The pump first divided its branch currents by 16 with mirrors built from 16 unit devices on the diode side. Each diode node then carried about 0.5 pF and the charge of one cycle leaked into the next two. A later version with 11 units of w = 0.5, l = 4 um on every diode still delivered only a third of a cycle's charge in that cycle, because the PMOS diode of branch A and its copy held 44 um2 of gate at 4.4 uA. The PMOS diode and copy of branch A are now one short device each (w = 5.5, l = 1 um), the ratioed diodes use w = 1, l = 2 um PMOS and w = 0.5, l = 4 um NMOS units, and 90% of a cycle's charge arrives within it (step response in the sspd bench). Two fill currents of the tails' size feed the mirror diodes while tracking, so the mirrors stay at their operating point and never slew. The NMOS output stack loses more current to body effect than the PMOS one, so the lower PMOS unit is 2.07 um long, which leaves 2 nA of standing imbalance at held zero and no net charge under the ring drive.

The diode sides had 26 units each, so that the mirrors divided by 78 (see the charge gain note), and about 0.6 cycles of a cycle's charge arrived in the next two cycles. Behind the attenuator they have 10 units each and divide by 30, and the staircase at N = 14 gives shares of 0.70, 0.30 and 0.01 over the first three cycles (see the note on the attenuator).
