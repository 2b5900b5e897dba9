# Crossing runs

Written by benches/record.sh (`make crossings`) from `signoff sim` of each bench at each crossing, one run each, no mismatch.
In the Status column, "met" is on the extracted layout and "met on the schematic" on the leaf schematics, which bias_op, replica_op and loop always join.
Rows are the specification's and the project's own, judged by signoff; the bench line lists every figure printed.

## ff_hot_lowv_plow: ff, 1.62 V, 105 C, passives low

### bias_op

```
bias_op ff_hot_lowv_plow: ib_ua=114.12, iref_ua=136.97, itail_ua=28.491, idd_ua=235.2, gm_rb=1.3417, iref_off_ua=0.0012317, start_us=8.1374, restart_us=0.87806
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0012317 | uA | ff_hot_lowv_plow | 0.0012317 | 0.0012317 | met on the schematic |

### replica_op

```
replica_op ff_hot_lowv_plow: i_off=1.2541e-08, vbias_early=0.58079, d_v=0.64659, d_err_mv=0.98735, d_core_v=0.64427, i_core_ma=2.7341, i_rep_ua=137.2, vbias_v=0.58079, itail_ua=27.674, ota_margin_mv=233.79, i_md_ua=36.662, itail_pct=101.04, tail_v=0.38172, i_block_ua=338.58, i_off_ua=0.012541, vbias_drift_mv=3.0999e-05, margin_pair_ref_mv=554.94, margin_pair_rep_mv=575.56, margin_mirror_mv=510.02, margin_out_mv=490.02, margin_tail_mv=233.79
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 233.79 | mV | ff_hot_lowv_plow | 233.79 | 233.79 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 101.04 | % | ff_hot_lowv_plow | 101.04 | 101.04 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.98735 | mV | ff_hot_lowv_plow | 0.98735 | 0.98735 | met on the schematic |

### supply

```
supply ff_hot_lowv_plow: idd_avg=-0.0033201, idd_off_avg=-8.1792e-08, idd_ma=3.3201, settle_us=11.183, bias_start_us=8.0643, bias_ref_v=0.64613, core_drop_v=0.64717, idd_off_ua=0.081792
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.3201 | mA | ff_hot_lowv_plow | 3.3201 | 3.3201 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.183 | us | ff_hot_lowv_plow | 11.183 | 11.183 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.0643 | us | ff_hot_lowv_plow | 8.0643 | 8.0643 | met |

### loop

```
loop ff_hot_lowv_plow: ugf=3.4182e+07, phase_ugf=-102.18, pm_deg=77.821, ugf_mhz=34.182, dc_gain_db=38.529, d_err_mv=0.98735
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 77.821 | deg | ff_hot_lowv_plow | 77.821 | 77.821 | met on the schematic |

### ac

```
ac ff_hot_lowv_plow: out_1g=11.141, out_100m=11.123, reflection_1g=0.12752, gain_db=17.162, gain_100m_db=17.144, s11_db=-17.889, zin_re_min_ohm=0.6243, zout_re_min_ohm=2.504
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.162 | dB | ff_hot_lowv_plow | 17.162 | 17.162 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.162 | dB | ff_hot_lowv_plow | 17.162 | 17.162 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -17.889 | dB | ff_hot_lowv_plow | -17.889 | -17.889 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.6243 | Ohm | ff_hot_lowv_plow | 0.6243 | 0.6243 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 2.504 | Ohm | ff_hot_lowv_plow | 2.504 | 2.504 | met |

### noise

```
noise ff_hot_lowv_plow: nf_db=3.0974
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.0974 | dB | ff_hot_lowv_plow | 3.0974 | 3.0974 | met |

## ff_hot_lowv_phigh: ff, 1.62 V, 105 C, passives high

### bias_op

