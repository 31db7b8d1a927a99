.subckt hasvel_filter vdd vss vctrl preset vpreset

* LOOP FILTER
* R takes the proportional path's share of the loop gain. C1 stays at 40 pF, because the helper must charge
* it through R before the hand-over, and at 80 pF the cold lock missed its time at ss.
xr_zero vctrl zero vss sky130_fd_pr__res_high_po_0p35 l=34.21 $ 35 kOhm, proportional path dominant
xc_zero0 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of four 10 pF plates
xc_zero1 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of four 10 pF plates
xc_zero2 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of four 10 pF plates
xc_zero3 zero vss sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6 $ one of four 10 pF plates
xc_ripple vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35 $ 1.2 pF
cwire_zero zero vss 15f $ wire estimate, about 100 um across the four plates
cwire_ctrl vctrl vss 6f $ wire estimate, resistor to ripple cap and switch

* PRESET CONTROL
xn_preset_b preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_preset_b preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS
xn_preset_on preset_on preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xp_preset_on preset_on preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ also sources the buffer's reference current

* PRESET BUFFER
* The 35 kOhm tap can't charge 41 pF by 0.4 V in 1.5 us, so a follower enabled by preset drives both
* filter nodes and vpreset sees gates only. The RC at its input keeps the tail's swing at turn-on off the tap.
xr_input vpreset target vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kOhm
xc_input target vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the kick to about 10 mV at the tap
xr_reference preset_on reference vss sky130_fd_pr__res_high_po_0p35 l=90 $ about 12 uA while preset is high
xn_reference reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
xn_tail tail reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 90 uA, slews 41 pF at 2 V/us
xn_plus mirror target tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt leaves the tail headroom at 0.9 V in, large for offset
xn_minus drive drive tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xn_plus
xp_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for swing up to 1.3 V, long for gain
xp_drive drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xp_mirror

* BUFFER PARKING
* With preset low the follower's output would float up on the lvt PMOS leakage and leak through the
* open switches into the filter (80 pA at ss and 105 C). It is parked at vpreset and its PMOS held off.
xp_park_mirror mirror preset_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds a gate
xn_park_drive drive preset_b vpreset vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, carries leakage only

* PRESET SWITCHES
xn_switch_ctrl vctrl preset_on drive vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider settles faster but leaks more from its junctions at 105 C
xp_switch_ctrl vctrl preset_b drive vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS
xn_switch_zero zero preset_on drive vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the vctrl switch
xp_switch_zero zero preset_b drive vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS
.ends
