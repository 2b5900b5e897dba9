# heirloom-lna datasheet

heirloom-lna is a common-source low-noise amplifier with resistive shunt feedback, for the receiver of an IoT radio on SKY130. One die serves two bands. With BAND low a 50 ohm source drives the RF pad through an off-chip 14 nH coil (Q of 8), which with Cblock and the on-chip shunt Cgs' steps the core's input resistance down to 50 ohm at 1 GHz. With BAND high a switch takes Cgs' off the gate and a 4.7 nH coil matches the same die at 2.4 GHz. The drain drives the mixer, 150 fF. The core is biased by a beta-multiplier constant-gm reference and a replica loop, so gm*Rf and gm*Ro are resistor ratios, and the gain and input match hold from 1.62 to 1.98 V and -40 to 105 C with no trim. It draws 3.1 mA at 1.8 V and occupies 0.040 mm2.

Every figure here comes from a simulation. Each one names its run and whether it was simulated on the extracted layout, on the leaf schematics, or with the real-number model. Unless a row says otherwise, the run is `signoff run signoff/lna.toml`, the run that CI makes, at the four corners of the specification:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_hot | ss | 1.62 V | 105 C | high |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |

## Design

- **Core (lna_core).** M1 is 260/0.2 um, 100 fingers of 2.6 um, at 2.6 mA and an inversion coefficient near 4. Ro is five res_high_po units in parallel (211 ohm), so the drop D across it is 0.55 V at tt. Rf is three strings of four units (1.41 kohm) behind Cfb, a 3 pF MIM. Cgs' is a 0.9 pF MIM from the gate to the band switch, a 120 um nfet to VSS that a two-device inverter turns on while BAND is low.
- **Gate bias (lna_gate_bias).** Cblock is an 18.9 pF MIM with its bottom plate on RFIN. Rbig, 20 kohm of res_high_po, feeds VBIAS to the gate.
- **Replica (lna_replica).** MR is five of M1's fingers with a load of 20 times Ro. An nfet-pair OTA compares its drain with a reference resistor that carries IREF. Through a pfet stage and the diode MD, the OTA sets VBIAS so that the core carries exactly 20 times IREF at its own drain voltage. EN low clamps VBIAS to ground.
- **Bias (lna_bias).** A cascoded beta multiplier (MB1 60/1 um, K = 8) sets IREF (1.6 times its current) and the OTA tail from RB, one resistor unit. It has a start-up kick and enable switches.

Rf, Ro, RB, the replica load and the reference are all made of the same res_high_po unit, w = 2.85 um and l = 8 um (1.05 kohm at tt). Because the bias sets gm to a multiple of 1/RB, the model bench's block runs give gm*Rf of 47.3 to 50.9 over the four corners. The sizing follows S. Bourdel et al., "A gm/ID Design Methodology for 28 nm FD-SOI CMOS Resistive Feedback LNAs", IEEE ICECS 2021, sections II to IV. The input resistance is its eq. 2 and the core gain its eq. 7, both at low frequency.

## Interface

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF pad side of Cblock. The coil and the source are off chip. |
| RFOUT | output | Core drain at VDD - D (D is 0.55 V at tt, 0.45 to 0.65 V over the corners). Drives the mixer, 150 fF. |
| EN | input | 1.8 V CMOS. High enables. Low removes all bias current and grounds VBIAS. |
| BAND | input | 1.8 V CMOS. Low selects the 1 GHz band (Cgs' in), high the 2.4 GHz band (Cgs' out). |
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | Substrate tie |

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Load | 150 fF (cap_mim_m3_1, 8.5 x 8.5 um) |
| EN and BAND drive | through 1 kohm each in every bench, 1 ns edges where they switch |

Each band needs its own off-chip series coil, and BAND must select the band that the coil is built for. The switch's on resistance is 1/gds of the switch with BAND low, and its off capacitance is its drain junction, overlap and intrinsic gate-drain capacitance with BAND high, both from the model bench's block runs on the leaf schematics (figures model.r_switch_ohm and model.c_switch_off_ff).

