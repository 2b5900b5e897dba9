lna ac: gain, match and port stability
.include ../spice/lna.spice

* SOURCE AND COIL
* 14 nH off-chip coil with Q of 8 at 1 GHz, so 11 ohm of series loss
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
xdut rfin rfout en band vdd 0 lna
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* OUTPUT PROBE
* A test current into RFOUT, used only in the second run
iprobe 0 rfout dc 0 ac 0

.control
ac dec 50 10meg 20g
let s11_abs = mag(2 * v(coil_in) - 1)
* the pad current is the coil current, so the pad impedance comes from the loss resistor
let zpad = v(rfin) * 11 / (v(coil_mid) - v(rfin))
meas ac out_1g find vdb(rfout) at=1e9
meas ac out_100m find vdb(rfout) at=100e6
meas ac reflection_1g find s11_abs at=1e9
let gain_db = out_1g + 20 * log10(2)
let gain_100m_db = out_100m + 20 * log10(2)
let s11_db = 20 * log10(reflection_1g)
let zin_re_min_ohm = vecmin(real(zpad))

* IMPEDANCE INTO RFOUT
* The core is a shunt-feedback amplifier, so its output is checked for negative resistance too,
* with the source, coil and load in place.
alter @vsrc[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10meg 20g
let zout_re_min_ohm = vecmin(real(v(rfout)))
let gain_db = ac1.gain_db
let gain_100m_db = ac1.gain_100m_db
let s11_db = ac1.s11_db
let zin_re_min_ohm = ac1.zin_re_min_ohm
print gain_db gain_100m_db s11_db zin_re_min_ohm zout_re_min_ohm
.endc
.end
