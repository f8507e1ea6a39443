* counter: TSPC program counter of the pulse-swallow divider
*
* Counts B = 2..5 cycles of clk (the prescaler output) for D = n + ovf = 2B + A.
* All flops fire on the falling edge of clk (one inverter, ck = !clk), where
* the prescaler leaves its A = 1 state. mc must hold at the end of the next
* A = 1 state, one or two input periods later plus that state's one.
*
* Token chain Q1 -> Q2 -> Q3 -> Q4. Q1 loads T = !(Q1 | Q2.g3 | Q3.g4 | Q4.g5),
* so a token enters only when no enabled token is left (self-starting).
* Q1 high is the last cycle of a count. Q2 high is the first: div = Q2.
* At the edge that raises div, flop M samples X = n0 ^ ovf (= A) once;
* mc = M is high for that first cycle only. M2, M3 carry A to cycles 2 and 3,
* where n = 7 and n = 9 decide B (B = n/2 rounded down, plus n0 & ovf).
* Gates use n only within 5..10:
*   g3 = n3 | n1 | !M      (B > 2; only n = 5 depends on A)
*   g4 = n3 | n1.n0.!M2    (B > 3; only n = 7 depends on A)
*   g5 = n3.(n1 | n0.!M3)  (B > 4; only n = 9 depends on A)
* mc is high in the first counter cycle and stretches the next prescaler
* cycle, which is inside the count since B >= 2.
* Sizes from sizing/tables/inverter_fo4.csv (2:1 inverters at L = 0.15).

* ---- positive-edge TSPC flop, qn = !d ----
.subckt counter_tspc d ck qn vdd vss
XP1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x min
XP2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x min
XN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one gate load
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
XN2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, stronger than stage 3
XN3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, stronger than stage 3
XP4 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise, FO2
XN4 qn y n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak to limit droop
XN5 n3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak to limit droop
Cw_n1 n1 vss 0.5f $ shared diffusion
Cw_x x vss 1f $ local
Cw_y y vss 1f $ local
Cw_n2 n2 vss 0.5f $ shared diffusion
Cw_n3 n3 vss 0.5f $ shared diffusion
.ends counter_tspc

* ---- TSPC flop with AND2 input, qn = !(a.b) ----
.subckt counter_tspc_and2 a b ck qn vdd vss
XP1a n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
XP1b n1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
XP2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-up
XN1a x a m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XN1b m1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
XN2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, stronger than stage 3
XN3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, stronger than stage 3
XP4 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise, FO2
XN4 qn y n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak to limit droop
XN5 n3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak to limit droop
Cw_n1 n1 vss 0.5f $ shared diffusion
Cw_x x vss 1f $ local
Cw_m1 m1 vss 0.5f $ shared diffusion
Cw_y y vss 1f $ local
Cw_n2 n2 vss 0.5f $ shared diffusion
Cw_n3 n3 vss 0.5f $ shared diffusion
.ends counter_tspc_and2

* ---- TSPC flop with AND4 input, qn = !(a.b.c.d) ----
.subckt counter_tspc_and4 a b c d ck qn vdd vss
XP1a n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up, min
XP1b n1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up, min
XP1c n1 c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up, min
XP1d n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-up, min
XP2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocked pull-up
XN1a x a m1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4, about 2.5x
XN1b m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4
XN1c m2 c m3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4
XN1d m3 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4
XP3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge
XN2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, stronger than stage 3
XN3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate, stronger than stage 3
XP4 qn y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output rise, FO3
XN4 qn y n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak to limit droop
XN5 n3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ weak to limit droop
Cw_n1 n1 vss 1f $ four drains
Cw_x x vss 1f $ local
Cw_m1 m1 vss 0.5f $ shared diffusion
Cw_m2 m2 vss 0.5f $ shared diffusion
Cw_m3 m3 vss 0.5f $ shared diffusion
Cw_y y vss 1f $ local
Cw_n2 n2 vss 0.5f $ shared diffusion
Cw_n3 n3 vss 0.5f $ shared diffusion
.ends counter_tspc_and4

* ---- main cell ----
.subckt counter vdd vss clk n3 n2 n1 n0 ovf mc div
* n2 is unused: within n = 5..10 the gates need n3, n1 and n0 only.

* clock inverter: flops fire on the falling edge of clk
XCKn ck clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 25 fF of flop clocks, FO4 table 1.5/3
XCKp ck clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2:1 per FO4 table
Cw_ck ck vss 3f $ clock line to seven flops

