.subckt hasvel_sspd vdd vss inp inn s_track s_hold sspd_en nsel1 nsel0 bias vsp vsn vctrl

* SWITCH DRIVERS
* trk comes through an always-on transmission gate and two inverters, trkb through three inverters,
* and trk crossing mid-supply is the sampling edge. The attenuated inputs cross near 1.0 V, where the NMOS
* switches have about 0.1 V of overdrive and open while trk is still near 1.6 V. The PMOS switches carry
* most of the tracking there and open as trkb passes 0.5 V, at tt within a picosecond of the sampling edge.
XM1 trk1 vdd s_track vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, delay equal to XM3/XM4
XM2 trk1 vss s_track vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, delay equal to XM3/XM4
XM3 trkb1 s_track vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on s_track
XM4 trkb1 s_track vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XM3
XM5 trk2 trk1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper
XM6 trk2 trk1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper
XM7 trkb2 trkb1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper
XM8 trkb2 trkb1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper
XM9 trk trk2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 ps falling edge at the sampling instant
XM10 trk trk2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ rising edge only starts tracking
XM11 trkb trkb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ falling edge only starts tracking
XM12 trkb trkb2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ rising edge within a few ps of trk
Cw1 trk vss 5f $ wire across both switch pairs
Cw2 trkb vss 5f $ wire across both switch pairs

* ATTENUATOR
* Each input reaches its switches through a compensated divider to vref, so the held difference moves
* about 0.4 as far per ps as it did on the bare inputs, and the pair's 1 V of linear range spans about
* 2.5 times the phase. The switches, hold capacitor and pair gate put about 130 fF on xp while tracking,
* which is counted on the lower side of the divider. The divider loads the ring's buffer as the switches
* alone did, because a lighter load sharpens the buffer's edge and gives back the slope the divider
* takes away. The resistors are low enough that the charge the hold node brings back when tracking
* resumes decays within the track (about 3.5 ns against 9.6 ns), so no held value carries into the next.
XR5 inp xp vss sky130_fd_pr__res_high_po_0p35 l=22 $ 22 kOhm, under 30 uA from the ring's buffer
XC3 inp xp sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77 $ 159 fF, about 110 fF in series with the lower side, the switches' load on the buffer
XR6 xp vref vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ 10.3 kOhm, ratio about 0.3 with XR5 and the contacts
XC4 xp vref sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ 219 fF, with the switches' 130 fF matches XR5 and XC3's time constant
XR7 inn xn vss sky130_fd_pr__res_high_po_0p35 l=22 $ matches XR5
XC9 inn xn sky130_fd_pr__cap_mim_m3_1 w=8.77 l=8.77 $ matches XC3
XR8 xn vref vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ matches XR6
XC10 xn vref sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3 $ matches XC4
Cw8 xp vss 2f $ wire to the switches
Cw9 xn vss 2f $ wire to the switches

* The inputs' mean (about 0.9 V) also pulls on vref through 16 kOhm, so the divider sits above it and
* vref settles near 1.15 V, which puts the held common mode near 1.25 V.
XR9 vdd vref vss sky130_fd_pr__res_high_po_0p35 l=30 $ 30 kOhm, about 22 uA
XR10 vref vss vss sky130_fd_pr__res_high_po_0p35 l=160 $ 160 kOhm
XC11 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, takes the switches' common-mode charge
Cw10 vref vss 5f $ wire to both dividers

* SAMPLER
* Each hold node has the smallest MIM that is drawn as a device of its own, so part of the held charge
* sits on a capacitor whose value layout does not move. The switches and the pump gate add most of the
* hold capacitance beside it, and each femtofarad more lags the hold node further behind the ring's
* crossing. The ring reaches the sampler only through its own buffers and the attenuator, so no dummy
* balances its load.
XM13 xp trk vsp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=1.45 pd=11.16 ps=10.58 $ low threshold for the mid-rail sample, two fingers share the hold-side diffusion
XM14 xp trkb vsp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=2.9 pd=21.16 ps=20.58 $ minimum length of the low-threshold PMOS, wide because it does most of the tracking near 1.0 V
XM15 xn trk vsn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=1.45 pd=11.16 ps=10.58 $ matches XM13
XM16 xn trkb vsn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=2.9 pd=21.16 ps=20.58 $ matches XM14
XC1 vsp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ hold capacitor, about 9 fF
XC2 vsn vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches XC1
Cw3 vsp vss 3f $ wire to the pump
Cw4 vsn vss 3f $ wire to the pump

* PUMP GATE AND GAIN SELECT
* The pump starts about 1.6 ns after s_hold rises, once the pair has settled on the new sample, and
* stops as soon as s_hold falls, before the sampler closes again.
XM25 hd1 s_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.4 ns a stage
XM26 hd1 s_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XM25
XM27 hd2 hd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XM28 hd2 hd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XM29 hd3 hd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XM30 hd3 hd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XM31 hold_late hd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
XM32 hold_late hd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
XM33 henb s_hold hx1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high NAND stack, tripled
XM34 hx1 hold_late hx2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high NAND stack, tripled
XM35 hx2 sspd_en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high NAND stack, tripled
XM36 henb s_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XM37 henb hold_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XM38 henb sspd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND pull-up
XM39 hen henb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four small steering gates
XM40 hen henb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice XM39
XM41 short0 nsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
XM42 short0 nsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select
XM43 short1 nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select
XM44 short1 nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select

