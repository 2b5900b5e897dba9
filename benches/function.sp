lna function: transient gain of a -40 dBm tone at 1 GHz
.include ../spice/lna.spice

* SOURCE AND COIL
* -40 dBm available from 50 ohm is an EMF of 6.325 mV peak
vsrc emf 0 dc 0 sin(0 6.325m 1g)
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
xdut rfin rfout en band vdd 0 lna
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
* The match rings up over a few ns, so the last 10 cycles of 30 ns are read.
tran 2p 30n 0 2p
linearize v(rfout) v(emf)
let t = time
let window = t ge 20n
let cycles = 2 * pi * 1e9 * t
let out_i = mean(window * v(rfout) * cos(cycles)) / mean(window)
let out_q = mean(window * v(rfout) * sin(cycles)) / mean(window)
let in_i = mean(window * v(emf) * cos(cycles)) / mean(window)
let in_q = mean(window * v(emf) * sin(cycles)) / mean(window)
let out_amplitude = 2 * sqrt(out_i^2 + out_q^2)
let emf_amplitude = 2 * sqrt(in_i^2 + in_q^2)
let gain_db = 20 * log10(out_amplitude / (emf_amplitude / 2))
let rfout_dc_v = mean(window * v(rfout)) / mean(window)
print gain_db out_amplitude rfout_dc_v
.endc
.end
