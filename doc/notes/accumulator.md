# Accumulator

The accumulator sets the fractional part of the divide ratio N + F/M. On every falling edge of `ref_clk` it adds F
to a residue that stays between 0 and M - 1. When the sum reaches M it subtracts M instead and raises `ovf` for that
reference cycle, and the counter then loads N + 1 in place of N. For F/M = 1/3 the residue runs 1, 2, 0, 1, 2, 0 and
`ovf` reads 0, 0, 1, so the ratio averages 5 + 1/3 at N = 5 (533.33 MHz). Over any M consecutive cycles exactly F
of them overflow.

The structure is the programmable-modulus accumulator of Veale, "Low phase noise 2 GHz fractional-N CMOS
synthesizer IC" (2010), section 4.3.3, rearranged so that the loop never forms the 7-bit sum. We compare the residue
with M - F, which comes from the static word, and take either residue - (M - F) or residue + F. The second is only
taken when it stays below M, so both fit in six bits. The loop is one 6-bit compare and one 6-bit add or subtract
ahead of seven falling-edge flip-flops, with a whole reference period to settle.

While `enable` is low the residue is held at zero and `ovf` stays low, so the divider runs at N and every enable
starts the pattern from the same point. A word with F of 0 never overflows, even with an M of 0 that the word check
rejects anyway. A word with F >= M is never applied, and the accumulator's behaviour for it is not tested.

## Ports

| port | dir | width | description |
|---|---|---|---|
| ref_clk | in | 1 | reference, the accumulator updates on its falling edge |
| rst_n | in | 1 | asynchronous reset, low active, clears the residue and `ovf` |
| enable | in | 1 | low holds the residue at zero and `ovf` low |
| f | in | 6 | numerator F, 0 to M - 1 |
| m | in | 6 | modulus M, 1 to 63 |
| ovf | out | 1 | registered overflow, the divide ratio of this reference cycle is n + ovf |

## Bridge into the transistor loop

The loop decks run the RTL on Icarus inside ngspice through one d_cosim instance. `benches/cosim/accumulator_cosim.sv`
wraps the module with one 15-bit input vector and a 1-bit output vector. `benches/cosim/accumulator_bridge.spice` is
included by the deck and uses the nets `ref_clk`, `ovf`, `vdd` and `vss`.

| stage | element | delay or edge |
|---|---|---|
| `ref_clk` into logic | adc_bridge at vdd/2, 3 fF on `ref_clk` | 100 ps, a clock buffer |
| rst_n, enable, F, M | DC sources through an adc_bridge at vdd/2 | 100 ps. rst_n rises at 3 ns |
| accumulator | d_cosim, Icarus | 300 ps output delay |
| back to analog | dac_bridge, 0 to vdd | 100 ps rise and fall |
| `ovf` | sky130_fd_sc_hd__buf_2, transistors from the kit's netlist | as simulated |

The 300 ps and half of the 100 ps ramp together come close to the clock-to-Q of sky130_fd_sc_hd__dfrtn_1 in the kit's
typical Liberty (0.30 ns falling and 0.36 ns rising at 3 fF). The deck sets F and M with `.param frac_f=1 frac_m=3`
(and `vdd`), and the fragment turns each bit into a DC level with a `.func`. The fragment includes the kit's
standard-cell netlist through `$PDK_ROOT`, which ngspice expands in an `.include`. It can't expand a variable in a
model parameter, so the fragment names the compiled model as `@VVP@` and the bench runner writes in the absolute path
of `build/cosim/accumulator.vvp`.

## Results

| check | run | result |
|---|---|---|
| RTL testbench, 12 fractions, enable, reset in mid-cycle | `make test-rtl`, Icarus 13, RTL | 14 passed, 0 failed |
| ovf high cycles out of 40 at F/M = 1/3 | `benches/dev/bridge.sp`, ngspice 45, tt, 27 C, 1.8 V | 13, pattern 0, 0, 1 from reset |
| falling `ref_clk` to `ovf` rising at the buf_2 output | same run | 548 ps |
| falling `ref_clk` to `ovf` falling at the buf_2 output | same run | 573 ps |
| run time of the bench | same run, one thread | 9.6 s, of which 5.8 s loads the models and 4.1 s is the transient |

The delays come from the bridge model with the kit's buf_2 as a schematic, loaded by sky130_fd_sc_hd__inv_1 and 5 fF.
They are not a figure of synthesised or routed logic. `ovf` settles about 4.4 ns ahead of the rising edge near which
the counter loads. The testbench compares every cycle with an add-then-wrap model, counts the overflows in every
window of M cycles, flags any `ovf` change away from a falling edge or reset, and flags x or z from the first reset on.
Each of eight mutated copies of the RTL (rising-edge clock, `>` for `>=`, combinational `ovf`, no reset of `ovf`,
synchronous reset, residue held while disabled, a wrong wrap, M - F off by one) failed it. Only the typical corner was
run, and the fracloop bench was not run here.

The dev bench runs in a scratch folder next to a copy of the fragment with `@VVP@` replaced:

```
make cosim
mkdir -p RUN && sed "s#@VVP@#$PWD/build/cosim/accumulator.vvp#" benches/cosim/accumulator_bridge.spice > RUN/accumulator_bridge.spice
cp benches/dev/bridge.sp RUN/ && cd RUN && ngspice -b bridge.sp
```

It prints `ovf_count`, `cycles`, `ovf_rise_delay_ps`, `ovf_fall_delay_ps` and `errors`, and exits with 1 on any error.

## d_cosim notes

| trouble | fix |
|---|---|
| d_cosim hands the first entry of its input list to the top bit of a vector port | the wrapper unpacks `{ref_clk, rst_n, enable, f, m}` in the list's order. The dev bench failed a copy with the whole list reversed (no overflow) and one with the F and M bits reversed (the 2/3 pattern) |
| a missing or unreadable .vvp only prints `Unable to open input file`. The run goes on with `ovf` low and the loop quietly divides by N | the bench runner must check that the file exists. The dev bench fails on the pattern, and a loop bench must count `ovf` pulses too |
| ngspice lowercases the whole model line, quoted path included, so a path with capitals is not found (same symptom as above) | the runner must give a path in lower case, for example a copy of the .vvp in the run folder |
| a model parameter can't read an environment variable | `@VVP@` is replaced by the runner. `.include $PDK_ROOT/...` does work, and fails the run when the variable is unset |
| a second `tran` in the same ngspice session leaves the Icarus side frozen and `ovf` never moves | one transient per ngspice process |
| two ivlng d_cosim instances in one deck crash ngspice (segmentation fault) | all logic that acts during a run goes into one wrapper and one instance |
| adc_bridge passes an edge at the next time point | the rising delay reads 548 ps at a 10 ps maximum step and 564 ps at 20 ps |
| XSPICE devices make ngspice reduce trtol to 1 | expected, more time points per edge |

A `signoff sim` of a 5-cycle copy of the dev deck, with `$ROOT/build/cosim/accumulator.vvp` in place of `@VVP@`,
passed at tt. signoff inlined the fragment, put only the two kit cells used into the run's cell file, and copied the
.vvp into the run folder under a lowercase name. A command bench that writes its own decks gets none of this and
substitutes `@VVP@` itself.