```
bias_op ff_hot_lowv_phigh: ib_ua=80.986, iref_ua=97.244, itail_ua=20.436, idd_ua=167.24, gm_rb=1.3938, iref_off_ua=0.0012327, start_us=7.8492, restart_us=0.84419
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0012327 | uA | ff_hot_lowv_phigh | 0.0012327 | 0.0012327 | met on the schematic |

### replica_op

```
replica_op ff_hot_lowv_phigh: i_off=1.2541e-08, vbias_early=0.55662, d_v=0.61113, d_err_mv=1.5059, d_core_v=0.60871, i_core_ma=1.9417, i_rep_ua=97.471, vbias_v=0.55662, itail_ua=19.935, ota_margin_mv=295.97, i_md_ua=24.268, itail_pct=102.56, tail_v=0.42621, i_block_ua=238.96, i_off_ua=0.012541, vbias_drift_mv=1.8807e-05, margin_pair_ref_mv=538.5, margin_pair_rep_mv=569.35, margin_mirror_mv=494.86, margin_out_mv=464.78, margin_tail_mv=295.97
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 295.97 | mV | ff_hot_lowv_phigh | 295.97 | 295.97 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 102.56 | % | ff_hot_lowv_phigh | 102.56 | 102.56 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 1.5059 | mV | ff_hot_lowv_phigh | 1.5059 | 1.5059 | met on the schematic |

### supply

```
supply ff_hot_lowv_phigh: idd_avg=-0.0023574, idd_off_avg=-9.243e-08, idd_ma=2.3574, settle_us=11.33, bias_start_us=7.761, bias_ref_v=0.61014, core_drop_v=0.6117, idd_off_ua=0.09243
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.3574 | mA | ff_hot_lowv_phigh | 2.3574 | 2.3574 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.33 | us | ff_hot_lowv_phigh | 11.33 | 11.33 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.761 | us | ff_hot_lowv_phigh | 7.761 | 7.761 | met |

### loop

```
loop ff_hot_lowv_phigh: ugf=1.987e+07, phase_ugf=-99.421, pm_deg=80.579, ugf_mhz=19.87, dc_gain_db=38.398, d_err_mv=1.5059
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 80.579 | deg | ff_hot_lowv_phigh | 80.579 | 80.579 | met on the schematic |

### ac

```
ac ff_hot_lowv_phigh: out_1g=11.234, out_100m=12.271, reflection_1g=0.077851, gain_db=17.255, gain_100m_db=18.292, s11_db=-22.175, zin_re_min_ohm=0.42655, zout_re_min_ohm=1.6786
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.255 | dB | ff_hot_lowv_phigh | 17.255 | 17.255 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.255 | dB | ff_hot_lowv_phigh | 17.255 | 17.255 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -22.175 | dB | ff_hot_lowv_phigh | -22.175 | -22.175 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.42655 | Ohm | ff_hot_lowv_phigh | 0.42655 | 0.42655 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 1.6786 | Ohm | ff_hot_lowv_phigh | 1.6786 | 1.6786 | met |

### noise

```
noise ff_hot_lowv_phigh: nf_db=3.1821
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.1821 | dB | ff_hot_lowv_phigh | 3.1821 | 3.1821 | met |

## ss_cold_lowv_plow: ss, 1.62 V, -40 C, passives low

### bias_op

```
bias_op ss_cold_lowv_plow: ib_ua=85.261, iref_ua=102.4, itail_ua=21.708, idd_ua=176.6, gm_rb=1.3313, iref_off_ua=0.00041587, start_us=8.7183, restart_us=0.81962
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00041587 | uA | ss_cold_lowv_plow | 0.00041587 | 0.00041587 | met on the schematic |

### replica_op

```
replica_op ss_cold_lowv_plow: i_off=1.4025e-11, vbias_early=0.73852, d_v=0.4477, d_err_mv=-0.4062, d_core_v=0.45032, i_core_ma=2.0583, i_rep_ua=102.32, vbias_v=0.73852, itail_ua=21.108, ota_margin_mv=155.85, i_md_ua=29.042, itail_pct=103.15, tail_v=0.43742, i_block_ua=254.88, i_off_ua=1.4025e-05, vbias_drift_mv=5.981e-06, margin_pair_ref_mv=164.8, margin_pair_rep_mv=155.85, margin_mirror_mv=907.94, margin_out_mv=916.7, margin_tail_mv=348.94
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 155.85 | mV | ss_cold_lowv_plow | 155.85 | 155.85 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 103.15 | % | ss_cold_lowv_plow | 103.15 | 103.15 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -0.4062 | mV | ss_cold_lowv_plow | -0.4062 | -0.4062 | met on the schematic |

