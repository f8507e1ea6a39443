# Closed loop and model benches

Three command benches on one bench library. `benches/benchlib.py` holds the cells' port lines, the ngspice runner
and the block decks (ring bands, pump, reset delay, preset driver, filter, divider chain), which the noise and spur
benches use too; `benches/modelbench.py` is the model bench, `benches/loop.py` the `loop` and `fracloop` benches. Each
measures what it needs at the corner signoff gives it (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), in short decks of its
own in `$SIGNOFF_DIR`, and reads no other bench's results. Every parameter file a bench writes is the model's
`Params` writing itself. In the block decks the bias cell's imon output feeds the vctrl monitor's input diode, as in
the top: left open it carries no current, and the loop bench's band curve deck at tt took 14.2 CPU s open against
13.2 s with the diode (hand runs in `build/work/imon` of run `loop-tt`'s `curve` deck). After the split the model and noise
benches at tt (runs `build/work/split-model-tt`, `split-noise-tt`, schematic, nominal) printed the same figures, to
the digits printed, as the clean-clone CI run of 26ac174; the spur bench and `fracloop` were not run after it. Every instance is built from the port line of its cell, and the top's from the `.subckt quefrac`
line, so a port that moves or a band bit that is added needs no change here; a port the bench has no net for stops
the run.

| bench | what it simulates | prints |
|---|---|---|
| `model` | block decks (below), then the loop model with those figures and the logic on Icarus around it | `bw_n5_mhz`, `bw_n10_mhz` (lowest and highest), `peaking_n5_db`, `peaking_n10_db`, `search_margin_mhz`, `cold_start_us`, `frac_spur_dbc` |
| `loop` | preset search on the ring alone; the settling run (transistor PFD, pump, filter and bias, ring and divider fitted at the corner) from a 0.3 ns phase step; then two 300 ns runs on transistors alone from one start in lock, with and without the step, and the model on the same step | `locked`, `static_phase_error_ps`, `power_mw`, `model_error_pct` |
| `fracloop` | the same two runs at 533.33 MHz (5 + 1/3): the fitted divider follows the accumulator's pattern, the transistor run has the accumulator in `d_cosim` | `locked` |

## Block decks of the model bench

| deck | stimulus and load | figure |
|---|---|---|
| `mids_K` | the ring with bias, 8 fF a side on op/on for the prescaler, its CML-to-CMOS stage and the output buffer, and the top's wire loads, vctrl at vdd/2; sixteen bands a transient from the top down | every band's frequency at vdd/2 |
| `bands_K` | the same ring; vctrl steps through 0.5 V, vdd/2 and vdd - 0.5 V, eight bands a transient, up in one band and down in the next, in the bands whose vdd/2 frequency lies in 500 to 1000 MHz, their neighbours and bands 0 and 63, grown until the outer measured bands serve no rate | `band_hz` of those bands; a band measured at vdd/2 alone takes the nearest measured band's curve as shares of frequency |
| `line_bypassed`, `line_filtered` | the same ring held still (a1 at 0 V), the band and vctrl where it runs at 1 GHz, the fixed path's line `fx` started at vdd (off, as at power-up) with `fast` high, then low | `line_tau_s`: time to 63% of the line's move to its operating point |
| `line_off` | the same ring running with `fx` held at vdd | `line_share` = 1 - f / 1 GHz |
| `drift_K` | three serving bands (lowest, middle, highest) at vdd/2, at the corner's temperature and 40 K warmer (40 K cooler at slow) | `drift_per_k`, the largest |
| `pump` | bias, pump and filter, vctrl held at vdd/2, up or down held on, operating point at each code | `pump_a` (mean of up and down) |
| `reset` | PFD into the pump, ref and div rising together behind 50 ohm, one cycle at each `del` | `reset_delay_s` (mean up and down pulse) |
| `preset_L` | bias, pump and filter, `preset` high at each `psel` level, vctrl and C1 started at the far rail (both rails for vmid) | `preset_v`, `preset_settle_s` (to 10 mV, the later of vctrl and C1) |
| `filter` | AC current into the filter cell, 100 kHz to 1 GHz | `r1_ohm`, `c1_f`, `c2_f` |
| `divider` | prescaler, CML-to-CMOS and counter clocked through one inverter a side, moduli 5 to 11 in turn | `divider_fmax_hz`, the divider's reach: the first frequency at which every modulus counts right, trying the higher of 1400 MHz and 1.02 times the fastest band at vdd - 0.5 V, then that figure, then 200 MHz, then down from the top in 100 MHz steps |

The bandwidth and peaking rows take the local Kvco at the three levels of every band whose range holds the rate
(`quefrac.bands.serving`), as the slope of the parabola through the three points, so the window's edges count. The
lowest and the highest bandwidth are both printed under the row's name. The logic runs cold starts at 500, 533, 667,
800 and 1000 MHz with the measured figures; `search_margin_mhz` is the divider's figure less the highest ring
frequency any of them reaches, and `cold_start_us` the slowest lock, from the word. A divider that counts wrong at the
top trials and at 200 MHz has no reach: the model then runs with 200 MHz, the search margin printed is an upper bound
(negative, as any trial reaches 500 MHz), and neither cold start nor fractional spur, which hang on the divider, is
printed.

A level is read 20 ns after its vctrl step (5 ns after a band change alone). The ring's tuning line `vt` (its diode
and about 6 pF of finger gates) settles a half-window step with a time constant of about 3 ns: read 10 ns after the
step, a level of band 43 at tt still moved 0.66% within its window and the deck failed its settling check (model
bench at tt, second ring). The `divider` deck checks fixed moduli
only; the alternating moduli are the divider bench's.