| Band | BAND | Coil | Coil loss | Switch | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|---|---|
| 1 GHz | low | 14 nH, Q of 8 at 1 GHz | 11 ohm in series | on, in series with Cgs' (ohm) | 5.3 | 8.2 | 5.1 | 2.4 |
| 2.4 GHz | high | 4.7 nH, Q of 8 at 2.4 GHz | 8.86 ohm in series | off, in series with Cgs' (fF) | 83 | 95 | 87 | 73 |

## Electrical characteristics, 1 GHz band

BAND is low and the coil is 14 nH. Min, Typ and Max are taken over the four corners, and Typ is tt. The mismatch column is 20 fixed-seed samples at tt from the same run. Gain is Vout over half the source EMF, so it includes the match.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz (ac) | 15 min | 18.25 | 18.72 | 18.97 | 18.72 | 18.97 | 18.74 | 18.25 | 18.48 to 18.89 | dB | extracted |
| Gain spread over corners and mismatch (goal gain_spread_db) | 2.0 max | | 0.72 | | | | | | | dB | extracted |
| Gain at 100 MHz (ac) | | 16.74 | 17.53 | 18.30 | 17.53 | 18.30 | 17.89 | 16.74 | | dB | extracted |
| Transient gain of a -40 dBm tone (function) | 15 min | 18.25 | 18.72 | 18.97 | 18.72 | 18.97 | 18.74 | 18.25 | | dB | extracted |
| S11 at 1 GHz (ac) | -10 max | -24.46 | -23.63 | -19.37 | -23.63 | -19.99 | -19.37 | -24.46 | | dB | extracted |
| Least Re(Z) into the pad, 10 MHz to 20 GHz (ac) | 0 min | 1.36 | 2.17 | 2.83 | 2.17 | 2.83 | 2.21 | 1.36 | | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac) | 0 min | 3.16 | 4.23 | 5.81 | 4.23 | 3.16 | 3.29 | 5.81 | | ohm | extracted |
| Noise figure at 1 GHz, 290 K source (noise) | 5.0 max | 2.52 | 3.39 | 4.45 | 3.39 | 4.45 | 3.01 | 2.52 | | dB | extracted |
| IIP3, two tones at -30 dBm (twotone, stretch) | -12 min | -3.86 | -2.21 | -2.20 | -2.21 | -2.20 | -3.86 | -2.41 | | dBm | extracted |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.002 | 0.002 | 0.023 | 0.002 | 0.005 | 0.023 | 0.007 | | dB | model against extracted |
| Model IIP3 parameter, from two tones at 960 and 1040 MHz (model) | | -3.26 | -2.18 | -2.18 | -2.18 | -2.19 | -3.26 | -2.59 | | dBm | schematic |
| Model P1dB, input (`make linearity`) | | -12.90 | -11.83 | -11.83 | -11.83 | -11.84 | -12.90 | -12.24 | | dBm | model |

The specification asks for IIP3 at tt only. The other corners' transistor IIP3 comes from `signoff sim signoff/lna.toml twotone --corner CORNER`, run once for this edition. The gain at 100 MHz is printed by the ac bench and limited by no row.

## Electrical characteristics, 2.4 GHz band

BAND is high and the coil is 4.7 nH. The rows carry the specification's 1 GHz limits over to the second band. They are the project's own rows in signoff/lna.toml, judged in the same run.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz (ac_2g4) | 15 min | 16.00 | 16.25 | 16.25 | 16.25 | 16.08 | 16.00 | 16.18 | 16.01 to 16.43 | dB | extracted |
| Gain spread over corners and mismatch (goal gain_spread_2g4_db) | 2.0 max | | 0.43 | | | | | | | dB | extracted |
| S11 at 2.4 GHz (ac_2g4) | -10 max | -17.78 | -17.78 | -16.33 | -17.78 | -16.33 | -16.52 | -16.75 | | dB | extracted |
| Least Re(Z) into the pad, 10 MHz to 20 GHz (ac_2g4) | 0 min | 0.83 | 1.02 | 1.28 | 1.02 | 0.83 | 0.85 | 1.28 | | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac_2g4) | 0 min | 3.63 | 5.03 | 7.04 | 5.03 | 3.63 | 3.89 | 7.04 | | ohm | extracted |
| Noise figure at 2.4 GHz, 290 K source (noise_2g4) | 5.0 max | 2.44 | 3.25 | 4.12 | 3.25 | 4.12 | 2.78 | 2.44 | | dB | extracted |
| IIP3, two tones at -30 dBm (twotone_2g4, stretch) | -12 min | -4.24 | -2.16 | -2.15 | -2.16 | -2.23 | -4.24 | -2.15 | | dBm | extracted |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.054 | 0.084 | 0.085 | 0.084 | 0.074 | 0.054 | 0.085 | | dB | model against extracted |
| Model IIP3 parameter, from two tones at 2320 and 2480 MHz (model) | | -3.71 | -2.30 | -2.30 | -2.30 | -2.44 | -3.71 | -2.42 | | dBm | schematic |
| Model P1dB, input (`make linearity`) | | -13.37 | -11.94 | -11.94 | -11.94 | -12.08 | -13.37 | -12.06 | | dBm | model |

