# vcmon design notes

Two comparators hold vctrl against the bias cell's vlo and vhi. Each is a pair into two diodes, mirrored 1:2 to a
high-gain node and two inverters. The output steers a small current dI into the diode of the side that is winning, so
a trip needs dI of imbalance: hysteresis 2 dI/gm, centred on the level. At a trip both diodes carry the same current,
so the pair's drains sit together: 0.5 to 0.9 mV of systematic offset at nominal devices over the corners, and the
output switching moves the drains by only dI over the diodes' gm. The low comparator (near 0.5 V) has a regular
`pfet_01v8` pair in its own well, whose tail keeps 0.29 V of Vsd or more at every corner; the high one (near vdd - 0.5
V) has an `nfet_01v8` pair into `pfet_01v8_lvt` diodes, since regular ones left the pair 0.1 V of Vds at tt. Both run
from the bias cell's new output imon (1.4 uA at tt, Vref/Rb), so dI/I and the pairs' gm/ID, and with them the
hysteresis, follow only process and temperature. Cell `cells/vcmon.spice`, bench `benches/vcmon.sp`.

| port | dir | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| vctrl | in | the loop filter's node; gates only, 5.8 to 8.5 fF, no DC current |
| vlo, vhi | in | 0.5 V and vdd - 0.5 V from the bias cell's ladder |
| imon | in | 1.4 uA from the bias cell, into an NMOS diode |
| vc_low | out | high while vctrl is below vlo, CMOS levels, for the logic's synchroniser |
| vc_high | out | high while vctrl is above vhi, CMOS levels, for the logic's synchroniser |

| path | tail | pair | diodes, mirrors | dI |
|---|---|---|---|---|
| low | 1.4 uA, pfet L 4 | pfet_01v8 W 3 L 0.5, 8 mV of offset (sigma) | nfet and pfet W 2 L 8 | 0.11 uA |
| high | 1.4 uA, nfet L 4 | nfet_01v8 W 2 L 0.5, 6 mV of offset (sigma) | pfet_01v8_lvt and nfet W 2 L 8 | 0.13 uA |

The pair sigmas are the kit's Vth mismatch at these sizes. A scratch sensitivity run (a 1 mV source at each gate in
turn, hysteresis off, tt, with W 2 pairs on both sides) put every diode and mirror at 0.6 to 1.1 mV of offset
(sigma) each.

## Bench

