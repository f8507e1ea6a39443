* area test: an inverter twice through a parameterised subcircuit, a resistor, a MIM array and a PNP
.subckt inv a y vdd vss wn=1 wp=2
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.5
.ends inv
.subckt block a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv wn=2 m=3 $ three in parallel
XR1 y
+ r vss sky130_fd_pr__res_high_po_0p69 l=10
XC1 r vss sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2
XQ1 vss vss r sky130_fd_pr__pnp_05v5_W3p40L3p40
Cw y vss 2f
.ends block