The 2.4 GHz IIP3 row is a stretch row at tt, like the 1 GHz one. The other corners come from `signoff sim signoff/lna.toml twotone_2g4 --corner CORNER`, run once for this edition.

## Band change

BAND may change while the amplifier runs. Each edge turns the switch and injects its channel charge into the gate, so RFOUT steps and then recovers through Rbig.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|
| RFOUT within 10 mV after each BAND edge (band) | 20 max | 1.7 | 2.1 | 2.6 | 2.1 | 2.6 | 2.3 | 1.7 | ns | extracted |
| Largest RFOUT step, BAND rising (band) | | 12.0 | 20.5 | 30.6 | 20.5 | 12.0 | 16.3 | 30.6 | mV | extracted |
| Largest RFOUT step, BAND falling (band) | | 12.7 | 23.0 | 26.4 | 23.0 | 16.2 | 12.7 | 26.4 | mV | extracted |
| Switch gate time constant, worse edge (model) | | 1.67 | 1.76 | 2.32 | 1.76 | 2.23 | 2.32 | 1.67 | ns | schematic |

The band bench prints its settling figure in microseconds, because its row is in microseconds. The band bench and the band-change curve drive the 14 nH coil in both bands. The time constant is measured from the start of each BAND edge to 1 - 1/e of the switch gate's swing, and the model moves its gain from one band's to the other's with it.

## Both bands: supply, bias and stability

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Supply current, enabled (supply) | 4 max at tt | 2.29 | 3.12 | 3.23 | 3.12 | 3.12 | 2.29 | 3.23 | | mA | extracted |
| Supply current, EN low (supply) | | 0.004 | 0.007 | 0.023 | 0.007 | 0.023 | 0.011 | 0.004 | | uA | extracted |
| Output settled within 10 mV, from the ramp start (supply) | 20 max | 11.15 | 11.40 | 12.34 | 11.40 | 12.34 | 11.36 | 11.15 | | us | extracted |
| Bias start, worse of ramp and EN restart (supply) | 20 max | 7.68 | 7.68 | 8.57 | 7.68 | 8.36 | 8.57 | 7.80 | | us | extracted |
| Replica loop phase margin (loop) | 60 min | 74.2 | 76.4 | 78.2 | 76.4 | 78.2 | 76.8 | 74.2 | | deg | schematic |
| gm*Rf (model) | 45 to 55 | 47.3 | 48.7 | 50.9 | 48.7 | 50.9 | 48.8 | 47.3 | | | schematic |
| OTA headroom, least Vds - Vdsat (replica_op) | 50 min | 139 | 364 | 364 | 364 | 229 | 139 | 296 | | mV | schematic |
| OTA tail against its design value (replica_op) | 90 min | 100.7 | 104.2 | 108.1 | 104.2 | 100.7 | 104.3 | 108.1 | | % | schematic |
| Reference node less replica drain (replica_op) | -10 to 10 | -1.98 | -1.16 | -0.15 | -1.16 | -1.98 | -1.67 | -0.15 | | mV | schematic |
| Core current sigma over mean (replica_op) | 4 max | | | | | | | | 2.6 | % | schematic |
| Core current change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.84 | 0.84 | 1.79 | 0.84 | 1.10 | 1.79 | 1.43 | | % | schematic |
| gm*Rf change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.69 | 0.69 | 1.23 | 0.69 | 1.21 | 1.23 | 1.14 | | % | schematic |
| IREF with EN low (bias_op) | 1 max | 0.0006 | 0.0012 | 0.0016 | 0.0012 | 0.0016 | 0.0006 | 0.0009 | | uA | schematic |
| Output noise share of one Rf unit (poly_noise) | 0.001 min | 0.0060 | 0.0073 | 0.0087 | 0.0073 | 0.0060 | 0.0067 | 0.0087 | | | schematic |
| Drawn area (lna_drawn) | | | 40,383 | | | | | | | um2 | layout |

