nfet_01v8 sweeps for the sizing fit
* Run from a corner folder whose corner.spice sets models, .temp, vdd, vcore, vsat, idev, vm1, vx and vout.
.include corner.spice
.csparam vdd = {vdd}
.csparam vcore = {vcore}
.csparam idev = {idev}
.csparam vm1 = {vm1}
.csparam vx = {vx}
.csparam vout = {vout}

* 2 fingers of 6.4 um at L = 0.15 um, for the EKV fit and the band switch
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=12.8 l=0.15 nf=2 ad=1.856 as=3.712 pd=14.18 ps=28.36
vd d 0 {vsat}
vg g 0 0

* CORE FINGERS
* M1 as 100 fingers at each tabulated finger width, drawn as the core draws them, at L = 0.15 um and
* the Vds that VCAS sets. The kit bins the model on the width of one finger, so a table taken on one
* width does not serve another. Every width lies in the kit's 3 to 5 um bin, 5 um included.
vm dm 0 {vm1}
xm1w30 dm g 0 0 sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=100
+ ad=43.5 as=44.37 pd=329 ps=335.58
xm1w35 dm g 0 0 sky130_fd_pr__nfet_01v8 w=350 l=0.15 nf=100
+ ad=50.75 as=51.765 pd=379 ps=386.58
xm1w40 dm g 0 0 sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=100
+ ad=58 as=59.16 pd=429 ps=437.58
xm1w45 dm g 0 0 sky130_fd_pr__nfet_01v8 w=450 l=0.15 nf=100
+ ad=65.25 as=66.555 pd=479 ps=488.58
xm1w50 dm g 0 0 sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100
+ ad=72.5 as=73.95 pd=529 ps=539.58

* CASCODE FINGERS
* MC as 40 fingers of 3.5 um at L = 0.15 um, its source on node X at M1's Vds and its drain at RFOUT's
* level, so the body effect is in. Its gate follows g by vx, so the sweep's scale is MC's Vgs.
vxc xc 0 {vx}
vgc gc g {vx}
vdc dc 0 {vout}
xmc dc gc xc 0 sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=40
+ ad=20.3 as=21.315 pd=151.6 ps=159.18

* ONE FINGER EACH FOR .NOISE
* Each gate is servoed at DC to the drain current that vt1 or vtc asks for (volts read as amperes),
* and grounded at RF by 1 F, so .noise sees a plain finger. The drains sit on voltage sources, and
* the CCVS sums their currents into one output node, so each device's share of the output noise is
* its drain noise current.
vt1 t1 0 dc 0 ac 1
bg1 gs1 0 v = 1e9 * (v(t1) + i(vdn1))
rg1 gs1 gn1 1
cg1 gn1 0 1
vdn1 dn1 0 {vm1}
xn1 dn1 gn1 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58
vtc tc 0 0
bgc gsc 0 v = v(snc) + 1e9 * (v(tc) + i(vdnc))
rgc gsc gnc 1
cgc gnc 0 1
vsnc snc 0 {vx}
vdnc dnc 0 {vout}
xnc dnc gnc snc 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1
+ ad=1.015 as=1.015 pd=7.58 ps=7.58
hsum nout 0 poly(2) vdn1 vdnc 0 1 1

* BETA MULTIPLIER
* The beta multiplier of spice/lna_bias.spice with its cascodes, pfet mirror and VCAS branch, torn at VP.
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
xpcas vcas vp sup sup sky130_fd_pr__pfet_01v8 w=200 l=2 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38
xmcb vcas vcas scas 0 sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 nf=1
+ ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xrcas scas 0 0 sky130_fd_pr__res_high_po w=0.69 l=30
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
* a unit with its ends tied, for its capacitance to the substrate
xr3 r3 r3 0 sky130_fd_pr__res_high_po w=2.85 l=8
vr3 r3 0 dc 0 ac 1

* one finger of the 2.4 GHz feedback switch at RFOUT's level, on and off, its drain and source tied
vpo po 0 dc {vout} ac 1
vpf pf 0 dc {vout} ac 1
vpb pb 0 {vdd}
xps po 0 po pb sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xpf pf pb pf pb sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* MIM density, the resistor unit's capacitance and the feedback switch's, on and off
ac lin 1 1e6 1e6
let cmim = imag(-i(vc1))/(2*pi*1e6)
let cunit = imag(-i(vr3))/(2*pi*1e6)
let cp_on = imag(-i(vpo))/(2*pi*1e6)
let cp_off = imag(-i(vpf))/(2*pi*1e6)
print cmim cunit >> op.txt
print cp_on cp_off > pswitch.txt

