# Crossing corners

The three sign-off corners pair slow transistors with low supply and heat, and fast transistors with high supply and
cold. A block can also fail where the specification's ranges cross the other way: slow transistors when cold, fast
ones when hot or on a low supply, and the filter and bias resistors and capacitors at one extreme with typical
transistors. `make crossings` runs each block's shortest sign-off bench once at each of these corners, outside CI.

| corner | process | vdd V | temp C | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ss_hot_high | ss | 1.89 | 125 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| ff_cold_low | ff | 1.71 | -40 | low |
| tt_rc_high | tt | 1.8 | 27 | high |
| tt_rc_low | tt | 1.8 | 27 | low |

The configuration `benches/crossings/crossings.toml` includes `signoff/quefrac.toml` and adds these corners, so the
benches are the sign-off ones: tuning (ring), pump (PFD, pump and filter, with bias), divider (prescaler,
cml2cmos and counter, with bias) and buffer. The target runs `signoff sim benches/crossings/crossings.toml BENCH
--corner C --samples 0 --out build/crossings/BENCH-C` for the 24 pairs, one at a time, on nominal devices. The tuning
rows run at 1.71 and 1.89 V at every corner, as in sign-off, so its runs at ff_cold_low and ss_hot_high are the
sign-off fast and slow runs again (same process, temperature and passives) and add nothing.

## Second ring (26ac174)

Worktree at commit 26ac174 (main), 2026-12-22 23:36 to 2026-12-23 01:02 UTC, two pairs at a time, each with the
target's command (`signoff sim benches/crossings/crossings.toml BENCH --corner C --samples 0 -j 1`), not through
`make crossings`. Schematic with the estimated wire loads and the extracted prescaler, nominal devices: the second
ring, the pump, the bias block with its imon output, the PFD and the buffer bench with ideal 50% drive, all as at
26ac174. The loop bench also ran once at ff_hot_low (ff, 125 C, 1.71 V). The pump, bias and buffer bench changed after
this run; their crossing figures below are of 26ac174.

### Tuning (ring)

| corner | vdd | f_low MHz | f_high MHz | overlap % | serving bands | local Kvco MHz/V | drift % | band margin mV (band: step, count, drift) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.71 | 193.3 | 1358.6 | 20.21 | 18 to 60 | 271.7 to 344.4 | +5.72 | 46.3 (44: 25.4, 6.5, 42.9 MHz) |
| ss_cold | 1.89 | 201.3 | 1568.9 | 30.41 | 8 to 57 | 286.2 to 390.5 | +2.52 | 210.3 |
| ff_hot_low | 1.71 | 416.5 | 1748.7 | 11.35 | 0 to 41 | 203.8 to 249.7 | -6.05 | **-180.8** (39: 43.0, 7.8, 59.5 MHz) |
| ff_hot_low | 1.89 | 432.5 | 1938.8 | 18.41 | 0 to 38 | 221.3 to 260.3 | -7.41 | **-82.8** (35: 31.2, 7.8, 71.7 MHz) |
| tt_rc_high | 1.71 | 245.9 | 1507.3 | 17.26 | 13 to 54 | 240.2 to 287.9 | +3.67 | 66.5 |
| tt_rc_high | 1.89 | 252.2 | 1686.8 | 25.44 | 3 to 52 | 254.3 to 322.8 | -1.18 | 218.5 |
| tt_rc_low | 1.71 | 358.9 | 1654.1 | 15.38 | 0 to 47 | 236.1 to 289.3 | -1.14 | 71.4 |
| tt_rc_low | 1.89 | 372.6 | 1881.2 | 22.02 | 0 to 42 | 267.5 to 309.1 | -3.32 | 116.7 |

Range and overlap hold at every crossing. Band margin misses only at ff_hot_low, where the second ring's drift (-6.0
and -7.4%, the fast corner's sign, larger hot) meets its lowest local Kvco; the first ring missed at six of eight runs
(-823.5 to -37.1 mV). ff_cold_low and ss_hot_high repeat the fast and slow sign-off runs and were not run.

### Loop at ff_hot_low