### supply

```
supply ss_cold_lowv_plow: idd_avg=-0.0024753, idd_off_avg=-2.1939e-09, idd_ma=2.4753, settle_us=10.853, bias_start_us=8.6866, bias_ref_v=0.44758, core_drop_v=0.44714, idd_off_ua=0.0021939
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.4753 | mA | ss_cold_lowv_plow | 2.4753 | 2.4753 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 10.853 | us | ss_cold_lowv_plow | 10.853 | 10.853 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.6866 | us | ss_cold_lowv_plow | 8.6866 | 8.6866 | met |

### loop

```
loop ss_cold_lowv_plow: ugf=4.8483e+07, phase_ugf=-108.53, pm_deg=71.472, ugf_mhz=48.483, dc_gain_db=41.714, d_err_mv=-0.4062
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 71.472 | deg | ss_cold_lowv_plow | 71.472 | 71.472 | met on the schematic |

### ac

```
ac ss_cold_lowv_plow: out_1g=11.267, out_100m=11.497, reflection_1g=0.15368, gain_db=17.288, gain_100m_db=17.517, s11_db=-16.268, zin_re_min_ohm=0.532, zout_re_min_ohm=2.0978
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.288 | dB | ss_cold_lowv_plow | 17.288 | 17.288 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.288 | dB | ss_cold_lowv_plow | 17.288 | 17.288 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -16.268 | dB | ss_cold_lowv_plow | -16.268 | -16.268 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.532 | Ohm | ss_cold_lowv_plow | 0.532 | 0.532 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 2.0978 | Ohm | ss_cold_lowv_plow | 2.0978 | 2.0978 | met |

### noise

```
noise ss_cold_lowv_plow: nf_db=2.1655
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.1655 | dB | ss_cold_lowv_plow | 2.1655 | 2.1655 | met |

## ss_hot_lowv_plow: ss, 1.62 V, 105 C, passives low

### bias_op

```
bias_op ss_hot_lowv_plow: ib_ua=116.04, iref_ua=139.31, itail_ua=28.675, idd_ua=238.81, gm_rb=1.3351, iref_off_ua=0.0012136, start_us=8.3132, restart_us=1.0971
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0012136 | uA | ss_hot_lowv_plow | 0.0012136 | 0.0012136 | met on the schematic |

### replica_op

```
replica_op ss_hot_lowv_plow: i_off=1.686e-09, vbias_early=0.67549, d_v=0.65102, d_err_mv=-0.55291, d_core_v=0.65374, i_core_ma=2.7957, i_rep_ua=139.2, vbias_v=0.67549, itail_ua=27.743, ota_margin_mv=198.17, i_md_ua=46.596, itail_pct=99.62, tail_v=0.34833, i_block_ua=352.86, i_off_ua=0.001686, vbias_drift_mv=5.5368e-06, margin_pair_ref_mv=502.26, margin_pair_rep_mv=488.26, margin_mirror_mv=595.14, margin_out_mv=608.84, margin_tail_mv=198.17
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 198.17 | mV | ss_hot_lowv_plow | 198.17 | 198.17 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 99.62 | % | ss_hot_lowv_plow | 99.62 | 99.62 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -0.55291 | mV | ss_hot_lowv_plow | -0.55291 | -0.55291 | met on the schematic |

