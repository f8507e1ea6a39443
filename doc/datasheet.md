# quefrac datasheet

quefrac is the clock generator of a DRAM PHY on SKY130 at 1.8 V. It multiplies a 100 MHz reference to an exact
rational clock from 500 to 1000 MHz. The feedback divides by N + F/M, with N from 5 to 10 and a first-order
accumulator of modulus M (1 to 63) that switches a pulse-swallow divider between N and N + 1 once per reference
cycle, so bins such as 533.33 MHz (5 + 1/3) and 666.67 MHz (6 + 2/3) come out exact. The division stays at 11 or
less, so in-band noise is multiplied by at most 21 dB. The analog blocks are hand-written transistor netlists on the
kit's devices, the logic is SystemVerilog, and C bring-up code sets the rate through three platform calls.

```
ref_clk ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ═══op/on═══► outbuf ──► clk_out
             ▲   │wide      ▲ preset, psel       ║ ▲ band[5:0]
             │   │          │ code               ╚═► prescaler 2/3 ═► cml2cmos ──► counter ──┐
             │   │          │                             ▲ mc ◄─────────────────┘  ▲ n, ovf │
             │   ▼          │                                                       │        │
             │  logic: serial word, accumulator, sequencer, band search, lock ──────┘        │
             │   ▲ sclk sdata le rst_n          ► lock, cal_fail, word_err                   │
             └───┴──────────────────────────────── div ◄─────────────────────────────────────┘
```

The ring has 64 bands of switched MIM capacitors. After each word the logic holds vctrl at mid-window, finds the
band by counting `div` against the reference, and only then closes the loop. The pump current follows the rounded
divide ratio (pump code round(N + F/M) - 3), so the loop gain stays nearly the same at every rate.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 125 C |
| reference | 100 MHz CMOS |
| output | 500 to 1000 MHz, N + F/M times the reference, 100 fF load |
| corners signed off | tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high R and C), fast (ff, 1.89 V, -40 C, low R and C) |

## Ports

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ref_clk | in | 100 MHz reference |
| rst_n | in | asynchronous reset, low active |
| sclk, sdata, le | in | serial word, MSB first on rising `sclk`, applied on rising `le` |
| clk_out | out | output clock |
| lock | out | in lock |
| cal_fail | out | the end band can't reach the rate; held until a new word |
| word_err | out | the last word was refused; held until a good one |

The logic is not yet placed in the analog top (`top/quefrac.spice`), so that netlist still has the logic's outputs
(preset, psel, pump code, delay, band, n, ovf) as ports.

## Serial register word

| bits | field | range | after reset | meaning |
|---|---|---|---|---|
| 22:21 | DEL | 0 to 3 | 1 | PFD reset delay |
| 20:18 | CP | 0 to 7 | 7 | pump code, Icp = (CP + 3) x 3.3 uA |
| 17:12 | M | 1 to 63 | 1 | modulus |
| 11:6 | F | 0 to M - 1 | 0 | numerator |
| 5:0 | N | 5 to 10, F = 0 when N is 10 | 10 | integer part |

A word is applied only when exactly 23 bits were shifted since the last `le` and every field is legal. A refused
word sets `word_err` and leaves the running loop untouched. For example, 1600/3 MHz is 0x283045 (DEL 1, CP 2, M 3,
F 1, N 5) and 1 GHz is 0x3C100A.

## Start-up and calibration

Every applied word restarts the sequencer on `ref_clk`.

| step | what happens | reference cycles |
|---|---|---|
| bias | vctrl preset to vmid, pump off; bias, ring and preset driver settle | 150 |
| band search | six trials of successive approximation from band 32, each settling 8 cycles and counting `div` over 64 with the accumulator running | 6 x 77 |
| nearest band | the chosen band and its neighbour on the target's side counted over 128, the closer kept | 141 or 282 |
| end check | only when band 0 reads fast or band 63 slow: vctrl preset to that window edge, one more count; `cal_fail` if it still can't reach | 177 |
| acquire | preset released, pump on | 200 |
| lock detect | four 64-cycle windows within one count and no wide phase error, then `lock` | 4 x 69 at best |