Loop bench of 26ac174 (the settling run and ten transistor cycles; the model compared with the settling run): preset
band 38 at 0.9019 V; lock window 490 ring edges against 490, no slip, 0.2 ps peak to peak; ten transistor cycles 100
output edges against 100, no slip, 11 corrections of the right sign. locked 1, static phase error 36.38 ps (limit 80),
power 4.392 mW, model against the settling run 6.9%. 1020 CPU s. Every row of the loop bench is met there.

### Pump, divider, buffer

| corner | pump offset ps (signed at 0.5 V / vdd/2 / vdd - 0.5 V) | preset lo / mid / hi us | divider fmin, fmax MHz | mc setup, hold at 1400 MHz ps | buffer duty % |
|---|---|---|---|---|---|
| ss_cold | 12.2 (+7.6 / +6.2 / +12.2) | 0.38 / 0.29 / 0.35 | 200, 1400 | 173, 1266 | 49.87 |
| ss_hot_high | 15.2 (-15.2 / -9.9 / +8.4) | 0.33 / 0.25 / 0.30 | 200, 1400 | 390, 1033 | 50.35 |
| ff_hot_low | 32.1 (-32.1 / -27.2 / -14.3) | 0.22 / 0.21 / 0.25 | 200, 2000 | 558, 868 | 50.69 |
| ff_cold_low | 15.4 (-11.7 / -15.4 / -8.9) | 0.22 / 0.20 / 0.25 | 200, 2000 | 592, 832 | 49.65 |
| tt_rc_high | 13.6 (-5.2 / -13.6 / -3.4) | 0.33 / 0.24 / 0.29 | 200, 2000 | 477, 944 | 50.28 |
| tt_rc_low | 13.2 (-13.2 / -10.4 / +2.4) | 0.23 / 0.20 / 0.25 | 200, 2000 | 574, 849 | 50.28 |

Every divider point passed (sweep fails 0). The smallest mc setup margin is 173 ps at 1400 MHz at ss_cold, where the
divider's fmax is 1400 MHz, the top of what the bench tries (the slow corner's also). Pump and buffer are nominal
only.

### Breaks and what is not covered

| block | corner | figure | limit | state |
|---|---|---|---|---|
| vco (ring) | ff_hot_low, 1.71 V | band_margin **-180.8 mV** | 0 mV | listed (crossings); band_margin is open at slow as well |
| vco (ring) | ff_hot_low, 1.89 V | band_margin **-82.8 mV** | 0 mV | listed (crossings) |

Not covered: mismatch at any crossing; the changed pump, bias and buffer bench after 26ac174; the loop at any crossing
but ff_hot_low; the model bench (bandwidth, peaking) at any crossing.

## First ring (55d8752)

### Run

Branch `crossings` at commit 55d8752 (main), 2026-12-20, 18:27 to 19:59 UTC. Every figure is from the schematic with the
estimated wire loads, cells as on main at 55d8752: the six-bit ring, the pump with complementary amplifiers and the
preset driver, the filter with its vc1 port, the PFD and the bias block with its ladder. The pairs were run by hand
with the target's command, not through `make crossings`: tuning at ss_cold, ff_hot_low, tt_rc_high and tt_rc_low
alone, one at a time (its two supplies at once, 9 to 17 minutes a corner), then pump, divider and buffer at all six,
two pairs at a time. Tuning at ff_cold_low and ss_hot_high was not run (see above); those figures are the fast and
slow rows of the ring notes. No mismatch sample ran at any crossing. Main moved to a4cd40c during the run, which
changes no cell and none of these four benches.

### Tuning (ring)

Local Kvco is the slope between adjacent control points in the serving bands, Kvco at 1000 MHz that slope where
1000 MHz falls, drift the signed worst of the serving bands from -40 to 125 C at vmid, ring power the ring's own
supply in the serving band nearest 1000 MHz at vmid.

