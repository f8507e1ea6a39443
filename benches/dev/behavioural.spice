* Behavioural stand-ins of the loop's blocks, same ports as the cells.
* Development only: the loop bench swaps them in by name (loop.py --behavioural); no signed-off figure uses them.

.model behavioural_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model behavioural_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p input_load=1f)

* ring: phase integrator, rail-to-rail phases
.subckt vco_behavioural vdd vss vctrl ivco b4 b3 b2 b1 b0 op on f0=1e9 kvco=200e6 v0=0.9
Bfreq vss phase I = f0 + kvco*(V(vctrl,vss) - v0)
Cphase phase vss 1
Rphase phase vss 1e15
Bop op vss V = V(vdd,vss)/2*(1 + tanh(6*sin(2*pi*V(phase,vss))))
Bon on vss V = V(vdd,vss)/2*(1 - tanh(6*sin(2*pi*V(phase,vss))))
Rivco ivco vss 10k
.ends vco_behavioural

* prescaler: fixed divide by 2, mc ignored (even moduli only)
.subckt prescaler_behavioural vdd vss ckp ckn mc icml outp outn
Aclk [ckp] [clk] behavioural_adc
Adiv clk half fdiv2
Ainv half halfb inv1
Aout [half halfb] [outp outn] behavioural_dac
Ricml icml vss 10k
.model fdiv2 d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
.ends prescaler_behavioural

* CML to CMOS: comparator
.subckt cml2cmos_behavioural vdd vss inp inn ic2c out
Bout out vss V = V(vdd,vss)/2*(1 + tanh(20*V(inp,inn)))
Ric2c ic2c vss 10k
.ends cml2cmos_behavioural

* program counter: fixed count, mc never high (even moduli only)
.subckt counter_behavioural vdd vss clk n3 n2 n1 n0 ovf mc div cycles=5
Aclk [clk] [clkd] behavioural_adc
Adiv clkd divd fdiv1
Aout [divd] [div] behavioural_dac
Rmc mc vss 1k
.model fdiv1 d_fdiv(div_factor={cycles} high_cycles=1 i_count=0 rise_delay=20p fall_delay=20p)
.ends counter_behavioural

* tri-state PFD with a 250 ps reset path
.subckt pfd_behavioural vdd vss ref div d1 d0 up upb dn dnb wide
Ain [ref div] [refd divd] behavioural_adc
Aup one refd zero reset upd upbd dff2
Adn one divd zero reset dnd dnbd dff2
Areset [upd dnd] reset and2
Aone one pullup2
Azero zero pulldown2
Aout [upd upbd dnd dnbd zero] [up upb dn dnb wide] behavioural_dac
.model dff2 d_dff(clk_delay=30p set_delay=30p reset_delay=30p)
.model and2 d_and(rise_delay=250p fall_delay=30p)
.model pullup2 d_pullup
.model pulldown2 d_pulldown
.ends pfd_behavioural

* pump: (code + 3) x 5 uA, preset to vmid
.subckt cp_behavioural vdd vss up upb dn dnb c2 c1 c0 icp preset vmid vctrl
Bup vdd vctrl I = 5u*(3 + 4*(V(c2,vss) > 0.9) + 2*(V(c1,vss) > 0.9) + (V(c0,vss) > 0.9))*(1 + tanh(20*(V(up,vss) - 0.9)))/2
Bdn vctrl vss I = 5u*(3 + 4*(V(c2,vss) > 0.9) + 2*(V(c1,vss) > 0.9) + (V(c0,vss) > 0.9))*(1 + tanh(20*(V(dn,vss) - 0.9)))/2
Bpreset vctrl vmid I = (V(preset,vss) > 0.9)*V(vctrl,vmid)/1k
Ricp icp vss 10k
.ends cp_behavioural

* bias: ideal references
.subckt bias_behavioural vdd vss icp ivco icml ic2c vmid
Iicp vdd icp 5u
Iivco vdd ivco 20u
Iicml vdd icml 20u
Iic2c vdd ic2c 10u
Evmid vmid vss vdd vss 0.5
.ends bias_behavioural

* output buffer: comparator into the pad load
.subckt outbuf_behavioural vdd vss inp inn out
Bout out vss V = V(vdd,vss)/2*(1 + tanh(20*V(inp,inn)))
.ends outbuf_behavioural

* filter: ideal R1, C1, C2
.subckt lpf_behavioural vctrl vss
R1 vctrl x 14k
C1 x vss 40p
C2 vctrl vss 1p
.ends lpf_behavioural
