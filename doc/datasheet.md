# heirloom-lna datasheet

heirloom-lna is a 1 GHz common-source low-noise amplifier with resistive shunt feedback, for the receiver of a sub-GHz IoT radio on SKY130. A 50 ohm source drives the RF pad through an off-chip 14 nH coil (Q of 8), which with Cblock and the on-chip shunt Cgs' steps the core's input resistance down to 50 ohm. The drain drives the mixer, 150 fF. The core is biased by a beta-multiplier constant-gm reference and a replica loop, so gm*Rf and gm*Ro are resistor ratios, and the gain and input match hold from 1.62 to 1.98 V and -40 to 105 C with no trim. It draws 2.4 mA at 1.8 V and occupies 0.040 mm2.

Every figure here comes from a simulation. Each one names its run and whether it was simulated on the extracted layout, on the leaf schematics, or with the real-number model. Unless a row says otherwise, the run is `signoff run signoff/lna.toml`, the run that CI makes, at the four corners of the specification:

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| slow_hot | ss | 1.62 V | 105 C | high |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |

## Design

- **Core (lna_core).** M1 is 640/0.15 um, 100 fingers of 6.4 um, at 2.0 mA and an inversion coefficient near 1. Ro is four res_high_po units in parallel (264 ohm), so the drop D across it is 0.52 V at tt. Rf is three strings of four units (1.41 kohm) behind Cfb, a 3 pF MIM. Cgs' is a 0.3 pF MIM from the gate to VSS.
- **Gate bias (lna_gate_bias).** Cblock is an 18.9 pF MIM with its bottom plate on RFIN. Rbig, 20 kohm of res_high_po, feeds VBIAS to the gate.
- **Replica (lna_replica).** MR is five of M1's fingers with a load of 20 times Ro. An nfet-pair OTA compares its drain with a reference resistor that carries IREF. Through a pfet stage and the diode MD, the OTA sets VBIAS so that the core carries exactly 20 times IREF at its own drain voltage. EN low clamps VBIAS to ground.
- **Bias (lna_bias).** A cascoded beta multiplier (MB1 60/1 um, K = 8) sets IREF and the OTA tail from RB, one resistor unit. It has a start-up kick and enable switches.

Rf, Ro, RB, the replica load and the reference are all made of the same res_high_po unit, w = 2.85 um and l = 8 um (1.05 kohm at tt). Because the bias sets gm to a multiple of 1/RB, the model bench's block runs give gm*Rf of 48.0 to 51.2 over the four corners. The sizing follows S. Bourdel et al., "A gm/ID Design Methodology for 28 nm FD-SOI CMOS Resistive Feedback LNAs", IEEE ICECS 2021, sections II to IV. The input resistance is its eq. 2 and the core gain its eq. 7, both at low frequency.

## Interface

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF pad side of Cblock. The coil and the source are off chip. |
| RFOUT | output | Core drain at VDD - D (D is 0.52 V at tt, 0.42 to 0.61 V over the corners). Drives the mixer, 150 fF. |
| EN | input | 1.8 V CMOS. High enables. Low removes all bias current and grounds VBIAS. |
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | Substrate tie |

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Source | 50 ohm, through 14 nH in series with 11 ohm (Q of 8 at 1 GHz) |
| Load | 150 fF (cap_mim_m3_1, 8.5 x 8.5 um) |
| EN drive | through 1 kohm in every bench |

## Electrical characteristics

Min, Typ and Max are taken over the four corners, and Typ is tt. The mismatch column is 20 fixed-seed samples at tt from the same run. Gain is Vout over half the source EMF, so it includes the match.

