# Closed loop and model benches

`benches/loop.py` is one script behind three command benches. Each measures what it needs at the corner signoff
gives it (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), in short decks of its own in `$SIGNOFF_DIR`, and reads no other
bench's results. Every instance is built from the port line of its cell, and the top's from the `.subckt quefrac`
line, so a port that moves or a band bit that is added needs no change here; a port the bench has no net for stops
the run.

| bench | what it simulates | prints |
|---|---|---|
| `model` | block decks (below), then the loop model with those figures and the logic on Icarus around it | `bw_n5_mhz`, `bw_n10_mhz` (lowest and highest), `peaking_n5_db`, `peaking_n10_db`, `search_margin_mhz`, `cold_start_us`, `frac_spur_dbc` |
| `loop` | preset search on the ring alone, then the whole transistor loop at 1 GHz (N = 10) from a 0.3 ns phase step, then the model on the same step | `locked`, `static_phase_error_ps`, `power_mw`, `model_error_pct` |
| `fracloop` | the same at 533.33 MHz (5 + 1/3) with the accumulator in `d_cosim` | `locked` |

## Block decks of the model bench

| deck | stimulus and load | figure |
|---|---|---|
| `bands_K` | the ring with bias, prescaler (into the CML-to-CMOS stage) and output buffer on op/on, and the top's wire loads. vctrl steps through 0.5 V, vdd/2 and vdd - 0.5 V; eight bands a transient, up in one band and down in the next | `band_hz` |
| `drift_K` | three serving bands (lowest, middle, highest) at vdd/2, at the corner's temperature and 40 K warmer (40 K cooler at slow) | `drift_per_k`, the largest |
| `pump` | bias, pump and filter, vctrl held at vdd/2, up or down held on, operating point at each code | `pump_a` (mean of up and down) |
| `reset` | PFD into the pump, ref and div rising together behind 50 ohm, one cycle at each `del` | `reset_delay_s` (mean up and down pulse) |
| `preset_L` | bias, pump and filter, `preset` high at each `psel` level, vctrl and C1 started at the far rail (both rails for vmid) | `preset_v`, `preset_settle_s` (to 10 mV, the later of vctrl and C1) |
| `filter` | AC current into the filter cell, 100 kHz to 1 GHz | `r1_ohm`, `c1_f`, `c2_f` |
| `divider` | prescaler, CML-to-CMOS and counter clocked through one inverter a side, moduli 5 to 11 in turn | `divider_fmax_hz`: the highest of 1400 MHz and 1.02 times the fastest band at vdd - 0.5 V at which every modulus counts right |

The bandwidth and peaking rows take the local Kvco at the three levels of every band whose range holds the rate
(`quefrac.bands.serving`), as the slope of the parabola through the three points, so the window's edges count. The
lowest and the highest bandwidth are both printed under the row's name. The logic runs cold starts at 500, 533,
667, 800 and 1000 MHz with the measured figures; `search_margin_mhz` is the divider's figure less the highest ring
frequency any of them reaches, and `cold_start_us` the slowest lock, from the word.

A level is read 10 ns after its vctrl step (5 ns after a band change alone). The ring's tuning path settles with a
time constant of about 1.7 ns, so a level still reads about 0.1% short of its settled frequency; the error has the
same sign at every level of a band, so it mostly cancels in the local Kvco. The `divider` deck checks fixed moduli
only; the alternating moduli are the divider bench's.

## The loop runs

The preset search picks the band by successive approximation at vdd/2 and vctrl by two secant steps, on the ring
alone. The model's step response at the same band and vctrl, with the pump, reset delay and filter measured in the
same run, then sets the run's length: 2 us, or longer (up to 3 us) while the model's tail is over 2.5 ps within
0.5 us of the end. The transistor loop starts from the operating point with vctrl and C1 at the preset. Lock is
`quefrac.measure.lock_decision` over the last 0.5 us: output edges against the reference cycles times N + F/M,
slips, drift under a tenth of the limit and peak to peak under 100 ps (1.2 output periods at 16/3). The static phase
error is `settled_phase_error` over the same window, which fails the bench when the R1 C1 tail is still 5 ps or
more. `model_error_pct` is the largest difference of the transistor and model phase errors over 1.5 us from the
step, each less its own final value, over the 0.3 ns step.

