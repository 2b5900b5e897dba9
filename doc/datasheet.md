# heirloom-lna datasheet

heirloom-lna is a cascoded common-source low-noise amplifier with resistive shunt feedback, for the receiver of an IoT radio on SKY130. One die serves two bands. With BAND low a 50 ohm source drives the RF pad through an off-chip 14 nH coil (Q of 8), which with Cblock and the on-chip shunt Cgs' steps the core's input resistance down to 50 ohm at 1 GHz. With BAND high a switch takes Cgs' off the gate, a second feedback string joins Rf, and a 5.4 nH coil matches the same die at 2.4 GHz. The drain drives the mixer, 150 fF. The core is biased by a beta-multiplier constant-gm reference and a replica loop, so gm*Rf and gm*Ro are resistor ratios, and the gain and input match hold from 1.62 to 1.98 V and -40 to 105 C with no trim. The cascode makes the chip two-port unconditionally stable from 100 MHz to 20 GHz in both bands. It draws 3.3 mA at 1.8 V and occupies 0.047 mm2.

Every figure here comes from a simulation. Each one names its run and whether it was simulated on the extracted layout, on the leaf schematics, or with the real-number model. Unless a row says otherwise, the run is `signoff run signoff/lna.toml`, the run that CI makes, at the four corners of the specification:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_hot | ss | 1.62 V | 105 C | high |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |

## Design

- **Core (lna_core).** M1 is 375/0.15 um, 100 fingers of 3.75 um, at 2.6 mA, with its drain on node X. The cascode MC, 70/0.15 um in 20 fingers, carries X to RFOUT with its gate on VCAS, so M1 sits at 0.23 to 0.31 V of Vds over the corners and its Cgd sees a Miller factor near 2 instead of the whole stage gain. Ro is six res_high_po units in parallel (176 ohm), so the drop D across it is 0.46 V at tt. Rf is two strings of two and three units (1.27 kohm) behind Cfb, a 3 pF MIM. With BAND high a 40 um pfet puts a second string of four units (4.2 kohm) beside Rf, which gives the gate the real part that the 2.4 GHz match needs once Cgd no longer does. Cgs' is a 0.92 pF MIM from the gate to the band switch, a 140 um nfet to VSS that a two-device inverter turns on while BAND is low.
- **Gate bias (lna_gate_bias).** Cblock is an 18.9 pF MIM with its bottom plate on RFIN. Rbig, 20 kohm of res_high_po, feeds VBIAS to the gate.
- **Replica (lna_replica).** MR is ten of M1's fingers under MRC, two of MC's fingers on the same VCAS, so MR and M1 share their Vds whatever D is. An nfet-pair OTA (12/1 um) compares the replica drain, loaded by two resistor units, with a reference string of four units that carries IREF. Through a pfet stage and the diode MD, the OTA sets VBIAS so that the core carries exactly 20 times IREF. EN low clamps VBIAS to ground.
- **Bias (lna_bias).** A cascoded beta multiplier (MB1 60/1 um, K = 8) sets IREF (1.6 times its current) and the OTA tail from RB, one resistor unit. It has a start-up kick and enable switches. A 20 uA pfet mirror feeds a short nfet diode on a 15 kohm drop, which gives VCAS (1.12 to 1.26 V over the corners), decoupled by a 5 pF MIM and pulled to VSS with EN low.

Rf, Ro, the second string, RB, the replica load and the reference are all made of the same res_high_po unit, w = 2.85 um and l = 8 um (1.05 kohm at tt). Because the bias sets gm to a multiple of 1/RB, the model bench's block runs give gm*Rf of 48.4 to 52.8 over the four corners. The sizing follows S. Bourdel et al., "A gm/ID Design Methodology for 28 nm FD-SOI CMOS Resistive Feedback LNAs", IEEE ICECS 2021, sections II to IV, extended by node X, and `make sizing` picks exactly this core (README, Sizing).

