.subckt lna_replica VBIAS RGATE IREF ITAIL VCAS EN VDD VSS
* REPLICA
* five of the core's 4.2 um fingers, at IREF
xmr XR RGATE VSS VSS sky130_fd_pr__nfet_01v8 w=21 l=0.2 nf=5
+ ad=3.654 as=3.654 pd=26.94 ps=26.94
* two of the cascode's 3.5 um fingers on the core's VCAS, so MR sits at M1's Vds
xmrc DRAIN VCAS XR VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2
+ ad=1.015 as=2.03 pd=7.58 ps=15.16

* load, four units in series (the core load times the finger ratio)
xrl1 VDD LOAD1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrl2 LOAD1 LOAD2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrl3 LOAD2 LOAD3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrl4 LOAD3 DRAIN VSS sky130_fd_pr__res_high_po w=2.85 l=8

* REFERENCE
xrr1 VDD REF1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrr2 REF1 REF2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrr3 REF2 REF3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrr4 REF3 IREF VSS sky130_fd_pr__res_high_po w=2.85 l=8

* ERROR AMPLIFIER
* Wide pair in weak inversion. Its Vgs must stay low enough for the tail sink at slow_hot
* and still exceed the mirror's |Vgs| minus D at the cold corners.
xma MIRROR IREF ITAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6
+ ad=6.96 as=9.28 pd=49.74 ps=66.32
xmb OUT DRAIN ITAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=6
+ ad=6.96 as=9.28 pd=49.74 ps=66.32
* L = 0.18 um keeps |Vgs| near 0.8 V at a gain near 20, where 0.15 um gives under 10
xmpa MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xmpb OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* 5.2 pF, the dominant pole, for a crossover near 30 MHz
xcc OUT VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* BIAS OUTPUT
* 2.5 times the load pfet, so OUT sits near MIRROR at the typical MD current
xmcs VBIAS OUT VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=10
+ ad=5.8 as=6.96 pd=42.9 ps=51.48
* two core fingers
xmd VBIAS VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=0.2 nf=2
+ ad=1.218 as=2.436 pd=8.98 ps=17.96

* ENABLE
xinp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp VBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna_replica
