lna_bias operating point, start-up and enable
.include ../spice/lna_bias.spice

* SUPPLY AND ENABLE
* EN follows the 10 us supply ramp, drops at 70 us and returns at 75 us
vsupply vdd 0 pwl(0 0 10u {vdd})
vidd vdd vdd_dut 0
ven en_drive 0 pwl(0 0 10u {vdd} 70u {vdd} 70.001u 0 75u 0 75.001u {vdd})
ren en_drive en 1k

* LOADS
rref vdd iref_load 5.3k
viref iref_load iref 0
vtail itail 0 0.7

xdut iref itail vcas en vdd_dut 0 lna_bias

.control
set num_threads=1
save i(viref) i(vidd) i(vtail) xdut.sb
+ @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id]

* Start from all nodes at zero, as at power-up
tran 20n 100u 0 20n uic
let iref_wave = i(viref)

* OPERATING POINT AT THE END
let last = length(time) - 1
let ib_ua = @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[id][last] * 1e6
let iref_ua = iref_wave[last] * 1e6
let itail_ua = -i(vtail)[last] * 1e6
let idd_ua = i(vidd)[last] * 1e6
let rb = v(xdut.sb)[last] / @m.xdut.xmb2.msky130_fd_pr__nfet_01v8[id][last]
let gm_rb = @m.xdut.xmb1.msky130_fd_pr__nfet_01v8[gm][last] * rb
print ib_ua iref_ua itail_ua idd_ua gm_rb

* DISABLED
let window = (time ge 74u) and (time le 75u)
let iref_off_ua = abs(mean(iref_wave * window) / mean(window)) * 1e6
print iref_off_ua

* START AND RESTART
* A final IREF under 10 uA means the bias never started, and the whole window is printed.
let window = (time ge 65u) and (time le 70u)
let settled = mean(iref_wave * window) / mean(window)
let outside = abs(iref_wave - settled) gt 0.01 * settled
let start_us = vecmax(outside * (time lt 70u) * time) * 1e6
if settled lt 10u
  let start_us = 70
end

let window = time ge 95u
let settled = mean(iref_wave * window) / mean(window)
let outside = abs(iref_wave - settled) gt 0.01 * settled
let restart_us = vecmax(outside * (time gt 75u) * (time - 75u)) * 1e6
if settled lt 10u
  let restart_us = 25
end
print start_us restart_us
.endc
.end
