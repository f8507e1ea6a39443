* pump: PFD and charge pump, currents, charge per cycle, offset, power, preset
* icp is an ideal 5 uA source and vmid a source behind 20 kOhm until the bias
* block is in the deck. ref and div are 100 MHz pulses with 80 ps edges behind
* 100 ohm. vctrl is held by a source for currents and charge, and drives the
* loop filter for the preset check.
.param vdd=1.8
.param tper=10n
.param tedge=80p

* supplies: pfd and pump measured apart
Vpfd vddp 0 {vdd}
Vcp vddc 0 {vdd}
Vst vdds 0 {vdd}
Iicp vdds icp 5u
Vmid vm0 0 {vdd/2}
Rmid vm0 vmid 20k

* delay select and pump code (code 7 unless altered)
Vd1 d1 0 0
Vd0 d0 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vpre preset 0 0

* clocks
Vref rs 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
Vdiv ds 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
Rref rs ref 100
Rdiv ds div 100

* PFD and pump, vctrl held
Xpfd vddp 0 ref div d1 d0 up upb dn dnb wide pfd
Xcp vddc 0 up upb dn dnb c2 c1 c0 icp preset vmid vctrl cp
Vhold vctrl 0 0.9
Cwide wide 0 5f

* static pump for currents: up and dn held, vctrl swept
Vsu su 0 {vdd}
Vsub sub 0 0
Vsd sd 0 0
Vsdb sdb 0 {vdd}
Iicps vdds icps 5u
Xcps vdds 0 su sub sd sdb c2 c1 c0 icps preset vmid vstat cp
Vstat vstat 0 0.9

* preset check: a second pump on the filter, clocks idle
Vpp pp 0 0
Xcpf vdds 0 0 vdds 0 vdds c2 c1 c0 icpf pp vmid vflt cp
Iicpf vdds icpf 5u
Xlpf vflt 0 lpf

.control
set num_threads=1
option method=trap
op
let vtmp = v(vddp)
set vs = "$&vtmp"
let vtmp = v(vddp) - 0.5
set vtop = "$&vtmp"

* (a) currents at the window edges and middle, codes 7 and 2
foreach code 7 2
  if $code = 2
    alter Vc2 dc = 0
    alter Vc0 dc = 0
  end
  foreach n 1 2 3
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
    alter Vsu dc = $vs
    alter Vsub dc = 0
    alter Vsd dc = 0
    alter Vsdb dc = $vs
    op
    let iu = i(Vstat)*1e6
    echo "iup_ua_c{$code}_{$tag} = $&iu"
    alter Vsu dc = 0
    alter Vsub dc = $vs
    alter Vsd dc = $vs
    alter Vsdb dc = 0
    op
    let id = -i(Vstat)*1e6
    echo "idn_ua_c{$code}_{$tag} = $&id"
  end
end
alter Vc2 dc = $vs
alter Vc0 dc = $vs

* (b) net charge per cycle against offset (div delay, ps), setting 1, code 7
foreach n 1 2 3 4 5
  set ov = -200
  set o = m200
  if $n = 2
    set ov = -50
    set o = m50
  end
  if $n = 3
    set ov = 0
    set o = z
  end
  if $n = 4
    set ov = 50
    set o = p50
  end
  if $n = 5
    set ov = 200
    set o = p200
  end
  let td = 2n + $ov*1p
  alter @Vdiv[pulse] = [ 0 $vs $&td 80p 80p 4.92n 10n ]
  tran 5p 42n 0 5p
  meas tran qc integ i(Vhold) from=29n to=39n
  let q = qc*1e15
  echo "q_fc_{$o} = $&q"
  set q{$o} = "$&q"
  if $n = 3
    meas tran ip avg i(Vpfd) from=22n to=42n
    meas tran ic avg i(Vcp) from=22n to=42n
    let pw = -(ip + ic)*$vs*1e3
    let ppfd = -ip*$vs*1e3
    let pcp = -ic*$vs*1e3
    echo "power_mw = $&pw"
    echo "pfd_power_mw = $&ppfd"
    echo "cp_power_mw = $&pcp"
    meas tran wup trig v(up) val=0.9 rise=3 targ v(up) val=0.9 fall=3
    meas tran wdn trig v(dn) val=0.9 rise=3 targ v(dn) val=0.9 fall=3
    let wu = wup*1e12
    let wd = wdn*1e12
    echo "reset_ps_d1 = $&wu"
    echo "dn_width_ps_d1 = $&wd"
  end
end

* (c) zero-charge offset between the points around zero
let qm = $qm50
let q0 = $qz
let qp = $qp50
if qm*q0 <= 0
  let off = -50 - qm*50/(q0 - qm)
else
  let off = 0 - q0*50/(qp - q0)
end
let offm = abs(off)
echo "offset_signed_ps = $&off"
echo "offset_ps = $&offm"
let slope = (qp - qm)/100
echo "gain_fc_per_ps = $&slope"

* reset pulse width at settings 0, 2, 3
alter @Vdiv[pulse] = [ 0 $vs 2n 80p 80p 4.92n 10n ]
foreach sel 0 2 3
  if $sel = 0
    alter Vd0 dc = 0
  end
  if $sel = 2
    alter Vd1 dc = $vs
    alter Vd0 dc = 0
  end
  if $sel = 3
    alter Vd0 dc = $vs
  end
  tran 5p 32n 0 5p
  meas tran wup trig v(up) val=0.9 rise=2 targ v(up) val=0.9 fall=2
  let wu = wup*1e12
  echo "reset_ps_d{$sel} = $&wu"
end
alter Vd1 dc = 0
alter Vd0 dc = $vs

* wide: a 4 ns offset sets it, none does not
foreach o 4000 0
  let td = 2n + $o*1p
  alter @Vdiv[pulse] = [ 0 $vs $&td 80p 80p 4.92n 10n ]
  tran 5p 42n 0
  meas tran wv find v(wide) at=40n
  let wflag = wv/$vs
  echo "wide_at_{$o}ps = $&wflag"
end

* (e) preset: vflt starts at 0.3 V, preset pulls it to vmid; clocks stopped
alter @Vref[pulse] = [ 0 0 2n 80p 80p 4.92n 10n ]
alter @Vdiv[pulse] = [ 0 0 2n 80p 80p 4.92n 10n ]
alter Vpp dc = $vs
tran 10n 8u 0 10n uic
meas tran vend find v(vflt) at=8u
meas tran vm find v(vmid) at=8u
let vtgt = vm - 0.01
meas tran tset when v(vflt)=vtgt rise=1
let err = (vend - vm)*1e3
let ts = tset*1e6
echo "preset_error_mv = $&err"
echo "preset_settle_us = $&ts"
.endc

.ic v(vflt)=0.3 v(xlpf.x)=0.3
.end