### supply

```
supply ss_hot_lowv_plow: idd_avg=-0.0033735, idd_off_avg=-1.5853e-08, idd_ma=3.3735, settle_us=10.721, bias_start_us=8.2638, bias_ref_v=0.65105, core_drop_v=0.65046, idd_off_ua=0.015853
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.3735 | mA | ss_hot_lowv_plow | 3.3735 | 3.3735 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 10.721 | us | ss_hot_lowv_plow | 10.721 | 10.721 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.2638 | us | ss_hot_lowv_plow | 8.2638 | 8.2638 | met |

### loop

```
loop ss_hot_lowv_plow: ugf=4.1285e+07, phase_ugf=-105.58, pm_deg=74.424, ugf_mhz=41.285, dc_gain_db=42.07, d_err_mv=-0.55291
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 74.424 | deg | ss_hot_lowv_plow | 74.424 | 74.424 | met on the schematic |

### ac

```
ac ss_hot_lowv_plow: out_1g=11.521, out_100m=11.888, reflection_1g=0.14726, gain_db=17.542, gain_100m_db=17.909, s11_db=-16.638, zin_re_min_ohm=0.52546, zout_re_min_ohm=1.9613
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.542 | dB | ss_hot_lowv_plow | 17.542 | 17.542 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.542 | dB | ss_hot_lowv_plow | 17.542 | 17.542 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -16.638 | dB | ss_hot_lowv_plow | -16.638 | -16.638 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.52546 | Ohm | ss_hot_lowv_plow | 0.52546 | 0.52546 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 1.9613 | Ohm | ss_hot_lowv_plow | 1.9613 | 1.9613 | met |

### noise

```
noise ss_hot_lowv_plow: nf_db=3.2287
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.2287 | dB | ss_hot_lowv_plow | 3.2287 | 3.2287 | met |

## ss_hot_highv_plow: ss, 1.98 V, 105 C, passives low

### bias_op

```
bias_op ss_hot_highv_plow: ib_ua=117.01, iref_ua=140.52, itail_ua=28.907, idd_ua=240.88, gm_rb=1.3428, iref_off_ua=0.0012318, start_us=7.7057, restart_us=0.74361
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0012318 | uA | ss_hot_highv_plow | 0.0012318 | 0.0012318 | met on the schematic |

### replica_op

```
replica_op ss_hot_highv_plow: i_off=2.0761e-09, vbias_early=0.66421, d_v=0.65803, d_err_mv=0.7794, d_core_v=0.66085, i_core_ma=2.8261, i_rep_ua=140.7, vbias_v=0.66421, itail_ua=28.792, ota_margin_mv=495.48, i_md_ua=38.941, itail_pct=102.53, tail_v=0.64612, i_block_ua=348.97, i_off_ua=0.0020761, vbias_drift_mv=1.7251e-05, margin_pair_ref_mv=558.9, margin_pair_rep_mv=579.36, margin_mirror_mv=597.24, margin_out_mv=577.23, margin_tail_mv=495.48
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 495.48 | mV | ss_hot_highv_plow | 495.48 | 495.48 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 102.53 | % | ss_hot_highv_plow | 102.53 | 102.53 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.7794 | mV | ss_hot_highv_plow | 0.7794 | 0.7794 | met on the schematic |

### supply

```
supply ss_hot_highv_plow: idd_avg=-0.0034016, idd_off_avg=-2.0371e-08, idd_ma=3.4016, settle_us=11.52, bias_start_us=7.4972, bias_ref_v=0.65673, core_drop_v=0.65747, idd_off_ua=0.020371
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.4016 | mA | ss_hot_highv_plow | 3.4016 | 3.4016 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.52 | us | ss_hot_highv_plow | 11.52 | 11.52 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.4972 | us | ss_hot_highv_plow | 7.4972 | 7.4972 | met |

### loop

```
loop ss_hot_highv_plow: ugf=4.382e+07, phase_ugf=-106.76, pm_deg=73.244, ugf_mhz=43.82, dc_gain_db=42.567, d_err_mv=0.7794
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 73.244 | deg | ss_hot_highv_plow | 73.244 | 73.244 | met on the schematic |

