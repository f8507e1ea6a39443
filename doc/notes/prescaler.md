# prescaler and cml2cmos: design notes

## Design

`prescaler`: CML 2/3 built from two D flip-flops, each made of two CML latches. The state is A (latches MA, SA)
and B (latches MB, SB), with A+ = !A.!B and B+ = mc.A. The sequence is 00, 01 while mc = 0 and 00, 01, 10 while mc = 1.
The AND gates sit in the masters as a two-level stack. The clock reaches every latch as a CMOS level from a
two-inverter buffer on each ring phase, and drives a triode switch pair at the bottom of the stack. That frees the
headroom for two data levels at 1.8 V. The lower level of MA is driven by B, taken from SB, whose loads hang from a
common 4 kohm resistor so that its levels sit 0.34 V lower. The lower level of MB is mc, through two inverters, at
CMOS level. The outputs come from SA: outp = A.

`cml2cmos`: an NMOS pair with diode PMOS loads and a cross-coupled PMOS pair (0.7 of the diodes), then an NMOS pair
with a PMOS mirror load, then two inverters. out is in phase with inp.

| cell | ports, in order |
|---|---|
| prescaler | vdd vss ckp ckn mc icml outp outn |
| cml2cmos | vdd vss inp inn ic2c out |

| port | dir | meaning |
|---|---|---|
| ckp, ckn | in | ring phases, rail to rail, 200 to 1400 MHz; each sees one inverter (n 0.5 um, p 1 um) |
| mc | in | CMOS; 1 = divide by 3. Read at the ckp rise that ends A = 1, ignored while A = 0 |
| icml | in | 20 uA into an NMOS diode; four tails of about 85 uA are mirrored from it |
| outp, outn | out | CML, outp = A, about 0.5 V swing below vdd |
| ic2c | in | 10 uA into an NMOS diode; two 40 uA tails |
| out | out | CMOS clock, rises with outp |

Device count: prescaler 51 MOS and 9 resistors; cml2cmos 17 MOS.

## mc timing

MB's master tracks mc.A while ckp is low and holds it from the ckp rise. mc therefore matters at one edge only,
the ckp rise that ends the A = 1 state, and may change at any time while A = 0, because A = 0 forces MB to 0 either
way. The counter switches mc on the fall of out, which is the fall of A. From there mc has the A = 0 state (one input
period when dividing by 2, two when dividing by 3) plus the A = 1 state to settle before the edge it must meet, and
it holds for the whole path delay after the edge that caused it. The path (SA, cml2cmos, counter flop, mc driver,
the two inverters) is about 0.75 ns at tt and 0.95 ns at slow, so the setup margin is 2T less that delay and the
hold margin is that delay. No input frequency from 200 to 1400 MHz puts an mc edge near the edge it must meet.

The divider bench measures both margins at MB, as mcr against the internal ckp, over every mc change of the fixed
moduli runs. Schematic, `signoff sim signoff/quefrac.toml divider --corner C`, cells of commit fd1e80e (unchanged
since), bench with 50 steps a period in the fixed runs (as now) and the sweep at 25 steps a period at 1400 MHz (now
20). Setup, hold in ps:

| corner | 200 MHz | 450 MHz | 1100 MHz | 1400 MHz |
|---|---|---|---|---|
| tt | 9170, 760 | 3658, 770 | 1057, 755 | 670, 751 |
| slow | 8960, 973 | 3480, 958 | 871, 942 | 487, 936 |
| fast | 9342, 594 | 3820, 620 | 1194, 618 | 808, 615 |

The margin is the time between the two mid-rail crossings; MB's own setup time is not measured and not taken off. The crossing corners are in the crossings notes; the smallest setup margin there is 453 ps (ss, 1.71 V,
-40 C, 1400 MHz).

## Layout

