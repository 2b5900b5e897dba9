* A small stand-in for the model bench's cells: an extracted lna and two leaf schematics, with
* capacitances whose sums are known.
.subckt lna RFIN RFOUT EN BAND VDD VSS
X0 xcore_x gate VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=6.4 l=0.15
X7 RFOUT VCAS xcore_x VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2.1 l=0.15
X8 xcore_fbg2 xcore_bandb xcore_fb VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X1 gate xcore_fb sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 gate xcore_csw sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 gate RFIN sky130_fd_pr__cap_mim_m3_1 l=90 w=90
X4 xreplica_out VDD sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X5 net_1 RFOUT VSS sky130_fd_pr__res_high_po_2p85 l=8
C0 RFOUT gate 6f
C1 gate RFOUT 3e-15
C2 RFIN VSS 100f
C3 RFIN gate 0.5p
C4 VSS gate 40f
C5 vbias gate 20f
C6 RFOUT VDD 10f
C7 RFOUT VSS 90f
C8 RFOUT net_1 2f
C9 xcore_fb gate 100f
C10 xcore_fb VSS 25f
C11 RFOUT xcore_fb 3f
C12 VDD VSS 1p
C13 EN VSS 20f
C14 xcore_csw VSS 7f
C15 gate xcore_csw 12f
C16 xcore_bandb xcore_csw 4f
X6 xcore_csw xcore_bandb VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=7.5 l=0.15
C17 xcore_x VSS 8f
C18 gate xcore_x 5f
C19 xcore_x RFOUT 2f
C20 VCAS xcore_x 7f
C21 xcore_fbg1 VSS 4f
C22 xcore_fbg2 VSS 3f
C23 xcore_fbg2 xcore_fb 1f
C24 RFOUT xcore_fbg1 6f
.ends lna

.subckt lna_core GATE RFOUT VCAS BAND VDD VSS
xm1 X GATE VSS VSS sky130_fd_pr__nfet_01v8 w=640 l=0.2 nf=100
xmc RFOUT VCAS X VSS sky130_fd_pr__nfet_01v8 w=210 l=0.15 nf=30
xro1 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xro2 VDD RFOUT VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa1 RFOUT FBA1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfa2 FBA1 FB VSS sky130_fd_pr__res_high_po
+ w=2.85 l=8
xrfb1 RFOUT FBB1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb2 FBB1 FBB2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrfb3 FBB2 FB VSS sky130_fd_pr__res_high_po w=2.85 l=8
xcfb GATE FB sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrg1 RFOUT FBG1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrg2 FBG1 FBG2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xswf FBG2 BANDB FB VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
xcgs GATE CSW sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsw CSW BANDB VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=16
.ends lna_core

.subckt lna_gate_bias RFIN GATE VBIAS VSS
xcblock GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=90 l=90
xrbig VBIAS GATE VSS sky130_fd_pr__res_high_po w=0.69 l=40
.ends lna_gate_bias
