* cp: charge pump, Icp = (code + 3) x Iu with Iu = 3.3 uA, and the preset driver

* ---- inverter, FO4 74 ps (inverter table) ----
.subckt cp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cp_inv

* ---- two-input NOR ----
.subckt cp_nor a b y vdd vss
XMNa y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPb y b m   vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cw_m m vss 0.5f
.ends cp_nor

* ---- transmission gate, on while en is high ----
.subckt cp_tg a b en enb vdd vss wn=1 wp=2
XMN a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cp_tg

* ---- one sinking group of n units, enabled at its sources ----
* Each group has its own cascode, so a unit's drain sits where the replica's does at any code.
.subckt cp_sink d en icp vbnc vss n=1
XS s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={n} mult={n} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable, 7 mV drop at 3.3 uA a unit
XM m icp s vss sky130_fd_pr__nfet_01v8 w=2 l=2 m={n} mult={n} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, L 2 for matching
XC d vbnc m vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 m={n} mult={n} ad=0.46 as=0.46 pd=3.78 ps=3.78
Cw_s s vss {0.5e-15*n}
Cw_m m vss {0.5e-15*n}
.ends cp_sink

* ---- one sourcing group of n units, enabled at its sources ----
.subckt cp_source d enb vbp vbpc vdd vss n=1
XS s enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={n} mult={n} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, active low
XM m vbp s vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m={n} mult={n} ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, Vov about 0.12 V for headroom at the top of the window
XC d vbpc m vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 m={n} mult={n} ad=0.7 as=0.7 pd=5.38 ps=5.38
Cw_s s vss {0.5e-15*n}
Cw_m m vss {0.5e-15*n}
.ends cp_source

* ---- top ----
.subckt cp vdd vss up upb dn dnb c2 c1 c0 icp preset psel1 psel0 vlo vmid vhi vctrl vc1

* ---- code enables; the sources stay on through preset ----
Xip preset presetb vdd vss cp_inv
Xic0 c0 en0b vdd vss cp_inv
Xic1 c1 en1b vdd vss cp_inv
Xic2 c2 en2b vdd vss cp_inv
Xf0 en0b en0 vdd vss cp_inv
Xf1 en1b en1 vdd vss cp_inv
Xf2 en2b en2 vdd vss cp_inv

* ---- nmos reference: wide-swing cascode diode fed by the bias block ----
* icp is one bias unit (5.2 uA at tt); the reference is 1.54 units wide, so Iu = 3.3 uA.
XNrc icp vbnc nr vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.72 as=0.72 pd=5.58 ps=5.58 $ cascode, current density of the groups' cascodes
XNr nr icp nrs vss sky130_fd_pr__nfet_01v8 w=3.08 l=2 ad=0.89 as=0.89 pd=6.74 ps=6.74
XNrs nrs vdd vss vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.46 as=0.46 pd=3.74 ps=3.74 $ matches the enable drop

* ---- down current: groups of 3, 1, 2 and 4 units ----
Xgn0 nc vdd icp vbnc vss cp_sink n=3
Xgn1 nc en0 icp vbnc vss cp_sink n=1
Xgn2 nc en1 icp vbnc vss cp_sink n=2
Xgn3 nc en2 icp vbnc vss cp_sink n=4
* Near the top of the window regular nmos switches saturate, so nc moves by their threshold
* difference when the current steers. lvt devices stay out of saturation longer; W 2 L 0.3 for area.
XNso ox dn nc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNsd dump dnb nc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- up current: the same groups, gates from the replica loop ----
Xgp0 pc vss vbp vbpc vdd vss cp_source n=3
Xgp1 pc en0b vbp vbpc vdd vss cp_source n=1
Xgp2 pc en1b vbp vbpc vdd vss cp_source n=2
Xgp3 pc en2b vbp vbpc vdd vss cp_source n=4
XPso ox upb pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsd dump up pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- output: to vctrl, or to the dump while preset is high ----
Xto ox vctrl presetb preset vdd vss cp_tg wn=4 wp=8 $ 0.5 kOhm, 17 mV at 33 uA
Xtd ox dump preset presetb vdd vss cp_tg wn=1 wp=2

* ---- replica: eight units each way, always on, drains at vrep ----
* Its mismatch is the pump's up/down mismatch: at two units a side it gave most of the
* worst samples' offset at 0.5 V, so it has eight, for 20 uA more.
XPrs prs vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPr prd vbp prs vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight units of area, a quarter of the two-unit mismatch
XPrc prc vbpc prd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 m=8 mult=8 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ cascode, as in the groups
XPrw vrep vss prc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNrw vrep vdd nrc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 Iu each, as at two units
XNrrc nrc vbnc nrd vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 m=8 mult=8 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ cascode, as in the groups
XNru nrd icp nru vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNrus nru vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=8 $ replica pole, 12 pF, dominant: four times the replica's gm, so four times the cap for 42 to 64 degrees of margin

* ---- replica amplifier: complementary pairs, vbp from a mirrored diode ----
* The pmos pair carries the loop at the bottom of the window and the nmos pair at the
* top; each alone needs half its tail in the vbp diode, so neither saturates alone.
XPt ot vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail, 2 Iu
XPia oa vctrl ot vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPib ob vrep ot vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion
XNla oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNlb ob ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNt nt icp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 2 Iu
XNia qa vctrl nt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNib qb vrep nt vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPla qa qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPlb qb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPmq ob qa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos pair's share into the ob diode
XNmb vbp ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ vbp diode, one unit: needs Iu, half of either tail

