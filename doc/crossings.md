# Crossing runs

Written by benches/record.sh (`make crossings`) from `signoff sim` of each bench at each crossing, one run each, no mismatch.
In the Status column, "met" is on the extracted layout and "met on the schematic" on the leaf schematics, which bias_op, replica_op and loop always join.
Rows are the specification's and the project's own, judged by signoff; the bench line lists every figure printed.

## ff_hot_lowv_plow: ff, 1.62 V, 105 C, passives low

### bias_op

```
bias_op ff_hot_lowv_plow: ib_ua=114.12, iref_ua=182.53, itail_ua=28.491, idd_ua=235.2, gm_rb=1.3417, iref_off_ua=0.001633, start_us=8.3094, restart_us=0.9124
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.001633 | uA | ff_hot_lowv_plow | 0.001633 | 0.001633 | met on the schematic |

### replica_op

```
replica_op ff_hot_lowv_plow: i_off=1.24e-08, vbias_early=0.75456, d_v=0.68614, d_err_mv=-2.3323, d_core_v=0.68168, i_core_ma=3.6161, i_rep_ua=181.99, vbias_v=0.75456, itail_ua=27.548, ota_margin_mv=199.44, i_md_ua=69.387, itail_pct=100.58, tail_v=0.34736, i_block_ua=461.58, i_off_ua=0.0124, vbias_drift_mv=2.9861e-05, margin_pair_ref_mv=592.18, margin_pair_rep_mv=545.31, margin_mirror_mv=508.69, margin_out_mv=554.16, margin_tail_mv=199.44
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 199.44 | mV | ff_hot_lowv_plow | 199.44 | 199.44 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 100.58 | % | ff_hot_lowv_plow | 100.58 | 100.58 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -2.3323 | mV | ff_hot_lowv_plow | -2.3323 | -2.3323 | met on the schematic |

### supply

The run failed (exit 1). Its last lines:

```
supply ff_hot_lowv_plow: idd_avg=-0.0043401, idd_off_avg=-7.5945e-08, idd_ma=4.3401, settle_us=10.832, bias_start_us=8.0713, bias_ref_v=0.68917, core_drop_v=0.68691, idd_off_ua=0.075945
row idd, missed: 4.340146 mA (at most 4) at ff_hot_lowv_plow
row settle, met: 10.83229 us (at most 20) at ff_hot_lowv_plow
row startup, met: 8.071258 us (at most 20) at ff_hot_lowv_plow
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.supply/spec
```

### loop

```
loop ff_hot_lowv_plow: ugf=4.5862e+07, phase_ugf=-103.83, pm_deg=76.166, ugf_mhz=45.862, dc_gain_db=40.893, d_err_mv=-2.3323
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 76.166 | deg | ff_hot_lowv_plow | 76.166 | 76.166 | met on the schematic |

### ac

```
ac ff_hot_lowv_plow: out_1g=12.364, out_100m=10.911, reflection_1g=0.047129, gain_db=18.384, gain_100m_db=16.932, s11_db=-26.534, zin_re_min_ohm=2.4691, zout_re_min_ohm=5.4584
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.384 | dB | ff_hot_lowv_plow | 18.384 | 18.384 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.384 | dB | ff_hot_lowv_plow | 18.384 | 18.384 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -26.534 | dB | ff_hot_lowv_plow | -26.534 | -26.534 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.4691 | Ohm | ff_hot_lowv_plow | 2.4691 | 2.4691 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 5.4584 | Ohm | ff_hot_lowv_plow | 5.4584 | 5.4584 | met |

### noise

```
noise ff_hot_lowv_plow: nf_db=3.8468
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.8468 | dB | ff_hot_lowv_plow | 3.8468 | 3.8468 | met |

### ac_2g4

```
ac_2g4 ff_hot_lowv_plow: out_2g4=10.197, reflection_2g4=0.13717, gain_db=16.217, s11_db=-17.255, zin_re_min_ohm=1.2143, zout_re_min_ohm=6.4042
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.217 | dB | ff_hot_lowv_plow | 16.217 | 16.217 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.217 | dB | ff_hot_lowv_plow | 16.217 | 16.217 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -17.255 | dB | ff_hot_lowv_plow | -17.255 | -17.255 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.2143 | Ohm | ff_hot_lowv_plow | 1.2143 | 1.2143 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 6.4042 | Ohm | ff_hot_lowv_plow | 6.4042 | 6.4042 | met |

### noise_2g4

```
noise_2g4 ff_hot_lowv_plow: nf_db=3.7137
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 3.7137 | dB | ff_hot_lowv_plow | 3.7137 | 3.7137 | met |

### band

```
band ff_hot_lowv_plow: band_settle_us=0.0021965, settle_rise_us=0.0021965, settle_fall_us=0.0013013, step_rise_mv=14.538, step_fall_mv=18.105
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0021965 | us | ff_hot_lowv_plow | 0.0021965 | 0.0021965 | met |

### model

