# VCO design notes

Three-stage pseudo-differential ring of current-starved inverter pairs (phases a and c) with cross-coupled latches
between the phases. Six band bits switch one MIM group on each of the six ring nodes; code 0 is slowest. The feet
mirror a reference node that sums a fixed current, Vgs of MR1 over RR (res_high_po) with MR1 biased by ivco from the
bias block, and the tuning current: vctrl through a PMOS follower and a degenerated lvt V-I into a mirror whose
outputs are switched with the band groups, so the tuning current grows with the switched capacitance. The heads copy
the reference at ratio 2. Until the ring is drawn, each ring node carries 15 fF and each group's plate 3 fF of
estimated wiring. Cell `cells/vco.spice`, bench `benches/tuning.sp` with its post script `benches/tuning.py`; the band
rules are `quefrac/bands.py`.

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| vctrl | in | control voltage, window 0.5 V to vdd - 0.5 V |
| ivco | in | 20 uA from the bias block, biases MR1 |
| b5 to b0 | in | band code, CMOS levels, 0 slowest |
| op, on | out | stage-3 phases through unstarved inverters, rail to rail |

## Failures

Rows 1 to 10 come from the five-bit cell: rows 1 to 8 from schematic runs of the earlier tuning bench (ideal 20 uA into
ivco, 15 fF on op and on) and single-point transients at tt, 1.8 V, rows 9 and 10 from the five-bit tuning bench. Rows
11 on come from scratch runs of variant cells (ring and bias block, op and on loaded by 14 to 20 fF, not committed) and
from the present bench.

| # | failure | cause | fix |
|---|---|---|---|
| 1 | Band 31 tuned only 67 MHz over the window (918 to 985 MHz) | Heads and foots (15 x 2 um, L 0.3) sat in triode: the W 2/4 inverters, not the current, set the speed | Wider starve units (4 and 5 um), main inverters 5/10 um, so the starve devices stay saturated |
| 2 | A V-I NMOS driven straight from vctrl is off at 0.5 V | lvt nfet at Vgs 0.4 V gives 3 nA/um at 27 C and 0.3 nA/um at -40 C | PMOS follower (lvt, own well, weak inversion) lifts vctrl by about 0.3 V before the degenerated lvt V-I device |
| 3 | Band 0 had half the Kvco of band 31 with tuning scaled 1:1 with capacitance | Frequency grows less than linearly with current at large load | Tuning groups carry 2 units per cap unit, 6 base units |
| 4 | Band range 6.4:1 with caps on four nodes and small inverters, 3.9:1 with caps on four nodes and large inverters | The 2 x 2 um MIM unit is large against the ring's own node capacitance | Caps on all six nodes with the large inverters; the set spans 262 to 1433 MHz over 1.71 to 1.89 V at tt |
| 5 | A draft reused the instance name XMF1 for the follower and a foot | Name clash between the follower and the foot series | Names are unique; the figures in this file come from runs after the fix |
| 6 | At 1.71 V every bench run failed | The first run's length came from a 2 GHz guess, too short for 16 rises | Run length from the last good frequency at the same window edge, 60% spare, first guess 1 GHz |
| 7 | Period drifts after start-up: within 1% at about 6 ns, within 0.2% at about 20 ns (band 28) | Bottom plates of off units float and settle through junction leakage | Fixed: each off plate is tied to its ring node by a minimum NMOS on while the bit is 1 (a tie to vdd would let the plate swing 0.8 V above vdd). In a single-point transient with ivco held by an ideal source (band 28, tt, 1.8 V, tuning as before row 8) the drift, frequency over 5 to 10 ns against 30 to 50 ns, is 0.000%; see row 9 for what remains |
| 8 | Top bands do not overlap: band 31 starts 16% above band 30 | Binary MIM steps grow as f squared; near 1.4 GHz a step is about 15% of f, beyond a 200 to 275 MHz/V fine range | Base tuning 6 to 12 units and group tuning 2 to 1 unit per cap unit: the top bands get about twice the fine range, the low bands less (their steps are 2 to 5%). With the real loads the pair 29/30 at slow, 1.71 V overlaps by 6.3% (it was 0.0% with the real loads and the old tuning) |
| 9 | Start-up drift still 0.25% at tt and 0.8% at slow, 1.71 V (5 to 10 ns against 30 to 50 ns, band holding 1000 MHz) | After a kicked start the stage rails move from their static levels, and the foot and head gate capacitance kicks ivco and vbp. ivco (about 0.7 pF of foot gates on a 20 uA diode) settles in about 2 ns, vbp likewise | Head diode branch raised to 4 units (0.11 mW), which took the drift from 1.0% to 0.3% at tt. Open: holding ivco with an ideal source removes it, so a faster ivco node (a stronger diode branch for the feet) would close it |
| 10 | Kvco near 1000 MHz at tt rose to 302 MHz/V (plan 200) | The extra base tuning that closes row 8 adds to every top band | Open. The local Kvco falls by 1.4 to 1.7 times from vctrl 0.5 V to 1.3 V at every corner run and does not collapse at either edge (table below) |
| 11 | With 15 fF a node and 3 fF a group the top band at slow, 1.71 V fell to 947 MHz at vctrl 1.21 V (scratch, first six-bit cell) | An off group leaves its plate wiring and its switch's junction on the node: with the wiring, about 40% more fixed capacitance | Fixed current raised (RR from 22 to 18 um long), base tuning 16 to 18 units, mains 5/10: 1193 MHz (scratch, final cell) |
| 12 | The five-bit ring ran 12% faster from -40 to 125 C at a fixed vctrl (band 28, 0.9 V, tt); 15% with an ideal 20 uA into ivco | A stage hands over near the next stage's threshold, which falls with temperature, so the delay at a fixed current falls; ivco = Vref/Rb falls only 5% | Fixed current = Vgs of MR1 over RR inside the cell, MR1 near weak inversion so Vgs falls faster than the threshold: +8.4% with MR1 at 20 um, +4.3% at 60 um (scratch) |
| 13 | After row 12 the lower bands still drifted 2 to 4% (band 52, 0.9 V: +3.8% with a 0.42 um switch finger for 2 units, +7% for 4) | Switch Ron rises with temperature and changes the capacitance a group presents | A finger for every 1.5 units (+2.2%), MR1 at 120 um: -1.5 to +0.2% at 0.9 V in bands 36 to 60 (scratch); see the results for the bench's figure |
| 14 | Band steps far from binary: bit 0 moved the frequency by 2 MHz and the carry from band 47 to 48 by 68 MHz (tt, 0.5 V, bench run on the cell with 1.5 um units) | A group switches its MIM less what it leaves on the node when off: for a 4.5 fF unit nearly all of it | Each group's MIM is its binary share plus that residue, sized from the steps at 0.5 V at tt |
| 15 | Local Kvco falls 2 to 3 times from the bottom to the top of the window in every band | The ring runs at 60 to 90% of its natural speed: fed an ideal current into the feet, band 48 gains 6.6 MHz/uA from 40 to 70 uA, 2.7 from 70 to 100 and 1.4 from 100 to 130 (scratch, tt) | Open; three attempts below |
| 16 | The first six-bit bench ran one transient a phase | ngspice takes a `repeat` count when it reads the enclosing block, before the count is set | `while` loops over the job lists |
| 17 | The bench took 11 minutes at tt | About 290 transients of 11 periods at 60 steps a period, five control points a band | Eight periods of 85% of the expected frequency, 52 steps a period, four control points a band: 7.4 minutes at tt, 13.3 at fast, 1.89 V, where 50 bands serve |
| 18 | With the real loads on op and on (extracted prescaler, its CML-to-CMOS stage, output buffer) the bench took 28 CPU minutes at tt, and CI ran past its time (runs of 18e12ca to 87933e8) | Those blocks took 2.5 times the CPU of the ring, and moved no band edge by more than 0.02% at tt | The 14 fF capacitors again; the tuning table below comes from them, and fast, 1.89 V gives 411 MHz and -560 mV with either load |

