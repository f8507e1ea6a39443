# outbuf design notes

Differential-to-single-ended clock output buffer: matched input inverters on inp and inn, a cross-coupled pair
between their outputs an and ap, then four inverting stages in all from inp to `out` (P/N 2.5, driver 5/13 um, all
L 0.15). The pair's pull-ups (4.4 um) are stronger than an input inverter's nfet (1.2 um). The ring's phases op and
on are both high for a part of each period after each rising edge (the ring's level shifter raises one node only
after the other has fallen, so op and on fall late), and through that overlap the pair holds its state; it flips
when the phase that rose first falls. Both output edges then follow the same kind of event, and the duty no longer
carries the phases' own. The input stage, the pair and the second stage are twice the size they had at 8521712:
at that size the buffer's share of the spread is sigma 0.31% at tt (0.43 before), and the nominal duty holds within
0.3% over the corners.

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
`fout_mhz`, `power_mw`. The draws follow the order of the devices in the deck, so a change to any cell deals every
sample new values: a sample number names a draw of one netlist only.

## Results

Final design (the output section's latch fed by its own inverters off lx and ly), schematic with estimated wire
loads, `signoff sim signoff/quefrac.toml buffer --corner C -j 2`, 20 mismatch samples, runs `d3_tt`, `d3_slow`,
`d3_fast` in `build/work` of /work/main on the cells of this change; no nominal run was made on it:

| corner | op duty (%), 20 samples | duty (%), 20 samples | sigma (%) | f over the samples (MHz) | buffer power (mW) |
|---|---|---|---|---|---|
| tt | 57.56 to 60.19 | 48.98 to 51.29 | 0.71 | 1000.3 to 1000.6 | 0.880 to 0.890 |
| slow | 60.09 to 62.75 | 48.83 to 51.10 | 0.68 | 999.5 to 1000.1 | 0.804 to 0.815 |
| fast | 57.02 to 58.46 | 48.85 to 50.57 | 0.45 | 1000.4 to 1000.6 | 0.968 to 0.982 |

Every sample is within 48 to 52%. The tuning bench at fast on these cells (run `d3_tun_fast`, schematic, nominal) met
range, overlap and band margin: top band 1986.3 MHz at 1.71 V and 2252.3 MHz at 1.89 V, band margin 15.8 and
104.7 mV; tuning at tt and slow was not run outside CI.

The same bench on the cells of 0dd24c4 (latch on op and on), runs `f5_tt`, `f5_slow`, `f5_fast` in `build/work` of
branch duty2; nominal columns `--samples 0`, runs `f5nom_*`; at fast with `--at vdd=1.71` (run `f5nom_fast171`) the
nominal duty is 49.84%. Added power: hand reruns of the nominal decks with the cells of 8521712 in place at the same
band and vctrl.

| corner | band, vctrl, f (nominal) | op duty (%), nominal; 20 samples | duty (%), nominal | duty (%), 20 samples | sigma (%) | f over the samples (MHz) | buffer power (mW), 20 samples | added power, nominal (mW): ring supply + buffer |
|---|---|---|---|---|---|---|---|---|
| tt | 45, 0.926 V, 1000.5 MHz | 57.51; 55.81 to 58.45 | 50.24 | 48.36 to 51.17 | 0.73 | 1000.3 to 1000.6 | 0.855 to 0.869 | 0.195 + 0.133 = 0.328 |
| slow | 56, 0.863 V, 999.8 MHz | 59.48; 58.33 to 60.78 | 50.03 | 48.12 to 50.86 | 0.63 | 999.6 to 1000.1 | 0.786 to 0.799 | 0.184 + 0.121 = 0.305 |
| fast | 30, 0.980 V, 1000.5 MHz | 56.30; 55.57 to 57.00 | 49.82 | 48.70 to 50.32 | 0.37 | 1000.3 to 1000.7 | 0.942 to 0.956 | 0.232 + 0.165 = 0.397 |

Every sample is within 48 to 52% and every nominal within 0.3% of 50%.

Level shifter checks, hand runs of the nominal decks of 0dd24c4 (schematic, nominal, band and vctrl set by hand): at
fast, 1.71 V, vlo, op and on run rail to rail in bands 0, 24 and 63 (vp 1.11, 1.20 and 1.30 V: the lowest vp met was
1.11 V, not 0.9 V); at slow, 1.71 V, band 63, vhi (1304.5 MHz) and at fast, 1.89 V, band 60, vhi (2114.9 MHz) the
periods hold within 0.1 ps. At fast, 1.89 V, band 63, vhi (2.25 GHz) op dropped pulses (periods 442.7 to 889.9 ps),
where the cell of 8521712 followed; the tuning bench at fast on bf8d88d (run `tun_fast` of branch duty2) failed on it
at 1.71 V, band 63, vhi (1.99 GHz). The final design's latch inputs fix it (failure table).

Open: the output section and buffer add about 0.33 mW at tt to the cells of 8521712 (0.328 mW measured at 0dd24c4;
the latch's own inverters of the final design were not measured apart). The buffer's own 0.88 mW at tt is over its
plan of 0.8 mW. The ring's frequency at the same band and vctrl moved -0.09% (tt), -0.05% (slow) and -0.01% (fast)
against the cells of 8521712 (0dd24c4); the pull-downs keep their gate area (2 x 0.15 um).

Limit: 47 to 53% at every corner, every sample; aim 48 to 52% (1% margin) and nominal within 0.5% of 50%.

## Where the spread came from

The error of out's duty splits exactly into three terms, each a difference of mean delays over the last run's ten
periods: the ring core (a3 above c3 for more or less than half a period, crossings of a3 - c3), the level shifter
and output inverters (a3 - c3 crossing to the falls of on and op that the pair flips on), and the buffer (those falls
to out). Hand reruns of each sample's own deck at the band and vctrl it found reproduce the bench's duty to 0.001%.
The shifter term is further split at ly and lx crossing vdd/2: the pull-down (crossing to the first node's fall),
the pull-up (that fall to the other node's rise) and the output inverter.

Hand reruns of the 20 tt samples of runs `base_tt` (cells of 8521712) and `f5_tt` (cells of 0dd24c4), schematic,
mismatch; sigma over the samples, in % of the period.

| term | 8521712 | 0dd24c4 |
|---|---|---|
| duty | 45.91 to 52.99, sigma 1.82 | 48.36 to 51.17, sigma 0.73 |
| ring core | 0.20 | 0.20 |
| level shifter and output inverters | 1.56 | 0.76 |
| of which pull-down, pull-up, output inverter | 1.04, 0.51, 0.36 | 0.48, 0.23, 0.13 |
| buffer | 0.43 | 0.31 |
| mean delay: a3 - c3 crossing to the first node at vdd/2, to the other node, to op or on | 145, 119, 80 ps | 116, 97, 83 ps |

At 8521712 the worst sample (13, 45.91%) split into -0.08% ring, -3.64% shifter and -0.38% buffer.

At 8521712 the ring core is not the cause (sigma 0.20%): the level shifter carries most of it, and within it the
pull-down more than the slow pull-up. Each pull-down nfet (2/0.15) is driven by a ring node that swings only to vp
with 250 ps edges; it had to beat a pull-up fully on, so ly fell only once a3 had risen past 0.8 V, where a3 flattens,
and a few mV of threshold moved the edge by 10 to 25 ps (1 to 2.5% of the period). Quadrupling the nfets' area (a
diagnostic: the ring's load allows no more gate area) took the shifter's sigma only from 1.56 to 1.06%; the rest was
the contention. The slow pull-up alone was a third of it.

## Failures met

Rows from the duty row's miss on are scratch runs unless a bench run is named: the last run of each of the 20 tt
sample decks of `base_tt` (or the run named) at the band and vctrl its bench run found, with the output section or
the buffer replaced, schematic, mismatch. Resizing keeps each device's draw, so those compare sample by sample;
adding devices deals new draws.

| failure | cause | fix |
|---|---|---|
| Three inverting stages (input pair, one stage, driver): duty 49.0% tt, 48.0% fast, 50.1% slow, on ideal 50% pulses | each inverter's rising delay exceeds its falling one by 1% of the period at tt and 2% at fast, and with an odd count one stage's worth survives | four stages, so the stage errors cancel in pairs |
| At P/N 2 every stage still rose late | slower input edges, higher fan-out, keeper contention | P/N 2.5 (2.6 in the driver) |
| The first bench computed the measure threshold from `{vdd}` inside `.control`, where it is not substituted | | the threshold from the supply node after the run |
| On the ring's own phases (op 61.7% high at tt) the buffer gave 53.21% at tt, nominal, over the row | the pair's pull-ups (1.05 um) lost to the input nfets, so an fell on op's rise and rose on op's fall, and out kept a quarter of op's excess | pull-ups of 2.2 um: 50.27% at 2.0 um, 49.77% at 2.5 um, 49.44% at 3 um, 48.93% at 4 um (scratch runs of the last run, tt, band 45, 0.9202 V, 5 ps steps) |
| The first ring-driven deck took 45 s of ngspice a run | eight transients of 18 ns at 15 ps steps, and a last run of 28 ns at 5 ps | three periods a trial at 20 ps, one secant run, and a 20 ns last run at 10 ps |
| With vctrl from the 300 MHz/V guess alone, the last run sat at 990.6 to 998.3 MHz over slow's 20 samples, 0.06% inside the 1% bound (runs `buf_slow`; duty 48.15 to 51.96%) | the lock band's slope is about 200 MHz/V at slow | the guess only starts a secant, which one more trial finishes |
| Row duty missed in the CI run of a6c1108 and again at 8521712: 45.91 to 53.01% over the 60 samples (tt sample 13 45.91%) | the level shifter's contention-set edges (table above); the change of the bias cell only dealt the samples new draws | fixed in 0dd24c4 (rows below): lvt pull-downs of the same gate area, weak keepers, a pull-up path a node closed by a latch, buffer stages 1 and 2 at twice the width; bench runs `f5_*` above |
| Keeper pfets at four times the area, same W/L (1.2/0.3): 45.36 to 53.38%, sigma 2.04 | the keepers' own mismatch is not the cause | not kept |
| Output inverters at twice the area (2/0.3 and 4/0.3): sigma 2.56 | more load on lx and ly, slower edges | not kept |
| Keepers weaker (0.6/0.3) or stronger (1/0.15): sigma 2.42 and 1.80 | a weaker keeper frees the pull-down but slows the pull-up as much | not kept |
| A pull-up path opened by the other node and closed two inverters after its own node rose, keeper 0.42/0.3: sigma 1.21 | the pull-up term fell from 0.51 to 0.13%, but ly still fell only once a3 passed 0.8 V (pull-down 0.97%) | lvt pull-downs, same gate area |
| With lvt pull-downs: sigma 0.90 (shifter 0.70, buffer 0.61) | the buffer's pair: its 0.42 um nfets fight the input pfet as on falls | buffer input stage and pair at twice the width: 0.74; path 3 um, keeper 0.42/0.6, output inverter nfets 2/0.3: 0.66 |
| Bench runs `fin_tt`, `fin_slow`, `fin_fast` of that design: 48.20 to 51.12, 49.09 to 51.93 and 48.32 to 50.09%, but nominal 50.16, 50.62 and 49.29% (`finnom_*`) | the buffer's rising output passes one stage more (the pair's second flip); with the pair at twice the width and the second stage at the old size the balance moved 1.3% over the corners | second stage at twice the width too: nominal 49.77 to 50.26% (scratch) |
| Bench run `f2_slow`: at sample 18 the operating point before the second band trial failed (gmin and source stepping), and the pseudo-transient operating point ran over 6 minutes until stopped | lx, on, the delay inverter and the path's pfet make a loop of three inversions; at the ring's balanced operating point (a3 = c3) both pull-downs are half on and the loop oscillates | the path closed by a latch on op and on: it holds until the other node has risen, so there is no loop to oscillate |
| Plain cross-coupled shifter with lvt pull-downs, keepers 0.6 to 2 um, no path: sigma 0.90 to 1.13 (scratch, decks of `fin_tt`) | the contention remains | not kept |
| A path closed by its own node (pfet with its gate on lx): sigma 1.53 to 2.04 (scratch, decks of `fin_tt`) | the path stops near vdd - |Vtp| and the keeper finishes the rise | not kept |
| Latch of 0.42 um pfets and 0.84 um nfets: sigma 0.56 (scratch), but bench run `f3_slow` gave no duty at 4 of 20 samples: band 60's trial at 0.855 V, periods 880.6 and 903.4 ps (2.5% apart; hand rerun of slow sample 1) | the latch reopened a path about 300 ps after the other phase fell, barely within half a period at 1.14 GHz | latch of 0.84 um pfets and 2 um nfets: periods within 0.06% in the same rerun (0.42 um pfets with 2 um nfets dropped a pulse) |
| With that latch (bench runs `f4_*`, every sample within 48.28 to 51.19%) op dropped every other pulse at fast, 1.89 V, band 63, vctrl 1.39 V (2.25 GHz; periods 447 to 886 ps), where the cell of 8521712 followed it | half a period at 2.25 GHz is 222 ps, too short for the latch's reopening | latch of 1.5 um pfets and 3 um nfets (0dd24c4): 472.8 to 472.9 ps at band 60 (2.11 GHz), but still 442.7 to 889.9 ps at band 63 (open; a scratch copy with the small latch's drain areas gave 444.5 to 444.6 ps) |
| Tuning bench at fast on bf8d88d (run `tun_fast` of branch duty2): band 63 at 1.21 V (fast, 1.71 V, 1.99 GHz) "no settled rail-to-rail oscillation", periods 503 and 1006 ps, so range, overlap and band margin went unmeasured | the latch's loop ran through op and on, each with its 14 fF of prescaler and buffer stand-ins, and could not reopen a path within half a period | the latch takes its own inverters off lx and ly (0.84/1.68 um): periods within 1.1 ps at 1.99 and 2.04 GHz (1.71 V, vctrl 1.21 and 1.35 V) and 2.25 and 2.34 GHz (1.89 V, 1.39 and 1.6 V), hand runs of that deck (`build/work/lat` of /work/main); tuning bench at fast met (run `d3_tun_fast`) |
