Design review
=============

The plan was reviewed before any design work by reviewers who took no part in it, working cases by hand from EKV, the kit's model cards and its mismatch slopes. A second set of cases came later from a reading of the plan and the specification, and a second round covered the layout and the model. Each case below is stated in our own words, with the fix we made and the run that now covers it. Figures quoted as covered come from ``signoff sim signoff/lna.toml BENCH --corner CORNER`` at each of the four corners on the drawn lna, extracted (decks that instantiate lna) or on the leaf schematics (decks that join the leaf blocks themselves), unless the row says otherwise.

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
     - replica_op rows ota_headroom (least Vds - Vdsat over the five OTA devices, 147 mV at slow_cold) and ota_tail (tail at 101 % or more of its design value), at every corner; supply and loop benches at every corner. The seven crossings of process, supply, temperature and passives, run once outside CI with ``make crossings``, are in doc/crossings.md.
   * - A bias that never starts passes the start-up rows, because RFOUT sits flat at VDD and a stuck bias is within 1 % of itself.
     - risks every start-up row
     - The supply bench takes its references from an operating point at the same corner, runs 45 us past the ramp and 40 us past the enable restart, and prints 1000 us when the end state is off the operating point or when the operating point has under half the design drop across the reference resistor or across Ro.
     - [[fault]] startup_cut (the start-up kick removed) and ota_tail_open (the OTA tail left open): both turn the settle row from met to failed at every corner.
   * - Mismatch of the bias devices alone spreads the gain by about 3 dB when MB1 is small, because its threshold enters the core current twice.
     - blocks the gain spread goal
     - MB1 is 60/1 um (60 um2) and MB2 480/1 um, with cascoded mirrors. The replica and M1 share the 6.4 um finger.
     - Row core_current_spread (sigma over mean of the core current over 20 seeds at tt, bias and replica included): 2.4 %. Rows gain_mismatch and gain_mismatch_top and the goal gain_spread_db: 0.46 dB over corners and mismatch on the extracted lna. 300 samples at tt in doc/mismatch.md (``make mismatch``).
   * - With D near 0.85 V the drain pole sits near 1 GHz and turns passive corners into gain spread.
     - risks the gain spread goal
     - D near 0.53 V at 27 C (Ro of 264 ohm at 2.0 mA). The pole is 1.4 GHz by the sizing script.
     - The ac bench prints gain_100m_db beside gain_db at every corner (1.4 dB apart at slow_hot on the extracted lna, where RFOUT carries 137 fF of wiring); goal gain_spread_db (0.46 dB).
   * - At L = 0.15 um the Early voltage is near 1 V, so an uncascoded IREF mirror moves the core current over supply, and a sizing step without VA uses a gain the device cannot give.
     - risks the gain spread goal
     - Cascoded bias mirrors with 2 um pfets. The sizing script fits VA per corner and uses eq. 14 with RL = Ro in parallel with rds.
     - tests/test_sizing.py checks the fitted VA against an ngspice gds point. benches/vdd_sweep.sp walks VDD from 1.62 to 1.98 V with the bias running, and rows supply_current_tracking and supply_gm_tracking hold the core current and gm*Rf within 5 % of their values at the corner's own supply: 2.0 % and 3.6 % at worst.
   * - Turning EN off and on with VDD steady is never simulated, so a start-up that leans on the supply ramp passes.
     - risks the start-up row
     - The supply bench holds EN low for 5 us at 60 us and raises it with VDD steady. bias_start_us is the worse of the two starts.
     - Row startup at every corner (8.5 us worst, at slow_cold); fault startup_cut fails it.
   * - Cfb is multiplied by 1 + gm*RL at low frequency, so the gate node carries about 35 pF and settles in about 15 us at slow_cold.
     - minor
     - Settling target of 16 us at slow_cold.
     - Row settle at every corner (11.8 us worst, at tt); loop_pm with the real gate node (70.5 degrees worst, at fast_cold).
   * - Cblock of 10 pF matches only 172 ohm with 11 ohm of coil loss; Rp of 200 ohm needs 18 pF or more.
     - minor
     - Cblock is 18.9 pF (96 x 96 um MIM) with its bottom plate on RFIN.
     - Row s11 at every corner (-14.2 dB worst, at fast_cold, with Cgs' re-centred on the extracted lna).
   * - ngspice simulates the 50 ohm source at the corner's temperature, so a noise figure divided by that source reads low at 105 C (a true 5.8 dB reads 5.0 dB).
     - risks the nf row
     - benches/noise.sp removes the source resistor's own noise and adds 4kTR at 290 K through the same gain; the coil loss and the circuit stay at the corner's temperature.
     - Row nf at every corner (3.33 dB worst, at slow_hot). The resistor's own temperature parameter gave wrong densities, see doc/notes/noise-source-temperature.md.
   * - The replica loop closes inside lna_replica, so once lna is drawn with only its five pins no series source can open the loop for the phase-margin bench.
     - blocks loop_pm after layout
     - lna_replica has a pin RGATE for the gate of MR, joined to VBIAS in lna. benches/loop.sp instantiates the leaf blocks with the break between VBIAS and RGATE.
     - Row loop_pm at every corner. With lna drawn, benches/loop.sp still joins the leaf schematics through benches/lna_joined.spice, which brings RGATE out.
   * - Once lna is drawn, every deck that instantiates it simulates the extracted GDS, so a planted circuit fault that patches only spice/ leaves the drawn circuit whole and is never caught.
     - blocks the faults check
     - startup_cut and ota_tail_open patch the same slip into spice/ and layout/, and their build step redraws the GDS with ``make layout``.
     - The faults check of ``signoff run signoff/lna.toml``: startup_cut and ota_tail_open each turn the settle row from met to failed, and replica_finger_short (MR drawn with four fingers, patched into spice/ and layout/) turns row gm_rf from met to failed at tt, slow_hot and fast_cold (55.0 to 58.8 against 45 to 55). A copy with startup_cut or ota_tail_open applied passes DRC and LVS, and one with replica_finger_short passes LVS (its DRC was not run), so each drawn slip is the schematic's. A first model fault that left one Rf string open failed LVS in its own copy, see doc/notes/model-fault-open-string.md.
   * - The noise bench printed the share of one Rf unit by its schematic name. The extracted devices are renumbered, ngspice rejects the whole print line, nf_db included, and the run is voided.
     - blocks the nf row
     - The noise bench prints nf_db alone on the drawn lna. benches/poly_noise.sp prints the Rf unit's share on the leaf schematics.
     - Row nf on the extracted lna and row poly_noise on the leaf schematics, at every corner.
   * - Eq. 2 alone reads Rp about 25 % high at 1 GHz, because the drain lags and Cgd then adds real conductance at the gate, so a model built on it reads about 1 dB high.
     - blocks model_gain
     - The model solves the gate and drain nodes at 1 GHz in complex numbers, with Cgd including its overlap (cgd plus cgdo from M1's probes: 158 fF at tt).
     - Row model_gain at every corner: 0.054, 0.081, 0.065 and 0.059 dB at tt, slow_hot, slow_cold and fast_cold (limit 0.5 dB). At tt the node solution gives Rp of 144 ohm, where eq. 2 gives 199 ohm. model/lna_tb.sv checks the solution's low-frequency limit against eqs. 2 and 7 (Rp within 0.1 %, gain within 0.01 dB).
   * - Gate-to-drain strip capacitance in M1 costs 0.2 dB of gain when it bridges GATE and RFOUT, but only 0.04 dB when counted as two grounded capacitances.
     - risks model_gain
     - The model bench reads the extracted capacitors pair by pair, gate to drain into the feedback branch.
     - benches/model/params.py reads 14.9 fF between GATE and RFOUT into the feedback branch beside Cgd, and 132 fF between GATE and FB beside Cfb. tests/test_model_params.py checks the reader on a small netlist with a known bridging capacitor written in both node orders. Row model_gain at every corner.
   * - A real in Icarus never holds X, so a model with EN unknown reads as disabled and a check for unknown outputs never fires.
     - minor
     - The model drives NaN on its real outputs unless EN is exactly 0 or 1, and its bench flags any value not equal to itself.
     - model/lna_tb.sv (``make model-check``, part of CI's test command) drives EN unknown from time zero, then X and Z after it has run, and requires every sample to be NaN there and none elsewhere. doc/notes/model-phase-delay.md tells how a first cut hid the NaN for most of a period.

Not shown by the review and not run yet: the beta multiplier's sensitivity to drain-induced barrier lowering with supply at short L. MB1 and MB2 are at L = 1 um and cascoded, which reduces it.
