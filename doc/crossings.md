# Crossing runs

Written by benches/record.sh (`make crossings`) from `signoff sim` of each bench at each crossing, one run each, no mismatch.
In the Status column, "met" is on the extracted layout and "met on the schematic" on the leaf schematics, which bias_op, replica_op and loop always join.
Rows are the specification's and the project's own, judged by signoff; the bench line lists every figure printed.

## ff_hot_lowv_plow: ff, 1.62 V, 105 C, passives low

### bias_op

```
bias_op ff_hot_lowv_plow: ib_ua=114.12, iref_ua=182.53, itail_ua=28.491, idd_ua=263.38, gm_rb=1.3417, iref_off_ua=0.0016349, start_us=8.2905, restart_us=1.0062
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0016349 | uA | ff_hot_lowv_plow | 0.0016349 | 0.0016349 | met on the schematic |

### replica_op

```
replica_op ff_hot_lowv_plow: i_off=3.4712e-08, vbias_early=0.7273, d_v=0.6888, d_err_mv=0.33473, d_core_v=0.57699, i_core_ma=3.6729, i_rep_ua=365.39, vbias_v=0.7273, itail_ua=27.148, ota_margin_mv=118.48, i_md_ua=114.76, itail_pct=99.122, tail_v=0.2664, i_block_ua=689.95, i_off_ua=0.034712, vbias_drift_mv=4.125e-05, margin_pair_ref_mv=618.69, margin_pair_rep_mv=625.44, margin_mirror_mv=508.92, margin_out_mv=502.51, margin_tail_mv=118.48, m1_margin_mv=213.14, mc_margin_mv=543.05, m1_vds_v=0.31782, vcas_v=1.2369
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 118.48 | mV | ff_hot_lowv_plow | 118.48 | 118.48 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 213.14 | mV | ff_hot_lowv_plow | 213.14 | 213.14 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 543.05 | mV | ff_hot_lowv_plow | 543.05 | 543.05 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 99.122 | % | ff_hot_lowv_plow | 99.122 | 99.122 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.33473 | mV | ff_hot_lowv_plow | 0.33473 | 0.33473 | met on the schematic |

### supply

The run failed (exit 1). Its last lines:

```
supply ff_hot_lowv_plow: idd_avg=-0.0046458, idd_off_avg=-9.9488e-08, idd_ma=4.6458, settle_us=11.329, bias_start_us=8.0627, bias_ref_v=0.68917, core_drop_v=0.5803, idd_off_ua=0.099488, vcas_v=1.2372, vcas_settle_us=8.745
row idd, missed: 4.645829 mA (at most 4) at ff_hot_lowv_plow
row settle, met: 11.32949 us (at most 20) at ff_hot_lowv_plow
row startup, met: 8.062725 us (at most 20) at ff_hot_lowv_plow
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.supply/spec
```

### loop

```
loop ff_hot_lowv_plow: ugf=4.078e+07, phase_ugf=-96.96, pm_deg=83.04, ugf_mhz=40.78, dc_gain_db=40.78, d_err_mv=0.33473
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 83.04 | deg | ff_hot_lowv_plow | 83.04 | 83.04 | met on the schematic |

### ac

```
ac ff_hot_lowv_plow: out_1g=11.997, out_100m=10.327, reflection_1g=0.033467, gain_db=18.018, gain_100m_db=16.347, s11_db=-29.508, zin_re_min_ohm=1.9786, zout_re_min_ohm=12.014
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.018 | dB | ff_hot_lowv_plow | 18.018 | 18.018 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.018 | dB | ff_hot_lowv_plow | 18.018 | 18.018 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -29.508 | dB | ff_hot_lowv_plow | -29.508 | -29.508 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.9786 | Ohm | ff_hot_lowv_plow | 1.9786 | 1.9786 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 12.014 | Ohm | ff_hot_lowv_plow | 12.014 | 12.014 | met |

### noise

```
noise ff_hot_lowv_plow: nf_db=3.8033
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.8033 | dB | ff_hot_lowv_plow | 3.8033 | 3.8033 | met |

### ac_2g4

```
ac_2g4 ff_hot_lowv_plow: out_2g4=10.494, reflection_2g4=0.19906, gain_db=16.515, s11_db=-14.02, zin_re_min_ohm=1.1376, zout_re_min_ohm=11.901
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.515 | dB | ff_hot_lowv_plow | 16.515 | 16.515 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.515 | dB | ff_hot_lowv_plow | 16.515 | 16.515 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -14.02 | dB | ff_hot_lowv_plow | -14.02 | -14.02 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.1376 | Ohm | ff_hot_lowv_plow | 1.1376 | 1.1376 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 11.901 | Ohm | ff_hot_lowv_plow | 11.901 | 11.901 | met |

### noise_2g4

```
noise_2g4 ff_hot_lowv_plow: nf_db=4.5034
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 4.5034 | dB | ff_hot_lowv_plow | 4.5034 | 4.5034 | met |

### band

```
band ff_hot_lowv_plow: band_settle_us=0.0028189, settle_rise_us=0.0028189, settle_fall_us=0.0013214, step_rise_mv=13.547, step_fall_mv=17.712
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0028189 | us | ff_hot_lowv_plow | 0.0028189 | 0.0028189 | met |

### stability

```
stability ff_hot_lowv_plow: s12_at_band=-26.207..-25.161, mu_at_band=2.2301..2.2451, mu_1g=1.5115, mu_2g4=1.3704, s12_1g_db=-26.207, s12_2g4_db=-25.161, mu_at_1g=2.2301, mu_at_2g4=2.2451
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND low | at least 1 | 1.5115 |  | ff_hot_lowv_plow | 1.5115 | 1.5115 | met |
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND high | at least 1 | 1.3704 |  | ff_hot_lowv_plow | 1.3704 | 1.3704 | met |
| The design's margin on mu, BAND low | at least 1.05 | 1.5115 |  | ff_hot_lowv_plow | 1.5115 | 1.5115 | met (stretch) |
| The design's margin on mu, BAND high | at least 1.05 | 1.3704 |  | ff_hot_lowv_plow | 1.3704 | 1.3704 | met (stretch) |
| S12 from the pad to RFOUT at 1 GHz, 50 ohm ports, BAND low | at most -24 | -26.207 | dB | ff_hot_lowv_plow | -26.207 | -26.207 | met (stretch) |
| S12 from the pad to RFOUT at 2.4 GHz, 50 ohm ports, BAND high | at most -24 | -25.161 | dB | ff_hot_lowv_plow | -25.161 | -25.161 | met (stretch) |

### model

```
model ff_hot_lowv_plow: cblock_ff=16423, cdb_ff=114.76, cdb_c_ff=15.862, cfb_ff=2673.5, cgd_ff=97.087, cgd_c_ff=17.732, cgs_ff=359.34, cgs_added_ff=819.36, cgs_c_ff=56.832, cload_ff=130.28, csb_c_ff=22.634, c_drain_ff=28.708, c_fb_ff=46.496, c_fb_drain_ff=0.46988, c_fb_gate_ff=131.18, c_fb_switch_off_ff=14.536, c_fb_switch_on_ff=31.434, c_gate_ff=67.372, c_gate_drain_ff=0.44172, c_gate_sw_ff=41.351, c_gate_x_ff=7.9277, c_in_ff=137.97, c_in_gate_ff=785.8, c_string_ff=9.3068, c_string_drain_ff=0, c_string_fb_ff=9.402, c_string_switch_off_ff=13.013, c_string_switch_on_ff=30.424, c_sw_ff=41.127, c_switch_off_ff=90.969 and 41 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0862 | dB | ff_hot_lowv_plow | 0.0862 | 0.0862 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 50.26 |  | ff_hot_lowv_plow | 50.26 | 50.26 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.1072 | dB | ff_hot_lowv_plow | 0.1072 | 0.1072 | met on the schematic |

