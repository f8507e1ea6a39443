divider: prescaler, cml2cmos and counter dividing by D = 5..11
* Clock: complementary pulses (60 ps edges) behind 200 ohm, each through one
* inverter standing for a ring stage output, into ckp/ckn.
* Bias: the bias block on the chain's supply, so its power is counted; its pump
* and ring outputs end in NMOS diodes like their receivers'.
* Controls n3..n0 and ovf: 100 ps ramps behind 1 kohm, stepping D through
* 5, 6, ..., 11 in one run. Segment k starts at s_k input periods and is
* 3 D + 2 periods long (the first has 16 periods to start instead of D: from
* its operating point the counter's dynamic nodes sit mid-rail).
* A last segment runs n = 5 with ovf from a TSPC toggle flop on the falling
* edge of div, so D alternates 5, 6. With the swallow in the wrong count
* it would read 4, 7 while every fixed D may still read right.
* Load on div: 8 fF and the toggle flop's inverter (PFD and edge counter).
*
* Each point: in segment k, the first div rise after s_k ends the period in
* progress when n changed (it may be mixed), and the next period is skipped
* in case n changed at that edge; the period after it must be D input
* periods (within 0.1) and end inside the segment. In the last segment
* (31 periods) the two periods after the skipped one must be 5 and 6, in
* either order.
* Points in MHz: 450, 200, 1400, 2000, then on a fail above 450 bisection
* between the highest pass and the lowest fail to 100 MHz.
* fmax_mhz: highest passing frequency tried, so at most 2000 MHz: the chain
*   is not tried above 2000 MHz, nor between the points.
* fmin_mhz: 200 if it passes, else 450; the chain is not tried below 200 MHz.
* power_mw: a separate run at 1000 MHz with D = 10 from the first period:
*   chain supply (prescaler, cml2cmos, counter and the bias block)
*   over div rises 3 to 5, each period checked to be 10.
* A fail at 450 MHz, a failed power run or measure prints no figure and
* exits 1.

.param vdd=1.8
.param tper=1n
.param tr=100p
* segment starts, input periods
.param s1=28 s2=48 s3=71 s4=97 s5=126 s6=158 s7=193

Vdc vdc 0 {vdd}
Vdb vdb 0 {vdd}

* clock source and ring stand-in
Vck ckr 0 pulse(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
Vckb ckrb 0 pulse({vdd} 0 0 60p 60p {tper/2-60p} {tper})
Rck ckr cki 200
Rckb ckrb ckib 200
XRPn ckn cki 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPp ckn cki vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNn ckp ckib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNp ckp ckib vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cckp ckp 0 5f
Cckn ckn 0 5f

* bias
Xbias vdc 0 icp ivco icml ic2c vmid bias
XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* controls: D = 5 6 7 8 9 10 11 is n = 0101 0110 0111 1000 1001 1010 1010, ovf = 1 for 11 only;
* then n = 0101 with the toggle flop enabled
Vn3 n3s 0 pwl(0 0 {s3*tper} 0 {s3*tper+tr} {vdd} {s7*tper} {vdd} {s7*tper+tr} 0)
Vn2 n2s 0 pwl(0 {vdd} {s3*tper} {vdd} {s3*tper+tr} 0 {s7*tper} 0 {s7*tper+tr} {vdd})
Vn1 n1s 0 pwl(0 0 {s1*tper} 0 {s1*tper+tr} {vdd} {s3*tper} {vdd} {s3*tper+tr} 0 {s5*tper} 0 {s5*tper+tr} {vdd} {s7*tper} {vdd} {s7*tper+tr} 0)
Vn0 n0s 0 pwl(0 {vdd} {s1*tper} {vdd} {s1*tper+tr} 0 {s2*tper} 0 {s2*tper+tr} {vdd} {s3*tper} {vdd} {s3*tper+tr} 0 {s4*tper} 0 {s4*tper+tr} {vdd} {s5*tper} {vdd} {s5*tper+tr} 0 {s7*tper} 0 {s7*tper+tr} {vdd})
Vov ovs 0 pwl(0 0 {s6*tper} 0 {s6*tper+tr} {vdd} {s7*tper} {vdd} {s7*tper+tr} 0)
Ven ens 0 pwl(0 0 {s7*tper} 0 {s7*tper+tr} {vdd})
Rn3 n3s n3 1k
Rn2 n2s n2 1k
Rn1 n1s n1 1k
Rn0 n0s n0 1k
Rov ovs ovst 1k
Ren ens en 1k

* ovf = ovst | en.tq, tq toggling on each falling edge of div
XDIn divb div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIp divb div vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1 t1a tq vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2 tx1 divb t1a vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3 tx1 tq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4 tx2 divb vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT5 tx2 tx1 t2a 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT6 t2a divb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT7 tq tx2 vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT8 tq tx2 t3a 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XT9 t3a divb 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* AOI21 and inverter
XG1 g1 en vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 g1 tq vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 ovfb ovst g1 vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 ovfb en g2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG5 g2 tq 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG6 ovfb ovst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG7 ovf ovfb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG8 ovf ovfb vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Ctq tq 0 2f
Cov ovf 0 3f

* chain under test
Xpre vdc 0 ckp ckn mc icml outp outn prescaler
Xc2c vdc 0 outp outn ic2c clk cml2cmos
Xcnt vdc 0 clk n3 n2 n1 n0 ovf mc div counter
Cdiv div 0 8f

.control
set num_threads=1
option method=trap

* vectors made before the first run live in the const plot and stay
* visible across runs
let vsup = 0
let hv = 0
let per = 1n
let stp = 20p
let tstop = 60n
let r2 = -1
let r3 = -1
let r4 = -1
let idd = 1
let p1 = 0
let p2 = 0
let pwr = -1
let fail = 0
let fpass = 0
let ffail = 0
let fmin = 0
let fnext = 0
let fcur = 450
let stage = 0
let okp = 0
let okd = 0
let k = 0
let dd = 0
let ta = 0
let te = 0
let ra = -1
let rb = -1
let rc = -1
compose sk values 0 28 48 71 97 126 158 193 224

* ---- power at 1000 MHz, D = 10 from about one period in ----
alterparam tper=1n
alterparam s1=0.2
alterparam s2=0.4
alterparam s3=0.6
alterparam s4=0.8
alterparam s5=1
alterparam s6=1000
alterparam s7=1001
reset
tran 20p 60n
let vsv = v(vdc)
let vsup = vsv[0]
let hv = vsup/2
meas tran r2 when v(div)=$&hv rise=3
meas tran r3 when v(div)=$&hv rise=4
meas tran r4 when v(div)=$&hv rise=5
if r2 > 0 & r3 > r2 & r4 > r3
  let p1 = (r3-r2)/1n
  let p2 = (r4-r3)/1n
  if abs(p1-10) < 0.1 & abs(p2-10) < 0.1
    meas tran idd avg i(vdc) from=$&r2 to=$&r4
    if idd < 0
      let pwr = -idd*vsup*1e3
    end
  end
end
if pwr < 0
  echo "error: power run at 1000 MHz with D = 10 failed"
  quit 1
end

* ---- frequency points ----
alterparam s1=28
alterparam s2=48
alterparam s3=71
alterparam s4=97
alterparam s5=126
alterparam s6=158
alterparam s7=193
* stage 0: 450; 1: 200; 2: 1400 then 2000; 3: bisection; 4: done
while stage < 4
  let per = 1e-6/fcur
  let stp = per/50
  let tstop = 224*per
  alterparam tper=$&per
  reset
  tran $&stp $&tstop
  let vsv = v(vdc)
  let vsup = vsv[0]
  let hv = vsup/2
  let okp = 1
  let k = 0
  while k < 8
    let dd = k + 5
    let ta = sk[k]*per
    let te = sk[k+1]*per
    let ra = -1
    let rb = -1
    let rc = -1
    meas tran ra when v(div)=$&hv rise=2 td=$&ta
    meas tran rb when v(div)=$&hv rise=3 td=$&ta
    meas tran rc when v(div)=$&hv rise=4 td=$&ta
    let okd = 0
    if k < 7
      if ra > ta & rb > ra & rb < te
        let p1 = (rb-ra)/per
        if abs(p1-dd) < 0.1
          let okd = 1
        end
      end
      echo "point $&fcur MHz D $&dd: pass $&okd"
    else
      if ra > ta & rb > ra & rc > rb & rc < te
        let p1 = (rb-ra)/per
        let p2 = (rc-rb)/per
        if abs(p1+p2-11) < 0.1 & abs(abs(p1-p2)-1) < 0.1
          let okd = 1
        end
      end
      echo "point $&fcur MHz D 5 and 6 alternating: pass $&okd"
    end
    if okd = 0
      let okp = 0
    end
    let k = k + 1
  end
  if stage = 0
    if okp
      let fmin = fcur
      let fpass = fcur
      let fcur = 200
      let stage = 1
    else
      let fail = 1
      let stage = 4
    end
  else
    if stage = 1
      if okp
        let fmin = fcur
      end
      let fcur = 1400
      let stage = 2
    else
      if stage = 2
        if okp
          let fpass = fcur
          if fcur < 2000
            let fcur = 2000
          else
            let stage = 4
          end
        else
          let ffail = fcur
          let fcur = 100*floor((fpass+ffail)/200)
          let stage = 3
        end
      else
        if okp
          let fpass = fcur
        else
          let ffail = fcur
        end
        let fnext = 100*floor((fpass+ffail)/200)
        if fnext > fpass & fnext < ffail
          let fcur = fnext
        else
          let stage = 4
        end
      end
    end
    if stage = 3
      if fcur <= fpass | fcur >= ffail
        let stage = 4
      end
    end
  end
end
if fail
  echo "error: the chain fails at 450 MHz"
  quit 1
end
echo "fmax_mhz = $&fpass"
echo "fmin_mhz = $&fmin"
echo "power_mw = $&pwr"
.endc
.end
