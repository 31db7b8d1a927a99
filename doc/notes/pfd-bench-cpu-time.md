# PFD bench took three minutes a corner

The first pfd bench ran one transient for each fixed case (six of 70 ns) and a separate bisection for each
sign (two times seven of 50 ns). It took 194 s of one thread at tt and 166 s at ff, too long for a bench
that signoff runs at three corners.

The fixed cases now share one 135 ns run. Each cycle has its own lag in the divided clock's PWL, dz_en is
dropped through its kit buffer between the last dead-zone cycle and the open-pulse cycles, and each slip is
read around the rising ref edge after its own cycle. The bisection searches both signs in the same runs,
up in the cycle at 22 ns and dn in the cycle at 42 ns, with eight halvings of 0.6 to 2.6 ns. A corner now
takes about 80 s.

| Figure | Passing value |
|---|---|
| dead_zone_ns | 1.2 to 1.8 (smaller of the two signs) |
| dead_zone_up_ns, dead_zone_dn_ns | each sign, printed for reference |
| slip_beyond | 1 (a pulse 2.5 ns beyond ref, either sign, gives slip high 0.5 ns before and after the next rising ref edge) |
| slip_inside | 0 (a 0.8 ns offset, either sign, gives slip low at both reads) |
| slip_covers | 1 (the latch was set at every bisection offset whose pulse reached the output) |
| open_lead_net_ps, open_lag_net_ps | up less dn width with dz_en low at +0.3 and -0.3 ns, near +300 and -300 |
