# Charge pump design notes

Each side is a bank of unit current sources (3 always on, 1, 2 and 4 by c0 c1 c2), each group with its own enable
switch at the sources and its own cascode, and a switch pair at the summing node that steers the current to the
output or to a dump node. Iu = 3.3 uA: the bias block's icp unit (5.2 uA at tt) feeds a reference 1.54 units wide.
The output reaches vctrl through a transmission gate that opens while `preset` is high, when a second gate ties it
to the dump, so the sources stay on and settled through preset. A follower with complementary pairs holds the dump
at vctrl. A replica of two units each way, with its drains at vrep, is compared with vctrl by an amplifier with
complementary pairs that sets the up-side gate vbp through a diode, so the up current follows the down current over
the whole window.

The preset driver is a rail-to-rail follower on vc1 (C1's node): a pmos and an nmos pair whose drain currents cross
to both outputs, eight-times mirrors as outputs (0.2 mA), tails of 8 Iu a side. While `preset` is high it draws
an estimated 0.5 mW (hand figure from its bias, not measured alone), and nothing while it is low. `psel` selects vlo, vmid or vhi into its
input; a gate across R1 ties vctrl to vc1 while `preset` is high. With `preset` low the tails are off, the output
gates are clamped to the rails and series switches open the outputs.

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| up, upb, dn, dnb | in | PFD outputs, complementary |
| c2, c1, c0 | in | pump code: Icp = (code + 3) x Iu |
| icp | in | bias unit current into the pump's reference diode |
| preset | in | high: driver on, pump output to the dump |
| psel1, psel0 | in | 00 vmid, 01 vlo, 10 vhi, 11 vmid |
| vlo, vmid, vhi | in | preset levels from the bias block |
| vctrl | out | pump output, filter's R1 and C2 |
| vc1 | out | preset driver output, filter's C1 |

## Failures met

| # | failure | cause | fix |
|---|---|---|---|
| 1 | Up current fell 7% at vctrl 1.3 V | the replica amplifier's PMOS pair and tail ran out of headroom above about 1.0 V | lvt tail at a low Vsd and wide input devices in weak inversion; later complementary pairs (row 12) |
| 2 | Up current still fell 4% at 1.3 V | PMOS units at Vov 0.2 V and 0.11 V across the steering switch left no room for the cascode | PMOS units W 8 (Vov 0.14 V), switches W 4 |
| 3 | Floating internal node in the source groups | the PMOS group subcircuit used vss without a port | vss added to its ports |
| 4 | 61 ps static offset at typical | the switches sat at the cascode sources, so an idle cascode's source node floated 0.25 to 0.3 V from its on value and most of a 270 ps pulse went into recharging it | cascodes always on, switches at their drains; the offset fell to 2 ps (dev bench pump at typical, schematic, vctrl held by a source) |
| 5 | Dump node runs to a rail in a DC test with one side on | the follower sinks or sources only 2 Iu against the up to 10 Iu of the side that is off | harmless for the static current figures; in lock both sides switch together and the dump carries no net current |
| 6 | Up and down 3% apart at code 0, and Iu 2% lower at code 7 than at code 0 | one cascode a side: its current density, so the units' drain voltage, changed with the code, while the replica's did not; the units sat at only 0.18 to 0.24 V | a cascode in each group at the replica's density, and cascode gates that put the units at 0.34 V: up and down within 0.2% at codes 0 and 7 over the window at every corner (dev bench pump) |
| 7 | Preset levels 8 to 10 mV towards mid-rail at the window edges | the driver's L 0.5 output mirrors worked at a Vds far from their diodes' | mirrors and outputs at L 1: 1.7 mV at vlo, 4.6 mV at vhi (tt) |
| 8 | The off driver leaked 2.4 nA into vc1 at 27 C | an lvt output pfet with its gate clamped to vdd still conducts | series switches of regular devices at L 0.3: 43 pA at slow, 2 pA at tt and fast |
| 9 | After a preset from a rail, vrep took 1.2 us to follow and the dump sat at a rail | vrep slews at the replica's difference current into 3 pF | tried tying vrep to the driver while `preset` is high: the replica loop then re-settled over 100 ns after release and the first cycles carried 17 fC. Not kept: the replica tracks through preset, and the start-up wait (1.5 us) and the end-check wait (1 us, a 0.4 V step) cover it |
| 10 | The pump bench's charge per cycle drifted by 0.5 fC over the first ten cycles | the replica loop (dominant pole at vrep, 3 pF) settles over about seven cycles after any disturbance, here the release of preset | the bench starts from an op with vctrl and vc1 held and the pump idle, and reads cycle 7 |
| 11 | The pump bench took 5.5 CPU minutes a sample | zero-amplitude clock pulses still set breakpoints, so the 1.2 us preset runs stepped at 50 ps | clock edges moved beyond the preset runs (1.6 s a run); 20 ps steps in the offset runs read within 2 ps of 5 ps steps |
| 12 | Static offset +22 ps at vctrl = vdd - 0.5 V, and 54 to 88 ps in 4 of 20 samples at tt | the up cascodes were in triode at the top of the window (0.06 V across them), and the dump follower's short, narrow pairs left 10 to 24 mV of offset; each switching moves about 45 fF of summing node between dump and vctrl | cascode gate for 0.35 V on the units; follower pairs W 20 L 1 and mirrors L 4 (nmos) and L 2 (lvt pmos): +3 ps nominal, samples 1 to 4 at the top from 41, 23, 17, 51 ps to 28, 3, 0, 11 ps |
| 13 | A two-unit replica changed the same four samples by at most 4 ps | the replica's unit mismatch is not the main term | kept; the remaining spread follows vctrl, which points at the switches and the follower |
| 14 | One of 20 samples at tt never came within 10 mV of vlo (11.6 mV off), another took 0.41 us at vmid | the driver's pairs (W 16 L 1, lvt on one side) and L 1 mirrors left about 5 mV of offset per sigma | pairs W 32 L 1, mirrors and outputs at L 2 and twice the width; 1.3 to 2.0 mV nominal at tt, settling 0.23 to 0.29 us (was 0.17 to 0.23) |

## Results

Schematic with estimated wire loads. Dev bench `pump` of `benches/dev/dev.toml`
(`signoff sim benches/dev/dev.toml pump --corner C --samples 0`): static currents with up or dn held and the
output on a source, bias block on icp; levels held by the driver on the filter; leakage of the off driver into vc1.

| corner | Icp code 7, up / dn (uA) | Icp code 0, up / dn (uA) | largest change over 0.5 V to vdd - 0.5 V (%) | driver error at vlo, vmid, vhi (mV) | off-driver leakage into vc1 (nA) |
|---|---|---|---|---|---|
| tt | 32.87 / 32.86 | 9.86 / 9.86 | 0.13 | +1.5, -1.3, -2.0 | 0.002 |
| slow | 27.92 / 27.91 | 8.39 / 8.38 | 0.51 | +1.7, -1.3, -3.1 | -0.05 |
| fast | 38.60 / 38.60 | 11.58 / 11.58 | 0.09 | +1.8, -1.2, -1.9 | 0.002 |

Iu is 3.29 uA at tt and follows the bias unit (Vref/Rb) to 2.79 uA at slow and 3.86 uA at fast. The bench prints the
levels against 0.5 V, vdd/2 and vdd - 0.5 V; the driver error above takes off the ladder's own 25 mV at slow and fast
(bias notes), so it is against the bias level.
With the driver on, the supply of the bias block and both pumps of that bench draws 0.68, 0.90 and 0.76 mW at tt for
vlo, vmid and vhi.

Pump bench (`signoff sim signoff/quefrac.toml pump --corner C -j 2`, 20 mismatch samples; row pump_offset,
limit 80 ps): PFD and pump into the filter cell, clocks buffered by two inverters behind 100 ohm and 80 ps edges,
delay setting 1, code 7. The offset is where the charge per cycle crosses zero, from cycle 7 (div with ref) and
cycle 8 (div 100 ps late); preset settling is from the worst of four starts (both rails and the other two levels),
within 10 mV of the selected level on both vctrl and vc1.

| corner | offset_ps, worst of 20 | signed offset at 0.5 V / vdd/2 / vdd - 0.5 V, range (ps) | gain (fC/ps) | preset_lo_us | preset_mid_us | preset_hi_us | final error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 45.5 (7.3 to 45.5) | -45.5..39.2 / -41.0..18.4 / -33.8..39.1 | 0.024 to 0.037 | 0.24 to 0.30 | 0.21 to 0.25 | 0.26 to 0.32 | at most 6.0 |
| slow | 66.0 (7.9 to 66.0) | -59.1..44.7 / -45.9..33.5 / -32.7..66.0 | 0.019 to 0.034 | 0.29 to 0.37 | 0.21 to 0.28 | 0.26 to 0.34 | at most 6.1 |
| fast | 41.5 (6.9 to 41.5) | -37.7..21.1 / -39.5..1.0 / -41.5..18.4 | 0.028 to 0.047 | 0.19 to 0.24 | 0.16 to 0.20 | 0.21 to 0.26 | at most 6.2 |

Nominal (no mismatch, same bench): offset -8.8, -12.3 and -0.9 ps at tt and -14.0, -6.8 and +12.0 ps at slow; preset
settling 0.28, 0.23 and 0.29 us at tt. The bench takes about 40 to 70 s of CPU a sample. Row pump_offset is met at
every corner on the schematic.

## Open

- The offset spread grows towards the top of the window; its source (switch charge, follower, PFD) is not yet split.
- The replica loop settles over about 70 ns after a disturbance and slews at about 1 V/us; no loop-gain run has
  measured its phase margin.
- The PMOS dump switch passes only down to about 1.05 V with vctrl at 0.5 V, and the NMOS switches only up to about
  0.8 V at the top. Both switches of a side pass the same current, so the summing node does not move between states.
