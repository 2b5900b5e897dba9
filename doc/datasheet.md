# heirloom-lna datasheet

heirloom-lna is a common-source low-noise amplifier with resistive shunt feedback, for the receiver of an IoT radio on SKY130. With BAND low a 50 ohm source drives the RF pad through an off-chip 14 nH coil (Q of 8), which with Cblock and the on-chip shunt Cgs' steps the core's input resistance down to 50 ohm at 1 GHz. With BAND high a switch takes Cgs' off the gate and a 4.7 nH coil matches the same die at 2.4 GHz. The drain drives the mixer, 150 fF. The core is biased by a beta-multiplier constant-gm reference and a replica loop, so gm*Rf and gm*Ro are resistor ratios, and the gain and input match hold from 1.62 to 1.98 V and -40 to 105 C with no trim. It draws 3.1 mA at 1.8 V and occupies 0.040 mm2.

This edition covers the 1 GHz band. The 2.4 GHz band's figures are in the README's results; its tables and curves here are not written yet (signoff/pending).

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
| Source, 1 GHz band | 50 ohm, through 14 nH in series with 11 ohm (Q of 8 at 1 GHz), BAND low |
| Source, 2.4 GHz band | 50 ohm, through 4.7 nH in series with 8.9 ohm (Q of 8 at 2.4 GHz), BAND high |
| Load | 150 fF (cap_mim_m3_1, 8.5 x 8.5 um) |
| EN and BAND drive | through 1 kohm each in every bench |

## Electrical characteristics, 1 GHz band

Min, Typ and Max are taken over the four corners, and Typ is tt. The mismatch column is 20 fixed-seed samples at tt from the same run. Gain is Vout over half the source EMF, so it includes the match.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz (ac) | 15 min | 18.25 | 18.72 | 18.97 | 18.72 | 18.97 | 18.74 | 18.25 | 18.48 to 18.89 | dB | extracted |
| Gain spread over corners and mismatch (goal) | 2.0 max | | 0.72 | | | | | | | dB | extracted |
| Gain at 100 MHz (ac) | | 16.74 | 17.53 | 18.30 | 17.53 | 18.30 | 17.89 | 16.74 | | dB | extracted |
| Transient gain of a -40 dBm tone (function) | 15 min | 18.25 | 18.72 | 18.97 | 18.72 | 18.97 | 18.74 | 18.25 | | dB | extracted |
| S11 at 1 GHz (ac) | -10 max | -24.46 | -23.63 | -19.36 | -23.63 | -19.99 | -19.36 | -24.46 | | dB | extracted |
| Least Re(Z) into the pad, 10 MHz to 20 GHz (ac) | 0 min | 1.36 | 2.17 | 2.83 | 2.17 | 2.83 | 2.21 | 1.36 | | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac) | 0 min | 3.16 | 4.23 | 5.81 | 4.23 | 3.16 | 3.29 | 5.81 | | ohm | extracted |
| Noise figure at 1 GHz, 290 K source (noise) | 5.0 max | 2.52 | 3.39 | 4.45 | 3.39 | 4.45 | 3.01 | 2.52 | | dB | extracted |
| IIP3, two tones at -30 dBm (twotone, stretch) | -12 min | | -2.21 | | -2.21 | -2.20 | -3.86 | -2.41 | | dBm | extracted |
| Supply current, enabled (supply) | 4 max at tt | 2.29 | 3.12 | 3.23 | 3.12 | 3.12 | 2.29 | 3.23 | | mA | extracted |
| Supply current, EN low (supply) | | 0.003 | 0.007 | 0.023 | 0.007 | 0.023 | 0.011 | 0.003 | | uA | extracted |
| Output settled within 10 mV, from the ramp start (supply) | 20 max | 11.15 | 11.39 | 12.34 | 11.39 | 12.34 | 11.36 | 11.15 | | us | extracted |
| Bias start, worse of ramp and EN restart (supply) | 20 max | 7.68 | 7.68 | 8.57 | 7.68 | 8.36 | 8.57 | 7.80 | | us | extracted |
| Replica loop phase margin (loop) | 60 min | 74.2 | 76.4 | 78.2 | 76.4 | 78.2 | 76.8 | 74.2 | | deg | schematic |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.041 | 0.057 | 0.081 | 0.057 | 0.081 | 0.061 | 0.041 | | dB | model against extracted |
| gm*Rf (model) | 45 to 55 | 47.3 | 48.7 | 50.9 | 48.7 | 50.9 | 48.8 | 47.3 | | | schematic |
| Band switch on resistance (model) | | 2.4 | 5.3 | 8.2 | 5.3 | 8.2 | 5.1 | 2.4 | | ohm | schematic |
| OTA headroom, least Vds - Vdsat (replica_op) | 50 min | 139 | 364 | 364 | 364 | 229 | 139 | 296 | | mV | schematic |
| OTA tail against its design value (replica_op) | 90 min | 100.7 | 104.2 | 108.1 | 104.2 | 100.7 | 104.3 | 108.1 | | % | schematic |
| Reference node less replica drain (replica_op) | -10 to 10 | -1.98 | -1.16 | -0.15 | -1.16 | -1.98 | -1.67 | -0.15 | | mV | schematic |
| Core current sigma over mean (replica_op) | 4 max | | | | | | | | 2.6 | % | schematic |
| Core current change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.84 | 0.84 | 1.79 | 0.84 | 1.10 | 1.79 | 1.43 | | % | schematic |
| gm*Rf change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.69 | 0.69 | 1.23 | 0.69 | 1.21 | 1.23 | 1.14 | | % | schematic |
| IREF with EN low (bias_op) | 1 max | 0.0006 | 0.0012 | 0.0016 | 0.0012 | 0.0016 | 0.0006 | 0.0009 | | uA | schematic |
| Output noise share of one Rf unit (poly_noise) | 0.001 min | 0.0060 | 0.0073 | 0.0087 | 0.0073 | 0.0060 | 0.0067 | 0.0087 | | | schematic |
| Drawn area (lna_drawn) | | | 40,383 | | | | | | | um2 | layout |