Every run simulates its own ring decks at its own corner: no ring waveform is kept for a later bench, a later run
or a fault copy, and a fault copy's model bench simulates everything again.

## The loop runs

The whole transistor loop took 37 to 42 CPU minutes a corner for 2.2 to 2.5 us, so the bench runs the
specification's two runs in its place, under the same figure names, and each figure's log line names its run.

| run | what is transistors | what is fitted | length | figures |
|---|---|---|---|---|
| settling | PFD, pump, filter, bias, the top's wire loads | ring band: quadratic in vctrl through the preset search's points and the band curve within 0.3 V of the preset; divider: counts, lag after the ring's edge and div's rise time from the chain's own deck at the target | twice the model's tail plus 0.5 us (2 to 6 us) | `static_phase_error_ps`, the lock window |
| step (`cycles`) | everything, as in the top | nothing | 100 ns pre-roll, then 300 ns from the first reference edge, 0.3 ns before div's rise (ten reference cycles at 533.33 MHz) | its first ten cycles: the count, slips, the accumulator's overflows, the correction's sign, `power_mw` |
| no step (`nostep`, 1 GHz only) | everything | nothing | the step run's deck and start; the first reference edge on div's rise | with the step run, `model_error_pct` |

`locked` is 1 only when the settling run and the step run's first ten cycles pass. The runs start in lock the same way. Until a switch the reference is the
divider's own output (a B source in the deck), so the PFD sees its inputs together while the ring and its bias
settle; the switch falls in div's low half after the pre-roll (20 ns fitted, 100 ns on transistors), and the first
real reference edge comes 0.3 ns before the next div edge. Until the switch an ideal switch (1 ohm on) holds vctrl
at the preset, and C1, started there by `.ic`, has no voltage across R1 to move it: the charge of the PFD's start
(it holds whichever flop its operating point set until the first div edge) and of any pump offset goes into the
hold's source. A run whose vctrl or C1 is over 2 mV off the preset at the switch fails, which now guards the hold.
The settling run steps at 20 ps at most: its div is a B source and sets no breakpoints.

The fitted ring integrates its excess phase on a 1 F node; div is `tanh` of the sine of the phase through a
`pwl` table of the pattern's thresholds (k N + floor(k F / M)), so it rises where the ring's phase less the chain's
lag crosses each one. Its lock window counts the ring's edges from that phase. The transistor run judges the
correction by charge: for each reference cycle whose error is 80 ps or more, the charge the pump leaves on C1 and C2
(with the ring's gate) around the edge pair must have the error's sign.

The model's step response uses the pump, reset delay and filter measured in the same bench and the fitted ring's
points (the preset and 20 mV either side) between the window's levels, from the preset band and the fitted ring's
vctrl. The step run and the no-step run share the deck, the pre-roll and the switch, so the start's own transient
(the first div rise comes about 50 ps before the start run put it, and the no-step run's error then drifts to +8
to +62 ps over its 300 ns) falls out of their difference, cycle by cycle. `model_error_pct` is the largest
difference of the model's response, less its final value, and that transistor difference (whose final value is
zero) over the 300 ns, as a share of the 0.3 ns step. The log adds the model against the settling run over 1.5 us,
as before, and the bandwidth fitted to the transistors: the model's pump current, and so its loop gain, is scaled
by golden section on its logarithm over 0.25 to 4 until its response best fits the difference (least squares), and
the model's -3 dB bandwidth is logged at that scale and at 1, since a 20% gain error shows as only about 8% of the
step. Lock is `quefrac.measure.lock_decision` over the last 0.5 us, and the static phase error
`settled_phase_error` over the same window, which fails the bench while the R1 C1 tail is 5 ps or more.

