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
| 15 | Worst static offset of 20 samples 49.6, 65.0 and 43.3 ps at tt, slow and fast (CI of 26ac174), against 40 ps in the static phase error budget | split at tt by taking the mismatch off one group at a time (table below): units and replica up to 38 ps, the nmos steering switches near the top of the window up to 25 ps (saturated there, so nc steps by their threshold difference each time the current steers), the PFD 3 to 14 ps; follower and replica amplifier at most 4 ps | nmos switches W 2 L 0.3, four times the area (attempt 5); the replica's share is open (attempts 1, 2, 7, 9) |
| 16 | The pump bench took about 59 CPU s a sample, an hour of CI | three 85 ns runs at 20 ps steps; the replica loop is still moving 0.6 ps a cycle at cycle 7, so the runs can't be shorter, and larger steps misread the charge (below) | KLU (identical offsets, about 13% less CPU) and preset settling from the farther rail at 10 ns steps, four runs for six: 61 against 79 CPU s for tt sample 1 on the loaded machine, the same offsets; the 15 s aim is not met |

## Offset attempts

Hand decks of the pump bench, tt, schematic, at the instance order of 26ac174 and trtol=1 with 0.2 ns steps (these read
0.1 to 3.3 ps off the bench's 20 ps steps); folders under build/work/exp/. Signed offset at 0.5 V, vdd/2 and
vdd - 0.5 V in ps. Nominal at 26ac174: -8.2, -11.6, -2.2 (N0).

Split, offset with all mismatch and the change when one group's mismatch is taken off (mult 1e8 on its devices):

| sample | all | units and replica | nmos and pmos steering switches | PFD | follower |
|---|---|---|---|---|---|
| 2 | -10.1, -28.8, -16.9 | +16.6, +7.2, +10.6 | -8.0, -14.2, -16.5 | -6.2, -5.4, -5.6 | -1.5, 0, +0.6 |
| 3 | +39.4, +6.8, +10.6 | +28.6, +11.3, +16.6 | +5.7, -4.7, -17.8 | +12.1, +13.4, +14.2 | +4.1, +0.7, +0.9 |
| 13 | -40.1, -33.4, -40.7 | -38.1, -17.0, -28.0 | +1.7, -7.8, -14.9 | +2.8, +3.4, +2.9 | not run |
| 16 | -24.1, -43.3, -46.5 | -7.4, -4.0, -6.4 | -3.1, -16.9, -25.0 | -3.7, -7.2, -8.1 | not run |

The replica amplifier's share was 0.1 ps or less (sample 2, 3). At 9eaa86b, slow sample 19 at 0.5 V only (bench
settings, build/work/exp/W19_*): -69.9 ps with all mismatch; the replica (its units, cascodes and the nmos reference)
+50.4, the groups' units +9.4, the steering switches +3.3, the groups' cascodes -0.3, the PFD -1.6.

| # | change | nominal | samples | result |
|---|---|---|---|---|
| 1 | replica units at L 4, W/L kept (T1) | | sample 1 -243, -164 | not kept: L 4 is another model bin than the units' L 2 |
| 2 | replica of L 2 units two in series, four times the area at the same current (T2) | +42.2, +7.0, +30.1 | | not kept: a stack does not track a single unit over the window |
| 3 | both switch pairs at four times the area, nmos W 2 L 0.3, pmos W 8 L 0.3 (T3) | +24.5, +15.7, +21.9 | | not kept: the pmos pair's charge moves the nominal offset |
| 4 | transmission gates as switches, a pmos W 2 beside each nmos switch and an nmos W 2 beside each pmos one (T4) | -25.0, +10.2, +10.6 | | not kept |
| 5 | nmos switches W 2 L 0.3 (T5) | -6.3, -12.7, -5.2 | same draws at 9eaa86b with the old switches (O_tt_19, O_slow_19, O_tt_7, O_slow_4, bench settings): tt 19 -55.7, -50.2, -50.5 to -49.1, -36.3, -35.8; slow 19 -81.6, -58.9, -54.0 to -70.2, -37.5, -33.2; tt 7 -31.6, -29.9, -40.7 to -29.3, -27.3, -36.9; slow 4 +6.8, +22.8, +45.5 to +9.5, +24.4, +43.0 | kept; the spur bench's ripple rose from 9 to 42 uV (Results) |
| 6 | PFD outputs and pass gates twice as wide (P1) | -44.4, -42.8, -31.3 | | not kept |
| 7 | replica of 4 and 8 units a side, 6.6 and 20 uA more (R4, R8) | -7.9, -10.9, -1.9 and -7.5, -10.0, -1.5 | sample 16 -22.2, -41.2, -43.9 and -20.5, -38.9, -41.2; sample 3 +35.8, +6.0, +9.1 and +32.8, +5.7, +8.2 | not kept: 12 and 36 uW on the pump's 153 uW |
| 8 | delay setting 0, shortest reset (D0) | -8.1, -14.0, -6.2 | sample 16 -22.9, -44.4, -49.8; sample 3 +37.5, +4.0, +4.3 | not kept: the loop's setting 1 stays |
| 9 | as 7 with 8 units a side at 9eaa86b (R8x, bench settings, offset only) | | tt 19 -29.2, -25.0, -20.9 (from -49.1, -36.3, -35.8); tt 2 -30.0, -24.3, -18.0 (from -46.4, -34.1, -30.7) | not kept: 36 uW more; the two worst samples at tt come under 40 ps |