| corner | vdd | f_low MHz | f_high MHz | overlap % | serving bands | local Kvco MHz/V | Kvco at 1000 MHz, MHz/V | drift % | band margin mV | ring power mW |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 1.71 | 192.8 | 1155.2 | 9.51 | 44 to 63 | 81.7 to 301.9 | 240.1 | +6.37 | **-376.6** | 2.31 at 1012 MHz |
| ss_cold | 1.89 | 230.2 | 1422.5 | 19.95 | 34 to 60 | 76.1 to 379.3 | 265.1 | +1.64 | 33.7 | 3.41 at 983 MHz |
| ff_hot_low | 1.71 | 352.3 | 1631.2 | 9.86 | 17 to 54 | 65.9 to 326.5 | 229.1 | -4.80 | **-349.7** | 3.32 at 989 MHz |
| ff_hot_low | 1.89 | 396.0 | 1872.8 | 14.50 | 6 to 51 | 51.2 to 378.4 | 224.7 | -10.40 | **-823.5** | 4.65 at 989 MHz |
| tt_rc_high | 1.71 | 212.7 | 1345.1 | 18.90 | 37 to 61 | 114.6 to 448.8 | 342.7 | +3.34 | **-37.1** | 2.56 at 973 MHz |
| tt_rc_high | 1.89 | 242.6 | 1597.4 | 28.14 | 30 to 60 | 102.0 to 523.6 | 345.0 | -2.61 | 71.1 | 3.72 at 980 MHz |
| tt_rc_low | 1.71 | 307.7 | 1478.6 | 12.56 | 25 to 57 | 72.6 to 361.1 | 247.1 | +0.92 | **-101.5** | 2.95 at 1006 MHz |
| tt_rc_low | 1.89 | 355.3 | 1756.0 | 18.72 | 12 to 54 | 58.0 to 420.5 | 255.4 | -4.70 | **-298.6** | 4.29 at 994 MHz |

Limits: f_low 500 MHz or less, f_high 1000 MHz or more, overlap 5% or more, band margin 0 mV or more (the project's
row). The range and overlap rows hold at every crossing: the smallest overlap is 9.51% at ss_cold, 1.71 V, and the
lowest f_high 1155 MHz there, against 1191 MHz at slow. Band margin misses at six of the eight runs, from the same terms
as at slow and fast, the low local Kvco and the drift: at ff_hot_low, 1.89 V the worst band is band 6 (step 7.4 MHz,
count 3.9 MHz, drift 52.3 MHz over a local Kvco of 51.2 MHz/V), past fast's -560 mV; at ss_cold, 1.71 V band 60 drifts
58.8 MHz. The Kvco and drift of the ff_hot_low, 1.89 V run (51 MHz/V, 10.4%) are also past the sign-off corners' 64
MHz/V and 9.7%.

### Pump (PFD, pump and filter, with bias)

Nominal devices, delay setting 1, code 7; vctrl and vc1 held at 0.5 V, vdd/2 and vdd - 0.5 V, then released. Row
pump_offset, 80 ps, is judged at sign-off on 20 mismatch samples; here the nominal figure alone. Preset settling is the
worst of four starts, within 10 mV of the level (the plan: 1 us).

| corner | offset_signed_ps at 0.5 V / vdd/2 / vdd - 0.5 V | offset_ps | gain fC/ps | preset lo / mid / hi us | final error mV |
|---|---|---|---|---|---|
| ss_cold | +7.6 / +6.2 / +12.2 | 12.2 | 0.021 to 0.025 | 0.38 / 0.29 / 0.35 | at most 2.1 |
| ss_hot_high | -15.2 / -9.9 / +8.4 | 15.2 | 0.025 to 0.026 | 0.33 / 0.25 / 0.30 | at most 2.3 |
| ff_hot_low | -32.1 / -27.2 / -14.3 | 32.1 | 0.031 to 0.033 | 0.22 / 0.21 / 0.25 | at most 6.2 |
| ff_cold_low | -11.7 / -15.4 / -8.9 | 15.4 | 0.033 to 0.035 | 0.22 / 0.20 / 0.25 | at most 2.8 |
| tt_rc_high | -5.2 / -13.6 / -3.4 | 13.6 | 0.026 | 0.33 / 0.24 / 0.29 | at most 2.0 |
| tt_rc_low | -13.2 / -10.4 / +2.4 | 13.2 | 0.033 to 0.035 | 0.23 / 0.20 / 0.25 | at most 2.2 |

