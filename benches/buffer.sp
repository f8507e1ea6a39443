* buffer: outbuf duty cycle and power at 1 GHz into 100 fF
* inp/inn: complementary 1 GHz rail-to-rail clocks, 60 ps edges, behind
* 200 ohm (a ring inverter's output resistance); 50% points exactly 500 ps apart
.param vdd=1.8
.param tedge=60p
.param tper=1n

Vbuf vddb 0 {vdd}
Vss vss 0 0

* stimulus: high time at 50% = pw + tedge
Vckp srcp 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {tper/2-tedge} {tper})
Vckn srcn 0 pulse(0 {vdd} {0.3n+tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Rsp srcp inp 200
Rsn srcn inn 200

Xbuf vddb vss inp inn out outbuf
Cload out vss 100f

.control
set num_threads=1
tran 1p 18n 0 2p
let vs = v(vddb)
let vsup = vs[0]
let vmid = vsup/2
* ten full periods after settling
let nfirst = 6
let ncyc = 10
let ok = 1
let k = 0
let sumr = 0
let sumf = 0
let r0 = -1
let r1 = -1
meas tran r0 when v(out)=$&vmid rise=$&nfirst
let nlast = nfirst + ncyc
meas tran r1 when v(out)=$&vmid rise=$&nlast
let f0 = -1
meas tran f0 when v(out)=$&vmid fall=$&nfirst
if r0 < 0 or r1 < 0 or f0 < 0
  let ok = 0
end
* first fall after the first rise
let foff = 0
if f0 < r0
  let foff = 1
end
while k < ncyc
  let nr = nfirst + k
  let nf = nfirst + k + foff
  let tr = -1
  let tf = -1
  meas tran tr when v(out)=$&vmid rise=$&nr
  meas tran tf when v(out)=$&vmid fall=$&nf
  if tr < 0 or tf < 0 or tf < tr
    let ok = 0
  end
  let sumr = sumr + tr
  let sumf = sumf + tf
  let k = k + 1
end
let iavg = 0
meas tran iavg avg i(Vbuf) from=$&r0 to=$&r1
if ok > 0 and r1 > r0
  let duty = 100 * (sumf - sumr) / (r1 - r0)
  let pwr = -1000 * iavg * vsup
  let fout = ncyc / (r1 - r0) / 1e6
  echo "duty_pct = $&duty"
  echo "power_mw = $&pwr"
  echo "fout_mhz = $&fout"
else
  echo "buffer: output edge measure failed"
end
.endc
.end
