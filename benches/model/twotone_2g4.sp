lna model twotone_2g4: the cubic term in the 2.4 GHz band from two tones on the joined leaf schematics
.include ../lna_joined.spice

* SOURCE AND COIL
* 2.32 and 2.48 GHz at -30 dBm each; every product sits on the 80 MHz grid of the 12.5 ns window
vsrc emf 0 dc 0 sin(0 20m 2320meg)
vtone2 emf2 emf dc 0 sin(0 20m 2480meg)
rsrc emf2 coil_in 50
lcoil coil_in coil_mid 5.4n
rcoil coil_mid rfin 10.18

* SUPPLY, ENABLE AND BAND
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 {vdd}
rband band_drive band 1k

* JOINED LEAF SCHEMATICS
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save rfout emf2
tran 2p 30n 0 2p
linearize v(rfout) v(emf2)
wrdata twotone_2g4.txt v(rfout) v(emf2)
.endc
.end
