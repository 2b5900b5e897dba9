# Linearity records

Written by benches/model/linearity.py (`make linearity`). Model figures come from model/lna.sv in Icarus with
each corner's parameters from `signoff sim signoff/lna.toml model --corner CORNER`, whose cubic term comes from
a two-tone run of the joined leaf schematics (960 and 1040 MHz, -30 dBm). The sweep turns the model's noise off.
The transistor figure is `signoff sim signoff/lna.toml twotone --corner tt` on the extracted lna (980 and
1020 MHz, -30 dBm per tone).

| Corner | Model IIP3 parameter (dBm) | Model two-tone IIP3 at -40 dBm (dBm) | Model P1dB, input (dBm) | Model small-signal gain (dB) |
|---|---|---|---|---|
| tt | -4.69 | -4.70 | -14.35 | 17.48 |
| slow_hot | -2.98 | -2.99 | -12.64 | 17.33 |
| slow_cold | -5.53 | -5.54 | -15.17 | 17.23 |
| fast_cold | -5.02 | -5.03 | -14.68 | 17.53 |

Transistors at tt, extracted lna, two tones at -30 dBm: IIP3 -4.34 dBm.
