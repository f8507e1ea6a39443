# quefrac

quefrac is the clock generator of a DRAM PHY on SKY130 at 1.8 V. It multiplies a 100 MHz reference to an exact
rational clock from 500 to 1000 MHz: the feedback divides by N + F/M, with N from 5 to 10 and a first-order
accumulator of programmable modulus M (1 to 63) switching a pulse-swallow divider between N and N + 1 once per
reference cycle. Bins such as 533.33 MHz (5 + 1/3) and 666.67 MHz (6 + 2/3) therefore come out exact from the one
reference, and the low division keeps in-band noise low. Every analog block is a hand-written transistor netlist on
the kit's devices; the logic is SystemVerilog, and its accumulator runs in the transistor loop through ngspice's `d_cosim`. A sampled
loop model, fed by block simulations at each corner, runs the logic's start-up and judges the loop dynamics.

```
ref_clk ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ═══op/on═══► outbuf ──► clk_out
             ▲   │wide      ▲ preset, psel       ║ ▲ band[5:0]
             │   │          │ code               ╚═► prescaler 2/3 ═► cml2cmos ──► counter ──┐
             │   │          │                             ▲ mc ◄─────────────────┘  ▲ n, ovf │
             │   ▼          │                                                       │        │
             │  logic (rtl/): serial word, accumulator, sequencer, band search, lock ┘        │
             │   ▲ sclk sdata le rst_n          ► lock, cal_fail, word_err                     │
             └───┴──────────────────────────────── div ◄───────────────────────────────────────┘
```

## Blocks

| block | cell | design |
|---|---|---|
| PFD | `cells/pfd.spice` | tri-state, two resettable flip-flops, reset delay set by `d1 d0`; `wide` flags a phase error over 3 ns |
| charge pump | `cells/cp.spice` | Icp = (code + 3) x 3.3 uA from cascoded unit groups steered to vctrl or a dump held at vctrl by a complementary follower; replica loop with complementary pairs for up = down; while `preset` is high the output goes to the dump and a rail-to-rail driver sets C1 and vctrl to vlo, vmid or vhi as `psel` selects |
| loop filter | `cells/lpf.spice` | R1 = 14 kOhm (res_high_po) to C1 = 40 pF (MIM) at `vc1`, C2 = 0.8 pF on vctrl |
| VCO | `cells/vco.spice` | three-stage pseudo-differential current-starved ring, cross-coupled phases, six band bits of MIM groups, tuning current scaled with the band, fixed current from Vgs over a res_high_po resistor in the cell for its temperature slope; 15 fF a ring node and 3 fF a group of estimated wiring |
| prescaler | `cells/prescaler.spice` | CML 2/3, AND merged into the latches; `mc` reaches the B master through two inverters and is read at the edge that ends A = 1; drawn (`layout/prescaler.py`), and every bench simulates it extracted |
| CML to CMOS | `cells/cml2cmos.spice` | cross-coupled PMOS load, differential-to-single-ended stage, inverters |
| program counter | `cells/counter.spice` | TSPC on the falling edge of the prescaler clock, counts B = 2 to 5 prescaler cycles, `mc` high for A = 0 or 1 of them, D = n + ovf = 2B + A |
| bias | `cells/bias.spice` | PNP bandgap, Iref = Vref/Rb on res_high_po, cascoded PMOS outputs; vlo, vmid and vhi from a resistor ladder |
| output buffer | `cells/outbuf.spice` | matched inverter chains with a keeper, four stages, 100 fF load |
| logic | `rtl/quefrac_logic.sv` | 23-bit serial word with `word_err`, the accumulator (falling edge of `ref_clk`), start-up sequencer with band search over six bits, nearest-band trial and end check, lock and loss-of-lock detector, clock gating once locked |
| loop model | `model/` | sampled loop: pump and filter as charge difference to voltage, band curves, divider, reset delay and preset driver, with bandwidth, peaking, step response and fractional spur |
| bring-up code | `c/quefrac.c` | C: exact N + F/M with the smallest M and the pump code for a rational rate, the 23-bit word, its write and a lock poll bounded by count, through a shim of three calls (`c/README.md`); C tests in `make test`, and the logic bench's `bringup_*` cases on the logic and model |

