* buffer: outbuf duty cycle and power at 1 GHz on the ring's own phases, into 100 fF
* The ring with its bias drives the buffer through its level shifter and output inverters, as in the top; op and on
* also carry the prescaler's input inverter as 3 fF and the top's 6 fF of wiring. The deck finds 1 GHz itself at the
* corner and sample: band bits by successive approximation at vmid (the highest band at or under 1 GHz), then vctrl
* by one run at a 300 MHz/V guess and a secant. The last run must sit within 1% of 1 GHz. Duty of out and of op at
* vdd/2 over ten periods.
.param vdd=1.8

Vdd vdd 0 {vdd}
Vbuf vddb 0 {vdd}
Vc vctrl 0 0.9

* band bits
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0

Xbias vdd 0 icp ivco icml ic2c imon vlo vmid vhi bias
Xvco vdd 0 vctrl ivco 0 b5 b4 b3 b2 b1 b0 op on vco
Xbuf vddb 0 op on out outbuf
Cload out 0 100f

* users of the other bias outputs
XMDcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDcm icml icml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDc2 ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* prescaler input and wiring
Cl_op op 0 3f
Cl_on on 0 3f
Cw_op op 0 6f
Cw_on on 0 6f
Cw_ivco ivco 0 5f
Cw_icml icml 0 5f
Cw_icp icp 0 5f
Cw_ic2c ic2c 0 5f

* start: opposite currents into one stage for 200 ps, as in the tuning bench
Ikick_c 0 xvco.c1 PWL(0 0 20p 1m 220p 1m 240p 0)
Ikick_a xvco.a1 0 PWL(0 0 20p 1m 220p 1m 240p 0)

.control
set num_threads=1
let vsup = @vdd[dc]
let vmid = vsup / 2
set vmidv = "$&vmid"
let vlo = 0.5
let vhi = vsup - 0.5
let target = 1e9
* the rail settles within 0.2% in 5 ns (tuning bench); trial runs hold three periods at 500 MHz
let tset = 5e-9
let tstep = 20e-12
let tstop = tset + 3 / 0.5e9
let ok = 1
let code = 0
let fsel = -1
alter vc dc = $&vmid

* one trial a bit: band code at vmid, then the band found at vctrl vq; frequency over rises 1 to 3 after tset, -1
* unless settled and rail to rail
let vq = vmid
let jobs = 7
let j = 0
while j < jobs
  if j < 6
    let trial = code + 2 ^ (5 - j)
  else
    let trial = code
    * 300 MHz/V only starts the secant
    let vq = vmid + (target - fsel) / 300e6
    if vq > vhi
      let vq = vhi
    end
  end
  let b5 = floor(trial / 32)
  let b4 = floor(trial / 16) - 2 * floor(trial / 32)
  let b3 = floor(trial / 8) - 2 * floor(trial / 16)
  let b2 = floor(trial / 4) - 2 * floor(trial / 8)
  let b1 = floor(trial / 2) - 2 * floor(trial / 4)
  let b0 = trial - 2 * floor(trial / 2)
  alter vb5 dc = $&b5 * $&vsup
  alter vb4 dc = $&b4 * $&vsup
  alter vb3 dc = $&b3 * $&vsup
  alter vb2 dc = $&b2 * $&vsup
  alter vb1 dc = $&b1 * $&vsup
  alter vb0 dc = $&b0 * $&vsup
  alter vc dc = $&vq
  set fval = -1
  tran $&tstep $&tstop 0 $&tstep
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(op)=$vmidv rise=1 td=$&tset
  meas tran tb when v(op)=$vmidv rise=2 td=$&tset
  meas tran tc when v(op)=$vmidv rise=3 td=$&tset
  if ta > 0
    if tb > ta
      if tc > tb
        let vmax = 0
        let vmin = 9
        meas tran vmax max v(op) from=$&ta to=$&tc
        meas tran vmin min v(op) from=$&ta to=$&tc
        let pa = tb - ta
        let pb = tc - tb
        if abs(pa - pb) < 0.02 * pb
          if vmax > 0.9 * const.vsup
            if vmin < 0.1 * const.vsup
              let f = 2 / (tc - ta)
              set fval = "$&f"
            end
          end
        end
      end
    end
  end
  destroy all
  let fq = $fval
  if fq < 0
    let ok = 0
    echo "buffer: band $&trial at $&vq V gave no settled rail-to-rail oscillation"
  end
  if j < 6
    if fq > 0
      if fq <= target
        let code = trial
        let fsel = fq
      end
    end
  end
  if j = 5
    if fsel < 0
      let ok = 0
      echo "buffer: every band runs over 1 GHz at vmid"
      let j = jobs
    end
  end
  let j = j + 1
end

* last run: the band found, vctrl by secant through vmid and the guess, ten periods after 8 ns
let fout = -1
let duty = -1
let dutyop = -1
if ok > 0
  let vq = vmid + (target - fsel) * (vq - vmid) / (fq - fsel)
  if vq < vlo
    let vq = vlo
  end
  if vq > vhi
    let vq = vhi
  end
  let b5 = floor(code / 32)
  let b4 = floor(code / 16) - 2 * floor(code / 32)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter vb5 dc = $&b5 * $&vsup
  alter vb4 dc = $&b4 * $&vsup
  alter vb3 dc = $&b3 * $&vsup
  alter vb2 dc = $&b2 * $&vsup
  alter vb1 dc = $&b1 * $&vsup
  alter vb0 dc = $&b0 * $&vsup
  alter vc dc = $&vq
  tran 10p 20n 0 10p
  let tfirst = 8e-9
  let ncyc = 10
  let sumr = 0
  let sumf = 0
  let sumro = 0
  let sumfo = 0
  let k = 0
  while k < ncyc + 1
    let nr = k + 1
    let tr = -1
    let tf = -1
    let tro = -1
    let tfo = -1
    meas tran tr when v(out)=$vmidv rise=$&nr td=$&tfirst
    meas tran tro when v(op)=$vmidv rise=$&nr td=$&tfirst
    if tr < 0 or tro < 0
      let ok = 0
    end
    if k = 0
      let r0 = tr
      let r0o = tro
    end
    if k < ncyc
      * first fall after this rise
      meas tran tf when v(out)=$vmidv fall=1 td=$&tr
      meas tran tfo when v(op)=$vmidv fall=1 td=$&tro
      if tf < 0 or tfo < 0
        let ok = 0
      end
      let sumr = sumr + tr
      let sumf = sumf + tf
      let sumro = sumro + tro
      let sumfo = sumfo + tfo
    end
    let k = k + 1
  end
  let r1 = tr
  let r1o = tro
  let iavg = 0
  if ok > 0
    meas tran iavg avg i(Vbuf) from=$&r0 to=$&r1
    let fout = ncyc / (r1 - r0)
    let duty = 100 * (sumf - sumr) / (r1 - r0)
    let dutyop = 100 * (sumfo - sumro) / (r1o - r0o)
    let pwr = -1000 * iavg * vsup
  end
end
if ok > 0
  if abs(fout - target) < 0.01 * target
    let fmhz = fout / 1e6
    let vfound = vq
    echo "band = $&code"
    echo "vctrl_v = $&vfound"
    echo "fout_mhz = $&fmhz"
    echo "op_duty_pct = $&dutyop"
    echo "duty_pct = $&duty"
    echo "power_mw = $&pwr"
  else
    echo "buffer: the last run sits at $&fout Hz, over 1% from 1 GHz"
  end
else
  echo "buffer: a measure failed, no duty"
end
.endc
.end
