# bias design notes

Voltage-mode bandgap (Q1 : 8 x Q2 of `pnp_05v5_W3p40L3p40`, matched 187 kOhm branch resistors, R1 18.2 kOhm, NMOS-pair
amplifier on taps at mid-resistor) sets vbg. A V-to-I loop (NMOS pair at vbg, output on the mirror gate `pg`) forces
vbg across Rb = 246 kOhm of `res_high_po`, so each output is Vref/Rb and Icp x R1 holds over process and temperature.
Outputs are cascoded `pfet_01v8_lvt` units (W 5, L 1; cascode L 0.5, gate pc = 0.4 vbg). The preset levels come
from a ladder of 18 equal `res_high_po_0p35` units (18 kOhm each, 324 kOhm, 5.6 uA) from vdd: vlo = 5/18, vmid =
9/18 and vhi = 13/18 of vdd, exact at 1.8 V and 25 mV from 0.5 V and vdd - 0.5 V at 1.71 and 1.89 V. A level from
the bandgap would follow the bandgap's own mismatch (vbg 1.12 to 1.48 V over 16 draws, below), and the pump's
driver only draws gate current from them. Amplifier tails come from an always-on supply-fed leg, and a 1.7 uA trickle into vbg turns the diodes on,
so the core has no start-up switch. Cell `cells/bias.spice`, bench `benches/dev/bias.sp`.

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| icp | out | 5 uA, the pump's reference; the pump sets Iu = 3.3 uA from it |
| ivco | out | 20 uA, VCO ring reference, into an NMOS diode |
| icml | out | 20 uA, prescaler CML tail reference, into an NMOS diode |
| ic2c | out | 10 uA, CML-to-CMOS converter reference, into an NMOS diode |
| imon | out | 1.4 uA (a unit of W 1 against 5; narrow-width effect), the vctrl monitor's bias, into an NMOS diode |
| vlo | out | 0.5 V (5/18 vdd) for the pump's preset driver, 65 kOhm source |
| vmid | out | vdd/2 for the pump's preset driver, 81 kOhm source |
| vhi | out | vdd - 0.5 V (13/18 vdd) for the pump's preset driver, 65 kOhm source |

## Results

Schematic with wire-load estimates, no mismatch. Bench `bias` of `benches/dev/dev.toml` through `signoff sim`
(ngspice 45): an operating point, a second one with 1 uA drawn from vmid, and a 4 us transient of two more copies on
a 0 to vdd ramp of 1 us and of 10 ns. Loads are `nfet_01v8` diodes at L 1 and 2.5 uA/um (0.72 V at tt).
`icp_rb_v` is icp times a replica of Rb at the same corner; `settle` is the last time any output was more than 10%
from the steady copy, counted from the ramp's end.

| run | icp (uA) | ivco, icml (uA) | ic2c (uA) | vbg (V) | icp x Rb (V) | vmid (V) | vmid source (kOhm) | power (mW) | settle 1 us / 10 ns ramp (us) | startup_ok |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.208 | 20.83 | 10.42 | 1.266 | 1.279 | 0.900 | 79.8 | 0.159 | 0.15 / 0.31 | 1 |
| slow | 4.381 | 17.53 | 8.76 | 1.250 | 1.280 | 0.855 | 93.3 | 0.127 | 0.50 / 0.67 | 1 |
| fast | 6.174 | 24.70 | 12.35 | 1.271 | 1.276 | 0.945 | 68.4 | 0.199 | 0.04 / 0.19 | 1 |
| tt, 1.71 V | 5.180 | 20.72 | 10.36 | 1.256 | 1.272 | 0.855 | 79.8 | 0.147 | 0.23 / 0.38 | 1 |
| tt, 1.89 V | 5.239 | 20.96 | 10.48 | 1.276 | 1.287 | 0.945 | 79.8 | 0.171 | 0.09 / 0.26 | 1 |
| slow, 1.89 V | 4.426 | 17.71 | 8.85 | 1.271 | 1.293 | 0.945 | 93.3 | 0.147 | 0.27 / 0.45 | 1 |
| fast, 1.71 V | 6.095 | 24.38 | 12.19 | 1.252 | 1.260 | 0.855 | 68.4 | 0.170 | 0.16 / 0.29 | 1 |
| ss, 1.71 V, -40 C | 4.551 | 18.21 | 9.10 | 1.254 | 1.217 | 0.855 | 85.4 | 0.129 | 0.41 / 0.54 | 1 |
| ff, 1.71 V, 125 C | 5.658 | 22.63 | 11.32 | 1.231 | 1.277 | 0.855 | 74.7 | 0.163 | 0.06 / 0.26 | 1 |

The vmid columns above are from the earlier 2 x 160 kOhm divider; the ladder that replaced it draws the same 5.6 uA.
Preset levels from the ladder (same bench, `signoff sim benches/dev/dev.toml bias --corner C --samples 0`):