```
model ff_hot_lowv_plow: cblock_ff=16423, cdb_ff=61.207, cfb_ff=2673.5, cgd_ff=65.046, cgs_ff=328.5, cgs_added_ff=789.1, cload_ff=130.28, c_drain_ff=68.356, c_fb_ff=42.751, c_fb_drain_ff=0.84333, c_fb_gate_ff=131.65, c_gate_ff=64.474, c_gate_drain_ff=12.285, c_gate_sw_ff=39.876, c_in_ff=137.97, c_in_gate_ff=785.8, c_sw_ff=37.507, c_switch_off_ff=77.992, gds_ms=1.196, gm_ms=38.519, iip3_dbm=-1.4751, iip3_dbm_2g4=-1.1334, l_coil_nh=14, l_coil_2g4_nh=4.7, nf_db=3.8468, nf_db_2g4=3.7137, rbig_ohm=17553, rf_ohm=1256.8, ro_ohm=188.51, rs_ohm=50 and 22 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0029 | dB | ff_hot_lowv_plow | 0.0029 | 0.0029 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 48.41 |  | ff_hot_lowv_plow | 48.41 | 48.41 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.085 | dB | ff_hot_lowv_plow | 0.085 | 0.085 | met on the schematic |

## ff_hot_lowv_phigh: ff, 1.62 V, 105 C, passives high

### bias_op

```
bias_op ff_hot_lowv_phigh: ib_ua=80.986, iref_ua=129.6, itail_ua=20.436, idd_ua=167.24, gm_rb=1.3938, iref_off_ua=0.0016376, start_us=7.8663, restart_us=0.95895
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0016376 | uA | ff_hot_lowv_phigh | 0.0016376 | 0.0016376 | met on the schematic |

### replica_op

```
replica_op ff_hot_lowv_phigh: i_off=1.24e-08, vbias_early=0.72266, d_v=0.64819, d_err_mv=-1.8889, d_core_v=0.64351, i_core_ma=2.5659, i_rep_ua=129.23, vbias_v=0.72266, itail_ua=19.86, ota_margin_mv=263.56, i_md_ua=47.755, itail_pct=102.18, tail_v=0.39379, i_block_ua=326.5, i_off_ua=0.0124, vbias_drift_mv=4.0177e-05, margin_pair_ref_mv=573.66, margin_pair_rep_mv=536.53, margin_mirror_mv=493.41, margin_out_mv=529.6, margin_tail_mv=263.56
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 263.56 | mV | ff_hot_lowv_phigh | 263.56 | 263.56 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 102.18 | % | ff_hot_lowv_phigh | 102.18 | 102.18 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -1.8889 | mV | ff_hot_lowv_phigh | -1.8889 | -1.8889 | met on the schematic |

### supply

```
supply ff_hot_lowv_phigh: idd_avg=-0.003081, idd_off_avg=-8.878e-08, idd_ma=3.081, settle_us=10.555, bias_start_us=7.7194, bias_ref_v=0.65078, core_drop_v=0.64897, idd_off_ua=0.08878
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.081 | mA | ff_hot_lowv_phigh | 3.081 | 3.081 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 10.555 | us | ff_hot_lowv_phigh | 10.555 | 10.555 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.7194 | us | ff_hot_lowv_phigh | 7.7194 | 7.7194 | met |

### loop

```
loop ff_hot_lowv_phigh: ugf=2.6647e+07, phase_ugf=-100.49, pm_deg=79.506, ugf_mhz=26.647, dc_gain_db=40.662, d_err_mv=-1.8889
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 79.506 | deg | ff_hot_lowv_phigh | 79.506 | 79.506 | met on the schematic |

### ac

```
ac ff_hot_lowv_phigh: out_1g=12.827, out_100m=12.103, reflection_1g=0.123, gain_db=18.847, gain_100m_db=18.124, s11_db=-18.202, zin_re_min_ohm=2.7221, zout_re_min_ohm=3.5486
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.847 | dB | ff_hot_lowv_phigh | 18.847 | 18.847 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.847 | dB | ff_hot_lowv_phigh | 18.847 | 18.847 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -18.202 | dB | ff_hot_lowv_phigh | -18.202 | -18.202 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.7221 | Ohm | ff_hot_lowv_phigh | 2.7221 | 2.7221 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 3.5486 | Ohm | ff_hot_lowv_phigh | 3.5486 | 3.5486 | met |

### noise

```
noise ff_hot_lowv_phigh: nf_db=4.2272
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 4.2272 | dB | ff_hot_lowv_phigh | 4.2272 | 4.2272 | met |

### ac_2g4

```
ac_2g4 ff_hot_lowv_phigh: out_2g4=10.003, reflection_2g4=0.14428, gain_db=16.024, s11_db=-16.816, zin_re_min_ohm=0.94729, zout_re_min_ohm=4.1798
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.024 | dB | ff_hot_lowv_phigh | 16.024 | 16.024 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.024 | dB | ff_hot_lowv_phigh | 16.024 | 16.024 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -16.816 | dB | ff_hot_lowv_phigh | -16.816 | -16.816 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 0.94729 | Ohm | ff_hot_lowv_phigh | 0.94729 | 0.94729 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 4.1798 | Ohm | ff_hot_lowv_phigh | 4.1798 | 4.1798 | met |

### noise_2g4