* BIAS
XM45 bias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ takes the 10 uA sink, 20 units of 0.5 uA
XM46 nbias bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA tail reference
XM47 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of a tail
XM48 vbnc bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA
XM49 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, about 0.3 V across the NMOS mirrors
XM50 vbpc nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA
XM51 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ narrow and long, about 0.3 V across the PMOS mirrors
* The bias nodes are decoupled, because the tails and cascodes couple the tracked ring and the output
* steps into them through their gate capacitance and the mirrors then talk to each other.
XC5 bias vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XC6 nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XC7 vbnc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF
XC8 vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* TRANSCONDUCTOR
* The pair's difference current is (vsp - vsn) / R, with R the resistance between sa and sb and the
* pair's own source resistance. R steps as N x 16.6 kOhm (N = 12 + nsel), so gm tracks the filter's
* res_high_po and falls as 14/N. The sources settle for a few nanoseconds after the clamp lets go and
* the charge this moves does not scale with R, so the gain is cut in the output mirrors and not by a
* larger R, which would flatten the nsel steps. While tracking, the ring swings the gates rail to
* rail and the sources would follow the peaks, so they are clamped until the sampling edge.
XM52 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4.4 uA tail, long for output resistance, which adds to the gm without scaling with R
XM53 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM52
XM54 da vsp sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for headroom, small gate on the hold node, whose offset is under 1 ps of phase
XM55 db vsn sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM54
XR1 sa r1 vss sky130_fd_pr__res_high_po_0p35 l=85.8 $ six units less the pair's own source resistance
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=16.89 $ one unit of 16.6 kOhm, in for nsel0 = 1
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=34.75 $ two units, in for nsel1 = 1
XR4 r3 sb vss sky130_fd_pr__res_high_po_0p35 l=85.8 $ matches XR1
XM56 r1 short0 r2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on resistance under 1% of one unit
XM57 r2 short1 r3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on resistance under 1% of two units
XM58 sa trk clamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps sa while tracking, lets go at the sampling edge
XM59 sb trk clamp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM58
XM60 clamp clamp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the pair current while the ring swings the gates, holds near 0.35 V
Cw6 sa vss 2f $ wire to the resistor meander
Cw7 sb vss 2f $ wire to the resistor meander

* CURRENT STEERING
* The pair and its tails never switch. While tracking, the pair's drain currents go to the dumps and
* two fill currents of the tails' size keep the mirrors at their operating point, so only the held
* signal reaches the mirrors and they never slew.
XM61 da henb pag vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair to mirror while holding
XM62 da hen dga vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pair to dump while tracking
XM63 db henb pbg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM61
XM64 db hen dgb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM62
XM65 fa0 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fill, matches the tails
XM66 fb0 nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fill, matches the tails
XM67 fa vbnc fa0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XM54 with its gate near the held common mode
XM68 fb vbnc fb0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM67
XM69 fa hen pag vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fill to mirror while tracking
XM70 fa henb dga vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fill to dump while holding
XM71 fb hen pbg vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM69
XM72 fb henb dgb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM70
XM73 dga dga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ dump at the mirror's gate voltage
XM74 dgb dgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches XM73

* OUTPUT MIRRORS
* Wide-swing cascoded mirrors built from one unit device. Each diode side has 10 units in parallel
* and each output three in series, so both branches divide by 30 and their standing currents of
* 147 nA nearly cancel at vctrl. The division makes up for the attenuator and holds the charge
* gain near 0.018 fC/ps at N = 14 on the ring at tt. Longer output stacks would divide further with
* fewer diode units, but their slow channels spread a cycle's charge over the next cycles. The output
* stacks hold 6 um2 of gate for matching, because a 1% mismatch between them is 0.029 fC a cycle, or
* 1.6 ps. The pair's two diode loads differ in W/L (5.5 and 5), and the few tens of millivolts between
* its drains move its offset by well under a millivolt, against some 9 mV of held voltage per ps.
* The sampler's tracking lag puts the pump's null 18 ps early at tt and 35 ps at ss. The sink stack's lower
* unit is shorter, so some 0.2 fC a cycle more leaves vctrl than enters it. That charge moves the null late by
* its own size over the charge gain, most where the gain is lowest, and the ss lag is the largest.
XM75 pas pag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ 4.4 uA, short for a fast gate node
XM76 pag vbpc pas vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XM77 pa2s pag vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ matches XM75
XM78 na vbpc pa2s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM76
XM79 nas na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 m=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4.4 uA, 10 units
XM80 na vbnc nas vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XM81 nos na nom vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ upper unit of the stack
XM81B nom na nom2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ middle unit
XM81C nom2 na vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lower unit, shortened so the sink outruns the source by about 8 % of the standing current
XM82 vctrl vbnc nos vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short, so its source follows within a few ns at 147 nA
XM83 pbs pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4.4 uA, 10 units
XM84 pbg vbpc pbs vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM76
XM85 pos pbg pom vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.07 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower unit of the stack
XM85B pom pbg pom2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ middle unit
XM85C pom2 pbg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ upper unit, the stack sources branch B into vctrl
XM86 vctrl vbpc pos vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches XM82
Cw5 vctrl vss 5f $ wire to the filter
.ends