Charge per cycle at larger steps, sample 1 at 0.5 V (5 ps steps read -34.4 ps): 40 ps steps read 0.25 fC (9 ps) high and
60 ps steps 0.57 fC (20 ps) low at the default trtol; breakpoints every 50 to 100 ps around each edge with 0.1 to 0.2 ns steps read
2.7 to 4.3 ps off (the step after each breakpoint is first order); trtol=1 with 0.2 ns steps read within 0.5 ps there but
3.2 ps off at sample 16 and 2.7 ps off at sample 13, and with 1 ns steps 12 ps off at sample 13. 20 ps steps read within
0.2, 0.5 and 1.1 ps of 5 ps steps at samples 16, 13 and 1.

## Results

Schematic with estimated wire loads. Dev bench `pump` of `benches/dev/dev.toml`
(`signoff sim benches/dev/dev.toml pump --corner C --samples 0`, runs build/work/dev_tt, dev_slow and dev_fast at
9eaa86b, nominal): static currents with up or dn held and the
output on a source, bias block on icp; levels held by the driver on the filter; leakage of the off driver into vc1.

| corner | Icp code 7, up / dn (uA) | Icp code 0, up / dn (uA) | largest change over 0.5 V to vdd - 0.5 V (%) | driver error at vlo, vmid, vhi (mV) | off-driver leakage into vc1 (nA) |
|---|---|---|---|---|---|
| tt | 32.87 / 32.87 | 9.86 / 9.86 | 0.13 | +1.5, -1.3, -2.0 | 0.002 |
| slow | 27.92 / 27.91 | 8.39 / 8.38 | 0.43 | +1.7, -1.3, -3.1 | -0.05 |
| fast | 38.61 / 38.60 | 11.59 / 11.58 | 0.08 | +1.8, -1.2, -1.9 | 0.002 |

Iu is 3.29 uA at tt and follows the bias unit (Vref/Rb) to 2.79 uA at slow and 3.86 uA at fast. The bench prints the
levels against 0.5 V, vdd/2 and vdd - 0.5 V; the driver error above takes off the ladder's own 25 mV at slow and fast
(bias notes), so it is against the bias level.
With the driver on, the supply of the bias block and both pumps of that bench draws 0.68, 0.90 and 0.76 mW at tt for
vlo, vmid and vhi.

