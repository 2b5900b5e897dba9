lna RFOUT around the BAND edges with the amplifier running, as waveforms
.include ../../spice/lna.spice

* SOURCE AND COIL
vsrc emf 0 dc 0
rsrc emf coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11

* SUPPLY, ENABLE AND BAND
* BAND rises at 2 us and falls at 32 us, 1 ns edges through 1 kohm, as in the band bench.
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 dc 0 pwl(0 0 2u 0 2.001u {vdd} 32u {vdd} 32.001u 0)
rband band_drive band 1k

* DEVICE AND MIXER LOAD
xdut rfin rfout en band vdd 0 lna
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save v(vdd) v(band) v(rfout)

* REFERENCES
* RFOUT's operating point in each band is the reference for the edge that enters that band.
op
let out_low_v = v(rfout)
let vdd_v = v(vdd)
alter @vband[dc] = vdd_v
op
let out_high_v = v(rfout)
alter @vband[dc] = 0

tran 5n 62u
wrdata band_step.txt v(band) v(rfout)

let out_low_v = op1.out_low_v
let out_high_v = op2.out_high_v
let points = length(time)
print out_low_v out_high_v points
.endc
.end
