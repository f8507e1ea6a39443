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
             │   ▲ sclk sdata le rst_n          ► lock, cal_fail, word_err, vc_edge            │
             └───┴──────────────────────────────── div ◄───────────────────────────────────────┘
```

## Blocks

| block | cell | design |
|---|---|---|
| PFD | `cells/pfd.spice` | tri-state, two resettable flip-flops, reset delay set by `d1 d0`; `wide` flags the reference leading `div` by more than the PFD's delay line (its delay at each corner as the PFD notes give it); `div` leading is flagged only beyond 10 ns less that delay |
| charge pump | `cells/cp.spice` | Icp = (code + 3) x 3.3 uA from cascoded unit groups steered to vctrl or a dump held at vctrl by a complementary follower; replica loop with complementary pairs for up = down; while `preset` is high the output goes to the dump and a rail-to-rail driver sets C1 and vctrl to vlo, vmid or vhi as `psel` selects |
| loop filter | `cells/lpf.spice` | R1 = 14 kOhm (res_high_po) to C1 = 40 pF (MIM) at `vc1`, C2 = 0.8 pF on vctrl |
| VCO | `cells/vco.spice` | three-stage pseudo-differential ring on one shared current-fed rail (1.9 pF of MIM), six band bits of MIM groups; a tuning path (native V-I, L 1.75) and a fixed path from ivco whose gate line is filtered at 8 kHz (1 MOhm, 19.7 pF) and bypassed while `fast` is high, both switched by finger groups with the bands; level shifter to rail-to-rail outputs; 15 fF a ring node and 3 fF a plate of estimated wiring |
| prescaler | `cells/prescaler.spice` | CML 2/3, AND merged into the latches; `mc` reaches the B master through two inverters and is read at the edge that ends A = 1; drawn (`layout/prescaler.py`), and every bench simulates it extracted |
| CML to CMOS | `cells/cml2cmos.spice` | cross-coupled PMOS load, differential-to-single-ended stage, inverters |
| program counter | `cells/counter.spice` | TSPC on the falling edge of the prescaler clock, counts B = 2 to 5 prescaler cycles, `mc` high for A = 0 or 1 of them, D = n + ovf = 2B + A |
| bias | `cells/bias.spice` | PNP bandgap, Iref = Vref/Rb on res_high_po, cascoded PMOS outputs; vlo, vmid and vhi from a resistor ladder |
| vctrl monitor | `cells/vcmon.spice` | two comparators, vctrl against vlo (PMOS pair) and vhi (NMOS pair), 16 to 20 mV of hysteresis from a current the output steers into the winning diode, biased by the bias cell's `imon`; `vc_low` and `vc_high` at CMOS levels for the logic (`doc/notes/vcmon.md`) |
| output buffer | `cells/outbuf.spice` | matched inverter chains with a keeper, four stages, 100 fF load |
| logic | `rtl/quefrac_logic.sv` | 23-bit serial word with `word_err`, the accumulator (falling edge of `ref_clk`), start-up sequencer with band search over six bits, nearest-band trial and end check, lock and loss-of-lock detector, `vc_edge` when `vc_low` or `vc_high` holds 16 cycles in lock, clock gating once locked |
| loop model | `model/` | sampled loop: pump and filter as charge difference to voltage, band curves, divider, reset delay and preset driver, with bandwidth, peaking, step response and fractional spur |
| bring-up code | `c/quefrac.c` | C: exact N + F/M with the smallest M and the pump code for a rational rate, the 23-bit word, its write and a lock poll bounded by count, a status check that reports `vc_edge` and a new search on request, through a shim of three calls (`c/README.md`); C tests in `make test`, and the logic bench's `bringup_*`, drift_vc_edge and double_le cases on the logic and model |

`top/quefrac.spice` joins the analog blocks; until the logic is placed there, its outputs (preset, psel, codes, band,
`n`, `ovf`) and the monitor's `vc_low` and `vc_high` are ports of the top. The serial word and the start-up sequence are described in `doc/notes/logic.md`.
Sizes come from the gm/ID and inverter delay tables in `sizing/tables/`, which `sizing/gmid.py` generates.

The prescaler, the fastest circuit of the loop, is the one drawn block: a gdstk script, `layout/prescaler.py`, draws
it in 2046 um2 (44.6 x 45.9 um), two rows of transistors around a channel with the load resistors outside, the pairs
mirrored about their shared sources and the tails in a common centroid (`doc/notes/prescaler.md`). `make layout`
writes `build/gds/prescaler.gds`; `signoff/prescaler.toml` judges it alone (DRC in Magic and KLayout, LVS, bench
`divide` on the extracted netlist), and `signoff/quefrac.toml` simulates it extracted in every bench. The picture is
made from that GDS by `doc/plots/layout.py`.

![prescaler layout](doc/plots/prescaler_layout.png)

## Results

The datasheet, `doc/datasheet.md`, gives every row with its margin and source, the pattern jitter of each speed
bin, power and area by block, and the state of the release.

<!-- begin results: generated by doc/datasheet.py, do not edit -->
Generated by `doc/datasheet.py` from the CI run of 420003b. Worst figure at each corner (of both supplies and every mismatch sample), as `signoff` judged it; the datasheet gives margins and sources.

| figure | tt | slow | fast | limit | status | bench, from |
|---|---|---|---|---|---|---|
| lowest frequency over the bands | 302.6 (1.89 V) | 245.8 (1.89 V) | 397.9 (1.89 V) | at most 500 MHz | met | `tuning`, schematic, ring with 14 fF stand-ins |
| highest frequency over the bands | 1576 (1.71 V) | 1306 (1.71 V) | 1986 (1.71 V) | at least 1000 MHz | met | `tuning`, schematic, ring with 14 fF stand-ins |
| smallest overlap of serving bands | 16.06 (1.71 V) | 11.28 (1.71 V) | 21.58 (1.71 V) | at least 5 % | met | `tuning`, schematic, ring with 14 fF stand-ins |
| divider fmax, every modulus 5 to 11 | 2000 | 1400 | 2000 | at least 1100 MHz | met | `divider`, schematic, extracted prescaler |
| divider fmin, every modulus 5 to 11 | 200 | 200 | 200 | at most 450 MHz | met | `divider`, schematic, extracted prescaler |
| lock, integer mode at 1 GHz (tt) | locked | – | – | at least 1 | met | `loop`, schematic, extracted prescaler |
| lock, integer mode at 1 GHz | locked | locked | locked | at least 1 | met | `loop`, schematic, extracted prescaler |
| lock at 533.33 MHz (5 + 1/3) | locked | – | – | at least 1 | met | `fracloop`, schematic, extracted prescaler |
| static phase error | 28.73 | 23.6 | 26.84 | at most 80 ps | met | `loop`, schematic, extracted prescaler |
| power at 1 GHz, analog blocks | 4.937 | – | – | at most 6 mW | met | `loop`, schematic, extracted prescaler |
| model against transistors, 0.3 ns step | 9.043 | 9.033 | 10.64 | at most 20 % | met | `loop`, schematic, extracted prescaler |
| closed-loop bandwidth, N = 5 | 2.444 to 2.732 | 1.647 to 1.917 | 3.663 to 3.874 | 2 to 5 MHz | open | `model`, model |
| closed-loop bandwidth, N = 10 | 2.412 to 2.937 | 1.683 to 2.146 | 3.507 to 4.057 | 2 to 5 MHz | open | `model`, model |
| peaking, N = 5 | 0.9285 | 0.9953 | 0.8716 | at most 1.5 dB | met | `model`, model |
| peaking, N = 10 | 0.9378 | 0.9793 | 0.8994 | at most 1.5 dB | met | `model`, model |
| search margin | 601.3 | 285.3 | 1119 | at least 0 MHz | met | `model`, model |
| cold start to lock | 16.45 | 16.45 | 15.4 | at most 20 us | met | `model`, model |
| fractional spur at F/M = 1/2 | -34.23 | -40.22 | -28.56 | at most -25 dBc | met (stretch) | `model`, model |
| random jitter, 10 kHz to 50 MHz | 4.146 | 5.001 | 3.496 | at most 15 ps | met | `noise`, estimate, schematic |
| reference spur, integer mode | -53.98 | -51.8 | -57.86 | at most -35 dBc | met | `spur`, schematic, pump at its worst mismatch sample |
| duty cycle under mismatch | 48.98 to 51.29 | 48.83 to 51.1 | 48.84 to 50.57 | 47 to 53 % | met | `buffer`, schematic |
| PFD and pump static offset | 37.85 | 34.82 | 48.68 | at most 80 ps | met | `pump`, schematic |
| logic bench failures | 0 | – | – | at most 0 | met | `logic`, RTL against the model |
| logic bench cases | 25 | – | – | at least 8 | met | `logic`, RTL against the model |
| unknown outputs after reset | 0 | – | – | at most 0 | met | `logic`, RTL against the model |
| setup slack, routed logic | 0 | – | – | at least 0 ns | met | `flow`, routed logic, worse of its slow and fast timing (under tt) |
| hold slack, routed logic | 0.1546 | – | – | at least 0 ns | met | `flow`, routed logic, worse of its slow and fast timing (under tt) |
| route and antenna violations | 0 | – | – | at most 0 | met | `flow`, routed logic |
| timing derate | 5 | – | – | at least 5 % | met | `flow`, routed logic |
| logic power at 100 MHz | 0.4259 | – | – | at most 0.5 mW | met | `flow`, routed logic |
| total power, analog and logic | 5.363 | – | – | at most 6 mW | met | goal, schematic and routed logic |
| band margin | 108 (1.71 V) | -76.6 (1.71 V) | 15.8 (1.71 V) | at least 0 mV | open | `tuning`, schematic, ring with 14 fF stand-ins |
| pump charge per ps at code 7 (Icp) | 0.02897 | 0.02443 | 0.03687 | 0.0181 to 0.0598 fC/ps | met | `pump`, schematic |
| vctrl monitor, assert trip from its level | 32.36 | 31.51 | 31 | at most 40 mV | met | `vcmon`, schematic |
| vctrl monitor hysteresis | 17.12 to 19.72 | 16.22 to 20.42 | 16.5 to 18.32 | 10 to 40 mV | met | `vcmon`, schematic |
| bias Vref from its nominal copy, under mismatch | 1 | 1.351 | 1.035 | at most 2 % | met | `bias`, schematic |
| bias start-up on both ramps, under mismatch | 1 | 1 | 1 | at least 1 | met | `bias`, schematic |
| PFD `wide` set with ref 6 ns ahead, cleared at zero error | 1 | 1 | 1 | at least 1 | met | `wide`, schematic |
| PFD delayed reference, full swing before ref falls | 1986 | 1453 | 2481 | at least 1000 ps | met | `wide`, schematic |
| PFD `wide` set and cleared, under mismatch | – | 1 | – | at least 1 | met | `wide`, schematic |
| local Kvco over the window, serving bands (MHz/V) | 246.2 to 311.7 | 175 to 233.5 | 343.5 to 414.3 | 225 to 450 MHz/V (plan) | outside the specification | `tuning`, schematic, ring with 14 fF stand-ins |
| drift of a serving band, -40 to 125 C (%) | 2.611 | 5.596 | 6.794 | 2% (plan) | outside the specification | `tuning`, schematic, ring with 14 fF stand-ins |
| `mc` setup and hold at 1400 MHz (ps) | 523 and 900 | 308 and 1120 | 681 and 742 | no limit | outside the specification | `divider`, schematic, extracted prescaler |
| preset settling to 10 mV from the worst start (us) | 0.3058 | 0.36 | 0.2472 | 1 us (plan) | outside the specification | `pump`, schematic, worst of the samples and levels |
| prescaler alone, /2 and /3 alternating, fmax (MHz) | 2400 | 1900 | 3000 | at least 1100 MHz | outside the specification | `divide` of `signoff/prescaler.toml`, extracted |
<!-- end results -->

The crossing corners, outside CI, are in `doc/notes/crossings.md` (`make crossings`).

Mismatch: pump_offset (20 samples), duty (20 samples on the ring, its output stage and the buffer), the vctrl
monitor's rows, the bias rows vref_spread and bias_startup and wide_flag_mismatch (16 samples each, the last at ss,
-40 C, 1.71 V) are the worst of their samples.
ref_spur runs the bias, PFD, pump and filter at the pump bench's worst sample of each corner (by seed), with the ring
nominal. Every other figure is from nominal devices: tuning, divider, loop, fracloop, model, noise, pump_gain,
wide_flag and wide_margin (at -40, 27 and 125 C and 1.71, 1.8 and 1.89 V at each corner), and the logic's benches.

`loop` and `fracloop` run the specification's two runs under the same figure names. The settling run, with the PFD,
pump, filter and bias as transistors and the ring and divider fitted at the corner, gives the lock window and the
static phase error. Then two 300 ns runs on transistors alone start from one pre-rolled lock point, with and without
the 0.3 ns step: the step run's first ten reference cycles judge the count, slips and the correction's sign and give
power_mw, and `model_error_pct` is the model against the two runs' difference, free of the start's own transient
(fracloop runs ten cycles of the step run alone). The loop gain fitted to that difference is logged: 1.072, 1.052
and 1.119 of the model's at tt, slow and fast (3.07, 2.12 and 4.38 MHz against the model's 2.85, 2.01 and 3.88 MHz)
in the clean-clone CI run of 01eea9a (schematic, nominal). A bench took 677, 708 and 619 CPU s a corner there. A 2.2 us whole transistor loop at tt (hand run, cells of 9c4f068) gave -24.43 ps of static phase error
against the settling run's -42.15 ps; 13.4 ps of the gap was the settling run's 50 ps step, so it now steps at 20 ps
(-28.74 ps), and `doc/notes/loop.md` traces the rest. Until the switch vctrl is held at the preset by an ideal
switch, so the runs start under mismatch too. At what was then the pump's worst mismatch sample (fast, seed 9;
`make loop-worst-pump` at ec915f4, outside CI) the loop locked with -38.44 ps and 5.86 mW; only its settling run draws the
pump bench's mismatch values, and its transistor runs fit a loop gain 1.273 times the nominal model's (5.06 MHz, past
the bandwidth rows' 5 MHz, a figure no CI row judges). The PFD's delay stage of 8e725e8 changed the draws ahead of
the pump; the worst sample is now fast, seed 2, where this run has not been made.

The second ring (`doc/notes/vco.md`, chosen over a second candidate by comparison) meets bandwidth, peaking and
band margin at tt and fast and the jitter row everywhere. Its local Kvco spreads 2.35 times from slow to fast against
the 2.3 times the loop allows, so the slow corner misses bandwidth_n5 and bandwidth_n10 (1.65 and 1.68 MHz against 2)
and, with a drift of +5.6% there, band_margin at 1.71 V (-76.6 mV in the CI run of 561cac9); no scaling of its Kvco
meets both slow and fast. Its drift changes sign with the process (+5.6% at slow, -6.9% at fast) and misses the plan's
2% at every corner. At the crossing corners it misses band_margin only at ff, 125 C (-180.8 mV at 1.71 V).
The PFD's shortest reset pulse is 244 ps (plan 150 ps; three attempts in `doc/notes/pfd.md`).

Planted faults (`tests/faults/`), each a patch on a copy; `signoff run` reruns its row at every corner, and a
fault copy simulates every deck of that bench again. The clean-clone CI run of 561cac9 caught all three of
`signoff/quefrac.toml` in 100 s and the prescaler's own; the figures below are from the fault copies' single runs
(the pump_gain figures from a `--only faults` run on the commit that added that row, 7ed3804 to d52af88):

| fault | slip | row | result |
|---|---|---|---|
| `prescaler_mc_swapped` | gates of the prescaler's mc pair swapped | divider_fmax | caught: 0 MHz at every corner |
| `swapped_edge_preset` | the end check presets the wrong window edge | logic_bench | caught: 4 failures |
| `pump_unit_half` | pump unit sources at half width | pump_gain | caught at tt and slow: 0.0174 and 0.0144 fC/ps against at least 0.0181, 0.0233 at fast (286 s for the three corners; clean 0.0297 at tt) |
| `prescaler_clocks_swapped` (`signoff/prescaler.toml`) | SA's clock switches drawn on the wrong clock lines in the layout script | lvs | caught: nets wired differently (`signoff run signoff/prescaler.toml --only faults`) |

The model-bench twin of `prescaler_mc_swapped` on search_margin was dropped: it planted the same patch, which the
divider bench fails in its first fixed run, and reran the whole model bench at every corner.

The rows not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.

## Use

The tools come with the machine image: ngspice 45 (with XSPICE and `d_cosim`), Icarus Verilog 13, Python 3.11 with
numpy, gcc 12, GNU make, OpenROAD, Yosys (with `read_slang`) and the OpenROAD flow scripts in `$FLOW_HOME`, and `signoff`, the project's sign-off command; `make setup` installs pytest and cocotb 2.1 from PyPI.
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
| `make fracloop`, `make tuning`, `make divider`, `make spur`, `make noise`, `make wide` | the other benches at one corner (`CORNER=slow` or `fast`) |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd (`build/flow`), then its timing at both slow Liberty files (ss_n40C_1v60 and ss_100C_1v60, max RC) and at ff_n40C_1v95 (min RC) with the enable latches' borrow left, route and antenna checks and power in lock (`doc/notes/flow.md`; about 4.5 minutes on 2 cores, flow run at commit 0ba0d15) |
| `make datasheet RUN=... COMMIT=...` | the generated tables of `doc/datasheet.md` and the Results table below, from a sign-off run folder |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI (`doc/notes/crossings.md`) |
| `make signoff` | `signoff run signoff/quefrac.toml`, every bench at every corner |
| `make tables` | remakes the sizing tables |
| `make plots RUN=... COMMIT=...` | the plots of `doc/plots/` from a sign-off run folder (band curves, lock transient, prescaler layout, phase noise by source at slow); `make flow-plot` draws the routed logic beside the prescaler |

CI (`.ci/run`) builds, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration, the
configurations side by side, printing each one's output when it ends. Its last line is CI's whole CPU time (user and
system of every step and simulator) beside its wall time; it must stay under 200 CPU minutes, so that CI ends within
its 120 minutes on a machine of 2 cores. The clean-clone CI run of 420003b took 179.3 CPU minutes (24.7 minutes
wall on 8 cores) with the wide bench's 43 runs, those of 4d63d45 and 0877a04 189.2 and 193.2 (the last with that bench
at twice its present cost), and that of 01eea9a, before the wide bench, 152.4; nearly the same benches took 346.4 CPU
minutes at 561cac9 on an earlier host of this machine kind, so the margin rests on the host. No bench keeps a run for another bench, a later run or a fault copy.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one analog block a file |
| `top/` | the top level, included by the loop decks |
| `benches/` | plain ngspice decks, the loop and model benches (`loop.py`), the spur bench (`spur.py`), the noise bench (`noise.py`), the logic bench (`logic/`); `dev/` and `crossings/` hold development configurations |
| `layout/` | the prescaler's layout script |
| `rtl/` | SystemVerilog of the logic |
| `flow/` | the logic's OpenROAD flow: configuration, constraints, lock testbench for power, the script and its report readers |
| `c/` | C bring-up code, its shim header and tests |
| `model/` | the sampled loop model |
| `quefrac/` | measurement code of the loop and tuning benches, band rules |
| `sizing/` | gm/ID and inverter delay tables and their generator |
| `tests/` | Python tests, RTL testbenches, test cases (`cases/`) and planted faults (`faults/`) |
| `signoff/` | the sign-off configurations (`quefrac.toml`, and `prescaler.toml` for the prescaler alone), the locked limits and the pending list |
| `doc/` | datasheet and its generator, design review, design notes and plots |
