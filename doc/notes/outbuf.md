# outbuf design notes

Differential-to-single-ended clock output buffer: matched input inverters on inp and inn, a cross-coupled pair
between their outputs an and ap, then four inverting stages in all from inp to `out` (P/N 2.5, driver 5/13 um, all
L 0.15). The pair's pull-ups (2.2 um) are stronger than an input inverter's nfet (0.6 um). The ring's phases op and
on are both high for 8 to 16% of each period after each rising edge (the ring's level shifter pulls each of its
outputs up late, so op and on fall late), and through that overlap the pair holds its state; it flips when the phase
that rose first falls. Both output edges then follow the same kind of event, and the duty no longer carries the
phases' own. In the scratch run of 2.0 um below, an fell 63 ps after on fell and rose 71 ps after op fell; at
1.05 um it fell 107 ps after op rose.

Cell `cells/outbuf.spice`, bench `benches/buffer.sp`.

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| inp, inn | in | the ring's phases op and on, rail to rail |
| out | out | clk_out, in phase with inp, 100 fF load |

## Bench

| step | what runs | result |
|---|---|---|
| band search | bias, ring and buffer; six transients at vmid, bits by successive approximation from the top, 20 ps steps, frequency over rises 1 to 3 after 5 ns | the highest band at or under 1 GHz at vmid |
| vctrl | the band at vmid + (1 GHz - f) / 300 MHz/V, as a trial | a second point for the secant |
| last run | the band at the secant's vctrl for 1 GHz, 10 ps steps, 20 ns | duty of out and of op over ten periods from 8 ns, buffer power from its own supply; must sit within 1% of 1 GHz |

The ring drives the buffer through its own level shifter and output inverters, as in the top; op and on also carry
the prescaler's input inverter as 3 fF and the top's 6 fF of wiring. A sample is the whole deck, so the mismatch
falls on the ring (core and output stage), its bias and the buffer, and each sample finds its own band and vctrl.
Printed: `duty_pct` (row duty), `op_duty_pct` (the ring's phase at the buffer's input), `band`, `vctrl_v`,
`fout_mhz`, `power_mw`.

## Results

Schematic with estimated wire loads, `signoff sim signoff/quefrac.toml buffer --corner C -j 1` (20 mismatch samples,
runs `buf2_tt`, `buf2_slow`, `buf2_fast` in `build/work` of this branch) on the cells of 26ac174 with
`cells/outbuf.spice` and `benches/buffer.sp` of 499be6d. Nominal columns: `--samples 0`, runs `buf2_nom_tt`,
`buf2_nom_slow`, `buf2_nom_fast`.

| corner | band, vctrl, f (nominal) | op duty (%), nominal; 20 samples | duty (%), nominal | duty (%), 20 samples | sigma (%) | f over the samples (MHz) | power (mW), 20 samples | wall a sample (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 45, 0.922 V, 1000.5 MHz | 61.74; 59.82 to 62.51 | 50.04 | 48.10 to 51.55 | 0.98 | 999.6 to 1000.7 | 0.719 to 0.736 | 19 |
| slow | 56, 0.872 V, 999.8 MHz | 66.17; 64.34 to 66.95 | 49.90 | 48.15 to 51.97 | 1.09 | 997.0 to 1000.3 | 0.662 to 0.680 | 20 |
| fast | 30, 0.977 V, 1000.4 MHz | 58.19; 57.35 to 58.71 | 49.63 | 48.69 to 50.64 | 0.62 | 1000.3 to 1000.7 | 0.772 to 0.793 | 26 |

The wall times are folder times on the shared machine, one thread a run; fast is over the 20 s aimed at. The samples'
spread (sigma 0.6 to 1.1%) is about three times the 0.26 to 0.43% that ideal 50% pulses gave the previous buffer,
with the mismatch now on the ring and its output stage as well (the two causes were not separated); the worst
sample sits 1.0% inside the row at slow, and sigma is within the 1.5% budgeted for mismatch.

Limit: 47 to 53% at every corner, every sample; power plan 0.8 mW at 1 GHz.

## Failures met

| failure | cause | fix |
|---|---|---|
| Three inverting stages (input pair, one stage, driver): duty 49.0% tt, 48.0% fast, 50.1% slow, on ideal 50% pulses | each inverter's rising delay exceeds its falling one by 1% of the period at tt and 2% at fast, and with an odd count one stage's worth survives | four stages, so the stage errors cancel in pairs |
| At P/N 2 every stage still rose late | slower input edges, higher fan-out, keeper contention | P/N 2.5 (2.6 in the driver) |
| The first bench computed the measure threshold from `{vdd}` inside `.control`, where it is not substituted | | the threshold from the supply node after the run |
| On the ring's own phases (op 61.7% high at tt) the buffer gave 53.21% at tt, nominal, over the row | the pair's pull-ups (1.05 um) lost to the input nfets, so an fell on op's rise and rose on op's fall, and out kept a quarter of op's excess | pull-ups of 2.2 um: 50.27% at 2.0 um, 49.77% at 2.5 um, 49.44% at 3 um, 48.93% at 4 um (scratch runs of the last run, tt, band 45, 0.9202 V, 5 ps steps) |
| The first ring-driven deck took 45 s of ngspice a run | eight transients of 18 ns at 15 ps steps, and a last run of 28 ns at 5 ps | three periods a trial at 20 ps, one secant run, and a 20 ns last run at 10 ps |
| With vctrl from the 300 MHz/V guess alone, the last run sat at 990.6 to 998.3 MHz over slow's 20 samples, 0.06% inside the 1% bound (runs `buf_slow`; duty 48.15 to 51.96%) | the lock band's slope is about 200 MHz/V at slow | the guess only starts a secant, which one more trial finishes |
| Row duty missed in the CI run of a6c1108: 45.91 to 53.01% over the 60 samples (tt sample 13 45.91%, slow 13 46.55, tt 20 52.99, slow 20 53.01), where the runs of 499be6d gave 48.10 to 51.97 | the bias cell changed between them (its devices grouped with mult), so every sample draws other values on the ring and buffer; the samples that miss do so at every corner, and the ring's op duty spreads 58.2 to 63.7% (sigma 1.39%) at tt | not fixed. Twice the width in the buffer's first two stages (scratch run dutyx2 at tt, a6c1108 with the noise fix) gave 46.61 to 53.34% (sigma 1.69), no better, so the spread comes from the ring's output stage, not the buffer; the ring's level shifter and output inverters are the next place to look |
