# Mismatch runs

Written by benches/record.sh (`make mismatch`) from `signoff sim signoff/lna.toml BENCH --corner tt --samples 300`, fixed seeds.
The rows in CI use 20 samples; these runs use 300. In the Status column, "met" is on the extracted layout and "met on the schematic" on the leaf schematics, which replica_op always joins.

### ac

```
ac tt: out_1g=11.514, out_100m=12.319, reflection_1g=0.12775, gain_db=17.534, gain_100m_db=18.339, s11_db=-17.873, zin_re_min_ohm=0.48766, zout_re_min_ohm=1.8757
ac tt mismatch: out_1g=11.238..11.783(sigma 0.0962), out_100m=11.982..12.642(sigma 0.117), reflection_1g=0.10734..0.14835(sigma 0.00715), gain_db=17.258..17.804(sigma 0.0962), gain_100m_db=18.002..18.662(sigma 0.117), s11_db=-19.384..-16.574(sigma 0.49), zin_re_min_ohm=0.46291..0.51437(sigma 0.00891), zout_re_min_ohm=1.8108..1.9462(sigma 0.0236)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.534 | dB | tt | 17.534 | 17.534 | met |
| Gain at 1 GHz under mismatch, fixed seeds | at least 15 | 17.258 | dB | tt sample 291 | 17.258 | 17.804 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.534 | dB | tt | 17.534 | 17.534 | met (stretch) |
| Highest gain under mismatch, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.804 | dB | tt sample 51 | 17.258 | 17.804 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -17.873 | dB | tt | -17.873 | -17.873 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.48766 | Ohm | tt | 0.48766 | 0.48766 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 1.8757 | Ohm | tt | 1.8757 | 1.8757 | met |

### replica_op

```
replica_op tt: i_off=4.0101e-11, vbias_early=0.64502, d_v=0.52133, d_err_mv=1.0199, d_core_v=0.52133, i_core_ma=1.9777, i_rep_ua=98.882, vbias_v=0.64502, itail_ua=20.612, ota_margin_mv=360.26, i_md_ua=23.9, itail_pct=104.52, tail_v=0.58999, i_block_ua=242.09, i_off_ua=4.0101e-05, vbias_drift_mv=4.0555e-05, margin_pair_ref_mv=360.26, margin_pair_rep_mv=383.51, margin_mirror_mv=715.8, margin_out_mv=693.09, margin_tail_mv=481.78
replica_op tt mismatch: i_off=3.8545e-11..4.2467e-11(sigma 6.27e-13), vbias_early=0.63667..0.65074(sigma 0.00226), d_v=0.49911..0.55068(sigma 0.00852), d_err_mv=-8.3123..10.388(sigma 3.21), d_core_v=0.46145..0.56197(sigma 0.0164), i_core_ma=1.7585..2.1269(sigma 0.0619), i_rep_ua=94.098..104.33(sigma 1.64), vbias_v=0.63667..0.65074(sigma 0.00226), itail_ua=19.598..21.949(sigma 0.398), ota_margin_mv=341.67..379.37(sigma 6.77), i_md_ua=18.546..29.411(sigma 1.9), itail_pct=99.515..110.16(sigma 1.58), tail_v=0.56591..0.60752(sigma 0.00732), i_block_ua=230.1..254.97(sigma 4.27), i_off_ua=3.8545e-05..4.2467e-05(sigma 6.27e-07), vbias_drift_mv=5.1545e-07..4.9901e-05(sigma 1.44e-05), margin_pair_ref_mv=341.67..379.37(sigma 6.77), margin_pair_rep_mv=360.08..407.68(sigma 8.15), margin_mirror_mv=706.06..722.48(sigma 2.6), margin_out_mv=676.23..709.62(sigma 5.79), margin_tail_mv=455.86..501.08(sigma 7.9)
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 360.26 | mV | tt | 360.26 | 360.26 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 104.52 | % | tt | 104.52 | 104.52 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 1.0199 | mV | tt | 1.0199 | 1.0199 | met on the schematic |
| Sigma over mean of the core current under mismatch, bias and replica included | at most 0.04 | 0.031352 |  | tt, sigma/mean of 300 samples | 0.031352 | 0.031352 | met on the schematic |
