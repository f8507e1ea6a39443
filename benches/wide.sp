wide: the PFD's wide flag on its top-level connections, with the reference leading by 6 ns and then at zero error
* ref_clk comes from the kit's clkbuf_4 and div from an inverter pair sized as the counter's driver, each fed through
* 100 ohm with 80 ps edges; div drives a kit flop's clock and wide a kit flop's D input, as in the logic. Bias, pump,
* filter and vctrl monitor are connected as the top connects them, with vctrl held at vdd/2, code 7 and delay setting 1.
.param vdd=1.8
.param tper=10n
.param tedge=80p

* ---- supplies ----
Vdd vdd 0 {vdd}
Vlg vlogic 0 {vdd}

* ---- bias, PFD, pump, filter, monitor ----
Xbias vdd 0 icp ivco icml ic2c imon vlo vmid vhi bias
Xpfd vdd 0 ref_clk div d1 d0 up upb dn dnb wide pfd
Xcp vdd 0 up upb dn dnb c2 c1 c0 icp preset psel1 psel0 vlo vmid vhi vctrl vc1 cp
Xlpf vctrl vc1 0 lpf
Xvcmon vdd 0 vctrl vlo vhi imon vc_low vc_high vcmon
Vhold vctrl 0 {vdd/2}

* ---- bias loads: the ring's, prescaler's and converter's mirror inputs ----
XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ---- wire loads of the top ----
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_div div 0 4f
Cw_icp icp 0 5f
Cw_ivco ivco 0 5f
Cw_icml icml 0 5f
Cw_ic2c ic2c 0 5f
Cw_imon imon 0 5f
Cw_vmid vmid 0 5f
Cw_vc_low vc_low 0 5f
Cw_vc_high vc_high 0 5f

* ---- controls: code 7, delay setting 1, pump on ----
Vd1 d1 0 0
Vd0 d0 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vpre preset 0 0
Vps1 psel1 0 0
Vps0 psel0 0 0

* ---- reference: the kit's clock buffer ----
Vref rs 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
Rref rs ra 100
Xrb ra 0 0 vlogic vlogic ref_clk sky130_fd_sc_hd__clkbuf_4

* ---- div: with ref at 5 ns, 6 ns behind the ref edges of 15 to 35 ns, with ref from 45 ns ----
Vdiva dsa 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
Vdivb dsb 0 pulse(0 {vdd} 21n {tedge} {tedge} {tper/2-tedge} {tper})
Bdiv ds 0 v = (time > 10.5n && time < 43n) ? v(dsb) : v(dsa)
Rdiv ds da 100
XDan db da 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDap db da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDvn div db 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDvp div db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_db db 0 1.5f
Cw_div_counter div 0 3f

* ---- the logic's flops ----
Xfdiv div 0 vlogic 0 0 vlogic vlogic qdiv sky130_fd_sc_hd__dfrtp_1
Xfwide ref_clk wide vlogic 0 0 vlogic vlogic qwide sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
option method=trap klu
tran 20p 75n 0 100p
let vs = v(vdd)[0]

* ---- wide: set after the cycles with ref ahead, cleared after the zero-error cycles ----
let wl = (time ge 40n) * (time le 44n)
let wz = (time ge 70n) * (time le 74n)
let ahead = vecmin(v(wide) * wl + 10 * (1 - wl))
let zero = vecmax(v(wide) * wz)
let ahead_mv = ahead*1e3
let zero_mv = zero*1e3
echo "wide_ahead_mv = $&ahead_mv"
echo "wide_zero_mv = $&zero_mv"
let ok = (ahead gt 0.9*vs) * (zero lt 0.1*vs)
echo "flag_ok = $&ok"

* ---- delayed reference: each ref edge from 15 to 65 ns, delay to its rise through vdd/2, margin from 0.9 vdd to ----
* ---- the fall of ref; each crossing interpolated between the two time points about it ----
let worst_delay = 0
let worst_margin = 1
let lowest_peak = 10
let full = 1
let n = length(time)
let k = 0
while k < 6
  let t0 = 15n + k*10n
  let win = (time ge t0) * (time le t0 + 10n)
  let hit = win * (v(ref_clk) gt vs/2)
  let i = floor(n * mean(time lt vecmin(time + (1 - hit))) + 0.5)
  let tr = time[i-1] + (vs/2 - v(ref_clk)[i-1]) * (time[i] - time[i-1]) / (v(ref_clk)[i] - v(ref_clk)[i-1])
  let hit = win * (time gt tr) * (v(ref_clk) lt vs/2)
  let i = floor(n * mean(time lt vecmin(time + (1 - hit))) + 0.5)
  let tf = time[i-1] + (vs/2 - v(ref_clk)[i-1]) * (time[i] - time[i-1]) / (v(ref_clk)[i] - v(ref_clk)[i-1])
  let high = (time ge tr) * (time le tf)
  let pk = vecmax(v(xpfd.refd) * high)
  if pk < lowest_peak
    let lowest_peak = pk
  end
  if pk > 0.9*vs
    let hit = high * (v(xpfd.refd) gt vs/2)
    let i = floor(n * mean(time lt vecmin(time + (1 - hit))) + 0.5)
    let t50 = time[i-1] + (vs/2 - v(xpfd.refd)[i-1]) * (time[i] - time[i-1]) / (v(xpfd.refd)[i] - v(xpfd.refd)[i-1])
    let hit = high * (v(xpfd.refd) gt 0.9*vs)
    let i = floor(n * mean(time lt vecmin(time + (1 - hit))) + 0.5)
    let t90 = time[i-1] + (0.9*vs - v(xpfd.refd)[i-1]) * (time[i] - time[i-1]) / (v(xpfd.refd)[i] - v(xpfd.refd)[i-1])
    if t50 - tr > worst_delay
      let worst_delay = t50 - tr
    end
    if tf - t90 < worst_margin
      let worst_margin = tf - t90
    end
  else
    let full = 0
  end
  let k = k + 1
end
let peak_mv = lowest_peak*1e3
echo "refd_peak_mv = $&peak_mv"
echo "refd_full_swing = $&full"
if full > 0
  let dps = worst_delay*1e12
  let mps = worst_margin*1e12
  echo "refd_delay_ps = $&dps"
  echo "refd_margin_ps = $&mps"
end
.endc
.end
