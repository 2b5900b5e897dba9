lna model band: time constant of the band switch's gate after each BAND edge
.include ../lna_joined.spice

* SUPPLY, ENABLE AND BAND
* BAND rises at 5 ns and falls at 25 ns, 1 ns edges through 1 kohm as in every bench
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 dc 0 pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
rband band_drive band 1k

* JOINED LEAF SCHEMATICS
vsrc emf 0 dc 0
rsrc emf coil_in 50
lcoil coil_in coil_mid 14n
rcoil coil_mid rfin 11
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save band xdut.xcore.bandb
tran 5p 45n 0 5p

* TIME CONSTANT
* The switch's gate swings rail to rail; the time from the start of each BAND edge until it has
* moved 1 - 1/e of the way is the model's band time constant, the worse edge of the two.
let swing = v(xdut.xcore.bandb)
meas tran gate_low avg swing from=20n to=24n
meas tran gate_high avg swing from=40n to=44n
let falling_at = gate_high - (gate_high - gate_low) * (1 - exp(-1))
let rising_at = gate_low + (gate_high - gate_low) * (1 - exp(-1))
meas tran off_cross when swing=falling_at fall=1 from=5n
meas tran on_cross when swing=rising_at rise=1 from=25n
let tau_off_ns = (off_cross - 5n) * 1e9
let tau_on_ns = (on_cross - 25n) * 1e9
let tau_band_ns = (tau_off_ns + tau_on_ns + abs(tau_off_ns - tau_on_ns)) / 2
let gate_swing_v = gate_high - gate_low

* A switch gate that never swings has no time constant, so nothing is printed then.
if gate_swing_v gt 1
  print tau_band_ns tau_off_ns tau_on_ns gate_swing_v
end
.endc
.end