## ff_hot_lowv_phigh: ff, 1.62 V, 105 C, passives high

### bias_op

```
bias_op ff_hot_lowv_phigh: ib_ua=80.986, iref_ua=129.6, itail_ua=20.436, idd_ua=187.27, gm_rb=1.3938, iref_off_ua=0.0016348, start_us=7.8643, restart_us=1.0332
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.0016348 | uA | ff_hot_lowv_phigh | 0.0016348 | 0.0016348 | met on the schematic |

### replica_op

```
replica_op ff_hot_lowv_phigh: i_off=3.4712e-08, vbias_early=0.70004, d_v=0.65062, d_err_mv=0.53512, d_core_v=0.54452, i_core_ma=2.6054, i_rep_ua=259.42, vbias_v=0.70004, itail_ua=19.651, ota_margin_mv=185.67, i_md_ua=82.462, itail_pct=101.1, tail_v=0.3159, i_block_ua=491.19, i_off_ua=0.034712, vbias_drift_mv=1.1583e-05, margin_pair_ref_mv=606.03, margin_pair_rep_mv=616.92, margin_mirror_mv=493.78, margin_out_mv=483.38, margin_tail_mv=185.67, m1_margin_mv=221.44, mc_margin_mv=605.21, m1_vds_v=0.3149, vcas_v=1.1815
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 185.67 | mV | ff_hot_lowv_phigh | 185.67 | 185.67 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 221.44 | mV | ff_hot_lowv_phigh | 221.44 | 221.44 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 605.21 | mV | ff_hot_lowv_phigh | 605.21 | 605.21 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 101.1 | % | ff_hot_lowv_phigh | 101.1 | 101.1 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.53512 | mV | ff_hot_lowv_phigh | 0.53512 | 0.53512 | met on the schematic |

### supply

```
supply ff_hot_lowv_phigh: idd_avg=-0.003299, idd_off_avg=-1.1241e-07, idd_ma=3.299, settle_us=13.091, bias_start_us=7.8315, bias_ref_v=0.65078, core_drop_v=0.54792, idd_off_ua=0.11241, vcas_v=1.1817, vcas_settle_us=8.5571
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.299 | mA | ff_hot_lowv_phigh | 3.299 | 3.299 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 13.091 | us | ff_hot_lowv_phigh | 13.091 | 13.091 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.8315 | us | ff_hot_lowv_phigh | 7.8315 | 7.8315 | met |

### loop

```
loop ff_hot_lowv_phigh: ugf=2.4719e+07, phase_ugf=-95.388, pm_deg=84.612, ugf_mhz=24.719, dc_gain_db=40.883, d_err_mv=0.53512
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 84.612 | deg | ff_hot_lowv_phigh | 84.612 | 84.612 | met on the schematic |

### ac

```
ac ff_hot_lowv_phigh: out_1g=12.649, out_100m=11.351, reflection_1g=0.12583, gain_db=18.67, gain_100m_db=17.372, s11_db=-18.005, zin_re_min_ohm=2.2464, zout_re_min_ohm=6.8596
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.67 | dB | ff_hot_lowv_phigh | 18.67 | 18.67 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.67 | dB | ff_hot_lowv_phigh | 18.67 | 18.67 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -18.005 | dB | ff_hot_lowv_phigh | -18.005 | -18.005 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.2464 | Ohm | ff_hot_lowv_phigh | 2.2464 | 2.2464 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 6.8596 | Ohm | ff_hot_lowv_phigh | 6.8596 | 6.8596 | met |

### noise

```
noise ff_hot_lowv_phigh: nf_db=4.261
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 4.261 | dB | ff_hot_lowv_phigh | 4.261 | 4.261 | met |

### ac_2g4

```
ac_2g4 ff_hot_lowv_phigh: out_2g4=11.144, reflection_2g4=0.25757, gain_db=17.165, s11_db=-11.782, zin_re_min_ohm=1.0808, zout_re_min_ohm=6.8066
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 17.165 | dB | ff_hot_lowv_phigh | 17.165 | 17.165 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 17.165 | dB | ff_hot_lowv_phigh | 17.165 | 17.165 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -11.782 | dB | ff_hot_lowv_phigh | -11.782 | -11.782 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0808 | Ohm | ff_hot_lowv_phigh | 1.0808 | 1.0808 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 6.8066 | Ohm | ff_hot_lowv_phigh | 6.8066 | 6.8066 | met |

### noise_2g4

```
noise_2g4 ff_hot_lowv_phigh: nf_db=4.7679
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 4.7679 | dB | ff_hot_lowv_phigh | 4.7679 | 4.7679 | met |

### band

```
band ff_hot_lowv_phigh: band_settle_us=0.0027618, settle_rise_us=0.0027618, settle_fall_us=0.0013882, step_rise_mv=15.948, step_fall_mv=20.294
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0027618 | us | ff_hot_lowv_phigh | 0.0027618 | 0.0027618 | met |

### stability

```
stability ff_hot_lowv_phigh: s12_at_band=-27.904..-26.734, mu_at_band=1.7935..1.8196, mu_1g=1.621, mu_2g4=1.5737, s12_1g_db=-27.904, s12_2g4_db=-26.734, mu_at_1g=1.8196, mu_at_2g4=1.7935
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND low | at least 1 | 1.621 |  | ff_hot_lowv_phigh | 1.621 | 1.621 | met |
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND high | at least 1 | 1.5737 |  | ff_hot_lowv_phigh | 1.5737 | 1.5737 | met |
| The design's margin on mu, BAND low | at least 1.05 | 1.621 |  | ff_hot_lowv_phigh | 1.621 | 1.621 | met (stretch) |
| The design's margin on mu, BAND high | at least 1.05 | 1.5737 |  | ff_hot_lowv_phigh | 1.5737 | 1.5737 | met (stretch) |
| S12 from the pad to RFOUT at 1 GHz, 50 ohm ports, BAND low | at most -24 | -27.904 | dB | ff_hot_lowv_phigh | -27.904 | -27.904 | met (stretch) |
| S12 from the pad to RFOUT at 2.4 GHz, 50 ohm ports, BAND high | at most -24 | -26.734 | dB | ff_hot_lowv_phigh | -26.734 | -26.734 | met (stretch) |