## Interface

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF pad side of Cblock. The coil and the source are off chip. |
| RFOUT | output | Cascode drain at VDD - D (D is 0.46 V at tt, 0.38 to 0.55 V over the corners). Drives the mixer, 150 fF. |
| EN | input | 1.8 V CMOS. High enables. Low removes all bias current and grounds VBIAS and VCAS. |
| BAND | input | 1.8 V CMOS. Low selects the 1 GHz band (Cgs' in), high the 2.4 GHz band (Cgs' out, second Rf string in). |
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | Substrate tie |

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Load | 150 fF (cap_mim_m3_1, 8.5 x 8.5 um) |
| EN and BAND drive | through 1 kohm each in every bench, 1 ns edges where they switch |

Each band needs its own off-chip series coil, and BAND must select the band that the coil is built for. The switch's on resistance is 1/gds of the switch with BAND low, and its off capacitance is its drain junction, overlap and intrinsic gate-drain capacitance with BAND high, both from the model bench's block runs on the leaf schematics (figures model.r_switch_ohm and model.c_switch_off_ff, and the second string's pfet its parameter R_SWITCH_FB).

| Band | BAND | Coil | Coil loss | Switch | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|---|---|
| 1 GHz | low | 14 nH, Q of 8 at 1 GHz | 11 ohm in series | on, in series with Cgs' (ohm) | 4.5 | 7.0 | 4.4 | 2.0 |
| 2.4 GHz | high | 5.4 nH, Q of 8 at 2.4 GHz | 10.18 ohm in series | off, in series with Cgs' (fF) | 96 | 111 | 102 | 86 |
| 2.4 GHz | high | | | second string's pfet on (ohm) | 142 | 306 | 290 | 83 |

## Electrical characteristics, 1 GHz band

BAND is low and the coil is 14 nH. Min, Typ and Max are taken over the four corners, and Typ is tt. The mismatch column is 20 fixed-seed samples at tt from the same run. Gain is Vout over half the source EMF, so it includes the match.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz (ac) | 15 min | 17.85 | 18.80 | 19.39 | 18.80 | 19.39 | 18.96 | 17.85 | 18.46 to 18.97 | dB | extracted |
| Gain spread over corners and mismatch (goal gain_spread_db) | 2.0 max | | 1.54 | | | | | | | dB | extracted |
| Gain at 100 MHz (ac) |  | 16.13 | 17.29 | 18.17 | 17.29 | 18.17 | 17.64 | 16.13 |  | dB | extracted |
| Transient gain of a -40 dBm tone (function) | 15 min | 17.84 | 18.80 | 19.39 | 18.80 | 19.39 | 18.95 | 17.84 |  | dB | extracted |
| S11 at 1 GHz (ac) | -10 max | -27.49 | -25.50 | -19.80 | -25.50 | -20.55 | -19.80 | -27.49 |  | dB | extracted |
| Least Re(Z) into the pad, 10 MHz to 20 GHz (ac) | 0 min | 1.07 | 1.77 | 2.36 | 1.77 | 2.36 | 1.83 | 1.07 |  | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac) | 0 min | 6.37 | 8.94 | 12.49 | 8.94 | 6.37 | 6.72 | 12.49 |  | ohm | extracted |
| Noise figure at 1 GHz, 290 K source (noise) | 5.0 max | 2.59 | 3.32 | 4.28 | 3.32 | 4.28 | 2.95 | 2.59 |  | dB | extracted |
| IIP3, two tones at -30 dBm (twotone, stretch) | -12 min | -5.75 | -4.02 | -3.46 | -4.02 | -4.26 | -5.75 | -3.46 | | dBm | extracted |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.079 | 0.085 | 0.113 | 0.085 | 0.099 | 0.113 | 0.079 | | dB | model against extracted |
| Model IIP3 parameter, from two tones at 960 and 1040 MHz (model) |  | -5.05 | -3.51 | -3.05 | -3.51 | -3.86 | -5.05 | -3.05 | | dBm | schematic |
| Model P1dB, input (`make linearity`) | | -14.70 | -13.15 | -12.71 | -13.15 | -13.52 | -14.70 | -12.71 | | dBm | model |