## Failures met

| failure | cause | fix |
|---|---|---|
| The behavioural 2/3 prescaler divided by 4 | Flip-flops built from XSPICE gates misbehaved on the analog clock's bridge | The stand-in is a fixed divide-by-2 (`d_fdiv`); the stand-in chain serves even moduli only |
| The ring never oscillated in a run started with `uic` from zero | The bias block takes 0.15 to 0.7 us to start, so the ring had no current in the first 60 ns | Decks start from the operating point with one ring stage kicked by `.ic`; vctrl and C1 are preset by `.ic` |
| The preset search picked band 29 and extrapolated vctrl to 0.72 V | A neighbour step moved up a band whenever the upper probe point was short of the target | Successive approximation at mid-window, then two secant steps on vctrl in the chosen band (within 0.01 MHz) |
| A 300 ps phase-error tail after the step, with the transistor ring only | Off band capacitors have floating bottom plates, so the ring runs 1 to 2% slow for its first 40 ns, and the slow zero takes over 1 us to absorb it | The bottom plates are given a level when off (ring cell) |
| One ring run per band at six levels took 29 CPU s a band, 31 minutes for 64 bands | Each level needs about 10 ns to settle, and every run pays the ring's start-up | Eight bands a transient, serpentine order, three levels, windows sized from the bands already measured: 650 CPU s for 64 bands at tt |
| "Timestep too small" on a band transient where vctrl stepped down | An ideal source stepped straight onto the follower's gate | 100 ohm between the source and vctrl, 1 kohm on the band bits |
| The preset deck's operating point failed ("singular matrix") | The top's wire capacitors were copied onto up and dn, which that deck ties to the rails, so they hung on nets of their own | Wire loads only on nets the deck drives |
| `loop` and `fracloop` at tt stopped at signoff's 40 minutes with their transients unfinished (run `loop_tt2` and the first `fracloop_tt`) | The transient now takes over 34 CPU minutes at 1 GHz (28 for 2.1 us with the five-bit ring), against 17 in the first loop: a pump with twice the amplifiers and a preset driver, 2.2 us from the model's tail, and a machine shared with other runs | `minutes = 60` for both. This is past the 25 minutes at which the plan's two-run form takes over; that form is not built |
| The transistor step response rose to 1.13 ns after a 0.3 ns step and the model differed by 303% (`loop` at tt, 5-bit ring) | The PFD's operating point holds dn high, so the pump pulled vctrl from 0.945 to 0.69 V in the 12 ns before the first reference edge | An early reference pulse clears the PFD; C2 starts lower by the kick that pulse gives vctrl (22 to 24 mV at tt, measured by a 1.5 ns run), so vctrl sits at the preset after it |
| After that fix the transistor error still swings from +249 ps to -598 ps in the first 80 ns, and the model differs by 242% of the step at 60 ns (run `loop_tt3`) | With the merged pump and ring the PFD's operating point had dn low, so the clearing pulse set up instead, and up stayed on until the first div edge at 7 ns: vctrl rose from 0.96 to 1.14 V before the step | Open. The clearing pulse must meet the divider's first (spurious) rising edge, at about 1.5 to 2 ns from the operating point, so it clears the PFD whichever flop the operating point sets; or the loop runs locked before the reference moves 0.3 ns |

## Results

Schematic, estimated wire loads, tt (1.8 V, 27 C). Run `model_tt` simulated the cells of the six-bit ring's first
commit and the pump before its last two commits; `loop_tt3` and `fracloop_tt` simulated the cells as committed here.

