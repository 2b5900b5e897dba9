lna start-up from a supply ramp and an enable toggle, as waveforms
.include ../../spice/lna.spice

* SOURCE AND COIL
vsrc emf 0 dc 0
rsrc emf coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11

* SUPPLY AND ENABLE
* VDD and EN ramp together over 10 us from zero; EN then drops for 5 us at 60 us with VDD steady.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_drive 0 dc {vdd} pwl(0 0 10u {vdd} 60u {vdd} 60.001u 0 65u 0 65.001u {vdd})
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k

* DEVICE AND MIXER LOAD
xdut rfin rfout en band vdd 0 lna
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save v(vdd) v(en) v(rfout) v(xdut.iref)

* OPERATING POINT AT FULL SUPPLY
op
let out_ref_v = v(rfout)
let bias_ref_v = v(vdd) - v(xdut.iref)

* TRANSIENT FROM ALL-ZERO STATE
tran 20n 105u 0 50n uic
let bias_drop = v(vdd) - v(xdut.iref)
wrdata startup.txt v(vdd) v(en) v(rfout) bias_drop

let out_ref_v = op1.out_ref_v
let bias_ref_v = op1.bias_ref_v
let points = length(time)
print out_ref_v bias_ref_v points
.endc
.end