The specification asks for IIP3 at tt only. The other corners' transistor IIP3 comes from `signoff sim signoff/lna.toml twotone --corner CORNER`, run once for this edition. The gain at 100 MHz is printed by the ac bench and limited by no row.

## Electrical characteristics, 2.4 GHz band

BAND is high and the coil is 5.4 nH. The rows carry the specification's 1 GHz limits over to the second band. They are the project's own rows in signoff/lna.toml, judged in the same run.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz (ac_2g4) | 15 min | 16.32 | 17.41 | 18.01 | 17.41 | 18.01 | 17.61 | 16.32 | 17.01 to 17.60 | dB | extracted |
| Gain spread over corners and mismatch (goal gain_spread_2g4_db) | 2.0 max | | 1.69 | | | | | | | dB | extracted |
| S11 at 2.4 GHz (ac_2g4) | -10 max | -14.20 | -14.20 | -12.17 | -14.20 | -12.17 | -12.58 | -14.15 |  | dB | extracted |
| Least Re(Z) into the pad, 10 MHz to 20 GHz (ac_2g4) | 0 min | 0.95 | 1.05 | 1.05 | 1.05 | 0.96 | 0.95 | 1.04 |  | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac_2g4) | 0 min | 6.33 | 8.86 | 12.37 | 8.86 | 6.33 | 6.68 | 12.37 |  | ohm | extracted |
| Noise figure at 2.4 GHz, 290 K source (noise_2g4) | 5.0 max | 3.22 | 3.95 | 4.82 | 3.95 | 4.82 | 3.44 | 3.22 |  | dB | extracted |
| IIP3, two tones at -30 dBm (twotone_2g4, stretch) | -12 min | -7.04 | -4.78 | -3.66 | -4.78 | -5.58 | -7.04 | -3.66 | | dBm | extracted |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.073 | 0.147 | 0.182 | 0.147 | 0.182 | 0.135 | 0.073 | | dB | model against extracted |
| Model IIP3 parameter, from two tones at 2320 and 2480 MHz (model) |  | -5.87 | -3.88 | -3.02 | -3.88 | -4.92 | -5.87 | -3.02 | | dBm | schematic |
| Model P1dB, input (`make linearity`) | | -15.52 | -13.54 | -12.67 | -13.54 | -14.58 | -15.52 | -12.67 | | dBm | model |

The 2.4 GHz IIP3 row is a stretch row at tt, like the 1 GHz one. The other corners come from `signoff sim signoff/lna.toml twotone_2g4 --corner CORNER`, run once for this edition.

## Band change

BAND may change while the amplifier runs. Each edge turns the switch and injects its channel charge into the gate, so RFOUT steps and then recovers through Rbig.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| RFOUT within 10 mV after each BAND edge (band) | 20 max | 2.2 | 2.8 | 3.5 | 2.8 | 3.5 | 2.9 | 2.2 | ns | extracted |
| Largest RFOUT step, BAND rising (band) |  | 11.2 | 20.6 | 34.6 | 20.6 | 11.2 | 14.2 | 34.6 | mV | extracted |
| Largest RFOUT step, BAND falling (band) |  | 13.7 | 22.2 | 24.6 | 22.2 | 16.5 | 13.7 | 24.6 | mV | extracted |
| Switch gate time constant, worse edge (model) |  | 2.08 | 2.19 | 2.91 | 2.19 | 2.68 | 2.91 | 2.08 | ns | schematic |

The band bench prints its settling figure in microseconds, because its row is in microseconds. The band bench and the band-change curve drive the 14 nH coil in both bands. The time constant is measured from the start of each BAND edge to 1 - 1/e of the switch gate's swing, and the model moves its gain from one band's to the other's with it.