A cold start takes 13.8 us in the model bench (row cold_start, slowest rate); the end check, where it runs, adds
its 177 cycles (1.77 us). Loss of lock (a window off by two, or 4 wide cycles in 16) clears `lock` and runs the
sequence again from the bias wait.

The bring-up code (`c/quefrac.c`) turns a rate given as a fraction of Hz into the word with the smallest M, writes it
and polls the status. The platform gives it three calls:

| call | does |
|---|---|
| `write(ctx, word)` | shifts bits 22:0 MSB first on rising `sclk`, then pulses `le` |
| `status(ctx)` | returns `lock`, `cal_fail` and `word_err` as bits 0, 1 and 2 |
| `wait_us(ctx, us)` | waits at least `us` microseconds |

`qf_bringup(&shim, 1600000000, 3, NULL, &word)` writes 0x283045, waits 1 us and polls up to 100 times 1 us apart. It
returns `QF_LOCKED`, `QF_CAL_FAIL`, `QF_WORD_ERR` or `QF_TIMEOUT`, or refuses a rate outside 500 to 1000 MHz or one
that no M up to 63 makes exact, without writing.

## Specification

Every row of the specification and its goal, judged by `signoff run signoff/quefrac.toml`. A cell gives the worst
figure at that corner over both supplies and every mismatch sample, with the supply where it matters; a two-sided
row gives the range. The margin is that of the worst figure over all corners, negative where the row misses. A dash
marks a corner the row is not held at. "open" rows stand in `signoff/pending` with their reasons.

<!-- begin rows: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of c2eac16.

