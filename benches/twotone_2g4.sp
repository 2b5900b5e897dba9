lna twotone_2g4: two tones at -30 dBm each for IIP3 in the 2.4 GHz band
.include ../spice/lna.spice

* SOURCE AND COIL
* 2380 and 2420 MHz at -30 dBm each (20 mV peak of EMF); every product sits on the 20 MHz grid of the 50 ns window
vsrc emf 0 dc 0 sin(0 20m 2380meg)
vtone2 emf2 emf dc 0 sin(0 20m 2420meg)
rsrc emf2 coil_in 50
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
tran 5p 75n 0 5p
linearize v(rfout) v(emf2)
wrdata twotone_2g4.txt v(rfout) v(emf2)
.endc
.end
