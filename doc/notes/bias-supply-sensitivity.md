# lna_bias supply sensitivity

The first cut of lna_bias used plain long-channel mirrors (nfets at l = 1 um, pfets at l = 0.5 um). Over 1.62 to 1.98 V the bias current IB moved by 8 % and IREF by 10 % at tt.

## Cause

Two effects add up. The sky130 nfet_01v8 at l = 1 um and l = 2 um still changes its current by about 7 %/V of drain voltage, so MB2, whose drain follows VP and therefore VDD, shifts the loop. The pfet_01v8 at l = 0.5 um changes by about 10 %/V, and only one of the two mirror pfets sees the supply change. The IREF mirror added its own error because its drain sat 0.4 to 0.8 V above that of MB1.

Longer nfets did not help, because the output conductance of the kit's nfet at l = 2 um is no better than at l = 1 um.

## Fix

- MB1, MB2 and MI each get an nfet cascode (l = 0.5 um) biased from VC, a diode at IB/20. MB1 is diode-connected through its cascode, so MB1 and MI sit at the same drain voltage and the IREF ratio no longer depends on the pin.
- The mirror pfets go to l = 2 um (about 1.4 %/V), with w = 800 um to keep Vsg near 1.2 V at ss, -40 C, where VP has to leave room for MC2 and MB2 at 1.62 V.

| corner | IREF at 1.62 V (uA) | at 1.80 V | at 1.98 V |
| --- | --- | --- | --- |
| tt | 98.2 | 98.7 | 99.1 |
| slow_hot | 98.7 | 99.2 | 99.6 |
| slow_cold | 72.5 | 72.9 | 73.3 |
| fast_cold | 100.9 | 101.5 | 102.0 |

IREF changes by less than 0.1 % when its pin moves from 1.0 to 1.6 V.