```
noise_2g4 ff_hot_lowv_phigh: nf_db=3.8805
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 3.8805 | dB | ff_hot_lowv_phigh | 3.8805 | 3.8805 | met |

### band

```
band ff_hot_lowv_phigh: band_settle_us=0.0021903, settle_rise_us=0.0021903, settle_fall_us=0.0012891, step_rise_mv=16.442, step_fall_mv=20.862
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0021903 | us | ff_hot_lowv_phigh | 0.0021903 | 0.0021903 | met |

### model

```
model ff_hot_lowv_phigh: cblock_ff=20657, cdb_ff=60.408, cfb_ff=3382.3, cgd_ff=65.06, cgs_ff=322.73, cgs_added_ff=1006.5, cload_ff=170.54, c_drain_ff=72.966, c_fb_ff=44.479, c_fb_drain_ff=0.84333, c_fb_gate_ff=131.65, c_gate_ff=65.049, c_gate_drain_ff=12.285, c_gate_sw_ff=39.876, c_in_ff=137.97, c_in_gate_ff=785.8, c_sw_ff=37.507, c_switch_off_ff=77.992, gds_ms=0.92608, gm_ms=30.617, iip3_dbm=-1.9812, iip3_dbm_2g4=-2.2588, l_coil_nh=14, l_coil_2g4_nh=4.7, nf_db=4.2272, nf_db_2g4=3.8805, rbig_ohm=23428, rf_ohm=1672, ro_ohm=250.79, rs_ohm=50 and 22 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0503 | dB | ff_hot_lowv_phigh | 0.0503 | 0.0503 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 51.19 |  | ff_hot_lowv_phigh | 51.19 | 51.19 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.1256 | dB | ff_hot_lowv_phigh | 0.1256 | 0.1256 | met on the schematic |

## ss_cold_lowv_plow: ss, 1.62 V, -40 C, passives low

### bias_op

```
bias_op ss_cold_lowv_plow: ib_ua=85.261, iref_ua=136.53, itail_ua=21.708, idd_ua=176.6, gm_rb=1.3313, iref_off_ua=0.00045981, start_us=8.7289, restart_us=0.98423
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00045981 | uA | ss_cold_lowv_plow | 0.00045981 | 0.00045981 | met on the schematic |

### replica_op

```
replica_op ss_cold_lowv_plow: i_off=1.4025e-11, vbias_early=0.8411, d_v=0.47621, d_err_mv=-1.8866, d_core_v=0.48062, i_core_ma=2.746, i_rep_ua=136.04, vbias_v=0.8411, itail_ua=21.044, ota_margin_mv=148.28, i_md_ua=48.112, itail_pct=102.84, tail_v=0.41285, i_block_ua=341.78, i_off_ua=1.4025e-05, vbias_drift_mv=1.4123e-05, margin_pair_ref_mv=190.43, margin_pair_rep_mv=148.28, margin_mirror_mv=907.5, margin_out_mv=948.75, margin_tail_mv=324.37
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 148.28 | mV | ss_cold_lowv_plow | 148.28 | 148.28 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 102.84 | % | ss_cold_lowv_plow | 102.84 | 102.84 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -1.8866 | mV | ss_cold_lowv_plow | -1.8866 | -1.8866 | met on the schematic |

### supply

```
supply ss_cold_lowv_plow: idd_avg=-0.0032352, idd_off_avg=-2.1421e-09, idd_ma=3.2352, settle_us=10.471, bias_start_us=8.5675, bias_ref_v=0.4774, core_drop_v=0.47546, idd_off_ua=0.0021421
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.2352 | mA | ss_cold_lowv_plow | 3.2352 | 3.2352 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 10.471 | us | ss_cold_lowv_plow | 10.471 | 10.471 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.5675 | us | ss_cold_lowv_plow | 8.5675 | 8.5675 | met |

### loop

```
loop ss_cold_lowv_plow: ugf=5.5527e+07, phase_ugf=-107.04, pm_deg=72.957, ugf_mhz=55.527, dc_gain_db=42.575, d_err_mv=-1.8866
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 72.957 | deg | ss_cold_lowv_plow | 72.957 | 72.957 | met on the schematic |

### ac

```
ac ss_cold_lowv_plow: out_1g=12.178, out_100m=10.714, reflection_1g=0.053543, gain_db=18.198, gain_100m_db=16.735, s11_db=-25.426, zin_re_min_ohm=2.0029, zout_re_min_ohm=5.0798
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.198 | dB | ss_cold_lowv_plow | 18.198 | 18.198 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.198 | dB | ss_cold_lowv_plow | 18.198 | 18.198 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -25.426 | dB | ss_cold_lowv_plow | -25.426 | -25.426 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.0029 | Ohm | ss_cold_lowv_plow | 2.0029 | 2.0029 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 5.0798 | Ohm | ss_cold_lowv_plow | 5.0798 | 5.0798 | met |

### noise

