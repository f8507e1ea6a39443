* vco: three-stage pseudo-differential current-starved ring, 5-bit band caps
* Each stage is two starved inverters (phases a, c) with a cross-coupled
* inverter pair between them, on per-stage rails tp/tn set by a PMOS head and
* an NMOS foot. Each stage carries 17 x (I(ivco) + tuning current).
* Fixed part: the ivco pin is the foot mirror's diode, so the bias block's
* 20 uA sets the floor of every band.
* Tuning: vctrl -> PMOS follower (+0.3 V level shift, so the V-I device
* conducts from vctrl = 0.5 V) -> lvt NMOS with 42 kOhm source degeneration
* -> PMOS mirror whose output is switched in binary groups by the band bits,
* so the tuning current grows with the switched capacitance (all five bits,
* 1 unit per cap unit, 12 base units).
* Bands: every ring node carries 31 MIM units of 2 x 2 um in binary groups,
* switched to vss by NMOS; a unit is on while its bit is 0 (code 0 slowest).
* An off unit's bottom plate is tied to its ring node through a small NMOS on
* while the bit is 1, so it follows the node at DC and never floats; a plate
* tied to vdd instead would swing 0.8 V above vdd.
* op/on: stage-3 phases through unstarved inverters, rail to rail.
.subckt vco vdd vss vctrl ivco b4 b3 b2 b1 b0 op on