## Failures met

| failure | cause | fix |
|---|---|---|
| The behavioural 2/3 prescaler divided by 4 | Flip-flops built from XSPICE gates misbehaved on the analog clock's bridge | The stand-ins are gone; the settling run's divider is a phase table on the fitted ring, with no digital bridge |
| The ring never oscillated in a run started with `uic` from zero | The bias block takes 0.15 to 0.7 us to start, so the ring had no current in the first 60 ns | Decks start from the operating point with one ring stage kicked by `.ic`; vctrl and C1 are preset by `.ic` |
| The preset search picked band 29 and extrapolated vctrl to 0.72 V | A neighbour step moved up a band whenever the upper probe point was short of the target | Successive approximation at mid-window, then two secant steps on vctrl in the chosen band (within 0.01 MHz) |
| A 300 ps phase-error tail after the step, with the transistor ring only | Off band capacitors have floating bottom plates, so the ring runs 1 to 2% slow for its first 40 ns, and the slow zero takes over 1 us to absorb it | The bottom plates are given a level when off (ring cell) |
| One ring run per band at six levels took 29 CPU s a band, 31 minutes for 64 bands | Each level needs about 10 ns to settle, and every run pays the ring's start-up | Eight bands a transient, serpentine order, three levels, windows sized from the bands already measured: 650 CPU s for 64 bands at tt |
| "Timestep too small" on a band transient where vctrl stepped down | An ideal source stepped straight onto the follower's gate | 100 ohm between the source and vctrl, 1 kohm on the band bits |
| The preset deck's operating point failed ("singular matrix") | The top's wire capacitors were copied onto up and dn, which that deck ties to the rails, so they hung on nets of their own | Wire loads only on nets the deck drives |
| `loop` and `fracloop` at tt stopped at signoff's 40 minutes with their transients unfinished (run `loop_tt2` and the first `fracloop_tt`) | The transient now takes over 34 CPU minutes at 1 GHz (28 for 2.1 us with the five-bit ring), against 17 in the first loop: a pump with twice the amplifiers and a preset driver, 2.2 us from the model's tail, and a machine shared with other runs | `minutes = 60` for both at first; then the two-run form (below) |
| The transistor step response rose to 1.13 ns after a 0.3 ns step and the model differed by 303% (`loop` at tt, 5-bit ring) | The PFD's operating point holds dn high, so the pump pulled vctrl from 0.945 to 0.69 V in the 12 ns before the first reference edge | An early reference pulse clears the PFD; C2 starts lower by the kick that pulse gives vctrl (22 to 24 mV at tt, measured by a 1.5 ns run), so vctrl sits at the preset after it |
| After that fix the transistor error still swings from +249 ps to -598 ps in the first 80 ns, and the model differs by 242% of the step at 60 ns (run `loop_tt3`; 104% at fast in CI) | With the merged pump and ring the PFD's operating point had dn low, so the clearing pulse set up instead, and up stayed on until the first div edge: C1 ended 7.7 mV high. The ring also runs about 3% off for its first 50 ns while its bias settles | The reference follows div through a pre-roll (100 ns on transistors), so the ring settles with no phase error; a 30 ns run measures what the start leaves on vctrl and C1, and the runs start that much lower; no clearing pulse. The model is compared with the settling run |
| The loop at the pump bench's worst sample (fast, seed 9) stopped before its settling run: vctrl 2.5 mV above the preset at the switch (run `lwp9`, 561cac9); at slow seed 12 vctrl was 4.5 mV above and C1 2.5 mV below | Under mismatch the held PFD's pulses move the filter through the pre-roll, and the offsets that a 30 ns kick run measured did not place it (a second start run with the residue added moved vctrl further out, run `lwp12`) | vctrl held at the preset by an ideal switch until the switch, the kick run dropped: at tt the bench gives the same static phase error and power and 9.06% against 9.15% model error (run `hold_tt`, schematic, nominal, 50 ps settling steps) |
| The settling run's static phase error was 17.7 ps above the whole transistor loop's at tt (-42.15 against -24.43 ps) | 13.4 ps of it is the settling run's 50 ps step: the fitted div has no breakpoints, so its edge got two or three time points | Settling steps of 20 ps: -28.74 ps, and -29.18 at 10 ps (hand reruns of that run's deck, `build/work/gap2/st`); about 200 CPU s more a corner |
| `loop` at slow failed in CI ("tail of 7.8 ps at 2.007 us") after 2528 CPU s | The run's length came from the model's tail (1.94 us), but the transistor loop's R1 C1 tail ran longer: the error still moved from -13.8 to -15.9 ps over the last 0.5 us | The two-run form: the settling run costs about a tenth as much, so it runs twice the model's tail plus the lock window (4.5 us at slow) |
| The fitted deck's operating point failed ("Timestep too small", node voltages near 1e20) | The excess-phase node had only its 1e15 ohm leak at DC, and the ring's current flowed into it | `.ic` holds that node at zero for the operating point |
| The mc slip of the prescaler failed no model row: the model bench stopped with no search margin (CI run of c08da38) | The `divider` deck tried only the top frequencies and raised an error when both counted wrong, and an error is not a figure | The deck now looks for the divider's reach down to 200 MHz, and with none prints the bound 200 MHz less the highest trial: -1339 MHz on a patched copy at tt |
| CI of 87933e8 ran past its 7200 s: quefrac's spec check took 4268 s and the faults, which rerun this bench at three corners for each of two faults, were still running | The model bench took 2259 CPU s at fast (bands 1854 s), 900 at tt: ring edges at fast need about four Newton iterations a time point, and the extracted prescaler, its CML-to-CMOS stage and the buffer on op/on took 1.5 times the CPU of capacitors (a 60 ns piece of `bands_23` at fast: 43.7 s against 27.8 s) | The ring decks carry 8 fF a side in their place, as the tuning bench does: the first level of every band moved by 0.02% or less at fast, and the bench took 581, 521 and 654 CPU s at tt, slow and fast (CI run of df80852). Ring runs are read back from `build/ring/` where unchanged, so a fault copy's model bench took 85 to 213 CPU s. Shorter settling (5 ns after a vctrl step) was tried and dropped: it read the last level of a descending band up to 0.32% high |

