# heirloom-lna: 1 GHz and 2.4 GHz resistive-feedback LNA in SKY130

heirloom-lna is a single-ended cascoded common-source low-noise amplifier with resistive shunt feedback, for the receiver of an IoT radio on the SKY130 open PDK. One die serves two bands, chosen by the BAND pin. With BAND low it is matched at 1 GHz by an off-chip 14 nH coil and gives 17.8 to 19.4 dB of gain with a noise figure of 4.3 dB or less. With BAND high it is matched at 2.4 GHz by an off-chip 5.4 nH coil and gives 16.3 to 18.0 dB with a noise figure of 4.8 dB or less. The chip two-port is unconditionally stable from 100 MHz to 20 GHz in both bands. It drives the mixer's 150 fF and draws 3.3 mA at 1.8 V. The whole amplifier except the coils and the load is drawn in 0.047 mm2, and every figure below is simulated on its extracted layout unless it says otherwise. The datasheet is [doc/datasheet.md](doc/datasheet.md).

A plain mirror-biased stage drifts in gain and input match, because its inversion level and load drop move with temperature and supply. Here a beta-multiplier constant-gm bias sets gm to a multiple of 1/RB, where RB is built from the same res_high_po unit as the feedback resistor Rf and the load Ro. A scaled replica of the core, closed by a five-transistor OTA, sets the core's gate so that the core carries exactly 20 times the reference current at its own drain voltage. gm*Rf and gm*Ro are then resistor ratios, and so are the gain and the input resistance, from 1.62 to 1.98 V and -40 to 105 C. No trim is used.

The second band reuses the core. The match at 1 GHz needs an added shunt capacitance Cgs' of 0.9 pF at the gate, which the 2.4 GHz match cannot carry, so Cgs' hangs from the gate through an nfet switch that BAND opens. With BAND high a pfet switch puts a second feedback string beside Rf, which gives the gate the real part that the 2.4 GHz match needs.

M1 is cascoded. The cascode MC holds M1's drain (node X) near 0.3 V whatever RFOUT does, so M1's Cgd sees a Miller factor near 2 and carries nothing from RFOUT back to the gate. Without it the die was only conditionally stable with BAND high (Edwards-Sinsky mu of 0.57 to 0.64). The bias block sets MC's gate VCAS from a short nfet diode on a resistor drop, so VCAS follows MC's threshold and not VDD, and the replica carries a copy of MC, so that the replica and the core see the same Vds.

## Block diagram

