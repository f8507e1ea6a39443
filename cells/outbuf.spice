* outbuf: differential to single-ended clock output buffer
* inp/inn: VCO rail-to-rail phases; out: clk_out, in phase with inp, into 100 fF
*
* Both phases enter matched inverters joined by a cross-coupled pair at an/ap.
* The ring's phases are both high for 8 to 16% of a period after each rising
* edge. The pair's pull-ups beat the input nfets, so an/ap hold through that
* overlap and flip when the phase that rose first falls: the same event for
* both output edges. Path inp-an-bp-cn-out then has four inverting stages of
* the same P/N ratio: each stage delays its rising edge more than
* its falling one by an amount that moves with corner (about 1% of a 1 GHz
* period at tt, 2% at fast), and with an even count these cancel in pairs.
* P/N is 2.5 rather than the 2 of the FO4 table because the stages here see
* slower input edges and larger fan-out, where the pfet falls behind.
* All L 0.15: least gate area per drive, and the lowest fixed delay.

.subckt outbuf vdd vss inp inn out

* input stage, matched pair
XM1n an inp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* small load on the VCO phase
XM1p an inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* P/N 2.5, see header
XM2n ap inn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* matches XM1n
XM2p ap inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* matches XM1p

* cross-coupled keeper
XM3n ap an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3p ap an vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* beats XM2n through the overlap; 2 to 4 um held duty within 1.1% at tt
XM4n an ap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matches XM3n
XM4p an ap vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
* matches XM3p

* second stage; bn only balances the load on ap
XM5n bp an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.7x input stage, FO4 table
XM5p bp an vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* P/N 2.5
XM6n bn ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches XM5n, load on ap
XM6p bn ap vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* matches XM5p, load on ap

* third stage
XM7n cn bp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x stage 2, FO4 table
XM7p cn bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* P/N 2.5

* output driver
XM8n out cn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2.6x stage 3; fan-out 7 into 100 fF, edges near 100 ps
XM8p out cn vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
* P/N 2.6, evens rise and fall at 100 fF

* wire loads
Cw_an an vss 1f
* local
Cw_ap ap vss 1f
* local
Cw_bp bp vss 1f
* local
Cw_bn bn vss 1f
* stub
Cw_cn cn vss 2f
* to driver gates
Cw_out out vss 5f
* driver to pin

.ends outbuf