* DRAIN NOISE OF ONE FINGER
* At each density of the table, at the two band frequencies. This runs before any save, which would
* keep the per-device noise vectors out of the noise plot. A .noise of one point leaves its spectrum
* as the current plot.
foreach density 0.6 1.1 2 3.4 6 10.5 18.5 32 50
  let target1 = $density * 3.5e-6
  let targetc = $density * 3.5e-6
  alter vt1 $&target1
  alter vtc $&targetc
  op
  let density = $density
  let m1_id = -i(vdn1)
  let mc_id = -i(vdnc)
  let m1_gm = @m.xn1.msky130_fd_pr__nfet_01v8[gm]
  let mc_gm = @m.xnc.msky130_fd_pr__nfet_01v8[gm]
  print density m1_id m1_gm mc_id mc_gm >> noise.txt
  noise v(nout) vt1 lin 1 1e9 1e9 1
  let m1_1g = onoise.m.xn1.msky130_fd_pr__nfet_01v8
  let mc_1g = onoise.m.xnc.msky130_fd_pr__nfet_01v8
  print m1_1g mc_1g >> noise.txt
  noise v(nout) vt1 lin 1 2.4e9 2.4e9 1
  let m1_2g4 = onoise.m.xn1.msky130_fd_pr__nfet_01v8
  let mc_2g4 = onoise.m.xnc.msky130_fd_pr__nfet_01v8
  print m1_2g4 mc_2g4 >> noise.txt
  destroy all
end
alter vt1 0
alter vtc 0

* GM/ID SWEEPS
* M1 at each finger width and MC, one file each
set wr_singlescale
foreach dev m1w30 m1w35 m1w40 m1w45 m1w50 mc
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[id] @m.x{$dev}.msky130_fd_pr__nfet_01v8[gm]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[gmbs] @m.x{$dev}.msky130_fd_pr__nfet_01v8[gds]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgg] @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgd]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgso] @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgdo]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[capbd] @m.x{$dev}.msky130_fd_pr__nfet_01v8[capbs]
  save @m.x{$dev}.msky130_fd_pr__nfet_01v8[cdg] @m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
end
dc vg 0 $&vdd 2m
foreach dev m1w30 m1w35 m1w40 m1w45 m1w50 mc
  let id = @m.x{$dev}.msky130_fd_pr__nfet_01v8[id]
  let gm = @m.x{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gmb = @m.x{$dev}.msky130_fd_pr__nfet_01v8[gmbs]
  let gds = @m.x{$dev}.msky130_fd_pr__nfet_01v8[gds]
  let cgg = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgg]
  let cgd = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgd]
  let cgso = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgso]
  let cgdo = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cgdo]
  let cdb = @m.x{$dev}.msky130_fd_pr__nfet_01v8[capbd]
  let csb = @m.x{$dev}.msky130_fd_pr__nfet_01v8[capbs]
  let cdg = @m.x{$dev}.msky130_fd_pr__nfet_01v8[cdg]
  let vdsat = @m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata {$dev}.txt id gm gmb gds cgg cgd cgso cgdo cdb csb cdg vdsat
end

* beta multiplier over the pfet gate voltage, from off upwards in current
alter vsup $&vdd
save i(vp) v(vn) v(d1) v(sb) v(vcas) @m.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xmb1.msky130_fd_pr__nfet_01v8[gm]
dc vp $&vdd 0.3 -1m
let residual = i(vp)
let id = @m.xmb1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xmb1.msky130_fd_pr__nfet_01v8[gm]
let vgs = v(vn)
let vds = v(d1)
let vrb = v(sb)
let vcas = v(vcas)
wrdata bias.txt residual id gm vgs vds vrb vcas
alter vsup 0

* the 6.4 um finger as the band switch, on at Vgs = VDD and off at Vgs = 0, both at Vds = 0
alter vd 0
alter vg $&vdd
op
let gds = @m.xm1.msky130_fd_pr__nfet_01v8[gds]
let pgds = @m.xps.msky130_fd_pr__pfet_01v8[gds]
let pgds_off = @m.xpf.msky130_fd_pr__pfet_01v8[gds]
print gds pgds pgds_off > switch.txt
alter vg 0
op
let cdb = @m.xm1.msky130_fd_pr__nfet_01v8[capbd]
let cgdo = @m.xm1.msky130_fd_pr__nfet_01v8[cgdo]
print cdb cgdo >> switch.txt
.endc
.end
