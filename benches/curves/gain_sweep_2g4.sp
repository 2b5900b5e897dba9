lna gain and input match in the 2.4 GHz band from 100 MHz to 6 GHz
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
save v(rfout) v(coil_in)

* SWEEP
ac dec 200 100meg 6g
let gain = vdb(rfout) + 20 * log10(2)
let s11 = db(2 * v(coil_in) - 1)
wrdata gain_sweep_2g4.txt gain s11
let points = length(gain)

* POINT AT 2.4 GHZ
ac lin 1 2.4e9 2.4e9
let gain_db = vdb(rfout) + 20 * log10(2)
let s11_db = db(2 * v(coil_in) - 1)
let points = ac1.points
print gain_db s11_db points
.endc
.end