* ---- bias: fixed current and mirrors ----
XMB1 ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ivco diode, 20-60 uA, Vgs 0.75 V, 2x min L for flicker (gm/ID table)
XMB2 vbp ivco vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of MB1 into the head diode, ratio 4: the head bias settles in about 2 ns after a start or band change
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ head diode, 4 units; heads are 17 units, so 17/4 of its current
* ---- tuning: follower, V-I, band-scaled mirror ----
XMV0 s1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ follower bias, about 2 uA from the head diode
XMV1 vss vctrl s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, weak inversion: Vsg 0.3 V, own well
XMV2 vt s1 sv vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ V-I, lvt so it conducts at vctrl 0.5 V; 4.5-18 uA
XRV sv vss vss sky130_fd_pr__res_high_po_0p35 l=44 $ about 42 kOhm degeneration: sets the V-I slope, 17 uA/V
XMT0 vt vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tuning diode, 28 units, Vsg 0.5 V leaves MV2 0.2 V
XMTB ivco vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ base tuning, 12 units, always on: fine range of the top bands
XMG4 t4 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b4 tuning group, 1 unit per cap unit
XMS4 ivco b4 t4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ group switch, on while b4 = 0; under 10 uA
XMG3 t3 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b3 tuning group, 1 unit per cap unit
XMS3 ivco b3 t3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ group switch, on while b3 = 0; under 10 uA
XMG2 t2 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b2 tuning group, 1 unit per cap unit
XMS2 ivco b2 t2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ group switch, on while b2 = 0; under 10 uA
XMG1 t1 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b1 tuning group, 1 unit per cap unit
XMS1 ivco b1 t1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ group switch, on while b1 = 0; under 10 uA
XMG0 t0 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b0 tuning group, 1 unit per cap unit
XMS0 ivco b0 t0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ group switch, on while b0 = 0; under 10 uA
* ---- band bit inverters: nb high turns cap units on ----
XMI4n nb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
XMI4p nb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balance
XMI3n nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
XMI3p nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balance
XMI2n nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
XMI2p nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balance
XMI1n nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
XMI1p nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balance
XMI0n nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, static
XMI0p nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for balance
* ---- stage 1: a3 -> a1, c3 -> c1 ----
XMH1 tp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ head, 17/4 x MB3: 0.35 mA a stage near 1 GHz, 2x min L
XMN1 tn1 ivco vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ foot, 17 x MB1, 2x min L
XMAa1n a1 a3 tn1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main, strong vs the starve devices so current sets f
XMAa1p a1 a3 tp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ main, 2x NMOS (FO4 table)
XMAc1n c1 c3 tn1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main, strong vs the starve devices so current sets f
XMAc1p c1 c3 tp1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ main, 2x NMOS (FO4 table)
XML1an a1 c1 tn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch, 0.3 x main: holds phases apart
XML1ap a1 c1 tp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch
XML1cn c1 a1 tn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XML1cp c1 a1 tp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch
* ---- stage 2: a1 -> a2, c1 -> c2 ----
XMH2 tp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ head, 17/4 x MB3: 0.35 mA a stage near 1 GHz, 2x min L
XMN2 tn2 ivco vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ foot, 17 x MB1, 2x min L
XMAa2n a2 a1 tn2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main, strong vs the starve devices so current sets f
XMAa2p a2 a1 tp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ main, 2x NMOS (FO4 table)
XMAc2n c2 c1 tn2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main, strong vs the starve devices so current sets f
XMAc2p c2 c1 tp2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ main, 2x NMOS (FO4 table)
XML2an a2 c2 tn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch, 0.3 x main: holds phases apart
XML2ap a2 c2 tp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch
XML2cn c2 a2 tn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XML2cp c2 a2 tp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch
* ---- stage 3: a2 -> a3, c2 -> c3 ----
XMH3 tp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=17 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ head, 17/4 x MB3: 0.35 mA a stage near 1 GHz, 2x min L
XMN3 tn3 ivco vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=17 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ foot, 17 x MB1, 2x min L
XMAa3n a3 a2 tn3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main, strong vs the starve devices so current sets f
XMAa3p a3 a2 tp3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ main, 2x NMOS (FO4 table)
XMAc3n c3 c2 tn3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ main, strong vs the starve devices so current sets f
XMAc3p c3 c2 tp3 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ main, 2x NMOS (FO4 table)
XML3an a3 c3 tn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch, 0.3 x main: holds phases apart
XML3ap a3 c3 tp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch
XML3cn c3 a3 tn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch
XML3cp c3 a3 tp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch
* ---- band units: MIM 2 x 2 um (9.2 fF) per unit, NMOS 0.6 um per unit ----
* switch Ron about 1.5 kOhm a unit (estimate): Q near 10 at 1 GHz
* XMR: plate tie to the ring node, on while the bit is 1; min size adds
* about 1 fF a group to the node (estimate)
XCa14 a1 da14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
XMSa14 da14 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa14 da14 b4 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa13 a1 da13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMSa13 da13 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa13 da13 b3 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa12 a1 da12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMSa12 da12 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa12 da12 b2 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa11 a1 da11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMSa11 da11 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa11 da11 b1 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa10 a1 da10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMSa10 da10 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa10 da10 b0 a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc14 c1 dc14 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
XMSc14 dc14 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc14 dc14 b4 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc13 c1 dc13 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMSc13 dc13 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc13 dc13 b3 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc12 c1 dc12 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMSc12 dc12 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc12 dc12 b2 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc11 c1 dc11 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMSc11 dc11 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc11 dc11 b1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc10 c1 dc10 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMSc10 dc10 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc10 dc10 b0 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa24 a2 da24 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
XMSa24 da24 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa24 da24 b4 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa23 a2 da23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMSa23 da23 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa23 da23 b3 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa22 a2 da22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMSa22 da22 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa22 da22 b2 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa21 a2 da21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMSa21 da21 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa21 da21 b1 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa20 a2 da20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMSa20 da20 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa20 da20 b0 a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc24 c2 dc24 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
XMSc24 dc24 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc24 dc24 b4 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc23 c2 dc23 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMSc23 dc23 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc23 dc23 b3 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc22 c2 dc22 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMSc22 dc22 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc22 dc22 b2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc21 c2 dc21 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMSc21 dc21 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc21 dc21 b1 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc20 c2 dc20 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMSc20 dc20 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc20 dc20 b0 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa34 a3 da34 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
XMSa34 da34 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa34 da34 b4 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa33 a3 da33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMSa33 da33 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa33 da33 b3 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa32 a3 da32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMSa32 da32 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa32 da32 b2 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa31 a3 da31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMSa31 da31 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa31 da31 b1 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa30 a3 da30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMSa30 da30 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRa30 da30 b0 a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc34 c3 dc34 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
XMSc34 dc34 nb4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc34 dc34 b4 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc33 c3 dc33 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
XMSc33 dc33 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc33 dc33 b3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc32 c3 dc32 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
XMSc32 dc32 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc32 dc32 b2 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc31 c3 dc31 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
XMSc31 dc31 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc31 dc31 b1 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc30 c3 dc30 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
XMSc30 dc30 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRc30 dc30 b0 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- output inverters ----
XMOpn op c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF in about 30 ps
XMOpp op c3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS
XMOnn on a3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 15 fF in about 30 ps
XMOnp on a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x NMOS
* ---- wire loads ----
* ring nodes, local
Cw_a1 a1 vss 3f
Cw_a2 a2 vss 3f
Cw_a3 a3 vss 3f
Cw_c1 c1 vss 3f
Cw_c2 c2 vss 3f
Cw_c3 c3 vss 3f
* stage rails, local
Cw_tp1 tp1 vss 2f
Cw_tp2 tp2 vss 2f
Cw_tp3 tp3 vss 2f
Cw_tn1 tn1 vss 2f
Cw_tn2 tn2 vss 2f
Cw_tn3 tn3 vss 2f
* bias and tuning, run along the ring
Cw_vbp vbp vss 3f
Cw_ivco ivco vss 3f
Cw_s1 s1 vss 1f
Cw_sv sv vss 1f
Cw_vt vt vss 1f
Cw_t4 t4 vss 1f
Cw_t3 t3 vss 1f
Cw_t2 t2 vss 1f
Cw_t1 t1 vss 1f
Cw_t0 t0 vss 1f
* bit lines, across all six nodes
Cw_nb4 nb4 vss 3f
Cw_nb3 nb3 vss 3f
Cw_nb2 nb2 vss 3f
Cw_nb1 nb1 vss 3f
Cw_nb0 nb0 vss 3f
Cw_b4 b4 vss 3f
Cw_b3 b3 vss 3f
Cw_b2 b2 vss 3f
Cw_b1 b1 vss 3f
Cw_b0 b0 vss 3f
* cap bottom plates, short
Cw_da14 da14 vss 1f
Cw_da13 da13 vss 1f
Cw_da12 da12 vss 1f
Cw_da11 da11 vss 1f
Cw_da10 da10 vss 1f
Cw_dc14 dc14 vss 1f
Cw_dc13 dc13 vss 1f
Cw_dc12 dc12 vss 1f
Cw_dc11 dc11 vss 1f
Cw_dc10 dc10 vss 1f
Cw_da24 da24 vss 1f
Cw_da23 da23 vss 1f
Cw_da22 da22 vss 1f
Cw_da21 da21 vss 1f
Cw_da20 da20 vss 1f
Cw_dc24 dc24 vss 1f
Cw_dc23 dc23 vss 1f
Cw_dc22 dc22 vss 1f
Cw_dc21 dc21 vss 1f
Cw_dc20 dc20 vss 1f
Cw_da34 da34 vss 1f
Cw_da33 da33 vss 1f
Cw_da32 da32 vss 1f
Cw_da31 da31 vss 1f
Cw_da30 da30 vss 1f
Cw_dc34 dc34 vss 1f
Cw_dc33 dc33 vss 1f
Cw_dc32 dc32 vss 1f
Cw_dc31 dc31 vss 1f
Cw_dc30 dc30 vss 1f
* outputs
Cw_op op vss 3f
Cw_on on vss 3f
.ends vco
