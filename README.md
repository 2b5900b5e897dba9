# heirloom-lna: 1 GHz resistive-feedback LNA in SKY130

heirloom-lna is a single-ended common-source low-noise amplifier with resistive shunt feedback, for the receiver of a sub-GHz IoT radio on the SKY130 open PDK. It gives about 18 dB of gain at 1 GHz with a noise figure under 3.5 dB, from a 50 ohm source through an off-chip 14 nH coil, into the mixer's 150 fF.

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
| lna_core | spice/lna_core.spice | M1 (100 fingers of 6.4 um, L 0.15 um, 2.0 mA), Ro of four res_high_po units in parallel (264 ohm), Rf of twelve units (1.41 kohm) behind a 3 pF MIM, Cgs' of 0.69 pF |
| lna_bias | spice/lna_bias.spice | Cascoded beta multiplier (MB1 60/1 um, K = 8, RB one unit), start-up kick, enable, IREF and ITAIL sinks |
| lna_replica | spice/lna_replica.spice | MR (5 fingers of M1), 20*Ro load, reference resistor, nfet-pair OTA with 5.2 pF compensation, pfet stage, diode MD, VBIAS clamp |
| lna_gate_bias | spice/lna_gate_bias.spice | Cblock (18.9 pF MIM, bottom plate on RFIN) and Rbig (20 kohm res_high_po) |
| lna | spice/lna.spice | The four blocks and estimated wire loads |

Every block is a SPICE subcircuit on sky130_fd_pr nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with junction areas on every MOSFET. The resistor unit is res_high_po of w = 2.85 um and l = 8 um (1.05 kohm at tt). The core's sizes come from sizing/size.py, which fits EKV's slope factor, specific current, threshold and Early voltage of nfet_01v8 at each corner (sizing/fit.py, from ngspice sweeps) and applies the method of S. Bourdel et al., "A gm/ID Design Methodology for 28 nm FD-SOI CMOS Resistive Feedback LNAs", IEEE ICECS 2021, sections II to IV. The inversion coefficient is EKV's, IC = ID / (2 n mu Cox Ut^2 W/L).

## Interface

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF pad side of the DC block. The coil and the source are off chip. |
| RFOUT | output | Core drain, at VDD - D (D is 0.52 V at tt). Drives the mixer (150 fF). |
| EN | input | 1.8 V CMOS. High enables. Low removes all bias current and grounds VBIAS. |
| VDD | supply | 1.62 V to 1.98 V. |
| VSS | ground | Substrate tie. |

## Results

All figures below come from `signoff run signoff/lna.toml` on the schematic, every block as transistors with junction areas and estimated wire loads. Nothing is drawn or extracted yet, so no figure is from an extracted layout. The mismatch column is 20 fixed-seed samples at tt. Corners: tt (1.8 V, 27 C), slow_hot (ss, 1.62 V, 105 C, passives high), slow_cold (ss, 1.62 V, -40 C, passives high), fast_cold (ff, 1.98 V, -40 C, passives low).

| Parameter | Limit | tt | slow_hot | slow_cold | fast_cold | Mismatch at tt | Unit |
|---|---|---|---|---|---|---|---|
| Gain at 1 GHz, Vout over half the EMF (ac) | 15 min | 17.97 | 17.89 | 17.75 | 17.95 | 17.81 to 18.02 | dB |
| Gain spread, corners and mismatch | 2.0 max | | | | | 0.27 | dB |
| Transient gain, -40 dBm tone (function) | 15 min | 17.96 | 17.89 | 17.75 | 17.95 | | dB |
| S11 at 1 GHz (ac) | -10 max | -16.6 | -18.7 | -17.9 | -14.1 | | dB |
| Least Re(Zin) at the pad, 10 MHz to 20 GHz (ac) | 0 min | 0.75 | 0.56 | 0.56 | 1.02 | | ohm |
| Noise figure at 1 GHz, 290 K source (noise) | 5.0 max | 2.68 | 3.49 | 2.32 | 2.06 | | dB |
| Replica loop phase margin (loop) | 60 min | 75.2 | 78.1 | 75.6 | 70.5 | | deg |
| Supply current, enabled (supply) | 4 max | 2.39 | | | | | mA |
| Output settled within 10 mV, from the ramp start (supply) | 20 max | 11.8 | 10.3 | 9.7 | 11.4 | | us |
| Bias start, worse of ramp and EN restart (supply) | 20 max | 7.8 | 7.9 | 8.4 | 8.0 | | us |
| IIP3, two-tone transient (twotone, stretch) | -12 min | -3.9 | | | | | dBm |
| Core current sigma over mean (replica_op) | 4 max | | | | | 2.4 | % |

The real-number model and its agreement row, the layout and two planted faults are not built yet. They stand in signoff/pending, which CI prints.

## Running it

The machine needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool. `.ci/run` checks for these, installs the Python packages in build/venv and the Debian packages it lacks, then runs the tests.

```
make typical            # every bench at tt, with each row's verdict (CORNER=slow_hot for another corner)
bash .ci/run            # sizing fit rebuilt, unit tests, signoff run on every configuration, pending list
```

`make test` is the test command that `.ci/run` calls. It rebuilds the sizing fit from fresh ngspice sweeps (build/sizing/nfet_params.json), runs pytest on tests/, and runs `signoff run` on each configuration in signoff/. `.ci/run` then prints signoff/pending. `make sizing` prints the sizing script's choice and its predicted figures per corner.

`signoff` judges the benches against the specification's limits (signoff/lna.limits.toml, an equal copy of the locked file) at every corner, with mismatch where a row asks for it, and plants the faults in tests/faults/ into a copy of the project. Its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing is listed in signoff/pending, which is where this design stands.

## Verification

Benches are plain ngspice decks in benches/. Each includes spice/lna.spice (the loop bench joins the leaf blocks itself, to break the loop at RGATE), drives RFIN from 50 ohm through the 14 nH coil with its 11 ohm loss, loads RFOUT with a 150 fF cap_mim_m3_1, and drives EN through 1 kohm.

| Bench | Prints | Method |
|---|---|---|
| ac | gain_db, gain_100m_db, s11_db, zin_re_min_ohm | AC, 10 MHz to 20 GHz |
| noise | nf_db, rf_unit_share | .noise at 1 GHz against a 290 K source |
| supply | idd_ma, settle_us, bias_start_us | 105 us transient from all-zero: 10 us ramp of VDD and EN, EN low from 60 to 65 us, references from the operating point |
| loop | pm_deg, ugf_mhz, dc_gain_db | Voltage and current injection at the VBIAS to RGATE break |
| function | gain_db | 30 ns transient of a -40 dBm tone from the operating point, DFT over the last 10 cycles |
| twotone | iip3_dbm | 980 and 1020 MHz at -30 dBm each, benches/iip3.py on the last 50 ns |
| replica_op | ota_margin_mv, itail_pct, d_err_mv, i_core_ma | lna_bias and lna_replica with the core, operating point from a transient |
| bias_op | iref_off_ua, start_us | lna_bias alone |

The supply bench prints 1000 us for settle and start when the transient ends off the operating point, or when the operating point has less than half the design drop across the reference resistor or across Ro. The planted faults startup_cut and ota_tail_open (tests/faults/) must each turn the settle row from met to failed, and do. The design review and the test behind each of its findings are in doc/design_review.rst, and the design failures met so far are in doc/notes/.
