nfet_01v8 sweeps for the sizing fit
* Run from a corner folder whose corner.spice sets models, .temp, vdd, vcore, vsat and idev.
.include corner.spice
.csparam vdd = {vdd}
.csparam vcore = {vcore}
.csparam idev = {idev}

* 2 fingers of 6.4 um, the core finger at the core length
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=2 ad=1.856 as=3.712 pd=14.18 ps=28.36
vd d 0 {vsat}
vg g 0 0

* resistor units and a MIM square for the passive corners
xr1 r1 0 0 sky130_fd_pr__res_high_po w=2.85 l=8
xr2 r2 0 0 sky130_fd_pr__res_high_po w=2.85 l=16
vr1 r1 0 1
vr2 r2 0 1
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vc1 c1 0 dc 0 ac 1

.control
* ID-VG, saturated
dc vg 0 $&vdd 2m
let id = -i(vd)
wrdata idvg.txt id

* gate voltage of the core density at the core drain voltage
alter vd $&vcore
dc vg 0 $&vdd 1m
let id = -i(vd)
meas dc vgq find v(g) when id=$&idev
alter vg $&vgq

* ID-VD at that gate voltage
dc vd 0 $&vdd 2m
let id = -i(vd)
wrdata idvd.txt id

* operating point
alter vd $&vcore
op
let vg = v(g)
let id = -i(vd)
let gm = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let cgg = @m.xm1.msky130_fd_pr__nfet_01v8[cgg]
let cgd = @m.xm1.msky130_fd_pr__nfet_01v8[cgd]
let cgso = @m.xm1.msky130_fd_pr__nfet_01v8[cgso]
let cgdo = @m.xm1.msky130_fd_pr__nfet_01v8[cgdo]
let cdb = @m.xm1.msky130_fd_pr__nfet_01v8[capbd]
let r8 = -1/i(vr1)
let r16 = -1/i(vr2)
print vg id gm gds cgg cgd cgso cgdo cdb r8 r16 > op.txt

* MIM density
ac lin 1 1e6 1e6
let cmim = imag(-i(vc1))/(2*pi*1e6)
print cmim >> op.txt
.endc
.end
