# Closed loop notes

The loop was first closed with every block behavioural (`benches/dev/behavioural.spice`, `loop.py --behavioural`),
then the blocks were swapped for their transistors a few at a time, keeping the loop locked at each swap. All runs are
integer mode at 1 GHz, tt, schematic, 2 us from a 1 ns phase step, judged as the `loop` bench judges.

| run | transistor blocks | locked | p-p last 0.5 us (ps) | static phase error (ps) | transient CPU (s) |
|---|---|---|---|---|---|
| 1 | none | yes | 24.1 | 5.9 | 14 |
| 2 | bias, outbuf (earlier stimulus, phase step at 0.5 us) | yes | 5.6 | 7.6 | 119 |
| 3 | bias, outbuf, vco | yes | 38.6 | 45.6 | 327 |
| 4 | all but the counter | yes | 22.2 | 13.5 | 706 |
| 5 | all (ring with floating band plates) | yes | 15.2 | 45.4 | 727 |
| 6 | all (ring with tied plates) | yes | 6.2 | 9.1 | 945 |

Run 6 is the ring as committed. The same cells through `signoff sim` gave the same figures at tt and locked at slow
(12.4 ps) and fast (1.4 ps). With the KLU solver (14% faster on a 200 ns slice) a whole sign-off run gave 9.1, 12.4
and 1.6 ps in 16.4 to 18.0 CPU minutes a corner. The fractional run at 533.33 MHz locked with both rings (1.28 ns
p-p pattern); its transient took 12 CPU minutes alone with the first ring and 20.2 minutes in the sign-off run.

## Failures met

| failure | cause | fix |
|---|---|---|
| The behavioural 2/3 prescaler divided by 4 | Flip-flops built from XSPICE gates misbehaved on the analog clock's bridge | The stand-in is a fixed divide-by-2 (`d_fdiv`); the stand-in chain serves even moduli only |
| The ring never oscillated in a run started with `uic` from zero | The bias block takes 0.15 to 0.7 us to start, so the ring had no current in the first 60 ns | Decks start from the operating point with one ring stage kicked by `.ic`; vctrl and C1 are preset by `.ic` |
| The preset search picked band 29 and extrapolated vctrl to 0.72 V | A neighbour step moved up a band whenever the upper probe point was short of the target | Successive approximation at mid-window, then two secant steps on vctrl in the chosen band (within 0.01 MHz) |
| A 300 ps phase-error tail after the step, with the transistor ring only | Off band capacitors have floating bottom plates, so the ring runs 1 to 2% slow for its first 40 ns, and the slow zero takes over 1 us to absorb it | The bottom plates are given a level when off (ring cell) |
