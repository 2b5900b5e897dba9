# Cascode core: the 2.4 GHz band with the pad's and gate's wiring

The 5 um core (100 fingers at L = 0.15 um, 2.0 mA, a second Rf string of three units, 5.5 nH coil) met every row on the leaf schematics, with the 2.4 GHz noise figure at 4.76 dB and S11 at -12.0 dB at slow_hot.

## What failed

The leaf schematics carry no wiring on RFIN, GATE and RFOUT, while the drawn lna has about 138, 60 and 60 fF to VSS there. With those three capacitors added to spice/lna.spice for a trial run, the 2.4 GHz band at slow_hot read S11 -8.0 dB and NF 5.53 dB, past the rows' -10 dB and 5.0 dB. The drawn 5 um core, extracted, gave S11 -8.1 dB at tt. Moving the coil from 4.5 to 5.0 nH, and the second string from three units to one, left S11 between -7.3 and -11.7 dB at slow_hot, and one unit raised the noise figure to 5.8 dB.

## Cause

At 2.4 GHz Cblock is a few ohms, so the pad's wiring sits at the gate with M1's Cgs, its Miller'd Cgd and the open band switch. An L-match from about 60 ohm (source and coil loss) can hold at most 1/(2 omega Rs) of shunt capacitance, about 0.56 pF at 2.4 GHz, and the 5 um core with its wiring was well past it. The resistor and capacitor corners then moved the match's Q enough to lose it at slow_hot. Without the cascode part of that shunt was Cgd against the lagging drain, a real part that did not make noise.

## Fix

First M1 went to 100 fingers of 3.5 um, which frees gate capacitance, and back to eight MI fingers (2.6 mA) to give back the gm that the higher density costs, with a second string of two units, Rf strings of 4, 5, 5 and 6 units, a 21 um Cgs', a 6.0 nH coil and 5 pF on VCAS. With the same trial wiring the leaf schematics met every row, with the 2.4 GHz noise figure at 4.69 dB and S11 at -15.0 dB at slow_hot. Drawn and extracted, that core read 5.05 dB at slow_hot, because the extraction adds GATE to X (11 fF), RFOUT to X (28 fF) and X's own wiring (70 fF), which the trial left out.

The sizing, which now carries that extracted wiring and M1's and MC's noise from the kit's one-finger runs, then picked the built core: M1 in 3.75 um fingers, MC of 20 fingers (70 um), Ro of six units, Rf strings of two and three units, a second string of four units, a 140 um band switch, a 21.4 um Cgs' and a 5.4 nH coil, still at eight MI fingers. Its nodal solution gives 4.67 dB at slow_hot at 2.4 GHz, and the leaf schematics with the same wiring 4.73 dB. At six and seven MI fingers no core of the sizing's search keeps the 2.4 GHz noise figure under the row with its 0.25 dB margin for extraction, so the supply current at tt stays near 3.3 mA.
