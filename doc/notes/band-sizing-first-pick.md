# The sizing's first pick for the second band

sizing/size.py picks the least core current whose worst-corner 2.4 GHz gain clears 15 dB with a margin. Its first pick, with a margin of 0.75 dB in its nodal solution, was M1 of 100 fingers of 2.6 um at 1.5 mA, Ro of five l = 16 um units in parallel (393 ohm), Rf of two units in series (2.1 kohm) and Cgs' of 0.93 pF, with the bias on the core's 0.15 um finger.

## What failed

The whole lna on its leaf schematics, with the long MB1 as built, the estimated extracted loads (RFOUT 90 fF) and the 5.9 nH coil, gave 15.16 dB at 2.4 GHz at slow_hot where the sizing predicted 15.75 dB, and 14.67 dB with 137 fF on RFOUT. The 1 GHz noise figure at slow_hot was 4.33 dB where the sizing predicted 3.49 dB.

## Cause

The nodal solution has M1 as gm, Cgs, Cgd and Cdb with a channel-noise factor of 0.8. At this inversion level and length the kit's M1 has more channel noise than that and some flicker noise at 1 GHz (a tenth of M1's share at slow_hot), and its drain node loses more at 2.4 GHz than the sum of the fitted capacitances. The gap at slow_hot was 0.6 dB of gain and 0.8 dB of noise figure.

The bias option was wrong too. The sizing's model of the constant-gm bias, a ratio of gm/ID sweeps of M1 and MB1, read gm*Rf 54.4 at fast_cold with the long MB1, while the transistors gave 52.3. The short MB1 that it chose instead has 2.6 um2 of area, ten times under the matching rule of the bias.

## Fix

The sizing's bias model now solves the beta multiplier of lna_bias from the kit's transistors at each corner, and it reads gm*Rf within 0.7 of a point of four cores run on transistors. With it the long MB1 holds gm*Rf within 47 to 53, and the short MB1 is refused by the matching rule. The selection margin carries the measured gap of the nodal solution, an allowance for mismatch and the switch, and a check with 137 fF on RFOUT. The noise figure is a constraint with its own measured gap (1.22 dB at slow_hot with M1 at L = 0.2 um). The search runs at L = 0.2 um (core-supply-tracking-short-channel.md) with the bias current in whole fingers of the IREF mirror.

The circuit was set by runs of the whole lna on transistors while the sizing was being mended: M1 of 100 fingers of 2.6 um at L = 0.2 um and 2.6 mA, Ro of five units, Rf of twelve, Cgs' of 0.9 pF and a 120 um switch. The sizing's pick now has the same current, Ro, bias and length, with 2.0 um fingers, Rf of six units and a 132 um switch, which its tie-break prefers for a larger nodal 2.4 GHz gain. The built core meets every constraint of the sizing, which `make sizing` prints beside the pick.

The 2.4 GHz coil of 5.5 nH, centred on the schematic with estimated loads, left S11 at -12.8 dB at fast_cold on the extracted layout. Swept on the extraction, 4.6 to 4.8 nH gave -16 dB or better at every corner and 0.25 dB more gain, so the benches use 4.7 nH. The nodal solution gives 5.0 nH for the built core.