### ac

```
ac ss_hot_highv_plow: out_1g=11.68, out_100m=12.094, reflection_1g=0.15886, gain_db=17.7, gain_100m_db=18.114, s11_db=-15.98, zin_re_min_ohm=0.54888, zout_re_min_ohm=2.0728
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.7 | dB | ss_hot_highv_plow | 17.7 | 17.7 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.7 | dB | ss_hot_highv_plow | 17.7 | 17.7 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -15.98 | dB | ss_hot_highv_plow | -15.98 | -15.98 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.54888 | Ohm | ss_hot_highv_plow | 0.54888 | 0.54888 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 2.0728 | Ohm | ss_hot_highv_plow | 2.0728 | 2.0728 | met |

### noise

```
noise ss_hot_highv_plow: nf_db=3.1725
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.1725 | dB | ss_hot_highv_plow | 3.1725 | 3.1725 | met |

## ff_cold_lowv_phigh: ff, 1.62 V, -40 C, passives high

### bias_op

```
bias_op ff_cold_lowv_phigh: ib_ua=59.52, iref_ua=71.507, itail_ua=15.587, idd_ua=124.24, gm_rb=1.3735, iref_off_ua=0.00066246, start_us=8.3672, restart_us=0.72718
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00066246 | uA | ff_cold_lowv_phigh | 0.00066246 | 0.00066246 | met on the schematic |

### replica_op

```
replica_op ff_cold_lowv_phigh: i_off=1.3217e-11, vbias_early=0.6302, d_v=0.42024, d_err_mv=0.93299, d_core_v=0.41775, i_core_ma=1.4247, i_rep_ua=71.659, vbias_v=0.6302, itail_ua=15.235, ota_margin_mv=205.89, i_md_ua=15.54, itail_pct=106.65, tail_v=0.50039, i_block_ua=173.93, i_off_ua=1.3217e-05, vbias_drift_mv=1.6444e-05, margin_pair_ref_mv=205.89, margin_pair_rep_mv=223.06, margin_mirror_mv=813.31, margin_out_mv=796.57, margin_tail_mv=422.99
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 205.89 | mV | ff_cold_lowv_phigh | 205.89 | 205.89 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 106.65 | % | ff_cold_lowv_phigh | 106.65 | 106.65 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.93299 | mV | ff_cold_lowv_phigh | 0.93299 | 0.93299 | met on the schematic |

### supply

```
supply ff_cold_lowv_phigh: idd_avg=-0.0017333, idd_off_avg=-9.6099e-09, idd_ma=1.7333, settle_us=10.931, bias_start_us=8.2747, bias_ref_v=0.41983, core_drop_v=0.42081, idd_off_ua=0.0096099
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 1.7333 | mA | ff_cold_lowv_phigh | 1.7333 | 1.7333 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 10.931 | us | ff_cold_lowv_phigh | 10.931 | 10.931 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.2747 | us | ff_cold_lowv_phigh | 8.2747 | 8.2747 | met |

### loop

```
loop ff_cold_lowv_phigh: ugf=2.6388e+07, phase_ugf=-103.3, pm_deg=76.698, ugf_mhz=26.388, dc_gain_db=39.661, d_err_mv=0.93299
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 76.698 | deg | ff_cold_lowv_phigh | 76.698 | 76.698 | met on the schematic |

### ac

