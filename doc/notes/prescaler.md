# prescaler and cml2cmos: design notes

## Design

`prescaler`: CML 2/3 built from two D flip-flops, each made of two CML latches. The state is A (latches MA, SA)
and B (latches MB, SB), with A+ = !A.!B and B+ = mc.A. The sequence is 00, 01 while mc = 0 and 00, 01, 10 while mc = 1.
The AND gates sit in the masters as a two-level stack. The clock reaches every latch as a CMOS level from a
two-inverter buffer on each ring phase, and drives a triode switch pair at the bottom of the stack. That frees the
headroom for two data levels at 1.8 V. The lower level of MA is driven by B, taken from SB, whose loads hang from a
common 4 kohm resistor so that its levels sit 0.34 V lower. The lower level of MB is the retimed mc, at CMOS level.
mc is retimed by a static CMOS latch that is transparent while ckp is high, so mc only changes while MB is opaque.
The outputs come from SA: outp = !A. outp rises on the input edge at which mc decides the length of the *next*
output cycle, so the counter has a whole output cycle to set mc.

`cml2cmos`: an NMOS pair with diode PMOS loads and a cross-coupled PMOS pair (0.7 of the diodes), then an NMOS pair
with a PMOS mirror load, then two inverters. out is in phase with inp.

| cell | ports, in order |
|---|---|
| prescaler | vdd vss ckp ckn mc icml outp outn |
| cml2cmos | vdd vss inp inn ic2c out |

| port | dir | meaning |
|---|---|---|
| ckp, ckn | in | ring phases, rail to rail, 500 to 1400 MHz; each sees one inverter (n 0.5 um, p 1 um) |
| mc | in | CMOS; 1 = divide by 3 |
| icml | in | 20 uA into an NMOS diode; four tails of about 85 uA are mirrored from it |
| outp, outn | out | CML, outp = !A, about 0.5 V swing below vdd |
| ic2c | in | 10 uA into an NMOS diode; two 40 uA tails |
| out | out | CMOS clock, rises with outp |

Device count: prescaler 51 MOS and 9 resistors; cml2cmos 17 MOS.

## mc timing for the counter

An mc value that settles within the budget after out rises sets the length of the next output cycle. The budget is
about 1.5 input periods, less the SA and cml2cmos delays and the retiming latch's setup, and is shortest in a divide-by-2
cycle. A scratch run (plain ngspice, a TSPC toggle flop on out with an RC delay added on mc, schematic) put it at
about 450 ps at 1400 MHz, typical. At 1400 MHz in the slow corner, about 320 ps failed. These are rough
estimates and no bench prints them. cml2cmos takes most of the period (below).

## Results

Schematic, with wire loads. The bench is `benches/dev/prescaler.sp`, run by `signoff sim benches/dev/dev.toml
prescaler --corner C`. The list of frequencies is 200, 300, 450, 600, 800, 1000 to 1800 in steps of 100, then 2000 and 2200 MHz.
fmin and fmax bound the run of passing frequencies that holds 1000 MHz. So fmin = 200 is the lowest frequency
tried, and fmax = 2200 is the highest.

| figure | tt | slow | fast | target |
|---|---|---|---|---|
| fmax_mhz (mc 0, 1 and toggling all divide) | 1800 | 1500 | 2200 (top of list) | 1400 typ, 1100 slow |
| fmin_mhz | 200 (bottom of list) | 200 | 200 | 450 or lower |
| power_mw, prescaler with icml, 1 GHz, mc = 0 | 0.865 | 0.781 | 0.941 | 1.0 |
| c2c_power_mw, cml2cmos with ic2c, same run | 0.206 | 0.191 | 0.224 | 0.3 |
| first failure above fmax | toggle at 2000 | toggle at 1600 | none | |

Held mc = 0 and mc = 1 divide correctly at every frequency in the list, at all three corners. Each failure is in the
toggling case, where the flop's mc change lands on the sampling edge (timing, above). The toggle case passes again
at the next frequency up, because the change then applies one output cycle later. A counter could not accept that.

cml2cmos delay from a scratch run (plain ngspice, 0.5 V differential input with 100 ps edges at 250 MHz, 15 fF load,
schematic), rising and falling:

| corner | rise ps | fall ps | power mW |
|---|---|---|---|
| tt | 404 | 417 | 0.207 |
| ss, 1.71 V, 125 C | 454 | 463 | 0.192 |
| ff, 1.89 V, -40 C | 349 | 386 | 0.226 |

## Not done or not met

- The swing is about 0.51 to 0.55 V at DC (6.0 kohm at 85 uA), a little above the 0.4 to 0.5 V aimed at. The
  clock kick takes the low level down to about 1.15 V for a moment.
- No mismatch run, no extracted run, no noise.
- At the operating point SB starts balanced (0 V differential). The transient resolves it in the first cycles, and
  the bench skips the first 10 input periods.
- The bench does not print the mc budget. It comes from a scratch run only.
- cml2cmos delay, 350 to 460 ps, is the largest part of the mc loop. It is still open.

## Failures met

- **Inline comments.** A `*` after a device line is not a comment to ngspice. Fix: `$`.
- **Too little time for mc.** The first cut took the outputs from MA, which rise half a period after the state
  returns to 00. mc then had to settle within about 0.4 ns of out at 1 GHz, slow. The toggle case divided by 2 only.
  Fix: outputs from SA (!A), so mc for the next cycle has about 1.5 periods.
- **Retiming latch too slow.** At the slow corner its clocked inverter (n 0.5 um, p 1 um) missed an mc edge that
  arrived 170 ps before the closing edge. Fix: n 1 um, p 2 um.
- **Bench.** A failed `meas` voids a signoff run, and `>` in a control-block `let` is a redirection. Fix: count the
  rising edges of out with vector operations in half-open windows. Compare with `gt` and `lt`.
- **cml2cmos slow (open).** The input pair switches fully, so the cross pair pulls the off side of stage 1 to the
  rail. Stage 1 swings from 0.63 to 1.79 V on 20 uA a side. Stage 2's tail collapses while o2 is low. Several
  variants were tried in scratch: tails of 60 uA, a cross ratio of 0.5, a smaller input pair, a smaller mirror. They
  gave at most 20% for up to 30% more power, and none was taken. Next to try: lvt PMOS loads, or a resistor across
  stage 1 to limit its swing.
- **cml2cmos stage-2 tail in triode (open).** An operating point at tt with both inputs at the prescaler's 1.545 V
  output level puts the stage-2 pair's gates at stage 1's diode level (0.885 V), so the tail node sits at 0.12 V
  against a Vdsat of 0.25 V and the tail carries about 28 uA of its 40. This is likely part of the slow delay above.