### model

```
model ff_hot_lowv_phigh: cblock_ff=20657, cdb_ff=114.95, cdb_c_ff=15.691, cfb_ff=3382.3, cgd_ff=96.797, cgd_c_ff=17.711, cgs_ff=353.88, cgs_added_ff=1044.8, cgs_c_ff=55.26, cload_ff=170.54, csb_c_ff=22.686, c_drain_ff=35.621, c_fb_ff=47.649, c_fb_drain_ff=0.46988, c_fb_gate_ff=131.18, c_fb_switch_off_ff=14.675, c_fb_switch_on_ff=31.962, c_gate_ff=67.946, c_gate_drain_ff=0.44172, c_gate_sw_ff=41.351, c_gate_x_ff=7.9277, c_in_ff=137.97, c_in_gate_ff=785.8, c_string_ff=11.611, c_string_drain_ff=0, c_string_fb_ff=9.402, c_string_switch_off_ff=13.182, c_string_switch_on_ff=30.628, c_sw_ff=41.127, c_switch_off_ff=90.969 and 41 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0655 | dB | ff_hot_lowv_phigh | 0.0655 | 0.0655 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 50.85 |  | ff_hot_lowv_phigh | 50.85 | 50.85 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.2061 | dB | ff_hot_lowv_phigh | 0.2061 | 0.2061 | met on the schematic |

## ss_cold_lowv_plow: ss, 1.62 V, -40 C, passives low

### bias_op

```
bias_op ss_cold_lowv_plow: ib_ua=85.261, iref_ua=136.53, itail_ua=21.708, idd_ua=197.69, gm_rb=1.3313, iref_off_ua=0.00045882, start_us=8.7304, restart_us=0.92478
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00045882 | uA | ss_cold_lowv_plow | 0.00045882 | 0.00045882 | met on the schematic |

### replica_op

```
replica_op ss_cold_lowv_plow: i_off=1.5988e-11, vbias_early=0.836, d_v=0.47751, d_err_mv=-0.5946, d_core_v=0.40169, i_core_ma=2.754, i_rep_ua=272.82, vbias_v=0.836, itail_ua=20.896, ota_margin_mv=196.21, i_md_ua=85.911, itail_pct=102.12, tail_v=0.36012, i_block_ua=516.21, i_off_ua=1.5988e-05, vbias_drift_mv=4.5602e-05, margin_pair_ref_mv=209.17, margin_pair_rep_mv=196.21, margin_mirror_mv=907.62, margin_out_mv=920.09, margin_tail_mv=271.65, m1_margin_mv=162.77, mc_margin_mv=863.02, m1_vds_v=0.23471, vcas_v=1.212
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 196.21 | mV | ss_cold_lowv_plow | 196.21 | 196.21 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 162.77 | mV | ss_cold_lowv_plow | 162.77 | 162.77 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 863.02 | mV | ss_cold_lowv_plow | 863.02 | 863.02 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 102.12 | % | ss_cold_lowv_plow | 102.12 | 102.12 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -0.5946 | mV | ss_cold_lowv_plow | -0.5946 | -0.5946 | met on the schematic |

### supply

```
supply ss_cold_lowv_plow: idd_avg=-0.0034482, idd_off_avg=-1.8062e-09, idd_ma=3.4482, settle_us=11.292, bias_start_us=8.7037, bias_ref_v=0.4774, core_drop_v=0.39861, idd_off_ua=0.0018062, vcas_v=1.2117, vcas_settle_us=8.8424
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 3.4482 | mA | ss_cold_lowv_plow | 3.4482 | 3.4482 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 11.292 | us | ss_cold_lowv_plow | 11.292 | 11.292 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.7037 | us | ss_cold_lowv_plow | 8.7037 | 8.7037 | met |

### loop

```
loop ss_cold_lowv_plow: ugf=5.5823e+07, phase_ugf=-99.979, pm_deg=80.021, ugf_mhz=55.823, dc_gain_db=44.562, d_err_mv=-0.5946
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 80.021 | deg | ss_cold_lowv_plow | 80.021 | 80.021 | met on the schematic |

### ac

```
ac ss_cold_lowv_plow: out_1g=12.083, out_100m=10.49, reflection_1g=0.06364, gain_db=18.104, gain_100m_db=16.511, s11_db=-23.925, zin_re_min_ohm=1.613, zout_re_min_ohm=11.872
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.104 | dB | ss_cold_lowv_plow | 18.104 | 18.104 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.104 | dB | ss_cold_lowv_plow | 18.104 | 18.104 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -23.925 | dB | ss_cold_lowv_plow | -23.925 | -23.925 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.613 | Ohm | ss_cold_lowv_plow | 1.613 | 1.613 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 11.872 | Ohm | ss_cold_lowv_plow | 11.872 | 11.872 | met |

### noise

```
noise ss_cold_lowv_plow: nf_db=2.6506
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.6506 | dB | ss_cold_lowv_plow | 2.6506 | 2.6506 | met |

### ac_2g4

```
ac_2g4 ss_cold_lowv_plow: out_2g4=10.737, reflection_2g4=0.18622, gain_db=16.758, s11_db=-14.6, zin_re_min_ohm=1.014, zout_re_min_ohm=11.761
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.758 | dB | ss_cold_lowv_plow | 16.758 | 16.758 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.758 | dB | ss_cold_lowv_plow | 16.758 | 16.758 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -14.6 | dB | ss_cold_lowv_plow | -14.6 | -14.6 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.014 | Ohm | ss_cold_lowv_plow | 1.014 | 1.014 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 11.761 | Ohm | ss_cold_lowv_plow | 11.761 | 11.761 | met |

### noise_2g4

```
noise_2g4 ss_cold_lowv_plow: nf_db=3.2423
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 3.2423 | dB | ss_cold_lowv_plow | 3.2423 | 3.2423 | met |

### band

```
band ss_cold_lowv_plow: band_settle_us=0.0027185, settle_rise_us=0.0027185, settle_fall_us=0.0023101, step_rise_mv=12.725, step_fall_mv=12.98
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0027185 | us | ss_cold_lowv_plow | 0.0027185 | 0.0027185 | met |

### stability