## Both bands: supply, bias and stability

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Supply current, enabled (supply) | 4 max at tt | 2.44 | 3.33 | 3.48 | 3.33 | 3.32 | 2.44 | 3.48 |  | mA | extracted |
| Supply current, hot crossings with low passives (supply, `make crossings`) | | 4.65 | | 4.72 | | | | | | mA | extracted |
| Supply current, EN low (supply) |  | 0.003 | 0.007 | 0.023 | 0.007 | 0.023 | 0.010 | 0.003 |  | uA | extracted |
| Output settled within 10 mV, from the ramp start (supply) | 20 max | 11.03 | 11.98 | 13.47 | 11.98 | 13.47 | 12.85 | 11.03 |  | us | extracted |
| Bias start, worse of ramp and EN restart (supply) | 20 max | 7.75 | 7.75 | 8.53 | 7.75 | 8.04 | 8.53 | 7.77 |  | us | extracted |
| VCAS within 10 mV, worse of ramp and EN restart (supply) |  | 7.22 | 8.05 | 9.10 | 8.05 | 8.90 | 9.10 | 7.22 |  | us | extracted |
| Least mu, pad to RFOUT, 100 MHz to 20 GHz, BAND low (stability) | 1.0 min | 1.48 | 1.57 | 1.62 | 1.57 | 1.59 | 1.62 | 1.48 |  |  | extracted |
| Least mu, pad to RFOUT, 100 MHz to 20 GHz, BAND high (stability) | 1.0 min | 1.33 | 1.46 | 1.55 | 1.46 | 1.53 | 1.55 | 1.33 |  |  | extracted |
| S12 at 1 GHz, BAND low (stability, stretch) | -24 max | -27.9 | -26.8 | -25.8 | -26.8 | -27.9 | -27.5 | -25.8 |  | dB | extracted |
| S12 at 2.4 GHz, BAND high (stability, stretch) | -24 max | -26.8 | -25.7 | -24.7 | -25.7 | -26.8 | -26.4 | -24.7 |  | dB | extracted |
| Least Re(Z) into the pad, mixer as 1 to 10 nH in series with 50 fF to 1 pF, BAND low (mixer_loads) | 0 min | 1.07 | 1.77 | 2.36 | 1.77 | 2.36 | 1.83 | 1.07 |  | ohm | extracted |
| The same, BAND high (mixer_loads) | 0 min | 0.92 | 1.03 | 1.05 | 1.03 | 0.93 | 0.92 | 1.05 |  | ohm | extracted |
| Replica loop phase margin (loop) | 60 min | 81.7 | 82.4 | 83.3 | 82.4 | 83.3 | 82.2 | 81.7 |  | deg | schematic |
| gm*Rf (model) | 45 to 55 | 48.4 | 51.0 | 52.8 | 51.0 | 52.8 | 50.2 | 48.4 | |  | schematic |
| OTA headroom, least Vds - Vdsat (replica_op) | 50 min | 152 | 387 | 387 | 387 | 152 | 185 | 322 |  | mV | schematic |
| M1 Vds - Vdsat (replica_op) | 50 min | 166 | 192 | 202 | 192 | 202 | 166 | 194 |  | mV | schematic |
| MC Vds - Vdsat (replica_op) | 50 min | 581 | 926 | 1231 | 926 | 581 | 908 | 1231 |  | mV | schematic |
| M1 Vds, set by VCAS (replica_op) |  | 0.231 | 0.275 | 0.306 | 0.275 | 0.306 | 0.231 | 0.258 |  | V | schematic |
| VCAS (replica_op) |  | 1.121 | 1.185 | 1.262 | 1.185 | 1.262 | 1.169 | 1.121 |  | V | schematic |
| Drop D across Ro (replica_op) |  | 0.378 | 0.465 | 0.551 | 0.465 | 0.551 | 0.378 | 0.400 |  | V | schematic |
| OTA tail against its design value (replica_op) | 90 min | 99.5 | 103.6 | 107.5 | 103.6 | 99.5 | 103.6 | 107.5 |  | % | schematic |
| Reference node less replica drain (replica_op) | -10 to 10 | -0.55 | 0.36 | 0.65 | 0.36 | 0.65 | -0.55 | 0.02 |  | mV | schematic |
| Core current sigma over mean (replica_op) | 4 max | | | | | | | | 2.5 | % | schematic |
| Core current change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.80 | 0.80 | 1.69 | 0.80 | 1.00 | 1.69 | 1.23 |  | % | schematic |
| gm*Rf change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.62 | 0.62 | 1.36 | 0.62 | 0.83 | 1.36 | 1.05 |  | % | schematic |
| IREF with EN low (bias_op) | 1 max | 0.0006 | 0.0012 | 0.0016 | 0.0012 | 0.0016 | 0.0006 | 0.0009 |  | uA | schematic |
| Output noise share of one Rf unit (poly_noise) | 0.001 min | 0.0249 | 0.0296 | 0.0350 | 0.0296 | 0.0249 | 0.0270 | 0.0350 |  |  | schematic |
| Drawn area (lna_drawn) | | | 46,910 | | | | | | | um2 | layout |

