.subckt hasvel_filter vdd vss vctrl preset vpreset fll_en

* LOOP FILTER
xr_zero vctrl zero vss sky130_fd_pr__res_high_po_0p35 l=34.21 $ 35 kOhm, proportional path dominant
xc_zero0 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_zero1 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_zero2 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_zero3 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_zero4 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_zero5 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_zero6 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_zero7 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of eight 10 pF plates
xc_ripple vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35 $ 1.2 pF
cwire_zero zero vss 30f $ wire estimate, about 200 um across the eight plates
cwire_ctrl vctrl vss 6f $ wire estimate, resistors to ripple cap and switch

* ACQUISITION BYPASS
* R times 80 pF is 180 cycles at ss, too slow for the helper to charge the zero node before the hand-over.
* While fll_en is high a 12 kOhm branch across R gives the helper's loop a zero of its own near critical
* damping, and it opens with the helper's pump at the hand-over.
xn_fll_b fll_b fll_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_fll_b fll_b fll_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
xn_fll_on fll_on fll_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_fll_on fll_on fll_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
xr_bypass vctrl bypass vss sky130_fd_pr__res_high_po_0p35 l=11.1 $ 12 kOhm, helper damping near 1 with the switch
xn_bypass bypass fll_on zero vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 0.4 to 1.9 kOhm with the PMOS over 0.5 to 1.3 V
xp_bypass bypass fll_b zero vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, carries the top of the range
cwire_bypass bypass vss 3f $ wire estimate, resistor end to switch

* PRESET CONTROL
xn_preset_b preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_preset_b preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
xn_preset_on preset_on preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_preset_on preset_on preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ also sources the buffer's reference current

* PRESET BUFFER
* The 35 kOhm tap can't charge 81 pF by 0.4 V in 0.5 us, so a follower enabled by preset drives both
* filter nodes and vpreset sees gates only. The RC at its input keeps the tail's swing at turn-on off the tap.
xr_input vpreset target vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
xc_input target vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the kick to about 10 mV at the tap
xr_reference preset_on reference vss sky130_fd_pr__res_high_po_0p35 l=90 $ about 12 uA while preset is high
xn_reference reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
xn_tail tail reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 180 uA, slews 81 pF at 2 V/us
xn_plus mirror target tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt leaves the tail headroom at 0.9 V in, wide for the doubled tail
xn_minus drive drive tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xn_plus
xp_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt for swing up to 1.3 V at 90 uA, long for gain
xp_drive drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xp_mirror

* BUFFER PARKING
* With preset low the follower's output would float up on the lvt PMOS leakage and leak through the
* open switches into the filter (80 pA at ss and 105 C). It is parked at vpreset and its PMOS held off.
xp_park_mirror mirror preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds a gate
xn_park_drive drive preset_b vpreset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries leakage only

* PRESET SWITCHES
xn_switch_ctrl vctrl preset_on drive vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider settles faster but leaks more from its junctions at 105 C
xp_switch_ctrl vctrl preset_b drive vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS
xn_switch_zero zero preset_on drive vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the vctrl switch for twice the plates
xp_switch_zero zero preset_b drive vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the NMOS
.ends
