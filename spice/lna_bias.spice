.subckt lna_bias IREF ITAIL VCAS EN VDD VSS
* BETA MULTIPLIER
* MB1 is diode-connected through its cascode MC1, so MB1 and MI sit at the same drain voltage.
* L = 1 um gives MB1 60 um2 for matching at the core's gm/ID at tt. The core is at L = 0.15 um,
* so the two gm/ID drift apart over corners (gm*Rf 48.5 to 52.6), which the gain spread goal carries.
xmb1 D1 VN VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=5
+ ad=10.44 as=10.44 pd=73.74 ps=73.74
xmc1 VN VC D1 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48
* K = 8 for the largest drop across RB against threshold offsets
xmb2 D2 VN SB VSS sky130_fd_pr__nfet_01v8 w=480 l=1 nf=40
+ ad=69.6 as=73.08 pd=491.6 ps=516.18
xmc2 VP VC D2 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48
* RB is one unit of the Rf geometry so that gm*Rf and gm*Ro follow unit ratios
xrb SB VSS VSS sky130_fd_pr__res_high_po w=2.85 l=8

* L = 2 um keeps the pfet error under 1.5 %/V of supply. W keeps Vsg near 1.2 V at ss, -40 C,
* so that MC2 and MB2 still fit under VP at 1.62 V.
xmp1 VN VP VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=2 nf=80
+ ad=116 as=118.9 pd=823.2 ps=843.78
xmp2 VP VP VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=2 nf=80
+ ad=116 as=118.9 pd=823.2 ps=843.78

* CASCODE BIAS
* A long, narrow diode at IB/20 puts VC about 0.25 V above a cascode Vgs, which leaves
* MB1, MB2 and MI near 0.2 V of drain voltage and MC2 room under VP at 1.62 V.
xmp3 VC VP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmd VC VC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT MIRRORS
* MI is eight fingers against five in MB1 (IREF = 1.6 IB). MT is not cascoded, since the
* OTA tail sits as low as 0.45 V.
xmi DI VN VSS VSS sky130_fd_pr__nfet_01v8 w=96 l=1 nf=8
+ ad=13.92 as=17.4 pd=98.32 ps=122.9
xmci IREF VC DI VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
xmt ITAIL VN VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=1 nf=1
+ ad=4.176 as=4.176 pd=29.38 ps=29.38

* CASCODE GATE
* MCB is a short nfet like MC, on a resistor drop that sets M1's Vds near 0.3 V, so VCAS follows MC's
* threshold and body effect and not VDD. It runs at half MC's density, which leaves M1 0.23 V of Vds at slow_cold. The 5 pF MIM holds MC's gate at RF, where 1.8 pF
* cost 0.15 dB at 2.4 GHz, and charges from the pfet's 20 uA in about 1 us.
xpcas VCAS VP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38
xmcb VCAS VCAS SCAS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1
+ ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xrcas SCAS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=30
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* START-UP
* S rises once the pfets carry current. Until then K is high and xsk pulls VP down.
* The sense node is taken from VP because VN can be left high by coupling while MC1 is off.
xss S VP VDD VDD sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16
+ ad=23.2 as=26.1 pd=164.64 ps=185.22
* Four l = 8 um units in place of one l = 20 um device, which fails its initial point at ss
xsd1 S VDD SD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd2 SD1 VDD SD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd3 SD2 VDD SD3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd4 SD3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 KM S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 K ENB KM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn1 K S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk VP K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ENABLE
xinp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xep VP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xen VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xec VC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xecas VCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna_bias