The specification limits the supply current at tt alone, and the other corners' supply currents come from the same supply runs. The Max column of the supply current covers the four corners. At the three hot crossings with low passives the supply current reads 4.65 to 4.72 mA (ff_hot_lowv_plow 4.65, ss_hot_lowv_plow 4.68, ss_hot_highv_plow 4.72 mA; doc/crossings.md, `make crossings`), where the bias's current rises with the low resistors, against the design's target of under 4 mA, which is not met (signoff/pending). "Schematic" means the four leaf schematics joined with estimated wire loads (benches/lna_joined.spice), which the decks that probe devices or break the replica loop need. The supply current with EN low is printed by the supply bench and limited by no row.

Over 300 mismatch samples at tt (doc/mismatch.md, `make mismatch`) the extracted gain spans 18.40 to 19.19 dB at 1 GHz and 16.93 to 17.86 dB at 2.4 GHz, and the core current's sigma over mean is 3.2 % on the leaf schematics. The reference node sits -12.9 to 16.3 mV from the replica drain over those samples, past the 10 mV of the replica_tracking row, which is judged without mismatch. Because the cascodes hold MR and M1 at one Vds, that offset moves D and not the core current. The rows at every corner also hold at the seven crossings of process, supply, temperature and passives in both bands (doc/crossings.md), apart from the supply current at the hot crossings above.

### Where the noise comes from

`signoff sim signoff/lna.toml noise_split --corner CORNER` (benches/noise_split.sp, on the leaf schematics with estimated wire loads, BAND low, 1 GHz) splits the added noise by part, as a share of the 290 K source's own:

| Part | tt | slow_hot |
|---|---|---|
| M1 (its flicker part) | 0.50 (0.045) | 0.78 (0.047) |
| Coil loss | 0.23 | 0.29 |
| Rf | 0.23 | 0.26 |
| Ro | 0.05 | 0.08 |
| Band switch, on | 0.03 | 0.08 |
| Cascode MC | 0.02 | 0.03 |
| Rbig | 0.01 | 0.01 |
| The rest | 0.00 | 0.00 |
| Noise figure | 3.17 dB | 4.01 dB |

M1's channel noise in the kit is about twice 4kT*gm at this density, and at slow_hot the circuit runs at 105 C against a 290 K source. The extracted lna reads 0.15 to 0.27 dB higher (table above), mostly from the pad's and gate's wiring.

## Curves

The curves come from `make curves`, which runs the decks in benches/curves/ on the extracted lna with `signoff sim build/curves/curves.toml BENCH --corner CORNER --samples 0`. That configuration adds tt-process points in temperature and supply to the four corners. benches/curves/plot.py draws them and writes the figures quoted below into build/curves/summary.txt.

![Gain and S11 against frequency at the four corners, 1 GHz band](curve_gain_s11.png)

With BAND low the gain peaks at 18.0 to 19.7 dB between 825 and 874 MHz and is 0.1 to 0.3 dB below its peak at 1 GHz. The 1 dB band runs from 280 to 310 MHz up to 1.12 to 1.19 GHz. The S11 minimum lies between 958 and 980 MHz at every corner, and S11 is -19.8 dB or better at 1 GHz.