```
stability ss_cold_lowv_plow: s12_at_band=-25.806..-24.885, mu_at_band=2.247..2.3358, mu_1g=1.4465, mu_2g4=1.3044, s12_1g_db=-25.806, s12_2g4_db=-24.885, mu_at_1g=2.3358, mu_at_2g4=2.247
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND low | at least 1 | 1.4465 |  | ss_cold_lowv_plow | 1.4465 | 1.4465 | met |
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND high | at least 1 | 1.3044 |  | ss_cold_lowv_plow | 1.3044 | 1.3044 | met |
| The design's margin on mu, BAND low | at least 1.05 | 1.4465 |  | ss_cold_lowv_plow | 1.4465 | 1.4465 | met (stretch) |
| The design's margin on mu, BAND high | at least 1.05 | 1.3044 |  | ss_cold_lowv_plow | 1.3044 | 1.3044 | met (stretch) |
| S12 from the pad to RFOUT at 1 GHz, 50 ohm ports, BAND low | at most -24 | -25.806 | dB | ss_cold_lowv_plow | -25.806 | -25.806 | met (stretch) |
| S12 from the pad to RFOUT at 2.4 GHz, 50 ohm ports, BAND high | at most -24 | -24.885 | dB | ss_cold_lowv_plow | -24.885 | -24.885 | met (stretch) |

### model

```
model ss_cold_lowv_plow: cblock_ff=16423, cdb_ff=158.44, cdb_c_ff=20.119, cfb_ff=2673.5, cgd_ff=91.666, cgd_c_ff=16.498, cgs_ff=371.73, cgs_added_ff=819.36, cgs_c_ff=59.153, cload_ff=130.28, csb_c_ff=31.189, c_drain_ff=28.822, c_fb_ff=46.515, c_fb_drain_ff=0.46988, c_fb_gate_ff=131.18, c_fb_switch_off_ff=16.547, c_fb_switch_on_ff=31.816, c_gate_ff=67.411, c_gate_drain_ff=0.44172, c_gate_sw_ff=41.351, c_gate_x_ff=7.9277, c_in_ff=137.97, c_in_gate_ff=785.8, c_string_ff=9.3449, c_string_drain_ff=0, c_string_fb_ff=9.402, c_string_switch_off_ff=14.658, c_string_switch_on_ff=33.935, c_sw_ff=41.127, c_switch_off_ff=101.66 and 41 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.1218 | dB | ss_cold_lowv_plow | 0.1218 | 0.1218 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 48.8 |  | ss_cold_lowv_plow | 48.8 | 48.8 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.04 | dB | ss_cold_lowv_plow | 0.04 | 0.04 | met on the schematic |

## ss_hot_lowv_plow: ss, 1.62 V, 105 C, passives low

### bias_op

```
bias_op ss_hot_lowv_plow: ib_ua=116.04, iref_ua=185.71, itail_ua=28.675, idd_ua=267.35, gm_rb=1.3351, iref_off_ua=0.001603, start_us=8.5017, restart_us=1.2334
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.001603 | uA | ss_hot_lowv_plow | 0.001603 | 0.001603 | met on the schematic |

### replica_op

```
replica_op ss_hot_lowv_plow: i_off=2.7329e-09, vbias_early=0.78475, d_v=0.69564, d_err_mv=0.5208, d_core_v=0.58454, i_core_ma=3.7496, i_rep_ua=371.86, vbias_v=0.78475, itail_ua=27.08, ota_margin_mv=83.261, i_md_ua=95.465, itail_pct=97.24, tail_v=0.23342, i_block_ua=680.19, i_off_ua=0.0027329, vbias_drift_mv=3.7457e-05, margin_pair_ref_mv=564.3, margin_pair_rep_mv=576.37, margin_mirror_mv=594.36, margin_out_mv=582.77, margin_tail_mv=83.261, m1_margin_mv=193.05, mc_margin_mv=516.51, m1_vds_v=0.30931, vcas_v=1.3229
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 83.261 | mV | ss_hot_lowv_plow | 83.261 | 83.261 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 193.05 | mV | ss_hot_lowv_plow | 193.05 | 193.05 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 516.51 | mV | ss_hot_lowv_plow | 516.51 | 516.51 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 97.24 | % | ss_hot_lowv_plow | 97.24 | 97.24 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.5208 | mV | ss_hot_lowv_plow | 0.5208 | 0.5208 | met on the schematic |

### supply

The run failed (exit 1). Its last lines:

```
supply ss_hot_lowv_plow: idd_avg=-0.0046779, idd_off_avg=-1.1198e-08, idd_ma=4.6779, settle_us=11.49, bias_start_us=8.2645, bias_ref_v=0.69442, core_drop_v=0.58138, idd_off_ua=0.011198, vcas_v=1.3226, vcas_settle_us=9.1818
row idd, missed: 4.677946 mA (at most 4) at ss_hot_lowv_plow
row settle, met: 11.48964 us (at most 20) at ss_hot_lowv_plow
row startup, met: 8.264499 us (at most 20) at ss_hot_lowv_plow
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.supply/spec
```

### loop

```
loop ss_hot_lowv_plow: ugf=4.5545e+07, phase_ugf=-98.505, pm_deg=81.495, ugf_mhz=45.545, dc_gain_db=44.114, d_err_mv=0.5208
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 81.495 | deg | ss_hot_lowv_plow | 81.495 | 81.495 | met on the schematic |

### ac

```
ac ss_hot_lowv_plow: out_1g=12.528, out_100m=10.961, reflection_1g=0.059116, gain_db=18.548, gain_100m_db=16.981, s11_db=-24.566, zin_re_min_ohm=2.0956, zout_re_min_ohm=11.291
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.548 | dB | ss_hot_lowv_plow | 18.548 | 18.548 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.548 | dB | ss_hot_lowv_plow | 18.548 | 18.548 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -24.566 | dB | ss_hot_lowv_plow | -24.566 | -24.566 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 2.0956 | Ohm | ss_hot_lowv_plow | 2.0956 | 2.0956 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 11.291 | Ohm | ss_hot_lowv_plow | 11.291 | 11.291 | met |

### noise

```
noise ss_hot_lowv_plow: nf_db=3.8295
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.8295 | dB | ss_hot_lowv_plow | 3.8295 | 3.8295 | met |

### ac_2g4

```
ac_2g4 ss_hot_lowv_plow: out_2g4=11.179, reflection_2g4=0.18266, gain_db=17.199, s11_db=-14.767, zin_re_min_ohm=1.0419, zout_re_min_ohm=11.193
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 17.199 | dB | ss_hot_lowv_plow | 17.199 | 17.199 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 17.199 | dB | ss_hot_lowv_plow | 17.199 | 17.199 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -14.767 | dB | ss_hot_lowv_plow | -14.767 | -14.767 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0419 | Ohm | ss_hot_lowv_plow | 1.0419 | 1.0419 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 11.193 | Ohm | ss_hot_lowv_plow | 11.193 | 11.193 | met |

### noise_2g4

```
noise_2g4 ss_hot_lowv_plow: nf_db=4.5446
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 4.5446 | dB | ss_hot_lowv_plow | 4.5446 | 4.5446 | met |

### band

```
band ss_hot_lowv_plow: band_settle_us=0.0015256, settle_rise_us=-0, settle_fall_us=0.0015256, step_rise_mv=9.8188, step_fall_mv=13.922
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0015256 | us | ss_hot_lowv_plow | 0.0015256 | 0.0015256 | met |

