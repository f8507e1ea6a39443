* bias: bandgap-referenced currents (Vref/Rb, Rb of the loop filter resistor's kind) and the three preset levels
* The amplifier bias and a trickle into vbg are always on, so the core needs no start-up switch.
.subckt bias vdd vss icp ivco icml ic2c imon vlo vmid vhi

* ---- always-on bias for the amplifiers ----
XB1  bn   vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2.8 uA at tt, follows the supply; sets both tails
XB2  bn   bn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS bias diode

* ---- bandgap core ----
* The amplifier holds na = nb, so both branches carry (vbg - Vbe1)/Ra set by
* matched resistors, and vbg = Vbe1 + (Rb/R1) ln8 kT/q. Its inputs sit on the
* emitter nodes: from a tap partway up, the mismatch of the resistors below the
* taps adds to the amplifier's offset, and both see a gain 1/(tap share) higher.
XPB  vbg  pgb  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* core source, 3.4 uA at tt: Vsg 0.83 V, near the loads' Vsg plus degeneration, so pgb sits by o1
XTk  vbg  vss  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* trickle, 2.5 uA at tt, 3.8 at fast: turns the diodes on with pgb at vdd and charges the pair's gates
XRa1 vbg  ta   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
XRa2 ta   na   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
XQa  vss  vss  na   sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q1, x1, 3 uA
XRb1 vbg  tb   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
XRb2 tb   nb   vss  sky130_fd_pr__res_high_po_0p69 l=197.1
* Ra and Rb, two 93.5 kOhm units each, interleaved
XRp  nb   ne   vss  sky130_fd_pr__res_high_po_0p69 l=37.5
* R1, 18.2 kOhm: Rb/R1 sets the slope of vbg
XQb1 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb2 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb3 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb4 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb5 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb6 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb7 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQb8 vss  vss  ne   sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q2, 8 units, common centroid around Q1

* core amplifier: lvt NMOS pair at Vbe (0.53 to 0.82 V), degenerated lvt loads.
* Offset reaches vbg times 1 + Rb/R1 = 11.3: sigma 0.43 mV from the pair, 0.3 mV
* from the loads. The kit scales a device's mismatch by mult, not m: mult = m.
XA1  t1   bn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, copy of bn, 2.7 uA
XA2  o1   nb   t1   vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
XA3  pgb  na   t1   vss  sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8
* input pair, 320 um2 a side, common centroid
XA4  o1   o1   s4   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XA5  pgb  o1   s5   vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
* load diode and mirror
XRs4 vdd  s4   vss  sky130_fd_pr__res_high_po_0p69 l=300
XRs5 vdd  s5   vss  sky130_fd_pr__res_high_po_0p69 l=300
* load degeneration, 142 kOhm, 0.19 V: cuts the loads' gm, and so their offset, to about a fifth
XC1  pgb  vdd  sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* dominant pole, 0.4 pF: 0.2 pF rang to 1.69 V after a 1 us ramp at fast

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
XOp2 m2   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* ivco, 4 units, 20 uA
XOc2 ivco pc   m2   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* ivco cascode
XOp3 m3   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* icml, 4 units, 20 uA
XOc3 icml pc   m3   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4
* icml cascode
XOp4 m4   pg   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
* ic2c, 2 units, 10 uA
XOc4 ic2c pc   m4   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2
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
* routes between the core's arrays and to the units
Cw_bn   bn   vss 2f
Cw_vbg  vbg  vss 4f
Cw_na   na   vss 4f
Cw_nb   nb   vss 4f
Cw_ne   ne   vss 3f
Cw_pc   pc   vss 8f
Cw_nr   nr   vss 2f
Cw_pg   pg   vss 10f
* local
Cw_pgb  pgb  vss 1f
Cw_ta   ta   vss 1f
Cw_tb   tb   vss 1f
Cw_t1   t1   vss 1f
Cw_o1   o1   vss 1f
Cw_s4   s4   vss 1f
Cw_s5   s5   vss 1f
Cw_nrm  nrm  vss 1f
Cw_t2   t2   vss 1f
Cw_o2   o2   vss 1f
Cw_pgz  pgz  vss 1f
Cw_m1   m1   vss 1f
Cw_m2   m2   vss 1f
Cw_m3   m3   vss 1f
Cw_m4   m4   vss 1f
Cw_m5   m5   vss 1f
* routes to the pump, VCO, prescaler, converter and vctrl monitor
Cw_icp  icp  vss 20f
Cw_ivco ivco vss 20f
Cw_icml icml vss 20f
Cw_ic2c ic2c vss 20f
Cw_imon imon vss 10f
Cw_vlo  vlo  vss 20f
Cw_vmid vmid vss 20f
Cw_vhi  vhi  vss 20f
.ends bias
