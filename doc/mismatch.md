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
