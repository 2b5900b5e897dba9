# Extracted capacitance on GATE and RFOUT

The schematic carried estimated wire loads of 20 fF on GATE and 25 fF on RFOUT. The drawn lna, extracted by `signoff extract signoff/lna_drawn.toml lna` (Magic, capacitance only), gives much more on both nodes.

| Net | Schematic estimate | Extracted, to VSS | Extracted, to other signal nets |
| --- | --- | --- | --- |
| GATE | 20 fF | 81 fF | 132 fF to FB, 786 fF to RFIN, 15 fF to RFOUT |
| RFOUT | 25 fF | 137 fF | 15 fF to GATE, 3 fF to FB |

Most of RFOUT's share comes from M1 itself. The generator's met1 strips over the 101 source and drain diffusions sit 0.25 um apart over 6.4 um, and the drain and source met2 bands lie over them. Narrowing the bands moved RFOUT to VSS by only 4 fF.

The coupling from GATE to RFIN and to FB is not wiring. Magic counts the met4 top plate over the met3 bottom plate of each MIM as overlap capacitance (about 84 aF/um2) beside the capacitor device, so Cblock reads about 4 % high, Cfb about 4 % high and Cgs' gains about 12 fF. We left it in, because it is what the extracted netlist simulates, and it is small next to each capacitor.

## What failed

With the sizing's Cgs' of 0.69 pF (18.4 um MIM) the extracted lna missed the match: S11 at 1 GHz was -13.3 dB at tt and -11.9 dB at fast_cold, and the gain fell from 17.97 to 17.07 dB at tt. The extra gate capacitance is only about 60 fF, but the extra load on RFOUT lowers the drain pole, and the lagging drain changes the susceptance that the feedback path adds at the gate.

## Fix

We re-centred the match with Cgs' alone, the coil held at 14 nH. The sweep below changed only the size of the Cgs' device in the netlist extracted with the 18.4 um MIM, one ac run per value and corner:

| Cgs' side | tt gain, S11 | slow_hot S11 | slow_cold S11 | fast_cold gain, S11 |
| --- | --- | --- | --- | --- |
| 18.4 um | 17.07 dB, -13.3 dB | -14.1 dB | -13.7 dB | 17.20 dB, -11.9 dB |
| 14 um | 17.43 dB, -17.0 dB | -21.7 dB | -20.4 dB | 17.49 dB, -13.7 dB |
| 12 um | 17.52 dB, -17.8 dB | -23.1 dB | -21.9 dB | 17.57 dB, -14.2 dB |
| 11 um | not run | -22.2 dB | -21.4 dB | 17.61 dB, -14.3 dB |

fast_cold sets the choice. Cgs' is now a 12 um MIM (about 0.3 pF) in spice/lna_core.spice and layout/lna_core.py. Redrawn and extracted again, the ac bench gives 17.53 dB and -17.9 dB at tt and 17.58 dB and -14.2 dB at fast_cold. The sizing script still prints its 0.69 pF, which holds for the schematic with estimated wire loads only.

## Gate resistance

The generator contacts each gate finger of M1 at one end at this pitch (0.48 um), alternately at the top and the bottom, and the layout joins the top pads and the bottom pads with met1 bars. Both ends of the row are strapped, but each finger is fed from one end. With poly at about 48 ohm per square, one 6.4 um finger fed from one end is about 48 * (6.4 / 0.15) / 3 = 680 ohm, and 100 fingers in parallel give about 7 ohm, plus contacts. Contacting both ends of every finger would need a pitch of at least 0.54 um to keep the poly pads 0.21 um apart, so we kept the generator's pitch. The capacitance-only extraction does not carry this resistance. Our estimate, not simulated, is about 0.2 dB of noise figure and 0.3 dB of gain at 1 GHz.