```
noise ss_cold_lowv_plow: nf_db=2.7388
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.7388 | dB | ss_cold_lowv_plow | 2.7388 | 2.7388 | met |

### ac_2g4

```
ac_2g4 ss_cold_lowv_plow: out_2g4=10.157, reflection_2g4=0.12539, gain_db=16.178, s11_db=-18.035, zin_re_min_ohm=1.086, zout_re_min_ohm=5.944
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.178 | dB | ss_cold_lowv_plow | 16.178 | 16.178 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.178 | dB | ss_cold_lowv_plow | 16.178 | 16.178 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -18.035 | dB | ss_cold_lowv_plow | -18.035 | -18.035 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.086 | Ohm | ss_cold_lowv_plow | 1.086 | 1.086 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 5.944 | Ohm | ss_cold_lowv_plow | 5.944 | 5.944 | met |

### noise_2g4

```
noise_2g4 ss_cold_lowv_plow: nf_db=2.656
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 2.656 | dB | ss_cold_lowv_plow | 2.656 | 2.656 | met |

### band

```
band ss_cold_lowv_plow: band_settle_us=0.0022796, settle_rise_us=0.0022796, settle_fall_us=0.0018354, step_rise_mv=15.202, step_fall_mv=12.734
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0022796 | us | ss_cold_lowv_plow | 0.0022796 | 0.0022796 | met |

### model

```
model ss_cold_lowv_plow: cblock_ff=16423, cdb_ff=76.757, cfb_ff=2673.5, cgd_ff=59.633, cgs_ff=340.56, cgs_added_ff=789.1, cload_ff=130.28, c_drain_ff=68.433, c_fb_ff=42.779, c_fb_drain_ff=0.84333, c_fb_gate_ff=131.65, c_gate_ff=64.514, c_gate_drain_ff=12.285, c_gate_sw_ff=39.876, c_in_ff=137.97, c_in_gate_ff=785.8, c_sw_ff=37.507, c_switch_off_ff=87.169, gds_ms=0.92156, gm_ms=39.744, iip3_dbm=-2.7879, iip3_dbm_2g4=-2.6584, l_coil_nh=14, l_coil_2g4_nh=4.7, nf_db=2.7388, nf_db_2g4=2.656, rbig_ohm=15802, rf_ohm=1166.8, ro_ohm=175.03, rs_ohm=50 and 22 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0594 | dB | ss_cold_lowv_plow | 0.0594 | 0.0594 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 46.37 |  | ss_cold_lowv_plow | 46.37 | 46.37 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.0269 | dB | ss_cold_lowv_plow | 0.0269 | 0.0269 | met on the schematic |

## ss_hot_lowv_plow: ss, 1.62 V, 105 C, passives low

### bias_op

```
bias_op ss_hot_lowv_plow: ib_ua=116.04, iref_ua=185.71, itail_ua=28.675, idd_ua=238.81, gm_rb=1.3351, iref_off_ua=0.0015979, start_us=8.5138, restart_us=1.1316
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0015979 | uA | ss_hot_lowv_plow | 0.0015979 | 0.0015979 | met on the schematic |

### replica_op

```
replica_op ss_hot_lowv_plow: i_off=1.4859e-09, vbias_early=0.80888, d_v=0.69284, d_err_mv=-2.2845, d_core_v=0.69737, i_core_ma=3.7278, i_rep_ua=185.18, vbias_v=0.80888, itail_ua=27.592, ota_margin_mv=162.81, i_md_ua=71.016, itail_pct=99.077, tail_v=0.31297, i_block_ua=469.58, i_off_ua=0.0014859, vbias_drift_mv=6.4653e-07, margin_pair_ref_mv=539.49, margin_pair_rep_mv=481.21, margin_mirror_mv=594.33, margin_out_mv=651.37, margin_tail_mv=162.81
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 162.81 | mV | ss_hot_lowv_plow | 162.81 | 162.81 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 99.077 | % | ss_hot_lowv_plow | 99.077 | 99.077 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -2.2845 | mV | ss_hot_lowv_plow | -2.2845 | -2.2845 | met on the schematic |

### supply

The run failed (exit 1). Its last lines:

```
supply ss_hot_lowv_plow: idd_avg=-0.0044084, idd_off_avg=-1.0131e-08, idd_ma=4.4084, settle_us=10.106, bias_start_us=8.1404, bias_ref_v=0.69442, core_drop_v=0.69209, idd_off_ua=0.010131
row idd, missed: 4.408384 mA (at most 4) at ss_hot_lowv_plow
row settle, met: 10.10616 us (at most 20) at ss_hot_lowv_plow
row startup, met: 8.140373 us (at most 20) at ss_hot_lowv_plow
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.supply/spec
```

### loop

```
loop ss_hot_lowv_plow: ugf=4.8747e+07, phase_ugf=-105.23, pm_deg=74.765, ugf_mhz=48.747, dc_gain_db=43.501, d_err_mv=-2.2845
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 74.765 | deg | ss_hot_lowv_plow | 74.765 | 74.765 | met on the schematic |

### ac

