# VCO design notes

Failures met while sizing the ring and its bench, each with cause and fix. Figures in rows 1 to 8 are from schematic runs of the earlier tuning bench (ideal 20 uA into ivco, 15 fF on op and on) and single-point transients of the cell at tt, 1.8 V. Later rows and the results below come from the present bench: bias block on ivco, prescaler and output buffer on op/on.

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


## Tuning bench results

Schematic, present bench (`signoff sim signoff/quefrac.toml tuning --corner C --at vdd=V`), cell with plate ties, head diode of 4 units and tuning of 12 base units plus 1 per cap unit. Power is the VCO supply alone at the 1000 MHz point. Drift is frequency over 5 to 10 ns against 30 to 50 ns after the kicked start.

| corner | vdd | f_low MHz | f_high MHz | overlap % | band, vctrl for 1000 MHz | Kvco MHz/V | power mW | drift % |
|---|---|---|---|---|---|---|---|---|
| tt | 1.71 | 233 | 1393 | 11.9 | 29, 0.83 V | 303 | 1.86 | 0.28 |
| tt | 1.80 | 244 | 1494 | 15.9 | 28, 0.98 V | 302 | 2.26 | 0.25 |
| tt | 1.89 | 255 | 1593 | 19.9 | 28, 0.87 V | 346 | 2.49 | 0.36 |
| slow | 1.71 | 175 | 1219 | 6.3 | 30, 0.91 V | 261 | 1.74 | 0.81 |
| slow | 1.89 | 187 | 1379 | 13.1 | 29, 1.15 V | 267 | 2.42 | 0.77 |
| fast | 1.71 | 332 | 1726 | 18.8 | 26, 0.81 V | 357 | 2.15 | 0.07 |
| fast | 1.89 | 370 | 1994 | 27.7 | 24, 0.88 V | 390 | 3.00 | 0.07 |

The vctrl column is the bench's straight line between the window edges. The local Kvco (+-0.05 V) in the same band at vctrl 0.5, 0.7, 0.9, 1.1 and 1.3 V:

| corner | vdd | 0.5 V | 0.7 V | 0.9 V | 1.1 V | 1.3 V |
|---|---|---|---|---|---|---|
| tt | 1.71 | 353 | 323 | 295 | 267 | 225 (outside) |
| tt | 1.80 | 377 | 345 | 314 | 286 | 258 |
| tt | 1.89 | 409 | 374 | 341 | 312 | 286 |
| slow | 1.71 | 307 | 289 | 264 | 237 | 211 (outside) |
| slow | 1.89 | 348 | 328 | 299 | 273 | 251 |
| fast | 1.71 | 415 | 378 | 342 | 311 | 249 (outside) |
| fast | 1.89 | 477 | 428 | 386 | 354 | 321 |

At tt, 1.8 V the local points put 1000 MHz in band 28 near 0.95 V (1001.1 MHz at 0.95 V). The band steps around it are 86 to 95 MHz (28 to 29) and 100 to 119 MHz (27 to 28) over the window.