## Results

Schematic, estimated wire loads, tt (1.8 V, 27 C). Run `model_tt` simulated the cells of the six-bit ring's first
commit and the pump before its last two commits. It took 789 CPU s of ngspice (650 s of it the band curves) and 8 s
of logic.

| figure | value | limit | run |
|---|---|---|---|
| bandwidth at N = 5 (lowest, highest) | 0.61 MHz (band 27, local Kvco 49 MHz/V at 1.3 V) to 2.95 MHz | 2 to 5 MHz | `model` at tt (run `model_tt`), model |
| bandwidth at N = 10 | 1.52 MHz (band 54, 156 MHz/V) to 5.00 MHz (band 59, 493 MHz/V at 0.5 V) | 2 to 5 MHz | `model` at tt (run `model_tt`), model |
| peaking at N = 5, N = 10 | 3.02 dB, 1.35 dB | 1.5 dB | `model` at tt (run `model_tt`), model |
| bandwidth and peaking at 5 + 31/63, 5 + 32/63 | 0.65 to 2.89 MHz, 2.84 dB; 0.74 to 3.51 MHz, 2.53 dB | | `model` at tt (run `model_tt`), model |
| fractional spur at F/M = 1/2 (worst of N = 5 to 9) | -34.2 dBc | -25 dBc (stretch) | `model` at tt (run `model_tt`), model |
| cold start, slowest of 500 to 1000 MHz | 13.8 us; 16.45 us at tt, slow and fast once the nearest-band counts were 256 cycles (runs `model_tt`, `model_slow`, `model_fast2`, on the cells of the commit that made them 256) | 20 us | `model` at tt (run `model_tt`), model and logic |
| search margin | 506 MHz (highest trial 1064 MHz, divider right at 1570 MHz) | 0 | `model` at tt (run `model_tt`), model and logic |
| pump unit current | 3.287 uA, every code within 0.1% of (code + 3) x Iu | | `model` at tt (run `model_tt`), schematic |
| reset delay, `del` 0 to 3 | 244, 280, 384, 577 ps | | `model` at tt (run `model_tt`), schematic |
| preset settling to 10 mV (lo, mid, hi) | 207, 152, 188 ns | 1 us | `model` at tt (run `model_tt`), schematic |
| filter | R1 14.00 kOhm, C1 39.98 pF, C2 0.805 pF | | `model` at tt (run `model_tt`), schematic |
| drift, worst serving band | -209 ppm/K (band 59) | | `model` at tt (run `model_tt`), schematic |

