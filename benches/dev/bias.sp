bias: operating point, preset levels and start-up
* Three copies of the bias cell: xop on a steady supply (operating point),
* xs on a 1 us supply ramp, xf on a 10 ns ramp. Each output feeds an NMOS
* diode of the receiving block's kind through a 0 V sense source.
* The copies draw different mismatch, so this bench runs nominal devices; the sign-off bench benches/bias.sp
* judges vbg and start-up under mismatch on one copy.
.param vdd=1.8
.option method=trap

* ---- steady supply ----
Vop  vdd_op 0 {vdd}
xop  vdd_op 0 op_icp op_ivco op_icml op_ic2c op_imon op_vlo op_vmid op_vhi bias
Vop1 op_icp  op_l1 0
Vop2 op_ivco op_l2 0
Vop3 op_icml op_l3 0
Vop4 op_ic2c op_l4 0
XLop1 op_l1 op_l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLop2 op_l2 op_l2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLop3 op_l3 op_l3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLop4 op_l4 op_l4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cop  op_vmid 0 1p
Colo op_vlo 0 1p
Cohi op_vhi 0 1p
Iop  0 op_vmid 0

* ---- 1 us ramp ----
Vs   vdd_s 0 pwl(0 0 1u {vdd})
xs   vdd_s 0 s_icp s_ivco s_icml s_ic2c s_imon s_vlo s_vmid s_vhi bias
Vs1 s_icp  s_l1 0
Vs2 s_ivco s_l2 0
Vs3 s_icml s_l3 0
Vs4 s_ic2c s_l4 0
XLs1 s_l1 s_l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLs2 s_l2 s_l2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLs3 s_l3 s_l3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLs4 s_l4 s_l4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cs   s_vmid 0 1p
Cslo s_vlo 0 1p
Cshi s_vhi 0 1p

* ---- 10 ns ramp ----
Vf   vdd_f 0 pwl(0 0 10n {vdd})
xf   vdd_f 0 f_icp f_ivco f_icml f_ic2c f_imon f_vlo f_vmid f_vhi bias
Vf1 f_icp  f_l1 0
Vf2 f_ivco f_l2 0
Vf3 f_icml f_l3 0
Vf4 f_ic2c f_l4 0
XLf1 f_l1 f_l1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLf2 f_l2 f_l2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLf3 f_l3 f_l3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLf4 f_l4 f_l4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cf   f_vmid 0 1p
Cflo f_vlo 0 1p
Cfhi f_vhi 0 1p

* ---- replica of Rb at this corner; icp_rb_v = icp x Rb ----
Vr   rr 0 1
XRr1 rr rm 0 sky130_fd_pr__res_high_po_0p69 l=259.6
XRr2 rm 0  0 sky130_fd_pr__res_high_po_0p69 l=259.6

.control
set num_threads=1
op
let icp_ua   = i(vop1)*1e6
let ivco_ua  = i(vop2)*1e6
let icml_ua  = i(vop3)*1e6
let ic2c_ua  = i(vop4)*1e6
let vmid_v   = v(op_vmid)
let vref_v   = v(xop.vbg)
let power_mw = -i(vop)*v(vdd_op)*1e3
let rb_kohm  = 1/(-i(vr))/1e3
let icp_rb_v = icp_ua*rb_kohm*1e-3
* the lines below print only what this op solved
echo "icp_ua = $&icp_ua"
echo "ivco_ua = $&ivco_ua"
echo "icml_ua = $&icml_ua"
echo "ic2c_ua = $&ic2c_ua"
echo "vmid_v = $&vmid_v"
let vlo_v = v(op_vlo)
let vhi_v = v(op_vhi)
let vlo_err_mv = (vlo_v - 0.5)*1e3
let vmid_err_mv = (vmid_v - v(vdd_op)/2)*1e3
let vhi_err_mv = (vhi_v - v(vdd_op) + 0.5)*1e3
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "vlo_err_mv = $&vlo_err_mv"
echo "vmid_err_mv = $&vmid_err_mv"
echo "vhi_err_mv = $&vhi_err_mv"
echo "vref_v = $&vref_v"
echo "power_mw = $&power_mw"
echo "rb_kohm = $&rb_kohm"
echo "icp_rb_v = $&icp_rb_v"
* vmid source resistance: a second op with 1 uA drawn
set vm0 = $&vmid_v
alter iop -1u
op
let vmid_kohm = ($vm0 - v(op_vmid))/1e-6/1e3
echo "vmid_kohm = $&vmid_kohm"
alter iop 0

tran 2n 4u
* Each current is judged against the steady copy at the end of the run. The
* ramped copies pass if all four stay within 10% from 1 us after their ramp
* ends. settle_*_us is the last time any of them was off by more than 10%,
* counted from the ramp's end.
let ok = 1
let ts = 1u
let tf = 10n
let es = 0*time
let ef = 0*time
let ea = 0*time
let k = 1
while k le 4
  if k eq 1
    let a = i(vop1)
    let bs = i(vs1)
    let bf = i(vf1)
  end
  if k eq 2
    let a = i(vop2)
    let bs = i(vs2)
    let bf = i(vf2)
  end
  if k eq 3
    let a = i(vop3)
    let bs = i(vs3)
    let bf = i(vf3)
  end
  if k eq 4
    let a = i(vop4)
    let bs = i(vs4)
    let bf = i(vf4)
  end
  let fin = a[length(a)-1]
  if fin le 0
    let ok = 0
  end
  let es = es + (abs(bs/fin-1) gt 0.1)
  let ef = ef + (abs(bf/fin-1) gt 0.1)
  let ea = ea + (abs(a/fin-1) gt 0.1)
  let k = k + 1
end
let last_s = vecmax(time*(es gt 0))
let last_f = vecmax(time*(ef gt 0))
let settle_s_us = (last_s - ts)*1e6
let settle_f_us = (last_f - tf)*1e6
* the steady copy must sit at the bandgap point, not a stuck one
let vbg_end = v(xop.vbg)
if vbg_end[length(vbg_end)-1] lt 1.1
  let ok = 0
end
if vbg_end[length(vbg_end)-1] gt 1.4
  let ok = 0
end
* a run that stopped early is a failure
if time[length(time)-1] lt 3.999u
  let ok = 0
end
if settle_s_us gt 1
  let ok = 0
end
if settle_f_us gt 1
  let ok = 0
end
if vecmax(ea) gt 0
  let ok = 0
end
if settle_s_us lt 0
  let settle_s_us = 0
end
if settle_f_us lt 0
  let settle_f_us = 0
end
echo "settle_s_us = $&settle_s_us"
echo "settle_f_us = $&settle_f_us"
echo "startup_ok = $&ok"
.endc
.end
