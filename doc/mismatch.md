# Mismatch runs

Written by benches/record.sh (`make mismatch`) from `signoff sim signoff/lna.toml BENCH --corner tt --samples 300`, fixed seeds.
The rows in CI use 20 samples; these runs use 300. ac is the 1 GHz band and ac_2g4 the 2.4 GHz band. In the Status column, "met" is on the extracted layout and "met on the schematic" on the leaf schematics, which replica_op always joins.

### ac

```
ac tt: out_1g=12.783, out_100m=11.274, reflection_1g=0.053091, gain_db=18.803, gain_100m_db=17.294, s11_db=-25.5, zin_re_min_ohm=1.7696, zout_re_min_ohm=8.9379
ac tt mismatch: out_1g=12.376..13.169(sigma 0.152), out_100m=10.8..11.723(sigma 0.174), reflection_1g=0.051796..0.058763(sigma 0.00101), gain_db=18.396..19.19(sigma 0.152), gain_100m_db=16.821..17.744(sigma 0.174), s11_db=-25.714..-24.618(sigma 0.161), zin_re_min_ohm=1.7642..1.7757(sigma 0.00195), zout_re_min_ohm=8.8909..8.9942(sigma 0.0162)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.803 | dB | tt | 18.803 | 18.803 | met |
| Gain at 1 GHz under mismatch, fixed seeds | at least 15 | 18.396 | dB | tt sample 222 | 18.396 | 19.19 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.803 | dB | tt | 18.803 | 18.803 | met (stretch) |
| Highest gain under mismatch, for the spread goal (the bound here is only a ceiling) | at most 40 | 19.19 | dB | tt sample 225 | 18.396 | 19.19 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -25.5 | dB | tt | -25.5 | -25.5 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.7696 | Ohm | tt | 1.7696 | 1.7696 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 8.9379 | Ohm | tt | 8.9379 | 8.9379 | met |

### ac_2g4

```
ac_2g4 tt: out_2g4=11.388, reflection_2g4=0.19495, gain_db=17.409, s11_db=-14.202, zin_re_min_ohm=1.0542, zout_re_min_ohm=8.8589
ac_2g4 tt mismatch: out_2g4=10.91..11.843(sigma 0.176), reflection_2g4=0.18394..0.20809(sigma 0.0044), gain_db=16.931..17.863(sigma 0.176), s11_db=-14.707..-13.635(sigma 0.195), zin_re_min_ohm=1.0329..1.0741(sigma 0.00796), zout_re_min_ohm=8.8147..8.9144(sigma 0.0157)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 17.409 | dB | tt | 17.409 | 17.409 | met |
| Gain at 2.4 GHz under mismatch, fixed seeds | at least 15 | 16.931 | dB | tt sample 222 | 16.931 | 17.863 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 17.409 | dB | tt | 17.409 | 17.409 | met (stretch) |
| Highest gain at 2.4 GHz under mismatch, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 17.863 | dB | tt sample 225 | 16.931 | 17.863 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -14.202 | dB | tt | -14.202 | -14.202 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0542 | Ohm | tt | 1.0542 | 1.0542 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 8.8589 | Ohm | tt | 8.8589 | 8.8589 | met |

### replica_op

```
replica_op tt: i_off=6.6793e-11, vbias_early=0.76847, d_v=0.55533, d_err_mv=0.35818, d_core_v=0.46495, i_core_ma=2.6457, i_rep_ua=263.33, vbias_v=0.76847, itail_ua=20.422, ota_margin_mv=387.45, i_md_ua=82.045, itail_pct=103.56, tail_v=0.49566, i_block_ua=497.38, i_off_ua=6.6793e-05, vbias_drift_mv=7.9722e-06, margin_pair_ref_mv=415.42, margin_pair_rep_mv=422.91, margin_mirror_mv=715.23, margin_out_mv=708.05, margin_tail_mv=387.45, m1_margin_mv=192.13, mc_margin_mv=925.96, m1_vds_v=0.27535, vcas_v=1.1854
replica_op tt mismatch: i_off=6.4733e-11..6.9725e-11(sigma 9.2e-13), vbias_early=0.76157..0.77585(sigma 0.0025), d_v=0.53143..0.58694(sigma 0.00934), d_err_mv=-12.9..16.3(sigma 4.2), d_core_v=0.42321..0.50862(sigma 0.0147), i_core_ma=2.4067..2.8922(sigma 0.0846), i_rep_ua=251.91..278.18(sigma 4.58), vbias_v=0.76157..0.77585(sigma 0.0025), itail_ua=19.416..21.735(sigma 0.392), ota_margin_mv=359.64..403.98(sigma 8.19), i_md_ua=68.186..100.63(sigma 5.92), itail_pct=98.594..109.08(sigma 1.56), tail_v=0.46992..0.51372(sigma 0.00781), i_block_ua=474.02..524.81(sigma 9.51), i_off_ua=6.4733e-05..6.9725e-05(sigma 9.2e-07), vbias_drift_mv=4.8555e-08..4.9668e-05(sigma 1.46e-05), margin_pair_ref_mv=397.72..434.5(sigma 6.82), margin_pair_rep_mv=401.18..448.57(sigma 8.65), margin_mirror_mv=708.92..723.63(sigma 2.51), margin_out_mv=694.93..724.35(sigma 5.12), margin_tail_mv=359.64..406.39(sigma 8.41), m1_margin_mv=143.91..242.78(sigma 17.4), mc_margin_mv=837.06..979.91(sigma 22.9), m1_vds_v=0.2285..0.32616(sigma 0.0167), vcas_v=1.1281..1.2549(sigma 0.0197)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 387.45 | mV | tt | 387.45 | 387.45 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 192.13 | mV | tt | 192.13 | 192.13 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 925.96 | mV | tt | 925.96 | 925.96 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 103.56 | % | tt | 103.56 | 103.56 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.35818 | mV | tt | 0.35818 | 0.35818 | met on the schematic |
| Sigma over mean of the core current under mismatch, bias and replica included | at most 0.04 | 0.03188 |  | tt, sigma/mean of 300 samples | 0.03188 | 0.03188 | met on the schematic |
