lna band: RFOUT settling after BAND edges with the amplifier running
.include ../spice/lna.spice

* SOURCE AND COIL
vsrc emf 0 dc 0
rsrc emf coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11

* SUPPLY, ENABLE AND BAND
* BAND rises at 2 us and falls at 32 us, 1 ns edges through 1 kohm.
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 32u {vdd} 32.001u 0)
rband band_drive band 1k

* DEVICE AND MIXER LOAD
xdut rfin rfout en band vdd 0 lna
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
* REFERENCES
* RFOUT's DC is the same in both bands, so the operating point with BAND low is the reference for both edges.
* Each edge switches Cgs' at the gate and the second Rf string's pfet at RFOUT and FB together.
op
let out_ref = v(rfout)
let core_drop = v(vdd) - v(rfout)
let bias_ref = v(vdd) - v(xdut.iref)

tran 5n 62u
let t = time
let out_err = abs(v(rfout) - op1.out_ref)
let high_phase = (t ge 2u) * (t lt 32u)
let low_phase = t ge 32u

* the last time RFOUT is outside 10 mV after each edge
let settle_rise_s = vecmax((t - 2u) * high_phase * (out_err gt 0.01))
let settle_fall_s = vecmax((t - 32u) * low_phase * (out_err gt 0.01))
let step_rise_mv = vecmax(high_phase * out_err) * 1e3
let step_fall_mv = vecmax(low_phase * out_err) * 1e3

* END STATE AND OPERATING-POINT CHECKS
* An end state off the operating point, or an operating point with less than half the design drop across
* Ro or across the reference resistor (0.17 V, half of D at -40 C), prints 1000 us.
let end_high = vecmax(high_phase * (t ge 27u) * out_err)
let end_low = vecmax((t ge 57u) * out_err)
let broken = (end_high gt 0.01) + (end_low gt 0.01) + (op1.core_drop lt 0.17) + (op1.bias_ref lt 0.17)
let settle_worst_s = (settle_rise_s + settle_fall_s + abs(settle_rise_s - settle_fall_s)) / 2
let band_settle_us = settle_worst_s * 1e6 + 1000 * (broken gt 0)
let settle_rise_us = settle_rise_s * 1e6
let settle_fall_us = settle_fall_s * 1e6
print band_settle_us settle_rise_us settle_fall_us step_rise_mv step_fall_mv
.endc
.end
