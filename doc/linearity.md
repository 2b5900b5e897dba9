# Linearity records

Written by benches/model/linearity.py (`make linearity`). Model figures come from model/lna.sv in Icarus with
each corner's parameters from `signoff sim signoff/lna.toml model --corner CORNER`, whose cubic term in each
band comes from a two-tone run of the joined leaf schematics at -30 dBm per tone. The sweep turns the model's
noise off and sets BAND before it starts. The transistor figures are `signoff sim signoff/lna.toml twotone`
and `twotone_2g4` at tt on the extracted lna, at -30 dBm per tone.

## 1 GHz band (BAND low)

Model cubic term from 960 and 1040 MHz; the sweep's two tones are 20 MHz either side of the band's frequency.

| Corner | Model IIP3 parameter (dBm) | Model two-tone IIP3 at -40 dBm (dBm) | Model P1dB, input (dBm) | Model small-signal gain (dB) |
|---|---|---|---|---|
| tt | -2.18 | -2.18 | -11.83 | 18.72 |
| slow_hot | -2.19 | -2.19 | -11.84 | 18.98 |
| slow_cold | -3.26 | -3.27 | -12.90 | 18.76 |
| fast_cold | -2.59 | -2.59 | -12.24 | 18.24 |

Transistors at tt, extracted lna, twotone (980 and 1020 MHz): IIP3 -2.21 dBm.

## 2.4 GHz band (BAND high)

Model cubic term from 2320 and 2480 MHz; the sweep's two tones are 20 MHz either side of the band's frequency.

| Corner | Model IIP3 parameter (dBm) | Model two-tone IIP3 at -40 dBm (dBm) | Model P1dB, input (dBm) | Model small-signal gain (dB) |
|---|---|---|---|---|
| tt | -2.30 | -2.31 | -11.94 | 16.17 |
| slow_hot | -2.44 | -2.44 | -12.08 | 16.00 |
| slow_cold | -3.71 | -3.72 | -13.37 | 15.95 |
| fast_cold | -2.42 | -2.43 | -12.06 | 16.09 |

Transistors at tt, extracted lna, twotone_2g4 (2380 and 2420 MHz): IIP3 -2.16 dBm.