```
ac ff_cold_lowv_phigh: out_1g=11.214, out_100m=12.347, reflection_1g=0.097207, gain_db=17.235, gain_100m_db=18.368, s11_db=-20.246, zin_re_min_ohm=0.43124, zout_re_min_ohm=1.7064
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.235 | dB | ff_cold_lowv_phigh | 17.235 | 17.235 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.235 | dB | ff_cold_lowv_phigh | 17.235 | 17.235 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -20.246 | dB | ff_cold_lowv_phigh | -20.246 | -20.246 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.43124 | Ohm | ff_cold_lowv_phigh | 0.43124 | 0.43124 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 1.7064 | Ohm | ff_cold_lowv_phigh | 1.7064 | 1.7064 | met |

### noise

```
noise ff_cold_lowv_phigh: nf_db=2.0783
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.0783 | dB | ff_cold_lowv_phigh | 2.0783 | 2.0783 | met |

## ff_cold_highv_phigh: ff, 1.98 V, -40 C, passives high

### bias_op

```
bias_op ff_cold_highv_phigh: ib_ua=60.173, iref_ua=72.344, itail_ua=15.751, idd_ua=126.72, gm_rb=1.385, iref_off_ua=0.00068261, start_us=8.0739, restart_us=0.43964
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00068261 | uA | ff_cold_highv_phigh | 0.00068261 | 0.00068261 | met on the schematic |

### replica_op

```
replica_op ff_cold_highv_phigh: i_off=1.6322e-11, vbias_early=0.61856, d_v=0.42709, d_err_mv=2.8704, d_core_v=0.42438, i_core_ma=1.4473, i_rep_ua=72.827, vbias_v=0.61856, itail_ua=15.923, ota_margin_mv=258.16, i_md_ua=11.786, itail_pct=110.26, tail_v=0.80399, i_block_ua=172.87, i_off_ua=1.6322e-05, vbias_drift_mv=3.6243e-05, margin_pair_ref_mv=258.16, margin_pair_rep_mv=313.3, margin_mirror_mv=815.23, margin_out_mv=761.48, margin_tail_mv=726.29
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 258.16 | mV | ff_cold_highv_phigh | 258.16 | 258.16 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 110.26 | % | ff_cold_highv_phigh | 110.26 | 110.26 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 2.8704 | mV | ff_cold_highv_phigh | 2.8704 | 2.8704 | met on the schematic |

### supply

```
supply ff_cold_highv_phigh: idd_avg=-0.0017581, idd_off_avg=-9.6097e-09, idd_ma=1.7581, settle_us=12.775, bias_start_us=7.7466, bias_ref_v=0.42474, core_drop_v=0.42766, idd_off_ua=0.0096097
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 1.7581 | mA | ff_cold_highv_phigh | 1.7581 | 1.7581 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 12.775 | us | ff_cold_highv_phigh | 12.775 | 12.775 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.7466 | us | ff_cold_highv_phigh | 7.7466 | 7.7466 | met |

### loop

```
loop ff_cold_highv_phigh: ugf=2.8004e+07, phase_ugf=-105.01, pm_deg=74.994, ugf_mhz=28.004, dc_gain_db=40.586, d_err_mv=2.8704
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 74.994 | deg | ff_cold_highv_phigh | 74.994 | 74.994 | met on the schematic |

### ac

```
ac ff_cold_highv_phigh: out_1g=11.556, out_100m=12.905, reflection_1g=0.12363, gain_db=17.577, gain_100m_db=18.926, s11_db=-18.157, zin_re_min_ohm=0.45908, zout_re_min_ohm=1.7699
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.577 | dB | ff_cold_highv_phigh | 17.577 | 17.577 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.577 | dB | ff_cold_highv_phigh | 17.577 | 17.577 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -18.157 | dB | ff_cold_highv_phigh | -18.157 | -18.157 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.45908 | Ohm | ff_cold_highv_phigh | 0.45908 | 0.45908 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 1.7699 | Ohm | ff_cold_highv_phigh | 1.7699 | 1.7699 | met |

### noise

```
noise ff_cold_highv_phigh: nf_db=2.0374
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.0374 | dB | ff_cold_highv_phigh | 2.0374 | 2.0374 | met |
