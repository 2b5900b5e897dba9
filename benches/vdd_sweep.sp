lna supply sweep: core current and gm of M1 from 1.62 to 1.98 V
.include ../spice/lna_bias.spice
.include ../spice/lna_replica.spice
.include ../spice/lna_gate_bias.spice
.include ../spice/lna_core.spice
.include lna_joined.spice

* SUPPLY AND ENABLE
* VDD starts at the corner's own supply, drops to 1.62 V, rests there for 10 us and walks slowly up
* to 1.98 V, so every point is reached from a started bias and not from a fresh operating point.
vsupply vdd 0 pwl(0 0 10u {vdd} 40u {vdd} 50u 1.62 60u 1.62 160u 1.98)
ven en_drive 0 pwl(0 0 10u {vdd})
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k

* DEVICE AND LOAD
* The leaf schematics, because M1 is probed by its schematic name
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
rsource rfin 0 61
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save vdd @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
tran 50n 160u 0 50n uic
let t = time
let current = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]

* REFERENCE AT THE CORNER'S SUPPLY
meas tran i_ref avg @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] from=35u to=40u
meas tran gm_ref avg @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] from=35u to=40u

* WORST DEVIATION OVER THE SWEEP
* A core current under half its design value (1 mA) means the bias never started.
let sweep = t ge 60u
let i_core_dev_pct = 100 * vecmax(sweep * abs(current / i_ref - 1))
let gm_rf_dev_pct = 100 * vecmax(sweep * abs(gm / gm_ref - 1))
let i_core_ma = i_ref * 1e3
if i_ref lt 1m
  let i_core_dev_pct = 100
  let gm_rf_dev_pct = 100
end
print i_core_dev_pct gm_rf_dev_pct i_core_ma
.endc
.end
