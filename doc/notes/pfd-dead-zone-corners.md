# Dead zone too short at ff

The first dead-zone lines were kit delay cells only (four dlygate4sd3_1, a dlygate4sd2_1 and a
dlymetal6s2s_1). The pfd bench gave 1.46 ns at tt and 1.07 ns at ff, under the 1.2 ns floor, because every
gate in the line and in the reset path runs at about 0.73 of its tt delay at ff (fast, cold, 1.89 V).

We measured the candidates on their own at each corner before choosing a mix. Delays are relative to tt.

| Element | ss | ff |
|---|---|---|
| res_high_po and MIM stage with a kit inverter sensing it | 1.29 | 0.76 |
| dlygate4sd3_1, rising | 0.80 | 0.72 |
| other kit delay cells and inverters | 1.32 to 1.45 | 0.74 to 0.80 |

Nothing in the allowed device set keeps more than about 0.76 of its delay at ff, since res and cap are
both low there. The ff dead zone is therefore about 0.73 of the tt one whatever the mix, and tt and ff
together bound the design to roughly 5% of margin at each end of the 1.2 to 1.8 ns window. The mix only
has to keep ss between them. dlygate4sd3_1 runs faster when hot, so a line of those alone would leave ss
near the floor, and the RC stage pulls ss back up.

The line is now an RC stage (res_high_po_0p35 into 100 fF of MIM, discharged by the raw pulse and
recharged by a PMOS when it ends) followed by three dlygate4sd3_1. We set its length in four runs of the
pfd bench, reading the smaller of the two signs.

| Line | tt | ss | ff |
|---|---|---|---|
| kit delay cells only | 1.46 ns | not run | 1.07 ns |
| RC with 12 um of resistor, two dlygate4sd3_1 | 1.89 ns | 2.06 ns | 1.39 ns |
| RC with 5.5 um, three dlygate4sd3_1 | 1.62 ns | 1.49 ns | 1.18 ns |
| RC with 7 um, three dlygate4sd3_1 | 1.75 ns | 1.67 ns | 1.28 ns |
| RC with 6.6 um, three dlygate4sd3_1 | 1.71 ns | 1.63 ns | 1.25 ns |

The last line leaves 0.09 ns below the ceiling at tt and 0.05 ns above the floor at ff. The up sign runs
about 0.04 ns longer than the dn sign at every corner.
