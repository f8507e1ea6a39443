* cml2cmos: CML to CMOS clock converter, out in phase with inp
*
* Stage 1: NMOS pair, diode PMOS loads with a cross-coupled PMOS pair
* (0.7 of the diodes) for gain.
* Stage 2: NMOS pair with PMOS mirror load, differential to single-ended.
* Two inverters give the CMOS edge. Tails 40 uA each, mirrored x4 from
* ic2c (10 uA in).

.subckt cml2cmos vdd vss inp inn ic2c out

* bias mirror
XMB ic2c ic2c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA diode, L 1 for matching
Cw_ic2c ic2c vss 3f $ bias line

* stage 1
XM1t t1 ic2c vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 40 uA, x4
XM1p s1n inp t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, small load on prescaler; gm/ID 13 at balance, nfet L0p15 table
XM1n s1p inn t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair; gm/ID 13 at balance, nfet L0p15 table
XM1dp s1p s1p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load, 20 uA; gm/ID 6.6 at 12 uA/um, pfet L0p15 table
XM1dn s1n s1n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode load; gm/ID 6.6, pfet L0p15 table
XM1xp s1p s1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ cross pair, 0.7 of diode; gm/ID 6.6, pfet L0p15 table
XM1xn s1n s1p vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ cross pair; gm/ID 6.6, pfet L0p15 table
Cw_t1 t1 vss 1f $ local
Cw_s1p s1p vss 1.5f $ local
Cw_s1n s1n vss 1.5f $ local

* stage 2
XM2t t2 ic2c vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 40 uA, x4
XM2p m2 s1p t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair; gm/ID 13 at balance, nfet L0p15 table
XM2n o2 s1n t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair; gm/ID 13 at balance, nfet L0p15 table
XM2dm m2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode; gm/ID 7.1, pfet L0p15 table
XM2mo o2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output; gm/ID 7.1, pfet L0p15 table
Cw_t2 t2 vss 1f $ local
Cw_m2 m2 vss 1f $ local
Cw_o2 o2 vss 1f $ local

* output inverters
XI1n o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on stage 2; FO4 74 ps, inverter table
XI1p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for balance; rise/fall 75/73 ps, inverter table
XI2n out o3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives 15 fF counter clock, FO 3; FO4 68 ps, inverter table
XI2p out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for balance; rise/fall 71/65 ps, inverter table
Cw_o3 o3 vss 1f $ local
Cw_out out vss 3f $ to counter

.ends cml2cmos