```
ac ss_hot_lowv_plow: out_1g=12.401, out_100m=10.978, reflection_1g=0.040928, gain_db=18.421, gain_100m_db=16.998, s11_db=-27.76, zin_re_min_ohm=2.5636, zout_re_min_ohm=4.7995
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.421 | dB | ss_hot_lowv_plow | 18.421 | 18.421 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.421 | dB | ss_hot_lowv_plow | 18.421 | 18.421 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -27.76 | dB | ss_hot_lowv_plow | -27.76 | -27.76 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.5636 | Ohm | ss_hot_lowv_plow | 2.5636 | 2.5636 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 4.7995 | Ohm | ss_hot_lowv_plow | 4.7995 | 4.7995 | met |

### noise

```
noise ss_hot_lowv_plow: nf_db=4.027
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 4.027 | dB | ss_hot_lowv_plow | 4.027 | 4.027 | met |

### ac_2g4

```
ac_2g4 ss_hot_lowv_plow: out_2g4=10.239, reflection_2g4=0.12099, gain_db=16.26, s11_db=-18.345, zin_re_min_ohm=1.0488, zout_re_min_ohm=5.4915
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.26 | dB | ss_hot_lowv_plow | 16.26 | 16.26 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.26 | dB | ss_hot_lowv_plow | 16.26 | 16.26 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -18.345 | dB | ss_hot_lowv_plow | -18.345 | -18.345 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0488 | Ohm | ss_hot_lowv_plow | 1.0488 | 1.0488 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 5.4915 | Ohm | ss_hot_lowv_plow | 5.4915 | 5.4915 | met |

### noise_2g4

```
noise_2g4 ss_hot_lowv_plow: nf_db=3.9229
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 3.9229 | dB | ss_hot_lowv_plow | 3.9229 | 3.9229 | met |

### band

```
band ss_hot_lowv_plow: band_settle_us=0.0025905, settle_rise_us=0.0025905, settle_fall_us=0.0014572, step_rise_mv=10.776, step_fall_mv=14.346
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0025905 | us | ss_hot_lowv_plow | 0.0025905 | 0.0025905 | met |

### model

```
model ss_hot_lowv_plow: cblock_ff=16423, cdb_ff=84.416, cfb_ff=2673.5, cgd_ff=59.72, cgs_ff=329.94, cgs_added_ff=789.1, cload_ff=130.28, c_drain_ff=68.433, c_fb_ff=42.779, c_fb_drain_ff=0.84333, c_fb_gate_ff=131.65, c_gate_ff=64.514, c_gate_drain_ff=12.285, c_gate_sw_ff=39.876, c_in_ff=137.97, c_in_gate_ff=785.8, c_sw_ff=37.507, c_switch_off_ff=95.257, gds_ms=0.91996, gm_ms=38.013, iip3_dbm=-1.4509, iip3_dbm_2g4=-1.1731, l_coil_nh=14, l_coil_2g4_nh=4.7, nf_db=4.027, nf_db_2g4=3.9229, rbig_ohm=17003, rf_ohm=1247.2, ro_ohm=187.07, rs_ohm=50 and 22 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0432 | dB | ss_hot_lowv_plow | 0.0432 | 0.0432 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 47.41 |  | ss_hot_lowv_plow | 47.41 | 47.41 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.0501 | dB | ss_hot_lowv_plow | 0.0501 | 0.0501 | met on the schematic |

## ss_hot_highv_plow: ss, 1.98 V, 105 C, passives low

### bias_op

```
bias_op ss_hot_highv_plow: ib_ua=117.01, iref_ua=187.36, itail_ua=28.907, idd_ua=240.88, gm_rb=1.3428, iref_off_ua=0.0016214, start_us=7.7348, restart_us=0.84619
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0016214 | uA | ss_hot_highv_plow | 0.0016214 | 0.0016214 | met on the schematic |

### replica_op

```
replica_op ss_hot_highv_plow: i_off=1.7695e-09, vbias_early=0.80183, d_v=0.69997, d_err_mv=-1.2184, d_core_v=0.70462, i_core_ma=3.7666, i_rep_ua=187.08, vbias_v=0.80183, itail_ua=28.712, ota_margin_mv=459.17, i_md_ua=65.875, itail_pct=102.24, tail_v=0.60982, i_block_ua=469.09, i_off_ua=0.0017695, vbias_drift_mv=4.2569e-05, margin_pair_ref_mv=597.01, margin_pair_rep_mv=565, margin_mirror_mv=596.47, margin_out_mv=627.79, margin_tail_mv=459.17
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 459.17 | mV | ss_hot_highv_plow | 459.17 | 459.17 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 102.24 | % | ss_hot_highv_plow | 102.24 | 102.24 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -1.2184 | mV | ss_hot_highv_plow | -1.2184 | -1.2184 | met on the schematic |

### supply

The run failed (exit 1). Its last lines:

```
supply ss_hot_highv_plow: idd_avg=-0.0044481, idd_off_avg=-1.2465e-08, idd_ma=4.4481, settle_us=11.182, bias_start_us=7.4935, bias_ref_v=0.70049, core_drop_v=0.69922, idd_off_ua=0.012465
row idd, missed: 4.448057 mA (at most 4) at ss_hot_highv_plow
row settle, met: 11.18176 us (at most 20) at ss_hot_highv_plow
row startup, met: 7.493491 us (at most 20) at ss_hot_highv_plow
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.supply/spec
```

