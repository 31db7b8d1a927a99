# Held common mode pulled down by the sampler

With an 8 um low-threshold PMOS against a 10 um NMOS, the NMOS channel charge and overlap dominated at turn-off and pulled both held nodes down by 70 to 180 mV. At a ring crossing near 0.8 V the pair's tails then ran out of headroom during the hold, the branch currents fell, and the output mirrors saw a common-mode step every cycle that their unequal paths turned into a large current transient. The PMOS switches are now 16 um, which cancels the NMOS charge at mid-rail (held common mode within 15 mV of the input). The remaining signal-dependent injection gives the sampler a differential gain of about 1.9.

The hold nodes have since lost their MIM capacitors and the PMOS switches are 20 um, to cut the hold nodes' lag (see the static error note). The PMOS charge now dominates, and on the drive of benches/sspd_alone.sp at tt the held common mode sits at 1.50 to 1.56 V against the buffers' crossing at 0.99 V (fixed-phase runs, schematic). The pump still works at every corner, but its charge gain spreads from 0.014 fC/ps at ss to 0.037 fC/ps at ff (see the charge gain note).