| row | limit | tt | slow | fast | margin | status | from | bench | run |
|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 292.1 (1.89 V) | 217.7 (1.89 V) | 410.8 (1.89 V) | 89.2 MHz | met | schematic, ring with 14 fF stand-ins | `tuning` | CI run of c2eac16 |
| range_high | at least 1000 MHz | 1408 (1.71 V) | 1191 (1.71 V) | 1776 (1.71 V) | 191 MHz | met | schematic, ring with 14 fF stand-ins | `tuning` | CI run of c2eac16 |
| band_overlap | at least 5 % | 17.15 (1.71 V) | 14.92 (1.71 V) | 16.2 (1.71 V) | 9.919 % | met | schematic, ring with 14 fF stand-ins | `tuning` | CI run of c2eac16 |
| divider_fmax | at least 1100 MHz | 2000 | 1400 | 2000 | 300 MHz | met | schematic, extracted prescaler | `divider` | CI run of c2eac16 |
| divider_fmin | at most 450 MHz | 200 | 200 | 200 | 250 MHz | met | schematic, extracted prescaler | `divider` | CI run of c2eac16 |
| lock_typical | at least 1 | locked | – | – | – | met | schematic, extracted prescaler | `loop` | CI run of c2eac16 |
| lock | at least 1 | locked | locked | locked | – | met | schematic, extracted prescaler | `loop` | CI run of c2eac16 |
| lock_fractional | at least 1 | locked | – | – | – | met | schematic, extracted prescaler | `fracloop` | CI run of c2eac16 |
| static_phase_error | at most 80 ps | 36.56 | 29.23 | 23.15 | 43.44 ps | met | schematic, extracted prescaler | `loop` | CI run of c2eac16 |
| power | at most 6 mW | 5.569 | – | – | 0.431 mW | met | schematic, extracted prescaler | `loop` | CI run of c2eac16 |
| model_agreement | at most 20 % | 6.471 | 9.636 | 9.853 | 10.15 % | met | schematic, extracted prescaler | `loop` | CI run of c2eac16 |
| bandwidth_n5 | 2 to 5 MHz | 0.6098 to 2.949 | 0.7966 to 3.231 | 0.3632 to 2.913 | -1.637 MHz | open | model | `model` | CI run of c2eac16 |
| bandwidth_n10 | 2 to 5 MHz | 1.518 to 4.997 | 1.849 to 4.689 | 1.217 to 5.46 | -0.783 MHz | open | model | `model` | CI run of c2eac16 |
| peaking_n5 | at most 1.5 dB | 3.011 | 1.805 | 6.453 | -4.953 dB | open | model | `model` | CI run of c2eac16 |
| peaking_n10 | at most 1.5 dB | 1.348 | 0.9117 | 2.118 | -0.618 dB | open | model | `model` | CI run of c2eac16 |
| search_margin | at least 0 MHz | 506.9 | 337.6 | 1028 | 337.6 MHz | met | model | `model` | CI run of c2eac16 |
| cold_start | at most 20 us | 13.8 | 13.85 | 13.8 | 6.15 us | met | model | `model` | CI run of c2eac16 |
| frac_spur | at most -25 dBc | -34.08 | -35.89 | -29.29 | 4.29 dBc | met (stretch) | model | `model` | CI run of c2eac16 |
| jitter | at most 15 ps | 23.15 | 23.34 | 20.19 | -8.34 ps | open | estimate, schematic | `noise` | CI run of c2eac16 |
| ref_spur | at most -35 dBc | -97.74 | -98.85 | -94.48 | 59.48 dBc | met | schematic, ring with 14 fF stand-ins | `spur` | CI run of c2eac16 |
| duty | 47 to 53 % | 49.54 to 51 | 49.37 to 51.24 | 49.24 to 50.36 | 1.755 % | met | schematic | `buffer` | CI run of c2eac16 |
| pump_offset | at most 80 ps | 45.54 | 66 | 41.54 | 14 ps | met | schematic | `pump` | CI run of c2eac16 |
| logic_bench | at most 0 | 0 | – | – | 0 | met | RTL against the model | `logic` | CI run of c2eac16 |
| logic_cases | at least 8 | 20 | – | – | 12 | met | RTL against the model | `logic` | CI run of c2eac16 |
| logic_reset | at most 0 | 0 | – | – | 0 | met | RTL against the model | `logic` | CI run of c2eac16 |
| slack_setup | at least 0 ns | 0 | – | – | 0 ns | met | routed logic, worse of its slow and fast timing (under tt) | `flow` | CI run of c2eac16 |
| slack_hold | at least 0 ns | 0.1586 | – | – | 0.1586 ns | met | routed logic, worse of its slow and fast timing (under tt) | `flow` | CI run of c2eac16 |
| route_violations | at most 0 | 0 | – | – | 0 | met | routed logic | `flow` | CI run of c2eac16 |
| derate | at least 5 % | 5 | – | – | 0 % | met | routed logic | `flow` | CI run of c2eac16 |
| logic_power | at most 0.5 mW | 0.4687 | – | – | 0.0313 mW | met | routed logic | `flow` | CI run of c2eac16 |
| total_power_mw | at most 6 mW | 6.038 | – | – | -0.0377 mW | open | schematic and routed logic | goal | CI run of c2eac16 |
| band_margin (project row) | at least 0 mV | -39.7 (1.89 V) | -187.8 (1.71 V) | -560 (1.89 V) | -560 mV | open | schematic, ring with 14 fF stand-ins | `tuning` | CI run of c2eac16 |

| bench | from | what runs |
|---|---|---|
| `tuning` | schematic, ring with 14 fF stand-ins | ring and bias as transistors; op and on carry 14 fF a side for the prescaler, its CML-to-CMOS stage and the buffer |
| `divider` | schematic, extracted prescaler | prescaler extracted from its layout, CML-to-CMOS stage and counter as schematics |
| `loop` | schematic, extracted prescaler | settling run: transistor PFD, pump, filter and bias with the ring and divider fitted to their decks (ring decks with the 14 fF stand-ins); ten reference cycles on the whole transistor loop with the extracted prescaler |
| `fracloop` | schematic, extracted prescaler | as `loop`, at 533.33 MHz with the accumulator in `d_cosim` |
| `model` | model | sampled loop model, its parameters from block decks at the corner (ring with the 14 fF stand-ins, divider reach on the extracted prescaler) |
| `noise` | estimate, schematic | .noise at the cycle's bias points and simulated sensitivities, not a noisy transient |
| `spur` | schematic, ring with 14 fF stand-ins | PFD, pump, filter, bias and ring as transistors at the lock point |
| `buffer` | schematic | ring phases through the buffer into 100 fF, 20 mismatch samples |
| `pump` | schematic | PFD and pump into the filter cell, 20 mismatch samples |
| `logic` | RTL against the model | RTL in Icarus with the loop model as the plant, and the reset test |
| `flow` | routed logic | the logic through the kit's OpenROAD flow, routed |

