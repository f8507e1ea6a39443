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
| vc_edge | out | in lock, vctrl has been past vlo or vhi for 16 reference cycles; the loop still tracks. Held until the next valid word |

The logic is not yet placed in the analog top (`top/quefrac.spice`), so that netlist still has the logic's outputs
(preset, psel, pump code, delay, band, n, ovf) and the vctrl monitor's `vc_low` and `vc_high` as ports.

## Serial register word

| bits | field | range | after reset | meaning |
|---|---|---|---|---|
| 22:21 | DEL | 0 to 3 | 1 | PFD reset delay |
| 20:18 | CP | 0 to 7 | 7 | pump code, Icp = (CP + 3) x 3.3 uA |
| 17:12 | M | 1 to 63 | 1 | modulus |
| 11:6 | F | 0 to M - 1 | 0 | numerator |
| 5:0 | N | 5 to 10, F = 0 when N is 10 | 10 | integer part |

A word is applied only when exactly 23 bits were shifted since the last `le` and every field is legal. A refused
word sets `word_err` and leaves the running loop untouched. An `le` with no `sclk` since the last one changes
nothing. For example, 1600/3 MHz is 0x283045 (DEL 1, CP 2, M 3, F 1, N 5) and 1 GHz is 0x3C100A.

Every valid word restarts calibration, the same word too: `lock` falls within three reference cycles of `le` and the
clock runs through the search's trial frequencies (up to the highest trial, row search_margin) for about 16 us
before the loop locks again.

### Serial port timing

