tuning: VCO band set over the control window
* Sweeps the 32 bands at the control window's edges, vctrl = 0.5 V and vdd - 0.5 V, then probes the band
* that holds 1000 MHz nearest mid-window at +-0.1 V around it for Kvco.
* Then, in that band: VCO supply power and start-up drift at the 1000 MHz
* point, and the local Kvco (+-0.05 V) at vctrl 0.5, 0.7, 0.9, 1.1 and 1.3 V,
* printed as plain lines.
* Loads as in the core: the bias block feeds ivco, and op/on drive the
* prescaler input (mc at vss, icml from the bias block) and the output buffer
* (clk_out into 100 fF), with the core's wire loads. The bias block, the
* prescaler and the buffer run from their own source, so Vdd carries the VCO
* alone. icp and ic2c end in NMOS diodes like their users' mirrors; the
* prescaler outputs carry 6 fF for wiring and the CML-to-CMOS input.
* vctrl: a source behind 14 kOhm and 1 pF, standing for the loop filter.
* Start-up: a 0/vdd preset on one stage breaks the symmetric DC point.

.param vdd=1.8
.param vlo=0.5
.param vhi={vdd-0.5}

Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vc vcs 0 {vlo}
Rc vcs vctrl 14k
Cc vctrl 0 1p

* band bits, static, behind 1 kOhm
Vb4 b4s 0 0
Vb3 b3s 0 0
Vb2 b2s 0 0
Vb1 b1s 0 0
Vb0 b0s 0 0
Rb4 b4s b4 1k
Rb3 b3s b3 1k
Rb2 b2s b2 1k
Rb1 b1s b1 1k
Rb0 b0s b0 1k

Xvco vdd 0 vctrl ivco b4 b3 b2 b1 b0 op on vco
Xbias vdl 0 icp ivco icml ic2c vmid bias
Xpre vdl 0 op on 0 icml prep pren prescaler
Xbuf vdl 0 op on clk_out outbuf
Cout clk_out 0 100f

* users of icp and ic2c
XMDcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDc2 ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cprep prep 0 6f
Cpren pren 0 6f

* wire loads between blocks, as in the core
Cw_op op 0 6f
Cw_on on 0 6f
Cw_ivco ivco 0 5f
Cw_icml icml 0 5f
Cw_icp icp 0 5f
Cw_ic2c ic2c 0 5f
Cw_vmid vmid 0 5f

.ic v(xvco.a1)=0 v(xvco.c1)={vdd}

.control
set num_threads=1
* persistent vectors live in the const plot; each run's plot is destroyed
let vsup = @vdd[dc]
let vlo = 0.5
let vhi = vsup - 0.5
let vmid = vsup / 2
set vmidv = "$&vmid"
let flo = vector(32) * 0
let fhi = vector(32) * 0
let nbad = 0
* last good frequency at each edge, MHz: sets the next run's length
let fprev = vector(2) * 0 + 1000
let code = 32
repeat 32
  let code = code - 1
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter vb4 dc = $&b4 * $&vsup
  alter vb3 dc = $&b3 * $&vsup
  alter vb2 dc = $&b2 * $&vsup
  alter vb1 dc = $&b1 * $&vsup
  alter vb0 dc = $&b0 * $&vsup
  let side = 0
  repeat 2
    if side = 0
      alter vc dc = $&vlo
    else
      alter vc dc = $&vhi
    end
    * 16 periods of the last frequency with 60% spare, 50 steps a period
    let tstop = 16 / (fprev[side] * 1e6) * 1.6 + 4e-9
    let tstep = 1 / (fprev[side] * 1e6) / 50
    set fval = -1
    tran $&tstep $&tstop 0 $&tstep
    let tr1 = -1
    let tr2 = -1
    let tr3 = -1
    meas tran tr1 when v(op)=$vmidv rise=8
    meas tran tr2 when v(op)=$vmidv rise=12
    meas tran tr3 when v(op)=$vmidv rise=16
    if tr1 > 0
      if tr2 > tr1
        if tr3 > tr2
          let vmax = 0
          let vmin = 9
          meas tran vmax max v(op) from=$&tr1 to=$&tr3
          meas tran vmin min v(op) from=$&tr1 to=$&tr3
          let pa = (tr2 - tr1) / 4
          let pb = (tr3 - tr2) / 4
          * settled: the two halves' periods agree to 2%, rail to rail
          if abs(pa - pb) < 0.02 * pb
            if vmax > 0.9 * const.vsup
              if vmin < 0.1 * const.vsup
                let f = 8 / (tr3 - tr1) / 1e6
                set fval = "$&f"
              end
            end
          end
        end
      end
    end
    destroy all
    if $fval > 0
      let fprev[side] = $fval
    else
      let nbad = nbad + 1
      echo "band $&code side $&side failed: no settled rail-to-rail oscillation"
    end
    if side = 0
      let flo[code] = $fval
    else
      let fhi[code] = $fval
    end
    let side = side + 1
  end
  let fl = flo[code]
  let fh = fhi[code]
  echo "band $&code f_lo $&fl f_hi $&fh"
