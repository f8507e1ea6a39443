bias: vbg of one sample against a nominal copy, and its start-up on a slow and a fast supply ramp
* xdut is the sample. xnom is the same cell with the kit's mismatch_factor at 0 inside its wrapper, so it sits at the
* nominal point in every sample: vbg_dev_pct is this sample's distance from it. The operating point gives vbg and the
* outputs; xdut, with the same mismatch, then starts on a 1 us and on a 10 ns supply ramp, each judged against that
* operating point. xnom stays on its own steady supply.
* The front below is also the front of the decks of benches/biasdraws.py. xdut is the deck's first instance, so its
* mismatch is the first draws of the seed in both: keep it first, and keep the front as it is.
.param vdd=1.8

* ---- front ----
Vdd  vdd 0 pwl(0 {vdd} 1 {vdd})
xdut vdd 0 icp ivco icml ic2c imon vlo vmid vhi bias
* outputs into NMOS diodes of the receiving blocks' kind, through sense sources
Vicp  icp  lcp  0
Vivco ivco lvco 0
Vicml icml lcml 0
Vic2c ic2c lc2c 0
XLcp  lcp  lcp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLvco lvco lvco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLcml lcml lcml 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLc2c lc2c lc2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLmon imon imon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Clo  vlo  0 1p
Cmid vmid 0 1p
Chi  vhi  0 1p

* nominal copy: the kit scales every device's mismatch by mismatch_factor, which the wrapper sets to 0 for all
* devices below it
.subckt bias_nominal vdd vss icp ivco icml ic2c imon vlo vmid vhi mismatch_factor=0
x0 vdd vss icp ivco icml ic2c imon vlo vmid vhi bias
.ends bias_nominal
Vnom  vddn 0 {vdd}
xnom  vddn 0 nicp nivco nicml nic2c nimon nvlo nvmid nvhi bias_nominal
Vnicp nicp nlcp 0
XNcp  nlcp nlcp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNvco nivco nivco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNcml nicml nicml 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNc2c nic2c nic2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNmon nimon nimon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- end of front ----

.control
set num_threads=1
op
let vbg_v = v(xdut.vbg)
let vbg_nom_v = v(xnom.x0.vbg)
let vbg_dev_pct = abs(vbg_v/vbg_nom_v - 1)*100
let icp_ua = i(vicp)*1e6
let icp_factor = i(vicp)/i(vnicp)
let ivco_ua = i(vivco)*1e6
let power_mw = -i(vdd)*v(vdd)*1e3
echo "vbg_v = $&vbg_v"
echo "vbg_nom_v = $&vbg_nom_v"
echo "vbg_dev_pct = $&vbg_dev_pct"
echo "icp_ua = $&icp_ua"
echo "icp_factor = $&icp_factor"
echo "ivco_ua = $&ivco_ua"
echo "power_mw = $&power_mw"
* steady currents and supply, kept as strings: vectors stay in the op's plot
let x = i(vicp)
set s0 = "$&x"
let x = i(vivco)
set s1 = "$&x"
let x = i(vicml)
set s2 = "$&x"
let x = i(vic2c)
set s3 = "$&x"
let x = v(vdd)
set vs = "$&x"

* ---- start-up: a 1 us, then a 10 ns ramp, 2 us after each ----
* A ramp passes if each current stays within 10% of the operating point from 1 us after the ramp's end, and ends
* within 1% of it. settle_*_us: the last time any current was 10% off, counted from the ramp's end.
foreach ramp 1e-6 1e-8
  alter @vdd[pwl] = [ 0 0 $ramp $vs ]
  let x = $ramp + 2e-6
  set tstop = "$&x"
  tran 2n $tstop
  let tr = $ramp
  let off = (abs(i(vicp)/$s0 - 1) gt 0.1) + (abs(i(vivco)/$s1 - 1) gt 0.1)
  let off = off + (abs(i(vicml)/$s2 - 1) gt 0.1) + (abs(i(vic2c)/$s3 - 1) gt 0.1)
  let n = length(time) - 1
  let endoff = (abs(i(vicp)[n]/$s0 - 1) gt 0.01) + (abs(i(vivco)[n]/$s1 - 1) gt 0.01)
  let endoff = endoff + (abs(i(vicml)[n]/$s2 - 1) gt 0.01) + (abs(i(vic2c)[n]/$s3 - 1) gt 0.01)
  let settle = vecmax(time*(off gt 0)) - tr
  if settle lt 0
    let settle = 0
  end
  let okr = 1
  if settle gt 1e-6
    let okr = 0
  end
  if endoff gt 0
    let okr = 0
  end
  * a run that stopped early has no end to judge
  if time[n] lt tr + 2e-6 - 1e-9
    let okr = 0
  end
  let settle_us = settle*1e6
  if tr gt 1e-7
    echo "settle_slow_us = $&settle_us"
    set ok_slow = "$&okr"
  else
    echo "settle_fast_us = $&settle_us"
    set ok_fast = "$&okr"
  end
end
let ok = $ok_slow * $ok_fast
echo "startup_ok = $&ok"
.endc
.end