`top/quefrac.spice` joins the analog blocks; until the logic is placed there, its outputs (preset, psel, codes, band,
`n`, `ovf`) are ports of the top. The serial word and the start-up sequence are described in `doc/notes/logic.md`.
Sizes come from the gm/ID and inverter delay tables in `sizing/tables/`, which `sizing/gmid.py` generates.

The prescaler, the fastest circuit of the loop, is the one drawn block: a gdstk script, `layout/prescaler.py`, draws
it in 2046 um2 (44.6 x 45.9 um), two rows of transistors around a channel with the load resistors outside, the pairs
mirrored about their shared sources and the tails in a common centroid (`doc/notes/prescaler.md`). `make layout`
writes `build/gds/prescaler.gds`; `signoff/prescaler.toml` judges it alone (DRC in Magic and KLayout, LVS, bench
`divide` on the extracted netlist), and `signoff/quefrac.toml` simulates it extracted in every bench. The picture is
made from that GDS by `doc/plots/layout.py`.

![prescaler layout](doc/plots/prescaler_layout.png)

## Results

Figures from the schematic (estimated wire loads) with the prescaler extracted from its layout, or from the model,
at tt, 1.8 V, 27 C unless a corner is named. Rows measured before the layout say so. Each comes from a `signoff sim` run of the named bench during this round; the block notes name the runs and
their cells. The CI run of `signoff run signoff/quefrac.toml` prints every figure at every corner on the cells as
committed.

