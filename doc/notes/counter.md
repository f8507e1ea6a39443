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

The prescaler samples `mc` as its output falls (its retiming latch closes on that edge). A counter firing on the
rising edge would have one input period from that edge to get `mc` there; firing on the falling edge gives two. `mc`
set in the first counter cycle stretches the second prescaler cycle, which is inside the count because B >= 2.

| quantity | tt | slow | run |
|---|---|---|---|
| prescaler output fall to `clk` fall (cml2cmos) | 409 ps | 455 ps | scratch deck, 2000 MHz, D = 5, schematic |
| prescaler output fall to `mc` rise / fall | 627 / 650 ps | 732 / 765 ps | same |
| budget, two input periods at 1400 MHz | 1429 ps | 1429 ps | |

## Results

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| counter: every D right at 300, 500, 800, 1100 MHz clock (cnt_fmax_mhz = 1100, the top of the list) | yes | yes | yes | benches/dev/counter.sp, schematic |
| counter power, 500 MHz clock, D = 10 | 0.138 mW | 0.130 mW | 0.149 mW | same |
| dev bench CPU time | 3 min 29 s | 2 min 55 s | 2 min 53 s | same |
| chain fmax_mhz (highest tried; 2000 at most) | 2000 | 2000 | 2000 | benches/divider.sp, schematic, ideal bias currents |
| chain fmin_mhz (lowest tried; 200 at least) | 200 | 200 | 200 | same |
| chain power_mw, 1000 MHz, D = 10, with bias currents | 1.196 | 1.089 | 1.300 | same |
| divider bench CPU time | 2 min 8 s | 2 min 18 s | 2 min 31 s | same |

Outside the bench, at the slow corner, the chain divided correctly at 2600 MHz and failed at 3200 MHz (scratch runs of
the earlier bench with static D only, schematic).

## Failures met

| where | seen | cause | fix |
|---|---|---|---|
| dev bench | odd D failed the mc check | `mc` rises about 10 ps before `div` (same clock edge, a faster last stage); the check looked for `mc` only after `div` | the check looks from half a period before `div` |
| dev bench | power figure printed as a vector | `vdd` in the control block is the node's vector, not the parameter | supply taken as the first point of the node |
| divider bench | every measure empty after the second run | vectors made after a run belong to its plot and vanish with the next run | all loop vectors made before the first run |
| divider bench | a fixed D cannot show a swallow in the wrong count | in a scratch copy with `mc` delayed by ten minimum inverters loaded with 25 fF each (about 1.5 ns, not measured), at 1400 MHz and tt, D = 5 still read 5 | the bench adds a segment with D alternating 5, 6; in that copy it failed (and D = 7 failed), the other fixed D passed |
| divider bench | D = 5 read late at fast, 450 MHz | from its operating point the counter's dynamic nodes sit mid-rail and the first `div` edges came after the 7 periods allowed | 16 periods allowed for the start |
| first benches | 4.5 min of CPU for one point list | 7 counters, 50 steps a period, long runs | one chain steps through D in one run; one period checked for each fixed D |
