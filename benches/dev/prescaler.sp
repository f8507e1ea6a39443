prescaler dev bench: prescaler into cml2cmos into a TSPC toggle load
* Clock: complementary pulses (60 ps edges) behind 200 ohm, each through
* one inverter standing for a ring stage output.
* mc: held at 0, held at 1, or from a TSPC toggle flop on the fall of out
* (alternating /2 and /3, switched on the edge a counter uses).
* Bias: ideal currents from vdd into icml (20 uA) and ic2c (10 uA), standing
* for the bias block; they are drawn from the prescaler's supply and the
* converter's supply so their power is counted.
* Load on out: an inverter into the TSPC toggle flop plus 10 fF.
* An mc change made as out falls sets the length of the next output cycle.
* power_mw: prescaler supply with icml, 1000 MHz, mc = 0.
* c2c_power_mw: converter supply with ic2c, same run.

.param vdd=1.8
.param tper=1n
.param mcv=0
.param rfix=1
.param rtog=1e12

Vdp vdp 0 {vdd}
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

* bias stand-ins
Iicml vdp icml 20u
Iic2c vdc ic2c 10u

* devices under test
Xpre vdp 0 ckp ckn mc icml outp outn prescaler
Xc2c vdc 0 outp outn ic2c out cml2cmos

* mc select and counter-like driver
Vmc mcv 0 {mcv*vdd}
Rmcf mcv mcs {rfix}
Rmct tq mcs {rtog}
XD1n mcb mcs 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1p mcb mcs vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2n mc mcb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2p mc mcb vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cmc mc 0 5f

* TSPC toggle flop on the fall of out (D = Q)
XOIn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XOIp outb out vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Coutb outb 0 1f
XT1 t1a tq vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 tx1 outb t1a vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 tx1 tq 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4 tx2 outb vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5 tx2 tx1 t2a 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 t2a outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7 tq tx2 vdb vdb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT8 tq outb t3a 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT9 t3a tx2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cout out 0 10f
Ctq tq 0 2f

.control
set num_threads=1
option method=trap
* Each mode runs 40 input periods. Rising edges of out are counted in
* half-open windows after 10 periods; a window of k output periods holds
* exactly k edges of a periodic signal, whatever its phase.
*   mc = 0: five 6T windows of 3 edges; mc = 1: five 6T windows of 2;
*   toggling: six 5T windows of 2 (alternating /2 and /3).
* fmin and fmax bound the passing run of frequencies that holds 1000 MHz.
let fmax = 0
let fmin = 0
let run_ok = 1
foreach f 200 300 450 600 800 1000 1100 1200 1300 1400 1500 1600 1700 1800 2000 2200
  let per = 1e-6/$f
  let stp = per/50
  let tstop = 40*per
  let ok2 = 0
  let ok3 = 0
  let okt = 0
  foreach m 0 1 2
    if $m = 0
      alterparam mcv=0
      alterparam rfix=1
      alterparam rtog=1e12
    end
    if $m = 1
      alterparam mcv=1
      alterparam rfix=1
      alterparam rtog=1e12
    end
    if $m = 2
      alterparam mcv=0
      alterparam rfix=1e12
      alterparam rtog=1
    end
    alterparam tper=$&per
    reset
    tran $&stp $&tstop
    let vsup = v(vdp)[1]
    let hi = v(out) ge vsup/2
    let n = length(hi)
    let rise = (hi[1,n-1] - hi[0,n-2]) gt 0.5
    let tm = time[1,n-1]
    let good = 1
    if $m = 2
      let wl = 5*per
      let want = 2
      let nw = 6
    else
      let wl = 6*per
      let want = 3 - $m
      let nw = 5
    end
    let k = 0
    while k lt nw
      let t1 = 10*per + k*wl
      let inw = (tm ge t1) * (tm lt t1+wl)
      let cnt = mean(rise*inw)*length(rise)
      if abs(cnt-want) gt 0.5
        let good = 0
      end
      let k = k + 1
    end
    if $m = 0
      let ok2 = good
    end
    if $m = 1
      let ok3 = good
    end
    if $m = 2
      let okt = good
    end
    if $m = 0 & $f = 1000
      let tp1 = 10*per
      let tp2 = 40*per
      meas tran ip avg i(vdp) from=$&tp1 to=$&tp2
      meas tran ic avg i(vdc) from=$&tp1 to=$&tp2
      let pwr = -ip*vsup*1e3
      let pwc = -ic*vsup*1e3
      echo "power_mw = $&pwr"
      echo "c2c_power_mw = $&pwc"
    end
  end
  echo "div2_ok_$f = $&ok2"
  echo "div3_ok_$f = $&ok3"
  echo "divt_ok_$f = $&okt"
  let allok = ok2 & ok3 & okt
  if allok
    if $f le 1000 & fmin = 0
      let fmin = $f
    end
    if run_ok
      let fmax = $f
    end
  else
    if $f le 1000
      let fmin = 0
    else
      let run_ok = 0
    end
  end
end
if fmin gt 0 & fmax ge 1000
  echo "fmin_mhz = $&fmin"
  echo "fmax_mhz = $&fmax"
else
  echo "divider fails at or below 1000 MHz: no fmin or fmax"
end
.endc
.end