The specification limits the supply current at tt alone, and the other corners' supply currents come from the same supply runs. At the three hot crossings with low passives the supply current reads 4.34 to 4.45 mA (doc/crossings.md, `make crossings`), where the bias's current rises with the low resistors. "Schematic" means the four leaf schematics joined with estimated wire loads (benches/lna_joined.spice), which the decks that probe devices or break the replica loop need. The supply current with EN low is printed by the supply bench and limited by no row.

Over 300 mismatch samples at tt (doc/mismatch.md, `make mismatch`) the extracted gain spans 18.37 to 18.99 dB at 1 GHz and 15.89 to 16.53 dB at 2.4 GHz, and the core current's sigma over mean is 3.3 % on the leaf schematics. In one of those samples the reference node sits 11.5 mV from the replica drain, past the 10 mV of the replica_tracking row, which is judged without mismatch. The rows at every corner also hold at the seven crossings of process, supply, temperature and passives in both bands (doc/crossings.md), apart from the supply current at the hot crossings above.

## Curves

The curves come from `make curves`, which runs the decks in benches/curves/ on the extracted lna with `signoff sim build/curves/curves.toml BENCH --corner CORNER --samples 0`. That configuration adds tt-process points in temperature and supply to the four corners. benches/curves/plot.py draws them and writes the figures quoted below into build/curves/summary.txt.

![Gain and S11 against frequency at the four corners, 1 GHz band](curve_gain_s11.png)

With BAND low the gain peaks at 18.5 to 19.6 dB between 760 and 830 MHz and is 0.3 to 0.6 dB below its peak at 1 GHz. The 1 dB band runs from 160 to 260 MHz up to 1.06 to 1.15 GHz. RFOUT carries Ro, rds, the drain junction, 57 fF of wiring and the load, a drain pole near 2.5 GHz at tt, so above the match the gain falls with the coil's resonance rather than with the drain. The S11 minimum lies between 947 and 958 MHz at every corner, and S11 is -19.4 dB or better at 1 GHz.

![Gain and S11 against frequency at the four corners, 2.4 GHz band](curve_gain_s11_2g4.png)

With BAND high and the 4.7 nH coil the gain is nearly flat at 17.7 to 18.8 dB from 100 MHz and falls with the drain pole, so 2.4 GHz lies above the 1 dB band, whose upper edge is at 1.55 to 2.20 GHz. At 2.4 GHz the gain is 16.0 to 16.3 dB over the four corners, 1.0 dB or more above the 15 dB limit. The S11 minimum lies between 2.20 and 2.36 GHz (-16.4 to -21.3 dB), and S11 at 2.4 GHz is -16.3 dB or better.

![Noise figure against frequency at the four corners, 1 GHz band](curve_nf.png)

The 1 GHz noise figure is lowest between 906 and 993 MHz, where the coil and Cgs' match the source, and it rises away from the match. slow_hot is the worst corner (4.45 dB at 1 GHz), where M1's channel noise is highest at the core's inversion level.

![Noise figure against frequency at the four corners, 2.4 GHz band](curve_nf_2g4.png)

The 2.4 GHz noise figure is lowest near 2.23 GHz and within 0.04 dB of that at 2.4 GHz. slow_hot is again the worst corner, with 4.12 dB at 2.4 GHz against 2.44 to 3.25 dB at the others.

![Gain at 1 GHz against temperature and against supply, tt process](curve_gain_temp_supply.png)

From -40 to 105 C at 1.8 V the 1 GHz gain moves from 18.61 to 18.93 dB, and from 1.62 to 1.98 V at 27 C from 18.65 to 18.78 dB. The same sweeps were not run in the 2.4 GHz band.

![Start-up from a 10 us supply ramp and restart after EN is low for 5 us](curve_startup.png)

