* cp: charge pump, Icp = (code + 3) x icp, cascoded sources steered to vctrl or a dump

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
* stack node
.ends cp_nor

* ---- one sinking group of n units, enabled at its sources ----
.subckt cp_sink d en icp vss n=1
XS s en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={n} ad=0.29 as=0.29 pd=2.58 ps=2.58
* enable, 10 mV drop at 5 uA a unit
XM d icp s vss sky130_fd_pr__nfet_01v8 w=2 l=2 m={n} mult={n} ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit, Vgs about 0.8 V at 5 uA, Vov about 0.15 V, L 2 for matching
Cw_s s vss {0.5e-15*n}
* local
.ends cp_sink

* ---- one sourcing group of n units, enabled at its sources ----
.subckt cp_source d enb vbp vdd vss n=1
XS s enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m={n} ad=0.58 as=0.58 pd=4.58 ps=4.58
* enable, active low
XM d vbp s vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m={n} mult={n} ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit, Vov about 0.14 V at 5 uA for headroom at the top of the window
Cw_s s vss {0.5e-15*n}
* local
.ends cp_source

* ---- top ----
.subckt cp vdd vss up upb dn dnb c2 c1 c0 icp preset vmid vctrl

* enables: every source is off while preset is high
Xip preset presetb vdd vss cp_inv
Xic0 c0 c0b vdd vss cp_inv
Xic1 c1 c1b vdd vss cp_inv
Xic2 c2 c2b vdd vss cp_inv
Xe0 c0b preset en0 vdd vss cp_nor
Xe1 c1b preset en1 vdd vss cp_nor
Xe2 c2b preset en2 vdd vss cp_nor
Xf0 en0 en0b vdd vss cp_inv
Xf1 en1 en1b vdd vss cp_inv
Xf2 en2 en2b vdd vss cp_inv
Cw_presetb presetb vss 2f
* to the base groups
Cw_c0b c0b vss 1f
* local
Cw_c1b c1b vss 1f
* local
Cw_c2b c2b vss 1f
* local
Cw_en0 en0 vss 1f
* local
Cw_en1 en1 vss 2f
* local
Cw_en2 en2 vss 3f
* local
Cw_en0b en0b vss 1f
* local
Cw_en1b en1b vss 2f
* local
Cw_en2b en2b vss 3f
* local

* nmos reference: wide-swing cascode diode fed by the bias block
XNrc icp vbnc nr vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78
* cascode, one tenth of the output cascode; gm/ID 14, nfet L0p5 table
XNr nr icp nrs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XNrs nrs vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches the enable drop
Cw_icp icp vss 5f
* gate line to every nmos unit
Cw_nr nr vss 1f
* local
Cw_nrs nrs vss 0.5f
* local

* down current: groups of 3, 1, 2 and 4 units
Xgn0 nn presetb icp vss cp_sink n=3
Xgn1 nn en0 icp vss cp_sink n=1
Xgn2 nn en1 icp vss cp_sink n=2
Xgn3 nn en2 icp vss cp_sink n=4
XNc nc vbnc nn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode, always on, gm/ID 14 at 50 uA (gm/ID table, L 0.5), Vdsat about 0.13 V
XNso vctrl dn nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* to the output while dn is high
XNsd dump dnb nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* to the dump otherwise
Cw_nn nn vss 5f
* sum of the groups
Cw_nc nc vss 2f
* local

* up current: the same groups, gates from the replica loop
Xgp0 pp preset vbp vdd vss cp_source n=3
Xgp1 pp en0b vbp vdd vss cp_source n=1
Xgp2 pp en1b vbp vdd vss cp_source n=2
Xgp3 pp en2b vbp vdd vss cp_source n=4
XPc pc vbpc pp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* cascode, always on, Vsg about 0.6 V at 50 uA
XPso vctrl upb pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* to the output while up is high
XPsd dump up pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* to the dump otherwise
Cw_pp pp vss 5f
* sum of the groups
Cw_pc pc vss 2f
* local
Cw_vbp vbp vss 5f
* gate line to every pmos unit
Cw_vctrl vctrl vss 5f
* output to the filter
Cw_dump dump vss 3f
* local

* replica: one unit each way, always on, drains at vrep
XPrs prs vss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches the enable
XPr prd vbp prs vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* unit
XPrc prc vbpc prd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
* cascode, one tenth
XPrw vrep vss prc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches the steering switch
XNrw vrep vdd nrc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches the steering switch
XNrrc nrc vbnc nrd vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78
* cascode, one tenth; gm/ID 14, nfet L0p5 table
XNru nrd icp nru vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XNrus nru vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches the enable
XCrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=2
* replica pole, 3 pF, dominant: the vbp line is a pole near 6 MHz
Cw_prs prs vss 0.5f
* local
Cw_prd prd vss 1f
* local
Cw_prc prc vss 1f
* local
Cw_nrc nrc vss 1f
* local
Cw_nrd nrd vss 1f
* local
Cw_nru nru vss 0.5f
* local
Cw_vrep vrep vss 2f
* local

* replica amplifier: pmos pair, diode loads, vbp from a mirrored diode
* The gain to vbp is only about one, so the big vbp line stays a fast pole.
XPt ot vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, 10 uA, lvt for a low Vsd so the pair works up to vdd - 0.45
XPia oa vctrl ot vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input, weak inversion, Vsg about 0.35 V
XPib ob vrep ot vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input
XNla oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load diode
XNlb ob ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load diode
XNmb vbp ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror to the vbp diode
XPd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* vbp diode, one unit
Cw_ot ot vss 1f
* local
Cw_oa oa vss 1f
* local
Cw_ob ob vss 1f
* local

* dump buffer: unity-gain follower of vctrl
XPft ft vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, 10 uA
XPfa fa vctrl ft vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* input
XPfb dump dump ft vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* feedback input
XNfa fa fa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror diode
XNfb dump fa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror output
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.4 pF, absorbs the one-sided dump current during a phase error
Cw_ft ft vss 1f
* local
Cw_fa fa vss 1f
* local

* bias: vbp0, the lvt tail gate, cascode gates
XNbt vbpt icp nbt vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XNbts nbt vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbt vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt diode, tails are two of it
Cw_vbpt vbpt vss 2f
* local
Cw_nbt nbt vss 0.5f
* local
XNb0 vbp0 icp nb0 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XNb0s nb0 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb0 vbp0 vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* diode, one unit
XPbn vbnc vbp0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit into the cascode diode
XNbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
* cascode gate about 1.0 V at 5 uA
XNbp vbpc icp nbp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit
XNbps nbp vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* cascode gate about vdd - 0.9 V at 5 uA
Cw_vbp0 vbp0 vss 2f
* local
Cw_nb0 nb0 vss 0.5f
* local
Cw_nbp nbp vss 0.5f
* local
Cw_vbnc vbnc vss 3f
* gate line to the cascodes
Cw_vbpc vbpc vss 3f
* gate line to the cascodes

* preset: vctrl to vmid
XTn vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L 0.3 keeps the off leakage on vctrl low at 125 C
Cw_vmid vmid vss 2f
* local

.ends cp
