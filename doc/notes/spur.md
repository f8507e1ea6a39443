# Reference spur bench

`benches/spur.py`, a command bench (`spur` in `signoff/quefrac.toml`), gives row ref_spur in integer mode at 1 GHz
(N = 10, pump code 7, delay setting 1) as two sidebands added in amplitude:

    ref_spur_dbc = 20 log10(Kvco A / (2 x 100 MHz) + Kvdd x 1 mV / (2 x 100 MHz))

- A: peak amplitude of the 100 MHz component of vctrl, with PFD, pump, filter and bias at the pump's worst mismatch
  sample, ref and div ideal 100 MHz clocks, div offset so that the net charge per reference cycle is zero.
- Kvco: the largest slope of the lock band within the ripple's reach of the lock vctrl (the largest distance of
  vctrl from it over the settled cycles), on the parabola through three points 50 mV apart.
- Kvdd: the ring's supply pushing at the lock point, from runs at vdd and vdd + 20 mV, times 1 mV of 100 MHz on vdd.
  The whole deck's vdd moves (bias and ring); vctrl is held.

Mismatch falls on the PFD, pump, filter, bias, clock buffers and the bias outputs' loads (A and the offsets). The
ring runs at nominal devices (Kvco, Kvdd, band, lock vctrl).

## Runs

All decks are written in `$SIGNOFF_DIR` at the corner signoff gives.

| deck | what runs | result |
|---|---|---|
| `band_K` (6) | bias and ring at vdd/2, bands by successive approximation from the top bit | the highest band at or under 1 GHz at vdd/2 |
| `kvco_K` | the band at three vctrl levels 50 mV apart in one transient (at most three runs) | lock vctrl, Kvco and its slope |
| `supply_0`, `supply_1` | the band at the lock vctrl, vdd and vdd + 20 mV | Kvdd |
| `filter` | AC current into the filter cell | C1 and C2, for the drift check |
| `held_K` | PFD, pump, filter and bias at the seed, vctrl held at the lock point by a source; cycles 1 and 2 at one div offset, cycles 3 and 4 at a second | net charge into the source a cycle; offset of zero charge |
| `free_K` | the same on the real filter, vctrl and C1 held at the lock point for two cycles, then free; three cycles to settle, then six | A over the six whole cycles; C1's drift; div's offset at the PFD |

