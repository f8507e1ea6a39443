# Crossing corners

The three sign-off corners pair slow transistors with low supply and heat, and fast transistors with high supply and
cold. A block can also fail where the specification's ranges cross the other way: slow transistors when cold, fast
ones when hot or on a low supply, and the filter and bias resistors and capacitors at one extreme with typical
transistors. `make crossings` runs each block's shortest sign-off bench once at each of these corners, outside CI.

| corner | process | vdd V | temp C | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ss_hot_high | ss | 1.89 | 125 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ff_cold_low | ff | 1.71 | -40 | low |
| tt_rc_high | tt | 1.8 | 27 | high |
| tt_rc_low | tt | 1.8 | 27 | low |

The configuration `benches/crossings/crossings.toml` includes `signoff/quefrac.toml` and adds these corners, so the
benches are the sign-off ones: tuning (ring), pump (PFD, pump and filter, with bias), divider (prescaler,
cml2cmos and counter, with bias) and buffer. The target runs `signoff sim benches/crossings/crossings.toml BENCH
--corner C --out build/crossings/BENCH-C` for the 24 pairs, two at a time. Rows that name their corners (duty,
pump_offset) are not judged at the crossings, and the samples they ask for are not run there; their nominal figures
are given below against the limits. The tuning rows run at 1.71 and 1.89 V at every corner, as in sign-off.

## Run

`make crossings` on branch `divider` at commit 831502c (main merged at 682cd55), started 2026-12-20 13:44 UTC. Cells
as committed there: prescaler, cml2cmos and counter of this branch; vco, cp, lpf, pfd, bias and outbuf as on main at
682cd55, that is before the ring and pump changes of this round. Every figure is from the schematic with wire loads.

## Divider

Every fixed modulus from 5 to 11 at 200, 450, 1100, 1400 and 2000 MHz and every step of the 450 to 1400 MHz sweep
passed at every crossing corner, so fmax_mhz is 2000 and fmin_mhz 200 (the ends of what the bench tries). The mc
margins at MB (setup, hold, in ps) and the chain power at 1 GHz with the bias block:

| corner | 200 MHz | 450 MHz | 1100 MHz | 1400 MHz | power mW |
|---|---|---|---|---|---|
| ss_cold | 8973, 981 | 3444, 981 | 845, 963 | 453, 969 | 1.134 |
| ss_hot_high | 9043, 870 | 3544, 894 | 944, 869 | 560, 863 | 1.274 |
| ff_hot_low | 9205, 762 | 3692, 745 | 1087, 728 | 700, 726 | 1.270 |
| ff_cold_low | 9234, 651 | 3728, 710 | 1118, 696 | 731, 691 | 1.363 |
| tt_rc_high | 9116, 771 | 3616, 814 | 1013, 796 | 631, 790 | 1.214 |
| tt_rc_low | 9204, 677 | 3701, 727 | 1102, 713 | 713, 710 | 1.459 |

The smallest setup margin, 453 ps at 1400 MHz, is at ss_cold, below the 485 ps of the slow sign-off corner.

RESULTS
