# Cascode core: the 2.4 GHz band with the pad's and gate's wiring

The 5 um core (100 fingers at L = 0.15 um, 2.0 mA, a second Rf string of three units, 5.5 nH coil) met every row on the leaf schematics, with the 2.4 GHz noise figure at 4.76 dB and S11 at -12.0 dB at slow_hot.

## What failed

The leaf schematics carry no wiring on RFIN, GATE and RFOUT, while the drawn lna has about 138, 60 and 60 fF to VSS there. With those three capacitors added to spice/lna.spice for a trial run, the 2.4 GHz band at slow_hot read S11 -8.0 dB and NF 5.53 dB, past the rows' -10 dB and 5.0 dB. The drawn 5 um core, extracted, gave S11 -8.1 dB at tt. Moving the coil from 4.5 to 5.0 nH, and the second string from three units to one, left S11 between -7.3 and -11.7 dB at slow_hot, and one unit raised the noise figure to 5.8 dB.

## Cause

At 2.4 GHz Cblock is a few ohms, so the pad's wiring sits at the gate with M1's Cgs, its Miller'd Cgd and the open band switch. An L-match from about 60 ohm (source and coil loss) can hold at most 1/(2 omega Rs) of shunt capacitance, about 0.56 pF at 2.4 GHz, and the 5 um core with its wiring was well past it. The resistor and capacitor corners then moved the match's Q enough to lose it at slow_hot. Without the cascode part of that shunt was Cgd against the lagging drain, a real part that did not make noise.

## Fix

M1 went to 100 fingers of 3.5 um, which frees gate capacitance, and back to eight MI fingers (2.6 mA) to give back the gm that the higher density costs. The second string is two units, Rf strings of 4, 5, 5 and 6 units hold gm*Rf at 48.5 to 52.6, Cgs' is a 21 um MIM, the 2.4 GHz coil is 6.0 nH and the VCAS MIM 5 pF. With the same trial wiring, at every corner:

| leaf schematics and trial wiring | tt | slow_hot | slow_cold | fast_cold |
| --- | --- | --- | --- | --- |
| 1 GHz NF (dB) | 3.17 | 4.07 | 2.79 | 2.47 |
| 2.4 GHz NF (dB) | 3.92 | 4.69 | 3.33 | 3.28 |
| 2.4 GHz S11 (dB) | -23.6 | -15.0 | -18.6 | -14.7 |
| 2.4 GHz gain (dB) | 18.2 | 19.4 | 18.7 | 16.9 |

Supply current at tt rose to 3.3 mA. At the core current of the 5 um core (MI of six fingers) no width from 3.0 to 5.5 um and no coil from 4.0 to 7.0 nH kept the 2.4 GHz noise figure under 5.0 dB with S11 under -12 dB at slow_hot; seven fingers reached 4.9 dB at -13 dB, too close to the row for the extraction. Those runs are summarised in doc/design_review.rst.