Clean-clone CI run of 01eea9a (held start, settling run at 20 ps steps), schematic, extracted prescaler, nominal
devices:

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| preset band, vctrl | 45, 0.9370 V | 56, 0.8789 V | 31, 0.9460 V | |
| lock window, settling run | 490 ring edges against 490, 0.1 ps p-p | 490 against 490, 0.0 ps | 490 against 490, 0.1 ps | 100 ps p-p |
| first ten cycles on transistors | 100 output edges against 100, no slip, 9 corrections | 100, no slip, 11 | 100, no slip, 6 | |
| static phase error | 28.74 ps | 23.62 ps | 26.86 ps | 80 ps |
| power at 1 GHz, analog blocks | 4.933 mW | | | 6 mW at tt |
| model against the transistors' difference | 9.06% | 9.02% | 10.65% | 20% |
| model bandwidth at its own gain; at the fitted gain | 2.85 MHz; 3.07 MHz (1.072) | 2.01; 2.12 MHz (1.052) | 3.88; 4.38 MHz (1.119) | |
| bench CPU (settling, step, no-step runs) | 677 s (296, 139, 127) | 708 s (370, 116, 118) | 619 s (229, 145, 133) | |

Loop runs of commit d43c2cb, schematic with estimated wire loads, nominal devices, each with its own preset search
(`signoff sim ... loop --corner C`, runs `build/work/loop-tt`, `loop-slow`, `loop-fast`): band 45 at 0.9339 V (tt),
56 at 0.8883 V (slow), 30 at 0.9839 V (fast).

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lock window, settling run | 490 ring edges against 490, 0.0 ps p-p | 490 against 490, 0.0 ps | 490 against 490, 0.0 ps | 100 ps p-p | settling |
| first ten cycles on transistors | 100 output edges against 100, no slip, 11 corrections of the right sign | 100, no slip, 11 | 100, no slip, 6 | | step |
| static phase error | 36.19 ps | 25.56 ps | 23.13 ps | 80 ps | settling |
| power at 1 GHz, analog blocks | 4.431 mW | 3.67 mW | 5.339 mW | 6 mW at tt | step, first ten cycles |
| model against the transistors' difference, 0.3 ns step | 8.3% (at 30 ns) | 7.6% (40 ns) | 9.0% (70 ns) | 20% | model, step and no-step |
| transistors' difference and model at 30, 60, 100, 300 ns (ps) | 235 and 210, 127 and 124, 31 and 52, -27 and -28 | 263 and 241, 189 and 172, 94 and 101, -8 and -21 | 181 and 171, 54 and 77, -1 and 12, -27 and -26 | | model, step and no-step |
| model bandwidth at its own loop gain; at the gain fitted to the difference | 2.84 MHz; 2.93 MHz (scale 1.028) | 2.03 MHz; 2.11 MHz (1.037) | 3.92 MHz; 4.23 MHz (1.073) | | model |
| rms misfit of the model to the difference, at gain 1 and fitted | 12.0 ps, 11.8 ps | 14.4 ps, 14.0 ps | 10.7 ps, 9.5 ps | | model |
| model against the settling run (logged only) | 6.1% (70 ns) | 9.3% (120 ns) | 11.0% (50 ns) | | model and settling |
| CPU of the settling, step and no-step runs | 495, 399, 375 s | 597, 366, 349 s | 363, 437, 428 s | | |
| bench with the preset search, CPU | 1628 s | 1686 s | 1627 s | | |

The step run's first ten cycles give the same power as the ten-cycle run of the clean-clone CI run of 26ac174
(4.431, 3.67 and 5.339 mW) and the same phase errors to 0.1 ps at tt: the same circuit from the same state. The
fitted gain moves the bandwidth by 3 to 8%, and the misfit hardly falls with it, so what is left is not a loop gain
error: the transistors trail the model over the first 30 to 60 ns (model notes, Against the transistor loop).