`layout/prescaler.py` draws the cell with gdstk; `make layout` writes `build/gds/prescaler.gds`. Two rows of
transistors face a channel of metal-2 tracks, and the load resistors lie outside the rows, each pair beside its latch.

| row | left to right |
|---|---|
| resistors above | MA's loads (dap, dan), SA's loads (outp, outn) |
| upper | pfets of the clock and mc buffers in one well; MA; SA; upper half of the tails |
| channel | one half for each row; nets of both rows cross on metal 3 |
| lower | nfets of the buffers; MB under MA; SB under SA; lower half of the tails |
| resistors below | MB's loads, SB's loads and the 4 kohm level shift, whose common end is a metal-2 strip |

- Every transistor is an island of one finger or of a pair that shares its source column, so each pair mirrors about
  that column. Gates are contacted on the channel side; the contact columns sit 0.45 um from the gate so that a gate
  stub runs between two drain stubs. The drains are 1.04 um2 against 0.58 in the schematic.
- The four tails and the mirror's diode are 2 um units in a common centroid of two rows, A B C D M A B C D over
  D C B A - D C B A.
- The loads are `res_high_po_0p35` bodies of 5.05 and 3.06 um with the heads that the kit's generator draws.
- Ports are labelled on metal 2 (ckp, ckn, mc, icml, outp, outn) and metal 1 (vdd on the top rail, vss on the lower
  tap rail). vdd joins the rails on metal 3 at the left edge, vss at the right.

Area 2046 um2 (44.6 x 45.9 um), from `signoff run signoff/prescaler.toml --only drc,lvs`, which passed DRC in Magic
and KLayout and matched in LVS. Extracted wiring per net (Magic, "c"): cp and cn 14.0 and 13.5 fF, outp and outn
13.9 and 14.0, qb and qbn 12.1, mcr and mcrn 6.9 and 7.4, against 5, 4, 2 and 1 fF estimated in the schematic.

The extraction is capacitance only (signoff's default, `parasitics = "c"`): no wire resistance is simulated. With
"rc" the netlist grows to 1282 resistors and 1051 capacitors, and a trial of bench `divide` at slow had not finished
its first frequency after 10 minutes (about 5 minutes for the whole sweep with "c"), which the loop benches can't
carry; it was stopped.

| where | seen | cause | fix |
|---|---|---|---|
| first floorplan | one row with the channel under it, 2112 um2: the divider chain at slow (`signoff sim signoff/quefrac.toml divider --corner slow`, extracted) failed odd D from 1075 to 1150 MHz and at 1100 MHz (fmax 1050 MHz), mc setup at 1400 MHz 78 ps | tracks of 40 to 60 um: cp and cn 24 fF, outp and outn 22, mcr and mcrn 18 and 21, with the mc buffer at the far end from MB | two rows around the channel, MB beside the mc buffer: the same run gives fmax 1400 MHz (2000 MHz fails odd D), no sweep failure, mc setup 306 ps at 1400 MHz |
| pfet gate pads | Magic: poly contact to P-diffusion under 0.235 um (licon.9 + psdm.5a) | pads at 0.11 um from the diffusion, as the generator draws nfets | pads 0.16 um out on every device |

## Results

Schematic, with wire loads, from the divider bench (same runs as the margins above). The chain passes every fixed
modulus from 5 to 11 at 200, 450, 1100, 1400 and 2000 MHz and every step of the sweep from 450 to 1400 MHz, so
fmax_mhz is 2000 and fmin_mhz 200 at each corner; these are the ends of what the bench tries, not limits of the chain.
Chain figures and CPU times are in the counter notes.

The prescaler's own dev bench (`benches/dev/prescaler.sp`) was not rerun on the present cell. Its last figures, on the
cell with the retiming latch and outp = !A (commit 0efa6df), were: fmax 1800, 1500 and 2200 MHz (tt, slow, fast, the
first failure always the toggling case, a symptom of the timing fault below), fmin 200 MHz, prescaler power 0.865,
0.781 and 0.941 mW, cml2cmos power 0.206, 0.191 and 0.224 mW at 1 GHz.

cml2cmos delay from a scratch run (plain ngspice, 0.5 V differential input with 100 ps edges at 250 MHz, 15 fF load,
schematic), rising and falling:

| corner | rise ps | fall ps | power mW |
|---|---|---|---|
| tt | 404 | 417 | 0.207 |
| ss, 1.71 V, 125 C | 454 | 463 | 0.192 |
| ff, 1.89 V, -40 C | 349 | 386 | 0.226 |

## Bench `divide`

`signoff/prescaler.toml` holds the prescaler's own locked rows (fmax at least 1100 MHz, fmin at most 450 MHz, area
recorded) with the prescaler as its only cell, drawn: its rows are judged on the extracted netlist, after DRC and
LVS.