Figures outside the specification's rows:

| figure | tt | slow | fast | limit or plan | from |
|---|---|---|---|---|---|
| local Kvco over the window, serving bands (MHz/V) | 78.22 to 472.1 | 95.9 to 479.6 | 64.18 to 493.7 | 240 to 420 MHz/V (plan) | `tuning`, schematic, ring with 14 fF stand-ins |
| drift of a serving band, -40 to 125 C (%) | 3.222 | 6.003 | 9.743 | 2% (plan) | `tuning`, schematic, ring with 14 fF stand-ins |
| `mc` setup and hold at 1400 MHz (ps) | 523 and 899 | 306 and 1122 | 682 and 742 | no limit | `divider`, schematic, extracted prescaler |
| preset settling to 10 mV from the worst start (us) | 0.3211 | 0.3735 | 0.2558 | 1 us (plan) | `pump`, schematic, worst of the samples and levels |
| prescaler alone, /2 and /3 alternating, fmax (MHz) | 2400 | 1900 | 3000 | at least 1100 MHz | `divide` of `signoff/prescaler.toml`, extracted |
<!-- end rows -->

## Pattern jitter by speed bin

The first-order accumulator leaves a repeating phase pattern on the output. In the speed bins its tone sits at
33 or 50 MHz, far above the loop bandwidth, so the loop filters it well. The last rows are fine steps that no bin
uses, with M = 63: their tone falls inside the bandwidth and the pattern grows towards one output period. The
figures are the peak-to-peak output phase of the settled model over whole patterns, in the serving band nearest
mid-window. They are not the phase error at the PFD, which swings by up to one ring period with each modulus change.

<!-- begin pattern: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of c2eac16. Model, with the parameters the model bench measured at each corner of that run.

| data rate | clock | N + F/M | tt | slow | fast | worst, output periods |
|---|---|---|---|---|---|---|
| 1000 MT/s | 500.00 MHz | 5 | 0.0 ps | 0.0 ps | 0.0 ps | 0.000 |
| 1066 MT/s | 533.33 MHz | 5 + 1/3 | 35.0 ps | 16.3 ps | 40.6 ps | 0.022 |
| 1333 MT/s | 666.67 MHz | 6 + 2/3 | 36.2 ps | 18.0 ps | 47.0 ps | 0.031 |
| 1500 MT/s | 750.00 MHz | 7 + 1/2 | 11.8 ps | 10.5 ps | 12.9 ps | 0.010 |
| 1600 MT/s | 800.00 MHz | 8 | 0.0 ps | 0.0 ps | 0.0 ps | 0.000 |
| 1866 MT/s | 933.33 MHz | 9 + 1/3 | 32.3 ps | 25.8 ps | 41.0 ps | 0.038 |
| 2000 MT/s | 1000.00 MHz | 10 | 0.0 ps | 0.0 ps | 0.0 ps | 0.000 |
| (fine step) | 501.59 MHz | 5 + 1/63 | 775.0 ps | 928.6 ps | 1231.7 ps | 0.618 |
| (fine step) | 549.21 MHz | 5 + 31/63 | 484.1 ps | 571.9 ps | 580.1 ps | 0.319 |
| (fine step) | 998.41 MHz | 9 + 62/63 | 814.7 ps | 811.3 ps | 824.7 ps | 0.823 |
<!-- end pattern -->

## Power and area

<!-- begin power: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of c2eac16. At tt, 1.8 V, 27 C, 1 GHz output, in lock.

| block | power (mW) | plan (mW) |
|---|---|---|
| bias | 0.158 | 0.2 |
| pfd | 0.051 | 0.05 |
| cp | 0.153 | 0.3 |
| vco | 3.392 | 2 |
| prescaler | 0.857 | 1 |
| cml2cmos | 0.183 | 0.3 |
| counter | 0.139 | 0.3 |
| outbuf | 0.636 | 0.8 |
| inputs tied to vdd | 0.000 | |
| analog, all blocks | 5.567 | 4.95 |
| logic, routed, 100 MHz | 0.469 | 0.35 |
| total | 6.036 | 5.3 |