Earlier runs, before the transistor step and no-step runs, schematic with estimated wire loads, each at its corner's
preset band and vctrl from the then last CI run's preset search (`--band`, `--vctrl`): runs `loop_tt` (band 55, 0.9639 V),
`loop_slow` (band 60, 1.0281 V), `loop_fast` (band 43, 1.0033 V) and `fracloop_tt` (band 32, 0.9416 V).

| figure | tt | slow | fast | limit | run |
|---|---|---|---|---|---|
| lock window, settling run | 490 ring edges against 490, 0.0 ps p-p | 490 against 490, 0.1 ps | 490 against 490, 0.0 ps | 100 ps p-p | settling |
| ten cycles on transistors | 100 output edges against 100, no slip, 10 corrections of the right sign | 100, no slip, 11 | 100, no slip, 10 | | ten cycles |
| static phase error | 36.6 ps | 29.1 ps | 23.1 ps | 80 ps | settling |
| power at 1 GHz, analog blocks | 5.52 mW | 4.37 mW | 7.54 mW | 6 mW at tt | ten cycles |
| model against the settling run, 0.3 ns step | 5.4% (at 80 ns) | 9.3% (110 ns) | 9.4% (60 ns) | 20% | model and settling |
| settling run length, CPU | 3.7 us, 410 s | 4.5 us, 519 s | 3.1 us, 360 s | | settling |
| ten cycles, CPU | 257 s | 239 s | 280 s | | ten cycles |
| bench without the preset search, CPU | 963 s | 1037 s | 935 s | | |

At 533.33 MHz (tt): the settling run counted 262 ring edges against 261.3 over the last 0.5 us, no slip, drift
-23.8 ps, 1268 ps peak to peak (limit 2250 ps); the ten transistor cycles 53 output edges against 53.3, no slip, 3
overflows in 9 reference cycles and 11 corrections of the right sign. The bench took 782 CPU s without the preset
search.

The whole transistor loop before the two-run form, in the CI run on a clean clone started at 16:05 (2.2 to 2.5 us):
static phase error 17.1 ps at tt and 24.5 ps at fast, power 5.51 and 7.52 mW, model against transistors 242% and
104%; at slow the run failed its settling check after 2528 CPU s of transient.

### Static phase error: the settling run against the whole transistor loop

The settling run's static phase error at tt (36.6 ps) was 19.5 ps above the whole transistor loop's (17.1 ps), and
within 1.4 ps of it at fast. Both figures came from the first ring (before the second ring and the vctrl monitor):
the whole loop from the CI run at 16:05 (`loop_tt3`), the settling run from the runs of the earlier table. On the
present cells the settling run gives -36.19 ps at tt (signed: div early), in run `loop-tt` and in the clean-clone CI
run of 26ac174. Each candidate cause was measured by a small run at tt on the present cells (hand decks in
`build/work/gap`, schematic, nominal devices):

