* pump: static phase offset of PFD and pump into the filter, and preset settling
* ref and div are 100 MHz pulses with 80 ps edges behind 100 ohm, buffered by two
* inverters as the pin and the counter drive the PFD. The PFD drives the pump, the
* pump drives the filter cell through two 0 V sense sources, and vctrl also carries
* the VCO's tuning input (estimate). Bias from the bias block. Delay setting 1, code 7.
* An ideal switch holds vctrl and vc1 at a start voltage until it opens.
.param vdd=1.8
.param tper=10n
.param tedge=80p

* ---- supplies and bias ----
Vpfd vddp 0 {vdd}
Vcp vddc 0 {vdd}
Vst vdds 0 {vdd}

* ---- bias, PFD, pump, filter ----
* The first kit instances, in the spur bench's order, so that a deck that expands these
* four first at the same seed draws the same mismatch for them.
Xbias vdds 0 icp ivco icml ic2c imon vlo vmid vhi bias
Xpfd vddp 0 ref div d1 d0 up upb dn dnb wide pfd
Xcp vddc 0 up upb dn dnb c2 c1 c0 icp preset psel1 psel0 vlo vmid vhi vctrl vc1 cp
Xlpf fc f1 0 lpf
Cwide wide 0 5f
Vsc vctrl fc 0
Vs1 vc1 f1 0
Cvco fc 0 50f
* VCO tuning input and route, estimate

* ---- bias loads ----
XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ---- controls ----
Vd1 d1 0 0
Vd0 d0 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vps1 psel1 0 0
Vps0 psel0 0 0
Vpre preset 0 pwl(0 0 1 0)

* ---- clocks ----
.subckt clkbuf a y vdd vss
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
Cw_m m vss 1f
.ends clkbuf
Vrefp rs 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
* div: edges with ref until 72 ns, 100 ps late after
Vdiva dsa 0 pulse(0 {vdd} 5n {tedge} {tedge} {tper/2-tedge} {tper})
Vdivb dsb 0 pulse(0 {vdd} 5.1n {tedge} {tedge} {tper/2-tedge} {tper})
Bdiv ds 0 v = time < 72n ? v(dsa) : v(dsb)
Rref rs ra 100
Rdiv ds da 100
Xbr ra ref vddp 0 clkbuf
Xbd da div vddp 0 clkbuf
Cw_ref ref 0 4f
Cw_div div 0 4f

* ---- start: holds vctrl and vc1 at vstart until the switch opens ----
.model swst sw vt={vdd/2} ron=1 roff=1e12
Vstart vstart 0 0
Vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Shc fc vstart hold 0 swst
Sh1 f1 vstart hold 0 swst

* KLU: the same figures for less CPU
* 1e13 ohm from each node to ground: with KLU alone the op at vdd - 0.5 V failed in a
* sample at tt (seed 6, CI of a6c1108); it moves the offset by 0.02 ps there
.option klu rshunt=1e13

.control
set num_threads=1
option method=trap
op
let x = v(vddp)
set vs = "$&x"
let x = v(vddp) - 0.5
set vtop = "$&x"
let x = v(vddp)/2
set vhalf = "$&x"
let x = v(vlo)
set vlo = "$&x"
let x = v(vmid)
set vmid = "$&x"
let x = v(vhi)
set vhi = "$&x"

* ---- offset ----
* The op holds vctrl and vc1 at the test voltage with the pump idle, so the run
* starts in the locked state; the switch opens at 1 ns, the clocks start at 5 ns.
* The replica loop settles over about 7 cycles, so cycle 7 (div with ref) gives the
* offset charge q0 and cycle 8 (div 100 ps late) the gain. 20 ps steps read within
* 1.1 ps of 5 ps steps; trtol=1 with 0.2 ns and 1 ns steps read up to 3 and 12 ps off.
set worst = 0
foreach lv 1 0 2
  if $lv = 1
    alter Vstart dc = 0.5
    set tag = lo
  end
  if $lv = 0
    alter Vstart dc = $vhalf
    set tag = mid
  end
  if $lv = 2
    alter Vstart dc = $vtop
    set tag = hi
  end
  tran 20p 85n
  meas tran qa integ i(Vsc) from=64n to=74n
  meas tran qa1 integ i(Vs1) from=64n to=74n
  meas tran qb integ i(Vsc) from=74n to=84n
  meas tran qb1 integ i(Vs1) from=74n to=84n
  meas tran va avg v(vctrl) from=64n to=74n
  let q0 = (qa + qa1)*1e15
  let q1 = (qb + qb1)*1e15
  let g = (q1 - q0)/100
  let off = -q0/g
  let offm = abs(off)
  echo "vctrl_{$tag}_v = $&va"
  echo "q0_fc_{$tag} = $&q0"
  echo "gain_fc_per_ps_{$tag} = $&g"
  echo "offset_signed_ps_{$tag} = $&off"
  if $&offm > $worst
    set worst = "$&offm"
  end
end
echo "offset_ps = $worst"

* ---- preset settling ----
* Clocks idle. vctrl and vc1 are held at the start until 20 ns, when preset rises.
* Settling is the last time either is more than 10 mV from the level that psel selects,
* from the rail farther from the level, and from both rails for vmid: the nearer rail
* settled 40 to 80 ns sooner at every corner. A run that never comes within 10 mV reads
* 1.2 us.
alter @Vrefp[pulse] = [ 0 0 10u 80p 80p 4.92n 20u ]
alter @Vdiva[pulse] = [ 0 0 10u 80p 80p 4.92n 20u ]
alter @Vdivb[pulse] = [ 0 0 10u 80p 80p 4.92n 20u ]
alter @Vpre[pwl] = [ 0 0 20n 0 20.1n $vs ]
alter @Vhold[pwl] = [ 0 $vs 20n $vs 20.1n 0 ]
foreach lv 1 0 2
  if $lv = 1
    alter Vps1 dc = 0
    alter Vps0 dc = $vs
    set tag = lo
    set lvl = $vlo
    set others = ( $vs )
  end
  if $lv = 0
    alter Vps1 dc = 0
    alter Vps0 dc = 0
    set tag = mid
    set lvl = $vmid
    set others = ( 0 $vs )
  end
  if $lv = 2
    alter Vps1 dc = $vs
    alter Vps0 dc = 0
    set tag = hi
    set lvl = $vhi
    set others = ( 0 )
  end
  set tw = 0
  foreach vst $others
    alter Vstart dc = $vst
    tran 10n 1.22u
    let ea = abs(v(vctrl) - $lvl)
    let eb = abs(v(vc1) - $lvl)
    let bad = (ea gt 0.01) + (eb gt 0.01)
    let ts = vecmax(time*(bad gt 0))*1e6 - 0.02
    if $&ts > $tw
      set tw = "$&ts"
    end
  end
  let ef = ea[length(ea)-1]*1e3
  echo "preset_{$tag}_us = $tw"
  echo "preset_{$tag}_end_mv = $&ef"
  echo "preset_{$tag}_v = $lvl"
end
.endc
.end
