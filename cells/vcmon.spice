* vcmon: vctrl monitor, vc_low while vctrl is below vlo, vc_high while it is above vhi
* Each comparator is a pair into two diodes, mirrored to a high-gain node and two inverters. The output steers dI into
* the winning side's diode, so the hysteresis is 2 dI/gm about the level. At a trip both diodes carry the same
* current, so the pair's drains sit together: no systematic offset, and little kickback when the output switches.
* The bias is the bias cell's imon (Vref/Rb), not an own bias: dI/I and the pairs' gm/ID, and so the hysteresis, then
* follow process and temperature only, where a current drawn from the supply would also follow vdd.
.subckt vcmon vdd vss vctrl vlo vhi imon vc_low vc_high

* ---- bias: imon into an NMOS diode, a PMOS line for the low comparator ----
XBn  imon imon vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBm  pb   imon vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBp  pb   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- low comparator: vctrl below vlo ----
XLt  tl   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1  la   vctrl tl  tl   sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2: 8 mV of pair offset (sigma), a few fF on vctrl; its own well leaves the tail headroom at 0.5 V, with no lvt mismatch
XL2  lb   vlo  tl   tl   sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XL3  la   la   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diodes and mirrors at L 8: about 1 mV of offset (sigma) each
XL4  lb   lb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5  lx   la   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6  lo   lb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7  lx   lx   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8  lo   lx   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLh  lh   pb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dI, about 0.1 uA: 20 mV at the pair's gm
XLha la   lob  lh   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLhb lb   vc_low lh vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL9  lob  lo   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL10 lob  lo   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL11 vc_low lob vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL12 vc_low lob vdd vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- high comparator: vctrl above vhi ----
XHt  th   imon vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1  ha   vctrl th  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2: 6 mV of pair offset (sigma) for a few fF on vctrl
XH2  hb   vhi  th   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH3  ha   ha   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: regular diodes left the pair 0.1 V of Vds at tt
XH4  hb   hb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH5  ho   ha   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH6  hx   hb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH7  hx   hx   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XH8  ho   hx   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHh  hh   imon vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dI, about 0.13 uA: 20 mV at the pair's gm
XHha ha   vc_high hh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHhb hb   hob  hh   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH9  hob  ho   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH10 hob  ho   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XH11 vc_high hob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH12 vc_high hob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- wire loads ----
Cw_imon imon vss 2f
Cw_pb   pb   vss 2f
Cw_tl   tl   vss 0.5f
Cw_la   la   vss 1f
Cw_lb   lb   vss 1f
Cw_lx   lx   vss 0.5f
Cw_lo   lo   vss 0.5f
Cw_lh   lh   vss 0.5f
Cw_lob  lob  vss 1f
Cw_th   th   vss 0.5f
Cw_ha   ha   vss 1f
Cw_hb   hb   vss 1f
Cw_hx   hx   vss 0.5f
Cw_ho   ho   vss 0.5f
Cw_hh   hh   vss 0.5f
Cw_hob  hob  vss 1f
Cw_vlo  vlo  vss 1f
Cw_vhi  vhi  vss 1f
Cw_vcl  vc_low  vss 1f
Cw_vch  vc_high vss 1f
.ends vcmon