| figure | value | limit | run |
|---|---|---|---|
| lock, integer mode at 1 GHz (N = 10) | locked at tt, slow and fast: settling run 490 ring edges against 490, no slip, 0.1 ps p-p or less over the last 0.5 us; ten transistor cycles 100 output edges against 100, every correction of the error's sign | locked, under 100 ps p-p | `loop` at each corner: settling run (transistor PFD, pump, filter, bias; fitted ring and divider) and ten cycles on transistors, extracted prescaler, CI run of df80852 |
| static phase error | 36.6 ps at tt, 29.2 at slow, 23.2 at fast | 80 ps | `loop` at each corner, settling run, CI run of df80852 |
| power at 1 GHz, analog blocks | 5.57 mW at tt (4.43 at slow, 7.56 at fast) | 6 mW at tt | `loop` at each corner, ten cycles on transistors, CI run of df80852 |
| model against the settling run, 0.3 ns step | 6.5% at tt, 9.6% at slow, 9.8% at fast | 20% | `loop` at each corner, model and settling run, CI run of df80852 |
| lock at 533.33 MHz (5 + 1/3), accumulator in the loop | locked at tt: settling run 262 ring edges against 261.3, 1.27 ns p-p; ten transistor cycles 53 output edges against 53.3, 3 overflows in 9 cycles | within 1.2 output periods (2.25 ns) | `fracloop` at tt, both runs, extracted prescaler, CI run of df80852 |
| lowest frequency over the bands | 411 MHz (worst: fast, 1.89 V) | 500 MHz | `tuning` at each corner, 1.71 and 1.89 V, the ring loaded by 14 fF a side for the prescaler, its cml2cmos and the output buffer (the extracted blocks gave the same 411 MHz and -560 mV at fast, 1.89 V in the CI run of 38333fd), CI run of df80852 |
| highest frequency over the bands | 1191 MHz (worst: slow, 1.71 V) | 1000 MHz | `tuning` as above |
| smallest overlap of serving bands | 14.9% (slow, 1.71 V) | 5% | `tuning` as above |
| band margin (project row) | -560 mV (fast, 1.89 V) to +76 mV (slow, 1.89 V); +52 mV at tt, 1.8 V | 0 mV | `tuning` as above |
| local Kvco over the window, serving bands | 64 to 494 MHz/V over the corners (86 to 431 at tt, 1.8 V) | plan 240 to 420 | `tuning` as above |
| drift of a serving band, -40 to 125 C | 1.6 to 9.7% over the corners | plan 2% | `tuning` as above |
| closed-loop bandwidth, N = 5 and N = 10 | 0.61 to 2.95 and 1.52 to 5.00 MHz at tt; 0.80 to 3.23 and 1.85 to 4.69 at slow; 0.36 to 2.91 and 1.22 to 5.46 at fast | 2 to 5 MHz | `model` at each corner, model, CI run of df80852 |
| peaking, N = 5 and N = 10 | 3.01 and 1.35 dB at tt; 1.81 and 0.91 at slow; 6.45 and 2.12 at fast | 1.5 dB | `model` at each corner, model, CI run of df80852 |
| cold start to `lock`, slowest of 500 to 1000 MHz | 13.8 us at tt, 13.85 at slow, 13.8 at fast | 20 us | `model` at each corner, model and logic, CI run of df80852 |
| search margin (divider fmax less the highest trial) | 507 MHz at tt, 338 at slow, 1028 at fast | 0 MHz | `model` at each corner, model and logic, CI run of df80852 |
| fractional spur at F/M = 1/2 | -34.1 dBc at tt, -35.9 at slow, -29.3 at fast | -25 dBc (stretch) | `model` at each corner, model, CI run of df80852 |
| divider, every modulus 5 to 11 | 200 to 2000 MHz at tt and fast, 200 to 1400 MHz at slow (2000 MHz fails odd D there); 200 and 2000 MHz are the ends of the list | 1100 MHz fmax, 450 MHz fmin | `divider` at each corner, extracted prescaler, CI run of df80852 |
| prescaler alone, /2 and /3 alternating | 100 (the lowest tried) to 2400 MHz at tt, to 1900 at slow, to 3000 at fast (schematic: 3000, 2200, 4000) | 1100 MHz fmax, 450 MHz fmin | `divide` of `signoff/prescaler.toml` at each corner, extracted |
| prescaler area | 2046 um2 | goal, no bound | `signoff run signoff/prescaler.toml --only drc,lvs` (DRC clean in Magic and KLayout, LVS match) |
| `mc` setup and hold at 1400 MHz | 523 and 899 ps at tt, 306 and 1122 ps at slow, 682 and 742 ps at fast (schematic before the layout: 487 ps setup at slow) | | `divider` at each corner, extracted prescaler, CI run of df80852 |
| duty cycle at 1 GHz | 49.2 to 51.3%, 20 mismatch samples at each corner (first loop's cells) | 47 to 53% | `buffer` |
| reference spur, integer mode at 1 GHz | -97.7 dBc at tt, -98.9 at slow, -94.5 at fast: 9.4, 9.0 and 13.9 uV at 100 MHz on vctrl, Kvco 277, 253 and 272 MHz/V at the lock point | -35 dBc | `spur` at each corner (runs `spur_tt`, `spur_slow`, `spur_fast`), schematic |
| PFD and pump static offset, over vctrl 0.5 V to vdd - 0.5 V | worst of 20 mismatch samples: 45.5 ps at tt, 66.0 ps at slow, 41.5 ps at fast | 80 ps | `pump` at each corner |
| preset settling to 10 mV from the worst start | 0.37 us worst (slow) | 1 us | `pump` at each corner, 20 samples |
| logic bench around the model | 20 cases, 0 failures, six of them the C bring-up code through its shim (533.33 MHz and 1 GHz locked, `cal_fail` seen); reset test 0 unknown output bits | 0 failures, 8 cases | `logic` |
| crossing corners (six, outside CI) | range, overlap, divider reach, pump offset and duty met on nominal devices; band margin -823.5 mV worst (ff, 125 C, 1.89 V) | rows as at sign-off | `make crossings`: tuning, pump, divider and buffer, schematic (`doc/notes/crossings.md`) |

The whole transistor loop took 37 to 42 CPU minutes a corner, so `loop` and `fracloop` run the specification's two
runs under the same figure names: the settling run, with the PFD, pump, filter and bias as transistors and the ring
and divider fitted to their own decks at the corner, and ten reference cycles on transistors alone, started in lock.
A bench takes 13 to 17 CPU minutes and about 4 more for the preset search (runs `loop_tt`, `loop_slow`, `loop_fast`
and `fracloop_tt`, on the cells as committed, with the preset band and vctrl of the last CI run). The settling run's
static phase error differs from the whole transistor loop's by up to 20 ps (36.6 against 17.1 ps at tt, 23.1 against
24.5 at fast, in the last CI run); the difference is not traced yet. The settling run's div edge is a fitted `tanh`
rather than the counter's flop, and its ring loads vctrl with an estimated 15 fF.