![Gain and S11 against frequency at the four corners, 2.4 GHz band](curve_gain_s11_2g4.png)

With BAND high and the 5.4 nH coil the gain peaks at 16.9 to 18.8 dB between 1.79 and 1.85 GHz, and 2.4 GHz lies inside the 1 dB band, whose upper edge is at 2.46 to 2.57 GHz. At 2.4 GHz the gain is 16.3 to 18.0 dB over the four corners. The S11 minimum lies between 2.10 and 2.18 GHz (-15.0 to -30.2 dB), below the band, and S11 at 2.4 GHz is -12.2 dB or better. The sizing's nodal solution, which centres the coil, puts the match at 2.4 GHz with -14.4 dB at worst, and the extracted lna moves it about 250 MHz lower.

![Noise figure against frequency at the four corners, 1 GHz band](curve_nf.png)

The 1 GHz noise figure is lowest between 826 and 906 MHz, where the coil and Cgs' match the source, and it rises away from the match. slow_hot is the worst corner (4.28 dB at 1 GHz), where M1's channel noise is highest and the circuit is at 105 C.

![Noise figure against frequency at the four corners, 2.4 GHz band](curve_nf_2g4.png)

The 2.4 GHz noise figure is lowest near 1.8 GHz and 0.4 to 0.6 dB above that at 2.4 GHz. slow_hot is again the worst corner, with 4.82 dB at 2.4 GHz against 3.22 to 3.95 dB at the others.

![Gain at 1 GHz against temperature and against supply, tt process](curve_gain_temp_supply.png)

From -40 to 105 C at 1.8 V the 1 GHz gain moves from 18.56 to 19.06 dB, and from 1.62 to 1.98 V at 27 C from 18.73 to 18.87 dB. The same sweeps were not run in the 2.4 GHz band.

![Start-up from a 10 us supply ramp and restart after EN is low for 5 us](curve_startup.png)

After the supply ramp RFOUT is within 10 mV in 11.0 to 13.5 us. After EN rises with VDD steady, the bias current is within 1 % in 0.6 to 1.5 us and RFOUT within 10 mV in 3.5 to 7.1 us. The slow part is the gate node, where Cfb multiplied by 1 + gm*RL and Cblock charge through Rbig.

![RFOUT around each BAND edge with the amplifier running, 10 mV window shaded](curve_band_change.png)

Each BAND edge swings RFOUT by 11 to 35 mV, and RFOUT is back within 10 mV 1.6 to 3.5 ns after the edge at every corner (interpolated between samples). RFOUT's operating point is the same in both bands, so it is the reference for both edges.

![Model against the extracted transistors over frequency in both bands](curve_model.png)

The model's node solution follows the extracted lna within 0.22 dB from 0.5 to 3 GHz at every corner in both bands. At the band frequencies it is within 0.11 dB at 1 GHz and 0.18 dB at 2.4 GHz. The curve solves the model at each frequency with each corner's parameters from the model bench, against the gain sweeps above.

## Real-number model

model/lna.sv is a SystemVerilog real-number model of both bands for system simulation. It takes the available source voltage (half the EMF), EN and BAND, and gives RFOUT about its operating point.

| Port | Type | Description |
|---|---|---|
| rf_in | input real | Available source voltage, half the EMF of the 50 ohm source, V |
| en | input logic | Enable. Any value other than 0 or 1 makes rf_out NaN. |
| band | input logic | Low for the 1 GHz band, high for the 2.4 GHz band. Any value other than 0 or 1 makes rf_out NaN. |
| rf_out | output real | RFOUT about its operating point, V. 0.0 while EN is low. |