* token chain
XF1 q1b a2b a3b a4b ck q1b vdd vss counter_tspc_and4
XI1n q1 q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, FO2
XI1p q1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
XF2 q1 ck q2b vdd vss counter_tspc
XF3 q2b ck q3 vdd vss counter_tspc
XF4 q3 ck q4b vdd vss counter_tspc
XI4n q4 q4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one gate
XI4p q4 q4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Cw_q1b q1b vss 1.5f $ to F1 and inverter
Cw_q1 q1 vss 1.5f $ to F2 and M
Cw_q2b q2b vss 1.5f $ to F3 and div driver
Cw_q3 q3 vss 1.5f $ to F4 and a3b
Cw_q4b q4b vss 1f $ local
Cw_q4 q4 vss 1f $ local

* div output driver, div = Q2
XDVn div q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a2b, PFD and edge counter, FO4 table 1/2
XDVp div q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1
Cw_div div vss 3f $ output to PFD and logic

* A = n0 ^ ovf, pass-gate mux on static n0
XNBn n0b n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min
XNBp n0b n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, min
XOBn ovfb ovf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ once per reference cycle, min
XOBp ovfb ovf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
XTAn xa n0b ovf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass ovf when n0 = 0, min
XTAp xa n0 ovf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass ovf when n0 = 0, min
XTBn xa n0 ovfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass !ovf when n0 = 1, min
XTBp xa n0b ovfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass !ovf when n0 = 1, min
Cw_n0b n0b vss 1f $ local
Cw_ovfb ovfb vss 1f $ local
Cw_xa xa vss 1f $ local

* swallow flops: M samples A at the edge that raises div
XM q1 xa ck mb vdd vss counter_tspc_and2
XMCn mc mb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the line to the prescaler latch, FO4 table 1/2
XMCp mc mb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1
XM2 mc ck m2b vdd vss counter_tspc
XM3 m2b ck m3 vdd vss counter_tspc
XI3n m3b m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min, one gate
XI3p m3b m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2:1
Cw_mb mb vss 1.5f $ to mc driver and a2b
Cw_mc mc vss 3f $ output to prescaler
Cw_m2b m2b vss 1.5f $ to M3 and a3b
Cw_m3 m3 vss 1f $ local
Cw_m3b m3b vss 1f $ local

* a2b = !(Q2.(n3 | n1 | !M))
XA2n1 a2b div k2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA2n2 k2 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA2n3 k2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA2n4 k2 mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA2p1 a2b div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one device, 2x
XA2p2 j2a n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3, 3x
XA2p3 j2b n1 j2a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3, 3x
XA2p4 a2b mb j2b vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3, 3x
Cw_k2 k2 vss 0.5f $ shared diffusion
Cw_j2a j2a vss 0.5f $ shared diffusion
Cw_j2b j2b vss 0.5f $ shared diffusion
Cw_a2b a2b vss 1.5f $ to F1

* a3b = !(Q3.(n3 | n1.n0.!M2))
XA3n1 a3b q3 k3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2 to 4, 2x
XA3n2 k3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA3n3 k3 m2b k3a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4, 2.5x
XA3n4 k3a n1 k3b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4
XA3n5 k3b n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4
XA3p1 a3b q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one device, 2x
XA3p2 j3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA3p3 a3b m2b j3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA3p4 a3b n1 j3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA3p5 a3b n0 j3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
Cw_k3 k3 vss 0.5f $ shared diffusion
Cw_k3a k3a vss 0.5f $ shared diffusion
Cw_k3b k3b vss 0.5f $ shared diffusion
Cw_j3 j3 vss 0.5f $ shared diffusion
Cw_a3b a3b vss 1.5f $ to F1

* a4b = !(Q4.n3.(n1 | n0.!M3))
XA4n1 a4b q4 k4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 3 to 4, 2.5x
XA4n2 k4 n3 k4a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 3 to 4
XA4n3 k4a n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 3
XA4n4 k4a m3b k4b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4
XA4n5 k4b n0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of 4
XA4p1 a4b q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one device, 2x
XA4p2 a4b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one device, 2x
XA4p3 j4 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA4p4 a4b m3b j4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
XA4p5 a4b n0 j4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
Cw_k4 k4 vss 0.5f $ shared diffusion
Cw_k4a k4a vss 0.5f $ shared diffusion
Cw_k4b k4b vss 0.5f $ shared diffusion
Cw_j4 j4 vss 0.5f $ shared diffusion
Cw_a4b a4b vss 1.5f $ to F1

.ends counter
