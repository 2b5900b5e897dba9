nfet_01v8 sweeps for the sizing fit
* Run from a corner folder whose corner.spice sets models, .temp, vdd, vcore, vsat, idev and vm1.
.include corner.spice
.csparam vdd = {vdd}
.csparam vcore = {vcore}
.csparam idev = {idev}
.csparam vm1 = {vm1}

* 2 fingers of 6.4 um at the core length, for the EKV fit and the band switch
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=2 ad=1.856 as=3.712 pd=14.18 ps=28.36
vd d 0 {vsat}
vg g 0 0

* CORE FINGERS
* 100 fingers at each tabulated finger width and length, drawn as the core draws them. The kit bins
* the model on the width of one finger, so a table taken on one width does not serve another.
* 6.4 um is the finger of the previous core.
vm dm 0 {vm1}
xl15w20 dm g 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100
+ ad=29 as=29.58 pd=229 ps=233.58
xl15w25 dm g 0 0 sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=100
+ ad=36.25 as=36.975 pd=279 ps=284.58
xl15w30 dm g 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=100
+ ad=43.5 as=44.37 pd=329 ps=335.58
xl15w35 dm g 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100
+ ad=50.75 as=51.765 pd=379 ps=386.58
xl15w40 dm g 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=100
+ ad=58 as=59.16 pd=429 ps=437.58
xl15w64 dm g 0 0 sky130_fd_pr__nfet_01v8 w=640 l=0.15 nf=100
+ ad=92.8 as=94.656 pd=669 ps=682.38
xl20w20 dm g 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.2 nf=100
+ ad=29 as=29.58 pd=229 ps=233.58
xl20w25 dm g 0 0 sky130_fd_pr__nfet_01v8 w=250 l=0.2 nf=100
+ ad=36.25 as=36.975 pd=279 ps=284.58
xl20w30 dm g 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.2 nf=100
+ ad=43.5 as=44.37 pd=329 ps=335.58
xl20w35 dm g 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.2 nf=100
+ ad=50.75 as=51.765 pd=379 ps=386.58
xl20w40 dm g 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.2 nf=100
+ ad=58 as=59.16 pd=429 ps=437.58
xl20w64 dm g 0 0 sky130_fd_pr__nfet_01v8 w=640 l=0.2 nf=100
+ ad=92.8 as=94.656 pd=669 ps=682.38

* BETA MULTIPLIER
* The beta multiplier of spice/lna_bias.spice with its cascodes and pfet mirror, torn at VP.
* vp sweeps the pfet gates; its current is what MP2 carries less what MC2 brings, so it crosses
* zero where the closed loop settles. Torn at VN, the free diode MP2 needs gmin stepping at nearly
* every point. size.py stops if lna_bias.spice no longer has these MB1, MB2 and RB.
* Its supply is off outside its own sweep: powered, it costs gmin stepping at every point of the
* other sweeps at the cold corners.
vsup sup 0 0
vp vp 0 0
xmb1 d1 vn 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=5
+ ad=10.44 as=10.44 pd=73.74 ps=73.74
xmc1 vn vc d1 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48
xmb2 d2 vn sb 0 sky130_fd_pr__nfet_01v8 w=480 l=1 nf=40
+ ad=69.6 as=73.08 pd=491.6 ps=516.18
xmc2 vp vc d2 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48
xrb sb 0 0 sky130_fd_pr__res_high_po w=2.85 l=8
xmp1 vn vp sup sup sky130_fd_pr__pfet_01v8 w=800 l=2 nf=80
+ ad=116 as=118.9 pd=823.2 ps=843.78
xmp2 vp vp sup sup sky130_fd_pr__pfet_01v8 w=800 l=2 nf=80
+ ad=116 as=118.9 pd=823.2 ps=843.78
xmp3 vc vp sup sup sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xmd vc vc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* GM/ID SWEEPS
* core fingers at the drain voltage of the planned drop, one file per length and finger width
set wr_singlescale
foreach dev l15w20 l15w25 l15w30 l15w35 l15w40 l15w64 l20w20 l20w25 l20w30 l20w35 l20w40 l20w64
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[id] @m.x{$dev}.msky130_fd_pr__nfet_01v8[gm]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[gds] @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgg]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgd] @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgso]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgdo] @m.x{$dev}.msky130_fd_pr__nfet_01v8[capbd]
end
dc vg 0 $&vdd 2m
foreach dev l15w20 l15w25 l15w30 l15w35 l15w40 l15w64 l20w20 l20w25 l20w30 l20w35 l20w40 l20w64
  let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8[id]
  let gm = @m.x{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gds = @m.x{$dev}.msky130_fd_pr__nfet_01v8[gds]
  let cgg = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgg]
  let cgd = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgd]
  let cgso = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgso]
  let cgdo = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgdo]
  let cdb = @m.x{$dev}.msky130_fd_pr__nfet_01v8[capbd]
  wrdata m1_{$dev}.txt id gm gds cgg cgd cgso cgdo cdb
end

* beta multiplier over the pfet gate voltage, from off upwards in current
alter vsup $&vdd
save i(vp) v(vn) v(d1) v(sb) @m.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xmb1.msky130_fd_pr__nfet_01v8[gm]
dc vp $&vdd 0.3 -1m
let residual = i(vp)
let id = @m.xmb1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xmb1.msky130_fd_pr__nfet_01v8[gm]
let vgs = v(vn)
let vds = v(d1)
let vrb = v(sb)
wrdata bias.txt residual id gm vgs vds vrb
alter vsup 0

* the 6.4 um finger as the band switch, on at Vgs = VDD and off at Vgs = 0, both at Vds = 0
alter vd 0
alter vg $&vdd
op
let gds = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
print gds > switch.txt
alter vg 0
op
let cdb = @m.xm1.msky130_fd_pr__nfet_01v8[capbd]
let cgdo = @m.xm1.msky130_fd_pr__nfet_01v8[cgdo]
print cdb cgdo >> switch.txt
.endc
.end