## Kvco over the window: attempts

Local Kvco (MHz/V) between the points 0.5, 0.7, 0.9, 1.1 and 1.3 V at tt, 1.8 V, scratch runs.

| attempt | band | local Kvco | result |
|---|---|---|---|
| second V-I branch of regular-Vt NMOS beside the lvt one | 56 | 523, 405, 311, 235 | worse: it conducts from the bottom of the window and pushes the ring further into compression |
| less degeneration (lvt 0.5/1 um over 8 squares' length) | 56 | 456, 422, 362, 294 | 1.55 times, against 1.43 before |
| square-law V-I (lvt 0.42/2 um, no degeneration to speak of) | 48, 60 | 352, 335, 276, 200; 440, 437, 386, 305 | 1.4 to 1.8 times, but -9.5% drift from -40 to 125 C and about 600 MHz/V at fast, 1.89 V; dropped |
| mains 5/10 and 7/14 um (from 4/8) | 47 | 371, 286, 221, 164; 450, 376, 311, 248 | 2.3 and 1.8 times; 7/14 costs 0.4 mW more, so 5/10 is kept |

Wider starving devices (10 and 8 um fingers) left band 48 at 292 to 149 MHz/V. What would close it: mains strong
enough that the ring runs well below its natural speed at every corner, which costs power at 1 GHz, or a V-I whose
expansion follows the ring's compression without the square law's temperature slope.

## Drift over temperature: attempts

The bench takes each serving band at vmid at -40 and 125 C at the corner's process. The cancellation holds at tt and
not at the process corners: at ff the ring's currents are highest and its compression (row 15) grows with
temperature, so it slows when hot; at ss the currents are lowest and the ring's own speed-up wins.

| attempt | figure | result |
|---|---|---|
| fixed current Vgs/R in the cell (row 12), MR1 at 120 um | worst drift -1.94% at tt, 1.8 V; -9.7% at fast, 1.89 V; +6.0% at slow, 1.71 V (bench) | kept |
| switch fingers for every 1.5 units (row 13) | band 52, 0.9 V, tt: +7.0% with a finger for 4 units, +3.8% for 2, +2.2% for 1.5 (scratch) | kept |
| mains 7/14 um, which cuts the compression | fast, 1.89 V, vmid: -3.0% and -3.1% in bands 20 and 44, from -8.7% and -8.0%; tt: +2.2% in band 30 with RR 20 um (scratch) | not kept: 3.58 mW at 976 MHz at tt, 0.27 mW more; with the other analog blocks at the first loop's 2.18 mW and the logic's 0.35 mW budget the total would pass 6 mW |

## Ring power near 1 GHz: attempts

The plan's 2.0 to 2.3 mW came from the five-bit cell with 3 fF a node. Power follows the capacitance the 1 GHz band
switches, and the wiring and plate estimates add about 40% to a node's fixed part (row 11).

| cell | ring power near 1 GHz, tt, 1.8 V | top band at slow, 1.71 V, vctrl 1.21 V | result |
|---|---|---|---|
| mains 4/8, a switch finger for each unit, RR 22 um (scratch) | 2.71 mW at 1032 MHz | 947 MHz | misses range_high |
| mains 4/8, a finger for 4 units, RR 22 um (scratch) | 2.90 mW at 1110 MHz | 1157 MHz | drift +7% in band 52 (row 13) |
| mains 5/10, a finger for 1.5 units, RR 18 um (final, bench) | 3.31 mW at 981 MHz | 1191 MHz | kept |

## Tuning bench results

Schematic with the estimated wire loads, cell as committed here (no device changed after these runs), bench
`signoff sim signoff/quefrac.toml tuning --corner C --at vdd=V --out build/sim/tuning_C_V`. Local Kvco is the slope
between adjacent control points (0.5 V to vdd - 0.5 V in thirds) in the serving bands; Kvco at 1000 MHz is that slope
where 1000 MHz falls, in the band that holds it nearest mid-window. Drift is the largest magnitude over the serving
bands of (f at 125 C - f at -40 C) at vmid, over f at the corner's temperature. Ring power is the ring's own supply in
the serving band nearest 1000 MHz at vmid. Wall times are on the shared 8-core machine; each run had a core of its own.

| corner | vdd | f_low MHz | f_high MHz | overlap % | serving bands | local Kvco MHz/V | Kvco at 1000 MHz | drift % | band margin mV | ring power mW | run, wall time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.71 | 255 | 1408 | 17.1 | 32 to 60 | 95 to 417 | 294 | 1.87 | -38 | 2.74 at 1022 MHz | `build/sim/tuning_tt_1.71`, 10.7 min |
| tt | 1.8 | 274 | 1542 | 22.8 | 27 to 58 | 86 to 431 | 296 | 1.95 | 52 | 3.31 at 981 MHz | `build/sim/tuning_tt_1.8`, 7.4 min |
| tt | 1.89 | 292 | 1672 | 27.3 | 22 to 57 | 78 to 472 | 310 | 3.22 | -40 | 3.97 at 984 MHz | `build/sim/tuning_tt_1.89`, 9.9 min |
| slow | 1.71 | 194 | 1191 | 14.9 | 41 to 63 | 111 to 400 | 308 | 6.00 | -188 | 2.40 at 1012 MHz | `build/sim/tuning_slow_1.71`, 8.0 min |
| slow | 1.89 | 218 | 1395 | 24.8 | 34 to 61 | 96 to 480 | 312 | 1.61 | 76 | 3.35 at 976 MHz | `build/sim/tuning_slow_1.89`, 8.8 min |
| fast | 1.71 | 352 | 1776 | 16.2 | 14 to 54 | 79 to 441 | 300 | 4.58 | -233 | 3.35 at 1010 MHz | `build/sim/tuning_fast_1.71`, 11.5 min |
| fast | 1.89 | 411 | 2131 | 23.2 | 0 to 49 | 64 to 494 | 300 | 9.74 | -560 | 4.91 at 1006 MHz | `build/sim/tuning_fast_1.89`, 13.3 min |

Signed worst drift: tt -1.94% (1.8 V), +1.87% (1.71 V), -3.22% (1.89 V); slow +6.00% and +1.62%; fast -4.58% and
-9.74%. The fixed current (rx 0.61, 0.56 and 0.49 V at -40, 27 and 125 C at tt, scratch operating point) falls about
27% over the range with RR's rise.

Met at every corner and supply: range_low, range_high, band_overlap, and the band set reaches 411 MHz at fast, 1.89 V
and 1191 MHz at slow, 1.71 V. Open: the local Kvco window of 240 to 420 MHz/V (64 to 494 measured, row 15 and the
attempts above), drift under 2% (met at tt 1.71 and 1.8 V and slow 1.89 V only), band_margin (met at tt 1.8 V and
slow 1.89 V; it follows the low Kvco at the top of the window and the drift), ring power 3.31 mW near 1 GHz at tt
against the plan's 2.0 mW (the wiring and plate loads and the fixed current that keeps 1100 MHz at slow), and the
bench's time at fast, 1.89 V (13.3 minutes against about 10).
