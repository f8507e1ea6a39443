# quefrac

quefrac is the clock generator of a DRAM PHY on SKY130 at 1.8 V. It multiplies a 100 MHz reference to an exact
rational clock from 500 to 1000 MHz: the feedback divides by N + F/M, with N from 5 to 10 and a first-order
accumulator of programmable modulus M (1 to 63) switching a pulse-swallow divider between N and N + 1 once per
reference cycle. Bins such as 533.33 MHz (5 + 1/3) and 666.67 MHz (6 + 2/3) therefore come out exact from the one
reference, and the low division keeps in-band noise low. Every analog block is a hand-written transistor netlist on
the kit's devices; the accumulator is SystemVerilog and runs in the transistor loop through ngspice's `d_cosim`.

```
ref_clk ──► pfd ──up/dn──► cp ──► lpf ──vctrl──► vco ═══op/on═══► outbuf ──► clk_out
             ▲                    R1 C1 C2         ║ ▲ band b[4:0]
             │                                     ╚═► prescaler 2/3 ═► cml2cmos ──► counter ──┐
             │                                              ▲ mc ◄───────────────────┘  ▲ n[3:0], ovf
             │                                bias: icp, ivco, icml, ic2c, vmid         │
             │                      accumulator (rtl/, falling edge of ref_clk) ──ovf───┘
             └──────────────────────────────── div ◄────────────────────────────────────┘
```

## Blocks

| block | cell | design |
|---|---|---|
| PFD | `cells/pfd.spice` | tri-state, two resettable flip-flops, reset delay set by `d1 d0`; `wide` flags a phase error over 3 ns |
| charge pump | `cells/cp.spice` | Icp = (code + 3) x 5 uA from unit sources enabled in groups by the code, steered at the cascode drains to vctrl or a dump node held at vctrl, replica loop for up = down; `preset` ties vctrl to vmid |
| loop filter | `cells/lpf.spice` | R1 = 14 kOhm (res_high_po), C1 = 40 pF (4 x 6 MIM units), C2 = 0.8 pF |
| VCO | `cells/vco.spice` | three-stage pseudo-differential current-starved ring, cross-coupled phases, 5-bit MIM bands, tuning current scaled with the band |
| prescaler | `cells/prescaler.spice` | CML 2/3, AND merged into the latches, `mc` retimed on the prescaler clock |
| CML to CMOS | `cells/cml2cmos.spice` | cross-coupled PMOS load, differential-to-single-ended stage, inverters |
| program counter | `cells/counter.spice` | TSPC, counts B = 2 to 5 prescaler cycles, `mc` high for A = 0 or 1 of them, D = n + ovf = 2B + A |
| bias | `cells/bias.spice` | PNP bandgap, Iref = Vref/Rb on res_high_po, cascoded PMOS outputs, vmid divider |
| output buffer | `cells/outbuf.spice` | matched inverter chains with a keeper, four stages, 100 fF load |
| accumulator | `rtl/accumulator.sv` | first order, modulus M, overflow when acc >= M - F, registered `ovf` |

`top/quefrac.spice` joins the blocks; until the logic is placed there, the register word, band and `ovf` are its
ports. Sizes come from the gm/ID and inverter delay tables in `sizing/tables/`, which `sizing/gmid.py` generates.

## Results

Figures from the schematic (estimated wire loads, no layout), at tt, 1.8 V, 27 C unless a corner is named, from
the benches of one `signoff run signoff/quefrac.toml` (the CI run of these cells); the last column names the bench.

| figure | value | limit | run |
|---|---|---|---|
| lock, integer mode at 1 GHz (N = 10) | locked at tt, slow and fast; 6.2, 7.1 and 16.1 ps p-p over the last 0.5 us | locked, under 100 ps p-p | `loop` at each corner |
| static phase error | 9.1 ps at tt, 12.4 ps at slow, 1.6 ps at fast | 80 ps | `loop` at each corner |
| power at 1 GHz, analog blocks | 4.44 mW at tt (3.60 slow, 5.85 fast) | 6 mW at tt | `loop` at each corner |
| lock at 533.33 MHz (5 + 1/3), accumulator in the loop | locked; pattern 1.28 ns p-p, 16 overflows in 49 cycles | within 1.2 output periods (2.25 ns) | `fracloop` at tt |
| lowest frequency over the bands | 370 MHz (worst: fast, 1.89 V) | 500 MHz | `tuning` at each corner, 1.71 and 1.89 V |
| highest frequency over the bands | 1219 MHz (worst: slow, 1.71 V) | 1000 MHz | `tuning` as above |
| smallest overlap of serving bands | 6.3% (slow, 1.71 V) | 5% | `tuning` as above |
| Kvco near 1 GHz | 302 MHz/V at tt, 261 to 390 over corners | | `tuning` as above |
| divider, every modulus 5 to 11 | 200 to 2000 MHz at every corner (the lowest and highest tried) | 1100 MHz fmax, 450 MHz fmin | `divider` at each corner |
| duty cycle at 1 GHz | 49.2 to 51.3%, 20 mismatch samples at each corner | 47 to 53% | `buffer` |
| PFD and pump static offset | worst of 20 mismatch samples: 29.8 ps at tt, 50.3 ps at slow, 32.9 ps at fast | 80 ps | `pump` at each corner |

The transient of the `loop` bench took 17.1 CPU minutes at tt (16.4 slow, 18.0 fast) and `fracloop` 20.2, with
every bench of the run sharing the eight cores. The lock transient at tt (from a `loop` run on the same cells):

![lock transient](doc/plots/lock_transient_tt.png)

The plan's figures that the first cut does not hold, none of them a row of the specification: the PFD's shortest
reset pulse is 243 ps (plan 150 ps), Kvco is 302 MHz/V (plan 200), the ring takes 2.26 mW at 1 GHz (plan 2.0) and
the band set spans 244 to 1494 MHz at tt (plan 330 to 1540). Under mismatch the bias currents spread by -8 to +30%
(16 fixed-seed draws of the bias block alone at tt), because the kit's lvt threshold mismatch sits in the bandgap's
amplifier and the output units.

The rows not met yet, and the parts not built yet, are listed with their reasons in `signoff/pending`.

## Use

The tools come with the machine image: ngspice 45 (with XSPICE and `d_cosim`), Icarus Verilog 13, Python 3.11 with
numpy, GNU make, and `signoff`, the project's sign-off command. quefrac needs `signoff`: it runs every bench at the
corners and judges each figure against the specification's limits. Only its last line SIGNOFF PASS means signed off;
SIGNOFF OPEN means every failure is on the pending list.

| command | what it does |
|---|---|
| `make loop` | builds the accumulator, runs the whole transistor loop at 1 GHz at tt and prints `locked`, `static_phase_error_ps` and `power_mw` (about 20 CPU minutes) |
| `make test` | installs pytest, then runs the measurement tests and the accumulator testbench |
| `make fracloop`, `make tuning`, `make divider` | the other benches at one corner (`CORNER=slow` or `fast`) |
| `make signoff` | `signoff run signoff/quefrac.toml`, every bench at every corner |
| `make tables` | remakes the sizing tables |
| `make plots` | the lock transient plot, from the last `make loop` |

CI (`.ci/run`) builds, runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one analog block a file |
| `top/` | the top level, included by the loop decks |
| `benches/` | plain ngspice decks and the loop benches (`loop.py`); `dev/` holds single-block and behavioural development benches |
| `rtl/` | SystemVerilog |
| `quefrac/` | measurement code of the loop benches |
| `sizing/` | gm/ID and inverter delay tables and their generator |
| `tests/` | Python tests and the RTL testbench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
