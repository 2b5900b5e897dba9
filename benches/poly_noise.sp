lna poly noise: share of the output noise from one Rf unit
.include ../spice/lna_bias.spice
.include ../spice/lna_replica.spice
.include ../spice/lna_gate_bias.spice
.include ../spice/lna_core.spice
.include lna_joined.spice

* SOURCE AND COIL
vsrc emf 0 dc 0 ac 1
rsrc emf coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k

* DEVICE AND MIXER LOAD
* The leaf schematics, because the Rf unit is probed by its schematic name
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
noise v(rfout) vsrc lin 1 1e9 1e9 1
setplot noise1
let rf_unit_share = onoise_r.xdut.xcore.xrfa1.rbody^2 / onoise_spectrum^2
print rf_unit_share
.endc
.end
