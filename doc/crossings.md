# Crossing runs

Written by benches/crossings.sh (`make crossings`) from `signoff sim` of each bench at each crossing, one run each, no mismatch.
The Status column says whether the run simulated the schematic or the extracted layout.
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
replica_op ff_hot_lowv_plow: i_off=1.2541e-08, vbias_early=0.58079, d_v=0.64659, d_err_mv=0.98735, d_core_v=0.64427, i_core_ma=2.7341, i_rep_ua=137.2, vbias_v=0.58079, itail_ua=27.674, ota_margin_mv=233.79, i_md_ua=36.662, itail_pct=101.04, tail_v=0.38172, i_block_ua=338.58, i_off_ua=0.012541, vbias_drift_mv=3.1001e-05, margin_pair_ref_mv=554.94, margin_pair_rep_mv=575.56, margin_mirror_mv=510.02, margin_out_mv=490.02, margin_tail_mv=233.79
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 233.79 | mV | ff_hot_lowv_plow | 233.79 | 233.79 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 101.04 | % | ff_hot_lowv_plow | 101.04 | 101.04 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.98735 | mV | ff_hot_lowv_plow | 0.98735 | 0.98735 | met on the schematic |

### supply

```
supply ff_hot_lowv_plow: idd_avg=-0.0033079, idd_off_avg=-8.0009e-08, idd_ma=3.3079, settle_us=11.118, bias_start_us=8.0952, bias_ref_v=0.64561, core_drop_v=0.64427, idd_off_ua=0.080009
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.3079 | mA | ff_hot_lowv_plow | 3.3079 | 3.3079 | met on the schematic |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.118 | us | ff_hot_lowv_plow | 11.118 | 11.118 | met on the schematic |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.0952 | us | ff_hot_lowv_plow | 8.0952 | 8.0952 | met on the schematic |

### loop

```
loop ff_hot_lowv_plow: ugf=3.4182e+07, phase_ugf=-102.18, pm_deg=77.821, ugf_mhz=34.182, dc_gain_db=38.529, d_err_mv=0.98735
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 77.821 | deg | ff_hot_lowv_plow | 77.821 | 77.821 | met on the schematic |

### ac

```
ac ff_hot_lowv_plow: out_1g=11.484, out_100m=10.96, reflection_1g=0.13802, gain_db=17.505, gain_100m_db=16.981, s11_db=-17.201, zin_re_min_ohm=0.96011, zout_re_min_ohm=6.977
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.505 | dB | ff_hot_lowv_plow | 17.505 | 17.505 | met on the schematic |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.505 | dB | ff_hot_lowv_plow | 17.505 | 17.505 | met on the schematic (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -17.201 | dB | ff_hot_lowv_plow | -17.201 | -17.201 | met on the schematic |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.96011 | Ohm | ff_hot_lowv_plow | 0.96011 | 0.96011 | met on the schematic |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 6.977 | Ohm | ff_hot_lowv_plow | 6.977 | 6.977 | met on the schematic |

### noise

```
noise ff_hot_lowv_plow: nf_db=3.1825
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.1825 | dB | ff_hot_lowv_plow | 3.1825 | 3.1825 | met on the schematic |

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
replica_op ff_hot_lowv_phigh: i_off=1.2541e-08, vbias_early=0.55662, d_v=0.61113, d_err_mv=1.5059, d_core_v=0.60871, i_core_ma=1.9417, i_rep_ua=97.471, vbias_v=0.55662, itail_ua=19.935, ota_margin_mv=295.97, i_md_ua=24.268, itail_pct=102.56, tail_v=0.42621, i_block_ua=238.96, i_off_ua=0.012541, vbias_drift_mv=1.8806e-05, margin_pair_ref_mv=538.5, margin_pair_rep_mv=569.35, margin_mirror_mv=494.86, margin_out_mv=464.78, margin_tail_mv=295.97
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 295.97 | mV | ff_hot_lowv_phigh | 295.97 | 295.97 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 102.56 | % | ff_hot_lowv_phigh | 102.56 | 102.56 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 1.5059 | mV | ff_hot_lowv_phigh | 1.5059 | 1.5059 | met on the schematic |

### supply

```
supply ff_hot_lowv_phigh: idd_avg=-0.0023479, idd_off_avg=-8.8919e-08, idd_ma=2.3479, settle_us=11.631, bias_start_us=7.8122, bias_ref_v=0.60963, core_drop_v=0.60871, idd_off_ua=0.088919
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.3479 | mA | ff_hot_lowv_phigh | 2.3479 | 2.3479 | met on the schematic |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.631 | us | ff_hot_lowv_phigh | 11.631 | 11.631 | met on the schematic |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.8122 | us | ff_hot_lowv_phigh | 7.8122 | 7.8122 | met on the schematic |

### loop

```
loop ff_hot_lowv_phigh: ugf=1.987e+07, phase_ugf=-99.42, pm_deg=80.58, ugf_mhz=19.87, dc_gain_db=38.398, d_err_mv=1.5059
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 80.58 | deg | ff_hot_lowv_phigh | 80.58 | 80.58 | met on the schematic |