Block powers: `doc/power_blocks.csv`, generated by doc/power_blocks.py from the loop bench's ten transistor cycles at tt, CI run of c2eac16; schematic, extracted prescaler. Each block's figure is the current its own vdd pin draws, so the bias block carries the reference currents its PMOS outputs deliver to the pump, ring, prescaler and CML-to-CMOS mirrors.
The sign-off run's power row gives 5.569 mW for the analog blocks at tt (`loop`, CI run of c2eac16).

| block | MOS | resistors | MIM | PNP | device sum | drawn |
|---|---|---|---|---|---|---|
| bias | 279 | 1217 | 296 | 104 | 1896 |  |
| pfd | 62 | 0 | 0 | 0 | 62 |  |
| cp | 1844 | 0 | 1654 | 0 | 3498 |  |
| lpf | 0 | 84 | 20163 | 0 | 20247 |  |
| vco | 909 | 17 | 1153 | 0 | 2078 |  |
| prescaler | 90 | 15 | 0 | 0 | 105 | 2046 |
| cml2cmos | 30 | 0 | 0 | 0 | 30 |  |
| counter | 73 | 0 | 0 | 0 | 73 |  |
| outbuf | 29 | 0 | 0 | 0 | 29 |  |
| analog, sum | | | | | 28017 | |
| logic | | | | | | 9768, 1075 cells |

Device sums are an estimate from the schematics in `cells/` (MOS gate and diffusion, resistor body, MIM plate, PNP emitter), not a layout. The plan budgets 22,000 um2 for C1's MIM array, 6,000 um2 for the other analog blocks and 15,000 um2 for the logic. The drawn prescaler takes 19.5 times its device sum, from `signoff/prescaler.toml` (Magic).
<!-- end power -->

## Noise

Random jitter and phase noise are estimates from `.noise` and simulated sensitivities, since ngspice's devices are
silent in a transient.

<!-- begin noise: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of c2eac16.

| figure | tt | slow | fast |
|---|---|---|---|
| kvco_mhz_per_v | 277.3 | 253.4 | 271.6 |
| pn_ring_1mhz_dbc | -77.99 | -78.81 | -79.02 |
| pn_1mhz_dbc | -83.85 | -84.12 | -84.48 |
| rj_ring_ps | 23.04 | 23.12 | 20.14 |
| rj_pump_ps | 2.077 | 3.055 | 1.305 |
| rj_r1_ps | 0.5923 | 0.7062 | 0.4775 |
| rj_ref_ps | 0.04826 | 0.06415 | 0.04972 |
| rj_div_ps | 0.5663 | 0.6586 | 0.4904 |
| rj_ps | 23.15 | 23.34 | 20.19 |
<!-- end noise -->

## Plots

<!-- begin plots: generated by doc/datasheet.py, do not edit -->
- band curves at each corner, from the tuning bench: ![band curves at each corner, from the tuning bench](plots/tuning_curves.png)
- settling run at tt, 1 GHz: ![settling run at tt, 1 GHz](plots/lock_transient_tt.png)
- phase noise by source at slow, the worst corner: ![phase noise by source at slow, the worst corner](plots/phase_noise_slow.png)
- drawn prescaler: ![drawn prescaler](plots/prescaler_layout.png)
- routed logic beside the drawn prescaler, one scale: ![routed logic beside the drawn prescaler, one scale](plots/flow_layout.png)
<!-- end plots -->

## Release

<!-- begin release: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of c2eac16.

The first release is not cut. The CI run of c2eac16 ends SIGNOFF OPEN, and these rows stand in `signoff/pending`:

