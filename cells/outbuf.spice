* outbuf: differential to single-ended clock output buffer
*
* The ring's phases are both high for a part of each period after each rising edge. The cross-coupled pair at an/ap
* holds through that overlap and flips when the phase that rose first falls, so both output edges follow the same
* kind of event. inp to out is four inverting stages: each delays its rising edge more than its falling one, and with
* an even count these cancel in pairs.

.subckt outbuf vdd vss inp inn out

* input stage
XM1n an inp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ loses to the pair's pull-ups through the overlap
XM1p an inp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ P/N 2.5: slow input edges and the pair's load
XM2n ap inn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2p ap inn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled pair
XM3n ap an vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3p ap an vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ beats XM2n through the overlap
XM4n an ap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4p an ap vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38

* second stage; bn only balances the load on ap
XM5n bp an vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as large as stage 3: at half this the nominal duty moved 1.4% over the corners
XM5p bp an vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6n bn ap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6p bn ap vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* third stage
XM7n cn bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7p cn bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* driver
XM8n out cn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out 7 into 100 fF, edges near 100 ps
XM8p out cn vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ P/N 2.6 evens rise and fall at 100 fF

* wire loads, estimated until drawn
Cw_an an vss 1f
Cw_ap ap vss 1f
Cw_bp bp vss 1f
Cw_bn bn vss 1f
Cw_cn cn vss 2f
Cw_out out vss 5f

.ends outbuf
