.subckt lna_core GATE RFOUT BAND VDD VSS
* 100 fingers of 2.6 um at about 10 uA/um (2.6 mA), high enough in inversion that the gate and drain
* nodes leave room for the 2.4 GHz match; MR is 5 of these fingers. L = 0.2 um, because at 0.15 and
* 0.18 um gm/ID at this density rises with Vds and gm*Rf moves 5 % over supply at fast_cold.
xm1 RFOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=260 l=0.2 nf=100
+ ad=37.7 as=38.454 pd=289 ps=294.78

* load Ro, five units in parallel (211 ohm, D near 0.55 V at 27 C)
xro1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro4 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro5 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8

* feedback Rf, three strings of four units (1.41 kohm, gm*Rf near 49 at tt) behind a 3 pF MIM
xrfa1 RFOUT FBA1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa2 FBA1 FBA2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa3 FBA2 FBA3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa4 FBA3 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb1 RFOUT FBB1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb2 FBB1 FBB2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb3 FBB2 FBB3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb4 FBB3 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc1 RFOUT FBC1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc2 FBC1 FBC2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc3 FBC2 FBC3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfc4 FBC3 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xcfb GATE FB sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* BAND SWITCH
* Cgs' (0.9 pF) keeps its top plate on GATE and hangs from VSS through the switch. 120 um gives about
* 8 ohm at slow_hot in the 1 GHz band and leaves about 0.1 pF on the gate in the 2.4 GHz band.
xcgs GATE CSW sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xsw CSW BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=16
+ ad=17.4 as=19.575 pd=124.64 ps=140.22
xbandp BANDB BAND VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn BANDB BAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_core
