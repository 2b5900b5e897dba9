lna leaf schematics in both bands with the extracted wiring, for the sizing's nodal solution
* Run from a corner folder whose corner.spice sets models, .temp, vdd, coil_2g4, rcoil_2g4 and the
* wiring parameters of size.py's WIRING.
.include corner.spice
.include ../spice/lna_bias.spice
.include ../spice/lna_replica.spice
.include ../spice/lna_gate_bias.spice
.include ../spice/lna_core.spice

* LNA
* the blocks joined as in spice/lna.spice; the wiring below reaches GATE and X inside a copy by
* their flattened names (xdut1.gate, xdut1.xcore.x)
.subckt leaf_lna RFIN RFOUT EN BAND VDD VSS
xbias IREF ITAIL VCAS EN VDD VSS lna_bias
xreplica VBIAS VBIAS IREF ITAIL VCAS EN VDD VSS lna_replica
xgate RFIN GATE VBIAS VSS lna_gate_bias
xcore GATE RFOUT VCAS BAND VDD VSS lna_core
.ends leaf_lna

* SUPPLY AND ENABLE
* one supply per copy, so that each copy's current reads on its own
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* 1 GHZ: BAND LOW, 14 NH
vsrc1 emf1 0 dc 0 ac 1
rsrc1 emf1 coil_in1 50
lcoil1 coil_in1 coil_mid1 14n
rcoil1 coil_mid1 rfin1 11
vband1 band_drive1 0 0
rband1 band_drive1 band1 1k
xdut1 rfin1 rfout1 en band1 vdd1 0 leaf_lna
xload1 rfout1 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cwire_rfin1 rfin1 0 {c_rfin}
cwire_gate1 xdut1.gate 0 {c_gate_wiring}
cwire_x1 xdut1.xcore.x 0 {c_x_wiring}
cwire_xout1 xdut1.xcore.x rfout1 {c_x_rfout}
cwire_xgate1 xdut1.xcore.x xdut1.gate {c_x_gate}
cwire_rfout1 rfout1 0 {c_rfout_wiring}

* 2.4 GHZ: BAND HIGH, THE BENCHES' COIL
* A second copy, so neither copy reaches the other's output.
vsrc2 emf2 0 dc 0 ac 1
rsrc2 emf2 coil_in2 50
lcoil2 coil_in2 coil_mid2 {coil_2g4}
rcoil2 coil_mid2 rfin2 {rcoil_2g4}
vband2 band_drive2 0 {vdd}
rband2 band_drive2 band2 1k
xdut2 rfin2 rfout2 en band2 vdd2 0 leaf_lna
xload2 rfout2 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
cwire_rfin2 rfin2 0 {c_rfin}
cwire_gate2 xdut2.gate 0 {c_gate_wiring}
cwire_x2 xdut2.xcore.x 0 {c_x_wiring}
cwire_xout2 xdut2.xcore.x rfout2 {c_x_rfout}
cwire_xgate2 xdut2.xcore.x xdut2.gate {c_x_gate}
cwire_rfout2 rfout2 0 {c_rfout_wiring}

.control
set num_threads=1
op
let id_1g = @m.xdut1.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let id_2g4 = @m.xdut2.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_1g = @m.xdut1.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let d_1g = v(vdd1) - v(rfout1)
let d_2g4 = v(vdd2) - v(rfout2)
let supply_1g = -i(vdd1)
let x_1g = v(xdut1.xcore.x)
print id_1g id_2g4 gm_1g d_1g d_2g4 supply_1g x_1g > leaf.txt

* gain is Vout over half the EMF
ac lin 1 1e9 1e9
let gain_1g = db(v(rfout1)) + db(2)
let s11_1g = db(2 * v(coil_in1) - 1)
print gain_1g s11_1g >> leaf.txt
ac lin 1 2.4e9 2.4e9
let gain_2g4 = db(v(rfout2)) + db(2)
let s11_2g4 = db(2 * v(coil_in2) - 1)
print gain_2g4 s11_2g4 >> leaf.txt

* NF against a 290 K source, as the noise benches take it. A .noise of one point leaves its
* spectrum as the current plot.
noise v(rfout1) vsrc1 lin 1 1e9 1e9 1
let source = 4 * 1.380649e-23 * 290 * 50 * (onoise_spectrum / inoise_spectrum)^2
let nf_1g = 10 * log10((onoise_spectrum^2 - onoise_rsrc1^2 + source) / source)
print nf_1g >> leaf.txt
noise v(rfout2) vsrc2 lin 1 2.4e9 2.4e9 1
let source = 4 * 1.380649e-23 * 290 * 50 * (onoise_spectrum / inoise_spectrum)^2
let nf_2g4 = 10 * log10((onoise_spectrum^2 - onoise_rsrc2^2 + source) / source)
print nf_2g4 >> leaf.txt
.endc
.end
