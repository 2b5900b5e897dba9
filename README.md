# heirloom-lna: 1 GHz resistive-feedback LNA in SKY130

heirloom-lna is a single-ended common-source low-noise amplifier with resistive shunt feedback, for the receiver of a sub-GHz IoT radio on the SKY130 open PDK. It gives about 17.5 dB of gain at 1 GHz with a noise figure under 3.4 dB, from a 50 ohm source through an off-chip 14 nH coil, into the mixer's 150 fF. The whole amplifier except the coil and the load is drawn in 0.040 mm2, and every figure below is simulated on its extracted layout unless it says otherwise. The datasheet is [doc/datasheet.md](doc/datasheet.md).

A plain mirror-biased stage drifts in gain and input match, because its inversion level and load drop move with temperature and supply. Here a beta-multiplier constant-gm bias sets gm to a multiple of 1/RB, where RB is built from the same res_high_po unit as the feedback resistor Rf and the load Ro. A scaled replica of the core, closed by a five-transistor OTA, sets the core's gate so that the core carries exactly 20 times the reference current at its own drain voltage. gm*Rf and gm*Ro are then resistor ratios, and so are the gain and the input resistance, from 1.62 to 1.98 V and -40 to 105 C. No trim is used.

## Block diagram

```
          off chip                    lna (everything in this box)
 50 ohm  14 nH, Q 8   +-------------------------------------------------------------+
 EMF ---/\/\---mmm----+ RFIN --||-- GATE --+----------------------+                  |
                      |      Cblock        |   lna_core           |                  |
                      |      18.9 pF       |   M1 640/0.15 um,    +------------------+--- RFOUT --- 150 fF
                      |             Rbig   |   Ro, Rf + Cfb, Cgs' |                  |    (mixer)
                      |   lna_gate_bias --/\/\--+                                     |
                      |                 20 kohm |                                     |
                      |                       VBIAS = RGATE <-- lna_replica          |
                      |                                  MR = M1/20, 20*Ro,          |
                      |                                  5T OTA, pfet stage, MD      |
                      |                                    ^ IREF 100 uA  ^ ITAIL    |
 EN ------------------+-------------------------------> lna_bias: beta multiplier,   |
 VDD, VSS ------------+                                  RB, start-up, enable        |
                      +-------------------------------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| lna_core | spice/lna_core.spice | M1 (100 fingers of 6.4 um, L 0.15 um, 2.0 mA), Ro of four res_high_po units in parallel (264 ohm), Rf of twelve units (1.41 kohm) behind a 3 pF MIM, Cgs' of 0.3 pF |
| lna_bias | spice/lna_bias.spice | Cascoded beta multiplier (MB1 60/1 um, K = 8, RB one unit), start-up kick, enable, IREF and ITAIL sinks |
| lna_replica | spice/lna_replica.spice | MR (5 fingers of M1), 20*Ro load, reference resistor, nfet-pair OTA with 5.2 pF compensation, pfet stage, diode MD, VBIAS clamp |
| lna_gate_bias | spice/lna_gate_bias.spice | Cblock (18.9 pF MIM, bottom plate on RFIN) and Rbig (20 kohm res_high_po) |
| lna | spice/lna.spice | The four blocks, joined |

Every block is a SPICE subcircuit on sky130_fd_pr nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with junction areas on every MOSFET. The resistor unit is res_high_po of w = 2.85 um and l = 8 um (1.05 kohm at tt). The core's sizes come from sizing/size.py, which fits EKV's slope factor, specific current, threshold and Early voltage of nfet_01v8 at each corner (sizing/fit.py, from ngspice sweeps) and applies the method of S. Bourdel et al., "A gm/ID Design Methodology for 28 nm FD-SOI CMOS Resistive Feedback LNAs", IEEE ICECS 2021, sections II to IV. The inversion coefficient is EKV's, IC = ID / (2 n mu Cox Ut^2 W/L). The sizing chose Cgs' of 0.69 pF against estimated wire loads. On the extracted layout the match was re-centred with Cgs' alone to 0.3 pF, the coil held at 14 nH (doc/notes/extraction-parasitics.md).

## Interface

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF pad side of the DC block. The coil and the source are off chip. |
| RFOUT | output | Core drain, at VDD - D (D is 0.52 V at tt). Drives the mixer (150 fF). |
| EN | input | 1.8 V CMOS. High enables. Low removes all bias current and grounds VBIAS. |
| VDD | supply | 1.62 V to 1.98 V. |
| VSS | ground | Substrate tie. |

## Layout

![The drawn lna](doc/lna_layout.png)

The layout is written in klayout.db scripts under layout/, one per block and one for the top cell (layout/lna.py), run with the kit's Python. Devices come from the kit's generators in Magic (layout/kit.py calls them in batch and reads back their terminals), and each device and wire is placed by the script. `make layout` writes build/layout/lna.gds and a GDS of each block. The PNG above comes from `make plots` (layout/render.py).

| Cell | Size | Contents and matching |
|---|---|---|
| lna_gate_bias | 106 x 104 um | Cblock turned so that its bottom-plate contact, RFIN, faces the pad; Rbig beside it |
| lna_core | 61 x 72 um | M1 as one row of 102 fingers, the end fingers dummies, gate pads joined by met1 bars at both ends; the 16 resistor units in one row of 18 with a dummy at each end; Cfb and Cgs' between the two |
| lna_replica | 90 x 72.5 um | MR and MD in a row of 6.4 um fingers behind dummies, in line with M1's row at the core's right edge; OTA pair and pfet mirror each A B B A; load and reference strings in one row of 12 units; Cc |
| lna_bias | 117 x 90 um | MB1 in the middle of eight MB2 instances, dummies at the row ends; MP1 and MP2 alternating in four rows; RB in a row of three units |
| lna | 382 x 106 um | The four blocks on one VSS line, VDD joined above them, VBIAS and EN on met4 above the core and replica |

The drawn area is 40,371 um2 (figure lna.area_um2 of `signoff run signoff/lna_drawn.toml`). DRC is clean in the kit's KLayout deck and Magic's rules, and LVS matches, for lna and for each block on its own. Each finger of M1 is contacted at one end at the generator's pitch. The capacitance-only extraction does not carry that gate resistance, about 7 ohm, which we estimate, without simulation, at 0.2 dB of noise figure and 0.3 dB of gain.

## Results

Every figure below comes from `make typical CORNER=<corner>`, which runs `signoff sim signoff/lna.toml BENCH --corner <corner>` for each bench, at each of the four corners. Decks that instantiate lna (ac, noise, supply, function, twotone) simulate the netlist extracted from the drawn layout. Decks that probe devices by their schematic names or break the replica loop (loop, vdd_sweep, replica_op, bias_op, poly_noise) join the leaf schematics, every block as transistors. The mismatch column is 20 fixed-seed samples at tt from the same run. Corners: tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 105 C, passives high), slow_cold (ss, 1.62 V, -40 C, passives high), fast_cold (ff, 1.98 V, -40 C, passives low). CI's `signoff run` makes the same runs and judges every row.

| Parameter | Limit | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the EMF (ac) | 15 min | 17.53 | 17.41 | 17.30 | 17.58 | 17.33 to 17.76 | dB | extracted |
| Gain spread, corners and mismatch | 2.0 max | | | | | 0.46 | dB | extracted |
| Gain at 100 MHz (ac) | | 18.34 | 18.82 | 18.53 | 17.95 | | dB | extracted |
| Transient gain, -40 dBm tone (function) | 15 min | 17.53 | 17.41 | 17.30 | 17.58 | | dB | extracted |
| S11 at 1 GHz (ac) | -10 max | -17.9 | -22.9 | -21.8 | -14.2 | | dB | extracted |
| Least Re(Zin) at the pad, 10 MHz to 20 GHz (ac) | 0 min | 0.49 | 0.36 | 0.36 | 0.69 | | ohm | extracted |
| Least Re(Z) into RFOUT, 10 MHz to 20 GHz (ac) | 0 min | 1.88 | 1.34 | 1.42 | 2.69 | | ohm | extracted |
| Noise figure at 1 GHz, 290 K source (noise) | 5.0 max | 2.59 | 3.33 | 2.20 | 2.00 | | dB | extracted |
| Replica loop phase margin (loop) | 60 min | 75.2 | 78.1 | 75.6 | 70.5 | | deg | schematic |
| Supply current, enabled (supply) | 4 max | 2.39 | 2.39 | 1.75 | 2.48 | | mA | extracted |
| Supply current, EN low (supply) | | 0.006 | 0.026 | 0.009 | 0.003 | | uA | extracted |
| Output settled within 10 mV, from the ramp start (supply) | 20 max | 11.8 | 11.1 | 10.8 | 11.5 | | us | extracted |
| Bias start, worse of ramp and EN restart (supply) | 20 max | 7.6 | 7.9 | 8.5 | 7.8 | | us | extracted |
| IIP3, two-tone transient (twotone, stretch) | -12 min | -4.3 | -3.3 | -5.8 | -4.6 | | dBm | extracted |
| Core current change over 1.62 to 1.98 V (vdd_sweep) | 5 max | 0.97 | 1.25 | 1.98 | 1.47 | | % | schematic |
| gm*Rf change over 1.62 to 1.98 V (vdd_sweep) | 5 max | 2.13 | 0.86 | 3.55 | 3.59 | | % | schematic |
| Core current sigma over mean (replica_op) | 4 max | | | | | 2.4 | % | schematic |
| Model gain less transistor gain, magnitude (model) | 0.5 max | 0.054 | 0.081 | 0.065 | 0.059 | | dB | model, extracted |
| gm*Rf from the model's block runs (model) | 45 to 55 | 50.2 | 50.6 | 48.0 | 51.2 | | | schematic |

IIP3 is a stretch row of the specification, asked at tt only; the other corners are printed for reference. The rows at every corner also hold at the seven crossings of process, supply, temperature and passives in doc/crossings.md (`make crossings`). The 300-sample mismatch runs at tt are in doc/mismatch.md (`make mismatch`). Over those samples the extracted gain spans 17.26 to 17.80 dB, a spread of 0.55 dB with the corners, and the core current's sigma over mean is 3.1 % on the leaf schematics. In one of the 300 samples the replica drain sits 10.4 mV from the reference node, past the 10 mV of the project's replica_tracking row, which is judged without mismatch. The real-number model agrees with the extracted transistors' gain within 0.08 dB at every corner (row model_gain, limit 0.5 dB). The datasheet, [doc/datasheet.md](doc/datasheet.md), gives Min, Typ and Max over the corners with the curves, the model's figures and the linearity records.

## Running it

The machine needs ngspice, Magic, Icarus Verilog (iverilog and vvp, with -g2012 classes), the sky130A PDK under `$PDK_ROOT`, a Python with the klayout module (`$PYTHON_EXE`), Python 3 with numpy, pytest and matplotlib (benches/curves/plot.py and its tests import it), and `signoff`, the project's sign-off tool. `.ci/run` checks for these, installs the Python packages in build/venv (klayout too, where the machine's Python lacks it) and the Debian packages it lacks, then runs the tests.

```
make layout             # build/layout/lna.gds and one GDS per block, from the scripts in layout/
make typical            # every bench at tt, with each row's verdict (CORNER=slow_hot for another corner)
make crossings          # doc/crossings.md: the short benches at the seven crossings
make mismatch           # doc/mismatch.md: ac and replica_op over 300 mismatch samples
make plots              # doc/lna_layout.png
make curves             # doc/curve_*.png of the datasheet, from the extracted lna
make linearity          # doc/linearity.md and doc/curve_linearity.png: the model over input power
make model-check        # the model's self-checking Icarus testbench, model/lna_tb.sv
bash .ci/run            # layout and sizing fit rebuilt, unit tests, signoff run on every configuration, pending list
```

`make test` is the test command that `.ci/run` calls. It rebuilds the sizing fit from fresh ngspice sweeps (build/sizing/nfet_params.json), draws the layout, runs the model's Icarus testbench and pytest on tests/, and runs `signoff run` on each configuration in signoff/. `.ci/run` then prints signoff/pending. `make sizing` prints the sizing script's choice and its predicted figures per corner.

`signoff` judges the project against the specification's limits at every corner, with mismatch where a row asks for it. signoff/lna.toml (kind models) holds every row of the specification and the project's own rows, with lna drawn, so decks that instantiate lna simulate its extraction. signoff/lna_drawn.toml (kind analog) holds DRC, LVS and extraction of lna and of each block, and the gain row on lna alone. Both plant the faults in tests/faults/ into a copy of the project. The last line of each run is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

## Verification

Benches are plain ngspice decks in benches/. They drive RFIN from 50 ohm through the 14 nH coil with its 11 ohm loss, load RFOUT with a 150 fF cap_mim_m3_1, and drive EN through 1 kohm. Decks that include spice/lna.spice simulate the drawn lna. Decks that probe a device by its schematic name or break the replica loop include benches/lna_joined.spice, the leaf schematics joined as in lna with estimated wire loads, because the extracted devices are renumbered.

| Bench | Prints | Method | Netlist |
|---|---|---|---|
| ac | gain_db, gain_100m_db, s11_db, zin_re_min_ohm, zout_re_min_ohm | AC, 10 MHz to 20 GHz, then a test current into RFOUT | extracted |
| noise | nf_db | .noise at 1 GHz against a 290 K source | extracted |
| poly_noise | rf_unit_share | .noise, share of one Rf unit | leaf schematics |
| supply | idd_ma, idd_off_ua, settle_us, bias_start_us | 105 us transient from all-zero: 10 us ramp of VDD and EN, EN low from 60 to 65 us, references from the operating point | extracted |
| loop | pm_deg, ugf_mhz, dc_gain_db | Voltage and current injection at the VBIAS to RGATE break | leaf schematics |
| vdd_sweep | i_core_dev_pct, gm_rf_dev_pct | VDD rests at 1.62 V, then walks to 1.98 V in 100 us; worst change against the corner's own supply | leaf schematics |
| function | gain_db | 30 ns transient of a -40 dBm tone from the operating point, DFT over the last 10 cycles | extracted |
| twotone | iip3_dbm | 980 and 1020 MHz at -30 dBm each, benches/iip3.py on the last 50 ns | extracted |
| replica_op | ota_margin_mv, itail_pct, d_err_mv, i_core_ma | lna_bias and lna_replica with the core, operating point from a transient | leaf schematics |
| bias_op | iref_off_ua, start_us | lna_bias alone | schematic |
| model | gain_err_db, gain_db, transistor_gain_db, gm_rf, the model's parameters | benches/model/model.sh: block runs, parameters, model/lna.sv in Icarus with a 1 GHz tone, the ac deck | model, leaf schematics, extracted |

The supply bench prints 1000 us for settle and start when the transient ends off the operating point, or when the operating point has less than half the design drop across the reference resistor or across Ro. The planted faults in tests/faults/ are slips in the circuit or the layout:

| Fault | Slip | Caught by |
|---|---|---|
| startup_cut | start-up kick of the beta multiplier removed, in spice/ and in the drawn bias block | row settle, signoff/lna.toml |
| ota_tail_open | OTA tail left open between bias and replica, in spice/ and in the drawn top cell | row settle, signoff/lna.toml |
| replica_finger_short | MR drawn with four of M1's fingers instead of five, in spice/ and in the drawn replica block | row gm_rf, signoff/lna.toml |
| bias_pins_swapped | IREF and ITAIL swapped where the top cell's wires meet the bias block | lvs, signoff/lna_drawn.toml |

Each circuit fault redraws the GDS in its build step (`make layout`), because the benches simulate the extracted lna. The design review and the test behind each of its findings are in doc/design_review.rst, and the design failures met so far are in doc/notes/.

## Real-number model

model/lna.sv models the amplifier for system simulation in SystemVerilog reals: the 1 GHz gain solved from the gate and drain node equations in complex numbers, the input resistance, added noise from a seeded random term, a cubic term for compression and IM3, the enable and the start-up settling. Its input is the available source voltage (half the EMF) and its output RFOUT about its operating point. With EN other than exactly 0 or 1 its output is NaN, because a real can't hold X.

Its parameters come from the model bench at each corner. benches/model/model.sh runs block runs of the leaf schematics (benches/model/blocks.sp, enable.sp, twotone.sp), reads the extracted lna's capacitors pair by pair and runs .noise on it, writes the parameters with benches/model/params.py into the run's folder, runs the model in Icarus with a 1 GHz tone (benches/model/tone.sv, read by benches/model/readout.py), and runs the ac deck on the extracted lna in the same command. Nothing is cached. model/lna_tb.sv is the model's self-checking testbench (`make model-check`, part of `make test`): the low-frequency limit against eqs. 2 and 7, the gain against the node solution, compression, noise, EN low, settling with the model's time constant, and NaN for an unknown or floating EN.
