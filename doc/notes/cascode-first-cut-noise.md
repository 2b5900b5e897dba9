# Cascode core: M1's noise at the first cut's density

The first cut of the cascode core kept M1 at L = 0.2 um and moved it to 100 fingers of 4.2 um at 2.0 mA (about 4.8 uA/um), with a 140 um cascode MC at L = 0.15 um, Ro and Rf as before, and the bias mirror MI cut from eight fingers to six.

## What failed

On the leaf schematics the 1 GHz noise figure was 3.51 dB at tt and 4.54 dB at slow_hot, worse than the core without a cascode (3.39 and 4.45 dB extracted). The 2.4 GHz noise figure was 4.94 dB at slow_hot, against the project's 5.0 dB row, and S11 at 2.4 GHz was -9.5 dB there with the 4.7 nH coil. benches/noise_split.sp at slow_hot gave M1 1.11 of the source's own noise, the coil 0.29, Rf 0.22, Ro 0.09, the band switch 0.08 and MC 0.03.

## Cause

A .noise run of one 4 um finger at Vds = 0.3 V and 1 GHz gives the drain noise over 4kT*gm as 1.97 at ss, 105 C and 4.8 uA/um at L = 0.2 um, and 1.71 at L = 0.15 um. gm/ID there is 14.2 per volt. At a fixed match the gate sees roughly the same source resistance whatever the core, so M1's share goes as that factor over gm, and the 2.0 mA core had less gm than the 2.6 mA core it replaced.

## Fix

M1 moved to L = 0.15 um in 100 fingers of 5 um (about 4 uA/um, same current). The gate capacitance that the width adds is what the 2.4 GHz match leaves room for once the cascode has cut M1's Miller capacitance. At slow_hot the 1 GHz noise figure fell to 4.05 dB on the leaf schematics (M1 0.83), with Cgs' re-centred to a 20 um MIM and the 2.4 GHz coil to 5.5 nH. We also tried, at slow_hot on the leaf schematics:

| change from the first cut | 1 GHz NF | 2.4 GHz NF | 2.4 GHz S11 |
| --- | --- | --- | --- |
| first cut (4.2 um, L = 0.2 um, 2.0 mA) | 4.54 dB | 4.94 dB | -9.5 dB |
| band switch 240 um | 4.39 dB | 5.17 dB | -10.1 dB |
| MI 8 (2.6 mA), Ro six units, second string four units | 4.18 dB | 4.44 dB | -10.5 dB |
| 5.5 um at L = 0.15 um, 2.0 mA | 3.96 dB | 4.90 dB | -14.1 dB |
| 5.0 um at L = 0.15 um, 2.0 mA (built) | 4.05 dB | 4.76 dB | -12.0 dB |

gm*Rf on the 5 um core read 49.7, 51.2, 50.9 and 47.9 at tt, slow_hot, slow_cold and fast_cold with Rf of strings of 5, 5, 5 and 8 units, so the shorter M1 still tracks the L = 1 um MB1. That core did not last: once the pad's and gate's wiring were counted, its 2.4 GHz band failed (doc/notes/cascode-2g4-wiring.md).