At time zero the model solves the node equations of both bands in complex numbers, each at its own frequency with its own coil. M1's gm drives its drain X, where M1's drain junction and MC's source side load it. MC's gm, gmbs and gds carry X to RFOUT, M1's Cgd (overlap included) bridges the gate and X, and MC's Cgd loads RFOUT against VCAS, an AC ground. Rf with Cfb and the extracted couplings form the feedback branch, with the second string through its pfet switch in parallel while BAND is high. Ro, the drain junction, wiring and load sit on RFOUT, Cgs, Rbig and the wiring on the gate, the source, coil and Cblock in front, and Cgs' in series with the band switch and its node's wiring. The switch is its on resistance with BAND low and its off capacitance with BAND high. model/lna_tb.sv checks the low-frequency solution against the feedback amplifier with the cascode's equivalent source, and that it reduces to the single device of eqs. 2 and 7 of the paper when MC's gm is made very large. In time, the model applies the band's gain magnitude to the input plus a seeded noise term sized from the band's noise figure, through a cubic term set by the band's IIP3 that saturates past its turning point, and multiplies by 1 - exp(-t/tau) after EN rises. A BAND edge moves the gain to the other band's with the switch's time constant, and the cubic and the noise follow the new band at once. The phase is reported (phase_deg) but not applied.

The model bench (`signoff sim signoff/lna.toml model`, one of CI's benches) makes the parameters at each corner from block runs of the leaf schematics (M1's and MC's operating points, the second string's pfet, the switch with BAND low and with BAND high, the resistor units, two MIM fixtures, two-tone runs in both bands, an EN transient and a BAND transient), the extracted lna's capacitors read pair by pair, and .noise in both bands on the extracted lna. It then runs the model in Icarus with a 1 GHz tone, raises BAND with the model running, and runs a 2.4 GHz tone, against the ac and ac_2g4 decks on the extracted lna.

| Figure | tt | slow_hot | slow_cold | fast_cold | Unit |
|---|---|---|---|---|---|
| Model gain at 1 GHz | 18.89 | 19.49 | 19.07 | 17.92 | dB |
| Transistor gain at 1 GHz, extracted | 18.80 | 19.39 | 18.96 | 17.85 | dB |
| Model gain at 2.4 GHz | 17.26 | 17.83 | 17.47 | 16.25 | dB |
| Transistor gain at 2.4 GHz, extracted | 17.41 | 18.01 | 17.61 | 16.32 | dB |
| Model S11 at 1 GHz | -24.1 | -19.9 | -19.2 | -26.5 | dB |
| Transistor S11 at 1 GHz, extracted | -25.5 | -20.6 | -19.8 | -27.5 | dB |
| Model S11 at 2.4 GHz | -13.1 | -12.0 | -12.3 | -13.0 | dB |
| Transistor S11 at 2.4 GHz, extracted | -14.2 | -12.2 | -12.6 | -14.1 | dB |
| Model input resistance at the gate, Rp, 1 GHz | 197 | 218 | 218 | 182 | ohm |
| Model input resistance at the gate, Rp, 2.4 GHz | 196 | 249 | 237 | 164 | ohm |
| gm of M1 | 40.3 | 35.4 | 36.0 | 45.8 | mS |
| gm of MC | 22.7 | 19.0 | 20.9 | 29.3 | mS |
| Rf | 1265 | 1493 | 1397 | 1058 | ohm |
| Second string with its pfet on | 4360 | 5284 | 4946 | 3611 | ohm |
| Node X to ground, extracted wiring | 45.8 | 45.8 | 45.8 | 45.8 | fF |
| Band switch on resistance | 4.5 | 7.0 | 4.4 | 2.0 | ohm |
| Band switch off capacitance | 96.3 | 111.1 | 101.7 | 85.5 | fF |
| Enable time constant | 0.72 | 1.30 | 1.06 | 0.46 | us |
| Band time constant | 2.19 | 2.68 | 2.91 | 2.08 | ns |

