# PFD design notes

The PFD is two dynamic flops with D tied high, a NAND of the two outputs that is pulled down through one of four
current legs, and an inverter that clears both flops. The leg chosen by d1 d0 sets the reset pulse width. `wide` is a
TSPC flop sampling `up | dn` on `refd`, the reference delayed 2.2 to 3.3 ns by one stage: a precharged node `w1`
discharged by a mirror whose reference is a resistor into a diode, sensed by an inverter with an lvt pfet and snapped
to ground by a feedback nfet once `refd` rises.

## Failures met

| failure | cause | fix |
|---|---|---|
| Delay capacitors changed nothing and the supply current rose by 60 uA | the MOS capacitors were wired with drain on the gate node, so they were diodes | wired as capacitors, then dropped (next row) |
| Switched MOS capacitors on the reset node added only 10 to 30 ps | an NMOS switch passes only up to vdd - Vt and the MOS capacitor is depleted below Vt, so little of it is seen at the 0.9 V crossing. Enough linear capacitance would cost 20 to 40 uW | the delay is set by the pull-down current of the selected leg, which costs no switched charge |
| Long legs gave shorter pulses than short ones | the legs sat below the NAND stack. The stack nodes, held at 0 V by the leg, shared charge with r0 and dropped it to 0.8 V at once | legs moved next to r0 |
| Shortest pulse is 240 ps, not 150 ps | five stages in the reset loop (qb, q, NAND, rst, flop node a), each 30 to 50 ps at typical. lvt devices in the loop gained only 20 ps | open, see below |
| 3 ns delay line drew 10 uA | two slow stages drove inverters with slow edges (crowbar current), and a long device gated by ref loaded ref with 18 fF more than div | one starved stage mirrored from a reference, switch next to the output node, dummy gates on div so both inputs see the same load |
| `wide` never set at the slow corner | the reference was a long regular pfet, whose threshold near 1 V left almost no current at ss, 125 C, so the delayed edge came after ref fell | long lvt pfet as the reference; delay 3.1 ns at typical, 4.1 ns slow, 2.1 ns fast (scratch transients of the PFD alone) |
| Always-on long device in series with the delay switch gave 0.3 ns instead of 1.5 ns | its channel charge was shared with the output node at the first instant | starving device mirrored from a reference, minimum size |
| `wide` was never clocked at ss, -40 C, 1.71 V (wide bench): `refd` peaked at 656 mV, and `wide` kept its power-up state. It also failed at ss, -40 C, 1.8 V and at ss, 27 C, 1.71 V, and in all nine sf cases of a scratch run at -40 to 125 C and 1.71 to 1.89 V | the lvt-pfet reference gave 0.71 of its typical current there (0.79 against 1.11 uA), and the sense inverter's regular pfet, near its 1 V threshold, pulled `refd` up so weakly that it was still rising when ref fell | the delay stage of the next section |
| With full swing on `refd`, `wide` stayed low in 3 of 16 mismatch samples at ss, -40 C, 1.71 V (scratch decks of the wide bench) | the TSPC's last stage stalled at 0.77 V, the keeper inverter's trip point, against the L 1 keeper nfet | keeper at L 2: 16 of 16 samples set and clear `wide` |
| Whole PFD drew 64 uW against 50 uW | oversized output drivers and delay line | drivers W 0.6/1.2, delay line above; 47 uW at typical (dev bench pump, schematic) |
| Its mismatch adds 3 to 14 ps to the pump bench's static offset at tt (four samples, pump notes) | minimum-size output inverters and pass gates set the up and dn edges | outputs and pass gates at twice the width moved the nominal offset from -8, -12, -2 ps to -44, -43, -31 ps (hand deck at the pump bench, tt, schematic): not adopted |
| Its mismatch adds 8 to 13 ps to the pump bench's worst sample at slow, seed 9, in CI of 8521712 (pump notes) | the pass gates (5 to 9 ps) and the flops' evaluate and clear devices (5 to 6 ps); the output inverters 1.5 ps or less | pass gates at W 0.84 and 1.26, L 0.3, and up output inverters at 2.5 times the width for larger pmos switches: the reset pulses grew from 244.5, 281.4, 385.0, 577.9 ps to 283.5, 318.7, 421.8, 613.0 ps at settings 0 to 3 (the pass gates load qbu, Xoub loads qu), so not adopted. Kept: Xod at W 0.42/0.84, which sets the pump's nominal offset near zero over the window; pulses 239.4, 278.1, 383.6, 576.9 ps. Hand runs of the model bench's reset deck at tt, schematic, nominal (build/work/rst/old, p1 and g2 at 8521712's deck with the cells of 8521712, attempt 19 and dffab33) |

## Delay of the wide flag

The delayed edge must reach the flop at full swing within the 5 ns that ref is high. The mirror XSs drains `w1`
directly and runs all the time; while ref is low the precharge pfet takes its current. Its reference is 1.04 MOhm
of xhigh_po into a diode, so the current follows (vdd - Vgs)/R and the delay follows R C, nearly free of the supply.
The stage draws about 1 uA in the reference and 1.9 uA in the mirror at tt; the PFD takes 55.1 uW at zero error
against 50.9 uW with the old stage (scratch deck of the wide bench's tt run, its own supply, cycles 55 to 85 ns).

Delay from ref to `refd` through vdd/2, and time from `refd` at 0.9 vdd to the fall of ref, in ns (wide bench, run
wide_fast at 95b3745, schematic, nominal devices):

| corner | -40 C, 1.71 / 1.8 / 1.89 V | 27 C | 125 C |
|---|---|---|---|
| tt | 2.74, 2.67, 2.63 (margin 2.08 to 2.25) | 2.77, 2.71, 2.67 (2.04 to 2.20) | 2.83, 2.77, 2.73 (1.99 to 2.11) |
| ss | 3.32, 3.19, 3.09 (1.45 to 1.72) | 3.28, 3.19, 3.12 (1.49 to 1.69) | 3.28, 3.23, 3.17 (1.47 to 1.63) |
| ff | 2.30, 2.25, 2.19 (2.58 to 2.71) | 2.34, 2.29, 2.26 (2.53 to 2.63) | 2.38, 2.34, 2.30 (2.48 to 2.58) |

At ss, -40 C, 1.71 V the 16 mismatch samples of row wide_flag_mismatch give 3.21 to 3.55 ns (2.7% sigma) and at
least 1.22 ns of margin. The rows wide_flag, wide_margin (at least 1 ns) and wide_flag_mismatch hold these.

Attempts, each on the wide bench's 27 nominal decks as at 8e725e8 (85 ns at a 50 ps step ceiling) and 16 scratch
mismatch samples at ss, -40 C, 1.71 V:

| attempt | change | delay over the 27 decks | sigma at ss, -40 C, 1.71 V | not kept because |
|---|---|---|---|---|
| 1 | lvt sense pfet and feedback nfet on the old mirror and switch | 1.94 to 3.32 ns | 11% (342 ps) | the L 3 mirror's mismatch, 14% at ss, 125 C |
| 2 | switch under a mirror of 3.4 um2, vbw decoupled, pfet reference at L 10 | 1.61 to 3.54 | 1.7% | the pfet reference's current spread 2.7 times over the corners (1.31 to 3.53 uA) |
| 3 | res_high_po reference (465 um), switch under a mirror of 0.84 um2 | 2.15 to 3.83 | 7.6% | at 3.4 um2 for matching, the mirror drew its channel charge from vbw each time the switch closed: 1.6 times the delay at tt and no full swing at ss |
| 4 | mirror always on, steered to vdd or to `w1` by a pfet and an nfet switch | 2.75 to 4.15 | 5.6% | the nfet switch's threshold, which sets where `w1` starts to fall, gave 88 ps of sigma alone |
| 5 | mirror drain on `w1`, precharge pfet as the steering, feedback through a ref switch, xhigh_po reference | 2.23 to 3.30 | 3.6% | kept |

With natives for the mirror `refd` lost full swing at ss; lvt nfets widened the spread to 2.02 to 3.80 ns; a sense pfet
of twice the length slowed `w1` without lowering the sigma. The kept stage also met all 18 cases of a scratch run at
sf and fs (-40 to 125 C, 1.71 to 1.89 V), 2.24 to 3.27 ns.

## Shortest reset pulse

Target 150 ps at setting 0 (plan). Up and down pulse widths with ref and div rising together, the model bench's reset
deck at tt with the pump's switches as load, schematic; the cell with the legs beside r0 gives 244, 280, 384 and
577 ps at settings 0 to 3 (CI run of df80852).

| attempt | change | setting 0 | cause |
|---|---|---|---|
| 1 | lvt devices in the reset loop | 20 ps shorter | five stages in the loop (qb, q, NAND, rst, node a), 30 to 50 ps each |
| 2 | three-stage loop: rst = NOR(qbu, qbd), legs in its pull-up, 3 um stack (scratch, tt) | 232 ps (329, 769, 1480 at settings 1 to 3, legs not resized) | the three series pfets driving both flops' clear and precharge gates (about 7 fF) are as slow as the two stages they replace |
| 3 | as 2 with a 6 um stack and leg 0 (scratch, tt) | 190 ps | the NOR's three series pfets still take 100 ps to raise rst; rst to node a to qb adds 90 ps (node crossings, scratch run) |

Not adopted: 190 ps still misses 150 ps, and the NOR loop ends the clear as soon as the first flop's qb rises, a race
on the other flop's node a that no corner or mismatch run has checked. The delay sets only the pump's overlap, and
settings 2 and 3 are within 5% of the plan; `pfd_reset_delay` stays open in signoff/pending.

## Open

- `wide` samples on the delayed ref edge only, so it flags ref leading by more than the delay and div leading by more
  than 10 ns less the delay. div leading by less than that, 6.7 ns at ss and 7.8 ns at ff, is not flagged.
- The `wide` threshold follows the delay line over the corners (2.2 to 3.3 ns), less the reset pulse that ends `up`.
