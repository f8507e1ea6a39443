* prescaler: CML 2/3 prescaler, divides by 3 while mc = 1, by 2 while mc = 0
*
* State: A (latches MA, SA), B (latches MB, SB); A+ = !A.!B, B+ = mc.A.
* Masters track while ckp is low, slaves while ckp high.
* outp = A, outn = !A (slave of A). mc sets B at the ckp rise that ends
* A = 1 and is a don't-care while A = 0, so the counter switches it on the
* fall of outp: it then has the A = 0 state (1 or 2 input periods) and the
* A = 1 state to settle. There is no retiming latch; a latch closing in
* mid-A = 1 put a fixed mc delay on its edge near 600 MHz.
* Clocks reach the latches as CMOS levels; each latch clock pair is a
* triode switch under its data pairs, which leaves headroom for a
* two-level data stack at 1.8 V.
* B's slave sits 0.34 V lower (common resistor RSBc) so B can drive the
* lower level of the stack in MA.
* Tails about 85 uA each, mirrored x4 from icml (20 uA in).
* Drawn in layout/prescaler.py; its wire loads come from the extraction.

.subckt prescaler vdd vss ckp ckn mc icml outp outn

* bias mirror
XMB icml icml vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode, L 0.5 for matching; gm/ID 9, nfet L0p5 table

* input clock buffer
XIP1n c1p ckp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on ring; FO4 74 ps, inverter table
XIP1p c1p ckp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for balance; rise/fall 75/73 ps, inverter table
XIP2n cp c1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives clock line, FO 3; FO4 68 ps, inverter table
XIP2p cp c1p vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for balance; rise/fall 71/65 ps, inverter table
XIN1n c1n ckn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small load on ring; FO4 74 ps, inverter table
XIN1p c1n ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for balance; rise/fall 75/73 ps, inverter table
XIN2n cn c1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives clock line, FO 3; FO4 68 ps, inverter table
XIN2p cn c1n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x for balance; rise/fall 71/65 ps, inverter table

* MA: master of A, D = !A.!B
XMAt ta icml vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail 85 uA, x4 of diode (CLM); gm/ID 9, nfet L0p5 table
XMAci sai cn ta vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch, triode
XMAch sah cp ta vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch, triode
XMAb1 dap qb sai vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower pair, B = 1 forces 0; gm/ID 10 at balance, nfet L0p15 table
XMAb0 la qbn sai vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lower pair; gm/ID 10 at balance, nfet L0p15 table
XMAa1 dap outp la vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper pair, switches at 0.5 V swing; gm/ID 10 at balance, nfet L0p15 table
XMAa0 dan outn la vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper pair; gm/ID 10 at balance, nfet L0p15 table
XMAxp dap dan sah vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair, loop gain 2.5; gm/ID 10 at balance, nfet L0p15 table
XMAxn dan dap sah vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair; gm/ID 10 at balance, nfet L0p15 table
XRMAp vdd dap vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm, 0.5 V swing at 85 uA
XRMAn vdd dan vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm

* SA: slave of A
XSAt tsa icml vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail 85 uA; gm/ID 9, nfet L0p5 table
XSAci ssai cp tsa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch
XSAch ssah cn tsa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch
XSAd1 outn dap ssai vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pair; gm/ID 10 at balance, nfet L0p15 table
XSAd0 outp dan ssai vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pair; gm/ID 10 at balance, nfet L0p15 table
XSAxp outp outn ssah vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair; gm/ID 10 at balance, nfet L0p15 table
XSAxn outn outp ssah vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair; gm/ID 10 at balance, nfet L0p15 table
XRSAp vdd outp vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm
XRSAn vdd outn vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm

* MB: master of B, D = mc.A
XMBt tb icml vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail 85 uA; gm/ID 9, nfet L0p5 table
XMBci sbi cn tb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch
XMBch sbh cp tb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch
XMBm1 lb mcr sbi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mc switch, CMOS gate
XMBm0 dbp mcrn sbi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mc = 0 forces 0
XMBa1 dbn outp lb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper pair; gm/ID 10 at balance, nfet L0p15 table
XMBa0 dbp outn lb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ upper pair; gm/ID 10 at balance, nfet L0p15 table
XMBxp dbp dbn sbh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair; gm/ID 10 at balance, nfet L0p15 table
XMBxn dbn dbp sbh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair; gm/ID 10 at balance, nfet L0p15 table
XRMBp vdd dbp vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm
XRMBn vdd dbn vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm

* SB: slave of B, levels 0.3 V down
XSBt tsb icml vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail 85 uA; gm/ID 9, nfet L0p5 table
XSBci ssbi cp tsb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch
XSBch ssbh cn tsb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock switch
XSBd1 qbn dbp ssbi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pair, triode when on; gm/ID 10 at balance, nfet L0p15 table
XSBd0 qb dbn ssbi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data pair; gm/ID 10 at balance, nfet L0p15 table
XSBxp qb qbn ssbh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair; gm/ID 10 at balance, nfet L0p15 table
XSBxn qbn qb ssbh vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold pair; gm/ID 10 at balance, nfet L0p15 table
XRSBc vdd vrb vss sky130_fd_pr__res_high_po_0p35 l=3.06 $ 4.0 kohm, 0.34 V level shift
XRSBp vrb qb vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm
XRSBn vrb qbn vss sky130_fd_pr__res_high_po_0p35 l=5.05 $ 6.0 kohm

* mc buffer
XMIn1 mcrn mc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ FO4 on mcr and MB's gate; FO4 68 ps, inverter table
XMIp1 mcrn mc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for balance
XMIn2 mcr mcrn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one 2 um gate
XMIp2 mcr mcrn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for balance

.ends prescaler