### stability

```
stability ss_hot_lowv_plow: s12_at_band=-26.179..-25.259, mu_at_band=2.1318..2.2098, mu_1g=1.4575, mu_2g4=1.3238, s12_1g_db=-26.179, s12_2g4_db=-25.259, mu_at_1g=2.2098, mu_at_2g4=2.1318
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND low | at least 1 | 1.4575 |  | ss_hot_lowv_plow | 1.4575 | 1.4575 | met |
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND high | at least 1 | 1.3238 |  | ss_hot_lowv_plow | 1.3238 | 1.3238 | met |
| The design's margin on mu, BAND low | at least 1.05 | 1.4575 |  | ss_hot_lowv_plow | 1.4575 | 1.4575 | met (stretch) |
| The design's margin on mu, BAND high | at least 1.05 | 1.3238 |  | ss_hot_lowv_plow | 1.3238 | 1.3238 | met (stretch) |
| S12 from the pad to RFOUT at 1 GHz, 50 ohm ports, BAND low | at most -24 | -26.179 | dB | ss_hot_lowv_plow | -26.179 | -26.179 | met (stretch) |
| S12 from the pad to RFOUT at 2.4 GHz, 50 ohm ports, BAND high | at most -24 | -25.259 | dB | ss_hot_lowv_plow | -25.259 | -25.259 | met (stretch) |

### model

```
model ss_hot_lowv_plow: cblock_ff=16423, cdb_ff=158.14, cdb_c_ff=21.812, cfb_ff=2673.5, cgd_ff=90.662, cgd_c_ff=16.486, cgs_ff=359.85, cgs_added_ff=819.36, cgs_c_ff=58.808, cload_ff=130.28, csb_c_ff=31.186, c_drain_ff=28.822, c_fb_ff=46.515, c_fb_drain_ff=0.46988, c_fb_gate_ff=131.18, c_fb_switch_off_ff=16.037, c_fb_switch_on_ff=30.272, c_gate_ff=67.411, c_gate_drain_ff=0.44172, c_gate_sw_ff=41.351, c_gate_x_ff=7.9277, c_in_ff=137.97, c_in_gate_ff=785.8, c_string_ff=9.3449, c_string_drain_ff=0, c_string_fb_ff=9.402, c_string_switch_off_ff=14.182, c_string_switch_on_ff=34.167, c_sw_ff=41.127, c_switch_off_ff=111.11 and 41 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.1097 | dB | ss_hot_lowv_plow | 0.1097 | 0.1097 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 51.3 |  | ss_hot_lowv_plow | 51.3 | 51.3 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.0783 | dB | ss_hot_lowv_plow | 0.0783 | 0.0783 | met on the schematic |

## ss_hot_highv_plow: ss, 1.98 V, 105 C, passives low

### bias_op

```
bias_op ss_hot_highv_plow: ib_ua=117.01, iref_ua=187.36, itail_ua=28.907, idd_ua=269.86, gm_rb=1.3428, iref_off_ua=0.001623, start_us=7.7006, restart_us=0.80183
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.001623 | uA | ss_hot_highv_plow | 0.001623 | 0.001623 | met on the schematic |

### replica_op

```
replica_op ss_hot_highv_plow: i_off=3.5188e-09, vbias_early=0.78421, d_v=0.70261, d_err_mv=1.4202, d_core_v=0.58991, i_core_ma=3.7841, i_rep_ua=375.58, vbias_v=0.78421, itail_ua=28.513, ota_margin_mv=375.75, i_md_ua=94.854, itail_pct=101.53, tail_v=0.52639, i_block_ua=686.36, i_off_ua=0.0035188, vbias_drift_mv=3.4666e-05, margin_pair_ref_mv=620.98, margin_pair_rep_mv=654.01, margin_mirror_mv=596.95, margin_out_mv=565.27, margin_tail_mv=375.75, m1_margin_mv=214.8, mc_margin_mv=856.57, m1_vds_v=0.33077, vcas_v=1.331
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 375.75 | mV | ss_hot_highv_plow | 375.75 | 375.75 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 214.8 | mV | ss_hot_highv_plow | 214.8 | 214.8 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 856.57 | mV | ss_hot_highv_plow | 856.57 | 856.57 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 101.53 | % | ss_hot_highv_plow | 101.53 | 101.53 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 1.4202 | mV | ss_hot_highv_plow | 1.4202 | 1.4202 | met on the schematic |

### supply

The run failed (exit 1). Its last lines:

```
supply ss_hot_highv_plow: idd_avg=-0.0047209, idd_off_avg=-1.4051e-08, idd_ma=4.7209, settle_us=11.269, bias_start_us=7.4055, bias_ref_v=0.70049, core_drop_v=0.58673, idd_off_ua=0.014051, vcas_v=1.3307, vcas_settle_us=7.9055
row idd, missed: 4.720927 mA (at most 4) at ss_hot_highv_plow
row settle, met: 11.26884 us (at most 20) at ss_hot_highv_plow
row startup, met: 7.405469 us (at most 20) at ss_hot_highv_plow
Not a sign-off. Configured netlists; runs in build/signoff/crossings.sim.supply/spec
```

### loop

```
loop ss_hot_highv_plow: ugf=4.8468e+07, phase_ugf=-98.924, pm_deg=81.076, ugf_mhz=48.468, dc_gain_db=44.32, d_err_mv=1.4202
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 81.076 | deg | ss_hot_highv_plow | 81.076 | 81.076 | met on the schematic |

### ac

```
ac ss_hot_highv_plow: out_1g=12.668, out_100m=11.08, reflection_1g=0.062117, gain_db=18.688, gain_100m_db=17.1, s11_db=-24.136, zin_re_min_ohm=1.9128, zout_re_min_ohm=11.404
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.688 | dB | ss_hot_highv_plow | 18.688 | 18.688 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.688 | dB | ss_hot_highv_plow | 18.688 | 18.688 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -24.136 | dB | ss_hot_highv_plow | -24.136 | -24.136 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.9128 | Ohm | ss_hot_highv_plow | 1.9128 | 1.9128 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 11.404 | Ohm | ss_hot_highv_plow | 11.404 | 11.404 | met |

### noise

```
noise ss_hot_highv_plow: nf_db=3.7787
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 3.7787 | dB | ss_hot_highv_plow | 3.7787 | 3.7787 | met |

### ac_2g4

```
ac_2g4 ss_hot_highv_plow: out_2g4=11.277, reflection_2g4=0.18221, gain_db=17.297, s11_db=-14.788, zin_re_min_ohm=1.0759, zout_re_min_ohm=11.298
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 17.297 | dB | ss_hot_highv_plow | 17.297 | 17.297 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 17.297 | dB | ss_hot_highv_plow | 17.297 | 17.297 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -14.788 | dB | ss_hot_highv_plow | -14.788 | -14.788 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0759 | Ohm | ss_hot_highv_plow | 1.0759 | 1.0759 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 11.298 | Ohm | ss_hot_highv_plow | 11.298 | 11.298 | met |