The bias cell on its own supply makes vlo, vhi and imon. vctrl is the filter cell's node, driven through 100 kOhm by
a triangle from vdd/2 up to vhi + 0.1 V, down to vlo - 0.1 V and back, at 0.5 mV/us within 60 mV of either level
and 10 mV/us between. Each output drives the D input of `sky130_fd_sc_hd__dfrtp_1` (its first two gates, from the
kit's netlist). Sixteen mismatch samples at each corner, fixed seeds (rows vcmon_trip and vcmon_hysteresis).

| figure | meaning |
|---|---|
| `low_assert_mv`, `high_assert_mv` | where vc_low rises (vctrl falling) and vc_high rises (vctrl rising), from the run's own vlo and vhi, positive outside the window |
| `low_release_mv`, `high_release_mv` | where each falls back, same sign |
| `trip_mv` | the larger of the two assert distances, as magnitudes |
| `hysteresis_mv` | printed once for each comparator: assert less release |
| `kick_charge_ac` | charge (aC) drawn through the monitor's input across each output edge, less its capacitance's share at the ramp's slope; the largest of the four edges |
| `power_uw` | the monitor's supply and the 1.4 uA of imon, both at vdd |
| `cin_low_ff`, `cin_high_ff` | the input's capacitance at 1 MHz with vctrl at vlo and at vhi |

The trips are read within 0.36 mV and the hysteresis within 0.54 mV of the same deck run by hand with 0.125 mV/us
near the levels (nominal devices, each corner). The bench takes 36 to 45 CPU s a corner, about 2 s a sample.

## Results

Schematic with estimated wire loads. Scratch `signoff sim` runs at commit 2cef6e4: `build/work/vcmon_C` (16
samples), `vcmon_nom_C` (nominal devices) and `vcmon_nom_tt_vdd` (tt at 1.71 and 1.89 V). Ranges are over the 16
samples; the worst sample is 16 at every corner.

| corner | vlo, vhi (V) | low assert (mV) | low release (mV) | high assert (mV) | high release (mV) | hysteresis low, high (mV) | worst trip (mV) | power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.497 to 0.503, 1.298 to 1.302 | 1.8 to 16.4 | -17.0 to -2.6 | 4.4 to 25.7 | -13.9 to 8.2 | 18.3 to 19.5, 16.9 to 18.9 | 25.7 | 10.3 to 13.6 |
| slow, 1.71 V, 125 C | 0.472 to 0.478, 1.233 to 1.237 | 0.7 to 15.1 | -15.9 to -1.5 | 5.1 to 26.9 | -14.9 to 7.9 | 16.2 to 17.0, 18.4 to 20.2 | 26.9 | 7.9 to 10.8 |
| fast, 1.89 V, -40 C | 0.522 to 0.528, 1.363 to 1.368 | 1.0 to 15.4 | -16.2 to -2.0 | 4.3 to 25.3 | -13.4 to 8.4 | 17.0 to 17.8, 16.5 to 18.2 | 25.3 | 13.3 to 17.6 |
| limit (rows), budget | | | | | | 10 to 40 | 40 | 20 at tt (budget) |

Sample 16, the worst, asserts at 0.4917 and 1.3260 V at tt (vlo 0.4980, vhi 1.3003), 0.4680 and 1.2622 V at slow,
0.5173 and 1.3907 V at fast. Nominal devices (`vcmon_nom_C`, `vcmon_nom_tt_vdd`):

| run | low assert, release (mV) | high assert, release (mV) | hysteresis low, high (mV) | power (uW) | cin at vlo, vhi (fF) | kick (aC) |
|---|---|---|---|---|---|---|
| tt | 10.3, -8.5 | 9.6, -8.4 | 18.8, 17.9 | 11.1 | 6.2, 7.8 | 12.0 |
| slow | 9.1, -7.5 | 10.5, -8.9 | 16.6, 19.4 | 8.6 | 5.9, 7.6 | 11.0 |
| fast | 9.4, -8.0 | 9.2, -8.2 | 17.4, 17.4 | 14.5 | 6.7, 8.1 | 13.0 |
| tt, 1.71 V | 10.6, -8.5 | 9.4, -8.6 | 19.0, 17.9 | 10.4 | 6.3, 7.7 | 12.0 |
| tt, 1.89 V | 10.2, -8.8 | 9.6, -8.2 | 18.9, 17.7 | 11.8 | 6.2, 8.0 | 12.0 |

Over the 16 samples the input capacitance stays within 5.8 to 8.5 fF and the kickback within 9.6 to 14.3 aC. The
kickback is a charge: 14 aC on vctrl's 1 pF (C2 with the pump and the ring) is 14 uV for about R1 C2, then 0.3 uV
on C1, once per trip; a 1 ps pump pulse at 33 uA is 33 aC. The bench's step does not resolve vctrl's
sub-nanosecond peak.

## In the top

`Xvcmon` takes vctrl, vlo, vhi and imon; vc_low and vc_high are the top's last ports (the logic is not placed
there), each with 5 fF of route estimated, and the loop bench loads each with 2 fF for the synchroniser. Loop bench
at tt, scratch run `build/work/loop_tt` at commit 2cef6e4 (schematic, extracted prescaler), 765 CPU s:

| figure | with the monitor | CI run of 4d679b5, without |
|---|---|---|
| locked | 1 | 1 |
| power at 1 GHz, analog blocks | 4.431 mW | 4.421 mW |
| static phase error | 36.19 ps | 36.19 ps |
| model against transistors | 6.091% | 6.165% |

