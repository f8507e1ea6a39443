vcmon: trip points, hysteresis, input load, kickback and power of the vctrl monitor
* The bias cell, on its own supply, makes vlo, vhi and imon. vctrl is the filter cell's node, driven through 100 kOhm
* by a triangle over both levels (set in the control block). Each output drives a flop's D input.
.param vdd=1.8

* ---- supplies and bias ----
Vb vddb 0 {vdd}
Vm vddm 0 {vdd}
Vd vddd 0 {vdd}
Xbias vddb 0 icp ivco icml ic2c imon vlo vmid vhi bias
XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58
Vimon imon imonm 0

* ---- vctrl: triangle through 100 kOhm into the filter; Vin senses the monitor's input current ----
Vtri src 0 dc {vdd/2} ac 1 pwl(0 {vdd/2} 1 {vdd/2})
Rs src vctrl 100k
Xlpf vctrl vc1 0 lpf
Vin vctrl vin 0

* ---- monitor ----
Xmon vddm 0 vin vlo vhi imonm vc_low vc_high vcmon

* ---- next stage: the D input of sky130_fd_sc_hd__dfrtp_1 (its first inverter, from the kit's netlist) ----
XDln dl vc_low 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDlp dl vc_low vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDhn dh vc_high 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDhp dh vc_high vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cdl dl 0 1f
Cdh dh 0 1f

.control
set num_threads=1
option method=trap
op
let x = v(vddm)
set vs = "$&x"
let x = v(vddm)/2
set vhalf = "$&x"
* ---- the triangle ----
* vdd/2, up to vhi + 0.1 V, down to vlo - 0.1 V, back to vdd/2, at the levels of this run's operating point. It runs
* at 0.5 mV/us within 60 mV of either level, where every trip under the row's limit lies, and at 10 mV/us between.
let x = v(vlo)
set lo = "$&x"
let x = v(vhi)
set hi = "$&x"
let fast = 10000
let slow = 500
let v0 = v(vddm)/2
let v1 = v(vhi) - 0.06
let v2 = v(vhi) + 0.06
let v3 = v(vhi) + 0.1
let v4 = v(vlo) + 0.06
let v5 = v(vlo) - 0.06
let v6 = v(vlo) - 0.1
let t0 = 5e-6
let t1 = t0 + (v1 - v0)/fast
let t2 = t1 + (v2 - v1)/slow
let t3 = t2 + (v3 - v2)/fast
let t4 = t3 + (v3 - v2)/fast
let t5 = t4 + (v2 - v1)/slow
let t6 = t5 + (v1 - v4)/fast
let t7 = t6 + (v4 - v5)/slow
let t8 = t7 + (v5 - v6)/fast
let t9 = t8 + (v5 - v6)/fast
let t10 = t9 + (v4 - v5)/slow
let t11 = t10 + (v0 - v4)/fast
set tstart = "$&t0"
set tstop = "$&t11"
set pwl = ( 0 "$&v0" "$&t0" "$&v0" "$&t1" "$&v1" "$&t2" "$&v2" "$&t3" "$&v3" "$&t4" "$&v2" "$&t5" "$&v1" "$&t6" "$&v4" "$&t7" "$&v5" "$&t8" "$&v6" "$&t9" "$&v5" "$&t10" "$&v4" "$&t11" "$&v0" )
alter @Vtri[pwl] = [ $pwl ]
tran 20n $tstop 0 0.4u
meas tran level_lo find v(vlo) at=2u
meas tran level_hi find v(vhi) at=2u
let x = level_lo
set vlo = "$&x"
let x = level_hi
set vhi = "$&x"

* ---- trips: each output crosses vdd/2 once each way, in order ----
let th_on = -1
let th_off = -1
let tl_on = -1
let tl_off = -1
let th_2 = -1
let tl_2 = -1
meas tran th_on when v(vc_high)=$vhalf rise=1
meas tran th_off when v(vc_high)=$vhalf fall=1
meas tran tl_on when v(vc_low)=$vhalf rise=1
meas tran tl_off when v(vc_low)=$vhalf fall=1
meas tran th_2 when v(vc_high)=$vhalf rise=2
meas tran tl_2 when v(vc_low)=$vhalf rise=2
if th_on > 0 and th_off > th_on and tl_on > th_off and tl_off > tl_on and th_2 < 0 and tl_2 < 0
  meas tran vh_on find v(vctrl) at=$&th_on
  meas tran vh_off find v(vctrl) at=$&th_off
  meas tran vl_on find v(vctrl) at=$&tl_on
  meas tran vl_off find v(vctrl) at=$&tl_off
  * distances from the level, positive outside the window
  let dh_on = (vh_on - level_hi)*1e3
  let dh_off = (vh_off - level_hi)*1e3
  let dl_on = (level_lo - vl_on)*1e3
  let dl_off = (level_lo - vl_off)*1e3
  let hyst_hi = dh_on - dh_off
  let hyst_lo = dl_on - dl_off
  let trip = abs(dh_on)
  if abs(dl_on) > trip
    let trip = abs(dl_on)
  end
  echo "vlo_v = $&level_lo"
  echo "vhi_v = $&level_hi"
  echo "low_assert_v = $&vl_on"
  echo "low_release_v = $&vl_off"
  echo "high_assert_v = $&vh_on"
  echo "high_release_v = $&vh_off"
  echo "low_assert_mv = $&dl_on"
  echo "low_release_mv = $&dl_off"
  echo "high_assert_mv = $&dh_on"
  echo "high_release_mv = $&dh_off"
  echo "trip_mv = $&trip"
  echo "hysteresis_mv = $&hyst_lo"
  echo "hysteresis_mv = $&hyst_hi"
else
  echo "vcmon: the outputs did not toggle once each way in order"
end

* ---- kickback, output levels, power ----
* kickback: the charge that vctrl gives the monitor's input across each output edge, in aC, less the input
* capacitance's own share at the ramp's slope (the 0.8 us before, scaled). vctrl's sub-nanosecond peak is not
* resolved at this step; the charge is (0.4 us and 20 ns steps agree within 0.1 aC).
let qin = integ(i(Vin))
let kick = 0
foreach edge $&th_on $&th_off $&tl_on $&tl_off
  let ta = $edge - 1e-6
  let tb = $edge - 0.2e-6
  let tc = $edge + 2e-6
  meas tran qa find qin at=$&ta
  meas tran qb find qin at=$&tb
  meas tran qc find qin at=$&tc
  let q = abs((qc - qb) - (qb - qa)*2.2/0.8)*1e18
  if q > kick
    let kick = q
  end
end
echo "kick_charge_ac = $&kick"
let out_hi = vecmax(v(vc_low))
if vecmax(v(vc_high)) < out_hi
  let out_hi = vecmax(v(vc_high))
end
let out_lo = vecmin(v(vc_low))
if vecmin(v(vc_high)) > out_lo
  let out_lo = vecmin(v(vc_high))
end
echo "out_high_v = $&out_hi"
echo "out_low_v = $&out_lo"
meas tran im avg i(Vm) from=$tstart to=$tstop
meas tran ib avg i(Vimon) from=$tstart to=$tstop
let pw = (-im + ib)*$vs*1e6
echo "power_uw = $&pw"

* ---- input capacitance at each level, from the pin's current at 1 MHz ----
alter Vtri dc = $vlo
ac lin 1 1meg 1meg
let c = imag(i(Vin)/v(vin))/(2*pi*1e6)*1e15
echo "cin_low_ff = $&c"
alter Vtri dc = $vhi
ac lin 1 1meg 1meg
let c = imag(i(Vin)/v(vin))/(2*pi*1e6)*1e15
echo "cin_high_ff = $&c"
.endc
.end
