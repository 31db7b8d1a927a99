# Phase-frequency detector

hasvel_pfd is a tri-state PFD of two kit dfrtp_1 flip-flops, clocked by ref and div with D tied high. A
NAND of the two outputs resets both through a dlygate4sd1_1, so each raw pulse carries a reset path of
about 0.33 ns and the slower flip-flop is cleared before the faster one releases the NAND.

Each raw pulse also runs down its own delay line. The line starts with an RC stage (a res_high_po of
about 7.7 kOhm into a 100 fF MIM, discharged through the resistor while the raw pulse stands and sensed by
a kit inv_1), followed by three dlygate4sd3_1. A pulse survives when it still stands at the end of its
line, so a survivor appears only when ref and div are further apart than the dead zone. Gate delays alone
lose about 27 % at ff, and the RC stage holds up better there, while the delay cells, which run faster
when hot, offset the RC stage's growth at ss (`pfd-dead-zone-corners.md`). With dz_en high the outputs up
and dn are the survivors. With dz_en low they are the raw pulses, and the detector behaves as an ordinary
PFD with its reset delay.

A survivor of either sign sets a latch (a dfrtp_1 clocked by the survivor), whatever dz_en is. A dfrtn_1
copies the latch to slip at the falling ref edge, and the latch is cleared from about 0.3 to 0.65 ns after
that edge, once the copy has been taken. slip therefore changes only at falling ref edges and is steady
for the logic's rising edge. The latch sets a little before the output crosses mid-supply, so slip may
also report a runt that never reaches the pump, but never misses a pulse that does.

## Ports

| Port | Use |
|---|---|
| ref, div | clk_ref from the reference buffer, div from the divider |
| dz_en | high enables the dead zone |
| up, dn | to the helper pump, up when ref leads div |
| slip | high for one ref cycle after a pulse beyond the dead zone |

## Results

The pfd bench (schematic) makes ref and div from 50 MHz pulses with 100 ps edges through kit clkbuf_4
cells, sets dz_en through a kit buf_2, loads up and dn with kit inv_2 inputs and 10 fF, and loads slip with
a kit dfxtp_1 and 10 fF. The dead zone is found for each sign by bisection to 8 ps, as the least offset
whose pulse crosses mid-supply at the output. Each row below is one run of
`python3 -m hasvel.bench benches/pfd.sp --corner CORNER`.

| Corner | Dead zone, up / dn | Slip at +-2.5 ns | Slip at +-0.8 ns | dz_en low, +-0.3 ns net |
|---|---|---|---|---|
| tt | 1.752 / 1.713 ns | set across the next edge | none | +283.8 / -325.3 ps |
| ss | 1.674 / 1.627 ns | set across the next edge | none | +277.9 / -331.7 ps |
| ff | 1.284 / 1.252 ns | set across the next edge | none | +287.9 / -323.6 ps |

At every offset that the bisection tried, slip was set whenever the output pulsed. The margins are thin
(0.05 ns under the 1.8 ns ceiling for up at tt, 0.05 ns over the 1.2 ns floor for dn at ff), because no
mix of these elements keeps more than about 0.76 of its tt delay at ff. A resistor with a negative
temperature coefficient would widen them.
