.subckt lna_replica VBIAS RGATE IREF ITAIL VCAS EN VDD VSS
* REPLICA
* ten of the core's 3.75 um fingers, at twice IREF. Ten rather than five, because five left MR's
* threshold mismatch at 4.8 % of core current at slow_cold in the kit's mismatch runs.
xmr XR RGATE VSS VSS sky130_fd_pr__nfet_01v8 w=37.5 l=0.15 nf=10
+ ad=5.4375 as=6.525 pd=40.4 ps=48.48
* two of the cascode's 3.5 um fingers on the core's VCAS, so MR sits at M1's Vds whatever D is
xmrc DRAIN VCAS XR VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2
+ ad=1.015 as=2.03 pd=7.58 ps=15.16

* load, two units in series; the cascodes hold MR and M1 at one Vds, so it need not be N times Ro
xrl1 VDD LOAD1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrl2 LOAD1 DRAIN VSS sky130_fd_pr__res_high_po w=2.85 l=8

* REFERENCE
xrr1 VDD REF1 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrr2 REF1 REF2 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrr3 REF2 REF3 VSS sky130_fd_pr__res_high_po w=2.85 l=8
xrr4 REF3 IREF VSS sky130_fd_pr__res_high_po w=2.85 l=8

* ERROR AMPLIFIER
* A narrow, long pair, so that its Vgs is high enough over the output's |Vgs| less D at the
* cold corners, where D falls to about 0.34 V, and still low enough for the tail sink at slow_hot.
xma MIRROR IREF ITAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
xmb OUT DRAIN ITAIL VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* L = 0.18 um keeps |Vgs| near 0.8 V at a gain near 20, where 0.15 um gives under 10
xmpa MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xmpb OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
* 5.2 pF, the dominant pole, for a crossover near 30 MHz
xcc OUT VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* BIAS OUTPUT
* wide, so that its |Vgs| and with it the pair's drain stay high at the cold corners
xmcs VBIAS OUT VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=30
+ ad=17.4 as=18.56 pd=128.7 ps=137.28
* two core fingers
xmd VBIAS VBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2
+ ad=1.0875 as=2.175 pd=8.08 ps=16.16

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