| candidate | small run | effect on the static error |
|---|---|---|
| the ring's load on vctrl: gate, leakage, kickback | ring with its loads at the lock band, vctrl held by a source at the lock point, mean current over 30 to 60 ns (`ringload_*`) | +0.32 pA at tt, -0.07 pA at slow, +0.03 pA at fast (0.5 nA peak); 19.5 ps at 33 uA needs 64 nA on average, so under 0.01 ps |
| the start's transient in the whole-loop run (C1 ended 7.7 mV high in `loop_tt3`) | the model, this bench's tt figures, started in lock with C1 7.7 mV high | -4.1 ps mean over 1.7 to 2.2 us with 4.3 ps of drift there; `loop_tt3`'s window drifted -0.1 ps, so at most about 4 ps |
| div's edge: the fitted `tanh` from an ideal source against the counter's flop | bias, PFD, pump and filter, vctrl and C1 held at the lock point, the reference set 30 ps apart from -30 to +90 ps over div in turn, 200 ns to settle, then the charge per period against the offset (`edge_tt_fit`, `edge_tt_chain`; the chain clocked at 1 GHz as in the divider deck) | zero net charge with div 22.9 ps early (fitted div) and 21.6 ps early (the chain's div), Icp 33.4 and 32.6 uA, residual 0.8 and 2.6 ps: the edge accounts for 1.3 ps |
| vctrl and C1 moving around the pump's pulses | the held deck against the closed fitted loop | -22.9 ps held, -36.2 ps in the settling run: 13.3 ps come from the filter's own motion, which both loops have; the ring's gate on vctrl (12 fF in the fitted cell) scales the jump of vctrl in each pulse |
| the present transistor loop | the step and no-step runs' charge per period against their error (`charge_balance`, logged by the bench) | zero at -8.3 ps (tt), -6.1 ps (slow), -18.3 ps (fast), but the per-period figures scatter by about 20 ps, the fitted Icp reads 7 to 12% above the pump deck's, and neither 300 ns run has settled (the no-step run ends at +43 ps at tt): not a measure of the static error |

The whole transistor loop on the present cells, run once by hand at tt on one core (`whole_tt`: the no-step run's
deck of `loop-tt` run on to 2.2 us after the first reference edge, 1839 CPU s), locked (490 output edges against 490,
no slip, 2.4 ps peak to peak over the last 0.5 us) with a static phase error of -16.22 ps over the last 0.5 us
(tail check passed, 1.7 ps of drift over the window), against the settling run's -36.19 ps. So the gap is still
there on the second ring: 20.0 ps. Its vctrl settled at 0.9376 V, 3.7 mV above the preset the ring alone gave.

The ring's load, the start's tail and div's edge together account for at most about 5 ps of the 20 ps. The rest is
the settling run's time step. On the cells of 9c4f068 (tt, schematic, nominal; hand decks in `build/work/gap2`, each
whole loop the no-step run's deck of run `prof_loop` run on to 2.2 us after the first reference edge, about 750 CPU s
each; the settling run's deck of the same run rerun at smaller steps):

| run | static phase error over the last 0.5 us |
|---|---|
| settling run, 50 ps steps (the bench until this change) | -42.15 ps |
| settling run, 20 ps steps | -28.74 ps |
| settling run, 10 ps steps | -29.18 ps |
| whole transistor loop (`w0`) | -24.43 ps (1.2 ps of drift over the window) |
| whole loop, ring, CML-to-CMOS stage and counter on a second bias cell (`w1`) | -24.45 ps |
| whole loop, the ring's vctrl input driven by a unity-gain source, 12 fF on vctrl in its place (`w2`) | -24.43 ps |
| both (`w3`) | -24.45 ps |

So 13.4 ps of the 17.7 ps came from the settling run's 50 ps steps: its div is `tanh` of the fitted phase in a B
source, which sets no breakpoints, so the PFD saw each div edge through two or three time points. The shared bias
and the ring's own input on vctrl move the figure by 0.02 ps. Of the 4.3 ps left, div's edge accounts for about 1.3 ps
(the held decks above; the fitted div rises in 96 ps from 20 to 80%, the chain's in 72 ps) and the start's tail for
at most about 4 ps; the whole loop's vctrl settled 2.8 mV above the settling run's (the fit's own frequency error),
whose effect on the pump's offset was not run. The bench now steps the settling run at 20 ps.

## The loop at a pump mismatch sample (outside CI)

`make loop-worst-pump` runs the loop bench (1 core, about 30 minutes) with `LOOP_MISMATCH_SEED` set: the loop decks
(kick, start, settling, step and no-step) take the corner's header with `MC_MM_SWITCH=1` and `.option seed=S`, as
signoff writes a sample's header; the block decks stay at nominal devices. `WORST_PUMP_SEED` and
`WORST_PUMP_CORNER` (2, fast) name the worst of the pump bench's 60 samples in the CI run of 4d63d45 (48.7 ps; 9,
fast, at dffab33, before the PFD's delay stage of 8e725e8 changed the draws ahead of the pump; until 63f0ffc 12,
slow); the runs below were made at the earlier seeds, and none at seed 2; `WORST_PUMP_OUT` is the run folder. The bench fails if the top does not instance the bias, PFD, pump and
filter first, in that order.

ngspice draws the mismatch as it expands the devices. The check read each device's evaluated parameters from
ngspice's expanded listing (`listing e`, no analysis): delvto of every MOS, the value of every MIM capacitor and the
sheet resistance of every resistor's model, 3389 devices and models under the bias, PFD, pump and filter, compared
device by device (hand decks in `build/work/mm`, slow, seed 12):

| deck | against | result |
|---|---|---|
| the pump bench's deck of that run, rerun | its recorded offset | 64.971 ps, the same |
| that deck with bias, PFD, pump and filter moved first, as the pump bench is being reordered | | 61.71 ps (other draws) |
| the loop's settling deck (fitted ring and divider) | the reordered pump deck | all 3389 the same |
| the loop's settling deck | the pump deck as run at 26ac174 | 230 differ |
| the loop's transistor deck (the start run's) | the reordered pump deck | 294 differ (251 MOS, 6 capacitors, 37 resistor models) |
| the transistor deck with the ring's instance left out | the reordered pump deck | the same (MOS and capacitors compared) |

So the settling run, which gives the static phase error, draws the pump that a pump bench with those four blocks
first draws at the same seed; with the pump bench as it stands at 26ac174 it does not. The transistor runs (the first
ten cycles, power and the step comparison) draw other values for these blocks: the ring's instance anywhere in the
deck moves ngspice's draws. Making them match (for example, setting each device's drawn delvto and value from the
settling deck's listing with `alter` before the run) is not done.

Run `build/work/loop-worst-pump` (commit d2522e3's bench with this change's mismatch header, schematic, slow, seed 12, the
loop decks under mismatch, the block decks nominal):

| figure | seed 12 | nominal (`loop-slow`) |
|---|---|---|
| lock window, settling run | 490 ring edges against 490, 0.0 ps p-p | the same |
| first ten cycles on transistors | 101 output edges against 100, no slip, 7 corrections of the right sign | 100, no slip, 11 |
| static phase error, signed | +3.0 ps | -25.5 ps |
| power | 3.642 mW | 3.67 mW |
| model against the transistors' difference | 9.2% | 7.6% |
| bench CPU | 1698 s | 1686 s |

On the cells of a6c1108 (the pump with its replica of eight units and the bias with its emitter-tap core; the pump
bench's worst sample at slow is again seed 12, 56.3 ps at vdd - 0.5 V, run r8_slow of 63f0ffc) the target ran once
(run `build/loop-worst-pump` of /work/main at a6c1108, 1 core, niced beside CI): the settling run locked (490 ring
edges against 490, no slip, 0.0 ps peak to peak, preset band 56 at 0.8774 V), and its static phase error, read from
its settle.txt with the bench's own `measure.phase_errors` and `settled_phase_error` over the last 0.5 us, is
-1.47 ps. The transistor runs did not start: under mismatch the start left vctrl 4.5 mV above and C1 2.5 mV below the
preset at the switch, past the bench's 2 mV, so the bench stopped before printing its figures. No lock, power or
model figure of the transistor runs at that sample is recorded for these cells.

One attempt to start them (scratch, not adopted; run `build/work/lwp12` of /work/main at 509c47f, slow, seed 12): a
second start run with the first one's residue at the switch added to the start offsets. C1 came in (-2.5 to -0.1 mV)
but vctrl went further out (+4.5 to +8.8 mV against the preset). The kick run measures vctrl at 30 ns while it is
still 38 mV up and relaxing through R1 C2 (15 ns) from the first pulse, and with the held PFD's pulses under mismatch
vctrl at the switch does not follow its start level one for one, so a fixed start offset does not place it. Not
tried: starting from the settling run's state at a lock instant, or judging C1 alone at the switch (a weaker start
check).

With the pump of dffab33 the worst sample is fast, seed 9 (63.4 ps). The target there (run `build/work/lwp9` of
/work/main at 561cac9, schematic, fast, seed 9) stopped before the settling run: its start left vctrl 2.5 mV above
the preset at the switch (0.9488 against 0.9463 V, C1 on the preset), past the bench's 2 mV, so at that sample no
loop figure is recorded for the present cells.

With vctrl held at the preset until the switch (ec915f4) the target ran there (run `build/work/step_wp9` of
/work/main at ec915f4, schematic, fast, seed 9, the loop decks under mismatch, the block decks nominal, 780 CPU s):

| figure | fast, seed 9 |
|---|---|
| lock window, settling run | 490 ring edges against 490, no slip, 0.1 ps peak to peak (band 31, 0.9460 V) |
| first ten cycles on transistors | 100 output edges against 100, no slip, 11 corrections of the right sign |
| static phase error, signed | -38.44 ps (row 80 ps) |
| power | 5.86 mW |
| model against the transistors' difference | 20.85% at 70 ns, over the row's 20% |
| loop gain fitted to the difference | 1.273 times the model's: 5.06 MHz, against 3.88 MHz at the model's own gain |

The model here takes its pump, filter and ring from the block decks at nominal devices, while the transistor runs
hold the mismatch sample, so the 20.85% and the fitted gain measure that sample's own loop gain against the nominal
one: at this sample the loop bandwidth at fast reaches about 5.06 MHz, past the bandwidth rows' 5 MHz, which the
model bench, at nominal devices, does not see. This run is outside CI and judges no row.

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