The specification asks for the supply current and IIP3 at tt only. The other corners' supply currents come from the same supply runs. The other corners' IIP3 comes from `make typical CORNER=<corner>`, which runs `signoff sim signoff/lna.toml twotone` there. "Schematic" means the four leaf schematics joined with estimated wire loads (benches/lna_joined.spice), which the decks that probe devices or break the replica loop need. The gain at 100 MHz, the supply current with EN low and the switch's on resistance are printed by the benches and limited by no row.

Over 300 mismatch samples at tt (doc/mismatch.md, `make mismatch`) the extracted gain spans 18.37 to 18.99 dB, and the core current's sigma over mean is 3.3 % on the leaf schematics. In one of those samples the reference node sits 11.5 mV from the replica drain, past the 10 mV of the replica_tracking row, which is judged without mismatch. The rows at every corner also hold at the seven crossings of process, supply, temperature and passives in doc/crossings.md (`make crossings`), except the supply current, which the specification limits at tt alone: at the hot crossings with low passives it reads 4.34 to 4.45 mA.

## Curves

The curves come from `make curves`, which runs the decks in benches/curves/ on the extracted lna with `signoff sim build/curves/curves.toml BENCH --corner CORNER --samples 0`. That configuration adds tt-process points in temperature and supply to the four corners. benches/curves/plot.py draws them.

![Gain and S11 against frequency at the four corners](curve_gain_s11.png)

The gain peaks at 18.5 to 19.6 dB between 760 and 830 MHz and is 0.3 to 0.6 dB below its peak at 1 GHz. The 1 dB band runs from 160 to 260 MHz up to 1.06 to 1.15 GHz. RFOUT carries Ro, rds, the drain junction, 57 fF of wiring and the load, a drain pole near 2.5 GHz at tt, so above the match the gain falls with the coil's resonance rather than with the drain. The S11 minimum lies close to 1 GHz at every corner, -19.4 dB or better there.

![Noise figure against frequency at the four corners](curve_nf.png)

The noise figure is lowest near 1 GHz, where the coil and Cgs' match the source, and it rises away from the match. slow_hot is the worst corner (4.45 dB at 1 GHz), where M1's channel noise is highest at the core's inversion level.

![Gain at 1 GHz against temperature and against supply, tt process](curve_gain_temp_supply.png)

From -40 to 105 C at 1.8 V the gain moves from 18.61 to 18.93 dB, and from 1.62 to 1.98 V at 27 C from 18.65 to 18.78 dB.

![Start-up from a 10 us supply ramp and restart after EN is low for 5 us](curve_startup.png)

After EN rises with VDD steady, the bias current is within 1 % in 0.6 to 1.6 us and RFOUT within 10 mV in 3.2 to 6.3 us. The slow part is the gate node, where Cfb multiplied by 1 + gm*RL and Cblock charge through Rbig.

## Real-number model

model/lna.sv is a SystemVerilog real-number model of the 1 GHz band for system simulation. It takes the available source voltage (half the EMF) and EN, and gives RFOUT about its operating point. It has no BAND input yet.

| Port | Type | Description |
|---|---|---|
| rf_in | input real | Available source voltage, half the EMF of the 50 ohm source, V |
| en | input logic | Enable. Any value other than 0 or 1 makes rf_out NaN. |
| rf_out | output real | RFOUT about its operating point, V. 0.0 while EN is low. |

