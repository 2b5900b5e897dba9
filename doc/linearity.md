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
| tt | -3.51 | -3.51 | -13.15 | 18.89 |
| slow_hot | -3.86 | -3.86 | -13.52 | 19.49 |
| slow_cold | -5.05 | -5.06 | -14.70 | 19.07 |
| fast_cold | -3.05 | -3.06 | -12.71 | 17.93 |

Transistors at tt, extracted lna, twotone (980 and 1020 MHz): IIP3 -4.02 dBm.

## 2.4 GHz band (BAND high)

Model cubic term from 2320 and 2480 MHz; the sweep's two tones are 20 MHz either side of the band's frequency.

| Corner | Model IIP3 parameter (dBm) | Model two-tone IIP3 at -40 dBm (dBm) | Model P1dB, input (dBm) | Model small-signal gain (dB) |
|---|---|---|---|---|
| tt | -3.88 | -3.88 | -13.54 | 17.26 |
| slow_hot | -4.92 | -4.92 | -14.58 | 17.83 |
| slow_cold | -5.87 | -5.87 | -15.52 | 17.47 |
| fast_cold | -3.02 | -3.02 | -12.67 | 16.25 |

Transistors at tt, extracted lna, twotone_2g4 (2380 and 2420 MHz): IIP3 -4.78 dBm.