The figures the round still misses are the ring's: its local Kvco falls two to three times across the control window
because the ring runs near its natural speed at the top of the window, so the model's bandwidth and peaking, taken at
the worst local Kvco of every serving band, leave 2 to 5 MHz and 1.5 dB; its drift over temperature reaches 9.7% at
the fast corner; and the band margin follows from both. The attempts are recorded in `doc/notes/vco.md`. The PFD's
shortest reset pulse is 244 ps (plan 150 ps) and the ring takes 3.3 mW near 1 GHz (plan 2.0).

Planted faults (`tests/faults/`), each a patch on a copy; `signoff run` reruns its row at every corner. The model
bench in a fault copy reads the clean run's ring waveforms back from `build/ring/` where the ring, the bias block,
the corner and the deck are unchanged (loop notes), and simulates the rest. Results from the CI run of df80852 on a
clean clone:

| fault | slip | row | result |
|---|---|---|---|
| `prescaler_mc_swapped` | gates of the prescaler's mc pair swapped | divider_fmax | caught: 0 MHz at every corner |
| `prescaler_mc_swapped_search` | the same patch | search_margin | caught: -994.8 to -1917 MHz (no divider reach; 200 MHz less the highest trial) |
| `swapped_edge_preset` | the end check presets the wrong window edge | logic_bench | caught: 4 failures |
| `pump_unit_half` | pump unit sources at half width | peaking_n10 | pending: the row misses at fast without the fault |
| `prescaler_clocks_swapped` (`signoff/prescaler.toml`) | SA's clock switches drawn on the wrong clock lines in the layout script | lvs | caught: nets wired differently (`signoff run signoff/prescaler.toml --only faults`) |

The rows not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.

## Use

The tools come with the machine image: ngspice 45 (with XSPICE and `d_cosim`), Icarus Verilog 13, Python 3.11 with
numpy, gcc 12, GNU make, and `signoff`, the project's sign-off command; `make setup` installs pytest and cocotb 2.1 from PyPI.
quefrac needs `signoff`: it runs every bench at the corners and judges each figure against the specification's
limits. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every failure is on the pending list.

| command | what it does |
|---|---|
| `make test` | installs the Python packages, then runs the Python tests (measurements, band rules, model, loop bench), the accumulator testbench, the logic's reset test and the C tests of the bring-up code |
| `make layout` | draws the prescaler, `build/gds/prescaler.gds` (no GDS is committed) |
| `make c` | builds the bring-up code (`build/c/`: static and shared library, test program) with gcc |
| `make logic` | the cocotb bench of the logic around the loop model, every case, and the reset test |
| `make model` | block decks at one corner, then the model and the logic with the measured figures (about 10 CPU minutes) |
| `make loop` | the loop at 1 GHz at one corner: settling run, the model on the same step, ten cycles on transistors (about 20 CPU minutes) |
| `make fracloop`, `make tuning`, `make divider`, `make spur` | the other benches at one corner (`CORNER=slow` or `fast`) |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI (`doc/notes/crossings.md`) |
| `make signoff` | `signoff run signoff/quefrac.toml`, every bench at every corner |
| `make tables` | remakes the sizing tables |
| `make plots` | the lock transient plot, from the last `make loop`'s settling run |

CI (`.ci/run`) builds, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration, the
configurations side by side, printing each one's output when it ends.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one analog block a file |
| `top/` | the top level, included by the loop decks |
| `benches/` | plain ngspice decks, the loop and model benches (`loop.py`), the spur bench (`spur.py`), the logic bench (`logic/`); `dev/` and `crossings/` hold development configurations |
| `layout/` | the prescaler's layout script |
| `rtl/` | SystemVerilog of the logic |
| `c/` | C bring-up code, its shim header and tests |
| `model/` | the sampled loop model |
| `quefrac/` | measurement code of the loop and tuning benches, band rules |
| `sizing/` | gm/ID and inverter delay tables and their generator |
| `tests/` | Python tests, RTL testbenches, test cases (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the sign-off configurations (`quefrac.toml`, and `prescaler.toml` for the prescaler alone), the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
