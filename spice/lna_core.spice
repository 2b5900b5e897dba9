.subckt lna_core GATE RFOUT VCAS BAND VDD VSS
* 100 fingers of 5 um near 4 uA/um (2.0 mA); MR is 5 of these fingers. The width is what the 2.4 GHz
* match leaves room for at the gate. L = 0.15 um gives the lowest channel noise per gm in the kit's
* runs, and gm*Rf still reads 47.9 to 51.2 over the corners against the L = 1 um MB1.
xm1 X GATE VSS VSS sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100
+ ad=72.5 as=73.95 pd=529 ps=539.6

* cascode, under a third of M1's width at L = 0.15 um to keep RFOUT's junction small; M1's Cgd then sees
* a Miller factor near 2 and no path back from RFOUT
xmc RFOUT VCAS X VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=40
+ ad=20.3 as=21.315 pd=151.6 ps=159.18

* load Ro, five units in parallel (211 ohm, D near 0.42 V at 27 C and 0.34 V at slow_cold)
xro1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro4 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro5 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8

* feedback Rf, strings of 5, 5, 5 and 8 units (1.45 kohm, gm*Rf near 50 at tt) behind a 3 pF MIM
xrfa1 RFOUT FBA1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa2 FBA1 FBA2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa3 FBA2 FBA3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa4 FBA3 FBA4 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa5 FBA4 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb1 RFOUT FBB1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb2 FBB1 FBB2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb3 FBB2 FBB3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb4 FBB3 FBB4 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb5 FBB4 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc1 RFOUT FBC1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc2 FBC1 FBC2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc3 FBC2 FBC3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc4 FBC3 FBC4 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc5 FBC4 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd1 RFOUT FBD1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd2 FBD1 FBD2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd3 FBD2 FBD3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd4 FBD3 FBD4 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd5 FBD4 FBD5 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd6 FBD5 FBD6 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd7 FBD6 FBD7 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfd8 FBD7 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xcfb GATE FB sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* 2.4 GHZ FEEDBACK
* A second string in parallel with BAND high gives back the real part at the gate that the cascode
* took from Cgd, so Rp at 2.4 GHz stays near 200 ohm at every corner. The string sits at RFOUT's DC
* level, so its switch is a pfet (about 130 ohm on at tt).
xrg1 RFOUT FBG1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrg2 FBG1 FBG2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrg3 FBG2 FBG3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xswf FBG3 BANDB FB VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* BAND SWITCH
* Cgs' (0.82 pF) keeps its top plate on GATE and hangs from VSS through the switch. 120 um gives about
* 8 ohm at slow_hot in the 1 GHz band and leaves about 0.1 pF on the gate in the 2.4 GHz band.
xcgs GATE CSW sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsw CSW BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=16
+ ad=17.4 as=19.575 pd=124.64 ps=140.22
xbandp BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_core