### noise_2g4

```
noise_2g4 ss_hot_highv_plow: nf_db=4.5388
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 4.5388 | dB | ss_hot_highv_plow | 4.5388 | 4.5388 | met |

### band

```
band ss_hot_highv_plow: band_settle_us=0.0032419, settle_rise_us=0.0032419, settle_fall_us=0.0013129, step_rise_mv=16.642, step_fall_mv=26.321
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0032419 | us | ss_hot_highv_plow | 0.0032419 | 0.0032419 | met |

### stability

```
stability ss_hot_highv_plow: s12_at_band=-26.17..-25.164, mu_at_band=2.1205..2.2039, mu_1g=1.4477, mu_2g4=1.3074, s12_1g_db=-26.17, s12_2g4_db=-25.164, mu_at_1g=2.2039, mu_at_2g4=2.1205
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND low | at least 1 | 1.4477 |  | ss_hot_highv_plow | 1.4477 | 1.4477 | met |
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND high | at least 1 | 1.3074 |  | ss_hot_highv_plow | 1.3074 | 1.3074 | met |
| The design's margin on mu, BAND low | at least 1.05 | 1.4477 |  | ss_hot_highv_plow | 1.4477 | 1.4477 | met (stretch) |
| The design's margin on mu, BAND high | at least 1.05 | 1.3074 |  | ss_hot_highv_plow | 1.3074 | 1.3074 | met (stretch) |
| S12 from the pad to RFOUT at 1 GHz, 50 ohm ports, BAND low | at most -24 | -26.17 | dB | ss_hot_highv_plow | -26.17 | -26.17 | met (stretch) |
| S12 from the pad to RFOUT at 2.4 GHz, 50 ohm ports, BAND high | at most -24 | -25.164 | dB | ss_hot_highv_plow | -25.164 | -25.164 | met (stretch) |

### model

```
model ss_hot_highv_plow: cblock_ff=16423, cdb_ff=156.31, cdb_c_ff=19.613, cfb_ff=2673.5, cgd_ff=90.163, cgd_c_ff=16.442, cgs_ff=359.95, cgs_added_ff=819.36, cgs_c_ff=58.234, cload_ff=130.28, csb_c_ff=30.832, c_drain_ff=28.822, c_fb_ff=46.515, c_fb_drain_ff=0.46988, c_fb_gate_ff=131.18, c_fb_switch_off_ff=16.009, c_fb_switch_on_ff=33.776, c_gate_ff=67.411, c_gate_drain_ff=0.44172, c_gate_sw_ff=41.351, c_gate_x_ff=7.9277, c_in_ff=137.97, c_in_gate_ff=785.8, c_string_ff=9.3449, c_string_drain_ff=0, c_string_fb_ff=9.402, c_string_switch_off_ff=14.154, c_string_switch_on_ff=35.018, c_sw_ff=41.127, c_switch_off_ff=111.11 and 41 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.1096 | dB | ss_hot_highv_plow | 0.1096 | 0.1096 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 51.74 |  | ss_hot_highv_plow | 51.74 | 51.74 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.1136 | dB | ss_hot_highv_plow | 0.1136 | 0.1136 | met on the schematic |

## ff_cold_lowv_phigh: ff, 1.62 V, -40 C, passives high

### bias_op

```
bias_op ff_cold_lowv_phigh: ib_ua=59.52, iref_ua=95.285, itail_ua=15.587, idd_ua=139, gm_rb=1.3735, iref_off_ua=0.00087534, start_us=8.3746, restart_us=0.81735
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00087534 | uA | ff_cold_lowv_phigh | 0.00087534 | 0.00087534 | met on the schematic |

### replica_op

```
replica_op ff_cold_lowv_phigh: i_off=1.3176e-11, vbias_early=0.75552, d_v=0.44579, d_err_mv=-1.3054, d_core_v=0.37166, i_core_ma=1.9012, i_rep_ua=190.04, vbias_v=0.75552, itail_ua=15.091, ota_margin_mv=230.91, i_md_ua=84.744, itail_pct=105.65, tail_v=0.42658, i_block_ua=385.17, i_off_ua=1.3176e-05, vbias_drift_mv=3.9275e-05, margin_pair_ref_mv=253.94, margin_pair_rep_mv=230.91, margin_mirror_mv=812.37, margin_out_mv=834.37, margin_tail_mv=349.18, m1_margin_mv=173.04, mc_margin_mv=934.25, m1_vds_v=0.23126, vcas_v=1.0757
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 230.91 | mV | ff_cold_lowv_phigh | 230.91 | 230.91 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 173.04 | mV | ff_cold_lowv_phigh | 173.04 | 173.04 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 934.25 | mV | ff_cold_lowv_phigh | 934.25 | 934.25 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 105.65 | % | ff_cold_lowv_phigh | 105.65 | 105.65 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | -1.3054 | mV | ff_cold_lowv_phigh | -1.3054 | -1.3054 | met on the schematic |

### supply

```
supply ff_cold_lowv_phigh: idd_avg=-0.0024408, idd_off_avg=-1.1292e-08, idd_ma=2.4408, settle_us=12.491, bias_start_us=8.2666, bias_ref_v=0.44779, core_drop_v=0.37499, idd_off_ua=0.011292, vcas_v=1.076, vcas_settle_us=8.793
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.4408 | mA | ff_cold_lowv_phigh | 2.4408 | 2.4408 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 12.491 | us | ff_cold_lowv_phigh | 12.491 | 12.491 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 8.2666 | us | ff_cold_lowv_phigh | 8.2666 | 8.2666 | met |

### loop

```
loop ff_cold_lowv_phigh: ugf=3.0284e+07, phase_ugf=-96.18, pm_deg=83.82, ugf_mhz=30.284, dc_gain_db=41.276, d_err_mv=-1.3054
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 83.82 | deg | ff_cold_lowv_phigh | 83.82 | 83.82 | met on the schematic |

### ac

```
ac ff_cold_lowv_phigh: out_1g=12.399, out_100m=10.967, reflection_1g=0.1314, gain_db=18.419, gain_100m_db=16.987, s11_db=-17.628, zin_re_min_ohm=1.3301, zout_re_min_ohm=7.0771
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.419 | dB | ff_cold_lowv_phigh | 18.419 | 18.419 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.419 | dB | ff_cold_lowv_phigh | 18.419 | 18.419 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -17.628 | dB | ff_cold_lowv_phigh | -17.628 | -17.628 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.3301 | Ohm | ff_cold_lowv_phigh | 1.3301 | 1.3301 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 7.0771 | Ohm | ff_cold_lowv_phigh | 7.0771 | 7.0771 | met |

### noise

```
noise ff_cold_lowv_phigh: nf_db=2.914
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.914 | dB | ff_cold_lowv_phigh | 2.914 | 2.914 | met |

### ac_2g4

