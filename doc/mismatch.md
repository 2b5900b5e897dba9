# Mismatch runs

Written by benches/record.sh (`make mismatch`) from `signoff sim signoff/lna.toml BENCH --corner tt --samples 300`, fixed seeds.
The rows in CI use 20 samples; these runs use 300. ac is the 1 GHz band and ac_2g4 the 2.4 GHz band. In the Status column, "met" is on the extracted layout and "met on the schematic" on the leaf schematics, which replica_op always joins.

### ac

```
ac tt: out_1g=12.698, out_100m=11.509, reflection_1g=0.065857, gain_db=18.719, gain_100m_db=17.53, s11_db=-23.628, zin_re_min_ohm=2.1672, zout_re_min_ohm=4.233
ac tt mismatch: out_1g=12.345..12.973(sigma 0.119), out_100m=11.083..11.834(sigma 0.143), reflection_1g=0.061483..0.07264(sigma 0.00232), gain_db=18.365..18.993(sigma 0.119), gain_100m_db=17.104..17.854(sigma 0.143), s11_db=-24.225..-22.777(sigma 0.304), zin_re_min_ohm=2.1587..2.1734(sigma 0.00265), zout_re_min_ohm=4.1828..4.2787(sigma 0.0196)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.719 | dB | tt | 18.719 | 18.719 | met |
| Gain at 1 GHz under mismatch, fixed seeds | at least 15 | 18.365 | dB | tt sample 271 | 18.365 | 18.993 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.719 | dB | tt | 18.719 | 18.719 | met (stretch) |
| Highest gain under mismatch, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.993 | dB | tt sample 101 | 18.365 | 18.993 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -23.628 | dB | tt | -23.628 | -23.628 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.1672 | Ohm | tt | 2.1672 | 2.1672 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 4.233 | Ohm | tt | 4.233 | 4.233 | met |

### ac_2g4

```
ac_2g4 tt: out_2g4=10.23, reflection_2g4=0.12908, gain_db=16.251, s11_db=-17.783, zin_re_min_ohm=1.0193, zout_re_min_ohm=5.0314
ac_2g4 tt mismatch: out_2g4=9.8714..10.507(sigma 0.121), reflection_2g4=0.12628..0.13543(sigma 0.00165), gain_db=15.892..16.528(sigma 0.121), s11_db=-17.973..-17.365(sigma 0.11), zin_re_min_ohm=0.97549..1.0568(sigma 0.0159), zout_re_min_ohm=4.9373..5.1169(sigma 0.036)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.251 | dB | tt | 16.251 | 16.251 | met |
| Gain at 2.4 GHz under mismatch, fixed seeds | at least 15 | 15.892 | dB | tt sample 271 | 15.892 | 16.528 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.251 | dB | tt | 16.251 | 16.251 | met (stretch) |
| Highest gain at 2.4 GHz under mismatch, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.528 | dB | tt sample 101 | 15.892 | 16.528 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -17.783 | dB | tt | -17.783 | -17.783 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0193 | Ohm | tt | 1.0193 | 1.0193 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 5.0314 | Ohm | tt | 5.0314 | 5.0314 | met |

### replica_op

```
replica_op tt: i_off=3.7353e-11, vbias_early=0.77768, d_v=0.55381, d_err_mv=-1.1579, d_core_v=0.55381, i_core_ma=2.6261, i_rep_ua=131.31, vbias_v=0.77768, itail_ua=20.557, ota_margin_mv=363.93, i_md_ua=44.419, itail_pct=104.24, tail_v=0.56153, i_block_ua=327.86, i_off_ua=3.7353e-05, vbias_drift_mv=1.7662e-05, margin_pair_ref_mv=390.41, margin_pair_rep_mv=363.93, margin_mirror_mv=714.99, margin_out_mv=740.87, margin_tail_mv=453.32
replica_op tt mismatch: i_off=3.6322e-11..3.9373e-11(sigma 5.25e-13), vbias_early=0.76819..0.78503(sigma 0.00294), d_v=0.52937..0.58356(sigma 0.00922), d_err_mv=-11.542..7.6158(sigma 3.17), d_core_v=0.49449..0.60072(sigma 0.0184), i_core_ma=2.3488..2.8442(sigma 0.0874), i_rep_ua=126.18..138.42(sigma 2.23), vbias_v=0.76819..0.78503(sigma 0.00294), itail_ua=19.541..21.887(sigma 0.396), ota_margin_mv=345.65..387.98(sigma 8.37), i_md_ua=35.77..53.966(sigma 3.34), itail_pct=99.257..109.84(sigma 1.57), tail_v=0.53603..0.57981(sigma 0.00779), i_block_ua=311.53..348.42(sigma 6.16), i_off_ua=3.6322e-05..3.9373e-05(sigma 5.25e-07), vbias_drift_mv=5.4963e-07..4.9873e-05(sigma 1.45e-05), margin_pair_ref_mv=371.33..414.46(sigma 7.2), margin_pair_rep_mv=345.65..387.98(sigma 8.37), margin_mirror_mv=706.75..721.05(sigma 2.67), margin_out_mv=725.14..753.55(sigma 5.76), margin_tail_mv=425.75..472.73(sigma 8.38)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 363.93 | mV | tt | 363.93 | 363.93 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 104.24 | % | tt | 104.24 | 104.24 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -1.1579 | mV | tt | -1.1579 | -1.1579 | met on the schematic |
| Sigma over mean of the core current under mismatch, bias and replica included | at most 0.04 | 0.033329 |  | tt, sigma/mean of 300 samples | 0.033329 | 0.033329 | met on the schematic |
