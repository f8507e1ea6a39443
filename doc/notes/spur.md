# Reference spur bench

`benches/spur.py`, a command bench (`spur` in `signoff/quefrac.toml`), gives row ref_spur in integer mode at 1 GHz
(N = 10, pump code 7, delay setting 1). The PFD, pump, filter, bias and ring cells run open loop at the lock point:
ref and div are ideal 100 MHz clocks, div offset so that the net charge per reference cycle is zero, and the ring
sits on vctrl at the band and vctrl that give 1 GHz, so its tuning input loads vctrl and leaks as at the corner.
The 100 MHz component of the ripple on vctrl and the ring's Kvco at the same point give the spur as narrowband FM:

    ref_spur_dbc = 20 log10(Kvco A / (2 x 100 MHz))

with A the peak amplitude of the 100 MHz component of vctrl and Kvco in Hz/V.

## Runs

All decks are written in `$SIGNOFF_DIR` at the corner signoff gives. The ring carries the tuning bench's loads
(14 fF on op and on for the prescaler and buffer gates); the divider mirrors are diodes.

| deck | what runs | result |
|---|---|---|
| `band_K` (6) | bias and ring at vdd/2, bands by successive approximation from the top bit | the highest band at or under 1 GHz at vdd/2 |
| `kvco_K` | the band at three vctrl levels 50 mV apart in one transient, centred from the band's frequency at vdd/2 and 300 MHz/V; centred again from its own points if 1 GHz falls outside (at most three runs) | lock vctrl and Kvco from the parabola through the three points |
| `filter` | AC current into the filter cell | C1 and C2, for the drift check |
| `held_K` | bias, PFD, pump, filter and ring, vctrl held at the lock point by a source; cycles 1 and 2 at one div offset, cycles 3 and 4 at a second | net charge into the source a cycle; offset of zero charge on the line through the two |
| `free_K` | the same blocks on the real filter, vctrl and C1 held at the lock point for two cycles, then free; three cycles to settle, then six | A by DFT over the six whole cycles; C1's drift; div's offset at the PFD |

Clocks are pulses with 80 ps edges behind 100 ohm and two inverters, as in the pump bench; each cycle's window opens
2 ns before the reference edge, where both clocks are low. The first held run takes div at -50 and +50 ps; each
next one at the last estimate and 10 ps later, until two estimates agree within 1 ps (at most three runs). The
two cycles at the first offset must agree within 1 ps of charge. The DFT resamples vctrl on 4096 points a cycle
and takes out a linear drift first (the mean change from the first cycle to the last at the same phase), so a
periodic ripple on a ramp reads as the ripple alone. The free run fails if its two halves' components differ by
more than 25%, or if C1's drift, as charge a cycle over the held run's slope, is over 2 ps of offset after two
runs (the second starts from the corrected offset). `offset_ps` is div's lead at the PFD inputs in the free run
(negative: div early), `ripple_uv` is A.

The held and free decks run at reltol 1e-4 with 20 ps steps at most, as the ring's period needs; the ring decks keep
the default 1e-3. The tests of the DFT and the spur formula are `tests/test_spur.py`.

## Results

Schematic with estimated wire loads, nominal devices, runs `spur_tt`, `spur_slow` and `spur_fast`
(`signoff sim signoff/quefrac.toml spur --corner C -j 1`) on the cells as committed here.

| corner | band, lock vctrl | Kvco (MHz/V) | offset at the PFD (ps) | held runs | A (uV) | vctrl p-p (uV) | ref_spur_dbc | limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 55, 0.9629 V | 277.3 | -13.0 | 2 | 9.36 | 356 | -97.7 | -35 | 225 |
| slow | 60, 1.0272 V | 253.4 | -4.3 | 3 | 9.01 | 674 | -98.9 | -35 | 243 |
| fast | 43, 1.0029 V | 271.6 | -22.3 | 3 | 13.9 | 830 | -94.5 | -35 | 294 |

The ripple is a doublet of about 0.5 ns at each reference edge (div arriving first, then both sides on through the
reset pulse) with the net charge near zero, so little of it lands at 100 MHz: A is 2.6% of the peak to peak at tt.
The residual drift of C1 in the free runs was 0.16, 0.08 and 0.14 ps of offset at tt, slow and fast. At fast the
free run had not quite settled: its halves read 15.0 and 13.0 uV, and vctrl still moved 3.3 uV a cycle against C1's
0.14 uV, so that figure carries about 1.5 dB; the row has 59 dB of margin there. CPU is the bench's ngspice total; the
held runs take half of it.

Not in this bench: mismatch (the row has no samples; the pump bench's 20 samples give the offset spread), supply
and substrate coupling (ideal supplies), the divider's own edges, and layout.

## Failures met

| failure | cause | fix |
|---|---|---|
| Three held runs of the first version (tt) gave zero charge at -34.4, -31.8 and -35.6 ps, and the charge did not rise steadily with the offset | at reltol 1e-3 the time steps move each cycle's charge by about 0.1 fC (3 ps) from one run to the next, while the cycles within a run agree | reltol 1e-4 in the held and free decks: three offsets 2.5 ps apart then read in order, each within about 0.01 fC (scratch runs, tt) |
| The first cycle after a 100 ps change of offset read 0.07 fC (2 ps) off the next | not traced: the pump's charge takes more than one cycle to follow a step of offset | only the first offset's cycles are held to 1 ps; the second sets the slope alone, whose error scales the remaining correction |
| The free run's two halves differed by 8.5% at tt over four cycles | the quiet level of vctrl after each pulse moves by a few uV from cycle to cycle, numerical noise of a few aC on 9 fC pulses | six cycles, and a 25% bound on the halves that still catches an unsettled start |
| The band search took 14 s a ring run with the prescaler, CML-to-CMOS stage and output buffer on the ring | the model bench's loaded ring | the tuning bench's capacitive loads: 981.72 against 981.41 MHz at band 55, vdd/2, tt (0.03%), in 8 s |
