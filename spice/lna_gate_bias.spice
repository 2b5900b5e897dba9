.subckt lna_gate_bias RFIN GATE VBIAS VSS
* input DC block, 96 x 96 um for 18.9 pF; bottom plate on the pad side
xcblock GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=96 l=96
* gate feed, 20 kohm; long enough that its noise stays below 0.05 dB
xrbig VBIAS GATE VSS sky130_fd_pr__res_high_po w=0.69 l=40
.ends lna_gate_bias
