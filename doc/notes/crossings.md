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
--corner C --samples 0 --out build/crossings/BENCH-C` for the 24 pairs, one at a time. The tuning rows run at 1.71 and
1.89 V at every corner, as in sign-off, so its runs at ff_cold_low and ss_hot_high are the sign-off fast and slow runs
again and add nothing.

## Run

Branch `divider` at commit 831502c (main merged at 682cd55), started 2026-12-20 13:44 UTC. The target then ran the
pairs two at a time without `--samples 0`. signoff ran the tuning bench's two supplies, and the buffer's and the pump's
20 mismatch samples, at once, which put more simulations on the shared machine than intended, so the run was stopped
after the divider (all six corners), tuning at ss_cold and ff_hot_low, and buffer at ss_cold and ff_hot_low (those
two with their 20 samples). The rest was run by the same command with `--samples 0` from 14:39: pump and buffer at
the remaining corners, then tuning at tt_rc_high and tt_rc_low, which ended at 15:08. The target now runs one pair at a time with
`--samples 0`. Cells as committed at 831502c: prescaler, cml2cmos and counter of this branch; vco, cp, lpf, pfd, bias and outbuf as on main at
682cd55, that is before the ring and pump changes of this round. Every figure is from the schematic with wire loads. The ring, pump and bias changes merged into main after this run
(main at 4757e62) have not been run at the crossings.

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

## Tuning (ring)

| corner | vdd | f_low MHz | f_high MHz | overlap % | Kvco MHz/V | power mW |
|---|---|---|---|---|---|---|
| ss_cold | 1.71 | 156.9 | 1056.7 | **4.04** | 234 | 1.54 |
| ss_cold | 1.89 | 176.4 | 1242.7 | 10.51 | 267 | 2.14 |
| ff_hot_low | 1.71 | 439.1 | 1817.4 | 8.29 | 261 | 2.54 |
| ff_hot_low | 1.89 | 479.6 | 2027.8 | 17.96 | 270 | 3.60 |
| tt_rc_high | 1.71 | 179.4 | 1291.7 | 7.55 | 315 | 1.70 |
| tt_rc_high | 1.89 | 196.0 | 1477.2 | 14.83 | 313 | 2.39 |
| tt_rc_low | 1.71 | 309.5 | 1518.2 | 10.86 | 279 | 2.13 |
| tt_rc_low | 1.89 | 338.8 | 1739.1 | 25.03 | 351 | 2.76 |

Limits: f_low 500 MHz or less, f_high 1000 MHz or more, overlap 5% or more. At ss_cold, 1.71 V, two serving bands
overlap by 4.04%, under the 5% of band_overlap: this is a break of the ring at a crossing, listed for its block. Its
f_high there, 1056.7 MHz, is also within 6% of the row. ff_hot_low at 1.89 V has f_low at 479.6 MHz, 4% under the row.

## Pump (PFD, pump and filter, with bias)

Nominal devices, vctrl held at mid-window (the bench on main at 682cd55). Limit 80 ps.

| corner | offset_signed_ps | offset_ps |
|---|---|---|
| ss_cold | 16.97 | 16.97 |
| ss_hot_high | 7.36 | 7.36 |
| ff_hot_low | -5.72 | 5.72 |
| ff_cold_low | -4.50 | 4.50 |
| tt_rc_high | -2.53 | 2.53 |
| tt_rc_low | 0.31 | 0.31 |

## Buffer

Duty at 1 GHz into 100 fF, limit 47 to 53%. ss_cold and ff_hot_low ran their 20 mismatch samples (range given), the
others nominal devices.

| corner | duty_pct | power mW |
|---|---|---|
| ss_cold | 48.49 to 50.85 | 0.548 to 0.550 |
| ss_hot_high | 50.35 | 0.705 |
| ff_hot_low | 50.12 to 51.39 | 0.582 to 0.586 |
| ff_cold_low | 49.65 | 0.553 |
| tt_rc_high | 50.28 | 0.625 |
| tt_rc_low | 50.28 | 0.625 |

## Breaks and what is not covered

| block | corner | figure | limit | state |
|---|---|---|---|---|
| vco (ring) | ss_cold, 1.71 V | band_overlap 4.04% | 5% | listed for the ring's owner; not mended here |

The pump bench on main holds vctrl at mid-window with a source, so the window edges at the crossings are not
covered; nor is the loop, which no crossing run includes. The divider's crossing runs are those of the present bench.
