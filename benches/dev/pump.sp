* pump: static currents over the window, preset levels, driver leakage
* The bias block feeds icp and the three levels. xs is a pump with up and dn held and
* its output on a source; xd drives a filter through its preset driver.
.param vdd=1.8
.param tper=10n
.param tedge=80p

Vst vdds 0 {vdd}
Xbias vdds 0 icp ivco icml ic2c imon vlo vmid vhi bias
XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58
* the second pump's reference is a copy of icp from an ideal source
Iicp2 vdds icp2 5.2u

* codes and selects
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vp1 ps1 0 0
Vp0 ps0 0 0

* static pump: up and dn held, output on a source
Vsu su 0 0
Vsub sub 0 {vdd}
Vsd sd 0 0
Vsdb sdb 0 {vdd}
Vpre pre 0 0
Xs vdds 0 su sub sd sdb c2 c1 c0 icp pre ps1 ps0 vlo vmid vhi vstat vc1s cp
Vstat vstat 0 0.9
Vc1s vc1s 0 0.9

* preset pump on the filter, clocks idle
Vpp pp 0 {vdd}
Xd vdds 0 0 vdds 0 vdds c2 c1 c0 icp2 pp ps1 ps0 vlo vmid vhi vflt vfc1 cp
Xlpf vflt vfc1 0 lpf

.control
set num_threads=1
op
let vtmp = v(vdds)
set vs = "$&vtmp"
let vtmp = v(vdds) - 0.5
set vtop = "$&vtmp"

* (a) up and dn current at codes 0 and 7, window edges and middle
set wrst = 0
foreach code 7 0
  if $code = 0
    alter Vc2 dc = 0
    alter Vc1 dc = 0
    alter Vc0 dc = 0
  end
  foreach n 2 1 3
    set vc = 0.5
    set tag = lo
    if $n = 2
      set vc = 0.9
      set tag = mid
    end
    if $n = 3
      set vc = $vtop
      set tag = top
    end
    alter Vstat dc = $vc
    alter Vc1s dc = $vc
    alter Vsu dc = $vs
    alter Vsub dc = 0
    alter Vsd dc = 0
    alter Vsdb dc = $vs
    op
    let iu = i(Vstat)*1e6
    set iu = "$&iu"
    alter Vsu dc = 0
    alter Vsub dc = $vs
    alter Vsd dc = $vs
    alter Vsdb dc = 0
    op
    let id = -i(Vstat)*1e6
    echo "iup_ua_c{$code}_{$tag} = $iu"
    echo "idn_ua_c{$code}_{$tag} = $&id"
    if $n = 2
      let imid = ($iu + id)/2
      set imid = "$&imid"
    end
    let e1 = 100*abs($iu/$imid - 1)
    let e2 = 100*abs(id/$imid - 1)
    let e = max(e1, e2)
    if $&e > $wrst
      set wrst = "$&e"
    end
  end
end
echo "icp_dev_pct = $wrst"
alter Vc2 dc = $vs
alter Vc1 dc = $vs
alter Vc0 dc = $vs

* (b) driver off: its leakage into vc1, nA (positive out of the pump into vc1)
alter Vsu dc = 0
alter Vsub dc = $vs
alter Vsd dc = 0
alter Vsdb dc = $vs
foreach n 1 2 3
  set vc = 0.5
  if $n = 2
    set vc = 0.9
  end
  if $n = 3
    set vc = $vtop
  end
  alter Vstat dc = $vc
  alter Vc1s dc = $vc
  op
  let lk = i(Vc1s)*1e9
  echo "leak_na_{$n} = $&lk"
end

* (c) preset levels held by the driver, error against 0.5 V, vdd/2, vdd - 0.5 V
foreach n 1 2 3
  if $n = 1
    alter Vp1 dc = 0
    alter Vp0 dc = $vs
    set vt = 0.5
    set tag = lo
  end
  if $n = 2
    alter Vp1 dc = 0
    alter Vp0 dc = 0
    let vt = $vs/2
    set vt = "$&vt"
    set tag = mid
  end
  if $n = 3
    alter Vp1 dc = $vs
    alter Vp0 dc = 0
    set vt = $vtop
    set tag = hi
  end
  op
  let e = (v(vfc1) - $vt)*1e3
  let eb = (v(vflt) - $vt)*1e3
  let pw = -i(Vst)*$vs*1e3
  echo "preset_{$tag}_mv = $&e"
  echo "preset_{$tag}_vctrl_mv = $&eb"
  echo "preset_{$tag}_power_mw = $&pw"
end
.endc
.end
