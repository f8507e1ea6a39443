# Sizing tables

`gmid.py` sweeps the SKY130 1.8 V devices in ngspice at the typical corner (tt, 27 C, 1.8 V) and writes the tables in
`tables/`. Each device is W = 1 um at L = 0.15, 0.3 and 0.5 um, |Vds| = 0.9 V, source and bulk at ground, |Vgs| from
0 to 1.8 V in 25 mV steps; gm, gds, Cgg and Id are read from the inner BSIM4 instance. Devices: `nfet_01v8`,
`pfet_01v8`, `nfet_01v8_lvt` (`pfet_01v8_lvt` needs L >= 0.35 um and is not swept). For the pfet, voltages and
currents are magnitudes. The FO4 table is a chain of equal inverters (PMOS twice the NMOS width, no wire load), each
stage loaded by four copies of itself, driven by a 60 ps edge behind 100 ohm; the third stage is measured between
50% points. Remake with `python3 sizing/gmid.py --out sizing/tables` (about 50 s, one ngspice thread); it exits
non-zero if ngspice fails or a value is missing or not finite. `--keep DIR` keeps the decks and logs.

| file | column | unit | meaning |
|---|---|---|---|
| `<device>_L<l>.csv` | `vgs_v` | V | gate-source voltage magnitude |
| | `id_ua_per_um` | uA/um | drain current per um of width |
| | `gm_id_per_v` | 1/V | gm/ID |
| | `gds_us_per_um` | uS/um | output conductance per um of width |
| | `ft_ghz` | GHz | gm / (2 pi Cgg) |
| `inverter_fo4.csv` | `wn_um`, `wp_um`, `l_um` | um | NMOS width, PMOS width, length |
| | `tr_ps`, `tf_ps` | ps | output rise and fall delay, FO4 |
| | `fo4_ps` | ps | mean of rise and fall delay |

At L = 0.15 um the pfet threshold falls well below its long-channel value, so a 2:1 inverter is balanced at minimum
length but not at L = 0.3 um (rise about 1.7 times fall there).
