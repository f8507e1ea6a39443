tuning: ring band set over the control window, local Kvco and drift in the serving bands
* Writes bands.txt in the run folder; benches/tuning.py reads it and prints the figures.
* Every band at both window edges, then vmid in each band whose edges touch 500 to 1000 MHz, the ring power in the
* serving band nearest 1000 MHz at vmid, and last the serving bands at vmid at -40 and 125 C. At a corner whose own
* temperature is one of those two, the vmid runs serve as that end of the drift. Each frequency is one transient
* from the operating point with one stage kicked, counted over the first two periods after 5 ns once they agree
* within 2% and op swings rail to rail. The run stops when a ring 10% slower than expected has made them; a job
* that misses is run again over twice that.
* op and on carry 14 fF a side for the prescaler and buffer input gates with the core's 6 fF of wiring. The real
* loads (extracted prescaler with its cml2cmos, output buffer) moved no band edge by more than 0.02% at tt and took
* 2.5 times the CPU (run of 18e12ca). The model bench's ring runs use the same stand-ins; the divider bench and
* the loop's transistor cycles carry the extracted prescaler.
* The bias block runs from its own source, so Vdd carries the ring alone.

.param vdd=1.8

Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vc vctrl 0 0.5

* band bits
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0

Xvco vdd 0 vctrl ivco 0 b5 b4 b3 b2 b1 b0 op on vco
Xbias vdl 0 icp ivco icml ic2c imon vlo vmid vhi bias

* users of the other bias outputs, imon as the vctrl monitor's input diode
XMDcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDcm icml icml 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDc2 ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDimon imon imon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads and wiring
Cl_op op 0 14f
Cl_on on 0 14f
Cw_ivco ivco 0 5f
Cw_icml icml 0 5f
Cw_icp icp 0 5f
Cw_ic2c ic2c 0 5f
Cw_vlo vlo 0 5f
Cw_vmid vmid 0 5f
Cw_vhi vhi 0 5f

* start: opposite currents into one stage for 200 ps; an .ic of c1 at vdd, above the ring's rail, gave an operating
* point with no oscillation
Ikick_c 0 xvco.c1 PWL(0 0 20p 1m 220p 1m 240p 0)
Ikick_a xvco.a1 0 PWL(0 0 20p 1m 220p 1m 240p 0)

* the corner's temperature, read by the control block
Btemp tcorner 0 V = temper
Rtemp tcorner 0 1meg

.control
set num_threads=1
let vsup = @vdd[dc]
let vlo = 0.5
let vhi = vsup - 0.5
let vmid = vsup / 2
set vmidv = "$&vmid"
let nbits = 6
let nband = 64
* control points across the window, edges included: vlo, vmid, vhi
let npt = 3
let ninner = npt - 2
let imid = (npt - 1) / 2
let vstep = (vhi - vlo) / (npt - 1)
let tset = 5e-9
let tcold = -40
let thot = 125
* the corner's own temperature, from the header's .temp
op
let tc = v(tcorner)
set tcv = "$&tc"
destroy all
let tcorner = $tcv

echo "bits $&nbits" > bands.txt
echo "vdd $&vsup" >> bands.txt
echo "window $&vlo $&vhi" >> bands.txt
echo "temps $&tcold $&thot" >> bands.txt