The model's S11 differs from the transistors' by up to 2 dB, because S11 near its minimum moves far with a small change of the input impedance, while the gain agrees within 0.18 dB. The model's Rp at 2.4 GHz spreads from 164 to 249 ohm over the corners, which is what keeps the 2.4 GHz S11 at slow_hot and slow_cold near -12 dB. The model's cubic term comes from the joined leaf schematics, and at tt its IIP3 is -3.51 dBm at 1 GHz and -3.88 dBm at 2.4 GHz against -4.02 and -4.78 dBm for the extracted lna's two-tone runs (doc/linearity.md).

![Model gain and IIP3 against input power at each corner in both bands, with the transistors' two-tone IIP3 at tt](curve_linearity.png)

## Layout

![The drawn lna](lna_layout.png)

The drawn lna is 449 x 104 um (46,910 um2), DRC-clean in the kit's KLayout deck and Magic's rules, with LVS matched, for lna and for each block on its own (`signoff run signoff/lna_drawn.toml`). M1 is one row of 102 fingers of 3.75 um with dummies at the ends, and MC stands just above it, centred under the RFOUT risers. Node X is M1's drain band joined to MC's sources by one riser, and X's finger strips keep metal 1 only around their via bands, so X carries 43.5 fF to VSS, 5.7 fF to RFOUT and 7.9 fF to GATE in the extraction, and RFOUT 9.7 fF to VSS. The resistor units lie in two rows with dummies at both ends, the second string 10 um from the GATE column. The band switch and its inverter sit in the core under Cgs'. MR, MRC and MD continue M1's row in the replica block. The OTA pair and its mirror are each A B B A, and MB1 sits among the eight MB2 instances. The VCAS column (its pfet, diode, resistor drop, 5 pF MIM and clamp) is at the bias block's end, and VCAS runs on met4 from there through the replica to the core. The PNG comes from `make plots`.

`make layout` also writes the LEF abstract build/layout/lna.lef (layout/lef.py), which signoff's lef check judges in the same run. Magic's antenna check with the kit's rules (`make antenna`, record in doc/antenna.md) finds no violation. EN reaches its met4 run through met5 jumpers at both ends (doc/notes/layout-en-antenna.md). The README gives the pins and how the IP is placed.

## Not included and not run

- The ESD protection, the bond pad and its capacitance, the coils and the mixer are not part of the IP. The benches model each coil as an ideal inductor with its loss in series (14 nH with 11 ohm, 5.4 nH with 10.18 ohm), and the mixer as a 150 fF MIM.
- The extraction is capacitance only. M1's gate fingers are contacted at one end, which we estimate from the poly's sheet resistance at about 4 ohm of gate resistance and under 0.15 dB of noise figure and gain. That estimate was not simulated.
- The curves, the model bench and the linearity records were not run under mismatch. The model has no mismatch term.
- The transistors' two-tone IIP3 was run at tt in CI and at the other corners once in each band. P1dB on the transistors was not run, and the datasheet's P1dB comes from the model.
- The band bench and the band-change curve use the 14 nH coil for both bands. They were not run with the 5.4 nH coil.
- The temperature and supply sweeps of the gain and the start-up curves were run with BAND low only.
- The model does not carry M1's forward transcapacitance (doc/notes/model-cgd-sign.md).
- The stability factor mu was computed from 100 MHz to 20 GHz with 50 ohm ports, and the mixer was also simulated as nine series-inductive loads. Below 100 MHz mu was not computed; the DC block leaves the input nearly lossless there, and a source far from 50 ohm would be needed to reach it. Stability outside 10 MHz to 20 GHz was not simulated.
- No electromigration, IR drop, aging or substrate-noise analysis was run. Node X's 0.6 um met2 band and its single riser carry the core's 2.6 mA, and the resistance of X's strips on local interconnect is not in the capacitance-only extraction.
- The design's targets that are not met stand in signoff/pending with their best figures: the worst 1 GHz noise figure (4.28 against 4.1 dB), the supply current at tt (3.3 against 2.6 mA) and at the hot crossings (4.65 to 4.72 against 4 mA), S11 at 2.4 GHz (-12.2 against -14 dB) and the worst 2.4 GHz noise figure (4.82 against 4.1 dB).
