# The sizing's first pick for the second band

sizing/size.py picks the least core current whose worst-corner 2.4 GHz gain clears 15 dB with a margin. Its first pick, with a margin of 0.75 dB in its nodal solution, was M1 of 100 fingers of 2.6 um at 1.5 mA, Ro of five l = 16 um units in parallel (393 ohm), Rf of two units in series (2.1 kohm) and Cgs' of 0.93 pF, with the bias on the core's 0.15 um finger.

## What failed

The whole lna on its leaf schematics, with today's long MB1, the estimated extracted loads (RFOUT 90 fF) and the 5.9 nH coil, gave 15.16 dB at 2.4 GHz at slow_hot where the sizing predicted 15.75 dB, and 14.67 dB with 137 fF on RFOUT. The 1 GHz noise figure at slow_hot was 4.33 dB where the sizing predicted 3.49 dB.

## Cause

The nodal solution has M1 as gm, Cgs, Cgd and Cdb with a channel-noise factor of 0.8. At this inversion level and length the kit's M1 has more channel noise than that and some flicker noise at 1 GHz (a tenth of M1's share at slow_hot), and its drain node loses more at 2.4 GHz than the sum of the fitted capacitances. The gap at slow_hot was 0.6 dB of gain and 0.8 dB of noise figure.

The bias option was wrong too. The sizing's model of the constant-gm bias, a ratio of gm/ID sweeps of M1 and MB1, read gm*Rf 54.4 at fast_cold with the long MB1, while the transistors gave 52.3. The short MB1 that it chose instead has 2.6 um2 of area, ten times under the matching rule of the bias.

## Fix

The selection margin now carries the measured gap, RFOUT wiring above its target and an allowance for mismatch and the switch. The bias keeps its long MB1, and the short one is refused by the matching rule. The circuit was then set by runs of the whole lna on transistors: M1 of 100 fingers of 2.6 um at L = 0.2 um and 2.6 mA, Ro of five units, Rf of twelve, Cgs' of 0.9 pF, a 120 um switch and a 5.5 nH coil (see core-supply-tracking-short-channel.md for the length).