```
ac_2g4 ff_cold_lowv_phigh: out_2g4=10.906, reflection_2g4=0.24568, gain_db=16.926, s11_db=-12.193, zin_re_min_ohm=1.049, zout_re_min_ohm=7.0211
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 16.926 | dB | ff_cold_lowv_phigh | 16.926 | 16.926 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 16.926 | dB | ff_cold_lowv_phigh | 16.926 | 16.926 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -12.193 | dB | ff_cold_lowv_phigh | -12.193 | -12.193 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.049 | Ohm | ff_cold_lowv_phigh | 1.049 | 1.049 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 7.0211 | Ohm | ff_cold_lowv_phigh | 7.0211 | 7.0211 | met |

### noise_2g4

```
noise_2g4 ff_cold_lowv_phigh: nf_db=3.4241
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 3.4241 | dB | ff_cold_lowv_phigh | 3.4241 | 3.4241 | met |

### band

```
band ff_cold_lowv_phigh: band_settle_us=0.0025232, settle_rise_us=0.0025232, settle_fall_us=0.001932, step_rise_mv=19.651, step_fall_mv=15.708
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0025232 | us | ff_cold_lowv_phigh | 0.0025232 | 0.0025232 | met |

### stability

```
stability ff_cold_lowv_phigh: s12_at_band=-27.479..-26.33, mu_at_band=1.8552..1.8902, mu_1g=1.6482, mu_2g4=1.5868, s12_1g_db=-27.479, s12_2g4_db=-26.33, mu_at_1g=1.8902, mu_at_2g4=1.8552
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND low | at least 1 | 1.6482 |  | ff_cold_lowv_phigh | 1.6482 | 1.6482 | met |
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND high | at least 1 | 1.5868 |  | ff_cold_lowv_phigh | 1.5868 | 1.5868 | met |
| The design's margin on mu, BAND low | at least 1.05 | 1.6482 |  | ff_cold_lowv_phigh | 1.6482 | 1.6482 | met (stretch) |
| The design's margin on mu, BAND high | at least 1.05 | 1.5868 |  | ff_cold_lowv_phigh | 1.5868 | 1.5868 | met (stretch) |
| S12 from the pad to RFOUT at 1 GHz, 50 ohm ports, BAND low | at most -24 | -27.479 | dB | ff_cold_lowv_phigh | -27.479 | -27.479 | met (stretch) |
| S12 from the pad to RFOUT at 2.4 GHz, 50 ohm ports, BAND high | at most -24 | -26.33 | dB | ff_cold_lowv_phigh | -26.33 | -26.33 | met (stretch) |

### model

```
model ff_cold_lowv_phigh: cblock_ff=20657, cdb_ff=115.74, cdb_c_ff=14.538, cfb_ff=3382.3, cgd_ff=97.871, cgd_c_ff=17.776, cgs_ff=365.13, cgs_added_ff=1044.8, cgs_c_ff=55.081, cload_ff=170.54, csb_c_ff=22.794, c_drain_ff=35.621, c_fb_ff=47.649, c_fb_drain_ff=0.46988, c_fb_gate_ff=131.18, c_fb_switch_off_ff=15.153, c_fb_switch_on_ff=32.305, c_gate_ff=67.946, c_gate_drain_ff=0.44172, c_gate_sw_ff=41.351, c_gate_x_ff=7.9277, c_in_ff=137.97, c_in_gate_ff=785.8, c_string_ff=11.611, c_string_drain_ff=0, c_string_fb_ff=9.402, c_string_switch_off_ff=13.481, c_string_switch_on_ff=30.329, c_sw_ff=41.127, c_switch_off_ff=85.53 and 41 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0534 | dB | ff_cold_lowv_phigh | 0.0534 | 0.0534 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 48.81 |  | ff_cold_lowv_phigh | 48.81 | 48.81 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.1865 | dB | ff_cold_lowv_phigh | 0.1865 | 0.1865 | met on the schematic |

## ff_cold_highv_phigh: ff, 1.98 V, -40 C, passives high

### bias_op

```
bias_op ff_cold_highv_phigh: ib_ua=60.173, iref_ua=96.402, itail_ua=15.751, idd_ua=141.67, gm_rb=1.385, iref_off_ua=0.00090065, start_us=8.0698, restart_us=0.52604
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| IREF with EN low and VDD up: the enable removes the bias current | at most 1 | 0.00090065 | uA | ff_cold_highv_phigh | 0.00090065 | 0.00090065 | met on the schematic |

### replica_op

```
replica_op ff_cold_highv_phigh: i_off=1.6318e-11, vbias_early=0.75384, d_v=0.45244, d_err_mv=0.11004, d_core_v=0.37658, i_core_ma=1.9264, i_rep_ua=192.87, vbias_v=0.75384, itail_ua=15.794, ota_margin_mv=309.02, i_md_ua=82.373, itail_pct=109.37, tail_v=0.72602, i_block_ua=387.46, i_off_ua=1.6318e-05, vbias_drift_mv=2.3357e-05, margin_pair_ref_mv=309.02, margin_pair_rep_mv=311, margin_mirror_mv=814.14, margin_out_mv=812.25, margin_tail_mv=648.32, m1_margin_mv=193.08, mc_margin_mv=1277.1, m1_vds_v=0.25071, vcas_v=1.08
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Vds - Vdsat over the replica OTA's pair, load and tail devices | at least 50 | 309.02 | mV | ff_cold_highv_phigh | 309.02 | 309.02 | met on the schematic |
| Vds - Vdsat of the core's M1, which the cascode holds near 0.3 V of Vds | at least 50 | 193.08 | mV | ff_cold_highv_phigh | 193.08 | 193.08 | met on the schematic |
| Vds - Vdsat of the core's cascode MC | at least 50 | 1277.1 | mV | ff_cold_highv_phigh | 1277.1 | 1277.1 | met on the schematic |
| OTA tail current as a share of its mirror's design value | at least 90 | 109.37 | % | ff_cold_highv_phigh | 109.37 | 109.37 | met on the schematic |
| Reference node less replica drain, so the core sits at the replica's drain voltage | at least -10, at most 10 | 0.11004 | mV | ff_cold_highv_phigh | 0.11004 | 0.11004 | met on the schematic |

### supply

```
supply ff_cold_highv_phigh: idd_avg=-0.0024713, idd_off_avg=-1.137e-08, idd_ma=2.4713, settle_us=12.51, bias_start_us=7.7602, bias_ref_v=0.45303, core_drop_v=0.37997, idd_off_ua=0.01137, vcas_v=1.0803, vcas_settle_us=7.6102
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current, enabled, no signal | at most 4 | 2.4713 | mA | ff_cold_highv_phigh | 2.4713 | 2.4713 | met |
| Output DC within 10 mV of its operating point for good, counted from the start of a 10 us supply ramp | at most 20 | 12.51 | us | ff_cold_highv_phigh | 12.51 | 12.51 | met |
| Constant-gm bias current within 1% of its operating point for good: the worse of the start after the 10 us supply ramp (from its start) and the restart after EN rises with VDD steady | at most 20 | 7.7602 | us | ff_cold_highv_phigh | 7.7602 | 7.7602 | met |