### loop

```
loop ss_hot_highv_plow: ugf=5.1818e+07, phase_ugf=-105.9, pm_deg=74.097, ugf_mhz=51.818, dc_gain_db=43.906, d_err_mv=-1.2184
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 74.097 | deg | ss_hot_highv_plow | 74.097 | 74.097 | met on the schematic |

### ac

```
ac ss_hot_highv_plow: out_1g=12.571, out_100m=11.144, reflection_1g=0.04659, gain_db=18.592, gain_100m_db=17.164, s11_db=-26.634, zin_re_min_ohm=2.3565, zout_re_min_ohm=4.9513
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.592 | dB | ss_hot_highv_plow | 18.592 | 18.592 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.592 | dB | ss_hot_highv_plow | 18.592 | 18.592 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -26.634 | dB | ss_hot_highv_plow | -26.634 | -26.634 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.3565 | Ohm | ss_hot_highv_plow | 2.3565 | 2.3565 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 4.9513 | Ohm | ss_hot_highv_plow | 4.9513 | 4.9513 | met |

### noise

```
noise ss_hot_highv_plow: nf_db=3.9623
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.9623 | dB | ss_hot_highv_plow | 3.9623 | 3.9623 | met |

### ac_2g4

```
ac_2g4 ss_hot_highv_plow: out_2g4=10.402, reflection_2g4=0.12115, gain_db=16.423, s11_db=-18.333, zin_re_min_ohm=1.0844, zout_re_min_ohm=5.7483
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.423 | dB | ss_hot_highv_plow | 16.423 | 16.423 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.423 | dB | ss_hot_highv_plow | 16.423 | 16.423 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -18.333 | dB | ss_hot_highv_plow | -18.333 | -18.333 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0844 | Ohm | ss_hot_highv_plow | 1.0844 | 1.0844 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 5.7483 | Ohm | ss_hot_highv_plow | 5.7483 | 5.7483 | met |

### noise_2g4

```
noise_2g4 ss_hot_highv_plow: nf_db=3.8836
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 3.8836 | dB | ss_hot_highv_plow | 3.8836 | 3.8836 | met |

### band

```
band ss_hot_highv_plow: band_settle_us=0.0024526, settle_rise_us=0.0024526, settle_fall_us=0.0012184, step_rise_mv=15.543, step_fall_mv=22.419
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0024526 | us | ss_hot_highv_plow | 0.0024526 | 0.0024526 | met |

### model

```
model ss_hot_highv_plow: cblock_ff=16423, cdb_ff=75.499, cfb_ff=2673.5, cgd_ff=59.69, cgs_ff=329.33, cgs_added_ff=789.1, cload_ff=130.28, c_drain_ff=68.433, c_fb_ff=42.779, c_fb_drain_ff=0.84333, c_fb_gate_ff=131.65, c_gate_ff=64.514, c_gate_drain_ff=12.285, c_gate_sw_ff=39.876, c_in_ff=137.97, c_in_gate_ff=785.8, c_sw_ff=37.507, c_switch_off_ff=95.257, gds_ms=0.8446, gm_ms=38.583, iip3_dbm=-0.7584, iip3_dbm_2g4=-0.5998, l_coil_nh=14, l_coil_2g4_nh=4.7, nf_db=3.9623, nf_db_2g4=3.8836, rbig_ohm=17003, rf_ohm=1247.2, ro_ohm=187.07, rs_ohm=50 and 22 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0456 | dB | ss_hot_highv_plow | 0.0456 | 0.0456 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 48.12 |  | ss_hot_highv_plow | 48.12 | 48.12 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.0478 | dB | ss_hot_highv_plow | 0.0478 | 0.0478 | met on the schematic |

## ff_cold_lowv_phigh: ff, 1.62 V, -40 C, passives high

### bias_op

```
bias_op ff_cold_lowv_phigh: ib_ua=59.52, iref_ua=95.285, itail_ua=15.587, idd_ua=124.24, gm_rb=1.3735, iref_off_ua=0.00087477, start_us=8.3697, restart_us=0.7311
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00087477 | uA | ff_cold_lowv_phigh | 0.00087477 | 0.00087477 | met on the schematic |

### replica_op

```
replica_op ff_cold_lowv_phigh: i_off=1.3222e-11, vbias_early=0.77188, d_v=0.44555, d_err_mv=-1.5452, d_core_v=0.44111, i_core_ma=1.8805, i_rep_ua=94.967, vbias_v=0.77188, itail_ua=15.192, ota_margin_mv=201.48, i_md_ua=31.193, itail_pct=106.35, tail_v=0.47789, i_block_ua=236.65, i_off_ua=1.3222e-05, vbias_drift_mv=2.8213e-05, margin_pair_ref_mv=229.98, margin_pair_rep_mv=201.48, margin_mirror_mv=812.48, margin_out_mv=840.27, margin_tail_mv=400.49
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 201.48 | mV | ff_cold_lowv_phigh | 201.48 | 201.48 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 106.35 | % | ff_cold_lowv_phigh | 106.35 | 106.35 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -1.5452 | mV | ff_cold_lowv_phigh | -1.5452 | -1.5452 | met on the schematic |

### supply

```
supply ff_cold_lowv_phigh: idd_avg=-0.0022633, idd_off_avg=-1.1482e-08, idd_ma=2.2633, settle_us=9.8614, bias_start_us=8.2114, bias_ref_v=0.44779, core_drop_v=0.44632, idd_off_ua=0.011482
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.2633 | mA | ff_cold_lowv_phigh | 2.2633 | 2.2633 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 9.8614 | us | ff_cold_lowv_phigh | 9.8614 | 9.8614 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.2114 | us | ff_cold_lowv_phigh | 8.2114 | 8.2114 | met |