```
          off chip                    lna (everything in this box)
 50 ohm  14 nH or 5.4 nH, Q 8  +-----------------------------------------------------------+
 EMF ---/\/\---mmm-------------+ RFIN --||-- GATE --+--------------------------+            |
                               |      Cblock        |   lna_core               |            |
                               |      18.9 pF       |   M1 375/0.15 um         |            |
                               |                    |   MC 70/0.15 um on VCAS  +------------+--- RFOUT --- 150 fF
                               |                    |   Ro, Rf + Cfb,          |            |    (mixer)
                               |                    |   second Rf via pfet     |            |
                               |                    +-- Cgs' 0.92 pF --+       |            |
 BAND -------------------------+--> inverter -------|------------> switch     |            |
                               |             Rbig   |               140 um    |            |
                               |   lna_gate_bias --/\/\--+                               |
                               |                 20 kohm |                     VCAS        |
                               |                       VBIAS = RGATE <-- lna_replica  ^    |
                               |                                  MR = M1/10, MRC,    |    |
                               |                                  5T OTA, pfet stage, MD   |
                               |                                    ^ IREF  ^ ITAIL   |    |
 EN ---------------------------+-------------------------------> lna_bias: beta multiplier, |
 VDD, VSS ---------------------+                                  RB, start-up, enable, VCAS|
                               +-----------------------------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| lna_core | spice/lna_core.spice | M1 (100 fingers of 3.75 um, L 0.15 um, 2.6 mA) on node X, the cascode MC (20 fingers of 3.5 um, L 0.15 um) from X to RFOUT with its gate on VCAS, Ro of six res_high_po units in parallel (176 ohm), Rf of strings of two and three units (1.27 kohm) behind a 3 pF MIM, a second string of four units through a 40 um pfet switch (on with BAND high), Cgs' (0.92 pF MIM) through the band switch (140 um nfet) to VSS, and the two-device inverter that drives both switches from BAND |
| lna_bias | spice/lna_bias.spice | Cascoded beta multiplier (MB1 60/1 um, K = 8, RB one unit), start-up kick, enable, IREF sink (MI 96/1 um, 1.6 times IB), ITAIL sink, and VCAS: a 20 uA pfet mirror into a 1.05/0.15 um nfet diode on a 15 kohm drop, a 5 pF MIM and a clamp for EN low |
| lna_replica | spice/lna_replica.spice | MR (10 fingers of M1) under MRC (2 fingers of MC) on VCAS, a load of two units, the reference resistor, nfet-pair OTA with 5.2 pF compensation, pfet stage, diode MD, VBIAS clamp |
| lna_gate_bias | spice/lna_gate_bias.spice | Cblock (18.9 pF MIM, bottom plate on RFIN) and Rbig (20 kohm res_high_po) |
| lna | spice/lna.spice | The four blocks, joined |

Every block is a SPICE subcircuit on sky130_fd_pr nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with junction areas on every MOSFET. The resistor unit is res_high_po of w = 2.85 um and l = 8 um (1.05 kohm at tt). The inversion coefficient is EKV's, IC = ID / (2 n mu Cox Ut^2 W/L), and the sizing follows S. Bourdel et al., "A gm/ID Design Methodology for 28 nm FD-SOI CMOS Resistive Feedback LNAs", IEEE ICECS 2021, sections II to IV.

M1, MR and MD are at the kit's shortest L of 0.15 um, which gives the lowest channel noise per gm in the kit's one-finger .noise runs. Before the cascode the 0.15 um device moved gm*Rf by 5.1 % over supply at fast_cold, because its gm/ID rose with Vds (doc/notes/core-supply-tracking-short-channel.md). The cascode now holds M1's Vds, and gm*Rf moves 1.1 % over supply at fast_cold on the leaf schematics (vdd_sweep).

## Interface

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF pad side of the DC block. The coil and the source are off chip. |
| RFOUT | output | Cascode drain, at VDD - D. D is 0.46 V at tt and 0.38 to 0.55 V over the four corners (replica_op, figure d_core_v, on the leaf schematics). Drives the mixer (150 fF). |
| EN | input | 1.8 V CMOS. High enables. Low removes all bias current and grounds VBIAS. |
| BAND | input | 1.8 V CMOS. Low selects the 1 GHz band (Cgs' switched in), high the 2.4 GHz band (Cgs' out, the second Rf string in). |
| VDD | supply | 1.62 V to 1.98 V. |
| VSS | ground | Substrate tie. |

| Band | BAND | Off-chip series coil | Switch |
|---|---|---|---|
| 1 GHz | low | 14 nH, Q of 8 at 1 GHz (11 ohm of series loss) | on: 4.5, 7.0, 4.4 and 2.0 ohm at tt, slow_hot, slow_cold and fast_cold, in series with Cgs' |
| 2.4 GHz | high | 5.4 nH, Q of 8 at 2.4 GHz (10.18 ohm of series loss) | off: 96, 111, 102 and 86 fF of drain junction and overlap in series with Cgs'; the second string's pfet on at 142, 306, 290 and 83 ohm |

Both come from the model bench's block runs on the leaf schematics at each corner: the on resistance is 1/gds of the switch with BAND low (figure model.r_switch_ohm), and the off capacitance is the drain junction, overlap and intrinsic gate-drain capacitance of the switch with BAND high (figure model.c_switch_off_ff). BAND may change while the amplifier runs: RFOUT steps by 11 to 35 mV at each edge and is back within 10 mV of its operating point within 3.5 ns (band bench).

## Layout

![The drawn lna](doc/lna_layout.png)

The layout is written in klayout.db scripts under layout/, one per block and one for the top cell (layout/lna.py), run with the kit's Python. Devices come from the kit's generators in Magic (layout/kit.py calls them in batch and reads back their terminals), and each device and wire is placed by the script. `make layout` writes build/layout/lna.gds and a GDS of each block. The PNG above comes from `make plots` (layout/render.py).

| Cell | Size | Contents and matching |
|---|---|---|
| lna_gate_bias | 106 x 104 um | Cblock turned so that its bottom-plate contact, RFIN, faces the pad; Rbig beside it |
| lna_core | 66 x 96 um | M1 as one row of 102 fingers of 3.75 um along the VSS rail, the end fingers dummies; MC just above it, centred under the RFOUT risers, with node X joined by one riser and X's strips on metal 1 only around their via bands; the 15 resistor units in two rows with a dummy at each end; Cfb and Cgs' above the resistors, beside each other with a VDD shield between them; the band switch, the second string's pfet and the inverter under the MIMs |
| lna_replica | 98 x 72.5 um | MR and MD in a row of 3.75 um fingers behind dummies, in line with M1's row at the core's right edge, MRC above MR at MC's height; OTA pair and pfet mirror each A B B A; load and reference strings in one row of 8 units; Cc |
| lna_bias | 171 x 90 um | MB1 in the middle of eight MB2 instances, dummies at the row ends; MI above MB1 with its cascode; MP1 and MP2 alternating in four rows; RB in a row of three units; the VCAS column with its pfet, diode, 15 kohm drop, 5 pF MIM and clamp |
| lna | 449 x 104 um | The four blocks on one VSS line, VDD joined above them, VBIAS and EN on met4 above the core and replica (EN's risers reach its run through met5 jumpers), VCAS on met4 from the bias through the replica to the core, BAND on met3 from the core to the top edge |

The drawn area is 46,910 um2 (figure lna.area_um2 of `signoff run signoff/lna_drawn.toml`). DRC is clean in the kit's KLayout deck and Magic's rules, and LVS matches, for lna and for each block on its own.

signoff does not run antenna rules, so we check the drawn lna against the kit's antenna rules with Magic outside CI (`make antenna`, record in [doc/antenna.md](doc/antenna.md)). Magic judges each net from one gate only, so the check runs on a copy of lna cut above each metal in turn, after a probe cell that it must flag. It finds no violation. The EN run on met4 once read 418 against the limit of 400, and now reaches its six gates through met5 jumpers (doc/notes/layout-en-antenna.md).

RFOUT and X are short. In the netlist extracted from the drawn lna (`signoff extract signoff/lna_drawn.toml lna`, capacitance only), RFOUT has 9.7 fF to VSS and 5.7 fF to X, and X has 43.5 fF to VSS and 7.9 fF to GATE. GATE has 63 fF to VSS and RFIN 138 fF, most of it Cblock's bottom plate. At 2.4 GHz Cblock is a few ohms, so RFIN's and GATE's wiring sit at the gate beside M1, and with them the 2.4 GHz match holds less of M1's width than the schematic suggests (doc/notes/cascode-2g4-wiring.md).

Each finger of M1 is contacted at one end at the generator's pitch. The capacitance-only extraction does not carry that gate resistance, about 4 ohm for 3.75 um fingers at L = 0.15 um (a hand figure from the poly's sheet resistance), which we estimate, without simulation, at under 0.15 dB of noise figure and gain.

## Placing the IP

We deliver the top cell lna in three views. `make layout` draws build/layout/lna.gds and writes its abstract, build/layout/lna.lef, beside it (layout/lef.py). Neither file is committed. The netlist that LVS compares is spice/lna.spice, which instantiates the four leaf blocks from their own files in spice/.

| View | File | Use |
|---|---|---|
| LEF | build/layout/lna.lef | placement and routing: size, pins and obstructions |
| GDS | build/layout/lna.gds | merged into the chip's layout |
| SPICE | spice/lna.spice with spice/lna_core.spice, lna_bias.spice, lna_replica.spice and lna_gate_bias.spice | chip-level LVS and simulation |

The macro is a block of 449.325 by 104.4 um with its origin at the lower left corner. Each pin holds all of its net's metal on the pin's layer, so VDD and VSS also reach into the cell. All other metal on li1 and met1 to met5 is obstruction. signoff's lef check judges the LEF against the GDS in every CI run (`signoff run signoff/lna_drawn.toml`).

| Port | Direction | Use | Layer | Where it meets the outline |
|---|---|---|---|---|
| RFIN | input | signal | met4 | a strip along the left edge, 0.52 to 1.0 um in, from y = 4.06 to 100.34 um |
| RFOUT | output | signal | met4 | bottom edge, x = 145.085 to 145.685 um |
| EN | input | signal | met4 | right edge, y = 95.0 to 95.8 um |
| BAND | input | signal | met3 | top edge, x = 172.165 to 172.765 um |
| VDD | inout | power | met2 | right edge, y = 87.0 to 90.0 um |
| VSS | inout | ground | met2 | bottom edge, a rail 3 um high along the full width |

The source and the series coil sit on the pad side of RFIN, and BAND must select the band that the coil is built for: 14 nH with a Q of 8 (11 ohm of series loss) with BAND low, or 5.4 nH with a Q of 8 at 2.4 GHz (10.18 ohm) with BAND high. EN and BAND are 1.8 V CMOS inputs, and RFOUT is designed for the mixer's 150 fF. The pad, its ESD protection and the package are not part of the IP, and their capacitance at RFIN moves the match.

## Results

Every figure below comes from `make typical CORNER=<corner>`, which runs `signoff sim signoff/lna.toml BENCH --corner <corner>` for each bench, at each of the four corners. Decks that instantiate lna (ac, noise, ac_2g4, noise_2g4, band, supply, function, twotone, stability, mixer_loads) simulate the netlist extracted from the drawn layout. Decks that probe devices by their schematic names or break the replica loop (loop, vdd_sweep, replica_op, bias_op, poly_noise, noise_split) join the leaf schematics, every block as transistors. The mismatch column is 20 fixed-seed samples at tt from the same run. Corners: tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 105 C, passives high), slow_cold (ss, 1.62 V, -40 C, passives high), fast_cold (ff, 1.98 V, -40 C, passives low). CI's `signoff run` makes the same runs and judges every row.

### 1 GHz band (BAND low, 14 nH)

| Parameter | Limit | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the EMF (ac) | 15 min | 18.80 | 19.39 | 18.96 | 17.85 | 18.46 to 18.97 | dB | extracted |
| Gain spread over corners and mismatch (goal gain_spread_db) | 2.0 max | | | | | 1.54 | dB | extracted |
| Gain at 100 MHz (ac) |  | 17.29 | 18.17 | 17.64 | 16.13 |  | dB | extracted |
| Transient gain, -40 dBm tone (function) | 15 min | 18.80 | 19.39 | 18.95 | 17.84 |  | dB | extracted |
| S11 at 1 GHz (ac) | -10 max | -25.5 | -20.6 | -19.8 | -27.5 |  | dB | extracted |
| Least Re(Zin) at the pad, 10 MHz to 20 GHz (ac) | 0 min | 1.77 | 2.36 | 1.83 | 1.07 |  | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac) | 0 min | 8.94 | 6.37 | 6.72 | 12.49 |  | ohm | extracted |
| Noise figure at 1 GHz, 290 K source (noise) | 5.0 max | 3.32 | 4.28 | 2.95 | 2.59 |  | dB | extracted |
| IIP3, two-tone transient (twotone, stretch) | -12 min | -4.0 | -4.3 | -5.7 | -3.5 |  | dBm | extracted |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.085 | 0.099 | 0.113 | 0.079 |  | dB | model, extracted |

### 2.4 GHz band (BAND high, 5.4 nH)

| Parameter | Limit | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| Gain at 2.4 GHz, Vout over half the EMF (ac_2g4) | 15 min | 17.41 | 18.01 | 17.61 | 16.32 | 17.01 to 17.60 | dB | extracted |
| Gain spread over corners and mismatch (goal gain_spread_2g4_db) | 2.0 max | | | | | 1.69 | dB | extracted |
| S11 at 2.4 GHz (ac_2g4) | -10 max | -14.2 | -12.2 | -12.6 | -14.1 |  | dB | extracted |
| Least Re(Zin) at the pad, 10 MHz to 20 GHz (ac_2g4) | 0 min | 1.05 | 0.96 | 0.95 | 1.04 |  | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac_2g4) | 0 min | 8.86 | 6.33 | 6.68 | 12.37 |  | ohm | extracted |
| Noise figure at 2.4 GHz, 290 K source (noise_2g4) | 5.0 max | 3.95 | 4.82 | 3.44 | 3.22 |  | dB | extracted |
| IIP3, two-tone transient (twotone_2g4, stretch) | -12 min | -4.8 | -5.6 | -7.0 | -3.7 |  | dBm | extracted |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.147 | 0.182 | 0.135 | 0.073 |  | dB | model, extracted |
| RFOUT within 10 mV after each BAND edge (band) | 20 max | 0.0028 | 0.0035 | 0.0029 | 0.0022 |  | us | extracted |

### Both bands: supply, bias and stability

| Parameter | Limit | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| Supply current, enabled (supply) | 4 max | 3.33 | 3.32 | 2.44 | 3.48 |  | mA | extracted |
| Supply current, EN low (supply) |  | 0.007 | 0.023 | 0.010 | 0.003 |  | uA | extracted |
| Output settled within 10 mV, from the ramp start (supply) | 20 max | 12.0 | 13.5 | 12.8 | 11.0 |  | us | extracted |
| Bias start, worse of ramp and EN restart (supply) | 20 max | 7.8 | 8.0 | 8.5 | 7.8 |  | us | extracted |
| Least mu, pad to RFOUT, 100 MHz to 20 GHz, BAND low (stability) | 1.0 min | 1.57 | 1.59 | 1.62 | 1.48 |  |  | extracted |
| Least mu, pad to RFOUT, 100 MHz to 20 GHz, BAND high (stability) | 1.0 min | 1.46 | 1.53 | 1.55 | 1.33 |  |  | extracted |
| S12 at 1 GHz, BAND low (stability, stretch) | -24 max | -26.8 | -27.9 | -27.5 | -25.8 |  | dB | extracted |
| S12 at 2.4 GHz, BAND high (stability, stretch) | -24 max | -25.7 | -26.8 | -26.4 | -24.7 |  | dB | extracted |
| Least Re(Zin) at the pad with series-inductive mixer loads, BAND low (mixer_loads) | 0 min | 1.77 | 2.36 | 1.83 | 1.07 |  | ohm | extracted |
| The same, BAND high (mixer_loads) | 0 min | 1.03 | 0.93 | 0.92 | 1.05 |  | ohm | extracted |
| Replica loop phase margin (loop) | 60 min | 82.4 | 83.3 | 82.2 | 81.7 |  | deg | schematic |
| Core current change over 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.80 | 1.00 | 1.69 | 1.23 |  | % | schematic |
| gm*Rf change over 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.62 | 0.83 | 1.36 | 1.05 |  | % | schematic |
| Core current sigma over mean (replica_op) | 4 max | | | | | 2.5 | % | schematic |
| Least Vds - Vdsat over the OTA devices (replica_op) | 50 min | 387 | 152 | 185 | 322 |  | mV | schematic |
| M1 Vds - Vdsat (replica_op) | 50 min | 192 | 202 | 166 | 194 |  | mV | schematic |
| MC Vds - Vdsat (replica_op) | 50 min | 926 | 581 | 908 | 1231 |  | mV | schematic |
| gm*Rf from the model's block runs (model) | 45 to 55 | 51.0 | 52.8 | 50.2 | 48.4 |  |  | schematic |

IIP3 is a stretch row of the specification, asked at tt only, and the project holds the 2.4 GHz IIP3 the same way. The other corners come from one `signoff sim signoff/lna.toml twotone --corner CORNER` (and twotone_2g4) each, for reference. The band-settling figure is in microseconds because its row is, so a figure of 0.003 us is 3 ns. mu and S12 come from ngspice's sp analysis with 50 ohm ports, a DC block at port 2 and no mixer load. The rows at every corner also hold at the seven crossings of process, supply, temperature and passives in doc/crossings.md (`make crossings`), in both bands, apart from the supply current, which the specification limits at tt alone and which reads 4.65 to 4.72 mA at the three hot crossings with low passives. Over the 300-sample mismatch runs at tt (doc/mismatch.md, `make mismatch`) the extracted gain spans 18.40 to 19.19 dB at 1 GHz and 16.93 to 17.86 dB at 2.4 GHz, and the core current's sigma over mean is 3.2 % on the leaf schematics. The reference node sits -12.9 to 16.3 mV from the replica drain over those samples, past the 10 mV of the replica_tracking row, which is judged without mismatch. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives Min, Typ and Max over the corners of both bands with their curves and the 1 GHz noise split by part.

The cascode made the die unconditionally stable in both bands (least mu 1.33 against 0.57 to 0.64 before) and cut the worst 1 GHz noise figure from 4.45 to 4.28 dB, but five of the design's targets are not met, though every row is. They stand in signoff/pending with their best figures: the worst 1 GHz noise figure (target 4.1 dB), the supply current at tt (3.3 against 2.6 mA) and at the hot crossings (4.65 to 4.72 against 4 mA), S11 at 2.4 GHz at the slow corners (-12.2 against -14 dB) and the worst 2.4 GHz noise figure (4.82 against 4.1 dB). Without Cgd's noiseless real part the 2.4 GHz band needs its own feedback string, and with the pad's and gate's wiring it holds its noise row only at eight MI fingers, the same core current as before (doc/notes/cascode-2g4-wiring.md).

## Sizing

sizing/fit.py fits EKV's slope factor, specific current, threshold and Early voltage of nfet_01v8 at each corner from ngspice sweeps, tables M1 at its cascoded Vds on 3 to 5 um fingers at L = 0.15 um and MC with its source on X, solves the beta multiplier and VCAS of lna_bias from the kit's transistors, and runs .noise on one finger of M1 and of MC at each density and corner, so the channel noise comes from the kit and not from a fixed factor. It writes sizing/nfet_params.json, which CI rebuilds and compares.

sizing/size.py solves the nodes RFIN, GATE, X, RFOUT and FB in both bands at every corner, with the extracted wiring of the drawn lna, Rf and the second string as ladders of resistor units and the noise of every part. Rows are held with margins for extraction and mismatch. The targets then follow in order: S11 at -14 dB in both bands, a worst 2.4 GHz gain of 15.8 dB, gm*Rf within 47 to 53, a worst 1 GHz noise figure of 4.1 dB and 2.6 mA at tt. A target that no core of the search meets together with the rows and the targets before it is set aside and printed with the best figure reached. The pick is the least current that meets the rest, then the lowest worst 1 GHz noise figure, then the largest worst 2.4 GHz gain. `make sizing` (sizing/report.py) prints the pick beside the built core of spice/lna_core.spice, with MI from spice/lna_bias.spice and the coil from benches/ac_2g4.sp, and the nodal noise figure beside that of the leaf schematics run live in ngspice (sizing/lna_leaf.sp), which agree within 0.15 dB. The pick is the built core in every size. Two targets are out of reach: the worst 1 GHz noise figure (4.08 dB nodal, 4.33 dB with the margin) and the supply current (3.29 mA), because below eight MI fingers no core keeps the 2.4 GHz noise figure under its row with the wiring of the drawn pad and gate (doc/notes/cascode-2g4-wiring.md).

## Running it

The machine needs ngspice, Magic, Icarus Verilog (iverilog and vvp, with -g2012 classes), the sky130A PDK under `$PDK_ROOT`, a Python with the klayout module (`$PYTHON_EXE`), Python 3 with numpy, pytest and matplotlib (benches/curves/plot.py and its tests import it), and `signoff`, the project's sign-off tool. `.ci/run` checks for these, installs the Python packages in build/venv (klayout too, where the machine's Python lacks it) and the Debian packages it lacks, then runs the tests.

```
make layout             # build/layout/lna.gds and one GDS per block, from the scripts in layout/
make typical            # every bench at tt, with each row's verdict (CORNER=slow_hot for another corner)
make crossings          # doc/crossings.md: the short benches at the seven crossings, both bands
make mismatch           # doc/mismatch.md: ac, ac_2g4 and replica_op over 300 mismatch samples
make plots              # doc/lna_layout.png
make curves             # doc/curve_*.png of the datasheet in both bands, from the extracted lna and the model
make linearity          # doc/linearity.md and doc/curve_linearity.png: the model over input power in both bands
make antenna            # doc/antenna.md: Magic's antenna check of the drawn lna, per metal
make sizing             # the sizing's pick and the built core, per band and corner
make model-check        # the model's self-checking Icarus testbench, model/lna_tb.sv
bash .ci/run            # layout and sizing fit rebuilt, unit tests, signoff run on every configuration, pending list
```

The targets that simulate the drawn lna (typical, crossings, mismatch, curves, linearity) draw it first, so they run in any order on a fresh clone. `make test` is the test command that `.ci/run` calls. It rebuilds the sizing fit from fresh ngspice sweeps (build/sizing/nfet_params.json), draws the layout, runs the model's Icarus testbench and pytest on tests/, and runs `signoff run` on each configuration in signoff/. `.ci/run` then prints signoff/pending.

`signoff` judges the project against the specification's limits at every corner, with mismatch where a row asks for it. signoff/lna.toml (kind models) holds every row of the specification and the project's own rows, the 2.4 GHz rows among them, with lna drawn, so decks that instantiate lna simulate its extraction. signoff/lna_drawn.toml (kind analog) holds DRC, LVS and extraction of lna and of each block, and the gain row on lna alone. Both plant the faults in tests/faults/ into a copy of the project. The last line of each run is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints, with what is not built yet.

## Verification

Benches are plain ngspice decks in benches/. They drive RFIN from 50 ohm through the band's coil with its loss, load RFOUT with a 150 fF cap_mim_m3_1, and drive EN and BAND through 1 kohm each. Decks that include spice/lna.spice simulate the drawn lna. Decks that probe a device by its schematic name or break the replica loop include benches/lna_joined.spice, the leaf schematics joined as in lna with estimated wire loads, because the extracted devices are renumbered.

| Bench | Prints | Method | Netlist |
|---|---|---|---|
| ac | gain_db, gain_100m_db, s11_db, zin_re_min_ohm, zout_re_min_ohm | BAND low, 14 nH; AC, 10 MHz to 20 GHz, then a test current into RFOUT | extracted |
| ac_2g4 | gain_db, s11_db, zin_re_min_ohm, zout_re_min_ohm | BAND high, 5.4 nH; the same at 2.4 GHz | extracted |
| noise | nf_db | BAND low; .noise at 1 GHz against a 290 K source | extracted |
| noise_2g4 | nf_db | BAND high; .noise at 2.4 GHz against a 290 K source | extracted |
| band | band_settle_us, settle_rise_us, settle_fall_us, step_rise_mv, step_fall_mv | 62 us transient from the operating point, BAND up at 2 us and down at 32 us with 1 ns edges | extracted |
| poly_noise | rf_unit_share | .noise, share of one Rf unit | leaf schematics |
| noise_split | nf_db and each part's share of the source's noise (M1, its flicker part, MC, coil, Rf, Ro, band switch, Rbig, the rest) | BAND low; .noise at 1 GHz, for the datasheet; no row reads it | leaf schematics |
| stability | mu_1g, mu_2g4, s12_1g_db, s12_2g4_db | sp analysis of the two-port from the pad to RFOUT, 50 ohm ports, DC block at port 2, 100 MHz to 20 GHz, in both bands | extracted |
| mixer_loads | zin_re_min_1g_ohm, zin_re_min_2g4_ohm | The mixer as 1, 3 or 10 nH in series with 50 fF, 150 fF or 1 pF, least real part into the pad from 100 MHz to 20 GHz, in both bands with their coils | extracted |
| supply | idd_ma, idd_off_ua, settle_us, bias_start_us, vcas_settle_us | 105 us transient from all-zero: 10 us ramp of VDD and EN, EN low from 60 to 65 us, references from the operating point | extracted |
| loop | pm_deg, ugf_mhz, dc_gain_db | Voltage and current injection at the VBIAS to RGATE break | leaf schematics |
| vdd_sweep | i_core_dev_pct, gm_rf_dev_pct | VDD rests at 1.62 V, then walks to 1.98 V in 100 us; worst change against the corner's own supply | leaf schematics |
| function | gain_db | 30 ns transient of a -40 dBm tone from the operating point, DFT over the last 10 cycles | extracted |
| twotone | iip3_dbm | 980 and 1020 MHz at -30 dBm each, benches/iip3.py on the last 50 ns | extracted |
| twotone_2g4 | iip3_dbm | BAND high, 5.4 nH; 2380 and 2420 MHz at -30 dBm each, the same post script | extracted |
| replica_op | ota_margin_mv, itail_pct, d_err_mv, i_core_ma, m1_margin_mv, mc_margin_mv | lna_bias and lna_replica with the core, operating point from a transient | leaf schematics |
| bias_op | iref_off_ua, start_us | lna_bias alone | schematic |
| model | gain_err_db, gain_2g4_err_db, gain_db, gain_2g4_db, transistor_gain_db, transistor_gain_2g4_db, gm_rf, the model's parameters | benches/model/model.sh: block runs, parameters, model/lna.sv in Icarus with a 1 GHz tone, then BAND high and a 2.4 GHz tone, the ac and ac_2g4 decks | model, leaf schematics, extracted |

The supply and band benches print 1000 us when the transient ends off the operating point (in the supply bench RFOUT, the bias current or VCAS), or when the operating point has less than half the design drop across the reference resistor or across Ro. The planted faults in tests/faults/ are slips in the circuit or the layout:

| Fault | Slip | Caught by |
|---|---|---|
| startup_cut | start-up kick of the beta multiplier removed, in spice/ and in the drawn bias block | row settle, signoff/lna.toml |
| ota_tail_open | OTA tail left open between bias and replica, in spice/ and in the drawn top cell | row settle, signoff/lna.toml |
| band_inverted | band switch driven by BAND instead of its inverse, in spice/ and in the drawn core | row s11 (1 GHz), signoff/lna.toml |
| replica_finger_short | MR drawn with eight of M1's fingers instead of ten, in spice/ and in the drawn replica block | row gm_rf, signoff/lna.toml |
| vcas_drop_bypassed | the VCAS diode's source on VSS instead of on its resistor drop, in spice/ and in the drawn bias block, so M1 leaves saturation | row core_headroom, signoff/lna.toml |
| bias_pins_swapped | IREF and ITAIL swapped where the top cell's wires meet the bias block | lvs, signoff/lna_drawn.toml |

Each circuit fault redraws the GDS in its build step (`make layout`), because the benches simulate the extracted lna. The design review and the test behind each of its findings are in doc/design_review.rst, and the design failures met so far are in doc/notes/.

## Real-number model

model/lna.sv models the amplifier in both bands for system simulation in SystemVerilog reals. At time zero it solves the node equations of each band in complex numbers, at the band's frequency with the band's coil, and keeps the gain, the input resistance and S11 of both. The nodes are the pad, the gate, M1's drain X, RFOUT, FB, the band switch's node and the second Rf string's switch node. M1's gm drives X, the cascode MC's gm and gmbs and its gds join X to RFOUT, M1's Cgd bridges the gate and X, and MC's Cgd loads RFOUT against VCAS, an AC ground. Cgs' is a branch of its own, the MIM in series with the switch, which is its on resistance with BAND low and its off capacitance with BAND high, beside the switch node's extracted capacitance. The second Rf string joins FB through its pfet's on resistance with BAND high and hangs from RFOUT with BAND low. In time the model applies the band's gain magnitude with added noise from a seeded random term and a cubic term for compression and IM3, each from its own band, and carries the enable's settling. A BAND edge moves the gain to the other band's with the switch's time constant. Its input is the available source voltage (half the EMF) and its output RFOUT about its operating point. With EN or BAND other than exactly 0 or 1 its output is NaN, because a real can't hold X.

Its parameters come from the model bench at each corner. benches/model/model.sh runs block runs of the leaf schematics (benches/model/blocks.sp, enable.sp, band.sp, twotone.sp and twotone_2g4.sp), among them the switch's gds with BAND low and its drain capacitance with BAND high, reads the extracted lna's capacitors pair by pair with the switch's drain as a node of its own, runs .noise on it in both bands, writes the parameters with benches/model/params.py into the run's folder, runs the model in Icarus with a 1 GHz tone, raises BAND and runs a 2.4 GHz tone (benches/model/tone.sv, read by benches/model/readout.py), and runs the ac and ac_2g4 decks on the extracted lna in the same command. Nothing is cached. model/lna_tb.sv is the model's self-checking testbench (`make model-check`, part of `make test`): the low-frequency gain and input resistance against the feedback amplifier with the cascode's equivalent source in both bands, the reduction to a single device when MC's gm is made very large, M1's Cgd seeing a Miller factor of 1 + gm1/gm_c, the second string in parallel with Rf with BAND high, Cgs' through the on switch against its shunt equivalent, the 2.4 GHz solution against the 1 GHz solution of the same circuit moved to 2.4 GHz with the open switch folded in, the tone gain against the node solution, compression and noise in each band, the gain one time constant after a BAND edge with EN high, EN low, settling with the model's time constant, and NaN for an unknown or floating EN or BAND.