| figure | value | limit | run |
|---|---|---|---|
| bandwidth at N = 5 (lowest, highest) | 0.61 MHz (band 27, local Kvco 49 MHz/V at 1.3 V) to 2.95 MHz | 2 to 5 MHz | `model` at tt (run `model_tt`), model |
| bandwidth at N = 10 | 1.52 MHz (band 54, 156 MHz/V) to 5.00 MHz (band 59, 493 MHz/V at 0.5 V) | 2 to 5 MHz | `model` at tt (run `model_tt`), model |
| peaking at N = 5, N = 10 | 3.02 dB, 1.35 dB | 1.5 dB | `model` at tt (run `model_tt`), model |
| bandwidth and peaking at 5 + 31/63, 5 + 32/63 | 0.65 to 2.89 MHz, 2.84 dB; 0.74 to 3.51 MHz, 2.53 dB | | `model` at tt (run `model_tt`), model |
| fractional spur at F/M = 1/2 (worst of N = 5 to 9) | -34.2 dBc | -25 dBc (stretch) | `model` at tt (run `model_tt`), model |
| cold start, slowest of 500 to 1000 MHz | 13.8 us | 20 us | `model` at tt (run `model_tt`), model and logic |
| search margin | 506 MHz (highest trial 1064 MHz, divider right at 1570 MHz) | 0 | `model` at tt (run `model_tt`), model and logic |
| pump unit current | 3.287 uA, every code within 0.1% of (code + 3) x Iu | | `model` at tt (run `model_tt`), schematic |
| reset delay, `del` 0 to 3 | 244, 280, 384, 577 ps | | `model` at tt (run `model_tt`), schematic |
| preset settling to 10 mV (lo, mid, hi) | 207, 152, 188 ns | 1 us | `model` at tt (run `model_tt`), schematic |
| filter | R1 14.00 kOhm, C1 39.98 pF, C2 0.805 pF | | `model` at tt (run `model_tt`), schematic |
| drift, worst serving band | -209 ppm/K (band 59) | | `model` at tt (run `model_tt`), schematic |

| lock at 1 GHz (N = 10), last 0.5 us | locked: 490 output edges against 490, no slip, drift -0.1 ps, 0.5 ps peak to peak | 100 ps | `loop` at tt (run `loop_tt3`), schematic |
| static phase error | 17.1 ps | 80 ps | `loop` at tt (run `loop_tt3`), schematic |
| power at 1 GHz, analog blocks | 5.51 mW | 6 mW | `loop` at tt (run `loop_tt3`), schematic |
| model against transistors, 0.3 ns step | 242% of the step (at 60 ns) | 20% | `loop` at tt (run `loop_tt3`), model and schematic |
| lock at 533.33 MHz (16/3) | locked: 261 output edges against 261.3, no slip, drift 25.7 ps, 1288 ps peak to peak, 16 overflows in 49 cycles | 1.2 output periods (2250 ps) | `fracloop` at tt (run `fracloop_tt`), schematic |

The model bench took 789 CPU s of ngspice at tt (650 s of it the band curves) and 8 s of logic. The `loop`
transient took 1964 CPU s for 2.2 us and the bench 2343 s; the `fracloop` transient 2202 CPU s for 2 us and the
bench 2471 s. Both are past the 25 minutes at which the plan's two-run form takes over. Slow and fast were not run
with these benches.

![lock transient](../plots/lock_transient_tt.png)

The first loop's runs, which closed the loop one block at a time, were integer mode at 1 GHz, tt, schematic, 2 us
from a 1 ns phase step:

| run | transistor blocks | locked | p-p last 0.5 us (ps) | static phase error (ps) | transient CPU (s) |
|---|---|---|---|---|---|
| 1 | none | yes | 24.1 | 5.9 | 14 |
| 2 | bias, outbuf (earlier stimulus, phase step at 0.5 us) | yes | 5.6 | 7.6 | 119 |
| 3 | bias, outbuf, vco | yes | 38.6 | 45.6 | 327 |
| 4 | all but the counter | yes | 22.2 | 13.5 | 706 |
| 5 | all (ring with floating band plates) | yes | 15.2 | 45.4 | 727 |
| 6 | all (ring with tied plates) | yes | 6.2 | 9.1 | 945 |