| Parameter | Limit | Min | Typ | Max | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz (ac) | 15 min | 17.30 | 17.53 | 17.58 | 17.53 | 17.41 | 17.30 | 17.58 | 17.33 to 17.76 | dB | extracted |
| Gain spread over corners and mismatch (goal) | 2.0 max | | 0.46 | | | | | | | dB | extracted |
| Gain at 100 MHz (ac) | | 17.95 | 18.34 | 18.82 | 18.34 | 18.82 | 18.53 | 17.95 | | dB | extracted |
| Transient gain of a -40 dBm tone (function) | 15 min | 17.30 | 17.53 | 17.58 | 17.53 | 17.41 | 17.30 | 17.58 | | dB | extracted |
| S11 at 1 GHz (ac) | -10 max | -22.85 | -17.87 | -14.24 | -17.87 | -22.85 | -21.81 | -14.24 | | dB | extracted |
| Least Re(Z) into the pad, 10 MHz to 20 GHz (ac) | 0 min | 0.36 | 0.49 | 0.69 | 0.49 | 0.36 | 0.36 | 0.69 | | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac) | 0 min | 1.34 | 1.88 | 2.69 | 1.88 | 1.34 | 1.42 | 2.69 | | ohm | extracted |
| Noise figure at 1 GHz, 290 K source (noise) | 5.0 max | 2.00 | 2.59 | 3.33 | 2.59 | 3.33 | 2.20 | 2.00 | | dB | extracted |
| IIP3, two tones at -30 dBm (twotone, stretch) | -12 min | | -4.34 | | -4.34 | -3.3 | -5.8 | -4.6 | | dBm | extracted |
| Supply current, enabled (supply) | 4 max at tt | 1.75 | 2.39 | 2.48 | 2.39 | 2.39 | 1.75 | 2.48 | | mA | extracted |
| Supply current, EN low (supply) | | 0.003 | 0.006 | 0.026 | 0.006 | 0.026 | 0.009 | 0.003 | | uA | extracted |
| Output settled within 10 mV, from the ramp start (supply) | 20 max | 10.76 | 11.82 | 11.82 | 11.82 | 11.09 | 10.76 | 11.50 | | us | extracted |
| Bias start, worse of ramp and EN restart (supply) | 20 max | 7.63 | 7.63 | 8.51 | 7.63 | 7.93 | 8.51 | 7.82 | | us | extracted |
| Replica loop phase margin (loop) | 60 min | 70.5 | 75.2 | 78.1 | 75.2 | 78.1 | 75.6 | 70.5 | | deg | schematic |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.054 | 0.054 | 0.081 | 0.054 | 0.081 | 0.065 | 0.059 | | dB | model against extracted |
| gm*Rf (model) | 45 to 55 | 48.0 | 50.2 | 51.2 | 50.2 | 50.6 | 48.0 | 51.2 | | | schematic |
| OTA headroom, least Vds - Vdsat (replica_op) | 50 min | 147 | 360 | 360 | 360 | 262 | 147 | 273 | | mV | schematic |
| OTA tail against its design value (replica_op) | 90 min | 101.1 | 104.5 | 108.3 | 104.5 | 101.1 | 104.6 | 108.3 | | % | schematic |
| Reference node less replica drain (replica_op) | -10 to 10 | -0.23 | 1.02 | 2.59 | 1.02 | -0.23 | -0.19 | 2.59 | | mV | schematic |
| Core current sigma over mean (replica_op) | 4 max | | | | | | | | 2.4 | % | schematic |
| Core current change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.97 | 0.97 | 1.98 | 0.97 | 1.25 | 1.98 | 1.47 | | % | schematic |
| gm*Rf change, 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.86 | 2.13 | 3.59 | 2.13 | 0.86 | 3.55 | 3.59 | | % | schematic |
| IREF with EN low (bias_op) | 1 max | 0.0005 | 0.0009 | 0.0012 | 0.0009 | 0.0012 | 0.0005 | 0.0007 | | uA | schematic |
| Output noise share of one Rf unit (poly_noise) | 0.001 min | 0.0072 | 0.0084 | 0.0096 | 0.0084 | 0.0072 | 0.0079 | 0.0096 | | | schematic |
| Drawn area (lna_drawn) | | | 40,371 | | | | | | | um2 | layout |

The specification asks for the supply current and IIP3 at tt only. The other corners' supply currents come from the same supply runs. The other corners' IIP3 comes from `make typical CORNER=<corner>`, which runs `signoff sim signoff/lna.toml twotone` there. "Schematic" means the four leaf schematics joined with estimated wire loads (benches/lna_joined.spice), which the decks that probe devices or break the replica loop need. The gain at 100 MHz and the supply current with EN low are printed by the benches and limited by no row.

Over 300 mismatch samples at tt (doc/mismatch.md, `make mismatch`) the extracted gain spans 17.26 to 17.80 dB, and the core current's sigma over mean is 3.1 % on the leaf schematics. In one of those samples the reference node sits 10.4 mV from the replica drain, past the 10 mV of the replica_tracking row, which is judged without mismatch. The rows at every corner also hold at the seven crossings of process, supply, temperature and passives in doc/crossings.md (`make crossings`).

## Curves

The curves come from `make curves`, which runs the decks in benches/curves/ on the extracted lna with `signoff sim build/curves/curves.toml BENCH --corner CORNER --samples 0`. That configuration adds tt-process points in temperature and supply to the four corners. benches/curves/plot.py draws them.

![Gain and S11 against frequency at the four corners](curve_gain_s11.png)

The gain peaks at 18.9 to 19.1 dB between 270 and 510 MHz and falls by 1.3 to 1.7 dB at 1 GHz, where the drain pole (RFOUT carries Ro, rds, the drain junction, 137 fF of wiring and the load) takes its share. The S11 minimum lies between 0.88 and 1.0 GHz. It sits lowest in frequency at fast_cold, which is why fast_cold is the worst corner at 1 GHz.

![Noise figure against frequency at the four corners](curve_nf.png)

The noise figure is lowest near 1 GHz, where the coil and Cgs' match the source. Away from the match it rises, and above 1.5 GHz it passes 5 dB at slow_hot.

![Gain at 1 GHz against temperature and against supply, tt process](curve_gain_temp_supply.png)

From -40 to 105 C at 1.8 V the gain moves from 17.42 to 17.58 dB, and from 1.62 to 1.98 V at 27 C from 17.36 to 17.69 dB.