At ss_cold and vdd - 0.5 V, where the pump's amplifiers lacked headroom before they had complementary pairs (an
estimated 180 ps of static phase error then), the nominal offset is +12.2 ps. ff_hot_low gives the largest nominal
offset, -32.1 ps at 0.5 V, against at most 14.0 ps at tt and slow (the pump notes give no nominal at fast). The 20
samples at slow reach up to 59 ps from the nominal, so at ff_hot_low the worst sample could near 80 ps; no mismatch run
has been made there.

### Divider

Fixed moduli 5 to 11 at 200, 450, 1100, 1400 and 2000 MHz and the sweep of alternating moduli from 450 to 1400 MHz
(39 steps). fmin and fmax are the ends of what the bench tries when every point passes. Margins are mc setup and hold
at MB in ps; chain power at 1 GHz with the bias block. Rows divider_fmax (1100 MHz or more) and divider_fmin (450 MHz
or less).

| corner | fmin, fmax MHz | sweep fails | 200 MHz | 450 MHz | 1100 MHz | 1400 MHz | power mW |
|---|---|---|---|---|---|---|---|
| ss_cold | 200, 2000 | 0 | 8952, 974 | 3444, 981 | 848, 963 | 453, 969 | 1.133 |
| ss_hot_high | 200, 2000 | 0 | 9040, 872 | 3545, 894 | 945, 869 | 560, 863 | 1.274 |
| ff_hot_low | 200, 2000 | 0 | 9219, 760 | 3692, 743 | 1087, 728 | 700, 726 | 1.270 |
| ff_cold_low | 200, 2000 | 0 | 9234, 666 | 3730, 710 | 1117, 696 | 731, 691 | 1.364 |
| tt_rc_high | 200, 2000 | 0 | 9137, 772 | 3615, 813 | 1016, 796 | 631, 790 | 1.214 |
| tt_rc_low | 200, 2000 | 0 | 9190, 703 | 3702, 727 | 1100, 713 | 713, 710 | 1.458 |

Both rows hold at every crossing, with no sweep step failed. The smallest setup margin, 453 ps at 1400 MHz, is at
ss_cold, below the 487 ps at slow in the counter notes; the smallest hold margin, 666 ps at 200 MHz, is at ff_cold_low.

### Buffer

Duty at 1 GHz into 100 fF, nominal devices; row duty, 47 to 53%, is judged at sign-off on 20 samples.

| corner | duty_pct | power mW |
|---|---|---|
| ss_cold | 49.87 | 0.549 |
| ss_hot_high | 50.35 | 0.705 |
| ff_hot_low | 50.69 | 0.584 |
| ff_cold_low | 49.65 | 0.553 |
| tt_rc_high | 50.28 | 0.625 |
| tt_rc_low | 50.28 | 0.625 |

The row's 47 to 53% holds on nominal devices at every crossing. The buffer holds no resistor or capacitor of the kit
(its wire loads are ideal capacitors), so tt_rc_high and tt_rc_low give the same figures.

### Breaks and what is not covered

| block | corner | figure | limit | state |
|---|---|---|---|---|
| vco (ring) | ff_hot_low, 1.89 V | band_margin **-823.5 mV** | 0 mV | listed; the ring's band_margin row is open at slow and fast as well |
| vco (ring) | ss_cold, 1.71 V | band_margin **-376.6 mV** | 0 mV | listed |
| vco (ring) | ff_hot_low, 1.71 V | band_margin **-349.7 mV** | 0 mV | listed |
| vco (ring) | tt_rc_low, 1.89 and 1.71 V | band_margin **-298.6** and **-101.5 mV** | 0 mV | listed |
| vco (ring) | tt_rc_high, 1.71 V | band_margin **-37.1 mV** | 0 mV | listed |

Not covered: mismatch at any crossing (pump and buffer ran nominal devices only); tuning at ff_cold_low and
ss_hot_high (the sign-off runs stand for them); the loop, which no crossing run includes.
