# Linearity records

Written by benches/model/linearity.py (`make linearity`). Model figures come from model/lna.sv in Icarus with
each corner's parameters from `signoff sim signoff/lna.toml model --corner CORNER`, whose cubic term comes from
a two-tone run of the joined leaf schematics (960 and 1040 MHz, -30 dBm). The sweep turns the model's noise off.
The transistor figure is `signoff sim signoff/lna.toml twotone --corner tt` on the extracted lna (980 and
1020 MHz, -30 dBm per tone).

| Corner | Model IIP3 parameter (dBm) | Model two-tone IIP3 at -40 dBm (dBm) | Model P1dB, input (dBm) | Model small-signal gain (dB) |
|---|---|---|---|---|
| tt | -2.18 | -2.18 | -11.83 | 18.66 |
| slow_hot | -2.19 | -2.19 | -11.84 | 18.90 |
| slow_cold | -3.26 | -3.27 | -12.90 | 18.68 |
| fast_cold | -2.59 | -2.59 | -12.24 | 18.21 |

Transistors at tt, extracted lna, two tones at -30 dBm: IIP3 -2.21 dBm.