| part | bench |
|---|---|
| clock | complementary trapezoids, edges 6% of a period, behind 200 ohm, each through an inverter sized as the VCO's output stage (n 1 um, p 2 um), 6 fF a phase |
| bias | the bias block: icml from its cascoded output mirror, ic2c likewise |
| load | the cml2cmos cell; its output clocks a TSPC toggle flop through one inverter (counter's clock inverter and mc driver sizes), and the flop drives mc, so mc changes on every fall of out |
| run | one transient a frequency in one ngspice process: 52 input periods; below 600 MHz the clock from pulse sources, whose edge corners are breakpoints, a step of T/50, and the waveforms written on a uniform grid of T/50; from 600 MHz B sources, which set no breakpoints, and a step of at most T/50 and 20 ps |
| list | 100, 200, 300, 400, 450, 500 to 2000 by 100, 2200 to 4400 by 200, 4800 MHz |
| judged | the first 12 output periods after 16 input periods (`benches/divide/periods.py`): each within 0.25 of a whole count of input periods, the counts 2 and 3 alternating, 3 where mc is high at the output edge that opens the period; a frequency whose waveform is missing or unreadable does not divide |
| figures | `fmin_mhz`, `fmax_mhz`: the ends of the run of passing frequencies that holds 1000 MHz; an end of the list that passes is printed with a log note that the true bound lies beyond |

Extracted (capacitance only), runs `divide_tt`, `divide_slow`, `divide_fast` of this round on the layout as
committed (`signoff sim signoff/prescaler.toml divide --corner C -j 1`, one thread each):

| corner | fmin_mhz | fmax_mhz |
|---|---|---|
| tt | 100 (list's end) | 2400 |
| slow | 100 (list's end) | 1900 |
| fast | 100 (list's end) | 3000 |

The present bench (pulse clocks below 600 MHz, 52 periods, the monitor's diode on imon) gives the same verdict at
every frequency of the list as the bench of 26ac174: at tt against run `div_before_tt`, at slow and fast against the
clean-clone CI run of 26ac174 (runs `div_after4_tt`, `div_after_slow`, `div_after_fast`; the slow run's deck still
held the B sources' time term at zero in the pulse runs, which does not change what they simulate). CPU at tt, user
and system of `signoff sim signoff/prescaler.toml divide --corner tt` on a machine shared with other runs: 278.6 s
before, 223.6 s after; 100 MHz alone took 58 s of wall time before and 14 s after.

Before the layout: schematic, with wire loads, bench of commit 8ac5986 (`signoff sim signoff/prescaler.toml divide --corner C -j 1`,
one corner at a time). That bench did not yet check mc's level; the present post script on the same waveforms gives
the same verdict at every frequency and corner.

| corner | fmin_mhz | fmax_mhz | first failure above | CPU s |
|---|---|---|---|---|
| tt | 100 (list's end) | 3000 | 3200: periods 2 3 3 2 repeating; no output edge from 4000 | 333 |
| slow | 100 (list's end) | 2200 | 2400: periods 2 3 3 2 repeating; too few output edges from 3400 | 313 |
| fast | 100 (list's end) | 4000 | 4200: periods 2 2 3 3 repeating; 4800 not whole periods | 350 |

Every frequency from 100 MHz to fmax passed at each corner. At the first failure the periods lie 0.08 to 0.2 input
periods off whole counts and come in the wrong order; higher, they stray further or the output stops. The tt pass at
3000 MHz and failure at 3200 MHz were repeated in a scratch run with a 2 ps step. Nothing below 100 MHz was tried.

## Planted fault

`tests/faults/prescaler_mc_swapped.patch` swaps the gates of MB's mc pair, so the prescaler divides by 3 while mc
is low. It changes the schematic and the layout script alike, since the benches simulate the extracted layout: the
first version, on the schematic alone, left the layout unchanged, so the copy simulated the clean layout with its nets under geometric names, and
the divider deck's probe of xpre.cp failed (CI run of 38333fd). With both, a patched copy passes LVS and prints
fmax_mhz = 0 at tt (`signoff sim signoff/quefrac.toml divider --corner tt`). Every modulus but 5 then reads wrong at 450 MHz, and the divider bench prints fmax_mhz = 0 (a patched copy at
tt, `signoff sim`, 38 s of CPU). `signoff run --only faults` on a scratch configuration holding only the
divider_fmax row, the tt corner, the divider bench and this fault passed the faults check (the clean row met, the
planted one failed); that run was made before the bench listed its segment measures in `may_fail`, so the planted
run was voided by a failed measure rather than failed by its figure, which the patched-copy run above now shows.

The same patch was also the fault `prescaler_mc_swapped_search` on the model row search_margin. On a patched copy at
tt (`signoff sim ... model --corner tt`) the `divider` deck of the model bench counted wrong at 1570 and 1400 MHz and
at 200 MHz (modulus 6 read 9, 8 read 12), so the divider had no reach, and the bench printed search_margin_mhz = -1339
(200 MHz less the highest trial, 1539 MHz) with no cold start or fractional spur; the clean tree at tt printed 506.5
MHz. That fault was dropped: it planted the slip that `prescaler_mc_swapped` already catches on the divider bench,
whose first fixed run fails it, and it reran the whole model bench at each corner, about 11 CPU minutes a corner on
this host.

The same patch on a copy of the project, with the `divide` list cut to 450, 1000 and 1100 MHz, fails that bench
at tt: the periods still alternate 2 and 3, but 3 comes while mc is low, so no frequency divides and the bench prints
fmax_mhz = 0 and no fmin (`signoff sim signoff/prescaler.toml divide --corner tt`, 26 s of CPU).
The fault of `signoff/prescaler.toml` is `prescaler_clocks_swapped`: SA's clock switches drawn on the wrong clock
lines in the layout script alone, which LVS catches (nets wired differently).

## Not done or not met

- The swing is about 0.51 to 0.55 V at DC (6.0 kohm at 85 uA), a little above the 0.4 to 0.5 V aimed at. The
  clock kick takes the low level down to about 1.15 V for a moment.
- No mismatch run and no noise; the extraction has no wire resistance.
- At the operating point SB starts balanced (0 V differential). The transient resolves it in the first cycles, and
  the benches skip the first 16 input periods.
- cml2cmos delay, 350 to 460 ps, is the largest part of the mc path. It no longer limits the divider below 2 GHz.

## Failures met

| where | seen | cause | fix |
|---|---|---|---|
| netlist | devices after a `*` comment were lost | a `*` after a device line is not a comment to ngspice | inline comments with `$` |
| first cut | the toggle case divided by 2 only at 1 GHz, slow | outputs taken from MA rise half a period after the state returns to 00, leaving mc about 0.4 ns | outputs from SA |
| retiming latch | at slow it missed an mc edge 170 ps before its closing edge | clocked inverter n 0.5 um, p 1 um too weak | n 1 um, p 2 um (the latch has since gone, below) |
| chain, odd D | D = 5, 7, 9 and 11 divided by D + 1 from 580 to 620 MHz at tt (sweep of the chain, 10 MHz steps); a scratch run at 600 MHz, D = 5, read 6 input periods a count | mc was retimed by a latch that closed on the ckp fall in the middle of A = 1, and the counter switched mc 648 ps (rise) and 685 ps (fall) after A rose. At 600 MHz that latch closed 768 ps after A rose: the rise got through (762 ps), the fall did not (1717 ps, one count later), so one count's mc stretched two prescaler cycles. Any fixed mc delay meets that closing edge at some frequency between 200 and 1400 MHz | no retiming latch, and outp = A, so the counter (unchanged, flops on the fall of out) switches mc on the fall of A, while MB ignores it. The divider bench's sweep keeps the case: on the old cells it failed at 600 MHz (5/6) and 625 MHz (6/7) at tt (run below) and on the present cells it passes every step at every corner |
| bench | a failed `meas` voids a signoff run, and `>` in a control-block `let` is a redirection | | vector counts in half-open windows, `gt` and `lt` |
| bench | the fixed run at 1100 MHz aborted with "Timestep too small" at 25.55 ns at tt (runs `div_a`, `div_noklu_tt`, `div_gear` on the merged cells), the end of the first n ramp; with 150 ps ramps the abort moved to the sweep's first step | the PWL corners of the fixed-run controls: the abort stayed with KLU off and with gear integration, and moved with the ramp time | the fixed-run controls are B sources of time, which set no breakpoints |
| cml2cmos (open) | slow, 350 to 460 ps | the input pair switches fully, so the cross pair pulls the off side of stage 1 to the rail (0.63 to 1.79 V on 20 uA a side), and stage 2's tail collapses while o2 is low. Scratch variants (tails of 60 uA, cross ratio 0.5, a smaller input pair or mirror) gave at most 20% for up to 30% more power | none taken; lvt PMOS loads or a resistor across stage 1 are next |
| cml2cmos (open) | stage-2 tail in triode | at tt with both inputs at the prescaler's 1.545 V level, the stage-2 gates sit at stage 1's diode level (0.885 V), the tail node at 0.12 V against a Vdsat of 0.25 V, and the tail carries 28 uA of its 40 | open, likely part of the delay above |
| bench `divide` | with a step of T/50, 100 MHz (200 ps) failed at every corner and 150 MHz at fast; at tt SB lost its state at a ckp fall, periods 3 2 4 2 4 | the step: a scratch copy of the tt run at 100 MHz divides correctly with 10 and 20 ps steps | step at most 20 ps |
| bench `divide`, CPU | the 20 ps ceiling made 100 MHz the dearest frequency (58 s of the bench's 281 s wall at tt, run `div_before_tt`) | 500 steps a period where the edges need the small step only | pulse sources below 600 MHz: their edge corners are breakpoints, so T/50 holds between them (100 MHz: 9 s, run `div_after_tt`); above 600 MHz their four breakpoints a period cost more steps than the B sources' ceiling (1000 MHz: 11 s against 5), so the B sources stay there |
| bench `divide` | with pulse sources, 100, 200, 300 and 450 MHz failed at tt with "time does not increase" (run `div_after2_tt`) | the shortest steps at a breakpoint print as equal times at wrdata's ten digits | those runs are written on a uniform grid of T/50 (`linearize`) |

The old-cell run: the present `benches/divider.sp` on the cells of commit 0efa6df at tt (scratch copy of the project,
`signoff sim signoff/quefrac.toml divider --corner tt`). Its fixed run at 1100 MHz aborted at 43.7 ns with
"Timestep too small", so signoff voided the run and printed no figure; the sweep after it ran in full and failed at
600 and 625 MHz only.
