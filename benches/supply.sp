lna supply: current, start-up and settling from a supply ramp and an enable toggle
.include ../spice/lna.spice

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
* REFERENCES
* The operating point at full supply is the reference, so a bias that never starts can't pass by sitting still.
* The drop across the replica's reference resistor stands for the bias current (0.47 V at -40 C, 0.6 V at 27 C).
op
let out_ref = v(rfout)
let bias_ref = v(vdd) - v(xdut.iref)
let core_drop = v(vdd) - v(rfout)
let vcas_ref = v(xdut.vcas)

* TRANSIENT FROM ALL-ZERO STATE
tran 20n 105u 0 50n uic
let t = time
let out_err = abs(v(rfout) - op1.out_ref)
let bias_err = abs(v(vdd) - v(xdut.iref) - op1.bias_ref) / op1.bias_ref
let vcas_err = abs(v(xdut.vcas) - op1.vcas_ref)
let ramp_phase = t le 60u
let enable_phase = t ge 65u

* settle and start: the last time each leaves its window
let settle_s = vecmax(t * ramp_phase * (out_err gt 0.01))
let start_ramp_s = vecmax(t * ramp_phase * (bias_err gt 0.01))
let start_enable_s = vecmax((t - 65u) * enable_phase * (bias_err gt 0.01))
let vcas_ramp_s = vecmax(t * ramp_phase * (vcas_err gt 0.01))
let vcas_enable_s = vecmax((t - 65u) * enable_phase * (vcas_err gt 0.01))

* IDLE CURRENT
meas tran idd_avg avg i(vdd) from=50u to=60u
let idd_ma = -idd_avg * 1e3
meas tran idd_off_avg avg i(vdd) from=63u to=65u
let idd_off_ua = -idd_off_avg * 1e6

* END STATE AND OPERATING-POINT CHECKS
* A transient that ends off the operating point (RFOUT, the bias current or the cascode gate VCAS), or an
* operating point with less than half the design drop across the reference resistor or across Ro (0.17 V,
* half of D at -40 C), prints 1000 us.
let end_ramp = vecmax(ramp_phase * (t ge 55u) * out_err)
let end_enable = vecmax((t ge 100u) * out_err)
let bias_end_ramp = vecmax(ramp_phase * (t ge 55u) * bias_err)
let bias_end_enable = vecmax((t ge 100u) * bias_err)
let vcas_end = vecmax(((t ge 55u) * ramp_phase + (t ge 100u)) * vcas_err)
let broken = (end_ramp gt 0.01) + (end_enable gt 0.01) + (bias_end_ramp gt 0.01) + (bias_end_enable gt 0.01) + (vcas_end gt 0.01) + (op1.bias_ref lt 0.17) + (op1.core_drop lt 0.17)
let settle_us = settle_s * 1e6 + 1000 * (broken gt 0)
let start_worst_s = (start_ramp_s + start_enable_s + abs(start_ramp_s - start_enable_s)) / 2
let bias_start_us = start_worst_s * 1e6 + 1000 * (broken gt 0)
let bias_ref_v = op1.bias_ref
let core_drop_v = op1.core_drop
let vcas_v = op1.vcas_ref
let vcas_settle_us = (vcas_ramp_s + vcas_enable_s + abs(vcas_ramp_s - vcas_enable_s)) / 2 * 1e6
print idd_ma settle_us bias_start_us bias_ref_v core_drop_v idd_off_ua vcas_v vcas_settle_us
.endc
.end