The gain at 1 GHz is solved from the gate and drain node equations in complex numbers: Rf with Cfb, Cgd (overlap included) and the extracted gate-drain coupling in the feedback branch, Ro, gds, the drain junction, wiring and load on the drain, Cgs, Rbig and the wiring on the gate, Cgs' in series with the band switch's on resistance and its node's wiring, and the source, coil and Cblock in front. At low frequency it reduces to eqs. 2 and 7 of the paper, which model/lna_tb.sv checks. In time, the model applies the gain's magnitude to the input plus a seeded noise term sized from the noise figure, through a cubic term set by IIP3 that saturates past its turning point, and multiplies by 1 - exp(-t/tau) after EN rises. The phase is reported (phase_deg) but not applied.

The model bench (`signoff sim signoff/lna.toml model`, one of CI's benches) makes the parameters at each corner from block runs of the leaf schematics (M1's operating point, the switch's gds with BAND low, the resistor units, two MIM fixtures, a two-tone run, an EN transient), the extracted lna's capacitors read pair by pair, and .noise on the extracted lna. It then runs the model in Icarus with a 1 GHz tone and compares it with the ac deck on the extracted lna.

| Figure | tt | slow_hot | slow_cold | fast_cold | Unit |
|---|---|---|---|---|---|
| Model gain at 1 GHz | 18.66 | 18.89 | 18.68 | 18.21 | dB |
| Transistor gain at 1 GHz, extracted | 18.72 | 18.97 | 18.74 | 18.25 | dB |
| Model S11 at 1 GHz | -20.6 | -18.0 | -17.5 | -22.2 | dB |
| Transistor S11 at 1 GHz, extracted | -23.6 | -20.0 | -19.4 | -24.5 | dB |
| Model input resistance at the gate, Rp | 194 | 207 | 208 | 176 | ohm |
| Model gain phase | 89.6 | 81.3 | 82.5 | 97.1 | deg |
| gm of M1 | 34.7 | 30.7 | 31.5 | 40.2 | mS |
| Rf | 1406 | 1659 | 1552 | 1176 | ohm |
| Band switch on resistance | 5.3 | 8.2 | 5.1 | 2.4 | ohm |
| Settling time constant | 1.82 | 2.50 | 2.35 | 1.36 | us |
| Model IIP3 (parameter) | -2.18 | -2.19 | -3.26 | -2.59 | dBm |
| Model P1dB, input (`make linearity`) | -11.83 | -11.84 | -12.90 | -12.24 | dBm |

Eq. 2 alone gives Rp of 221 ohm at tt (Ro in parallel with rds of 178 ohm, gm of 34.7 mS, Rf of 1.41 kohm) against the node solution's 194 ohm, because the drain lags the gate at 1 GHz and Cgd then adds real conductance at the gate. The model's IIP3 comes from the joined leaf schematics, and at tt it is -2.18 dBm against -2.21 dBm for the extracted lna's two-tone run (doc/linearity.md).

![Model gain and IIP3 against input power at each corner, with the transistors' two-tone IIP3 at tt](curve_linearity.png)

## Layout

![The drawn lna](lna_layout.png)

The drawn lna is 387 x 104 um (40,383 um2), DRC-clean in the kit's KLayout deck and Magic's rules, with LVS matched, for lna and for each block on its own (`signoff run signoff/lna_drawn.toml`). M1 is one row of 102 fingers of 2.6 um with dummies at the ends, its drain band facing the heads of Ro and Rf, and RFOUT carries 57 fF of wiring in the extraction. The band switch and its inverter sit in the core under Cgs'. MR and MD continue M1's row in the replica block. The OTA pair and its mirror are each A B B A, and MB1 sits among the eight MB2 instances. The PNG comes from `make plots`.

## Not included and not run

- The ESD protection, the bond pad and its capacitance, the coils and the mixer are not part of the IP. The benches model each coil as an ideal inductor with its loss in series (14 nH with 11 ohm, 4.7 nH with 8.9 ohm), and the mixer as a 150 fF MIM.
- The 2.4 GHz band's tables and curves are not in this edition; its figures are in the README.
- The extraction is capacitance only. M1's gate fingers are contacted at one end, which we estimate at about 2 ohm of gate resistance and under 0.1 dB of noise figure and gain. That estimate was not simulated.
- The curves, the model bench and the linearity records were not run under mismatch. The model has no mismatch term.
- The transistors' two-tone IIP3 was run at tt in CI and at each corner once with `make typical`. P1dB on the transistors was not run, and the datasheet's P1dB comes from the model.
- No electromigration, IR drop, aging or substrate-noise analysis was run. Stability outside 10 MHz to 20 GHz was not simulated.