* ---- dump buffer: unity-gain follower of vctrl, complementary pairs ----
* Every switching moves the pump's summing nodes (about 45 fF) between dump and vctrl,
* so 1 mV of follower offset is about 1.4 ps of static phase offset: large, long devices.
* lvt pmos match about three times worse than nmos (kit mismatch coefficients), so the lvt
* pair has twice and the lvt mirror four times the area of their nmos counterparts.
XPft ft vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPfa fa vctrl ft vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPfb dump dump ft vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNfa fa fa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNfb dump fa vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNgt gt icp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNga ga vctrl gt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNgb dump dump gt vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPga ga ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPgb dump ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, absorbs the one-sided dump current during a phase error

* ---- bias: lvt tail gate, cascode gates ----
XNbt vbpt icp nbt vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbts nbt vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbt vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt diode; a tail of w 4 is one Iu
XNb0 vbp0 icp nb0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb0s nb0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb0 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPbn vbnc vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode gate about 1.05 V: units at 0.34 V
XNbp vbpc icp nbp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNbps nbp vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ units at 0.3 V, cascodes saturated up to vctrl = vdd - 0.45 V

* ---- preset driver: level select ----
Xp1 psel1 p1b vdd vss cp_inv
Xp0 psel0 p0b vdd vss cp_inv
Xslo psel1 p0b slo vdd vss cp_nor
Xshi p1b psel0 shi vdd vss cp_nor
Xsmid slo shi smid vdd vss cp_nor
Xilo slo slob vdd vss cp_inv
Xihi shi shib vdd vss cp_inv
Ximid smid smidb vdd vss cp_inv
Xtlo vlo lv slo slob vdd vss cp_tg
Xtmid vmid lv smid smidb vdd vss cp_tg
Xthi vhi lv shi shib vdd vss cp_tg

* ---- preset driver: rail-to-rail follower on vc1, on while preset is high ----
* Both pairs feed both outputs: the sink gate d1 takes p1 and the mirror of n2,
* the source gate e1 takes n1 and the mirror of p2.
XDps dps presetb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDpt dpt vbpt dps vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 8 Iu
XDns dns preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDnt dnt icp dns vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, 8 Iu
XDp1 d1 lv dpt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDp2 d2 vc1 dpt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDn1 e1 lv dnt vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XDn2 e2 vc1 dnt vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ pairs of 32 um2: the lvt pair alone is 1.9 mV of offset
XDd1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDd2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDe1 e1 e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDe2 e2 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDx1 d1 e2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDx2 e1 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 2 for Vds and area: at L 0.5 the outputs' Vds gave 10 mV of offset at the edges
XDon don d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDop dop e1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 m=8 mult=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ outputs, 8 times the diodes: 0.2 mA slews C1 from a rail in 0.3 us
XDsn vc1 preset don vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDsp vc1 presetb dop vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ series switches: an off lvt output leaks 2 nA at 27 C
XDcn d1 presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDcp e1 preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold the outputs off while preset is low
Xts vctrl vc1 preset presetb vdd vss cp_tg wn=2 wp=4 $ shorts R1 while preset is high

* ---- wire loads ----
* gate lines across the unit array
Cw_icp icp vss 8f
Cw_vbp vbp vss 5f
Cw_vbnc vbnc vss 3f
Cw_vbpc vbpc vss 3f
Cw_vbpt vbpt vss 4f
* outputs and summing nodes
Cw_vctrl vctrl vss 5f
Cw_vc1 vc1 vss 5f
Cw_ox ox vss 3f
Cw_dump dump vss 3f
Cw_nc nc vss 6f
Cw_pc pc vss 6f
Cw_lv lv vss 3f
Cw_vlo vlo vss 2f
Cw_vmid vmid vss 2f
Cw_vhi vhi vss 2f
* enables and selects
Cw_presetb presetb vss 4f
Cw_en0 en0 vss 1f
Cw_en1 en1 vss 2f
Cw_en2 en2 vss 3f
Cw_en0b en0b vss 1f
Cw_en1b en1b vss 2f
Cw_en2b en2b vss 3f
Cw_p1b p1b vss 1f
Cw_p0b p0b vss 1f
Cw_slo slo vss 1f
Cw_shi shi vss 1f
Cw_smid smid vss 1f
Cw_slob slob vss 1f
Cw_shib shib vss 1f
Cw_smidb smidb vss 1f
* local
Cw_nr nr vss 1f
Cw_nrs nrs vss 0.5f
Cw_prs prs vss 0.5f
Cw_prd prd vss 1f
Cw_prc prc vss 1f
Cw_nrc nrc vss 1f
Cw_nrd nrd vss 1f
Cw_nru nru vss 0.5f
Cw_vrep vrep vss 2f
Cw_ot ot vss 1f
Cw_oa oa vss 1f
Cw_ob ob vss 1f
Cw_nt nt vss 1f
Cw_qa qa vss 1f
Cw_qb qb vss 1f
Cw_ft ft vss 1f
Cw_fa fa vss 1f
Cw_gt gt vss 1f
Cw_ga ga vss 1f
Cw_nbt nbt vss 0.5f
Cw_vbp0 vbp0 vss 2f
Cw_nb0 nb0 vss 0.5f
Cw_nbp nbp vss 0.5f
Cw_dps dps vss 1f
Cw_dpt dpt vss 1f
Cw_dns dns vss 1f
Cw_dnt dnt vss 1f
Cw_d1 d1 vss 2f
Cw_d2 d2 vss 1f
Cw_e1 e1 vss 2f
Cw_e2 e2 vss 1f
Cw_don don vss 1f
Cw_dop dop vss 1f
.ends cp
