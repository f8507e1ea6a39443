# counter: notes

The program counter of the pulse-swallow divider (`cells/counter.spice`, 119 transistors). A TSPC token chain
Q1 to Q4 counts B = 2..5 cycles of the prescaler output. A token enters Q1 only when no enabled token is left, so the
chain starts by itself. `div` is Q2, high for the first cycle of each count. At the edge that raises `div`, flop M
samples A = n0 xor ovf once; `mc` = M is high for that first cycle, and M2, M3 carry A on to cycles 2 and 3, where
n = 5, 7 and 9 choose B. B and A therefore come from one sample of `ovf`. All flops fire on the falling edge of `clk`.

| port | dir | function |
|---|---|---|
| vdd, vss | supply | 1.8 V, substrate |
| clk | in | CMOS clock from cml2cmos `out`; flops fire on its falling edge |
| n3..n0 | in | static n, 5 to 10; n2 is not used inside (n3, n1, n0 decide within 5..10) |
| ovf | in | sampled at the edge that raises `div` |
| mc | out | to the prescaler: high for the first counter cycle of a count when A = 1 |
| div | out | high for the first counter cycle of each count, one rising edge per D input periods |

## Timing of mc

The prescaler reads `mc` at the ckp rise that ends its A = 1 state and ignores it while A = 0 (prescaler notes).
`clk` follows the prescaler's outp = A, so the counter, firing on the fall of `clk`, switches `mc` just after the
edge that ended A = 1. `mc` then has one or two input periods of A = 0 and the next A = 1 period before the edge it
must meet, which is the end of the next prescaler cycle, and it holds for the whole path delay after the edge that
caused it. `mc` set in the first counter cycle stretches the second prescaler cycle, which is inside the count
because B >= 2.

| quantity | tt | slow | fast | run |
|---|---|---|---|---|
| mc hold at MB (path delay from the ckp rise), 1400 MHz | 751 ps | 936 ps | 615 ps | divider bench, schematic |
| mc setup at MB, 1400 MHz (two input periods less the path) | 670 ps | 487 ps | 808 ps | same |

## Results

Schematic, `signoff sim signoff/quefrac.toml divider --corner C --out build/sim/divider_C`, with the bias block,
cells of commit fd1e80e (unchanged since). These runs took the sweep at 25 steps a period at 1400 MHz; the present
bench takes 20, which its crossing runs use (crossings notes).
Fixed moduli 5 to 11 at 200, 450, 1100, 1400 and 2000 MHz, then one run stepping every 25 MHz from 450 to 1400 MHz
with n rotating 5, 6, 9 and `ovf` toggling, so D alternates 5/6, 6/7 and 9/10 (39 steps, 13 for each pair).

| figure | tt | slow | fast |
|---|---|---|---|
| fmax_mhz (highest tried: 2000) | 2000 | 2000 | 2000 |
| fmin_mhz (lowest tried: 200) | 200 | 200 | 200 |
| sweep steps failed, of 39 | 0 | 0 | 0 |
| chain power_mw, 1000 MHz, D = 10, with the bias block | 1.317 | 1.078 | 1.606 |
| bench CPU time (user, one thread, machine shared) | 7 min 18 s | 7 min 28 s | 10 min 10 s |

With 40 steps a period in the fixed runs and 20 in the sweep the bench took 6 min 54 s at slow and 8 min 51 s at fast,
but at fast, 200 MHz, one D = 9 count read 10: the prescaler set B at an edge where `mc` had been low for 7 periods
and rose 0.5 ns after it. With 50 steps a period the same point reads 9 at every corner run. The cause is not found;
the bench keeps 50 steps a period in the fixed runs, and the case is listed below.

Where the divider bench's CPU goes, at tt on this host (run `dvr_before_tt`: the bench of 26ac174 with `rusage`
after each transient, machine shared with other runs; extracted prescaler, the other blocks schematic):

| run | time points | CPU s |
|---|---|---|
| fixed, 450 MHz | 9667 | 62.4 |
| power, 1000 MHz | 3008 | 17.0 |
| fixed, 200 MHz | 10339 | 63.0 |
| fixed, 1100 MHz | 9658 | 42.8 |
| fixed, 1400 MHz | 9658 | 45.5 |
| fixed, 2000 MHz | 9658 | 44.5 |
| sweep, 450 to 1400 MHz | 45152 | 245.5 |
| whole bench (`/usr/bin/time`) | | 529.8 |

