* bias: bandgap-referenced currents (Vref/Rb, Rb of the loop filter resistor's kind) and the three preset levels
* The amplifier bias and a trickle into vbg are always on, so the core needs no start-up switch.
.subckt bias vdd vss icp ivco icml ic2c imon vlo vmid vhi

* ---- always-on bias for the amplifiers ----
XB1  bn   vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2.8 uA at tt, follows the supply; sets both tails
XB2  bn   bn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS bias diode

* ---- bandgap core ----
* The amplifier holds ta = tb, so both branches carry (vbg - Vbe1)/Ra set by
* matched resistors; the signal below the point is ln8 kT/q at any current.
XPB  vbg  pgb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3
* core source, 4.3 uA at tt, gm/ID 13
XTk  vbg  vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trickle, 1.7 uA at tt: turns the diodes on with pgb at vdd
XRa1 vbg  ta   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
* Ra upper, 93.5 kOhm
XRa2 ta   na   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
* Ra lower, 93.5 kOhm
XQa  vss  vss  na   sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q1, x1, 3 uA
XRb1 vbg  tb   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
* branch B upper, 93.5 kOhm, matches Ra
XRb2 tb   nb   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
* branch B lower, 93.5 kOhm
XRp  nb   ne   vss  sky130_fd_pr__res_high_po_0p69 l=37.5
* R1, 18.2 kOhm: Ra/R1 sets the slope of vbg
XQb1 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb2 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb3 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb4 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb5 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb6 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb7 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb8 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q2, 8 units, common centroid around Q1

* core amplifier: NMOS pair at 0.85 to 1.05 V
XA1  t1   bn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, copy of bn, 2.7 uA
XA2  o1   tb   t1   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input, diode side
XA3  pgb  ta   t1   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input, output side
XA4  o1   o1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* load diode, same Vsg as the core source
XA5  pgb  o1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* load mirror
XC1  pgb  vdd  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* dominant pole, 0.2 pF

* ---- V-to-I: nr = vbg across Rb ----
* unit source: pfet_01v8_lvt W/L 5, Vsg 0.64 V at 5 uA, gm/ID 9 (tt op). The regular
* pfet_01v8 has |Vth| of 0.85 to 0.9 V at L 0.3 to 0.5 (gm/ID table), which leaves no
* room for a cascode at 1.71 V.
XPa  nr   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reference source, unit, not cascoded: nr sits at vbg
XRr1 nr   nrm  vss  sky130_fd_pr__res_high_po_0p69 l=259.6
* Rb upper, 123 kOhm
XRr2 nrm  vss  vss  sky130_fd_pr__res_high_po_0p69 l=259.6
* Rb lower, 123 kOhm: 5 uA at vbg

* V-to-I amplifier: NMOS pair at vbg, output drives pg directly
XV1  t2   bn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, copy of bn
XV2  o2   nr   t2   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input, diode side
XV3  pg   vbg  t2   vss  sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input, output side
XV4  o2   o2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* load diode, same Vsg as the units
XV5  pg   o2   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* load mirror
XCg  pgz  vdd  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* dominant pole with the units' gates, 0.4 pF
XRg  pg   pgz  vss  sky130_fd_pr__res_high_po_0p69 l=50
* zero, 24 kOhm: without it the loop rang for 3 us

* cascode bias: pc = 0.4 vbg
XPc  pc   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* unit into 0.4 Rb
XRc  pc   vss  vss  sky130_fd_pr__res_high_po_0p69 l=207.5
* 98.4 kOhm: the mains keep 0.4 V of Vsd at ss, 1.71 V, -40 C

* ---- outputs: cascoded units ----
XOp1 m1   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* icp, 1 unit, 5 uA
XOc1 icp  pc   m1   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* icp cascode
XOp2 m2   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* ivco, 4 units, 20 uA
XOc2 ivco pc   m2   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* ivco cascode
XOp3 m3   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* icml, 4 units, 20 uA
XOc3 icml pc   m3   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
* icml cascode
XOp4 m4   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
* ic2c, 2 units, 10 uA
XOc4 ic2c pc   m4   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
* ic2c cascode
XOp5 m5   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* imon, w 1 against the units' 5: 1.4 uA at tt (narrow-width effect), all the vctrl monitor needs
XOc5 imon pc   m5   vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* imon cascode

* ---- preset levels: vlo, vmid, vhi ----
* A ladder of 18 equal units from vdd: vlo = 5/18, vmid = 9/18, vhi = 13/18 of vdd.
* At 1.71 and 1.89 V vlo and vhi sit 25 mV from 0.5 V and vdd - 0.5 V; a bandgap
* level would move more than that with the bandgap's own mismatch.
XRl1  vdd  r1   vss sky130_fd_pr__res_high_po_0p35 l=17.6
* unit 18 kOhm, 324 kOhm in all, 5.6 uA; vlo and vhi see 65 kOhm
XRl2  r1   r2   vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl3  r2   r3   vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl4  r3   r4   vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl5  r4   vhi  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl6  vhi  r6   vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl7  r6   r7   vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl8  r7   r8   vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl9  r8   vmid vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl10 vmid r10  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl11 r10  r11  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl12 r11  r12  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl13 r12  vlo  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl14 vlo  r14  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl15 r14  r15  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl16 r15  r16  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl17 r16  r17  vss sky130_fd_pr__res_high_po_0p35 l=17.6
XRl18 r17  vss  vss sky130_fd_pr__res_high_po_0p35 l=17.6

* ---- wire loads ----
Cw_bn   bn   vss 2f
* bias, to both tails
Cw_vbg  vbg  vss 4f
* to resistor arrays
Cw_pgb  pgb  vss 1f
* local
Cw_ta   ta   vss 2f
* tap to amplifier
Cw_tb   tb   vss 2f
* tap to amplifier
Cw_na   na   vss 2f
* Q1
Cw_nb   nb   vss 2f
* local
Cw_ne   ne   vss 3f
* Q2 array
Cw_t1   t1   vss 1f
* local
Cw_o1   o1   vss 1f
* local
Cw_pc   pc   vss 8f
* cascode gate, spans all units
Cw_nr   nr   vss 2f
* to Rb
Cw_nrm  nrm  vss 1f
* local
Cw_t2   t2   vss 1f
* local
Cw_o2   o2   vss 1f
* local
Cw_pgz  pgz  vss 1f
* local
Cw_pg   pg   vss 10f
* mirror gate, spans all units
Cw_m1   m1   vss 1f
* local
Cw_m2   m2   vss 1f
* local
Cw_m3   m3   vss 1f
* local
Cw_m4   m4   vss 1f
* local
Cw_m5   m5   vss 1f
* local
Cw_icp  icp  vss 20f
* route to pump
Cw_ivco ivco vss 20f
* route to VCO
Cw_icml icml vss 20f
* route to prescaler
Cw_ic2c ic2c vss 20f
* route to converter
Cw_imon imon vss 10f
* route to the vctrl monitor
Cw_vlo  vlo  vss 20f
Cw_vmid vmid vss 20f
Cw_vhi  vhi  vss 20f
* routes to pump
.ends bias