The monitor's outputs are not probed there. The bias cell gained imon (a cascoded lvt unit of W 1); every deck that
instances bias follows the new port, and where no monitor is present imon is left open, so its source carries no
current. Model bench at tt (`build/work/model_tt`, same commit): bandwidth 2.445 to 2.733 MHz at N = 5 and 2.409 to
2.937 at N = 10, peaking 0.9282 and 0.9385 dB, search margin 599.9 MHz and frac spur -34.22 dBc, as in the CI run of
4d679b5 to the digit; cold start 13.9 us (13.9 in that run, by the pending list). Pump bench at tt
(`build/work/pump_tt`, 20 samples): offset 10.4 to 49.6 ps, where the CI run of 4d679b5 gave 45.54 ps worst. At
nominal devices (`build/work/pump_nom_tt`) it gives 12.3058 ps and the same preset settling to the digit as the
branch's base, commit d59abd7 (`build/work/pump_nom_tt_base`), so the pump did not move; the samples differ, most
likely because the bias cell's two new devices shift the mismatch draws of the devices after them (not traced).

## Failures

Rows 1 to 8 from scratch runs of earlier versions of the cell and the bench, row 9 from the committed ones.

| # | failure | cause | fix |
|---|---|---|---|
| 1 | First cell (a cross-coupled pair 5:4 against the diodes as the load): the high comparator 0.5 mV of hysteresis and 13 mV of offset at nominal devices | Regular pfet diodes at 1 uA dropped 1.19 V, leaving the NMOS pair 0.1 V of Vds | lvt diodes on the high side |
| 2 | The same cell: the low comparator 12 mV of hysteresis about a 10.6 mV systematic offset | The latched loads hold the pair's drains about 0.6 V apart near a trip, which the pair's output conductance turns into offset (estimate, not traced) | Pair into plain diodes mirrored to the output, hysteresis by a steered dI (this cell) |
| 3 | Low comparator 60 mV of hysteresis at tt | dI 0.29 uA from the pfet W 0.42 L 6 against a pair gm of 9.7 uS (gm/ID 14) | L 16: 0.11 uA |
| 4 | Slow, sample 13: vc_low never rose | The triangle turned at a fixed 0.44 V, 35 mV below vlo at 1.71 V | The triangle turns 0.1 V past the run's own levels |
| 5 | Trips moved 0.4 to 0.8 mV per doubling of the slope above 1 mV/us | The high-gain node integrates the pair's small current for about 0.4 us past the trip | 0.5 mV/us within 60 mV of the levels, 10 mV/us between, to keep the bench near 2 s a sample |
| 6 | Pair area: W 4 L 0.5 on both sides gave 9.7 and 13.0 fF on vctrl (25.9 mV worst trip at tt); W 2 L 0.5 gave 5.2 and 6.6 fF (32.3 mV) | Cin and offset both follow the gate area | W 3 on the pfet side, W 2 on the nfet side: 5.8 to 8.5 fF, 25.3 to 26.9 mV. These runs drew other samples (the bench then held a second filter) |
| 7 | The kickback read as vctrl's peak against a bare filter gave 1.7, 4.1 and 7.0 uV at 0.1 us, 20 ns and 5 ns steps | The peak is sub-nanosecond | The charge through the input, from `integ()`: 12.03 aC at 0.4 us steps, 12.04 at 20 ns |
| 8 | `meas tran ... integ i(Vin)` gave 13.8 aC where a trapezoid over the same points gave 19.5 | Not traced | The vector function `integ()` and `find`, which agree with the trapezoid |
| 9 | The first loop and model runs stopped at once: no `build/gds/prescaler.gds` | A fresh worktree holds no GDS; the prescaler is simulated extracted | `python3 layout/prescaler.py build/gds/prescaler.gds` (what `make layout` runs) |

## Open

- `doc/power_blocks.py` and `doc/datasheet.py` list no vcmon: a new block power table would put its 0.01 mW under
  "other" (imon's 2.5 uW falls under bias).
- The rows were run at the three corners alone, not at the crossing corners; the loop bench at tt only.