end

if nbad > 0
  echo "error: $&nbad runs failed to oscillate; no figures"
  quit 1
end

* edges of the whole set
let fmin = flo[0]
let fmax = fhi[0]
let k = 0
repeat 32
  if flo[k] < fmin
    let fmin = flo[k]
  end
  if fhi[k] > fmax
    let fmax = fhi[k]
  end
  let k = k + 1
end

* smallest overlap of adjacent bands serving 500 to 1000 MHz
let ovmin = 1e9
let npair = 0
let k = 0
repeat 31
  if flo[k + 1] <= 1000
    if fhi[k] >= 500
      let ov = (fhi[k] - flo[k + 1]) / flo[k + 1] * 100
      let npair = npair + 1
      if ov < ovmin
        let ovmin = ov
      end
    end
  end
  let k = k + 1
end

* band holding 1000 MHz nearest mid-window (linear within the band)
let kbest = -1
let dbest = 1e9
let v1g = 0
let k = 0
repeat 32
  if flo[k] <= 1000
    if fhi[k] >= 1000
      let vx = vlo + (1000 - flo[k]) / (fhi[k] - flo[k]) * (vhi - vlo)
      if abs(vx - vmid) < dbest
        let dbest = abs(vx - vmid)
        let kbest = k
        let v1g = vx
      end
    end
  end
  let k = k + 1
end
if kbest < 0
  echo "error: no band holds 1000 MHz; no figures"
  quit 1
end
if npair = 0
  echo "error: no band pair serves 500 to 1000 MHz; no figures"
  quit 1
end

* Kvco: two runs at the 1000 MHz point +-0.1 V in that band
let code = kbest
let b4 = floor(code / 16)
let b3 = floor(code / 8) - 2 * floor(code / 16)
let b2 = floor(code / 4) - 2 * floor(code / 8)
let b1 = floor(code / 2) - 2 * floor(code / 4)
let b0 = code - 2 * floor(code / 2)
alter vb4 dc = $&b4 * $&vsup
alter vb3 dc = $&b3 * $&vsup
alter vb2 dc = $&b2 * $&vsup
alter vb1 dc = $&b1 * $&vsup
alter vb0 dc = $&b0 * $&vsup
let va = v1g - 0.1
let vb = v1g + 0.1
let fk = vector(2) * 0
let side = 0
repeat 2
  if side = 0
    alter vc dc = $&va
  else
    alter vc dc = $&vb
  end
  set fval = -1
  tran 20p 20n 0 20p
  let tr1 = -1
  let tr3 = -1
  meas tran tr1 when v(op)=$vmidv rise=8
  meas tran tr3 when v(op)=$vmidv rise=16
  if tr1 > 0
    if tr3 > tr1
      let f = 8 / (tr3 - tr1) / 1e6
      set fval = "$&f"
    end
  end
  destroy all
  let fk[side] = $fval
  let side = side + 1
end
if fk[0] <= 0
  echo "error: Kvco probe failed; no Kvco"
  quit 1
end
if fk[1] <= 0
  echo "error: Kvco probe failed; no Kvco"
  quit 1
end
let kvco = (fk[1] - fk[0]) / (vb - va)

