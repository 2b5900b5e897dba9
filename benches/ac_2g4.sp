lna ac_2g4: gain, match and port stability in the 2.4 GHz band
.include ../spice/lna.spice

* SOURCE AND COIL
* 2.4 GHz coil, 5.4 nH with Q of 8 at 2.4 GHz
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

* OUTPUT PROBE
iprobe 0 rfout dc 0 ac 0

.control
ac dec 50 10meg 20g
let s11_abs = mag(2 * v(coil_in) - 1)
let zpad = v(rfin) * @rcoil[resistance] / (v(coil_mid) - v(rfin))
meas ac out_2g4 find vdb(rfout) at=2.4e9
meas ac reflection_2g4 find s11_abs at=2.4e9
let gain_db = out_2g4 + 20 * log10(2)
let s11_db = 20 * log10(reflection_2g4)
let zin_re_min_ohm = vecmin(real(zpad))

alter @vsrc[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10meg 20g
let zout_re_min_ohm = vecmin(real(v(rfout)))
let gain_db = ac1.gain_db
let s11_db = ac1.s11_db
let zin_re_min_ohm = ac1.zin_re_min_ohm
print gain_db s11_db zin_re_min_ohm zout_re_min_ohm
.endc
.end
