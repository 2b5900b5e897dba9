Design review
=============

The plan was reviewed before any design work by reviewers who took no part in it, working cases by hand from EKV, the kit's model cards and its mismatch slopes. A second set of cases came later from a reading of the plan and the specification, a second round covered the layout and the model, a third round the second band, and a fourth the cascode core. Each case below is stated in our own words, with the fix we made and the run that now covers it. Figures quoted as covered come from ``signoff sim signoff/lna.toml BENCH --corner CORNER`` at each of the four corners on the drawn lna, extracted (decks that instantiate lna) or on the leaf schematics (decks that join the leaf blocks themselves), unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - The drop D = I*Ro is set by gm/ID, so it rises with absolute temperature. A pfet-input OTA sensing VDD - D lacks headroom at both cold corners, VBIAS then charges in milliseconds and the operating point and AC rows can still pass.
     - blocks rows
     - D budgeted per corner (0.45 to 0.79 V). The OTA is an nfet pair with a pfet mirror load, driving a pfet stage into the diode MD that sets VBIAS.
     - replica_op rows ota_headroom (least Vds - Vdsat over the five OTA devices, 152 mV at worst, at slow_hot, since the OTA was re-sized for the cascode core's lower drop) and ota_tail (tail at 100 % or more of its design value), at every corner; supply and loop benches at every corner. The seven crossings of process, supply, temperature and passives, run once outside CI with ``make crossings``, are in doc/crossings.md.
   * - A bias that never starts passes the start-up rows, because RFOUT sits flat at VDD and a stuck bias is within 1 % of itself.
     - risks every start-up row
     - The supply bench takes its references from an operating point at the same corner, runs 45 us past the ramp and 40 us past the enable restart, and prints 1000 us when the end state is off the operating point or when the operating point has under half the design drop across the reference resistor or across Ro.
     - [[fault]] startup_cut (the start-up kick removed) and ota_tail_open (the OTA tail left open): both turn the settle row from met to failed at every corner.
   * - Mismatch of the bias devices alone spreads the gain by about 3 dB when MB1 is small, because its threshold enters the core current twice.
     - blocks the gain spread goal
     - MB1 is 60/1 um (60 um2) and MB2 480/1 um, with cascoded mirrors. The replica and M1 share the 3.75 um finger at L = 0.15 um, and since the cascode MR is ten fingers (N = 10) under a copy of MC.
     - Row core_current_spread (sigma over mean of the core current over 20 seeds, bias and replica included): 2.2 to 3.0 % at the four corners (doc/notes/replica-ratio-mismatch.md). Rows gain_mismatch and gain_mismatch_top and the goal gain_spread_db (1.54 dB) on the extracted lna, and the same for the 2.4 GHz band (goal gain_spread_2g4_db, 1.69 dB). 300 samples at tt in both bands in doc/mismatch.md (``make mismatch``).
   * - With D near 0.85 V the drain pole sits near 1 GHz and turns passive corners into gain spread.
     - risks the gain spread goal
     - D near 0.46 V at 27 C (Ro of 176 ohm at 2.6 mA). With the cascode core RFOUT carries MC's drain and 10 fF of wiring to VSS rather than M1's whole drain.
     - The ac bench prints gain_100m_db beside gain_db at every corner (the 1 GHz gain is 1.2 to 1.7 dB above it, since the match gains more than the pole costs); goal gain_spread_db (1.54 dB).
   * - At L = 0.15 um the Early voltage is near 1 V, so an uncascoded IREF mirror moves the core current over supply, and a sizing step without VA uses a gain the device cannot give.
     - risks the gain spread goal
     - Cascoded bias mirrors with 2 um pfets. The sizing script fits VA per corner and uses eq. 14 with RL = Ro in parallel with rds.
     - tests/test_sizing.py checks the fitted VA against an ngspice gds point. benches/vdd_sweep.sp walks VDD from 1.62 to 1.98 V with the bias running, and rows supply_current_tracking and supply_gm_tracking hold the core current and gm*Rf within 5 % of their values at the corner's own supply: 1.8 % and 1.2 % at worst. The denser core of the second band at L = 0.15 um read 5.1 % on gm*Rf at fast_cold, which moved M1 to L = 0.2 um (doc/notes/core-supply-tracking-short-channel.md).
   * - Turning EN off and on with VDD steady is never simulated, so a start-up that leans on the supply ramp passes.
     - risks the start-up row
     - The supply bench holds EN low for 5 us at 60 us and raises it with VDD steady. bias_start_us is the worse of the two starts.
     - Row startup at every corner (8.6 us worst, at slow_cold); fault startup_cut fails it.
   * - Cfb is multiplied by 1 + gm*RL at low frequency, so the gate node carries about 35 pF and settles in about 15 us at slow_cold.
     - minor
     - Settling target of 16 us at slow_cold.
     - Row settle at every corner (12.3 us worst, at slow_hot); loop_pm with the real gate node (74.2 degrees worst, at fast_cold).
   * - Cblock of 10 pF matches only 172 ohm with 11 ohm of coil loss; Rp of 200 ohm needs 18 pF or more.
     - minor
     - Cblock is 18.9 pF (96 x 96 um MIM) with its bottom plate on RFIN.
     - Row s11 at every corner (-19.4 dB worst, at slow_cold, with Cgs' through the band switch).
   * - ngspice simulates the 50 ohm source at the corner's temperature, so a noise figure divided by that source reads low at 105 C (a true 5.8 dB reads 5.0 dB).
     - risks the nf row
     - benches/noise.sp removes the source resistor's own noise and adds 4kTR at 290 K through the same gain; the coil loss and the circuit stay at the corner's temperature.
     - Row nf at every corner (4.28 dB worst, at slow_hot, with the cascode core; 4.45 dB with the second band's core before it and 3.33 dB with the 1 GHz core). The resistor's own temperature parameter gave wrong densities, see doc/notes/noise-source-temperature.md.
   * - The replica loop closes inside lna_replica, so once lna is drawn with only its five pins no series source can open the loop for the phase-margin bench.
     - blocks loop_pm after layout
     - lna_replica has a pin RGATE for the gate of MR, joined to VBIAS in lna. benches/loop.sp instantiates the leaf blocks with the break between VBIAS and RGATE.
     - Row loop_pm at every corner. With lna drawn, benches/loop.sp still joins the leaf schematics through benches/lna_joined.spice, which brings RGATE out.
   * - Once lna is drawn, every deck that instantiates it simulates the extracted GDS, so a planted circuit fault that patches only spice/ leaves the drawn circuit whole and is never caught.
     - blocks the faults check
     - startup_cut and ota_tail_open patch the same slip into spice/ and layout/, and their build step redraws the GDS with ``make layout``.
     - The faults check of ``signoff run signoff/lna.toml``: startup_cut and ota_tail_open each turn the settle row from met to failed, replica_finger_short (MR drawn with four fingers, patched into spice/ and layout/) turns row gm_rf from met to failed at slow_hot and slow_cold (57.2 at worst against 45 to 55), and band_inverted turns row s11 from met to failed at three of the four corners (-8.2 dB at worst). A copy with startup_cut or ota_tail_open applied passes DRC and LVS, and one with replica_finger_short passes LVS (its DRC was not run), so each drawn slip is the schematic's. A first model fault that left one Rf string open failed LVS in its own copy, see doc/notes/model-fault-open-string.md.
   * - The noise bench printed the share of one Rf unit by its schematic name. The extracted devices are renumbered, ngspice rejects the whole print line, nf_db included, and the run is voided.
     - blocks the nf row
     - The noise bench prints nf_db alone on the drawn lna. benches/poly_noise.sp prints the Rf unit's share on the leaf schematics.
     - Row nf on the extracted lna and row poly_noise on the leaf schematics, at every corner.
   * - Eq. 2 alone reads Rp about 25 % high at 1 GHz, because the drain lags and Cgd then adds real conductance at the gate, so a model built on it reads about 1 dB high.
     - blocks model_gain
     - The model solves the gate and drain nodes at each band's frequency in complex numbers, with Cgd including its overlap (cgdo less BSIM4's intrinsic cgd probe, which is dQg/dVd: 61 fF at tt, doc/notes/model-cgd-sign.md).
     - Row model_gain at every corner: 0.085, 0.099, 0.113 and 0.079 dB at tt, slow_hot, slow_cold and fast_cold (limit 0.5 dB), with the cascode core and node X in the model. model/lna_tb.sv checks the low-frequency solution against the feedback amplifier with the cascode's equivalent source in both bands, and with X pinned by a very large cascode gm against the single device of eqs. 2 and 7 (Rp within 0.1 %, gain within 0.01 dB).
   * - Gate-to-drain strip capacitance in M1 costs 0.2 dB of gain when it bridges GATE and RFOUT, but only 0.04 dB when counted as two grounded capacitances.
     - risks model_gain
     - The model bench reads the extracted capacitors pair by pair, gate to drain into the feedback branch.
     - benches/model/params.py reads 12.3 fF between GATE and RFOUT into the feedback branch beside Cgd, and 132 fF between GATE and FB beside Cfb. tests/test_model_params.py checks the reader on a small netlist with a known bridging capacitor written in both node orders. Row model_gain at every corner.
   * - A real in Icarus never holds X, so a model with EN unknown reads as disabled and a check for unknown outputs never fires.
     - minor
     - The model drives NaN on its real outputs unless EN is exactly 0 or 1, and its bench flags any value not equal to itself.
     - model/lna_tb.sv (``make model-check``, part of CI's test command) drives EN unknown from time zero, then X and Z after it has run, and requires every sample to be NaN there and none elsewhere. doc/notes/model-phase-delay.md tells how a first cut hid the NaN for most of a period.
   * - Moving M1 to IC 3 to 4 for the second band makes its gm/ID rise 32 % at fast_cold against tt, while a long MB1 barely moves, so gm*Rf would read about 57.8 at fast_cold, and the sizing's EKV fit cannot see it.
     - blocks row gm_rf and the gain spread
     - The sizing solves the beta multiplier from the kit's transistors at each corner and takes M1's gm/ID from kit sweeps at its finger width and length; it holds gm*Rf within 47 to 53 as a constraint and refuses a short MB1 by the bias's matching rule (W*L of 25 um2 or more). On transistors the long MB1 tracks far better than the gm/ID ratio suggests: the cascode core at about 7 uA/um and L = 0.15 um reads 48.4 to 52.8, and the sizing's nodal gm*Rf agrees with the leaf schematics within 0.5 of a point.
     - Row gm_rf at every corner (48.4 to 52.8 on the model bench's block runs) and at the seven crossings in doc/crossings.md (48.8 to 51.7); `make sizing` prints its per-corner gm*Rf beside the leaf schematics' (48.8 to 52.3 nodal for the built core).
   * - The model bench takes every net outside its signal nets as AC ground, so Cgs' through the band switch reads as grounded and the switch's on resistance is lost, which breaks model_gain at slow_hot.
     - blocks model_gain
     - The switch's drain is a node of the model bench, read pair by pair from the extraction (37.5 fF to ground, 39.9 fF beside Cgs'). The model's Cgs' branch is the MIM in series with the switch's on resistance, 1/gds from a block run of the switch with BAND low (5.3, 8.2, 5.1 and 2.4 ohm at the four corners).
     - Row model_gain at every corner (0.113 dB worst). tests/test_model_params.py reads a netlist with one known series branch and refuses Cgs' to ground once the switch exists; model/lna_tb.sv checks Cgs' through a 30 ohm switch against its shunt equivalent within 1e-6 dB. With BAND the model carries the open switch in series with Cgs' (96, 111, 102 and 86 fF from a block run with BAND high), and the project's row model_gain_2g4 holds its 2.4 GHz gain to the extracted lna's: 0.147, 0.182, 0.135 and 0.073 dB. model/lna_tb.sv checks the 2.4 GHz solution with Cgs' in series with 100 fF of open switch against its folded equivalent.
   * - A 5 ohm switch leaves about 0.27 pF on the gate with BAND high and costs 0.5 dB at 2.4 GHz; the band solution also lacks the RFIN node, so the sizing buys shunt with a wider switch.
     - risks the 2.4 GHz gain row
     - The kit's switch has about half the Ron*W that the case assumed (0.63 kohm*um at tt, 0.99 at slow_hot), so the 140 um switch of the cascode core gives 7.0 ohm at slow_hot and leaves 86 to 111 fF in series with Cgs' at 2.4 GHz. The sizing's band solution carries the RFIN node (138 fF) and the extracted wiring.
     - Rows gain_2g4 (16.32 dB worst, at fast_cold) and s11_2g4 (-12.2 dB worst) at every corner on the extracted lna; rows gain and nf at 1 GHz with the switch's on resistance in place (17.85 dB and 4.28 dB worst).
   * - size.py took omega from a module constant, so a second band that passed only its coil was solved at 1 GHz, and a check that swapping the coils moves the S11 minimum passes anyway.
     - a check that passes when broken
     - Frequency and coil are arguments of every function that uses them; no function reads a module-wide frequency.
     - tests/test_sizing.py: lossless L-matches built for 200 to 50 ohm at 2.4 GHz and at 1 GHz on 14 nH each give S11 below -30 dB within 2 % of their own band and above -10 dB in the other, the swapped networks fail both, and a drain node that is a single RC is 3 dB down at 1/(2 pi R C).

Fourth round: the cascode core
------------------------------

A fourth round covered the cascode core, from a hand solution of the sizing's node equations with a Miller factor of 2.1 on M1's Cgd, a pole at node X and MC's junction and Cgd on RFOUT. It also recorded three faults that the second band had left in the product: with BAND high the die was only conditionally stable (Edwards-Sinsky mu of 0.57 to 0.64 from the pad to RFOUT, and a mixer load of 1 to 10 nH in series with 50 fF to 1 pF drove the real part into the pad to -3.3 ohm), the sizing's nodal noise figure sat a fixed 1.22 dB under the runs because its channel-noise factor of 0.8 was about half of the kit's, and the sizing's pick was not the built core.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - With BAND high the gate has no lossy branch, and Cgd turns an inductive drain load into negative conductance at the gate: mu of 0.57 to 0.64 between 2 and 10 GHz, and Re(Zin) down to -3.3 ohm with a series-inductive mixer.
     - a product fault
     - The cascode MC on M1, gate on VCAS, so M1's Cgd sees X and not RFOUT.
     - Rows unconditional_1g and unconditional_2g4 (stability bench, sp analysis, 100 MHz to 20 GHz, least mu at least 1.0, stretch rows at 1.05) and input_stable_mixer_1g and input_stable_mixer_2g4 (mixer_loads bench, nine series-LC loads) at every corner: least mu 1.48 to 1.62 with BAND low and 1.33 to 1.55 with BAND high on the extracted lna, and a least real part into the pad of 1.07 ohm (BAND low) and 0.92 ohm (BAND high) with the nine mixer loads. At the seven crossings in doc/crossings.md: mu 1.45 to 1.65 with BAND low and 1.30 to 1.59 with BAND high.
   * - 18: the cascode takes Cgd's noiseless real part from the gate, so Rp at 2.4 GHz rises to 226 to 376 ohm and no single coil centres S11.
     - blocks s11_2g4
     - MC at a fifth of M1's width. BAND high puts a second Rf string of four units beside Rf through a 40 um pfet. The sizing solves node X in both bands with S11 at 2.4 GHz over the corners as a target. The pad's and gate's wiring at 2.4 GHz turned out to matter more than the case says, and a first core with the wiring left out read -8 dB extracted (doc/notes/cascode-2g4-wiring.md).
     - Row s11_2g4 at every corner: -14.2, -12.2, -12.6 and -14.1 dB at tt, slow_hot, slow_cold and fast_cold (limit -10 dB); the target of -14 dB is not met at the slow corners (signoff/pending). ``make sizing`` per band and corner.
   * - 19: D falls about 25 %, and the replica OTA's pair keeps 26 mV of Vds - Vdsat at slow_cold.
     - blocks ota_headroom
     - The pair became 12/1 um and the pfet stage 120/0.18 um, which moves the pair's drain up by the stage's lower |Vgs| (doc/notes/replica-ota-low-drop.md). The sizing's drop window is now 0.33 to 0.75 V at every corner.
     - Row ota_headroom at every corner: 152 mV at worst (slow_hot), and at the crossings 83 mV at worst (ss_hot_lowv_plow).
   * - 20: M1 at L = 0.15 um stops tracking the L = 1 um MB1, with gm*Rf of 46.1 to 53.0.
     - risks gm_rf
     - Not followed as written. The runs show the 0.15 um M1 at 7 uA/um tracking MB1 within 48.8 to 52.6, and the cascode holds its Vds against supply, so M1 is at L = 0.15 um, where the kit's one-finger .noise runs give the lowest channel noise per gm.
     - Row gm_rf at every corner: 51.0, 52.8, 50.2 and 48.4; crossings 48.8 to 51.7. supply_gm_tracking: 0.62 to 1.36 % (5.1 % at fast_cold before the cascode).
   * - 21: S12 of -30 dB cannot be met, because Rf sets a floor near -26.5 dB.
     - a target that cannot be met
     - The isolation target is -24 dB.
     - Stretch rows isolation_1g and isolation_2g4: -25.8 to -27.9 dB at 1 GHz and -24.7 to -26.8 dB at 2.4 GHz. The second string lowers the 2.4 GHz floor.
   * - 22: the noise gain was overstated; the node-X solution puts the worst 1 GHz noise figure near 4.0 to 4.2 dB.
     - a budget that would not close
     - The sizing takes M1's and MC's channel noise from one-finger .noise runs of the kit at each density and corner, and the fixed gap is gone. Its nodal noise figure agrees with the leaf schematics within 0.15 dB in both bands at every corner.
     - Row nf at every corner: 3.32, 4.28, 2.95 and 2.59 dB on the extracted lna (4.45 dB at slow_hot before the cascode). ``make sizing`` prints nodal beside leaf-schematic figures. The target of 4.1 dB is not met (signoff/pending).
   * - The sizing's pick (2.0 um fingers, Rf of six units, a 132 um switch, a 5.0 nH coil) was not the built core.
     - a sizing that did not size
     - The pick rule holds rows with margins and targets in order, sets aside a target that no core meets with those before it, and the built core is the pick in every size, the 2.4 GHz coil included.
     - tests/test_sizing.py::test_built_core_is_the_pick reads spice/lna_core.spice, spice/lna_bias.spice and benches/ac_2g4.sp; ``make sizing``.
   * - At the hot crossings with low passives the supply current was 4.34 to 4.45 mA.
     - a target
     - Not met. The 2.4 GHz noise figure with the drawn wiring needs eight MI fingers.
     - supply bench at the crossings: 4.65 to 4.72 mA (doc/crossings.md); signoff/pending.

Checked in runs and found as the round expected: VCAS pulled to VSS with EN low (bias_off and supply benches), VCAS settles with the bias (supply bench vcas_settle_us, 9.1 us at worst), MRC and MC share VCAS so that MR and M1 share Vds (replica_tracking, core_current_spread 2.2 to 3.0 % over 20 samples at each corner, 3.2 % over 300 at tt), and M1 and MC stay saturated (rows core_headroom and cascode_headroom, 166 mV and 581 mV at worst).

Not shown by the review and not run yet: the beta multiplier's sensitivity to drain-induced barrier lowering with supply at short L. MB1 and MB2 are at L = 1 um and cascoded, which reduces it.
