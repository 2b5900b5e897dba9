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