![Start-up from a 10 us supply ramp and restart after EN is low for 5 us](curve_startup.png)

After EN rises with VDD steady, the bias current is within 1 % in 0.5 to 1.3 us and RFOUT within 10 mV in 3.4 to 6.3 us. The slow part is the gate node, where Cfb multiplied by 1 + gm*RL and Cblock charge through Rbig.

## Real-number model

model/lna.sv is a SystemVerilog real-number model for system simulation. It takes the available source voltage (half the EMF) and EN, and gives RFOUT about its operating point.

| Port | Type | Description |
|---|---|---|
| rf_in | input real | Available source voltage, half the EMF of the 50 ohm source, V |
| en | input logic | Enable. Any value other than 0 or 1 makes rf_out NaN. |
| rf_out | output real | RFOUT about its operating point, V. 0.0 while EN is low. |

The gain at 1 GHz is solved from the gate and drain node equations in complex numbers: Rf with Cfb, Cgd (overlap included) and the extracted gate-drain coupling in the feedback branch, Ro, gds, the drain junction, wiring and load on the drain, Cgs, Cgs', Rbig and the wiring on the gate, and the source, coil and Cblock in front. At low frequency it reduces to eqs. 2 and 7 of the paper, which model/lna_tb.sv checks. In time, the model applies the gain's magnitude to the input plus a seeded noise term sized from the noise figure, through a cubic term set by IIP3 that saturates past its turning point, and multiplies by 1 - exp(-t/tau) after EN rises. The phase is reported (phase_deg) but not applied.

The model bench (`signoff sim signoff/lna.toml model`, one of CI's benches) makes the parameters at each corner from block runs of the leaf schematics (M1's operating point, the resistor units, two MIM fixtures, a two-tone run, an EN transient), the extracted lna's capacitors read pair by pair, and .noise on the extracted lna. It then runs the model in Icarus with a 1 GHz tone and compares it with the ac deck on the extracted lna.

| Figure | tt | slow_hot | slow_cold | fast_cold | Unit |
|---|---|---|---|---|---|
| Model gain at 1 GHz | 17.48 | 17.33 | 17.24 | 17.53 | dB |
| Transistor gain at 1 GHz, extracted | 17.53 | 17.41 | 17.30 | 17.58 | dB |
| Model S11 at 1 GHz | -16.9 | -20.9 | -19.9 | -13.8 | dB |
| Transistor S11 at 1 GHz, extracted | -17.9 | -22.9 | -21.8 | -14.2 | dB |
| Model input resistance at the gate, Rp | 144 | 166 | 162 | 123 | ohm |
| Model gain phase | 78.7 | 72.4 | 73.7 | 84.4 | deg |
| gm of M1 | 35.7 | 30.5 | 30.9 | 43.5 | mS |
| Rf | 1406 | 1659 | 1552 | 1176 | ohm |
| Settling time constant | 1.86 | 2.52 | 2.38 | 1.41 | us |
| Model IIP3 (parameter) | -4.69 | -2.98 | -5.53 | -5.02 | dBm |
| Model P1dB, input (`make linearity`) | -14.35 | -12.64 | -15.17 | -14.68 | dBm |

Eq. 2 alone gives Rp of 199 ohm at tt against the node solution's 144 ohm, because the drain lags the gate at 1 GHz and Cgd then adds real conductance at the gate. The design review put a model built on eq. 2 about 1 dB high. The model's IIP3 comes from the joined leaf schematics, and at tt it is -4.69 dBm against -4.34 dBm for the extracted lna's two-tone run (doc/linearity.md).

![Model gain and IIP3 against input power at each corner, with the transistors' two-tone IIP3 at tt](curve_linearity.png)

## Layout

![The drawn lna](lna_layout.png)

The drawn lna is 382 x 106 um (40,371 um2), DRC-clean in the kit's KLayout deck and Magic's rules, with LVS matched, for lna and for each block on its own (`signoff run signoff/lna_drawn.toml`). M1 is one row of 102 fingers with dummies at the ends. MR and MD continue that row in the replica block. The OTA pair and its mirror are each A B B A, and MB1 sits among the eight MB2 instances. The PNG comes from `make plots`.

## Not included and not run

- The ESD protection, the bond pad and its capacitance, the coil and the mixer are not part of the IP. The benches model the coil as an ideal 14 nH inductor with 11 ohm in series, and the mixer as a 150 fF MIM.
- The extraction is capacitance only. M1's gate fingers are contacted at one end, which we estimate at about 7 ohm of gate resistance, 0.2 dB of noise figure and 0.3 dB of gain. That estimate was not simulated.
- The curves, the model bench and the linearity records were not run under mismatch. The model has no mismatch term.
- The transistors' two-tone IIP3 was run at tt in CI and at each corner once with `make typical`. P1dB on the transistors was not run, and the datasheet's P1dB comes from the model.
- No electromigration, IR drop, aging or substrate-noise analysis was run. Stability outside 10 MHz to 20 GHz was not simulated.
