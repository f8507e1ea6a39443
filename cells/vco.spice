* vco: three-stage pseudo-differential current-starved ring, six band bits
.subckt vco vdd vss vctrl ivco b5 b4 b3 b2 b1 b0 op on

* fixed current: Vgs of MR1 across RR
XMR1 ivco rx vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wide: its Vgs falls with temperature and takes the ring current with it, cancelling the ring's own speed-up
XMR2 vr ivco rx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt, so ivco sits low enough for the bias output's headroom
XRR rx vss vss sky130_fd_pr__res_high_po_0p35 l=18
XMP1 vr vr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 fn vr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirrors
XMB1 fn fn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ foot diode; feet are 17 units
XMB2 vbp fn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio 2: the head bias settles within a few ns of a start or band change
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ head diode; heads are 17 units

* tuning: follower, V-I, band-scaled mirror
XMV0 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ follower bias, about 2 uA
XMV1 vss vctrl s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt in its own well: lifts vctrl about 0.3 V so the V-I conducts from 0.5 V
XMV2 vt s1 sv vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRV sv vss vss sky130_fd_pr__res_high_po_0p35 l=30 $ degeneration: sets the tuning slope
XMT0 vt vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tuning diode, 16 units
XMTB fn vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ base tuning, the fixed capacitance's share
XMG5 t5 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit per cap unit
XMS5 fn b5 t5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the bit is 0
XMG4 t4 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 fn b4 t4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3 t3 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 fn b3 t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2 t2 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 fn b2 t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1 t1 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 fn b1 t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0 t0 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS0 fn b0 t0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bit inverters
XMI5n nb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5p nb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI4n nb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4p nb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI3n nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3p nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2n nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2p nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1n nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1p nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI0n nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0p nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 1
XMH1 tp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ starved: 2x min L, saturated with the mains above
XMN1 tn1 fn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ starved: 2x min L
XMAa1n a1 a3 tn1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mains strong against the starving devices, so the current sets the delay
XMAa1p a1 a3 tp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x NMOS
XMAc1n c1 c3 tn1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAc1p c1 c3 tp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML1an a1 c1 tn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch 0.3 x main: holds the phases apart
XML1ap a1 c1 tp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML1cn c1 a1 tn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XML1cp c1 a1 tp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 2
XMH2 tp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 tn2 fn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAa2n a2 a1 tn2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAa2p a2 a1 tp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMAc2n c2 c1 tn2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAc2p c2 c1 tp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2an a2 c2 tn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XML2ap a2 c2 tp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML2cn c2 a2 tn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XML2cp c2 a2 tp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* stage 3
XMH3 tp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 tn3 fn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAa3n a3 a2 tn3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAa3p a3 a2 tp3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMAc3n c3 c2 tn3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAc3p c3 c2 tp3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML3an a3 c3 tn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XML3ap a3 c3 tp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XML3cn c3 a3 tn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XML3cp c3 a3 tp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* outputs
XMOpn op c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the prescaler and output buffer inputs
XMOpp op c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOnn on a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOnp on a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band capacitors: one MIM a group on each ring node, switched to vss while its bit is 0. An off group leaves its
* plate wiring and its switch's junction on the node, so each MIM is its binary share plus that, which keeps the
* steps binary. A switch finger serves about 9 fF: weaker switches let the stage capacitance drift with their Ron
* over temperature. XMR ties an off group's plate to its node, so it never floats.
XCa15 a1 da15 sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88
XMSa15 da15 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa15 da15 b5 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa14 a1 da14 sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
XMSa14 da14 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa14 da14 b4 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa13 a1 da13 sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
XMSa13 da13 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa13 da13 b3 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa12 a1 da12 sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
XMSa12 da12 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa12 da12 b2 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa11 a1 da11 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XMSa11 da11 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa11 da11 b1 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa10 a1 da10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMSa10 da10 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa10 da10 b0 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc15 c1 dc15 sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88
XMSc15 dc15 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc15 dc15 b5 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc14 c1 dc14 sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
XMSc14 dc14 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc14 dc14 b4 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc13 c1 dc13 sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
XMSc13 dc13 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc13 dc13 b3 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc12 c1 dc12 sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
XMSc12 dc12 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc12 dc12 b2 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc11 c1 dc11 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XMSc11 dc11 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc11 dc11 b1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc10 c1 dc10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMSc10 dc10 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc10 dc10 b0 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa25 a2 da25 sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88
XMSa25 da25 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa25 da25 b5 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa24 a2 da24 sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
XMSa24 da24 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa24 da24 b4 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa23 a2 da23 sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
XMSa23 da23 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa23 da23 b3 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa22 a2 da22 sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
XMSa22 da22 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa22 da22 b2 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa21 a2 da21 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XMSa21 da21 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa21 da21 b1 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa20 a2 da20 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMSa20 da20 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa20 da20 b0 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc25 c2 dc25 sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88
XMSc25 dc25 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc25 dc25 b5 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc24 c2 dc24 sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
XMSc24 dc24 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc24 dc24 b4 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc23 c2 dc23 sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
XMSc23 dc23 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc23 dc23 b3 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc22 c2 dc22 sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
XMSc22 dc22 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc22 dc22 b2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc21 c2 dc21 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XMSc21 dc21 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc21 dc21 b1 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc20 c2 dc20 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMSc20 dc20 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc20 dc20 b0 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa35 a3 da35 sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88
XMSa35 da35 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa35 da35 b5 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa34 a3 da34 sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
XMSa34 da34 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa34 da34 b4 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa33 a3 da33 sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
XMSa33 da33 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa33 da33 b3 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa32 a3 da32 sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
XMSa32 da32 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa32 da32 b2 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa31 a3 da31 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XMSa31 da31 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa31 da31 b1 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa30 a3 da30 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMSa30 da30 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRa30 da30 b0 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc35 c3 dc35 sky130_fd_pr__cap_mim_m3_1 w=9.88 l=9.88
XMSc35 dc35 nb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=21 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc35 dc35 b5 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc34 c3 dc34 sky130_fd_pr__cap_mim_m3_1 w=6.86 l=6.86
XMSc34 dc34 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc34 dc34 b4 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc33 c3 dc33 sky130_fd_pr__cap_mim_m3_1 w=4.87 l=4.87
XMSc33 dc33 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc33 dc33 b3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc32 c3 dc32 sky130_fd_pr__cap_mim_m3_1 w=3.49 l=3.49
XMSc32 dc32 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc32 dc32 b2 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc31 c3 dc31 sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
XMSc31 dc31 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc31 dc31 b1 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc30 c3 dc30 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMSc30 dc30 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRc30 dc30 b0 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated until drawn: 15 fF a ring node, 3 fF a capacitor group's plate
Cw_da15 da15 vss 3f
Cw_da14 da14 vss 3f
Cw_da13 da13 vss 3f
Cw_da12 da12 vss 3f
Cw_da11 da11 vss 3f
Cw_da10 da10 vss 3f
Cw_a1 a1 vss 15f
Cw_dc15 dc15 vss 3f
Cw_dc14 dc14 vss 3f
Cw_dc13 dc13 vss 3f
Cw_dc12 dc12 vss 3f
Cw_dc11 dc11 vss 3f
Cw_dc10 dc10 vss 3f
Cw_c1 c1 vss 15f
Cw_da25 da25 vss 3f
Cw_da24 da24 vss 3f
Cw_da23 da23 vss 3f
Cw_da22 da22 vss 3f
Cw_da21 da21 vss 3f
Cw_da20 da20 vss 3f
Cw_a2 a2 vss 15f
Cw_dc25 dc25 vss 3f
Cw_dc24 dc24 vss 3f
Cw_dc23 dc23 vss 3f
Cw_dc22 dc22 vss 3f
Cw_dc21 dc21 vss 3f
Cw_dc20 dc20 vss 3f
Cw_c2 c2 vss 15f
Cw_da35 da35 vss 3f
Cw_da34 da34 vss 3f
Cw_da33 da33 vss 3f
Cw_da32 da32 vss 3f
Cw_da31 da31 vss 3f
Cw_da30 da30 vss 3f
Cw_a3 a3 vss 15f
Cw_dc35 dc35 vss 3f
Cw_dc34 dc34 vss 3f
Cw_dc33 dc33 vss 3f
Cw_dc32 dc32 vss 3f
Cw_dc31 dc31 vss 3f
Cw_dc30 dc30 vss 3f
Cw_c3 c3 vss 15f
Cw_tp1 tp1 vss 2f
Cw_tp2 tp2 vss 2f
Cw_tp3 tp3 vss 2f
Cw_tn1 tn1 vss 2f
Cw_tn2 tn2 vss 2f
Cw_tn3 tn3 vss 2f
Cw_vbp vbp vss 3f
Cw_fn fn vss 3f
Cw_ivco ivco vss 3f
Cw_s1 s1 vss 1f
Cw_sv sv vss 1f
Cw_vt vt vss 1f
Cw_op op vss 3f
Cw_on on vss 3f
Cw_rx rx vss 1f
Cw_vr vr vss 1f
Cw_nb0 nb0 vss 3f
Cw_b0 b0 vss 3f
Cw_t0 t0 vss 1f
Cw_nb1 nb1 vss 3f
Cw_b1 b1 vss 3f
Cw_t1 t1 vss 1f
Cw_nb2 nb2 vss 3f
Cw_b2 b2 vss 3f
Cw_t2 t2 vss 1f
Cw_nb3 nb3 vss 3f
Cw_b3 b3 vss 3f
Cw_t3 t3 vss 1f
Cw_nb4 nb4 vss 3f
Cw_b4 b4 vss 3f
Cw_t4 t4 vss 1f
Cw_nb5 nb5 vss 3f
Cw_b5 b5 vss 3f
Cw_t5 t5 vss 1f
.ends vco