### loop

```
loop ff_cold_lowv_phigh: ugf=3.0835e+07, phase_ugf=-101.87, pm_deg=78.128, ugf_mhz=30.835, dc_gain_db=40.39, d_err_mv=-1.5452
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 78.128 | deg | ff_cold_lowv_phigh | 78.128 | 78.128 | met on the schematic |

### ac

```
ac ff_cold_lowv_phigh: out_1g=12.561, out_100m=11.624, reflection_1g=0.1314, gain_db=18.582, gain_100m_db=17.644, s11_db=-17.628, zin_re_min_ohm=1.6082, zout_re_min_ohm=3.6071
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.582 | dB | ff_cold_lowv_phigh | 18.582 | 18.582 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.582 | dB | ff_cold_lowv_phigh | 18.582 | 18.582 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -17.628 | dB | ff_cold_lowv_phigh | -17.628 | -17.628 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.6082 | Ohm | ff_cold_lowv_phigh | 1.6082 | 1.6082 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 3.6071 | Ohm | ff_cold_lowv_phigh | 3.6071 | 3.6071 | met |

### noise

```
noise ff_cold_lowv_phigh: nf_db=2.7798
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.7798 | dB | ff_cold_lowv_phigh | 2.7798 | 2.7798 | met |

### ac_2g4

```
ac_2g4 ff_cold_lowv_phigh: out_2g4=9.827, reflection_2g4=0.14748, gain_db=15.848, s11_db=-16.625, zin_re_min_ohm=0.95425, zout_re_min_ohm=4.4275
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 15.848 | dB | ff_cold_lowv_phigh | 15.848 | 15.848 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 15.848 | dB | ff_cold_lowv_phigh | 15.848 | 15.848 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -16.625 | dB | ff_cold_lowv_phigh | -16.625 | -16.625 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 0.95425 | Ohm | ff_cold_lowv_phigh | 0.95425 | 0.95425 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 4.4275 | Ohm | ff_cold_lowv_phigh | 4.4275 | 4.4275 | met |

### noise_2g4

```
noise_2g4 ff_cold_lowv_phigh: nf_db=2.5857
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 2.5857 | dB | ff_cold_lowv_phigh | 2.5857 | 2.5857 | met |

### band

```
band ff_cold_lowv_phigh: band_settle_us=0.0019665, settle_rise_us=0.0019665, settle_fall_us=0.0015686, step_rise_mv=23.071, step_fall_mv=14.979
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0019665 | us | ff_cold_lowv_phigh | 0.0019665 | 0.0019665 | met |

### model

```
model ff_cold_lowv_phigh: cblock_ff=20657, cdb_ff=55.303, cfb_ff=3382.3, cgd_ff=65.064, cgs_ff=332.97, cgs_added_ff=1006.5, cload_ff=170.54, c_drain_ff=72.966, c_fb_ff=44.479, c_fb_drain_ff=0.84333, c_fb_gate_ff=131.65, c_gate_ff=65.049, c_gate_drain_ff=12.285, c_gate_sw_ff=39.876, c_in_ff=137.97, c_in_gate_ff=785.8, c_sw_ff=37.507, c_switch_off_ff=73.332, gds_ms=0.9498, gm_ms=30.883, iip3_dbm=-3.0568, iip3_dbm_2g4=-3.4244, l_coil_nh=14, l_coil_2g4_nh=4.7, nf_db=2.7798, nf_db_2g4=2.5857, rbig_ohm=21771, rf_ohm=1563.8, ro_ohm=234.58, rs_ohm=50 and 22 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0613 | dB | ff_cold_lowv_phigh | 0.0613 | 0.0613 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 48.3 |  | ff_cold_lowv_phigh | 48.3 | 48.3 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.1321 | dB | ff_cold_lowv_phigh | 0.1321 | 0.1321 | met on the schematic |

## ff_cold_highv_phigh: ff, 1.98 V, -40 C, passives high

### bias_op

```
bias_op ff_cold_highv_phigh: ib_ua=60.173, iref_ua=96.402, itail_ua=15.751, idd_ua=126.72, gm_rb=1.385, iref_off_ua=0.00090242, start_us=8.0656, restart_us=0.52266
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00090242 | uA | ff_cold_highv_phigh | 0.00090242 | 0.00090242 | met on the schematic |

### replica_op

