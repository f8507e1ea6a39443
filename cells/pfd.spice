* pfd: tri-state phase-frequency detector with a selectable reset delay

* ---- inverter, default size FO4 74 ps (inverter table) ----
.subckt pfd_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pfd_inv

* ---- two-input NOR ----
.subckt pfd_nor a b y vdd vss wn=0.42 wp=1.68
XMNa y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPb y b m   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Cw_m m vss 0.5f
* stack node
.ends pfd_nor

* ---- two-input NAND ----
.subckt pfd_nand a b y vdd vss wn=0.84 wp=0.84
XMNa y a m   vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
Cw_m m vss 0.5f
* stack node
.ends pfd_nand

* ---- resettable flop, D tied high ----
* Node a precharges while clk is low and is only cleared by rst; qb falls on
* the rising clk edge when a is high. Both nodes are dynamic for at most one
* reference period (10 ns), short against their leakage time constants.
.subckt pfd_flop clk rst qb vdd vss
XMP1 n1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* blocks precharge during reset
XMP2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* precharge, done well inside the low half
XMN1 a rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* clear, sets the reset speed
XMN2 qb clk m vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* evaluate, sets the clk-to-output delay
XMN3 m a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* evaluate, series with clk
XMP3 qb a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* clear of qb, second reset stage
Cw_n1 n1 vss 0.5f
* stack node
Cw_a a vss 1f
* local
Cw_m m vss 0.5f
* stack node
.ends pfd_flop

* ---- sampling flop for the wide flag (TSPC, inverting) ----
* q is the complement of d at the rising clk edge, held by a weak keeper.
.subckt pfd_tspc clk d q vdd vss
XMP1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 y1 clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 y1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stage 1
XMP3 y2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 y2 y1 x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 x2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* stage 2, precharged while clk is low, minimum
XMP4 q y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMN4 q clk x3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XMN5 x3 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
* stage 3, overrides the keeper
Xk1 q qk vdd vss pfd_inv
XMKN q qk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKP q qk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper, L 2 so stage 3 wins: at L 1, q stalled at the keeper's trip in 3 of 16 samples at ss, -40 C, 1.71 V
Cw_x1 x1 vss 0.5f
* stack node
Cw_y1 y1 vss 1f
* local
Cw_x2 x2 vss 0.5f
* stack node
Cw_y2 y2 vss 1f
* local
Cw_x3 x3 vss 0.5f
* stack node
Cw_q q vss 1f
* local
Cw_qk qk vss 1f
* local
.ends pfd_tspc

* ---- top ----
.subckt pfd vdd vss ref div d1 d0 up upb dn dnb wide

* flops
Xfu ref rst qbu vdd vss pfd_flop
Xfd div rst qbd vdd vss pfd_flop
Cw_qbu qbu vss 2f
* flop to outputs and reset gate
Cw_qbd qbd vss 2f
* flop to outputs and reset gate

* up outputs: one inversion with a pass gate against two inversions
XTun qbu vdd qbut vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTup qbu vss qbut vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate, stands in for one inverter delay
Xou qbut up vdd vss pfd_inv wn=0.6 wp=1.2
* drives a pump switch pair, about 8 fF; FO4 73 ps, inverter table
Xqu qbu qu vdd vss pfd_inv wn=0.84 wp=1.68
Xoub qu upb vdd vss pfd_inv wn=0.6 wp=1.2
* drives a pump switch pair, about 8 fF; FO4 73 ps, inverter table
Cw_qbut qbut vss 1f
* local
Cw_qu qu vss 1f
* local
Cw_up up vss 3f
* route to the pump
Cw_upb upb vss 3f
* route to the pump

