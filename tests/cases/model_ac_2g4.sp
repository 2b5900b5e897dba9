stand-in 2.4 GHz ac deck: source, coil and load only
vsrc emf 0 dc 0 ac 1
rsrc emf coil_in 50
lcoil coil_in coil_mid 4.7n
rcoil coil_mid rfin 8.86
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.end