### loop

```
loop ff_cold_highv_phigh: ugf=3.225e+07, phase_ugf=-96.4, pm_deg=83.6, ugf_mhz=32.25, dc_gain_db=41.712, d_err_mv=0.11004
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the replica loop | at least 60 | 83.6 | deg | ff_cold_highv_phigh | 83.6 | 83.6 | met on the schematic |

### ac

```
ac ff_cold_highv_phigh: out_1g=12.64, out_100m=11.187, reflection_1g=0.12339, gain_db=18.661, gain_100m_db=17.208, s11_db=-18.174, zin_re_min_ohm=1.1912, zout_re_min_ohm=7.0129
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the source EMF | at least 15 | 18.661 | dB | ff_cold_highv_phigh | 18.661 | 18.661 | met |
| Highest gain over corners, for the spread goal (the bound here is only a ceiling) | at most 40 | 18.661 | dB | ff_cold_highv_phigh | 18.661 | 18.661 | met (stretch) |
| S11 at 1 GHz with one fixed coil value | at most -10 | -18.174 | dB | ff_cold_highv_phigh | -18.174 | -18.174 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, with the mixer load | at least 0 | 1.1912 | Ohm | ff_cold_highv_phigh | 1.1912 | 1.1912 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, with source, coil and load in place | at least 0 | 7.0129 | Ohm | ff_cold_highv_phigh | 7.0129 | 7.0129 | met |

### noise

```
noise ff_cold_highv_phigh: nf_db=2.8472
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 1 GHz from .noise, coil loss included | at most 5 | 2.8472 | dB | ff_cold_highv_phigh | 2.8472 | 2.8472 | met |

### ac_2g4

```
ac_2g4 ff_cold_highv_phigh: out_2g4=11.196, reflection_2g4=0.23399, gain_db=17.216, s11_db=-12.616, zin_re_min_ohm=1.0158, zout_re_min_ohm=6.9559
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the source EMF, BAND high with the 2.4 GHz coil | at least 15 | 17.216 | dB | ff_cold_highv_phigh | 17.216 | 17.216 | met |
| Highest gain at 2.4 GHz over corners, for the 2.4 GHz spread goal (the bound here is only a ceiling) | at most 40 | 17.216 | dB | ff_cold_highv_phigh | 17.216 | 17.216 | met (stretch) |
| S11 at 2.4 GHz with one fixed 2.4 GHz coil value | at most -10 | -12.616 | dB | ff_cold_highv_phigh | -12.616 | -12.616 | met |
| Least real part of the impedance into the RF pad, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 1.0158 | Ohm | ff_cold_highv_phigh | 1.0158 | 1.0158 | met |
| Least real part of the impedance into RFOUT, 10 MHz to 20 GHz, BAND high with the 2.4 GHz coil | at least 0 | 6.9559 | Ohm | ff_cold_highv_phigh | 6.9559 | 6.9559 | met |

### noise_2g4

```
noise_2g4 ff_cold_highv_phigh: nf_db=3.3765
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise figure at 2.4 GHz from .noise against a 290 K source, coil loss included | at most 5 | 3.3765 | dB | ff_cold_highv_phigh | 3.3765 | 3.3765 | met |

### band

```
band ff_cold_highv_phigh: band_settle_us=0.0022532, settle_rise_us=0.0022532, settle_fall_us=0.0015879, step_rise_mv=39.823, step_fall_mv=28.485
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| RFOUT back within 10 mV of its operating point after each BAND edge (1 GHz to 2.4 GHz and back), amplifier running | at most 20 | 0.0022532 | us | ff_cold_highv_phigh | 0.0022532 | 0.0022532 | met |

### stability

```
stability ff_cold_highv_phigh: s12_at_band=-27.467..-26.271, mu_at_band=1.8425..1.8812, mu_1g=1.6358, mu_2g4=1.571, s12_1g_db=-27.467, s12_2g4_db=-26.271, mu_at_1g=1.8812, mu_at_2g4=1.8425
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND low | at least 1 | 1.6358 |  | ff_cold_highv_phigh | 1.6358 | 1.6358 | met |
| Least Edwards-Sinsky mu of the two-port from the pad to RFOUT, 100 MHz to 20 GHz, BAND high | at least 1 | 1.571 |  | ff_cold_highv_phigh | 1.571 | 1.571 | met |
| The design's margin on mu, BAND low | at least 1.05 | 1.6358 |  | ff_cold_highv_phigh | 1.6358 | 1.6358 | met (stretch) |
| The design's margin on mu, BAND high | at least 1.05 | 1.571 |  | ff_cold_highv_phigh | 1.571 | 1.571 | met (stretch) |
| S12 from the pad to RFOUT at 1 GHz, 50 ohm ports, BAND low | at most -24 | -27.467 | dB | ff_cold_highv_phigh | -27.467 | -27.467 | met (stretch) |
| S12 from the pad to RFOUT at 2.4 GHz, 50 ohm ports, BAND high | at most -24 | -26.271 | dB | ff_cold_highv_phigh | -26.271 | -26.271 | met (stretch) |

### model

```
model ff_cold_highv_phigh: cblock_ff=20657, cdb_ff=114.51, cdb_c_ff=13.245, cfb_ff=3382.3, cgd_ff=97.26, cgd_c_ff=17.758, cgs_ff=364.81, cgs_added_ff=1044.8, cgs_c_ff=53.926, cload_ff=170.54, csb_c_ff=22.557, c_drain_ff=35.621, c_fb_ff=47.649, c_fb_drain_ff=0.46988, c_fb_gate_ff=131.18, c_fb_switch_off_ff=15.127, c_fb_switch_on_ff=32.866, c_gate_ff=67.946, c_gate_drain_ff=0.44172, c_gate_sw_ff=41.351, c_gate_x_ff=7.9277, c_in_ff=137.97, c_in_gate_ff=785.8, c_string_ff=11.611, c_string_drain_ff=0, c_string_fb_ff=9.402, c_string_switch_off_ff=13.456, c_string_switch_on_ff=31.198, c_sw_ff=41.127, c_switch_off_ff=85.53 and 41 more
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Real-number model gain at 1 GHz against the transistors, same corner | at most 0.5 | 0.0526 | dB | ff_cold_highv_phigh | 0.0526 | 0.0526 | met on the schematic |
| gm of M1 times Rf from the model's block runs, which the constant-gm bias holds near 50 at every corner | at least 45, at most 55 | 49.38 |  | ff_cold_highv_phigh | 49.38 | 49.38 | met on the schematic |
| Real-number model gain at 2.4 GHz against the transistors, same corner, BAND high | at most 0.5 | 0.188 | dB | ff_cold_highv_phigh | 0.188 | 0.188 | met on the schematic |
