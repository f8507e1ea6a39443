divide: the prescaler alone, mc toggling every output cycle
* Clock as in the divider bench: trapezoids (edges 6% of a period) behind
* 200 ohm, through inverters sized as the VCO's output stage. icml from the
* bias block. mc from a TSPC toggle flop clocked through one inverter by the
* cml2cmos output, so it changes on the fall of out as the counter's does.
* One transient of 52 input periods a frequency: the 13 output edges judged by
* benches/divide/periods.py fall within 50 once the output divides.
* On the schematic 100 MHz, the bottom of the list, passes at every corner, so
* fmin_mhz is the list's end there.

.param vdd=1.8
.param fclk=1e9
* pulse clock (pk = 1) below 600 MHz, else the B sources
.param pk=0

Vdp vdp 0 {vdd}
Vdc vdc 0 {vdd}
Vdb vdb 0 {vdd}

* clock source and ring output stage. The pulse sources' edge corners are breakpoints; while pk = 0 their delay is
* moved 1 s on, so they set none, and the B sources, which set none, give the same trapezoids. While pk = 1 the B
* sources are 0 V with no term in time.
Vck ckq 0 pulse(0 {vdd*pk} {1-pk} {0.06/fclk} {0.06/fclk} {0.44/fclk} {1/fclk})
Vckb ckqb 0 pulse(0 {vdd*pk} {0.5/fclk+1-pk} {0.06/fclk} {0.06/fclk} {0.44/fclk} {1/fclk})
Bck ckr ckq v = {vdd*(1-pk)}*max(0, min(1, min((time*{fclk*(1-pk)}-floor(time*{fclk*(1-pk)}))/0.06, (0.56-time*{fclk*(1-pk)}+floor(time*{fclk*(1-pk)}))/0.06)))
Bckb ckrb ckqb v = {vdd*(1-pk)}*max(0, min(1, min((time*{fclk*(1-pk)}+0.5-floor(time*{fclk*(1-pk)}+0.5))/0.06, (0.06-time*{fclk*(1-pk)}+floor(time*{fclk*(1-pk)}+0.5))/0.06)))
Rck ckr cki 200
Rckb ckrb ckib 200
XRPn ckn cki 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRPp ckn cki vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNn ckp ckib 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNp ckp ckib vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cckp ckp 0 6f
Cckn ckn 0 6f

* bias
.include $ROOT/cells/bias.spice
Xbias vdc 0 icp ivco icml ic2c imon vlo vmid vhi bias
XDicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDivco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* imon into the vctrl monitor's input diode
XDimon imon imon 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* device under test and its load
.include $ROOT/cells/cml2cmos.spice
Xpre vdp 0 ckp ckn mc icml outp outn prescaler
Xc2c vdc 0 outp outn ic2c out cml2cmos

* toggle flop on the fall of out, sized as the counter's clock inverter and flops
XOIn outb out 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XOIp outb out vdb vdb sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XT1 t1a tq vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2 tx1 outb t1a vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3 tx1 tq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4 tx2 outb vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT5 tx2 tx1 t2a 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 t2a outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7 tq tx2 vdb vdb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT8 tq tx2 t3a 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XT9 t3a outb 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* mc driver, as the counter's
XMCn mc tq 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCp mc tq vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads, as the counter's
Cw_out out 0 3f
Cw_tq tq 0 1.5f
Cw_mc mc 0 3f

.control
set num_threads=1
option method=trap klu
set wr_singlescale
set wr_vecnames
set flist = ( 100 200 300 400 450 500 600 700 800 900 1000 1100 1200 1300 1400 1500 1600 1700 1800 1900 2000 2200 2400 2600 2800 3000 3200 3400 3600 3800 4000 4200 4400 4800 )
echo divide list: $flist
foreach f $flist
  let per = 1e-6/$f
  * From the B sources a step of 200 ps at 100 MHz lost SB's state at clock edges, and 20 ps did not. Below
  * 600 MHz the pulse sources' breakpoints allow T/50; above, their four breakpoints a period cost more steps
  * than they save.
  let stp = per/50
  if $f lt 600
    alterparam pk=1
  else
    alterparam pk=0
    if stp gt 20e-12
      let stp = 20e-12
    end
  end
  let tstop = 52*per
  let fhz = $f*1e6
  alterparam fclk=$&fhz
  reset
  tran $&stp $&tstop
  * The breakpoints' shortest steps print as equal times at wrdata's ten digits, so those runs are written on a
  * uniform grid of T/50.
  if $f lt 600
    linearize v(ckp) v(out) v(mc)
  end
  wrdata divide_$f v(ckp) v(out) v(mc)
  echo divide ran $f MHz
end
.endc
.end
