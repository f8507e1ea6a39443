counter dev bench: seven counters, one per modulus D = 5..11, on a CMOS clock
* Clock: 60 ps pulse behind 200 ohm into an inverter pair (the second sized
* as the cml2cmos output inverter), one pair per counter. 50% duty.
* n3..n0 and ovf: static levels behind 1 kohm.
* Loads: mc 5 fF (prescaler retiming latch and line), div 10 fF (PFD and
* edge counter).
* Checks for each D = 2B + A, after the first div edge:
*   four div periods (div rises 2 to 6), each B clock periods;
*   one mc pulse per div period when A = 1, rising within a quarter clock
*   period of div and one clock period wide; mc low throughout when A = 0.
* Clock list 300, 500, 800, 1100 MHz. Prints cnt_fmax_mhz, the highest
* clock of the list up to which every D passes (1100 at most), and
* counter_power_mw of the D = 10 counter (own supply) at 500 MHz, the
* counter clock at 1 GHz VCO.
* mc_after_div_ps_dN: mc rise less div rise at 500 MHz, odd D.

.param vdd=1.8
.param tper=2n

Vdd vdd 0 {vdd}
Vdc vdc 0 {vdd}
Vdp vdp 0 {vdd}

Vck ckr 0 pulse(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
Rck ckr cks 200

* static controls; nodes named by level
Vhi hi 0 {vdd}
Rhi hi h 1k
Rlo 0 l 1k

* one clock driver per counter: inverter pair, second as cml2cmos output
.subckt drv vdd vss a y
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cm m vss 1f
Cy y vss 3f
.ends drv

* D = n + ovf; ports: vdd vss clk n3 n2 n1 n0 ovf mc div
Xd5 vdd 0 cks c5 drv
Xc5 vdc 0 c5 l h l h l mc5 div5 counter
Xd6 vdd 0 cks c6 drv
Xc6 vdc 0 c6 l h h l l mc6 div6 counter
Xd7 vdd 0 cks c7 drv
Xc7 vdc 0 c7 l h h h l mc7 div7 counter
Xd8 vdd 0 cks c8 drv
Xc8 vdc 0 c8 h l l l l mc8 div8 counter
Xd9 vdd 0 cks c9 drv
Xc9 vdc 0 c9 h l l h l mc9 div9 counter
Xd10 vdd 0 cks c10 drv
Xc10 vdp 0 c10 h l h l l mc10 div10 counter
Xd11 vdd 0 cks c11 drv
Xc11 vdc 0 c11 h l h l h mc11 div11 counter

Cmc5 mc5 0 5f
Cmc6 mc6 0 5f
Cmc7 mc7 0 5f
Cmc8 mc8 0 5f
Cmc9 mc9 0 5f
Cmc10 mc10 0 5f
Cmc11 mc11 0 5f
Cdv5 div5 0 10f
Cdv6 div6 0 10f
Cdv7 div7 0 10f
Cdv8 div8 0 10f
Cdv9 div9 0 10f
Cdv10 div10 0 10f
Cdv11 div11 0 10f

.control
set num_threads=1
option method=trap

let fmax = 0
let fprev = 0
let bad = 0
* counter clock in MHz, ascending
foreach f 300 500 800 1100
  let per = 1e-6/$f
  let stp = per/50
  let tstop = 34*per
  alterparam tper=$&per
  reset
  tran $&stp $&tstop
  let vsv = v(vdd)
  let vsup = vsv[0]
  let hv = vsup/2
  let okf = 1
  foreach d 5 6 7 8 9 10 11
    let bb = floor($d/2)
    let aa = $d - 2*bb
    let t3 = -1
    let t4 = -1
    let t5 = -1
    let t6 = -1
    let t7 = -1
    meas tran t3 when v(div$d)=$&hv rise=2
    meas tran t4 when v(div$d)=$&hv rise=3
    meas tran t5 when v(div$d)=$&hv rise=4
    meas tran t6 when v(div$d)=$&hv rise=5
    meas tran t7 when v(div$d)=$&hv rise=6
    let ok = 0
    if t3 > 2*per & t4 > 0 & t5 > 0 & t6 > 0 & t7 > 0
      let p1 = (t4-t3)/per
      let p2 = (t5-t4)/per
      let p3 = (t6-t5)/per
      let p4 = (t7-t6)/per
      let pe = abs(p1-bb) + abs(p2-bb) + abs(p3-bb) + abs(p4-bb)
      if pe < 0.2
        let ok = 1
      end
      if aa = 0
        let mcmax = 9
        meas tran mcmax max v(mc$d) from=$&t3 to=$&t7
        if mcmax > 0.3*vsup
          let ok = 0
        end
      else
        foreach k 3 4 5 6
          let ta = -1
          let tb = -1
          let tc = -1
          if $k = 3
            let ta = t3
            let te = t4
          end
          if $k = 4
            let ta = t4
            let te = t5
          end
          if $k = 5
            let ta = t5
            let te = t6
          end
          if $k = 6
            let ta = t6
            let te = t7
          end
          let tr = -1
          let tfl = -1
          let tr2 = -1
          let tw = ta - per/2
          meas tran tr when v(mc$d)=$&hv rise=1 td=$&tw
          meas tran tfl when v(mc$d)=$&hv fall=1 td=$&tw
          meas tran tr2 when v(mc$d)=$&hv rise=2 td=$&tw
          if tr > 0 & tfl > tr
            let lead = (tr-ta)/per
            let wid = (tfl-tr)/per
            if abs(lead) > 0.25 | abs(wid-1) > 0.1
              let ok = 0
            end
            if tr2 > 0 & tr2 < te - per/2
              let ok = 0
            end
            if $f = 500 & $k = 3
              let mdel = (tr-ta)*1e12
              echo "mc_after_div_ps_d$d = $&mdel"
            end
          else
            let ok = 0
          end
        end
      end
      if $f = 500 & $d = 10
        let idd = 1
        meas tran idd avg i(vdp) from=$&t3 to=$&t7
        if idd < 0
          let pwr = -idd*vsup*1e3
          echo "counter_power_mw = $&pwr"
        else
          echo "error: power measure failed"
          let bad = 1
        end
      end
    end
    echo "D $d at $f MHz: pass $&ok"
    if ok = 0
      let okf = 0
    end
  end
  if okf & fmax = fprev
    let fmax = $f
  end
  let fprev = $f
end
if bad = 0 & fmax > 0
  echo "cnt_fmax_mhz = $&fmax"
else
  echo "error: counter fails at the lowest clock"
  quit 1
end
.endc
.end
