# PFD design notes

The PFD is two dynamic flops with D tied high, a NAND of the two outputs that is pulled down through one of four
current legs, and an inverter that clears both flops. The leg chosen by d1 d0 sets the reset pulse width. `wide` is a
TSPC flop clocked by ref delayed about 3 ns in one current-starved stage, sampling `up | dn`.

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
| Whole PFD drew 64 uW against 50 uW | oversized output drivers and delay line | drivers W 0.6/1.2, delay line above; 47 uW at typical (dev bench pump, schematic) |
| Its mismatch adds 3 to 14 ps to the pump bench's static offset at tt (four samples, pump notes) | minimum-size output inverters and pass gates set the up and dn edges | outputs and pass gates at twice the width moved the nominal offset from -8, -12, -2 ps to -44, -43, -31 ps (hand deck at the pump bench, tt, schematic): not adopted |
| Its mismatch adds 8 to 13 ps to the pump bench's worst sample at slow, seed 9, in CI of 8521712 (pump notes) | the pass gates (5 to 9 ps) and the flops' evaluate and clear devices (5 to 6 ps); the output inverters 1.5 ps or less | pass gates at W 0.84 and 1.26, L 0.3, and up output inverters at 2.5 times the width for larger pmos switches: the reset pulses grew from 244.5, 281.4, 385.0, 577.9 ps to 283.5, 318.7, 421.8, 613.0 ps at settings 0 to 3 (the pass gates load qbu, Xoub loads qu), so not adopted. Kept: Xod at W 0.42/0.84, which sets the pump's nominal offset near zero over the window; pulses 239.4, 278.1, 383.6, 576.9 ps. Hand runs of the model bench's reset deck at tt, schematic, nominal (build/work/rst/old, p1 and g2 at 8521712's deck with the cells of 8521712, attempt 19 and dffab33) |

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
  than 10 ns less the delay. div leading by 3 to 7 ns is not flagged.
- The `wide` threshold follows the delay line over the corners (2.1 to 4.1 ns).