* job lists: band, vctrl, expected frequency (MHz); results in jf (-1: failed)
let jmax = 256
let jcode = vector(jmax) * 0
let jv = vector(jmax) * 0
let jfe = vector(jmax) * 0
let jf = vector(jmax) * 0
let jpt = vector(jmax) * 0
let fpt = vector(nband * npt) * 0
let fmid = vector(nband) * 0
let fcold = vector(nband) * 0
let njob = 0
let flo = vector(nband) * 0
let fhi = vector(nband) * 0
let srv = vector(nband) * 0
let nsrv = 0
let nbad = 0
* phase 0: every band at both edges; 1: inner points of the serving bands; 2 and 3: vmid at tcold and thot
let phase = 0
repeat 4
  let njob = 0
  if phase = 0
    let code = nband
    repeat $&nband
      let code = code - 1
      let jcode[njob] = code
      let jv[njob] = vlo
      let jcode[njob + 1] = code
      let jv[njob + 1] = vhi
      let njob = njob + 2
    end
  end
  if phase = 1
    let code = 0
    repeat $&nband
      if srv[code] > 0
        let i = 1
        repeat $&ninner
          let jpt[njob] = i
          let jcode[njob] = code
          let jv[njob] = vlo + i * vstep
          let jfe[njob] = flo[code] + (fhi[code] - flo[code]) * i / (npt - 1)
          let njob = njob + 1
          let i = i + 1
        end
      end
      let code = code + 1
    end
  end
  if phase >= 2
    if phase = 2
      let tphase = tcold
    else
      let tphase = thot
    end
    option temp=$&tphase
    let reuse = 0
    if abs(tphase - tcorner) < 0.01
      let reuse = 1
      echo "drift at $&tphase C: the vmid runs at the corner's own temperature"
    end
    let code = 0
    repeat $&nband
      if srv[code] > 0
        if reuse = 0
          let jcode[njob] = code
          let jv[njob] = vmid
          let jfe[njob] = fmid[code]
          let njob = njob + 1
        end
      end
      let code = code + 1
    end
  end

  * one transient a job
  let fprev = vector(2) * 0 - 1
  let j = 0
  while j < njob
    let code = jcode[j]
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
    let vq = jv[j]
    alter vc dc = $&vq
    * expected frequency: last result at the same edge in phase 0, else from the edges
    if phase = 0
      let side = 0
      if vq > vmid
        let side = 1
      end
      let fe = fprev[side]
    else
      let fe = jfe[j]
    end
    * first job: 2200 MHz for the step, 800 MHz for the length. The ring's rail starts from the balanced
    * operating point and settles within 0.2% in 5 ns (tt, 1.89 V, bands 0 to 63), so edges count from tset.
    if fe > 0
      let tstep = 1 / (fe * 1.05e6) / 50
      let tlen = 3.5 / (fe * 0.9e6)
    else
      let tstep = 1 / 2.2e9 / 50
      let tlen = 6 / 0.8e9
    end
    set fval = -1
    let ntry = 0
    while ntry < 2
      let tstop = tset + tlen * (1 + ntry)
      tran $&tstep $&tstop 0 $&tstep
      let ra = -1
      let rb = -1
      let rc = -1
      meas tran ra when v(op)=$vmidv rise=1 td=$&tset
      meas tran rb when v(op)=$vmidv rise=2 td=$&tset
      meas tran rc when v(op)=$vmidv rise=3 td=$&tset
      if ra > 0
        if rb > ra
          if rc > rb
            let vmax = 0
            let vmin = 9
            meas tran vmax max v(op) from=$&ra to=$&rc
            meas tran vmin min v(op) from=$&ra to=$&rc
            let pa = rb - ra
            let pb = rc - rb
            if abs(pa - pb) < 0.02 * pb
              if vmax > 0.9 * const.vsup
                if vmin < 0.1 * const.vsup
                  let f = 2 / (rc - ra) / 1e6
                  set fval = "$&f"
                end
              end
            end
          end
        end
      end
      destroy all
      if $fval > 0
        break
      end
      if ntry = 0
        echo "band $&code at $&vq V, phase $&phase: run again over twice the length"
      end
      let ntry = ntry + 1
    end
    let jf[j] = $fval
    if jf[j] > 0
      if phase = 0
        let fprev[side] = jf[j]
      end
    else
      let nbad = nbad + 1
      echo "band $&code at $&vq V, phase $&phase: no settled rail-to-rail oscillation"
    end
    let j = j + 1
  end

  * write this phase's lines
  let j = 0
  if phase = 0
    repeat $&nband
      let code = jcode[j]
      let flo[code] = jf[j]
      let fhi[code] = jf[j + 1]
      let fl = flo[code]
      let fh = fhi[code]
      echo "band $&code f_lo $&fl f_hi $&fh"
      let j = j + 2
    end
    let code = 0
    repeat $&nband
      let fl = flo[code]
      let fh = fhi[code]
      echo "band $&code f_lo $&fl f_hi $&fh" >> bands.txt
      * serving: the band's edges touch 500 to 1000 MHz
      if fh >= 500
        if fl <= 1000
          if fl > 0
            let srv[code] = 1
            let nsrv = nsrv + 1
            echo "point $&code $&vlo $&fl" >> bands.txt
            echo "point $&code $&vhi $&fh" >> bands.txt
          end
        end
      end
      let code = code + 1
    end
    echo "serving bands: $&nsrv"
  end
  if phase = 1
    while j < njob
      let code = jcode[j]
      let vq = jv[j]
      let fq = jf[j]
      echo "point $&code $&vq $&fq" >> bands.txt
      echo "band $&code point $&vq V $&fq MHz"
      let ix = code * npt + jpt[j]
      let fpt[ix] = fq
      let j = j + 1
    end

    * vmid lies between points ilo and ilo + 1
    let ilo = floor(imid)
    let ifr = imid - ilo
    let code = 0
    repeat $&nband
      if srv[code] > 0
        let fpt[code * npt] = flo[code]
        let fpt[code * npt + npt - 1] = fhi[code]
        let fa = fpt[code * npt + ilo]
        let fb = fpt[code * npt + ilo + 1]
        let fmid[code] = fa + ifr * (fb - fa)
      end
      let code = code + 1
    end

    * ring power in the serving band nearest 1000 MHz at vmid, 30 periods, averaged over the last 20
    let kp = -1
    let dbest = 1e9
    let code = 0
    repeat $&nband
      if srv[code] > 0
        if abs(fmid[code] - 1000) < dbest
          let dbest = abs(fmid[code] - 1000)
          let kp = code
        end
      end
      let code = code + 1
    end
    if kp < 0
      echo "error: no serving band"
      quit 1
    end
    let code = kp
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
    alter vc dc = $&vmid
    let fe = fmid[kp]
    let tstep = 1 / (fe * 1.2e6) / 50
    let tstop = 31 / (fe * 0.9e6) + 2e-9
    set pval = -1
    set fpv = -1
    tran $&tstep $&tstop 0 $&tstep
    let ta = -1
    let tb = -1
    meas tran ta when v(op)=$vmidv rise=10
    meas tran tb when v(op)=$vmidv rise=30
    if ta > 0
      if tb > ta
        let iavg = 0
        meas tran iavg avg i(vdd) from=$&ta to=$&tb
        let p = -iavg * const.vsup * 1e3
        let fp = 20 / (tb - ta) / 1e6
        set pval = "$&p"
        set fpv = "$&fp"
      end
    end
    destroy all
    let pring = $pval
    let fpow = $fpv
    if pring <= 0
      echo "error: ring power run failed"
      quit 1
    end
    echo "ring power in band $&kp at $&vmid V: $&fpow MHz, $&pring mW"
    echo "power_mw = $&pring"
  end
  if phase = 2
    let code = 0
    repeat $&nband
      if srv[code] > 0
        if reuse = 1
          let fcold[code] = fmid[code]
        else
          let fcold[code] = jf[j]
          let j = j + 1
        end
      end
      let code = code + 1
    end
  end
  if phase = 3
    let code = 0
    repeat $&nband
      if srv[code] > 0
        let fc = fcold[code]
        if reuse = 1
          let fh = fmid[code]
        else
          let fh = jf[j]
          let j = j + 1
        end
        echo "drift $&code $&vmid $&fc $&fh" >> bands.txt
        echo "band $&code drift at $&vmid V: $&fc MHz at $&tcold C, $&fh MHz at $&thot C"
      end
      let code = code + 1
    end
  end
  let phase = phase + 1
end

if nbad > 0
  echo "error: $&nbad runs failed to oscillate"
  quit 1
end
.endc
.end
