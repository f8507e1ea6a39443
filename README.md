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
| charge pump | `cells/cp.spice` | Icp = (code + 3) x 5 uA, cascoded sources switched at the sources, dump node held at vctrl, replica loop; `preset` ties vctrl to vmid |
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

Figures from the schematic (estimated wire loads, no layout), at tt, 1.8 V, 27 C unless a corner is named. Each
names the bench run that made it; `signoff run signoff/quefrac.toml` remakes them all.

| figure | value | limit | run |
|---|---|---|---|
| RESULTS | | | |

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
