lna_replica loop gain by voltage and current injection at RGATE
.include ../spice/lna_bias.spice
.include ../spice/lna_replica.spice
.include ../spice/lna_gate_bias.spice
.include ../spice/lna_core.spice
.include lna_joined.spice

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k

* LOOP BREAK
* The driver side is vbias, the replica gate is rgate. vsense_drive and vinject carry the two
* branch currents, iinject feeds the joint.
vsense_drive joint vbias 0
vinject joint rgate 0 ac 1
iinject 0 joint 0 ac 0

* LNA WITH THE LOOP BROKEN
xdut rfin rfout en band vdd 0 vbias rgate lna_joined

* SOURCE, COIL AND MIXER LOAD
rsrc 0 coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1

* OPERATING POINT CHECK
* An operating point that does not hold the replica drain on the reference node (a wrong or
* fallback solution) prints no figures.
op
let d_err_mv = (v(xdut.iref) - v(xdut.xreplica.drain)) * 1e3

* VOLTAGE INJECTION
ac dec 50 1k 10g
let tv = -v(vbias) / v(rgate)

* CURRENT INJECTION
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 1k 10g
let ti = i(vsense_drive) / i(vinject)

* COMBINED LOOP GAIN
* ac1 is the plot of the voltage run.
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
let dc_gain_db = t_db[0]
meas ac ugf when t_db=0 fall=1
meas ac phase_ugf find t_deg at=ugf
let ugf_mhz = ugf / 1e6
let pm_deg = 180 + phase_ugf
let d_err_mv = op1.d_err_mv

if abs(d_err_mv) lt 20
  print pm_deg ugf_mhz dc_gain_db d_err_mv
else
  echo "error: replica loop settled $&d_err_mv mV off its reference, no figures"
end
.endc
.end
