.subckt lna_core GATE RFOUT VCAS BAND VDD VSS
* 100 fingers of 3.75 um near 7 uA/um (2.6 mA); MR is 10 of these fingers. The width is what the
* 2.4 GHz match leaves room for beside the pad's and gate's wiring. L = 0.15 um gives the lowest channel
* noise per gm in the kit's runs, and gm*Rf still reads 48.8 to 52.3 against the L = 1 um MB1.
xm1 X GATE VSS VSS sky130_fd_pr__nfet_01v8 w=375 l=0.15 nf=100
+ ad=54.375 as=55.4625 pd=404 ps=412.08

* cascode, a fifth of M1's width at L = 0.15 um, which keeps X's and RFOUT's junctions small; M1's Cgd
* then sees a Miller factor near 2 and no path back from RFOUT
xmc RFOUT VCAS X VSS sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=20
+ ad=10.15 as=11.165 pd=75.8 ps=83.38

* load Ro, six units in parallel (176 ohm, D near 0.46 V at 27 C and 0.38 V at slow_cold)
xro1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro4 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro5 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro6 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8

* feedback Rf, strings of two and three units (1.27 kohm, gm*Rf near 51 at tt) behind a 3 pF MIM
xrfa1 RFOUT FBA1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa2 FBA1 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb1 RFOUT FBB1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb2 FBB1 FBB2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb3 FBB2 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xcfb GATE FB sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* 2.4 GHZ FEEDBACK
* A second string in parallel with BAND high gives back the real part at the gate that the cascode
* took from Cgd, so Rp at 2.4 GHz stays near 200 ohm at every corner. The string sits at RFOUT's DC
* level, so its switch is a pfet (about 130 ohm on at tt). Four units, the sizing's pick with the
* drawn wiring on the pad, gate and X.
xrg1 RFOUT FBG1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrg2 FBG1 FBG2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrg3 FBG2 FBG3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrg4 FBG3 FBG4 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xswf FBG4 BANDB FB VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* BAND SWITCH
* Cgs' (0.92 pF) keeps its top plate on GATE and hangs from VSS through the switch. 140 um gives about
* 7 ohm at slow_hot in the 1 GHz band and leaves about 0.1 pF on the gate in the 2.4 GHz band.
xcgs GATE CSW sky130_fd_pr__cap_mim_m3_1 w=21.4 l=21.4
xsw CSW BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=16
+ ad=20.3 as=22.8375 pd=144.64 ps=162.72
xbandp BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_core