```
replica_op ff_cold_highv_phigh: i_off=1.6324e-11, vbias_early=0.76237, d_v=0.45255, d_err_mv=0.22072, d_core_v=0.44803, i_core_ma=1.91, i_rep_ua=96.44, vbias_v=0.76237, itail_ua=15.885, ota_margin_mv=282.97, i_md_ua=26.281, itail_pct=110, tail_v=0.78089, i_block_ua=235.04, i_off_ua=1.6324e-05, vbias_drift_mv=2.8045e-05, margin_pair_ref_mv=282.97, margin_pair_rep_mv=287.21, margin_mirror_mv=814.35, margin_out_mv=810.21, margin_tail_mv=703.18
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 282.97 | mV | ff_cold_highv_phigh | 282.97 | 282.97 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 110 | % | ff_cold_highv_phigh | 110 | 110 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.22072 | mV | ff_cold_highv_phigh | 0.22072 | 0.22072 | met on the schematic |

### supply

```
supply ff_cold_highv_phigh: idd_avg=-0.0022941, idd_off_avg=-1.1766e-08, idd_ma=2.2941, settle_us=12.243, bias_start_us=7.7492, bias_ref_v=0.45303, core_drop_v=0.45332, idd_off_ua=0.011766
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.2941 | mA | ff_cold_highv_phigh | 2.2941 | 2.2941 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 12.243 | us | ff_cold_highv_phigh | 12.243 | 12.243 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.7492 | us | ff_cold_highv_phigh | 7.7492 | 7.7492 | met |

### loop

```
loop ff_cold_highv_phigh: ugf=3.1631e+07, phase_ugf=-102.08, pm_deg=77.922, ugf_mhz=31.631, dc_gain_db=40.858, d_err_mv=0.22072
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 77.922 | deg | ff_cold_highv_phigh | 77.922 | 77.922 | met on the schematic |

### ac

```
ac ff_cold_highv_phigh: out_1g=12.706, out_100m=11.774, reflection_1g=0.13075, gain_db=18.726, gain_100m_db=17.795, s11_db=-17.671, zin_re_min_ohm=1.4447, zout_re_min_ohm=3.6643
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.726 | dB | ff_cold_highv_phigh | 18.726 | 18.726 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.726 | dB | ff_cold_highv_phigh | 18.726 | 18.726 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -17.671 | dB | ff_cold_highv_phigh | -17.671 | -17.671 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.4447 | Ohm | ff_cold_highv_phigh | 1.4447 | 1.4447 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 3.6643 | Ohm | ff_cold_highv_phigh | 3.6643 | 3.6643 | met |

### noise

```
noise ff_cold_highv_phigh: nf_db=2.6983
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.6983 | dB | ff_cold_highv_phigh | 2.6983 | 2.6983 | met |

### ac_2g4

```
ac_2g4 ff_cold_highv_phigh: out_2g4=9.9588, reflection_2g4=0.14259, gain_db=15.979, s11_db=-16.918, zin_re_min_ohm=0.97831, zout_re_min_ohm=4.5385
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 15.979 | dB | ff_cold_highv_phigh | 15.979 | 15.979 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 15.979 | dB | ff_cold_highv_phigh | 15.979 | 15.979 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -16.918 | dB | ff_cold_highv_phigh | -16.918 | -16.918 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 0.97831 | Ohm | ff_cold_highv_phigh | 0.97831 | 0.97831 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 4.5385 | Ohm | ff_cold_highv_phigh | 4.5385 | 4.5385 | met |

### noise_2g4

```
noise_2g4 ff_cold_highv_phigh: nf_db=2.5244
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 2.5244 | dB | ff_cold_highv_phigh | 2.5244 | 2.5244 | met |

### band

```
band ff_cold_highv_phigh: band_settle_us=0.0018295, settle_rise_us=0.0018295, settle_fall_us=0.0013087, step_rise_mv=33.395, step_fall_mv=27.567
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0018295 | us | ff_cold_highv_phigh | 0.0018295 | 0.0018295 | met |

### model

```
model ff_cold_highv_phigh: cblock_ff=20657, cdb_ff=50.281, cfb_ff=3382.3, cgd_ff=65.069, cgs_ff=330.93, cgs_added_ff=1006.5, cload_ff=170.54, c_drain_ff=72.966, c_fb_ff=44.479, c_fb_drain_ff=0.84333, c_fb_gate_ff=131.65, c_gate_ff=65.049, c_gate_drain_ff=12.285, c_gate_sw_ff=39.876, c_in_ff=137.97, c_in_gate_ff=785.8, c_sw_ff=37.507, c_switch_off_ff=73.332, gds_ms=0.89267, gm_ms=31.247, iip3_dbm=-2.844, iip3_dbm_2g4=-3.1645, l_coil_nh=14, l_coil_2g4_nh=4.7, nf_db=2.6983, nf_db_2g4=2.5244, rbig_ohm=21771, rf_ohm=1563.8, ro_ohm=234.58, rs_ohm=50 and 22 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0616 | dB | ff_cold_highv_phigh | 0.0616 | 0.0616 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 48.86 |  | ff_cold_highv_phigh | 48.86 | 48.86 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.1304 | dB | ff_cold_highv_phigh | 0.1304 | 0.1304 | met on the schematic |