- `quefrac:spec:bandwidth_n5`: the model bench gives 0.61 to 2.95 MHz at tt, 0.80 to 3.23 MHz at slow and 0.36 to 2.91 MHz at fast: the ring's local Kvco falls to about 50 MHz/V at the top of the window in the low serving bands. Four ring attempts in doc/notes/vco.md
- `quefrac:spec:bandwidth_n10`: the model bench gives 1.52 to 5.00 MHz at tt, 1.85 to 4.69 MHz at slow and 1.22 to 5.46 MHz at fast, at the ring's local Kvco of 156 to 493 MHz/V over the window. Four ring attempts in doc/notes/vco.md
- `quefrac:spec:peaking_n5`: the model bench gives 3.02 dB at tt, 1.81 dB at slow and 6.45 dB at fast, at the low local Kvco at the top of the window (ring). Four ring attempts in doc/notes/vco.md
- `quefrac:spec:peaking_n10`: the model bench gives 2.12 dB at fast (1.35 dB at tt, 0.91 dB at slow), at the low local Kvco at the top of the window in the fast corner's serving bands (ring). Four ring attempts in doc/notes/vco.md
- `quefrac:spec:band_margin`: the tuning bench gives -560 mV at fast, 1.89 V and -188 mV at slow, 1.71 V (-38 and -40 mV at tt, 1.71 and 1.89 V; +76 mV at slow, 1.89 V): the ring's Kvco falls 2 to 3 times across the window and its drift reaches 9.7% at fast. Attempts in doc/notes/vco.md
- `quefrac:spec:jitter`: the noise bench gives 23.3 ps at slow, 23.2 at tt and 20.2 at fast (estimate, schematic): the ring's foot mirror diode XMB1, one unit against 17 in each foot, gives 76 to 85% of the ring's phase noise at 1 MHz through fn; 2.9 to 4.5 ps without the bias lines' noise. Three scratch attempts in doc/notes/noise.md, none committed; best 13.66 ps at tt with Kvco 278.5 MHz/V, band 55 (XMB1 12.1/2, RV 60 um), where the bench failed at slow (an fn kick did not settle) and tuning, drift and fast were not run; XMB1 8/1 with RV 50 um gave 16.4 ps at tt; mirrors at four times the area gave 13.5 ps at tt but Kvco 145 MHz/V and bandwidth 1.42 MHz
- `quefrac:goals:total_power_mw`: 5.569 mW of analog blocks at tt and 0.469 mW of routed logic in lock (flow bench) is 6.04 mW (CI run of c2eac16) against 6 mW; the ring takes 3.39 mW (block power run of the datasheet; ring power attempts in doc/notes/vco.md)
- `quefrac:faults:pump_unit_half`: its row peaking_n10 misses at fast without the fault (2.12 dB against 1.5 dB), so the fault can't be caught there; it waits for that row
- `crossings`: band_margin at the crossing corners (doc/notes/crossings.md, schematic, nominal devices): -823.5 mV at ff, 125 C, 1.89 V; -376.6 at ss, -40 C, 1.71 V; -349.7 at ff, 125 C, 1.71 V; -298.6 and -101.5 at tt with low RC; -37.1 at tt with high RC, 1.71 V. Every locked row met; tuning at ff_cold_low and ss_hot_high not run (they repeat the fast and slow runs); no mismatch sample at any crossing; the loop is run at no crossing
- `ring_kvco_range`: the plan's local Kvco of 240 to 420 MHz/V in every serving band: the tuning bench gives 64 to 494 MHz/V over the corners
- `ring_drift`: the plan's drift under 2% from -40 to 125 C: the tuning bench gives 1.6% at tt, 1.71 V to 9.7% at fast, 1.89 V
- `pfd_reset_delay`: the plan's reset delays of 150, 250, 400 and 600 ps: the cell gives 244, 280, 384 and 577 ps at tt; three attempts in doc/notes/pfd.md, best 190 ps at setting 0 (scratch, not adopted)
<!-- end release -->

## Regenerating

```
signoff run signoff/quefrac.toml                     # or take a CI run's build/signoff/ folder
python3 doc/power_blocks.py build/signoff/quefrac/spec/loop/tt build/power COMMIT
cp build/power/blocks.csv doc/power_blocks.csv
make datasheet plots RUN=build/signoff/quefrac COMMIT=...
```

`doc/datasheet.py` rewrites the marked parts of this file and the README's Results table from the run folder, the
limits, `signoff/pending` and `doc/power_blocks.csv`. It stops on a missing file or a figure it can't read, and
prints a bench that has not run as not run. The block power run took 3.7 CPU minutes on the CI run of e4cd7f6, and
the pattern jitter takes about 30 CPU seconds.
