lna model enable: settling of the core after EN rises with VDD steady
.include ../lna_joined.spice

* SUPPLY AND ENABLE
* EN rises at 2 us from the disabled operating point
vdd vdd 0 {vdd}
ven en_drive 0 dc 0 pwl(0 0 2u 0 2.001u {vdd})
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k

* JOINED LEAF SCHEMATICS
vsrc emf 0 dc 0
rsrc emf coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save vdd rfout
tran 10n 32u 0 10n

* TIME CONSTANT
* The drop across Ro follows the core current. The time from the EN edge to 1 - 1/e of its final
* value is the model's settling time constant.
let drop = v(vdd) - v(rfout)
meas tran drop_final avg drop from=30u to=32u
let target = drop_final * (1 - exp(-1))
meas tran crossing when drop=target rise=1 from=2u
let tau_us = (crossing - 2u) * 1e6
let drop_final_v = drop_final

* A core that never turns on has no time constant, so nothing is printed then.
if drop_final gt 0.1
  print tau_us drop_final_v
end
.endc
.end
