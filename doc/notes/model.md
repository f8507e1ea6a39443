# Loop model

The loop model in `model/` is a sampled model of the whole loop, stepped once a reference period. It takes the
pump and filter as charge difference to voltage (Kozak and Friedman, "Design and simulation of fractional-N PLL
frequency synthesizers", section 2.2): in each reference period the PFD's up and down pulses put a net charge into
R1, C1 and C2, and the filter voltage follows from that charge. Where the paper steps a bilinear discretisation of
the filter at a fixed small time step, we update the filter exactly between PFD events, because the pump current is
constant in each interval. The ring, the divider and the preset driver are taken from the block benches through one
parameter file per corner.

## Equations

The filter has two states, vctrl on C2 and vc1 on C1, with R1 between them. With Ct = C1 + C2, the total charge
Q = C1 vc1 + C2 vctrl and the difference vd = vctrl - vc1 move independently under a constant net pump current i:

| quantity | over an interval of length t |
|---|---|
| Q | Q0 + i t |
| vd | vd_inf + (vd0 - vd_inf) exp(-t/tp), with vd_inf = i tp / C2 and tp = R1 C1 C2 / Ct |
| vctrl | (Q + C1 vd) / Ct |
| vc1 | (Q - C2 vd) / Ct |

So in every interval vctrl(t) = a + b t + c exp(-t/tau). The PFD is tri-state: the reference edge sets up, the
divider edge sets down, and both clear one reset delay after both are set. The pump sources Icp = pump_a[code] on up
and sinks it on down, so the net current is +Icp, -Icp or zero, and the reset delay, where both are on, cancels. An
edge that arrives while the reset is pending is lost, as in the flip-flops.

The ring runs at f = band_hz(band, vctrl) x ring_scale x (1 + drift_per_k x temperature_k), linear between the
points of `vctrl_v` and beyond its ends. Within an interval the band curve is taken as the straight line through its
values at the interval's two ends, so the ring's phase over the interval is closed form:

    cycles(t) = f0 t + K (b t^2 / 2 - c (tau expm1(-t/tau) + t))

A divider edge comes when the count since the last edge reaches n + ovf, found by Newton's method on cycles(t).
Above divider_fmax_hz the divider drops every input pulse that comes within 1/fmax of the last one counted, so it
counts one in every ceil(f / fmax) cycles and reads slow.

While `preset` is high the pump is off and the driver pulls vctrl and vc1 toward the psel level (00 and 11 vmid,
01 vlo, 10 vhi) as first-order settling. Its time constant meets the measured time to 10 mV from the farther supply
rail: tau = preset_settle_s / ln(max(level, vdd - level) / 10 mV). `pump=False` turns the pump off alone.

The ring's fixed-current line is a state `line` from 0 (off, as at power-up) to 1 (settled). It relaxes toward 1
with `line_tau_s[0]` while `fast` is high and `line_tau_s[1]` while it is low, and the ring runs at
f x (1 - line_share (1 - line)), the line taken at its mean over each interval; an interval is at most half the
line's time constant. The model bench measures both time constants and the share on the ring; a parameter file with
no line figures (an empty list and share 0) runs with the line settled.

## Divider modulus and ovf

The counter loads n + ovf at the edge that opens a divider period. The accumulator moves ovf on the falling
reference edge, so a period opened from half a reference period before t_ref onward takes the ovf that `step(t_ref,
controls)` passes. In lock the divider edge sits at the reference edge, and every period then takes the ovf of its
own reference period. A period opened late in a step and still running at the next step's reference edge takes the
next step's ovf. One that ends before that keeps the older ovf, which is the modulus used twice that the logic can
show during acquisition.

## API

| call | returns |
|---|---|
| `Params.from_json(path)`, `p.to_json(path)` | parameter file, checked on reading (`ParamsError` names the file and the field) |
| `Params.one_band(...)` | figures for a step response or the open loop alone: one band curve, no drift, no preset figures, a divider that never drops a pulse, the line settled |
| `p.vmid` | preset_v mid, or vdd/2 in a file whose preset tables are both empty |
| `p.frequency(band, vctrl)`, `p.kvco(band, vctrl)` | band curve and its local slope (grid segment holding vctrl) |
| `p.vctrl_for(band, hz)` | vctrl inside the window where the band gives hz, or None |
| `Loop(p, vctrl=None)` | state: vctrl and vc1 at vctrl (default vmid), ring phase 0 |
| `loop.step(t_ref, controls)` | divider edges in [t_ref, t_ref + 1/fref) |
| `loop.start_in_lock(t_ref, controls)` | state as if a divider edge had just come at t_ref |
| `loop.vctrl`, `loop.vc1`, `loop.frequency`, `loop.max_ring_hz`, `loop.ring_cycles` | present state |
| `loop.temperature_k`, `loop.ring_scale` | offset from the corner's temperature, factor on every band |
| `Accumulator(f, m).step()` | ovf of the next reference cycle, as `rtl/accumulator.sv` |
| `step_response(p, band, vctrl, n, f, m, code, delay, phase_step_s, cycles)` | reference edge times and t_div - t_ref |
| `closed_loop(p, ratio, code, kvco_hz_per_v, delay=1)` | -3 dB bandwidth (Hz) and peaking (dB) |
| `continuous_loop(p, ratio, code, kvco_hz_per_v)` | the same for the continuous-time loop |
| `frac_spur_dbc(p, band, n, f, m, code, delay=1)` | largest fractional spur (dBc) |
| `pattern_jitter_s(p, band, n, f, m, code, delay=1)` | peak-to-peak output phase deviation in lock (s) |
| `python3 -m model PARAMS --kvco K [K ...]` | the figures below for one parameter file |

A file for a step response alone may hold one band, both preset tables empty and an infinite divider_fmax_hz (a
divider that never drops a pulse). A loop that then raises `preset` fails with `ParamsError`.

`step_response` scales the ring so that it runs on target at vctrl in that band and starts the loop in lock there.
Time zero is the first reference edge after the reference moves phase_step_s earlier, so the first error is
+phase_step_s and a positive error means the divider edge is late. A fractional ratio runs whole accumulator
patterns, at least 400 reference cycles, before the move, so the accumulator's residue is zero at the move, as after
a reset. `Loop.step` took 40 to 80 us a call on this machine in preset, acquisition and lock runs of 1000 to 5000
calls.

`closed_loop` works on the sampled loop. The net charge Icp e_k is an impulse at each reference edge. The vctrl
response to a unit charge is (1 + (tz - tp)/tp exp(-t/tp)) / Ct with tz = R1 C1, and the ring and divider turn it
into a divider-edge shift of Kvco / (ratio fref Ct) (t + (tz - tp)(1 - exp(-t/tp))). Sampled at the reference edges
this gives

    L(z) = g (T z^-1 / (1 - z^-1)^2 + (tz - tp)(1 - a) z^-1 / ((1 - z^-1)(1 - a z^-1))),  a = exp(-T/tp)

with g = Icp Kvco / (ratio fref Ct). The closed-loop phase transfer L / (1 + L) is evaluated on the unit circle up to
fref/2. A loop with a closed-loop pole on or outside the unit circle raises `ModelError`, as does one with no -3 dB
point below fref/2. The reset delay does not enter, since it cancels in the net charge. `continuous_loop` gives the
same figures for the continuous-time loop Icp Kvco Z(s) / (ratio s), for comparison.

`frac_spur_dbc` runs the time-domain loop with the first-order accumulator in lock at the vctrl where the band gives
the target, for 3000 reference cycles, then samples the output phase (ring cycles less target x time) 16 times a
reference period over a whole number of accumulator patterns of at least 2048 periods. After the mean and the
straight-line trend are removed, each tone at k fref / M that is not a multiple of fref gives a peak deviation beta
(rad), and its sideband is 20 log10(beta / 2) dBc, the small-modulation value. The largest is returned. At F/M = 1/2
the figure moves by under 0.01 dB from 16 to 64 samples a period or to twice the record. `pattern_jitter_s` takes
the peak-to-peak of the same settled output phase, in seconds at the output.

## Results

Model, on `tests/cases/model_plan.json` (the plan's loop figures typed in, not bench data), from
`python3 -m model tests/cases/model_plan.json --kvco 240e6 300e6 420e6`. The pump code is round(ratio) - 3.

| ratio | code | Kvco 240 MHz/V | Kvco 300 MHz/V | Kvco 420 MHz/V |
|---|---|---|---|---|
| 5 | 2 | 2.34 MHz, 1.00 dB | 2.96 MHz, 0.84 dB | 4.30 MHz, 0.66 dB |
| 10 | 7 | 2.34 MHz, 1.00 dB | 2.96 MHz, 0.84 dB | 4.30 MHz, 0.66 dB |
| 5 + 31/63 | 2 | 2.13 MHz, 1.07 dB | 2.68 MHz, 0.91 dB | 3.87 MHz, 0.70 dB |
| 5 + 32/63 | 3 | 2.56 MHz, 0.94 dB | 3.25 MHz, 0.79 dB | 4.74 MHz, 0.62 dB |
| 5 + 62/63 | 3 | 2.35 MHz, 1.00 dB | 2.97 MHz, 0.84 dB | 4.31 MHz, 0.66 dB |
| 9 + 62/63 | 7 | 2.34 MHz, 1.00 dB | 2.96 MHz, 0.84 dB | 4.31 MHz, 0.66 dB |

The continuous-time loop on the same figures (same run) gives 2.92 MHz and 0.84 dB at 300 MHz/V and 2.32 to
4.20 MHz over 240 to 420 MHz/V, so sampling at 100 MHz adds 1 to 2.5% of bandwidth and under 0.01 dB of peaking
here.

The fractional spur and pattern jitter below come from the same run, in the band nearest mid-window (every band
curve of the file has 300 MHz/V). At 5 + 1/2 the spur is -35.3 dBc, against a hand estimate of -35.5 dBc from the
alternating charge (divider edges a quarter ring period late, then early). Where the tone lies inside the loop
(k fref / M of a few MHz) the output phase deviates by a large part of a period, and the small-modulation figure in
dBc no longer holds (marked n/a).

| ratio | code | fractional spur | pattern jitter, peak to peak | output periods |
|---|---|---|---|---|
| 5 + 1/2 | 3 | -35.3 dBc | 23.0 ps | 0.013 |
| 5 + 1/3 | 2 | -31.8 dBc | 36.6 ps | 0.020 |
| 6 + 2/3 | 4 | -31.4 dBc | 31.1 ps | 0.021 |
| 5 + 1/63 | 2 | n/a | 1499 ps | 0.75 |
| 5 + 31/63 | 2 | n/a | 673 ps | 0.37 |
| 9 + 62/63 | 7 | n/a | 755 ps | 0.75 |

## Against the transistor loop

The loop bench compares `step_response` with the transistor loop's own step response, the difference of two 300 ns
runs from one start with and without the 0.3 ns step (loop notes, The loop runs). Runs `build/work/loop-tt`,
`loop-slow` and `loop-fast` of commit d43c2cb, schematic, nominal devices:

| corner | largest difference | transistors and model at 30 ns | bandwidth at gain 1 | gain fitted to the transistors, bandwidth |
|---|---|---|---|---|
| tt | 8.3% of the step (at 30 ns) | 235, 210 ps | 2.84 MHz | 1.028, 2.93 MHz |
| slow | 7.6% (40 ns) | 263, 241 ps | 2.03 MHz | 1.037, 2.11 MHz |
| fast | 9.0% (70 ns) | 181, 171 ps | 3.92 MHz | 1.073, 4.23 MHz |

The model stays inside 20% at every corner, so nothing in it was changed. The fitted loop gain is within 8% of the
model's, and the rms misfit falls by under 1.2 ps with it (12.0 to 11.8 ps at tt), so the rest is not gain: at every
corner the transistors trail the model in the first 30 to 60 ns by 10 to 25 ps. The model's ring answers vctrl at
once, while the ring's tuning line settles a step with a time constant of about 3 ns (loop notes, Block decks of the
model bench); that lag is the likely cause and was not tried in the model.

## Left out

It is a sampled model of the loop's large-signal behaviour with noiseless blocks. Ring phase noise, device noise of
the pump, filter and divider, and the reference's own jitter are not in it. The pump's up and down currents are
equal, and its current does not fall near the rails (vctrl and vc1 are only clipped to 0 and vdd), so static phase
error and pump mismatch come from the pump bench. The PFD has no minimum pulse width and no `wide` flag (the logic
bench takes `wide` from the edges). The ring responds to vctrl at once, with no delay of its own V-I stage, and its
band curve is straight between grid points. The preset driver is first order with no slewing. The divider's failure
above fmax is modelled as dropped pulses only.

## Tests

`tests/test_model.py` runs under `make test`. Each test holds a known answer:

| test | known answer |
|---|---|
| parameter file | round trip; a missing file and each kind of garbled file fail with the file and field named |
| band curve | values and slopes of a bent curve, vctrl for a frequency, a band out of range fails |
| accumulator | exact pattern for 2/5; F overflows in every M for M of 1 to 63 |
| divider | n ring cycles a period; one pulse in 2 or 3 counted above fmax |
| fractional lock | 5 + 1/2 runs at 550 MHz within 1 ppm, edges alternate a quarter ring period late and early |
| preset | 10 mV from the level in the measured time from the farther rail, each psel; vc1 follows |
| pump off | vctrl holds with preset high or pump=False |
| acquisition | 0.15 V off, the loop pulls vctrl to the lock point within 2 mV |
| step response | the linear sampled loop written separately (within 2% of the step, both signs); the same loop by forward Euler on a 0.25 ps grid (within 0.3 ps over 11 edges of a 300 ps step; 0.04 ps on a 0.1 ps grid); sign, undershoot, final value |
| closed loop | textbook second-order loop (bandwidth within 3%, peaking within 0.1 dB; continuous-time form within 0.1%); the plan's 2.9 MHz and 0.84 dB; an unstable loop fails |
| fractional spur, pattern jitter | hand estimate from the alternating charge at 5 + 1/2 (within 0.5 dB and 5%); no spur at F = 0 |

Swapping the pump's sign, doubling its current in the loop or in `closed_loop`, dropping the /2 of the spur, doubling
the preset time constant, removing the pulse dropping, or moving the accumulator's compare from >= to > each failed
between 1 and 8 tests when tried on a copy.

## Failures

| # | failure | cause | fix |
|---|---|---|---|
| 1 | The 5 + 1/2 loop locked at 500 MHz, ratio 5 | ovf was taken at the edge that closes a period. In lock the edges sit on the step boundary, so every other step closed no period and its ovf was never used | The counter loads ovf at the edge that opens a period, with the ovf visible from the falling reference edge before it, as the counter and accumulator do |
| 2 | `step_response` stopped at the move with "reference edge before the loop's time" | The period ending at the move is shorter than 1/fref, but `step` runs a whole period | `step_response` advances each period to the next reference edge |
| 3 | Divider edges went missing at 20 ns spacings where 10 ns was expected, a few times in 60 steps | A reference edge 1e-23 s after the loop's time (rounding of k T) advanced a gap whose edges were thrown away | Reference edges within 1 fs of the loop's time are taken as on time, and edges of a real gap are returned first |
| 4 | The spur test's hand estimate was 6 dB above the model | The estimate took the divider edge as half a ring period off; the pattern is a quarter ring period late and early about zero mean | Estimate corrected; the model's edges show +-466 ps at 550 MHz (a quarter period is 455 ps, plus the charge that acts during the pulse) |
| 5 | The second-order test at fref = 100 MHz gave 2.70 MHz against a closed form of 2.49 MHz (zeta 1.39, C2 near zero) | With C2 near zero R1 turns each charge into an instant phase kick, and a loop at fref/40 is not far enough below fref for the continuous-time form | The closed-form test runs at fref = 1 GHz, where each loop is under fref/100; the plan's loop with its 1 pF C2 agrees within 1.5% at 100 MHz |