* dn outputs, same as up
XTdn qbd vdd qbdt vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTdp qbd vss qbdt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate, stands in for one inverter delay
Xod qbdt dn vdd vss pfd_inv wn=0.42 wp=0.84
* narrower than Xou: its slower dn edge sets the pump's nominal offset near zero (pump notes)
Xqd qbd qd vdd vss pfd_inv wn=0.84 wp=1.68
Xodb qd dnb vdd vss pfd_inv wn=0.6 wp=1.2
Cw_qbdt qbdt vss 1f
* local
Cw_qd qd vss 1f
* local
Cw_dn dn vss 3f
* route to the pump
Cw_dnb dnb vss 3f
* route to the pump

* reset: both flops set, pulled down through the leg that d1 d0 selects
* The legs sit next to r0 so that the stack nodes can't share charge with it.
* The legs set the reset delay by current, not by capacitance, so a long
* setting costs no extra switched charge.
XRpa r0 qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRpb r0 qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* release of r0
XRna rl qu rm vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRnb rm qd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* both set, series stack
XL0 r0 s0 rl vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* leg 0, about 240 ps pulses at typical
XL1 r0 s1 rl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 1, about 280 ps
XL2 r0 s2 rl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 2, about 380 ps
XL3 r0 s3 rl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* leg 3, about 570 ps
Xr2 r0 rst vdd vss pfd_inv wn=0.6 wp=1.2
* drives both flops; FO4 73 ps, inverter table
Cw_rm rm vss 0.5f
* stack node
Cw_rl rl vss 1f
* leg node
Cw_r0 r0 vss 1f
* local
Cw_rst rst vss 2f
* to both flops

* leg select, one-hot
Xid0 d0 d0b vdd vss pfd_inv
Xid1 d1 d1b vdd vss pfd_inv
Xs0 d1 d0 s0 vdd vss pfd_nor wn=0.42 wp=0.84
Xs1 d1 d0b s1 vdd vss pfd_nor wn=0.42 wp=0.84
Xs2 d1b d0 s2 vdd vss pfd_nor wn=0.42 wp=0.84
Xs3 d1b d0b s3 vdd vss pfd_nor wn=0.42 wp=0.84
Cw_d0b d0b vss 1f
* local
Cw_d1b d1b vss 1f
* local
Cw_s0 s0 vss 1f
* local
Cw_s1 s1 vss 1f
* local
Cw_s2 s2 vss 1f
* local
Cw_s3 s3 vss 1f
* local

* wide: up or dn still high when the delayed reference rises
* One stage delays only the rising edge of ref, so refd rises 2.2 to 3.3 ns after ref (tt, ss and ff, -40 to 125 C,
* 1.71 to 1.89 V) and falls with it. The mirror XSs runs all the time, and the precharge pfet takes its current while
* ref is low. A switch in series with the mirror either shared charge onto w1 or kicked vbw, which set the delay as
* much as the current did (PFD notes). The reference is a resistor into a diode, so the delay follows R times C; the
* xhigh_po's negative temperature coefficient holds it within 4% from -40 to 125 C.
XRb vdd vbw vss sky130_fd_pr__res_xhigh_po_0p35 l=141 $ 1.04 MOhm, 0.94 uA at tt
XBn vbw vbw vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=12 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ half of XSs's W/L; 15 um2 for matching
XCd vss vbw vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds vbw against w1's swing through XSs
XSp w1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSs w1 vbw vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=6 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ 1.9 uA at tt; 7.6 um2 for matching
XW2p refd w1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt: the regular pfet's 1 V threshold at ss, cold left refd short of full swing
XW2n refd w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFb w1 refd xf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls w1 down once refd rises, so refd snaps to vdd
XFn xf ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the feedback when ref falls, so the precharge wins
XDn vss div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDp vdd div vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* dummy gates, load div as XSp and XFn load ref
Xwo up dn anyb vdd vss pfd_nor
Xws refd anyb wide vdd vss pfd_tspc

* wire loads
Cw_vbw vbw vss 1f
Cw_w1 w1 vss 2f
Cw_xf xf vss 0.5f
Cw_refd refd vss 1f
Cw_anyb anyb vss 1f
Cw_wide wide vss 5f

.ends pfd
