.subckt lna_core GATE RFOUT VCAS BAND VDD VSS
* 100 fingers of 3.5 um near 7.5 uA/um (2.6 mA); MR is 10 of these fingers. The width is what the
* 2.4 GHz match leaves room for beside the pad's and gate's wiring. L = 0.15 um gives the lowest channel
* noise per gm in the kit's runs, and gm*Rf still reads 48.5 to 52.6 against the L = 1 um MB1.
xm1 X GATE VSS VSS sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100
+ ad=50.75 as=51.76 pd=379 ps=386.6

* cascode, 0.4 of M1's width at L = 0.15 um to keep RFOUT's junction small; M1's Cgd then sees
* a Miller factor near 2 and no path back from RFOUT
xmc RFOUT VCAS X VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=40
+ ad=20.3 as=21.315 pd=151.6 ps=159.18

* load Ro, five units in parallel (211 ohm, D near 0.55 V at 27 C and 0.45 V at slow_cold)
xro1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro4 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro5 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8

* feedback Rf, strings of 4, 5, 5 and 6 units (1.29 kohm, gm*Rf near 51 at tt) behind a 3 pF MIM
xrfa1 RFOUT FBA1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa2 FBA1 FBA2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa3 FBA2 FBA3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa4 FBA3 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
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
xrfd6 FBD5 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xcfb GATE FB sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* 2.4 GHZ FEEDBACK
* A second string in parallel with BAND high gives back the real part at the gate that the cascode
* took from Cgd, so Rp at 2.4 GHz stays near 200 ohm at every corner. The string sits at RFOUT's DC
* level, so its switch is a pfet (about 130 ohm on at tt). Two units, because three left S11 at
* 2.4 GHz near -8 dB at slow_hot once the pad's and gate's wiring were counted.
xrg1 RFOUT FBG1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrg2 FBG1 FBG2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xswf FBG2 BANDB FB VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* BAND SWITCH
* Cgs' (0.88 pF) keeps its top plate on GATE and hangs from VSS through the switch. 120 um gives about
* 8 ohm at slow_hot in the 1 GHz band and leaves about 0.1 pF on the gate in the 2.4 GHz band.
xcgs GATE CSW sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xsw CSW BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=16
+ ad=17.4 as=19.575 pd=124.64 ps=140.22
xbandp BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_core
