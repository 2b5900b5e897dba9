.subckt lna_core GATE RFOUT VDD VSS
* sizes from sizing/size.py (IC 1.0, gm 37 mS); 100 fingers of 6.4 um, so MR is 5 of them
xm1 RFOUT GATE VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=100
+ ad=92.8 as=94.66 pd=669 ps=682.38

* load Ro, four units in parallel (264 ohm, D near 0.53 V at 27 C)
xro1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro3 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro4 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8

* feedback Rf, three strings of four units (1.41 kohm) behind a 3 pF MIM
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

* added shunt Cgs', re-centred on the extracted layout with the coil held at 14 nH (the sizing gave 0.69 pF
* against estimated wire loads)
xcgs GATE VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends lna_core
