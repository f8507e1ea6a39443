* lpf: loop filter, R1 from vctrl to vc1, C1 from vc1 to vss, C2 on vctrl
* vc1 is a port so that the pump's preset driver can set C1 directly.
.subckt lpf vctrl vc1 vss

* R1, 14 kOhm: 325 ohm/sq body plus a 221 ohm head
XR1 vctrl vc1 vss sky130_fd_pr__res_high_po_1p41 l=59.6

* C1, 40 pF: 4 x 6 array of 1.67 pF units
XC1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=24

* C2, 0.8 pF; the pump and VCO add about 0.2 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

Cw_vc1 vc1 vss 20f
* C1 array interconnect
.ends lpf