Pump bench (`signoff sim signoff/quefrac.toml pump --corner C -j 2`, 20 mismatch samples; row pump_offset,
limit 80 ps; the budget's share is 40 ps): PFD and pump into the filter cell, clocks buffered by two inverters behind
100 ohm and 80 ps edges, delay setting 1, code 7. The offset is where the charge per cycle crosses zero, from cycle 7
(div with ref) and cycle 8 (div 100 ps late); preset settling is from the rail farther from the level (both rails for
vmid), within 10 mV of the selected level on both vctrl and vc1. Runs build/work/t5_tt, t5_slow and t5_fast at
9eaa86b, schematic, mismatch. Bias, PFD, pump and filter are the bench's first kit instances since 9eaa86b, so its
samples are other draws than those of 26ac174 (49.6, 65.0 and 43.3 ps in CI of 26ac174).

| corner | offset_ps, worst of 20 | signed offset at 0.5 V / vdd/2 / vdd - 0.5 V, range (ps) | gain (fC/ps) | preset_lo_us | preset_mid_us | preset_hi_us | final error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 49.1 (8.2 to 49.1) | -49.1..18.4 / -36.3..10.4 / -37.0..25.0 | 0.025 to 0.037 | 0.24 to 0.30 | 0.21 to 0.25 | 0.27 to 0.31 | at most 7.2 |
| slow | 70.2 (7.9 to 70.2) | -70.2..22.0 / -37.5..31.0 / -33.2..55.0 | 0.020 to 0.034 | 0.28 to 0.38 | 0.21 to 0.31 | 0.27 to 0.39 | at most 7.4 |
| fast | 48.1 (5.9 to 48.1) | -40.0..12.0 / -39.6..-2.5 / -48.1..7.3 | 0.028 to 0.046 | 0.19 to 0.26 | 0.16 to 0.20 | 0.20 to 0.25 | at most 7.9 |

Worst sample of each corner (seed = sample number, `.option seed`):

| corner | sample | offset_ps | at | run folder | commit |
|---|---|---|---|---|---|
| tt | 19 | 49.1 | 0.5 V | build/work/t5_tt/spec/pump/tt_sample_19 | 9eaa86b |
| slow | 19 | 70.2 | 0.5 V | build/work/t5_slow/spec/pump/slow_sample_19 | 9eaa86b |
| fast | 7 | 48.1 | vdd - 0.5 V | build/work/t5_fast/spec/pump/fast_sample_7 | 9eaa86b |

Order check (op decks in build/work/order from tt sample 1, 9eaa86b): two more kit devices after the four blocks left
icp, the levels and the pump's inner nodes unchanged to seven digits; the same two before Xbias moved vbp by 4.3 mV.
Samples 19, 2 and 7 are among the three worst at every corner. Nominal (sample 1's decks with MC_MM_SWITCH=0, bench
settings, build/work/exp/N_tt, N_slow, N_fast): offset -6.3, -12.9, -3.2 ps at tt, -11.8, -3.1, +12.3 ps at slow and
-4.8, -21.5, -16.1 ps at fast; preset settling 0.28, 0.23 and 0.30 us at tt. Row pump_offset is met at every corner on the schematic;
the budget's 40 ps is not. The bench took 80, 84 and 79 CPU s a sample at tt, slow and fast on the loaded machine
(user time of each run over 20 samples). Tt sample 1 with the settings of 26ac174 (sparse solver, six preset runs at
5 ns; build/work/exp/CMP_old) against 9eaa86b's (CMP_new): the same offsets to six digits, preset settling within
2.4 ns, 79 and 61 CPU s.

Downstream at tt, 9eaa86b, schematic, nominal: model bench (build/work/model_tt) bandwidth 2.445 and 2.733 MHz at
N = 5, 2.409 and 2.937 MHz at N = 10, peaking 0.928 and 0.939 dB, Iu 3.287 uA, as in CI of 26ac174; spur bench
(build/work/spur_tt) offset -15.6 ps, ripple 41.7 uV, reference spur -84.3 dBc, against -12.9 ps, 9.0 uV and
-97.7 dBc in CI of 26ac174; the larger nmos switches' gate charge is the likely cause, not split by a run.

## Open

- Static offset: the worst of 20 samples is 49.1, 70.2 and 48.1 ps at tt, slow and fast against the budget's 40 ps.
  The worst samples sit at 0.5 V, where the replica took 50 ps of slow sample 19's 70 ps. A replica of 8 units a side
  (20 uA, 36 uW more on the pump's 153 uW) brings tt samples 19 and 2 to 29 and 30 ps (attempt 9); not done, as the
  pump's power stays. Units and replica at four times the area and the same current need a longer L for all of them
  together (attempt 1 shows one alone is off by a model bin), and change the unit lines that the fault patch
  `pump_unit_half` edits; not done.
- The replica loop settles over about 70 ns after a disturbance and slews at about 1 V/us; no loop-gain run has
  measured its phase margin.
- The PMOS dump switch passes only down to about 1.05 V with vctrl at 0.5 V, and the NMOS switches only up to about
  0.8 V at the top. Both switches of a side pass the same current, so on nominal devices the summing node does not
  move between states; where a pair saturates it moves by the pair's threshold difference (row 15).