* power and start-up drift at the 1000 MHz point: 50 ns from the preset
alter vc dc = $&v1g
let fe = (fk[0] + fk[1]) / 2
let n5 = floor(4.5e-9 * fe * 1e6)
let n20 = floor(19e-9 * fe * 1e6)
let r5 = n5 + 1
let r20 = n20 + 1
set r5v = "$&r5"
set r20v = "$&r20"
set pval = -1
set f510v = -1
set f3050v = -1
tran 20p 50n 0 20p
let ta = -1
let tb = -1
let tc = -1
let td = -1
meas tran ta when v(op)=$vmidv rise=1 from=5n
meas tran tb when v(op)=$vmidv rise=$r5v from=5n
meas tran tc when v(op)=$vmidv rise=1 from=30n
meas tran td when v(op)=$vmidv rise=$r20v from=30n
if ta > 0
  if tb > ta
    if tc > tb
      if td > tc
        let iavg = 0
        meas tran iavg avg i(vdd) from=$&tc to=$&td
        let p = -iavg * const.vsup * 1e3
        let f510 = const.n5 / (tb - ta) / 1e6
        let f3050 = const.n20 / (td - tc) / 1e6
        set pval = "$&p"
        set f510v = "$&f510"
        set f3050v = "$&f3050"
      end
    end
  end
end
destroy all
let pvco = $pval
let f510 = $f510v
let f3050 = $f3050v
if pvco <= 0
  echo "error: power and drift run failed; no figures"
  quit 1
end
let drift = (f510 / f3050 - 1) * 100
echo "start-up drift in band $&kbest at vctrl $&v1g V: $&f510 MHz over 5 to 10 ns, $&f3050 MHz over 30 to 50 ns, $&drift %"

* local Kvco over the window in the same band, +-0.05 V about each point
let tk = 17 / (flo[kbest] * 1e6) * 1.4 + 3e-9
let tks = 1 / (fhi[kbest] * 1e6) / 50
foreach vp 0.5 0.7 0.9 1.1 1.3
  let fp = vector(2) * 0 - 1
  let side = 0
  repeat 2
    let vq = $vp - 0.05 + 0.1 * side
    alter vc dc = $&vq
    set fval = -1
    tran $&tks $&tk 0 $&tks
    let tr1 = -1
    let tr3 = -1
    meas tran tr1 when v(op)=$vmidv rise=8
    meas tran tr3 when v(op)=$vmidv rise=16
    if tr1 > 0
      if tr3 > tr1
        let f = 8 / (tr3 - tr1) / 1e6
        set fval = "$&f"
      end
    end
    destroy all
    let fp[side] = $fval
    let side = side + 1
  end
  if fp[0] <= 0
    echo "error: Kvco point at $vp V failed; no figures"
    quit 1
  end
  if fp[1] <= 0
    echo "error: Kvco point at $vp V failed; no figures"
    quit 1
  end
  let kp = (fp[1] - fp[0]) / 0.1
  let f0 = fp[0]
  let f1 = fp[1]
  if $vp > vhi + 1e-6
    echo "local kvco at $vp V in band $&kbest: $&kp MHz/V ($&f0 to $&f1 MHz), outside the control window"
  else
    echo "local kvco at $vp V in band $&kbest: $&kp MHz/V ($&f0 to $&f1 MHz)"
  end
end

* band steps around 1000 MHz, at each window edge
if kbest < 31
  let kn = kbest + 1
  let sl = flo[kn] - flo[kbest]
  let sh = fhi[kn] - fhi[kbest]
  echo "band step $&kbest to $&kn: $&sl MHz at vctrl $&vlo V, $&sh MHz at vctrl $&vhi V"
end
if kbest > 0
  let kn = kbest - 1
  let sl = flo[kbest] - flo[kn]
  let sh = fhi[kbest] - fhi[kn]
  echo "band step $&kn to $&kbest: $&sl MHz at vctrl $&vlo V, $&sh MHz at vctrl $&vhi V"
end

echo "band for 1000 MHz $&kbest at vctrl $&v1g V"
echo "f_low_mhz = $&fmin"
echo "f_high_mhz = $&fmax"
echo "overlap_pct = $&ovmin"
echo "kvco_mhz_per_v = $&kvco"
echo "power_mw = $&pvco"
.endc
.end
