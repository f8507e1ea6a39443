* pump: static phase offset of PFD and charge pump in lock, untrimmed
* ref and div are 100 MHz pulses with 80 ps edges behind 100 ohm, vctrl is
* held at mid-window by a source, icp and vmid come from the bias block. Delay setting 1,
* pump code 7 (N = 10). The offset is where the net charge per reference
* cycle crosses zero, interpolated between runs at -40 and +40 ps.
.param vdd=1.8
.param tper=10n
.param tedge=80p

Vpfd vddp 0 {vdd}
Vcp vddc 0 {vdd}
Vst vdds 0 {vdd}
Xbias vdds 0 icp ivco icml ic2c vmid bias
XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDicml icml icml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XDic2c ic2c ic2c 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.73 as=0.73 pd=5.58 ps=5.58
Vd1 d1 0 0
Vd0 d0 0 {vdd}
Vc2 c2 0 {vdd}
Vc1 c1 0 {vdd}
Vc0 c0 0 {vdd}
Vpre preset 0 0

Vref rs 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
Vdiv ds 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
Rref rs ref 100
Rdiv ds div 100

Xpfd vddp 0 ref div d1 d0 up upb dn dnb wide pfd
Xcp vddc 0 up upb dn dnb c2 c1 c0 icp preset vmid vctrl cp
Vhold vctrl 0 {vdd/2}
Cwide wide 0 5f

.control
set num_threads=1
option method=trap
op
let vtmp = v(vddp)
set vs = "$&vtmp"

* charge of the second cycle at div delays of -40 and +40 ps (ref leads > 0)
let td = 2n - 40p
alter @Vdiv[pulse] = [ 0 $vs $&td 80p 80p 4.92n 10n ]
tran 10p 20n 0 10p
meas tran qa integ i(Vhold) from=9n to=19n
let q1 = qa*1e15
set q1 = "$&q1"
let td = 2n + 40p
alter @Vdiv[pulse] = [ 0 $vs $&td 80p 80p 4.92n 10n ]
tran 10p 20n 0 10p
meas tran qb integ i(Vhold) from=9n to=19n
let q2 = qb*1e15
let q1 = $q1
echo "q_fc_m40 = $&q1"
echo "q_fc_p40 = $&q2"

* the charge is linear through zero here, so one secant step is enough
let off = -40 - q1*80/(q2 - q1)
let offm = abs(off)
echo "offset_signed_ps = $&off"
echo "offset_ps = $&offm"
.endc
.end
