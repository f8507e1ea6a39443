# Charge pump design notes

Each side is a bank of unit current sources (3 always on, 1, 2 and 4 by c0 c1 c2), each group with its own enable
switch at the sources and its own cascode, and a switch pair at the summing node that steers the current to the
output or to a dump node. Iu = 3.3 uA: the bias block's icp unit (5.2 uA at tt) feeds a reference 1.54 units wide.
The output reaches vctrl through a transmission gate that opens while `preset` is high, when a second gate ties it
to the dump, so the sources stay on and settled through preset. A follower with complementary pairs holds the dump
at vctrl. A replica of eight units each way (20 uA more than two would draw), with its drains at vrep, is compared with vctrl by an amplifier with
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
| 15 | Worst static offset of 20 samples 49.6, 65.0 and 43.3 ps at tt, slow and fast (CI of 26ac174), against 40 ps in the static phase error budget | split at tt by taking the mismatch off one group at a time (table below): units and replica up to 38 ps, the nmos steering switches near the top of the window up to 25 ps (saturated there, so nc steps by their threshold difference each time the current steers), the PFD 3 to 14 ps; follower and replica amplifier at most 4 ps | nmos switches W 2 L 0.3, four times the area (attempt 5); the replica at 8 units a side (attempts 9, 10; rows 17 to 19) |
| 16 | The pump bench took about 59 CPU s a sample, an hour of CI | three 85 ns runs at 20 ps steps; the replica loop is still moving 0.6 ps a cycle at cycle 7, so the runs can't be shorter, and larger steps misread the charge (below) | KLU (identical offsets, about 13% less CPU) and preset settling from the farther rail at 10 ns steps, four runs for six: 61 against 79 CPU s for tt sample 1 on the loaded machine, the same offsets; the 15 s aim is not met |
| 17 | Replica loop at 8 units a side: phase margin 17 to 34 degrees at tt (nominal, 3 pF) | four times the replica's gm into the same vrep cap put the crossing near the vbp line's pole | vrep cap 12 pF: 42 to 64 degrees at tt, slow and fast (Results) |
| 18 | Worst offset of 20 samples 56.3 ps at slow (sample 12, vdd - 0.5 V) with the 8-unit replica, against 40 ps | not the replica: 16 units leave sample 12 at +50.1 ps; the groups' units take 5 ps and the steering switches 3.5 ps of it (attempt 10); the PFD 23 ps, the pump's bias 3 ps; the follower's and amplifier's mismatch lower it by 2.3 and 0.3 ps (attempt 11); +12 ps is the nominal offset there | open |
| 19 | Worst offset of 20 samples 43.5 ps at fast (sample 7, vdd - 0.5 V) with the 8-unit replica, against 40 ps | as row 18, at the top of the window: the PFD 11.5 ps, the steering switches 1.3 ps (attempt 11); -16 ps is the nominal offset there | open |
| 20 | Worst offset of 20 samples 82.59 ps at slow (seed 9, 0.5 V) in CI of 8521712, against row pump_offset's 80 ps | with the bias cell merged since 63f0ffc (its devices grouped with mult) every sample draws other values. Seed 9 reads -82.6, -49.0, -43.0 ps over the window on a nominal -13.3, -2.1, +13.1: the replica's units 26 ps at 0.5 V, the steering switches 18 (the pmos pair 15), the PFD 8 to 13, the groups 4 to 8, the follower 2.5 to 6 (split below) | lvt nmos steering switches, the follower's lvt devices at two and four times the area, the PFD's Xod at W 0.42/0.84 (attempts 12 to 20, G2): worst of 20 57.2, 58.2 and 63.4 ps at tt, slow and fast, all seed 9 (dffab33, Results); the budget's 40 ps is still missed |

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
| 9 | as 7 with 8 units a side at 9eaa86b (R8x, bench settings, offset only) | | tt 19 -29.2, -25.0, -20.9 (from -49.1, -36.3, -35.8); tt 2 -30.0, -24.3, -18.0 (from -46.4, -34.1, -30.7) | not kept then: 36 uW more; the two worst samples at tt come under 40 ps |
| 10 | replica of 8 and 16 units a side at slow, 9eaa86b, 3 pF (build/work/rq, bench settings, offset only) | | slow 19 -45.9, -23.6, -13.7 and -38.9, -18.9, -7.8; slow 12 +19.3, +29.9, +51.5 and +16.9, +29.5, +50.1; slow 2 and 7 at 16 units -36.4, -12.9, -5.3 and -42.5, -20.5, -16.4. Slow 12 at 16 units with the groups' units or the steering switches off: +9.5, +26.6, +45.2 and +16.4, +27.7, +46.6 | 8 kept (row 17): 16 units (46 uA more) leave the slow corner's worst at sample 12, at the top, which the replica does not set |
| 11 | split of the worst samples at the top at 63f0ffc, one group's mismatch off (build/work/rq/*_R8_*, bench settings, offset only) | | slow 12 +20.1, +32.0, +56.3: PFD off +2.3, +12.8, +33.4; follower off +20.2, +32.7, +58.6; replica amplifier off +20.6, +32.0, +56.6; pump bias and reference off +18.8, +30.0, +53.5. Slow 4 +13.1, +27.4, +47.0: PFD off -4.5, +8.3, +25.4. Fast 7 -18.0, -31.7, -43.5: PFD off -16.3, -27.2, -32.0; steering switches off -22.1, -34.0, -42.2 | the PFD's mismatch is the largest single term at the top (12 to 23 ps); not changed (pfd cell) |
| 12 | pmos steering switches W 8 L 0.15, then W 8 L 0.3 (build/work/sp/e1, e2; slow, 8521712's seed 9 deck, offset only, as all rows to 20) | -10.5, -1.2, +19.7 and +30.1, +39.6, +49.4 | seed 9 -79.6, -46.1, -35.2 and -24.2, +8.3, +6.6 | not kept: W 8 L 0.3 slows the up edges, which moves the nominal offset by +36 to +43 ps; its gain on seed 9 came from the slower edges, not the area (row 13) |
| 13 | as 12 at W 8 L 0.3 (W 6 L 0.3) with the PFD's up output inverters Xou, Xoub at W 1.5/3 (1.2/2.4) (e4a, e4b, e4c) | +11.6, +14.6, +26.4 (e4a) | seed 9 -59.0, -31.2, -32.9; less nominal -70.6, -45.8, -59.3 against -69.3, -46.9, -56.1 | not kept: with the edges restored, half the pmos pair's threshold spread leaves the mismatch part where it was |
| 14 | PFD pass gates W 0.84 L 0.3, four times the area (e3) | -5.6, +6.2, +24.3 | seed 9 -72.9, -35.9, -26.6 | part of 15 |
| 15 | 13 (e4a), 14 and the follower's lvt pair at W 40 L 1 and lvt mirror at W 16 L 4 (D1); without 13 (D1b) | +13.4, +17.8, +28.3; -4.5, +6.8, +25.9 | D1: seed 9 -45.9, -21.2, -20.7, seed 16 +38.0, +32.4, +57.3; D1b: seed 9 -67.7, -34.7, -21.9 | not kept: +28 ps nominal at the top |
| 16 | 15 with nmos switches W 4 L 0.6 or W 4 L 0.3 and dn output inverters at W 1.5/3 or 1.2/2.4, pass gates as before (D3, D3b) | +12.5, +41.7, +50.8; +21.3, +36.8, +45.1 | seed 16 +18.4, +54.4, +80.0; +34.5, +50.3, +71.1 | not kept |
| 17 | 15 with lvt nmos switches W 2 L 0.3 (D4); W 4 L 0.3 with dn inverters at 1.2/2.4 (D4b); 15 with Xou, Xoub at 1.8/3.6 (D5) | +22.2, +32.6, +31.5; +1.2, +46.4, +40.6; +13.0, +17.8, +27.2 | D4: seed 9 -25.3, +1.3, -11.0, seed 16 -0.9, +31.2, +35.7 (less nominal -23.1, -1.4, +4.1, from +24.6, +14.5, +29.0 in D1) | lvt switches kept: the pair stays out of saturation at the top |
| 18 | D4 with the dn output inverters Xod, Xodb at W 0.42/0.84 (D6); without the pass gates of 14 (D7, D8) | +16.1, +25.8, +21.7 (D6); +22.5, +28.5, +31.6 (D7); +14.3, +18.4, +17.8 (D8) | D6, pump bench at slow (build/work/d6_slow, cells of D6 on 8521712): worst 59.4 ps at seed 3 (0.5 V), 3.4 to 59.4; seed 9 31.6 | not kept: the nominal offset pushes the positive samples to 59 ps |
| 19 | D6 with pass gates of W 1.26 L 0.3 (P1), or W 1.68 L 0.3 on the dn side only (P2); dn pass gates L 0.45 (K1), all W 1.68 L 0.3 (K2), regular nmos switches (K3); decks from build/work/d6_slow | P1 -6.0, +4.2, +6.7 (tt +8.2, +0.2, -2.7; fast +9.6, -5.4, -9.8); P2 -4.7, +2.4, -3.7; K1 +33.7, +56.8, +56.1; K2 -15.2, -6.8, +0.9; K3 +3.4, +5.9, +15.3 | P1: seed 9 -55.5, -28.5, -38.9, seed 3 +39.0, +27.3, +43.7 | not kept: the reset pulses grow from 244.5, 281.4, 385.0, 577.9 to 283.5, 318.7, 421.8, 613.0 ps at tt (build/work/rst, the model bench's reset deck); Xoub at 1.5/3 loads qu (+30 ps) and the larger pass gates load qbu (+20 ps), and Xqu, Xqd 1.5 times wider took back only 15 ps |
| 20 | 8521712's pump with lvt nmos switches and the follower of 15 (F3); with the pass gates of 14 (F1) and the dn inverters at 0.42/0.84 (F2); F3 with Xod alone at 0.42/0.84 (G2), Xod at 1.2/2.4 (G1), lvt switches W 4 L 0.3 (G3) | F3 -4.1, +13.4, +18.3; F1 +2.4, +22.0, +29.5; F2 -4.9, +12.0, +16.5; G2 -9.9, +3.3, +1.4; G1 +5.2, +30.9, +41.0; G3 -15.3, +18.6, +18.4 | F3 seed 9 -53.7, -24.8, -30.0, seed 3 +36.3, +38.0, +55.7; reset pulses at settings 0 and 1: F1 263.6, 300.4, F2 256.7, 295.4, F3 245.3, 282.2, G2 239.4, 278.1 ps | G2 kept (row 20 of the failures) |
| 21 | F3 on the bench's samples: dffab33 with Xod back at W 0.6/1.2 (the PFD of 8521712), the bench's offset part as hand decks of the samples of g2_tt, g2_slow and g2_fast (build/work/sp/f3tt_*, f3slow_*, f3fast_*; these decks print the bench's offset figures, as s9_all does) | tt -1.0, -1.4, -0.5; slow -4.1, +13.4, +18.3; fast +1.5, -9.5, -14.1 | fast, all 20 seeds: worst 39.6 ps (seed 9, vdd - 0.5 V), 6.4 to 39.6, against 63.4 at dffab33; slow, seeds 1 to 9, 17 and 19 only: worst 55.7 (seed 3, vdd - 0.5 V), seed 9 53.7, against 40.3 and 58.2; tt, seeds 7, 9, 11, 13, 14 and 18 only: worst 41.0 (seed 9, 0.5 V), against 57.2 | not adopted: the bench was not run on it and slow and tt are incomplete (Open) |

Charge per cycle at larger steps, sample 1 at 0.5 V (5 ps steps read -34.4 ps): 40 ps steps read 0.25 fC (9 ps) high and
60 ps steps 0.57 fC (20 ps) low at the default trtol; breakpoints every 50 to 100 ps around each edge with 0.1 to 0.2 ns steps read
2.7 to 4.3 ps off (the step after each breakpoint is first order); trtol=1 with 0.2 ns steps read within 0.5 ps there but
3.2 ps off at sample 16 and 2.7 ps off at sample 13, and with 1 ns steps 12 ps off at sample 13. 20 ps steps read within
0.2, 0.5 and 1.1 ps of 5 ps steps at samples 16, 13 and 1.

Split of slow seed 9 at 8521712 (the bench's sample folder build/work/base_slow/spec/pump/slow_sample_9, offset part
only, bench settings, so the all-mismatch deck prints the bench's figures; hand decks in build/work/sp/s9_*), change
when one group's mismatch is taken off, ps at 0.5 V, vdd/2, vdd - 0.5 V. All mismatch -82.6, -49.0, -43.0; nominal
(MC_MM_SWITCH=0) -13.3, -2.1, +13.1.

| group | change | parts |
|---|---|---|
| replica | +26.4, +12.2, +19.8 | its units (XPr, XNru) +25.6, +11.8, +19.2: nmos side +15.1, +7.1, +11.6, pmos side +10.8, +5.0, +8.2; cascodes, switch copies and source switches at most 0.5 |
| steering switches | +18.0, +15.8, +13.3 | pmos pair +15.0, +9.6, +3.8; nmos pair +3.0, +6.1, +9.4 |
| PFD | +8.2, +12.4, +12.8 | pass gates +4.9, +8.1, +8.7; flops +4.6, +5.9, +6.0; the pfd_inv instances -1.3, -1.0, -1.5; reset stack and legs 0.2 or less |
| groups' units, enables and cascodes | +8.3, +3.9, +6.4 | |
| follower | +6.0, +2.5, +5.6 | |
| pump bias and nmos reference | +1.2, +0.3, +1.0 | |
| replica amplifier | -1.1, 0.0, -0.3 | |
| bias cell | -0.1, -0.9, -1.1 | |
| the bench's clock buffers | -1.5, -1.6, -1.8 | |

The parts add to within 4 ps of all mismatch less nominal (-69.3, -46.9, -56.1).

## Results

Schematic with estimated wire loads. Dev bench `pump` of `benches/dev/dev.toml`
(`signoff sim benches/dev/dev.toml pump --corner C --samples 0`, runs build/work/r8_dev_tt, r8_dev_slow and
r8_dev_fast at 63f0ffc, nominal; the currents, levels and leakage print the same digits as dev_tt, dev_slow and
dev_fast at 9eaa86b): static currents with up or dn held and the
output on a source, bias block on icp; levels held by the driver on the filter; leakage of the off driver into vc1.

| corner | Icp code 7, up / dn (uA) | Icp code 0, up / dn (uA) | largest change over 0.5 V to vdd - 0.5 V (%) | driver error at vlo, vmid, vhi (mV) | off-driver leakage into vc1 (nA) |
|---|---|---|---|---|---|
| tt | 32.87 / 32.87 | 9.86 / 9.86 | 0.13 | +1.5, -1.3, -2.0 | 0.002 |
| slow | 27.92 / 27.91 | 8.39 / 8.38 | 0.43 | +1.7, -1.3, -3.1 | -0.05 |
| fast | 38.61 / 38.60 | 11.59 / 11.58 | 0.08 | +1.8, -1.2, -1.9 | 0.002 |

Iu is 3.29 uA at tt and follows the bias unit (Vref/Rb) to 2.79 uA at slow and 3.86 uA at fast. The bench prints the
levels against 0.5 V, vdd/2 and vdd - 0.5 V; the driver error above takes off the ladder's own 25 mV at slow and fast
(bias notes), so it is against the bias level.
With the driver on, the supply of the bias block and both pumps of that bench draws 0.75, 0.97 and 0.83 mW at tt for
vlo, vmid and vhi (0.68, 0.90 and 0.76 mW at 9eaa86b, two replicas of two units).

Pump supply at the pump bench's operating point (pump idle, code 7, mismatch sample 1, `vcp#branch` of run.log):

| corner | 63f0ffc, 8-unit replica (uA / uW) | 9eaa86b, 2-unit replica (uA / uW) | run folders |
|---|---|---|---|
| tt | 86.5 / 156 | 67.6 / 122 | build/work/r8_tt, t5_tt |
| slow | 76.2 / 130 | 60.2 / 103 | build/work/r8_slow, t5_slow |
| fast | 100.7 / 190 | 78.6 / 148 | build/work/r8_fast, t5_fast |

The block power split (0.153 mW for the pump at tt, loop bench in lock, CI of e2138c0) was not rerun; with 34 uW more
at tt the pump stays under its 0.3 mW plan.

Replica loop gain, broken at the amplifier's vrep inputs (1 MH to vrep, 1 F from an ac source), bias and pump at
nominal devices, vctrl held, code 7, pump idle: hand decks in build/work/loop at 63f0ffc's sizes (folders R8_C8) and
at 9eaa86b's (R2_C2), schematic.

| corner | unity gain (MHz) at 0.5 V / vdd/2 / vdd - 0.5 V | phase margin (degrees) | 9eaa86b: unity gain (MHz) | 9eaa86b: phase margin (degrees) |
|---|---|---|---|---|
| tt | 1.91 / 3.35 / 3.39 | 64.4 / 47.7 / 46.8 | 1.99 / 3.66 / 3.73 | 70.7 / 55.0 / 54.0 |
| slow | 1.50 / 2.27 / 2.28 | 64.4 / 52.7 / 52.3 | 1.56 / 2.45 / 2.47 | 70.7 / 59.9 / 59.3 |
| fast | 2.86 / 4.79 / 4.79 | 59.8 / 42.9 / 42.4 | 3.03 / 5.32 / 5.33 | 66.7 / 50.1 / 49.4 |

The replica's eight gates load the vbp line four times as much, so its pole is lower and the margin is 6 to 8 degrees
below that of 9eaa86b at about the same crossing. With 3 pF (R8_C2) the margin was 17 to 34 degrees at tt (row 17).

Pump bench (`signoff sim signoff/quefrac.toml pump --corner C -j 2`, 20 mismatch samples; row pump_offset,
limit 80 ps; the budget's share is 40 ps): PFD and pump into the filter cell, clocks buffered by two inverters behind
100 ohm and 80 ps edges, delay setting 1, code 7. The offset is where the charge per cycle crosses zero, from cycle 7
(div with ref) and cycle 8 (div 100 ps late); preset settling is from the rail farther from the level (both rails for
vmid), within 10 mV of the selected level on both vctrl and vc1. Runs build/work/r8_tt, r8_slow and r8_fast at
63f0ffc (8-unit replica), schematic, mismatch, 20 samples; the lower table is 9eaa86b (t5_tt, t5_slow, t5_fast). Bias, PFD, pump and filter are the bench's first kit instances since 9eaa86b, so its
samples are other draws than those of 26ac174 (49.6, 65.0 and 43.3 ps in CI of 26ac174).

At dffab33 (lvt nmos switches, larger follower, Xod narrower): runs build/work/g2_tt, g2_slow and g2_fast, and
8521712 at slow (build/work/base_slow), `-j 3` (fast `-j 2`), schematic, mismatch, 20 samples; g2_slow ran on the
same netlists before the commit's comment edits. Nominal from each run's nominal line (bench settings).

| corner | commit | offset_ps, worst of 20 | signed offset at 0.5 V / vdd/2 / vdd - 0.5 V, range (ps) | nominal (ps) | gain (fC/ps) | preset_lo_us | preset_mid_us | preset_hi_us | final error (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | dffab33 | 57.2 (6.5 to 57.2) | -44.8..23.9 / -43.7..5.7 / -57.2..2.7 | -5.5, -13.8, -22.8 | 0.026 to 0.033 | 0.26 to 0.30 | 0.22 to 0.25 | 0.25 to 0.31 | at most 6.4 |
| slow | dffab33 | 58.2 (7.2 to 58.2) | -58.2..31.1 / -34.4..29.4 / -45.1..40.3 | -9.9, +3.3, +1.4 | 0.021 to 0.028 | 0.32 to 0.36 | 0.24 to 0.29 | 0.29 to 0.36 | at most 6.8 |
| fast | dffab33 | 63.4 (18.8 to 63.4) | -29.8..17.8 / -43.4..-6.4 / -63.4..-18.8 | -0.3, -18.5, -38.1 | 0.029 to 0.041 | 0.20 to 0.24 | 0.17 to 0.19 | 0.22 to 0.25 | at most 6.4 |
| slow | 8521712 | 82.6 (9.4 to 82.6) | -82.6..27.0 / -49.0..25.1 / -43.0..39.9 | -13.3, -2.1, +13.1 | 0.021 to 0.028 | 0.32 to 0.38 | 0.24 to 0.27 | 0.28 to 0.35 | at most 5.7 |

Above 40 ps at dffab33: tt seed 9; slow seeds 9 and 3 (40.3, vdd - 0.5 V); fast seeds 9, 13 (42.6), 11 (42.5), 7
(41.2) and 15 (40.3), all at vdd - 0.5 V, where the nominal offset at fast is -38.1 ps. The change centres the nominal
offset at slow only: at the top of the window it is -22.8 and -38.1 ps at tt and fast, against -3.2 and -16.1 at
9eaa86b (8521712 was not run at tt and fast). Seed 9 is the worst at every corner. Pump supply at the operating point
(slow sample 1, `vcp#branch`): 74.9 uA at dffab33 against 75.6 uA at 8521712. Dev bench at dffab33
(build/work/g2_dev_tt, tt, nominal): code 7 up / dn 32.84 / 32.84 uA, code 0 9.86 / 9.85 uA, largest change over
the window 0.12%, driver error +1.5, -1.3, -2.0 mV, preset power 0.75, 0.97, 0.83 mW (63f0ffc: 32.87 / 32.87,
9.86 / 9.86 uA, 0.13%, the same errors and power).
CPU (user time of each run over its 20 samples; each run also holds the nominal run; machine shared with other
work): 101 s a sample at tt, 73 at slow and 79 at fast at dffab33; 73 at slow at 8521712.

Spur bench at slow, dffab33, seed 9 (`signoff sim signoff/quefrac.toml spur --corner slow`, build/work/g2_spur_slow,
schematic): offset -21.8 ps (signed, div), -26.2 ps at the PFD, Kvco 200.3 MHz/V, pushing 493.1 MHz/V, ripple
57.2 uV, pump sideband -84.9 dBc, supply sideband -52.2 dBc, ref_spur -52.0 dBc (row -35 dBc, met); 233 CPU s.
The model, loop and noise benches were not rerun at dffab33.

At 63f0ffc:

| corner | offset_ps, worst of 20 | signed offset at 0.5 V / vdd/2 / vdd - 0.5 V, range (ps) | gain (fC/ps) | preset_lo_us | preset_mid_us | preset_hi_us | final error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 31.2 (7.2 to 31.2) | -31.2..19.4 / -27.4..12.1 / -30.6..26.8 | 0.025 to 0.038 | 0.24 to 0.30 | 0.21 to 0.25 | 0.26 to 0.31 | at most 7.2 |
| slow | 56.3 (8.3 to 56.3) | -47.0..20.1 / -24.7..32.0 / -20.2..56.3 | 0.020 to 0.034 | 0.28 to 0.37 | 0.21 to 0.31 | 0.27 to 0.39 | at most 7.4 |
| fast | 43.5 (8.9 to 43.5) | -28.3..12.9 / -35.4..-1.2 / -43.5..8.9 | 0.028 to 0.046 | 0.18 to 0.26 | 0.16 to 0.20 | 0.20 to 0.25 | at most 7.9 |

At 9eaa86b:

| corner | offset_ps, worst of 20 | signed offset at 0.5 V / vdd/2 / vdd - 0.5 V, range (ps) | gain (fC/ps) | preset_lo_us | preset_mid_us | preset_hi_us | final error (mV) |
|---|---|---|---|---|---|---|---|
| tt | 49.1 (8.2 to 49.1) | -49.1..18.4 / -36.3..10.4 / -37.0..25.0 | 0.025 to 0.037 | 0.24 to 0.30 | 0.21 to 0.25 | 0.27 to 0.31 | at most 7.2 |
| slow | 70.2 (7.9 to 70.2) | -70.2..22.0 / -37.5..31.0 / -33.2..55.0 | 0.020 to 0.034 | 0.28 to 0.38 | 0.21 to 0.31 | 0.27 to 0.39 | at most 7.4 |
| fast | 48.1 (5.9 to 48.1) | -40.0..12.0 / -39.6..-2.5 / -48.1..7.3 | 0.028 to 0.046 | 0.19 to 0.26 | 0.16 to 0.20 | 0.20 to 0.25 | at most 7.9 |

Worst sample of each corner (seed = sample number, `.option seed`):

| corner | sample | offset_ps | at | run folder | commit |
|---|---|---|---|---|---|
| tt | 9 | 57.2 | vdd - 0.5 V | build/work/g2_tt/spec/pump/tt_sample_9 | dffab33 |
| slow | 9 | 58.2 | 0.5 V | build/work/g2_slow/spec/pump/slow_sample_9 | dffab33 |
| fast | 9 | 63.4 | vdd - 0.5 V | build/work/g2_fast/spec/pump/fast_sample_9 | dffab33 |
| slow | 9 | 82.6 | 0.5 V | build/work/base_slow/spec/pump/slow_sample_9 | 8521712 |
| tt | 2 | 31.2 | 0.5 V | build/work/r8_tt/spec/pump/tt_sample_2 | 63f0ffc |
| slow | 12 | 56.3 | vdd - 0.5 V | build/work/r8_slow/spec/pump/slow_sample_12 | 63f0ffc |
| fast | 7 | 43.5 | vdd - 0.5 V | build/work/r8_fast/spec/pump/fast_sample_7 | 63f0ffc |
| tt | 19 | 49.1 | 0.5 V | build/work/t5_tt/spec/pump/tt_sample_19 | 9eaa86b |
| slow | 19 | 70.2 | 0.5 V | build/work/t5_slow/spec/pump/slow_sample_19 | 9eaa86b |
| fast | 7 | 48.1 | vdd - 0.5 V | build/work/t5_fast/spec/pump/fast_sample_7 | 9eaa86b |

At 63f0ffc the next worst are tt 7 (30.6 ps, vdd - 0.5 V) and 19 (30.4 ps, 0.5 V); slow 4 (47.0 ps, vdd - 0.5 V), 19
(47.0 ps, 0.5 V), 7 (46.8 ps) and 2 (43.6 ps, 0.5 V); fast 8 (35.4 ps). The replica took 11 to 23 ps off the worst
samples at 0.5 V; the samples positive at the top moved the other way by 1 to 4 ps (slow 12 from 55.0, slow 4 from 43.0).

Order check (op decks in build/work/order from tt sample 1, 9eaa86b): two more kit devices after the four blocks left
icp, the levels and the pump's inner nodes unchanged to seven digits; the same two before Xbias moved vbp by 4.3 mV.
Samples 19, 2 and 7 are among the three worst at every corner. Nominal (sample 1's decks with MC_MM_SWITCH=0, bench
settings, build/work/exp/N_tt, N_slow, N_fast): offset -6.3, -12.9, -3.2 ps at tt, -11.8, -3.1, +12.3 ps at slow and
-4.8, -21.5, -16.1 ps at fast; preset settling 0.28, 0.23 and 0.30 us at tt. Row pump_offset is met at every corner on the schematic;
the budget's 40 ps is not (at 63f0ffc it is met at tt only). At 63f0ffc the bench took 64, 55 and 60 CPU s a sample at
tt, slow and fast (user time over 20 samples, `-j 3` and `-j 4`). At 9eaa86b it took 80, 84 and 79 CPU s a sample at tt, slow and fast on the loaded machine
(user time of each run over 20 samples). Tt sample 1 with the settings of 26ac174 (sparse solver, six preset runs at
5 ns; build/work/exp/CMP_old) against 9eaa86b's (CMP_new): the same offsets to six digits, preset settling within
2.4 ns, 79 and 61 CPU s.

Downstream at tt, 9eaa86b, schematic, nominal: model bench (build/work/model_tt) bandwidth 2.445 and 2.733 MHz at
N = 5, 2.409 and 2.937 MHz at N = 10, peaking 0.928 and 0.939 dB, Iu 3.287 uA, as in CI of 26ac174; spur bench
(build/work/spur_tt) offset -15.6 ps, ripple 41.7 uV, reference spur -84.3 dBc, against -12.9 ps, 9.0 uV and
-97.7 dBc in CI of 26ac174; the larger nmos switches' gate charge is the likely cause, not split by a run. Spur bench at
63f0ffc (build/work/r8_spur_tt, tt, schematic, nominal): offset -14.8 ps, ripple 41.9 uV, reference spur -84.3 dBc.
The model bench was not rerun at 63f0ffc (the replica does not set Icp: the dev bench's currents are unchanged).

## Open

- Static offset: at dffab33 the worst of 20 samples is 57.2, 58.2 and 63.4 ps at tt, slow and fast (seed 9 at each),
  under row pump_offset's 80 ps but not under the budget's 40 ps, which 1, 2 and 5 samples miss. Seed 9's largest
  terms at slow are the replica's units (26 ps at 0.5 V), the pmos steering pair (15 ps) and the PFD (8 to 13 ps);
  the nominal offset at the top of the window is -22.8 ps at tt and -38.1 ps at fast. Next: P1 (attempt 19) put the
  nominal within 10 ps at every corner and level, but its larger pass gates and up output inverters load qbu and qu in
  the reset loop (+38 ps); it needs those loads taken off the loop (a separate inverter for upb, for example) before
  the reset pulses are back at 244 to 578 ps. F3 (attempt 21: dffab33 with the PFD of 8521712) centres the nominal
  offset at tt and fast and reads 39.6 ps worst of 20 at fast and 41.0 ps at tt seed 9 in hand decks of the bench's
  offset part, but 55.7 ps at slow seed 3 (11 of 20 slow and 6 of 20 tt samples run): the likely better choice of
  the two; adopt it only after the pump bench at the three corners. The replica's units (W 2 L 2 and W 8 L 2, eight a side) at four times the area and the same current
  need a longer L for them and the groups' units together (attempt 1: one alone is off by a model bin), which changes
  the unit lines that the fault patch `pump_unit_half` edits; not done.
- The replica loop settles over about 70 ns after a disturbance and slews at about 1 V/us (9eaa86b); its phase margin
  is 42 to 64 degrees on nominal devices (Results); not run on mismatch samples.
- The PMOS dump switch passes only down to about 1.05 V with vctrl at 0.5 V, and the regular NMOS switches only up to
  about 0.8 V at the top (the lvt pair of dffab33 not measured so). Both switches of a side pass the same current, so on nominal devices the summing node does not
  move between states; where a pair saturates it moves by the pair's threshold difference (row 15).