| quantity | value |
|---|---|
| `sclk` period | at least 50 ns (20 MHz) |
| `sdata` | changes on falling `sclk`, stable from 5 ns after it to the rising edge |
| last rising `sclk` to rising `le` | at least 25 ns, `sclk` low |
| rising `le` to the next rising `sclk` | at least 25 ns |
| a second `le` with no bits between | changes nothing (the logic bench's comes 50 ns after the first) |

The logic is timed to these figures (half an `sclk` period for the word and for the bit count, in the flow's
constraints), and the logic bench drives them.

## Start-up and calibration

Every applied word restarts the sequencer on `ref_clk`.

| step | what happens | reference cycles |
|---|---|---|
| bias | vctrl preset to vmid, pump off; bias, ring and preset driver settle | 150 |
| band search | six trials of successive approximation from band 32, each settling 8 cycles and counting `div` over 64 with the accumulator running | 6 x 77 |
| nearest band | the chosen band and its neighbour on the target's side counted over 256, the closer kept | 269 or 538 |
| end check | only when band 0 reads fast or band 63 slow: vctrl preset to that window edge, one more count; `cal_fail` if it still can't reach | 177 |
| acquire | preset released, pump on | 200 |
| lock detect | four 64-cycle windows within one count and no wide phase error, then `lock` | 4 x 69 at best |

A cold start takes 16.45 us in the model bench at tt, slow and fast (row cold_start, slowest rate; runs `model_tt`,
`model_slow` and `model_fast2` with the 256-cycle nearest-band counts, not a CI run); the end check, where it runs, adds
its 177 cycles (1.77 us). Loss of lock (a window off by two, or 4 wide cycles in 16) clears `lock` and runs the
sequence again from the bias wait. vctrl past vlo or vhi for 16 cycles in lock sets `vc_edge` and nothing else: the
loop still tracks there, and a search would send the clock through its trial frequencies, so the bring-up code asks
for one only when the PHY can stop its clock.

The bring-up code (`c/quefrac.c`) turns a rate given as a fraction of Hz into the word with the smallest M, writes it
and polls the status. The platform gives it three calls:

| call | does |
|---|---|
| `write(ctx, word)` | shifts bits 22:0 MSB first on rising `sclk`, then pulses `le` |
| `status(ctx)` | returns `lock`, `cal_fail`, `word_err` and `vc_edge` as bits 0, 1, 2 and 3 |
| `wait_us(ctx, us)` | waits at least `us` microseconds |

`qf_bringup(&shim, 1600000000, 3, NULL, &word)` writes 0x283045, waits 1 us and polls up to 100 times 1 us apart. It
returns `QF_LOCKED`, `QF_CAL_FAIL`, `QF_WORD_ERR` or `QF_TIMEOUT`, or refuses a rate outside 500 to 1000 MHz or one
that no M up to 63 makes exact, without writing. `qf_check(&shim)` reads the status once and returns `QF_LOCKED`,
`QF_VC_EDGE`, `QF_NOT_LOCKED` or `QF_CAL_FAIL`; on `QF_VC_EDGE`, `qf_recalibrate(&shim, &word, polls, poll_us)`
writes the applied word again, which starts a new search, when the PHY can stop its clock.

## Specification

Every row of the specification and its goal, judged by `signoff run signoff/quefrac.toml`. A cell gives the worst
figure at that corner over both supplies and every mismatch sample, with the supply where it matters; a two-sided
row gives the range. The margin is that of the worst figure over all corners, negative where the row misses. A dash
marks a corner the row is not held at. "open" rows stand in `signoff/pending` with their reasons.

<!-- begin rows: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of 420003b.

| row | limit | tt | slow | fast | margin | status | from | bench | run |
|---|---|---|---|---|---|---|---|---|---|
| range_low | at most 500 MHz | 302.6 (1.89 V) | 245.8 (1.89 V) | 397.9 (1.89 V) | 102.1 MHz | met | schematic, ring with 14 fF stand-ins | `tuning` | CI run of 420003b |
| range_high | at least 1000 MHz | 1576 (1.71 V) | 1306 (1.71 V) | 1986 (1.71 V) | 306.3 MHz | met | schematic, ring with 14 fF stand-ins | `tuning` | CI run of 420003b |
| band_overlap | at least 5 % | 16.06 (1.71 V) | 11.28 (1.71 V) | 21.58 (1.71 V) | 6.279 % | met | schematic, ring with 14 fF stand-ins | `tuning` | CI run of 420003b |
| divider_fmax | at least 1100 MHz | 2000 | 1400 | 2000 | 300 MHz | met | schematic, extracted prescaler | `divider` | CI run of 420003b |
| divider_fmin | at most 450 MHz | 200 | 200 | 200 | 250 MHz | met | schematic, extracted prescaler | `divider` | CI run of 420003b |
| lock_typical | at least 1 | locked | – | – | – | met | schematic, extracted prescaler | `loop` | CI run of 420003b |
| lock | at least 1 | locked | locked | locked | – | met | schematic, extracted prescaler | `loop` | CI run of 420003b |
| lock_fractional | at least 1 | locked | – | – | – | met | schematic, extracted prescaler | `fracloop` | CI run of 420003b |
| static_phase_error | at most 80 ps | 28.73 | 23.6 | 26.84 | 51.27 ps | met | schematic, extracted prescaler | `loop` | CI run of 420003b |
| power | at most 6 mW | 4.937 | – | – | 1.063 mW | met | schematic, extracted prescaler | `loop` | CI run of 420003b |
| model_agreement | at most 20 % | 9.043 | 9.033 | 10.64 | 9.36 % | met | schematic, extracted prescaler | `loop` | CI run of 420003b |
| bandwidth_n5 | 2 to 5 MHz | 2.444 to 2.732 | 1.647 to 1.917 | 3.663 to 3.874 | -0.353 MHz | open | model | `model` | CI run of 420003b |
| bandwidth_n10 | 2 to 5 MHz | 2.412 to 2.937 | 1.683 to 2.146 | 3.507 to 4.057 | -0.317 MHz | open | model | `model` | CI run of 420003b |
| peaking_n5 | at most 1.5 dB | 0.9285 | 0.9953 | 0.8716 | 0.5047 dB | met | model | `model` | CI run of 420003b |
| peaking_n10 | at most 1.5 dB | 0.9378 | 0.9793 | 0.8994 | 0.5207 dB | met | model | `model` | CI run of 420003b |
| search_margin | at least 0 MHz | 601.3 | 285.3 | 1119 | 285.3 MHz | met | model | `model` | CI run of 420003b |
| cold_start | at most 20 us | 16.45 | 16.45 | 15.4 | 3.55 us | met | model | `model` | CI run of 420003b |
| frac_spur | at most -25 dBc | -34.23 | -40.22 | -28.56 | 3.56 dBc | met (stretch) | model | `model` | CI run of 420003b |
| jitter | at most 15 ps | 4.146 | 5.001 | 3.496 | 9.999 ps | met | estimate, schematic | `noise` | CI run of 420003b |
| ref_spur | at most -35 dBc | -53.98 | -51.8 | -57.86 | 16.8 dBc | met | schematic, pump at its worst mismatch sample | `spur` | CI run of 420003b |
| duty | 47 to 53 % | 48.98 to 51.29 | 48.83 to 51.1 | 48.84 to 50.57 | 1.711 % | met | schematic | `buffer` | CI run of 420003b |
| pump_offset | at most 80 ps | 37.85 | 34.82 | 48.68 | 31.32 ps | met | schematic | `pump` | CI run of 420003b |
| logic_bench | at most 0 | 0 | – | – | 0 | met | RTL against the model | `logic` | CI run of 420003b |
| logic_cases | at least 8 | 25 | – | – | 17 | met | RTL against the model | `logic` | CI run of 420003b |
| logic_reset | at most 0 | 0 | – | – | 0 | met | RTL against the model | `logic` | CI run of 420003b |
| slack_setup | at least 0 ns | 0 | – | – | 0 ns | met | routed logic, worse of its slow and fast timing (under tt) | `flow` | CI run of 420003b |
| slack_hold | at least 0 ns | 0.1546 | – | – | 0.1546 ns | met | routed logic, worse of its slow and fast timing (under tt) | `flow` | CI run of 420003b |
| route_violations | at most 0 | 0 | – | – | 0 | met | routed logic | `flow` | CI run of 420003b |
| derate | at least 5 % | 5 | – | – | 0 % | met | routed logic | `flow` | CI run of 420003b |
| logic_power | at most 0.5 mW | 0.4259 | – | – | 0.0741 mW | met | routed logic | `flow` | CI run of 420003b |
| total_power_mw | at most 6 mW | 5.363 | – | – | 0.6371 mW | met | schematic and routed logic | goal | CI run of 420003b |
| band_margin (project row) | at least 0 mV | 108 (1.71 V) | -76.6 (1.71 V) | 15.8 (1.71 V) | -76.6 mV | open | schematic, ring with 14 fF stand-ins | `tuning` | CI run of 420003b |
| pump_gain (project row) | 0.0181 to 0.0598 fC/ps | 0.02897 | 0.02443 | 0.03687 | 0.006326 fC/ps | met | schematic | `pump` | CI run of 420003b |
| vcmon_trip (project row) | at most 40 mV | 32.36 | 31.51 | 31 | 7.64 mV | met | schematic | `vcmon` | CI run of 420003b |
| vcmon_hysteresis (project row) | 10 to 40 mV | 17.12 to 19.72 | 16.22 to 20.42 | 16.5 to 18.32 | 6.221 mV | met | schematic | `vcmon` | CI run of 420003b |
| vref_spread (project row) | at most 2 % | 1 | 1.351 | 1.035 | 0.6494 % | met | schematic | `bias` | CI run of 420003b |
| bias_startup (project row) | at least 1 | 1 | 1 | 1 | 0 | met | schematic | `bias` | CI run of 420003b |
| wide_flag (project row) | at least 1 | 1 | 1 | 1 | 0 | met | schematic | `wide` | CI run of 420003b |
| wide_margin (project row) | at least 1000 ps | 1986 | 1453 | 2481 | 452.9 ps | met | schematic | `wide` | CI run of 420003b |
| wide_flag_mismatch (project row) | at least 1 | – | 1 | – | 0 | met | schematic | `wide` | CI run of 420003b |

| bench | from | what runs |
|---|---|---|
| `tuning` | schematic, ring with 14 fF stand-ins | ring and bias as transistors; op and on carry 14 fF a side for the prescaler, its CML-to-CMOS stage and the buffer |
| `divider` | schematic, extracted prescaler | prescaler extracted from its layout, CML-to-CMOS stage and counter as schematics |
| `loop` | schematic, extracted prescaler | settling run: transistor PFD, pump, filter and bias with the ring and divider fitted to their decks (ring decks with the 14 fF stand-ins); two 300 ns runs of the whole transistor loop with the extracted prescaler, with and without the 0.3 ns step, from one start |
| `fracloop` | schematic, extracted prescaler | as `loop`, at 533.33 MHz with the accumulator in `d_cosim` |
| `model` | model | sampled loop model, its parameters from block decks at the corner (ring with the 14 fF stand-ins, divider reach on the extracted prescaler) |
| `noise` | estimate, schematic | .noise at the cycle's bias points and simulated sensitivities, not a noisy transient |
| `spur` | schematic, pump at its worst mismatch sample | bias, PFD, pump and filter at the pump bench's worst sample (by seed) at the lock point, worst local Kvco near it, and the ring's supply pushing times 1 mV of 100 MHz on vdd added |
| `buffer` | schematic | bias, ring and its output stage drive the buffer into 100 fF at 1 GHz, 20 mismatch samples |
| `pump` | schematic | PFD and pump into the filter cell, 20 mismatch samples; pump_gain on nominal devices |
| `logic` | RTL against the model | RTL in Icarus with the loop model as the plant, and the reset test |
| `flow` | routed logic | the logic through the kit's OpenROAD flow, routed |
| `vcmon` | schematic | bias cell, filter and monitor, vctrl a slow triangle over both levels, 16 mismatch samples |
| `bias` | schematic | bias cell and a nominal copy in one deck, 16 mismatch samples, two supply ramps |
| `wide` | schematic | bias, PFD, pump, filter and monitor as the top joins them, vctrl held at vdd/2, ref from the kit's clkbuf_4; at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V at each corner, and 16 mismatch samples at ss, -40 C, 1.71 V |

Figures outside the specification's rows:

| figure | tt | slow | fast | limit or plan | from |
|---|---|---|---|---|---|
| local Kvco over the window, serving bands (MHz/V) | 246.2 to 311.7 | 175 to 233.5 | 343.5 to 414.3 | 225 to 450 MHz/V (plan) | `tuning`, schematic, ring with 14 fF stand-ins |
| drift of a serving band, -40 to 125 C (%) | 2.611 | 5.596 | 6.794 | 2% (plan) | `tuning`, schematic, ring with 14 fF stand-ins |
| `mc` setup and hold at 1400 MHz (ps) | 523 and 900 | 308 and 1120 | 681 and 742 | no limit | `divider`, schematic, extracted prescaler |
| preset settling to 10 mV from the worst start (us) | 0.3058 | 0.36 | 0.2472 | 1 us (plan) | `pump`, schematic, worst of the samples and levels |
| prescaler alone, /2 and /3 alternating, fmax (MHz) | 2400 | 1900 | 3000 | at least 1100 MHz | `divide` of `signoff/prescaler.toml`, extracted |
<!-- end rows -->

Runs outside CI (schematic; `doc/notes/loop.md`, `doc/notes/crossings.md`):

| run | commit | result |
|---|---|---|
| loop bench at the pump's worst mismatch sample, slow, seed 12 (`make loop-worst-pump`) | 5c3a1d2 (pump before its 8-unit replica) | locked; static phase error +3.0 ps (nominal -25.5), power 3.642 mW, model against the transistors 9.2% |
| the same | a6c1108 | settling run locked, static phase error -1.47 ps (read from its run); the transistor runs did not start (the filter 4.5 mV off the preset at the switch under mismatch), so no lock, power or model figure |
| the same at the pump's present worst sample, fast, seed 9 | 561cac9 | no figure: the settling run did not start (vctrl 2.5 mV off the preset at the switch under mismatch) |
| the same, vctrl held at the preset until the switch | ec915f4 | locked; static phase error -38.44 ps, power 5.86 mW, model against the transistors 20.85% (the model at nominal devices): the loop gain fitted to the transistors is 1.273 times the model's, 5.06 MHz |
| loop bench at ff, 125 C, 1.71 V (crossing) | 26ac174 (settling run and ten cycles) | locked; static phase error 36.38 ps, power 4.392 mW, model against the settling run 6.9% |
| whole transistor loop at tt, 2.2 us | d43c2cb | locked; static phase error -16.22 ps, against the settling run's -36.19 |
| whole transistor loop at tt, 2.2 us | 9c4f068 | static phase error -24.43 ps, against the settling run's -42.15 at 50 ps steps and -28.74 at 20 ps |

## Pattern jitter by speed bin

The first-order accumulator leaves a repeating phase pattern on the output. In the speed bins its tone sits at
33 or 50 MHz, far above the loop bandwidth, so the loop filters it well. The last rows are fine steps that no bin
uses, with M = 63: their tone falls inside the bandwidth and the pattern grows towards one output period. The
figures are the peak-to-peak output phase of the settled model over whole patterns, in the serving band nearest
mid-window. They are not the phase error at the PFD, which swings by up to one ring period with each modulus change.

<!-- begin pattern: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of 420003b. Model, with the parameters the model bench measured at each corner of that run.

| data rate | clock | N + F/M | tt | slow | fast | worst, output periods |
|---|---|---|---|---|---|---|
| 1000 MT/s | 500.00 MHz | 5 | 0.0 ps | 0.0 ps | 0.0 ps | 0.000 |
| 1066 MT/s | 533.33 MHz | 5 + 1/3 | 39.2 ps | 21.6 ps | 73.9 ps | 0.039 |
| 1333 MT/s | 666.67 MHz | 6 + 2/3 | 34.4 ps | 19.0 ps | 61.8 ps | 0.041 |
| 1500 MT/s | 750.00 MHz | 7 + 1/2 | 18.9 ps | 9.8 ps | 34.5 ps | 0.026 |
| 1600 MT/s | 800.00 MHz | 8 | 0.0 ps | 0.0 ps | 0.0 ps | 0.000 |
| 1866 MT/s | 933.33 MHz | 9 + 1/3 | 22.7 ps | 13.9 ps | 41.7 ps | 0.039 |
| 2000 MT/s | 1000.00 MHz | 10 | 0.0 ps | 0.0 ps | 0.0 ps | 0.000 |
| (fine step) | 501.59 MHz | 5 + 1/63 | 1420.9 ps | 1164.1 ps | 1642.5 ps | 0.824 |
| (fine step) | 549.21 MHz | 5 + 31/63 | 639.1 ps | 499.1 ps | 766.5 ps | 0.421 |
| (fine step) | 998.41 MHz | 9 + 62/63 | 739.7 ps | 615.9 ps | 818.2 ps | 0.817 |
<!-- end pattern -->

## Power and area

<!-- begin power: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of 420003b. At tt, 1.8 V, 27 C, 1 GHz output, in lock.

| block | power (mW) | plan (mW) |
|---|---|---|
| bias | 0.161 | 0.2 |
| pfd | 0.055 | 0.05 |
| cp | 0.192 | 0.3 |
| vco | 2.459 | 2.3 |
| prescaler | 0.855 | 1 |
| cml2cmos | 0.183 | 0.3 |
| counter | 0.139 | 0.3 |
| outbuf | 0.886 | 0.8 |
| vcmon | 0.008 | 0.02 |
| inputs tied to vdd | 0.000 | |
| analog, all blocks | 4.937 | 5.27 |
| logic, routed, 100 MHz | 0.426 | 0.47 |
| total | 5.363 | 5.74 |

Block powers: `doc/power_blocks.csv`, generated by doc/power_blocks.py from the loop bench's ten transistor cycles at tt, CI run of 420003b; schematic, extracted prescaler. Each block's figure is the current its own vdd pin draws, so the bias block carries the reference currents its PMOS outputs deliver to the pump, ring, prescaler and CML-to-CMOS mirrors.
The sign-off run's power row gives 4.937 mW for the analog blocks at tt (`loop`, CI run of 420003b).

| block | MOS | resistors | MIM | PNP | device sum | drawn |
|---|---|---|---|---|---|---|
| bias | 1105 | 1631 | 392 | 104 | 3232 |  |
| pfd | 85 | 49 | 0 | 0 | 134 |  |
| cp | 2212 | 0 | 6028 | 0 | 8240 |  |
| lpf | 0 | 84 | 20163 | 0 | 20247 |  |
| vco | 1949 | 2690 | 11115 | 0 | 15754 |  |
| prescaler | 90 | 15 | 0 | 0 | 105 | 2046 |
| cml2cmos | 30 | 0 | 0 | 0 | 30 |  |
| counter | 73 | 0 | 0 | 0 | 73 |  |
| outbuf | 42 | 0 | 0 | 0 | 42 |  |
| vcmon | 338 | 0 | 0 | 0 | 338 |  |
| analog, sum | | | | | 48194 | |
| logic | | | | | | 10574, 1138 cells |

Device sums are an estimate from the schematics in `cells/` (MOS gate and diffusion, resistor body, MIM plate, PNP emitter), not a layout. The plan budgets 22,000 um2 for C1's MIM array, 6,000 um2 for the other analog blocks and 15,000 um2 for the logic. The drawn prescaler takes 19.5 times its device sum, from `signoff/prescaler.toml` (Magic).
<!-- end power -->

## Noise

Random jitter and phase noise are estimates from `.noise` and simulated sensitivities, since ngspice's devices are
silent in a transient.

<!-- begin noise: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of 420003b.

| figure | tt | slow | fast |
|---|---|---|---|
| kvco_mhz_per_v | 292.6 | 200.4 | 407.8 |
| pn_ring_1mhz_dbc | -94.27 | -94.65 | -94.12 |
| pn_1mhz_dbc | -100.2 | -97.93 | -102.7 |
| rj_ring_ps | 3.759 | 4.569 | 3.152 |
| rj_pump_ps | 1.536 | 1.832 | 1.284 |
| rj_r1_ps | 0.6088 | 0.6256 | 0.5873 |
| rj_ref_ps | 0.0471 | 0.06001 | 0.059 |
| rj_div_ps | 0.5731 | 0.6187 | 0.5389 |
| rj_ps | 4.146 | 5.001 | 3.496 |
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
Generated by `doc/datasheet.py` from the CI run of 420003b.

The first release is not cut. The CI run of 420003b ends SIGNOFF OPEN, and these rows stand in `signoff/pending`:

- `quefrac:spec:bandwidth_n5`: the model bench gives 1.65 to 1.90 MHz at slow (2.45 to 2.73 at tt, 3.67 to 3.88 at fast; CI run of acf71bf): the second ring's local Kvco spreads 2.35 times from slow (178 MHz/V) to fast (419), against the 2.3 times that 2 to 5 MHz allow, and scaling it 1.2 times would leave 1.98 MHz at slow and 5.02 at fast (model on the bench's params). The first ring's four attempts, the second ring and its second candidate in doc/notes/vco.md; the fallback is a Kvco trim in calibration
- `quefrac:spec:bandwidth_n10`: the model bench gives 1.69 to 2.13 MHz at slow (2.41 to 2.94 at tt, 3.51 to 4.06 at fast; CI run of acf71bf), from the same Kvco spread as bandwidth_n5. Attempts in doc/notes/vco.md
- `quefrac:spec:band_margin`: the tuning bench gives -76.6 mV at slow, 1.71 V in the clean-clone CI run of 561cac9 (-76.4 at a6c1108, -66 at 26ac174; the bias cell's emitter-tap core raised the ring's drift at slow from 5.4 to 5.6%); met at slow, 1.89 V and at tt and fast. The ring's drift changes sign with the process (+5.6% at slow, 1.71 V in the bias notes' run at a6c1108's cells, +2.5% at tt, -5.8 to -6.9% at fast in the CI of e2138c0), so no temperature slope of its currents holds both slow and fast. Attempts in doc/notes/vco.md
- `crossings`: band_margin at the crossing corners on the second ring (doc/notes/crossings.md, schematic, nominal devices, cells of 26ac174): -180.8 mV at ff, 125 C, 1.71 V and -82.8 at 1.89 V, where the ring drifts -6.0 and -7.4%; met at ss, -40 C (46.3 mV), tt with high RC (66.5) and low RC (71.4) at 1.71 V. The loop bench of 26ac174 at ff, 125 C, 1.71 V met every loop row (static phase error 36.38 ps). No mismatch sample at any crossing; the pump, bias and buffer bench after 26ac174 not run there
- `ring_kvco_range`: the plan's local Kvco of 225 to 450 MHz/V in every serving band: the tuning bench gives 178 to 208 MHz/V at slow, 1.71 V and 194 to 235 at slow, 1.89 V; met at tt and fast
- `ring_drift`: the plan's drift under 2% from -40 to 125 C: the tuning bench gives 2.3 to 2.5% at tt, 5.4% at slow, 1.71 V and 5.8 to 6.9% at fast; each candidate of the second ring slowed 4 to 5% more hot at ff than at tt (doc/notes/vco.md)
- `pfd_reset_delay`: the plan's reset delays of 150, 250, 400 and 600 ps: the cell gives 244, 280, 384 and 577 ps at tt; three attempts in doc/notes/pfd.md, best 190 ps at setting 0 (scratch, not adopted)
- `pump_offset_plan`: the plan's worst pump offset of 20 samples at 40 ps: the pump bench gives 37.9 ps at tt (seed 9), 34.8 at slow (seed 5) and 48.7 at fast (seed 2) in the CI run of 4d63d45, schematic (row pump_offset, 80 ps, met). The PFD's delay stage of 8e725e8 changed how many devices draw mismatch ahead of the pump, so these are other draws than the 57.2, 58.2 and 63.4 ps (seed 9 at each) of dffab33, not a changed pump. Attempts 1 to 21 in doc/notes/cp.md: wider nmos steering switches, a replica of 8 and of 16 units a side, larger switches on both sides, transmission-gate switches, a wider-output PFD, PFD delay setting 0, lvt steering switches and a larger follower; slow seed 9 of dffab33 splits into the replica's units (26 ps at 0.5 V), the pmos steering pair (15 ps) and the PFD (8 to 13 ps). The replica and group units at a larger area change the unit lines of the fault patch pump_unit_half and are not done
- `ring_line_share`: the plan's bias lines under a third of the ring's phase noise at 1 MHz: the noise bench gives 60.7% at tt and 71.6% at fast, most of it the tuning diode XMT0 (27.6 and 33.8%) and the native XMV0; the jitter row is met at 3.9 to 5.8 ps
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
