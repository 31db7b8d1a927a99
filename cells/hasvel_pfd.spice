.subckt hasvel_pfd vdd vss ref div dz_en up dn slip
* PHASE-FREQUENCY DETECTOR
xupff ref vdd resetb vss vss vdd vdd upraw sky130_fd_sc_hd__dfrtp_1 $ x1, drives two gates and the dead-zone line
xdnff div vdd resetb vss vss vdd vdd dnraw sky130_fd_sc_hd__dfrtp_1 $ as xupff
xboth upraw dnraw vss vss vdd vdd bothb sky130_fd_sc_hd__nand2_1 $ x1, fans out to one delay cell
cwire_ref ref vss 4f $ wire estimate, about 30 um to three flip-flops and the clear line
cwire_upraw upraw vss 4f $ wire estimate, about 30 um to the line, the gate and the latch
cwire_dnraw dnraw vss 4f $ wire estimate, as upraw

* RESET DELAY
* Lets the slower flip-flop finish its own reset before the faster one releases the NAND.
xrdly bothb vss vss vdd vdd resetb sky130_fd_sc_hd__dlygate4sd1_1 $ shortest kit delay cell, about 0.12 ns

* DEAD-ZONE DELAY LINES
* A raw pulse reaches its output only if it outlasts its own copy delayed by an RC stage and three
* dlygate4sd3_1. Gate delays alone lose 27% at ff, so part of the delay is a res_high_po and MIM stage, and
* the dlygate4sd3_1, which runs faster when hot, offsets the RC's growth at ss. The RC node idles high and
* discharges through the resistor while the raw pulse stands.
xup_reset uprc upraw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the node in about 0.2 ns
xup_sink upres upraw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 kOhm, small beside the resistor
xup_r uprc upres vss sky130_fd_pr__res_high_po_0p35 l=6.6 $ about 7.7 kOhm, sets the dead zone
xup_c uprc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, large enough that edge bias barely adds to the corner spread
xup_sense uprc vss vss vdd vdd upd1 sky130_fd_sc_hd__inv_1 $ trips near mid-supply
xupd2 upd1 vss vss vdd vdd upd2 sky130_fd_sc_hd__dlygate4sd3_1 $ about 0.39 ns, 0.8 of that at ss
xupd3 upd2 vss vss vdd vdd upd3 sky130_fd_sc_hd__dlygate4sd3_1 $ as xupd2
xupd4 upd3 vss vss vdd vdd updly sky130_fd_sc_hd__dlygate4sd3_1 $ as xupd2
xdn_reset dnrc dnraw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the up line
xdn_sink dnres dnraw vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xup_sink
xdn_r dnrc dnres vss sky130_fd_pr__res_high_po_0p35 l=6.6 $ as xup_r
xdn_c dnrc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as xup_c
xdn_sense dnrc vss vss vdd vdd dnd1 sky130_fd_sc_hd__inv_1 $ as xup_sense
xdnd2 dnd1 vss vss vdd vdd dnd2 sky130_fd_sc_hd__dlygate4sd3_1 $ as xupd2
xdnd3 dnd2 vss vss vdd vdd dnd3 sky130_fd_sc_hd__dlygate4sd3_1 $ as xupd2
xdnd4 dnd3 vss vss vdd vdd dndly sky130_fd_sc_hd__dlygate4sd3_1 $ as xupd2

* DEAD-ZONE SELECT
xdzinv dz_en vss vss vdd vdd dzb sky130_fd_sc_hd__inv_1 $ x1, static select
xupgate updly dzb upraw vss vss vdd vdd up sky130_fd_sc_hd__o21a_2 $ x2 drives the pump switch drivers and wire
xdngate dndly dzb dnraw vss vss vdd vdd dn sky130_fd_sc_hd__o21a_2 $ as xupgate

* SLIP LATCH
* Any pulse that outlasts its delayed copy sets the latch, whatever dz_en says.
xsurvive upraw updly dnraw dndly vss vss vdd vdd survive sky130_fd_sc_hd__a22o_1 $ x1, clocks one flip-flop
xlatch survive vdd clearb vss vss vdd vdd latched sky130_fd_sc_hd__dfrtp_1 $ x1, one flip-flop load

* SLIP REGISTER ON THE FALLING REF EDGE
* The latch is cleared from about 0.3 to 0.65 ns after ref falls, once the register has taken its value.
xslipff ref latched vdd vss vss vdd vdd slip sky130_fd_sc_hd__dfrtn_1 $ x1, drives one logic input
xclr1 ref vss vss vdd vdd refd1 sky130_fd_sc_hd__dlygate4sd1_1 $ sets the clear start after the register's hold
xclr2 refd1 vss vss vdd vdd refd2 sky130_fd_sc_hd__dlygate4sd3_1 $ sets the clear width
xclear refd1 refd2 vss vss vdd vdd clearb sky130_fd_sc_hd__or2b_1 $ x1, one reset input
.ends