| corner | vlo (V) | vmid (V) | vhi (V) | error against 0.5 V, vdd/2, vdd - 0.5 V (mV) | vmid source (kOhm) |
|---|---|---|---|---|---|
| tt | 0.500 | 0.900 | 1.300 | 0, 0, 0 | 83.1 |
| slow | 0.475 | 0.855 | 1.235 | -25, 0, +25 | 97.0 |
| fast | 0.525 | 0.945 | 1.365 | +25, 0, -25 | 71.4 |

With mismatch (pump bench, 20 samples a corner, levels read at its first op) they stay within 28 mV: vlo 0.472 to
0.477 V and vhi 1.232 to 1.238 V at slow, vlo 0.522 to 0.527 V and vhi 1.361 to 1.369 V at fast.

The spread of the currents (-16% at slow, +19% at fast) is the resistor's own corner and temperature (Rb 246, 292,
207 kOhm), as intended; icp x Rb stays within 1.217 to 1.293 V (-4.8% to +1.1% of tt) over all runs above.

Temperature at tt (scratch deck, operating points at -40, 0, 27, 60, 90, 125 C): vbg 1.263, 1.266, 1.266, 1.266,
1.263, 1.258 V; icp 5.25 to 4.96 uA; icp x Rb 1.252 to 1.293 V. The rise of icp x Rb is the reference source `XPa`
(not cascoded, Vsd = vdd - vbg) against the cascoded output mains.

Output compliance (scratch DC sweep of the icp node with the other outputs loaded): icp stays within 1% of its value
at 0.5 V from 0.3 to 1.0 V at tt, slow, fast and ss at 1.71 V, -40 C; at 1.1 V it is 1.3% low at slow.

## Mismatch (unmet)

16 fixed-seed draws at tt (scratch: the bench's header with `MC_MM_SWITCH=1`, seeds 1 to 16, operating point only):
vbg 1.12 to 1.48 V, icp 4.78 to 6.74 uA, icp x Rb 1.18 to 1.66 V. No draw rested at zero current. This misses the
10 to 15% aimed for. The kit's `pfet_01v8_lvt` has 10.9 mV um of Vth mismatch, twice the regular pfet's, and it sits
in the amplifier loads (W 5, L 1), in the reference source and in every output unit. A trial with NMOS pairs of W 16
and loads of L 4 narrowed vbg to 1.25 to 1.37 V but left icp x Rb at 1.22 to 1.52 V and made the fast corner ring
after start-up, so it was not kept. Start-up under mismatch is not judged: the bench compares three copies, which
draw different mismatch.

## Open items

- Mismatch, above. Next: larger, longer amplifier loads, a reference source and output units of more area, and a
  bench that judges each copy against its own final value.
- Start-up after a 10 ns ramp settles in 0.67 us at slow, against 0.64 us for bias and ring together in the
  start-up plan.
- Supply: icp moves 1.1% from 1.71 to 1.89 V at tt, through the supply-fed trickle and amplifier bias.
- ivco is Vref/Rb like the others; its temperature slope is not yet shaped to cancel the resistor's.

## Failures met

| # | failure | cause | fix |
|---|---|---|---|
| 1 | no room for cascoded PMOS mirrors at 1.71 V | `pfet_01v8` has \|Vth\| near 1 V at L >= 0.3 (gm/ID table; 0.33 uA at Vsg 1.0 V for W/L 10/2) | all mirrors `pfet_01v8_lvt` |
| 2 | current-mode core: relaxation at start-up, never settled | kick pulled `pg` while the amplifier output sat at 0 V; at release the current collapsed and the kick fired again | kick lifts the amplifier output instead |
| 3 | current-mode core: +30% current at 125 C | amplifier pair near triode (tail 0.80 V, load diode at 0.70 V), gain 5, 3.5 mV offset | taps at 0.75, longer pair, wider loads |
| 4 | ringing after a small current step (two overshoots) | 0.2 pF alone on the amplifier output | 0.4 pF with a 48 kOhm zero |
| 5 | ivco and icml 5% off 4 x icp | one W 20 device against W 5 units (narrow-width effect) | outputs as m units of W 5 |
| 6 | current-mode core stuck at 2 uA in 1 of 12 mismatch draws | R2 shunts leave a restoring signal of only 2 to 4% of the node voltage below the point; lvt mirror mismatch of the two branches exceeds it | voltage-mode core, branch currents set by matched resistors |
| 7 | voltage-mode core at 0.18 V at slow | the vbg/2 divider drained the 0.3 uA trickle before the diodes turned on | divider removed; V-to-I loop works at vbg |
| 8 | outputs swung 4.5 to 5.6 uA for 3 us after a ramp | V-to-I loop with no compensation beyond the mirror gates | 0.4 pF with a 24 kOhm zero on `pg`; trickle raised to 1.7 uA |
| 9 | icp x Rb 7% low at ss, 1.71 V, -40 C | pc = vbg/2 left the output mains 0.28 V of Vsd | pc = 0.4 vbg |