### ac

```
ac ff_hot_lowv_phigh: out_1g=11.613, out_100m=12.134, reflection_1g=0.15175, gain_db=17.634, gain_100m_db=18.155, s11_db=-16.378, zin_re_min_ohm=0.63856, zout_re_min_ohm=5.0141
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.634 | dB | ff_hot_lowv_phigh | 17.634 | 17.634 | met on the schematic |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.634 | dB | ff_hot_lowv_phigh | 17.634 | 17.634 | met on the schematic (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -16.378 | dB | ff_hot_lowv_phigh | -16.378 | -16.378 | met on the schematic |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.63856 | Ohm | ff_hot_lowv_phigh | 0.63856 | 0.63856 | met on the schematic |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 5.0141 | Ohm | ff_hot_lowv_phigh | 5.0141 | 5.0141 | met on the schematic |

### noise

```
noise ff_hot_lowv_phigh: nf_db=3.3371
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.3371 | dB | ff_hot_lowv_phigh | 3.3371 | 3.3371 | met on the schematic |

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
supply ss_cold_lowv_plow: idd_avg=-0.0024898, idd_off_avg=-2.4054e-09, idd_ma=2.4898, settle_us=10.858, bias_start_us=8.7196, bias_ref_v=0.44811, core_drop_v=0.45032, idd_off_ua=0.0024054
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.4898 | mA | ss_cold_lowv_plow | 2.4898 | 2.4898 | met on the schematic |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 10.858 | us | ss_cold_lowv_plow | 10.858 | 10.858 | met on the schematic |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.7196 | us | ss_cold_lowv_plow | 8.7196 | 8.7196 | met on the schematic |

### loop

