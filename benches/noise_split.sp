lna noise split: each device's share of the added noise at 1 GHz, leaf schematics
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
* The leaf schematics, because the devices are probed by their schematic names
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
noise v(rfout) vsrc lin 1 1e9 1e9 1
setplot noise1

* SHARES OF THE SOURCE'S OWN NOISE
* As in the noise bench, the source is taken at 290 K through the same gain.
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let source = 4 * 1.380649e-23 * 290 * 50 * gain_squared
let m1_share = onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8^2 / source
let m1_flicker_share = onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf^2 / source
let mc_share = onoise.m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8^2 / source
let coil_share = onoise_rcoil^2 / source
* Each res_high_po unit makes noise in its body and in its two heads. The units of one string carry the
* same current, so the string's share is its first unit's times its length.
let unit_a = onoise_r.xdut.xcore.xrfa1.rbody^2 + onoise_r.xdut.xcore.xrfa1.rhead^2
let unit_b = onoise_r.xdut.xcore.xrfb1.rbody^2 + onoise_r.xdut.xcore.xrfb1.rhead^2
let rf_share = (2 * unit_a + 3 * unit_b) / source
let ro_share = 6 * (onoise_r.xdut.xcore.xro1.rbody^2 + onoise_r.xdut.xcore.xro1.rhead^2) / source
let switch_share = onoise.m.xdut.xcore.xsw.msky130_fd_pr__nfet_01v8^2 / source
let rbig_share = (onoise_r.xdut.xgate.xrbig.rbody^2 + onoise_r.xdut.xgate.xrbig.rhead^2) / source
let added = onoise_spectrum^2 - onoise_rsrc^2
let other_share = added / source - m1_share - mc_share - coil_share - rf_share - ro_share - switch_share - rbig_share
let nf_db = 10 * log10((added + source) / source)
print nf_db m1_share m1_flicker_share mc_share coil_share rf_share ro_share switch_share rbig_share other_share
.endc
.end
