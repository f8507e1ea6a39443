# outbuf design notes

Differential-to-single-ended clock output buffer: matched input inverters on inp and inn held complementary by a weak
cross-coupled pair, then four inverting stages in all from inp to `out` (P/N 2.5, driver 5/13 um, all L 0.15).
Cell `cells/outbuf.spice`, bench `benches/buffer.sp` (the copy `benches/dev/outbuf.sp` is for development runs).

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.8 V, ground |
| inp, inn | in | VCO rail-to-rail phases |
| out | out | clk_out, in phase with inp, 100 fF load |

## Results

Schematic with wire-load estimates, bench `buffer` (ngspice 45 via signoff sim on the development config, 1 GHz,
60 ps input edges behind 200 ohm, 100 fF load). Duty is averaged over ten periods after five settling periods.

| corner | duty, nominal (%) | duty, 20 mismatch samples (%) | sigma (%) | power (mW) |
|---|---|---|---|---|
| tt | 50.28 | 49.54 to 51.00 | 0.34 | 0.625 |
| slow | 50.31 | 49.37 to 51.25 | 0.43 | 0.572 |
| fast | 49.83 | 49.24 to 50.36 | 0.26 | 0.683 |

Limit: 47 to 53% at every corner, every sample; power budget 0.8 mW at 1 GHz. Output edges (10-90%, scratch
run of the same deck): rise/fall 106/87 ps tt, 125/116 ps slow, 89/65 ps fast; inp to out delay 219, 278, 176 ps.
Also run once at tt, nominal: 500 MHz gives 50.14%, 0.312 mW; a 20 ps skew of inn against inp moves duty by
0.2%. Bench time about 1.3 s of ngspice a run.

## Failures met

- Three inverting stages (input pair, one stage, driver): duty 49.0% tt, 48.0% fast, 50.1% slow. Each
  inverter's rising delay exceeds its falling one by 1% of the period at tt and 2% at fast, and with an odd count
  one stage's worth survives. Fix: four stages, so the stage errors cancel in pairs.
- At P/N 2, the ratio the FO4 table shows as balanced, every stage here still rose late (slower input edges,
  higher fan-out, keeper contention). P/N 2.5 (2.6 in the driver) centres the corners within 50 +-0.3%.
- The first bench computed the measure threshold from `{vdd}` inside `.control`, where it is not substituted, and
  every measure failed. The threshold now comes from the supply node's voltage after the run.
- signoff places the corner's `.param vdd` after the deck; a scratch copy of the run deck cut at `.control` lost it
  and ran slow and fast at 1.8 V. Corner figures above are from signoff runs only.