The ring decks carry the tuning bench's loads (14 fF on op and on). The held and free decks hold no ring: its
tuning input is 50 fF with its route, as in the pump bench, and diodes stand for the users of ivco, icml and ic2c.
Clocks are pulses with 80 ps edges behind 100 ohm and two inverters; each cycle's window opens 2 ns before the
reference edge. The held runs converge by secant until two estimates agree within 1 ps (at most three); the free
run fails if its halves' components differ by more than 25%, or if C1's drift is over 2 ps of offset after two runs.
Held and free decks run at reltol 1e-4 with 10 ps steps at most. Printed besides the row: `offset_signed_ps` (div
late for zero charge, held runs, the pump bench's sign), `offset_ps` (at the PFD inputs, free run),
`kvco_mhz_per_v`, `pushing_mhz_per_v`, `ripple_uv`, `pump_spur_dbc`, `supply_spur_dbc`.

## Pump sample

The seed at each corner is the pump bench's worst sample of row pump_offset (`PUMP_SEEDS`):

| corner | seed | pump run | pump offset (ps) |
|---|---|---|---|
| tt | 16 | clean-clone CI run of 26ac174 | 49.57 (worst of 20) |
| slow | 12 | clean-clone CI run of 26ac174 | 64.97 (worst of the 14 samples that ran) |
| fast | 16 | `build/work/pump_fast` of this branch, `signoff sim signoff/quefrac.toml pump --corner fast -j 1`, cells of 26ac174 | 43.28 (worst of 20) |

The spur decks expand Xbias, Xpfd, Xcp and Xlpf first, then the clock buffers, then the diodes. The pump deck of
26ac174 expands its clock buffers and diodes before Xpfd, so the same seed draws other values on Xpfd, Xcp and Xlpf
there. The figures below are at the seed, not at the pump bench's worst sample, until the pump deck expands its
lines in the spur's order. Scratch checks at slow, seed 12 (copies of the CI run's pump deck, offset part only, the
lowest level moved to the spur's lock vctrl of 0.8897 V):

| pump deck copy | offset (ps) |
|---|---|
| as in 26ac174 (clock buffers and diodes before Xpfd) at vdd/2, CI run | -64.97 |
| Xbias, Xpfd, Xcp, Xlpf first, then diodes, then clock buffers | 35.38 |
| Xbias, Xpfd, Xcp, Xlpf, clock buffers, diodes | 22.53 |
| the same with the spur's wire loads on up, upb, dn, dnb, icp and vmid | 20.90 |
| the same, nominal devices | -8.84 |
| spur bench, held runs (`spur_slow`) | 15.50 |

At the operating point the last copy and the spur's held deck agreed on all 986 common nodes within 1e-5, so the
draws match. The 5.4 ps left is the benches' method: the pump bench takes the gain from a 100 ps step in the next
cycle (0.0283 fC/ps), the held runs from 10 ps secants (0.0334 fC/ps). The position of the clock buffers alone moved
the pump's offset by 13 ps at this seed, which the pump bench counts as the pump's.

## Results

Schematic with estimated wire loads, runs `spur_tt`, `spur_slow` and `spur_fast` in `build/work`
(`signoff sim signoff/quefrac.toml spur --corner C -j 1`) on the cells of 26ac174 and `benches/spur.py` of 44a5a9f
(tt and slow ran before its comments were reworded and the fast seed set). A, the offsets and the pump sideband
include mismatch at the seed; Kvco, Kvdd and the lock point are nominal.

| corner | seed | band, lock vctrl | Kvco (MHz/V) | Kvdd (MHz/V) | offset held, at PFD (ps) | A (uV) | vctrl p-p (uV) | pump (dBc) | supply (dBc) | ref_spur_dbc | limit | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 45, 0.9348 V | 292.2 | 398.6 | -8.85, -9.55 | 5.19 | 395 | -102.4 | -54.01 | -53.98 | -35 | 173 |
| slow | 12 | 56, 0.8897 V | 202.1 | 503.0 | 15.50, 16.66 | 17.97 | 805 | -94.82 | -51.99 | -51.93 | -35 | 213 |
| fast | 16 | 30, 0.9844 V | 408.0 | 249.5 | -17.44, -17.83 | 8.40 | 705 | -95.32 | -58.08 | -57.96 | -35 | 167 |

The supply sets the row: 1 mV on vdd with 250 to 500 MHz/V of pushing gives -52 to -58 dBc, against the first ring's
785 MHz/V and -48 dBc. The pump's own sideband stays 37 to 48 dB under it. The ripple's reach is under 1 mV, so the worst
local Kvco is the lock point's within 0.03%. Kvdd is quasi-static: the vdd step moves the bias and the fixed line with
it, as 100 MHz on vdd does through C_f, but the rail's decoupling and the bias loop's response at 100 MHz are not in
it.

Not in this bench: the ring's own mismatch, ripple on the pump's and PFD's supply, coupling of vdd into vctrl through
the ring's tuning input, substrate, the divider's own edges, and layout.

## Failures met

| failure | cause | fix |
|---|---|---|
| Three held runs of the first version (tt) gave zero charge at -34.4, -31.8 and -35.6 ps, and the charge did not rise steadily with the offset | at reltol 1e-3 the time steps move each cycle's charge by about 0.1 fC (3 ps) from one run to the next, while the cycles within a run agree | reltol 1e-4 in the held and free decks |
| The first cycle after a 100 ps change of offset read 0.07 fC (2 ps) off the next | not traced: the pump's charge takes more than one cycle to follow a step of offset | only the first offset's cycles are held to 1 ps; the second sets the slope alone |
| The free run's two halves differed by 8.5% at tt over four cycles | the quiet level of vctrl after each pulse moves by a few uV from cycle to cycle | six cycles, and a 25% bound on the halves that still catches an unsettled start |
| The band search took 14 s a ring run with the prescaler, CML-to-CMOS stage and output buffer on the ring | the model bench's loaded ring | the tuning bench's capacitive loads: 981.72 against 981.41 MHz at band 55, vdd/2, tt (0.03%), in 8 s |
| With the ring in the held decks, slow seed 12 gave 2.77 ps against 35.38 ps from the pump deck copy with the four blocks first | the draws at one seed depend on the rest of the deck, not only on the lines before a block: an unconnected ring after the four blocks moved vlo by 0.55 mV at the operating point, two clock buffers after them no node by more than 11 uV | no ring in the held and free decks; its tuning input as 50 fF, as in the pump bench, which also cut those decks' CPU from 228 to 145 s at slow |