After EN rises with VDD steady, the bias current is within 1 % in 0.6 to 1.5 us and RFOUT within 10 mV in 3.2 to 6.3 us. The slow part is the gate node, where Cfb multiplied by 1 + gm*RL and Cblock charge through Rbig.

![RFOUT around each BAND edge with the amplifier running, 10 mV window shaded](curve_band_change.png)

Each BAND edge swings RFOUT by 12 to 31 mV for about 2 ns, and RFOUT is back within 10 mV 1.3 to 2.8 ns after the edge at every corner (interpolated between samples, against the band bench's last sample outside the window). A residual of about 4 mV remains and decays through Rbig to below 1 mV in about 1 us. RFOUT's operating point is the same in both bands, so it is the reference for both edges.

![Model against the extracted transistors over frequency in both bands](curve_model.png)

The model's node solution follows the extracted lna within 0.22 dB from 0.5 to 3 GHz at every corner in both bands. At the band frequencies it is within 0.024 dB at 1 GHz and 0.085 dB at 2.4 GHz. The curve solves the model at each frequency with each corner's parameters from the model bench, against the gain sweeps above.

## Real-number model

model/lna.sv is a SystemVerilog real-number model of both bands for system simulation. It takes the available source voltage (half the EMF), EN and BAND, and gives RFOUT about its operating point.

| Port | Type | Description |
|---|---|---|
| rf_in | input real | Available source voltage, half the EMF of the 50 ohm source, V |
| en | input logic | Enable. Any value other than 0 or 1 makes rf_out NaN. |
| band | input logic | Low for the 1 GHz band, high for the 2.4 GHz band. Any value other than 0 or 1 makes rf_out NaN. |
| rf_out | output real | RFOUT about its operating point, V. 0.0 while EN is low. |

At time zero the model solves the node equations of both bands in complex numbers, each at its own frequency with its own coil. M1's gm drives its drain X, where M1's drain junction and MC's source side load it. MC's gm, gmbs and gds carry X to RFOUT, M1's Cgd (overlap included) bridges the gate and X, and MC's Cgd loads RFOUT against VCAS, an AC ground. Rf with Cfb and the extracted couplings form the feedback branch, with the second string through its pfet switch in parallel while BAND is high. Ro, the drain junction, wiring and load sit on RFOUT, Cgs, Rbig and the wiring on the gate, the source, coil and Cblock in front, and Cgs' in series with the band switch and its node's wiring. The switch is its on resistance with BAND low and its off capacitance with BAND high. model/lna_tb.sv checks the low-frequency solution against the feedback amplifier with the cascode's equivalent source, and that it reduces to the single device of eqs. 2 and 7 of the paper when MC's gm is made very large. In time, the model applies the band's gain magnitude to the input plus a seeded noise term sized from the band's noise figure, through a cubic term set by the band's IIP3 that saturates past its turning point, and multiplies by 1 - exp(-t/tau) after EN rises. A BAND edge moves the gain to the other band's with the switch's time constant, and the cubic and the noise follow the new band at once. The phase is reported (phase_deg) but not applied.

The model bench (`signoff sim signoff/lna.toml model`, one of CI's benches) makes the parameters at each corner from block runs of the leaf schematics (M1's operating point, the switch with BAND low and with BAND high, the resistor units, two MIM fixtures, two-tone runs in both bands, an EN transient and a BAND transient), the extracted lna's capacitors read pair by pair, and .noise in both bands on the extracted lna. It then runs the model in Icarus with a 1 GHz tone, raises BAND with the model running, and runs a 2.4 GHz tone, against the ac and ac_2g4 decks on the extracted lna.

| Figure | tt | slow_hot | slow_cold | fast_cold | Unit |
|---|---|---|---|---|---|
| Model gain at 1 GHz | 18.72 | 18.98 | 18.76 | 18.25 | dB |
| Transistor gain at 1 GHz, extracted | 18.72 | 18.97 | 18.74 | 18.25 | dB |
| Model gain at 2.4 GHz | 16.17 | 16.01 | 15.95 | 16.10 | dB |
| Transistor gain at 2.4 GHz, extracted | 16.25 | 16.08 | 16.00 | 16.18 | dB |
| Model S11 at 1 GHz | -21.3 | -18.5 | -18.0 | -22.7 | dB |
| Transistor S11 at 1 GHz, extracted | -23.6 | -20.0 | -19.4 | -24.5 | dB |
| Model S11 at 2.4 GHz | -16.7 | -16.8 | -16.8 | -15.2 | dB |
| Transistor S11 at 2.4 GHz, extracted | -17.8 | -16.3 | -16.5 | -16.7 | dB |
| Model input resistance at the gate, Rp, 1 GHz | 196 | 210 | 210 | 177 | ohm |
| Model input resistance at the gate, Rp, 2.4 GHz | 167 | 191 | 186 | 147 | ohm |
| gm of M1 | 34.7 | 30.7 | 31.5 | 40.2 | mS |
| Rf | 1406 | 1659 | 1552 | 1176 | ohm |
| Band switch on resistance | 5.3 | 8.2 | 5.1 | 2.4 | ohm |
| Band switch off capacitance | 82.6 | 95.3 | 87.2 | 73.3 | fF |
| Enable time constant | 1.82 | 2.50 | 2.35 | 1.36 | us |
| Band time constant | 1.76 | 2.23 | 2.32 | 1.67 | ns |

Eq. 2 alone gives Rp of 221 ohm at tt (Ro in parallel with rds of 178 ohm, gm of 34.7 mS, Rf of 1.41 kohm) against the node solution's 196 ohm, because the drain lags the gate at 1 GHz and Cgd then adds real conductance at the gate. The model's S11 differs from the transistors' by up to 2.3 dB, because S11 near its minimum moves far with a small change of the input impedance, while the gain agrees within 0.09 dB. The model's cubic term comes from the joined leaf schematics, and at tt its IIP3 is -2.18 dBm at 1 GHz and -2.30 dBm at 2.4 GHz against -2.21 and -2.16 dBm for the extracted lna's two-tone runs (doc/linearity.md).

![Model gain and IIP3 against input power at each corner in both bands, with the transistors' two-tone IIP3 at tt](curve_linearity.png)

## Layout

![The drawn lna](lna_layout.png)

The drawn lna is 387 x 104 um (40,383 um2), DRC-clean in the kit's KLayout deck and Magic's rules, with LVS matched, for lna and for each block on its own (`signoff run signoff/lna_drawn.toml`). M1 is one row of 102 fingers of 2.6 um with dummies at the ends, its drain band facing the heads of Ro and Rf, and RFOUT carries 57 fF of wiring in the extraction. The band switch and its inverter sit in the core under Cgs'. MR and MD continue M1's row in the replica block. The OTA pair and its mirror are each A B B A, and MB1 sits among the eight MB2 instances. The PNG comes from `make plots`.

`make layout` also writes the LEF abstract build/layout/lna.lef (layout/lef.py), which signoff's lef check judges in the same run. Magic's antenna check with the kit's rules (`make antenna`, record in doc/antenna.md) finds no violation. EN reaches its met4 run through met5 jumpers at both ends (doc/notes/layout-en-antenna.md). The README gives the pins and how the IP is placed.

## Not included and not run

- The ESD protection, the bond pad and its capacitance, the coils and the mixer are not part of the IP. The benches model each coil as an ideal inductor with its loss in series (14 nH with 11 ohm, 4.7 nH with 8.86 ohm), and the mixer as a 150 fF MIM.
- The extraction is capacitance only. M1's gate fingers are contacted at one end, which we estimate at about 2 ohm of gate resistance and under 0.1 dB of noise figure and gain. That estimate was not simulated.
- The curves, the model bench and the linearity records were not run under mismatch. The model has no mismatch term.
- The transistors' two-tone IIP3 was run at tt in CI and at the other corners once in each band. P1dB on the transistors was not run, and the datasheet's P1dB comes from the model.
- The band bench and the band-change curve use the 14 nH coil for both bands. They were not run with the 4.7 nH coil.
- The temperature and supply sweeps of the gain and the start-up curves were run with BAND low only.
- The model does not carry M1's forward transcapacitance (doc/notes/model-cgd-sign.md).
- The two-port stability factor was not computed, and loads other than the 150 fF MIM were not simulated. Stability outside 10 MHz to 20 GHz was not simulated.
- No electromigration, IR drop, aging or substrate-noise analysis was run.
