# A first model fault that lost the extracted net names

The second circuit fault must move a figure of the model in spice/ and layout/ alike. The first choice was one string of Rf left open at its FB end: `xrfc4 FBC3 FBC4` in lna_core.spice in place of `xrfc4 FBC3 FB`, and unit 9 dropped from FB_HEADS in layout/lna_core.py. Rf would rise from 1.41 to 2.11 kohm and gm*Rf from 50 to about 75.

## What failed

The model bench stopped at tt with "the model has no branch for a MIM between net_101_62_56_465 and RFIN". In the faulted copy every inner net of the extracted lna came out under a made-up name, GATE and FB among them, so the bench's reader found no signal nets. The names of the extracted netlist come from its match with the schematic, and the match failed. Run on the same copy, `signoff run signoff/lna_drawn.toml --only lvs` reported one res_high_po fewer in the layout than in the schematic, with the schematic's net xcore/fbc4 unmatched. A resistor with one end on no other device does not survive the comparison the same way on both sides.

## Fix

The fault is now replica_finger_short: MR drawn with four of the core's fingers instead of five, in lna_replica.spice and layout/lna_replica.py. The faulted copy passes LVS, its extracted nets keep their names, and the replica loop makes the core carry 25 times the reference current. At tt the model bench then prints gm 40.4 mS and gm*Rf 56.8 against 35.7 mS and 50.2, and the model still agrees with the faulted transistors within 0.07 dB. Row gm_rf (45 to 55) catches it.
