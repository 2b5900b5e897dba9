lna model twotone: the cubic term from two tones on the joined leaf schematics
.include ../lna_joined.spice

* SOURCE AND COIL
* 960 and 1040 MHz at -30 dBm each; every product sits on the 80 MHz grid of the 12.5 ns window
vsrc emf 0 dc 0 sin(0 20m 960meg)
vtone2 emf2 emf dc 0 sin(0 20m 1040meg)
rsrc emf2 coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k

* JOINED LEAF SCHEMATICS
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save rfout emf2
tran 5p 30n 0 5p
linearize v(rfout) v(emf2)
wrdata twotone.txt v(rfout) v(emf2)
.endc
.end
