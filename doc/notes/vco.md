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
| 10 | Kvco near 1000 MHz at tt rose to 302 MHz/V (plan 200) | The extra base tuning that closes row 8 adds to every top band | Open. The local Kvco falls by 1.5 times from the low window edge to the high one at every corner run; it does not collapse |