Every run is held by its step ceiling (T/50, and 20 a period at 1400 MHz in the sweep), at 4.4 to 6.5 ms of CPU a time
point. The bench now only adds the vctrl monitor's input diode on the bias cell's imon: 470.8 CPU s at
tt (run `dvr_after2_tt`, same machine, load about 9 on 8 cores) against 529.8 s, with the same figures (fmin_mhz 200,
fmax_mhz 2000, no sweep step failed, mc margins within 15 ps at 200 MHz and equal at 450, 1100 and 1400 MHz) and
power_mw 1.3334 against 1.3308. The plan's 8 CPU minutes a corner is not reached: the fixed runs keep 50 steps a
period (the 40-step case below) and the sweep's 20 at 1400 MHz.

The counter's own dev bench (`benches/dev/counter.sp`, counter alone on a CMOS clock) was not rerun; the counter cell
has not changed since its figures: every D right at 300, 500, 800 and 1100 MHz clock at all three corners, 0.138,
0.130 and 0.149 mW at a 500 MHz clock (tt, slow, fast), 3 min 29 s, 2 min 55 s and 2 min 53 s of CPU.

## Failures met

| where | seen | cause | fix |
|---|---|---|---|
| dev bench | odd D failed the mc check | `mc` rises about 10 ps before `div` (same clock edge, a faster last stage); the check looked for `mc` only after `div` | the check looks from half a period before `div` |
| dev bench | power figure printed as a vector | `vdd` in the control block is the node's vector, not the parameter | supply taken as the first point of the node |
| divider bench | every measure empty after the second run | vectors made after a run belong to its plot and vanish with the next run | all loop vectors made before the first run |
| divider bench | a fixed D cannot show a swallow in the wrong count | in a scratch copy with `mc` delayed by ten minimum inverters loaded with 25 fF each (about 1.5 ns, not measured), at 1400 MHz and tt, D = 5 still read 5 | the bench adds a segment with D alternating 5, 6; in that copy it failed (and D = 7 failed), the other fixed D passed |
| divider bench, extracted prescaler | the fixed run at 1100 MHz aborted at tt with "Timestep too small" at 111.211 ns, so divider_fmax and divider_fmin had no value (CI run of f940ddb); the same with gear, without KLU, with rshunt, chgtol, abstol, trtol or reltol 1e-4 (scratch copies of that run, 1100 MHz alone) | 111.211 ns is a breakpoint of the sweep's PWL control sources, which set their breakpoints in the fixed runs too, at 0 V | the sweep's PWL times are moved 1 s on while sw = 0 (`benches/divider/sweep.py`); the scratch run then passes every D at 1100 MHz |
| divider bench | D = 5 read late at fast, 450 MHz | from its operating point the counter's dynamic nodes sit mid-rail and the first `div` edges came after the 7 periods allowed | 16 periods allowed for the start |
| first benches | 4.5 min of CPU for one point list | 7 counters, 50 steps a period, long runs | one chain steps through D in one run; one period checked for each fixed D |
| divider bench (open) | after main's bias with preset levels was merged (commit c51e647), the fixed run at 1100 MHz, tt, aborted at 25.55 ns with "Timestep too small" (step 2.3e-23 s), so signoff voided the run; the sweep after it passed all 39 steps. The same abort hit the old cells once, at 43.74 ns of the 1100 MHz run | both times the abort is at the end of a 100 ps n ramp (s1 and s2 input periods plus tr) at 1100 MHz; the cause inside ngspice's step control is not found, and a scratch run of the 1100 MHz point alone on the same cells did not abort | open: the divider rows at tt are unmeasured on this commit until it is mended (next to try: n ramps that end between clock edges, or a smaller time step at that run) |
| divider bench (open) | at fast, 200 MHz, one D = 9 count read 10 with 40 steps a period in the fixed runs (scratch run with the waveform: cycles of 3, 3, 2, 2 input periods, B set at an edge where `mc` was low) | not found; it did not occur with 50 steps a period at tt, slow, fast and the six crossing corners | 50 steps a period kept; a run at fast, 200 MHz with the internal MB nodes saved is next |
| divider bench, CPU | the sweep in two runs, each at 20 steps a period at its top frequency (800 and 1400 MHz), took 15143 time points and 123.3 CPU s for 450 to 800 MHz at tt (scratch copy, machine shared), against about 24,300 points at 5.4 ms each in the one run | 8.1 ms of CPU a point against 5.4 in the one run (both on a machine shared with other runs, so not a clean comparison), and the second run adds its own start of 50 periods: no clear saving | not kept; the sweep stays one run |
| divider bench | D = 5, 7, 9, 11 read D + 1 from 580 to 620 MHz at tt, unseen by the bench | the bench tried only 450, 200, 1400 and 2000 MHz, and the chain's `mc` met the prescaler's retiming latch near 600 MHz (prescaler notes) | cause fixed in the prescaler; the bench now sweeps 450 to 1400 MHz every 25 MHz with alternating moduli in one run, 7.5 CPU minutes a corner instead of about 27 for separate runs |