```
loop ss_cold_lowv_plow: ugf=4.8482e+07, phase_ugf=-108.53, pm_deg=71.472, ugf_mhz=48.482, dc_gain_db=41.714, d_err_mv=-0.4062
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 71.472 | deg | ss_cold_lowv_plow | 71.472 | 71.472 | met on the schematic |

### ac

```
ac ss_cold_lowv_plow: out_1g=11.656, out_100m=11.366, reflection_1g=0.15115, gain_db=17.677, gain_100m_db=17.387, s11_db=-16.412, zin_re_min_ohm=0.84739, zout_re_min_ohm=7.3628
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.677 | dB | ss_cold_lowv_plow | 17.677 | 17.677 | met on the schematic |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.677 | dB | ss_cold_lowv_plow | 17.677 | 17.677 | met on the schematic (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -16.412 | dB | ss_cold_lowv_plow | -16.412 | -16.412 | met on the schematic |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.84739 | Ohm | ss_cold_lowv_plow | 0.84739 | 0.84739 | met on the schematic |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 7.3628 | Ohm | ss_cold_lowv_plow | 7.3628 | 7.3628 | met on the schematic |

### noise

```
noise ss_cold_lowv_plow: nf_db=2.2267
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.2267 | dB | ss_cold_lowv_plow | 2.2267 | 2.2267 | met on the schematic |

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
replica_op ss_hot_lowv_plow: i_off=1.686e-09, vbias_early=0.67549, d_v=0.65102, d_err_mv=-0.55291, d_core_v=0.65374, i_core_ma=2.7957, i_rep_ua=139.2, vbias_v=0.67549, itail_ua=27.743, ota_margin_mv=198.17, i_md_ua=46.596, itail_pct=99.62, tail_v=0.34833, i_block_ua=352.86, i_off_ua=0.001686, vbias_drift_mv=5.5365e-06, margin_pair_ref_mv=502.26, margin_pair_rep_mv=488.26, margin_mirror_mv=595.14, margin_out_mv=608.84, margin_tail_mv=198.17
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 198.17 | mV | ss_hot_lowv_plow | 198.17 | 198.17 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 99.62 | % | ss_hot_lowv_plow | 99.62 | 99.62 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -0.55291 | mV | ss_hot_lowv_plow | -0.55291 | -0.55291 | met on the schematic |

### supply

```
supply ss_hot_lowv_plow: idd_avg=-0.0033873, idd_off_avg=-1.5364e-08, idd_ma=3.3873, settle_us=10.885, bias_start_us=8.2917, bias_ref_v=0.65157, core_drop_v=0.65374, idd_off_ua=0.015364
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.3873 | mA | ss_hot_lowv_plow | 3.3873 | 3.3873 | met on the schematic |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 10.885 | us | ss_hot_lowv_plow | 10.885 | 10.885 | met on the schematic |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.2917 | us | ss_hot_lowv_plow | 8.2917 | 8.2917 | met on the schematic |

### loop

```
loop ss_hot_lowv_plow: ugf=4.1285e+07, phase_ugf=-105.58, pm_deg=74.424, ugf_mhz=41.285, dc_gain_db=42.07, d_err_mv=-0.55291
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 74.424 | deg | ss_hot_lowv_plow | 74.424 | 74.424 | met on the schematic |

### ac

```
ac ss_hot_lowv_plow: out_1g=11.939, out_100m=11.75, reflection_1g=0.14178, gain_db=17.959, gain_100m_db=17.771, s11_db=-16.968, zin_re_min_ohm=0.85329, zout_re_min_ohm=7.4924
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.959 | dB | ss_hot_lowv_plow | 17.959 | 17.959 | met on the schematic |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.959 | dB | ss_hot_lowv_plow | 17.959 | 17.959 | met on the schematic (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -16.968 | dB | ss_hot_lowv_plow | -16.968 | -16.968 | met on the schematic |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.85329 | Ohm | ss_hot_lowv_plow | 0.85329 | 0.85329 | met on the schematic |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 7.4924 | Ohm | ss_hot_lowv_plow | 7.4924 | 7.4924 | met on the schematic |

### noise

```
noise ss_hot_lowv_plow: nf_db=3.31
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.31 | dB | ss_hot_lowv_plow | 3.31 | 3.31 | met on the schematic |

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
supply ss_hot_highv_plow: idd_avg=-0.003416, idd_off_avg=-1.9956e-08, idd_ma=3.416, settle_us=11.419, bias_start_us=7.6475, bias_ref_v=0.65725, core_drop_v=0.66085, idd_off_ua=0.019956
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.416 | mA | ss_hot_highv_plow | 3.416 | 3.416 | met on the schematic |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.419 | us | ss_hot_highv_plow | 11.419 | 11.419 | met on the schematic |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.6475 | us | ss_hot_highv_plow | 7.6475 | 7.6475 | met on the schematic |

### loop

```
loop ss_hot_highv_plow: ugf=4.382e+07, phase_ugf=-106.76, pm_deg=73.244, ugf_mhz=43.82, dc_gain_db=42.567, d_err_mv=0.7794
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 73.244 | deg | ss_hot_highv_plow | 73.244 | 73.244 | met on the schematic |

### ac

```
ac ss_hot_highv_plow: out_1g=12.113, out_100m=11.956, reflection_1g=0.15494, gain_db=18.133, gain_100m_db=17.976, s11_db=-16.197, zin_re_min_ohm=0.86983, zout_re_min_ohm=7.2495
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.133 | dB | ss_hot_highv_plow | 18.133 | 18.133 | met on the schematic |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.133 | dB | ss_hot_highv_plow | 18.133 | 18.133 | met on the schematic (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -16.197 | dB | ss_hot_highv_plow | -16.197 | -16.197 | met on the schematic |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.86983 | Ohm | ss_hot_highv_plow | 0.86983 | 0.86983 | met on the schematic |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 7.2495 | Ohm | ss_hot_highv_plow | 7.2495 | 7.2495 | met on the schematic |

### noise

```
noise ss_hot_highv_plow: nf_db=3.2513
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.2513 | dB | ss_hot_highv_plow | 3.2513 | 3.2513 | met on the schematic |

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
replica_op ff_cold_lowv_phigh: i_off=1.3217e-11, vbias_early=0.6302, d_v=0.42024, d_err_mv=0.93299, d_core_v=0.41775, i_core_ma=1.4247, i_rep_ua=71.659, vbias_v=0.6302, itail_ua=15.235, ota_margin_mv=205.89, i_md_ua=15.54, itail_pct=106.65, tail_v=0.50039, i_block_ua=173.93, i_off_ua=1.3217e-05, vbias_drift_mv=1.6443e-05, margin_pair_ref_mv=205.89, margin_pair_rep_mv=223.06, margin_mirror_mv=813.31, margin_out_mv=796.57, margin_tail_mv=422.99
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 205.89 | mV | ff_cold_lowv_phigh | 205.89 | 205.89 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 106.65 | % | ff_cold_lowv_phigh | 106.65 | 106.65 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.93299 | mV | ff_cold_lowv_phigh | 0.93299 | 0.93299 | met on the schematic |

### supply

```
supply ff_cold_lowv_phigh: idd_avg=-0.0017229, idd_off_avg=-8.6952e-09, idd_ma=1.7229, settle_us=11.342, bias_start_us=8.3718, bias_ref_v=0.41931, core_drop_v=0.41775, idd_off_ua=0.0086952
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 1.7229 | mA | ff_cold_lowv_phigh | 1.7229 | 1.7229 | met on the schematic |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.342 | us | ff_cold_lowv_phigh | 11.342 | 11.342 | met on the schematic |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.3718 | us | ff_cold_lowv_phigh | 8.3718 | 8.3718 | met on the schematic |

### loop

```
loop ff_cold_lowv_phigh: ugf=2.6388e+07, phase_ugf=-103.3, pm_deg=76.699, ugf_mhz=26.388, dc_gain_db=39.661, d_err_mv=0.93299
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 76.699 | deg | ff_cold_lowv_phigh | 76.699 | 76.699 | met on the schematic |

### ac

```
ac ff_cold_lowv_phigh: out_1g=11.598, out_100m=12.193, reflection_1g=0.15549, gain_db=17.618, gain_100m_db=18.214, s11_db=-16.166, zin_re_min_ohm=0.6342, zout_re_min_ohm=4.8256
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.618 | dB | ff_cold_lowv_phigh | 17.618 | 17.618 | met on the schematic |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.618 | dB | ff_cold_lowv_phigh | 17.618 | 17.618 | met on the schematic (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -16.166 | dB | ff_cold_lowv_phigh | -16.166 | -16.166 | met on the schematic |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.6342 | Ohm | ff_cold_lowv_phigh | 0.6342 | 0.6342 | met on the schematic |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 4.8256 | Ohm | ff_cold_lowv_phigh | 4.8256 | 4.8256 | met on the schematic |

### noise

```
noise ff_cold_lowv_phigh: nf_db=2.1889
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.1889 | dB | ff_cold_lowv_phigh | 2.1889 | 2.1889 | met on the schematic |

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
replica_op ff_cold_highv_phigh: i_off=1.6323e-11, vbias_early=0.61856, d_v=0.42709, d_err_mv=2.8704, d_core_v=0.42438, i_core_ma=1.4473, i_rep_ua=72.827, vbias_v=0.61856, itail_ua=15.923, ota_margin_mv=258.16, i_md_ua=11.786, itail_pct=110.26, tail_v=0.80399, i_block_ua=172.87, i_off_ua=1.6323e-05, vbias_drift_mv=3.6243e-05, margin_pair_ref_mv=258.16, margin_pair_rep_mv=313.3, margin_mirror_mv=815.23, margin_out_mv=761.48, margin_tail_mv=726.29
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 258.16 | mV | ff_cold_highv_phigh | 258.16 | 258.16 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 110.26 | % | ff_cold_highv_phigh | 110.26 | 110.26 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 2.8704 | mV | ff_cold_highv_phigh | 2.8704 | 2.8704 | met on the schematic |

### supply

```
supply ff_cold_highv_phigh: idd_avg=-0.0017469, idd_off_avg=-8.505e-09, idd_ma=1.7469, settle_us=12.69, bias_start_us=8.0147, bias_ref_v=0.42422, core_drop_v=0.42438, idd_off_ua=0.008505
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 1.7469 | mA | ff_cold_highv_phigh | 1.7469 | 1.7469 | met on the schematic |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 12.69 | us | ff_cold_highv_phigh | 12.69 | 12.69 | met on the schematic |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.0147 | us | ff_cold_highv_phigh | 8.0147 | 8.0147 | met on the schematic |

### loop

```
loop ff_cold_highv_phigh: ugf=2.8003e+07, phase_ugf=-105.01, pm_deg=74.994, ugf_mhz=28.003, dc_gain_db=40.586, d_err_mv=2.8704
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 74.994 | deg | ff_cold_highv_phigh | 74.994 | 74.994 | met on the schematic |

### ac

```
ac ff_cold_highv_phigh: out_1g=11.971, out_100m=12.748, reflection_1g=0.17102, gain_db=17.992, gain_100m_db=18.768, s11_db=-15.339, zin_re_min_ohm=0.66043, zout_re_min_ohm=4.6808
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 17.992 | dB | ff_cold_highv_phigh | 17.992 | 17.992 | met on the schematic |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 17.992 | dB | ff_cold_highv_phigh | 17.992 | 17.992 | met on the schematic (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -15.339 | dB | ff_cold_highv_phigh | -15.339 | -15.339 | met on the schematic |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 0.66043 | Ohm | ff_cold_highv_phigh | 0.66043 | 0.66043 | met on the schematic |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 4.6808 | Ohm | ff_cold_highv_phigh | 4.6808 | 4.6808 | met on the schematic |

### noise

```
noise ff_cold_highv_phigh: nf_db=2.1431
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.1431 | dB | ff_cold_highv_phigh | 2.1431 | 2.1431 | met on the schematic |
