lna noise figure in the 2.4 GHz band from 500 MHz to 5 GHz
.include ../../spice/lna.spice

* SOURCE AND COIL
* 5.4 nH with Q of 8 at 2.4 GHz
vsrc emf 0 dc 0 ac 1
rsrc emf coil_in 50
lcoil coil_in coil_mid 5.4n
rcoil coil_mid rfin 10.18

* SUPPLY, ENABLE AND BAND
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 {vdd}
rband band_drive band 1k

* DEVICE AND MIXER LOAD
xdut rfin rfout en band vdd 0 lna
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
* Against a 290 K source at every corner, as in the noise_2g4 bench: rsrc's own share, which ngspice
* takes at the corner's temperature, is swapped for 4kTR at 290 K through the same gain.

* POINT AT 2.4 GHZ
noise v(rfout) vsrc lin 1 2.4e9 2.4e9 1
setplot noise1
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let source_290k = 4 * 1.380649e-23 * 290 * 50 * gain_squared
let added = onoise_spectrum^2 - onoise_rsrc^2
let nf_db = 10 * log10((added + source_290k) / source_290k)

* SWEEP
noise v(rfout) vsrc dec 100 500meg 5g 1
setplot noise2
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let source_290k = 4 * 1.380649e-23 * 290 * 50 * gain_squared
let added = onoise_spectrum^2 - onoise_rsrc^2
let nf = 10 * log10((added + source_290k) / source_290k)
wrdata nf_sweep_2g4.txt nf

let nf_db = noise1.nf_db
let nf_min_db = vecmin(nf)
let nf_max_db = vecmax(nf)
let points = length(nf)
print nf_db nf_min_db nf_max_db points
.endc
.end
