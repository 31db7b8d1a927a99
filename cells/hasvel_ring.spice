.subckt hasvel_ring vdd vss vctrl vtrim band3 band2 band1 band0 outp outn tap_div tap_out tap_early tap_late

* TUNING CURRENT
* vtrim and vctrl each drive a source-degenerated follower. Their currents add in one PMOS diode, so the
* starving current is linear in either voltage and the trim steps stay even across the code range.
XMT vbp vtrim st vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide lvt keeps Vgs at 0.55 V, so the trim still acts near 0.45 V
XRT st vss vss sky130_fd_pr__res_high_po_0p69 l=23.2 $ about 11.5 kOhm, 0.5% of f per 7 mV
XMC vbp vctrl sc vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ a third of the trim follower
XRC sc vss vss sky130_fd_pr__res_high_po_0p69 l=70 $ about 33.5 kOhm, sets K_vco near 24%/V
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, same length as the PMOS starvers
XMPM vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies the sum at 1:1
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, same length as the NMOS starvers

* The starvers' gates take kickback from their drains every edge, so both gate lines are decoupled, vbp
* to vdd to keep the PMOS gate-source voltage steady.
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* RING
* Chain a runs a1, a2, a3 and chain b runs b1, b2, b3. Each half-stage also drives its partner node
* on the other chain through a latch inverter, which holds the chains in antiphase.
xa1 vdd vss vbp vbn a3 a1 b1 band3 band2 band1 band0 hasvel_ring_half
xb1 vdd vss vbp vbn b3 b1 a1 band3 band2 band1 band0 hasvel_ring_half
xa2 vdd vss vbp vbn a1 a2 b2 band3 band2 band1 band0 hasvel_ring_half
xb2 vdd vss vbp vbn b1 b2 a2 band3 band2 band1 band0 hasvel_ring_half
xa3 vdd vss vbp vbn a2 a3 b3 band3 band2 band1 band0 hasvel_ring_half
xb3 vdd vss vbp vbn b2 b3 a3 band3 band2 band1 band0 hasvel_ring_half

* SAMPLER BUFFERS
* The sampler's switches and hold capacitors kick and pull any node they sit on, so they see stage 1
* only through a buffer whose input is the same as a tap's.
xdrivep vdd vss a1 outp hasvel_ring_drive
xdriven vdd vss b1 outn hasvel_ring_drive

* TAPS
* Every stage node carries one buffer input. b3 rises 60 degrees before a1 and b2 60 degrees after it.
* The sampler buffer ramps into a far larger load than a tap, so at 700 MHz tap_early rises about 93
* degrees before the crossing of outp - outn and tap_late about 27 degrees after it.
xtapdiv vdd vss a2 tap_div hasvel_ring_tap
xtaplate vdd vss b2 tap_late hasvel_ring_tap
xtapout vdd vss a3 tap_out hasvel_ring_tap
xtapearly vdd vss b3 tap_early hasvel_ring_tap
.ends hasvel_ring

.subckt hasvel_ring_half vdd vss vbp vbn in out partner band3 band2 band1 band0

* FIXED INVERTER
XMNF out in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2x min length for flicker, alone runs the ring at 60% of the mid-trim frequency
XMPF out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt at its own minimum length, twice the NMOS for even edges

* STARVED INVERTER
XMNS out in ns vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ min length, since the starver sets this branch's current
XMPS out in ps vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ min length for under half the gate load of an lvt, wide so the starver limits up to full trim
XMNB ns vbn vss vss sky130_fd_pr__nfet_01v8 w=37 l=0.5 ad=10.73 as=10.73 pd=74.58 ps=74.58 $ 9.25x the vbn diode
XMPB ps vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=74 l=0.5 ad=21.46 as=21.46 pd=148.58 ps=148.58 $ 9.25x the vbp diode

* LATCH
XMNL partner out vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.3 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2x min length, 30% of the fixed inverter
XMPL partner out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice the NMOS

* FIXED LOAD
XCF out vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 29 fF, takes the place of the sampler load that stage 1 no longer carries and sets the fastest band

* BAND BANK
* An open switch leaves its node floating, so it follows the stage output through the MIM capacitor and
* the off state still adds its own series capacitance. The MIM sizes make the on-minus-off steps binary.
XC0 out x0 sky130_fd_pr__cap_mim_m3_1 w=3.06 l=3.06 $ 21 fF, a 15.7 fF step
XC1 out x1 sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.15 $ 37 fF, a 31.4 fF step
XC2 out x2 sky130_fd_pr__cap_mim_m3_1 w=5.72 l=5.72 $ 69 fF, a 62.8 fF step
XC3 out x3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 133 fF, a 125.6 fF step
XMSW0 x0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2 kOhm, a fifth of its capacitor's reactance at 700 MHz
XMSW1 x1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 1.1 kOhm, as bit 0
XMSW2 x2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 550 Ohm, as bit 0
XMSW3 x3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 270 Ohm, as bit 0

* WIRE ESTIMATES
cwout out vss 10f
cwx0 x0 vss 5f
cwx1 x1 vss 5f
cwx2 x2 vss 5f
cwx3 x3 vss 5f
.ends hasvel_ring_half

.subckt hasvel_ring_tap vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, about 4 fF on the ring node
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a mid-rail threshold
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fan-out of two, drives the divider or output buffer
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
.ends hasvel_ring_tap

.subckt hasvel_ring_drive vdd vss in out
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same input as a tap, so stage 1 is loaded like stages 2 and 3
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a mid-rail threshold
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ into the sampler's switches and hold capacitors, about 5.7 V/ns a side at the crossing, so the edge is a ramp and not a step
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal edges
.ends hasvel_ring_drive
