* quefrac analog core: PFD, pump, filter, ring, divider chain, bias, output buffer and vctrl monitor
* The logic's outputs (preset, fast, codes, band, n, ovf) and inputs (vc_low, vc_high) are ports until the logic is
* placed here.
.subckt quefrac vdd vss ref_clk preset fast psel1 psel0 d1 d0 c2 c1 c0 b5 b4 b3 b2 b1 b0 n3 n2 n1 n0 ovf clk_out div wide vctrl vc_low vc_high

* bias
Xbias vdd vss icp ivco icml ic2c imon vlo vmid vhi bias

* phase detector and pump
Xpfd vdd vss ref_clk div d1 d0 up upb dn dnb wide pfd
Xcp vdd vss up upb dn dnb c2 c1 c0 icp preset psel1 psel0 vlo vmid vhi vctrl vc1 cp
Xlpf vctrl vc1 vss lpf

* ring
Xvco vdd vss vctrl ivco fast b5 b4 b3 b2 b1 b0 op on vco

* divider chain
Xprescaler vdd vss op on mc icml prep pren prescaler
Xcml2cmos vdd vss prep pren ic2c preclk cml2cmos
Xcounter vdd vss preclk n3 n2 n1 n0 ovf mc div counter

* output
Xoutbuf vdd vss op on clk_out outbuf

* vctrl monitor
Xvcmon vdd vss vctrl vlo vhi imon vc_low vc_high vcmon

* wire loads between blocks
Cw_vctrl vctrl vss 8f
Cw_op op vss 6f
Cw_on on vss 6f
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
Cw_div div vss 4f
Cw_mc mc vss 3f
Cw_prep prep vss 3f
Cw_pren pren vss 3f
Cw_preclk preclk vss 3f
Cw_icp icp vss 5f
Cw_ivco ivco vss 5f
Cw_icml icml vss 5f
Cw_ic2c ic2c vss 5f
Cw_imon imon vss 5f
Cw_vmid vmid vss 5f
Cw_vc_low vc_low vss 5f
Cw_vc_high vc_high vss 5f
.ends quefrac
