lna model blocks: core operating point, resistor units and MIM fixtures
.include ../lna_joined.spice

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}
vband band 0 0

* JOINED LEAF SCHEMATICS
* RFIN gets a DC path, as the source gives it through the coil
xdut rfin rfout en band vdd 0 vbias vbias lna_joined
rsource rfin 0 61

* A second copy with BAND high, for the switch when it is off
vband_high band_high 0 {vdd}
xhigh rfin_high rfout_high en band_high vdd 0 vbias_high vbias_high lna_joined
rsource_high rfin_high 0 61

* RESISTOR UNITS
* each driven from a 1 V source with its far end and body grounded
vunit unit 0 dc 1 ac 1
xunit unit 0 0 sky130_fd_pr__res_high_po w=2.85 l=8
vbig big 0 dc 1 ac 1
xbig big 0 0 sky130_fd_pr__res_high_po w=0.69 l=40

* MIM FIXTURES
* two squares give the kit's area term and its edge offset
vmim_small mim_small 0 dc 0 ac 1
xmim_small mim_small 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vmim_large mim_large 0 dc 0 ac 1
xmim_large mim_large 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
save all @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgg] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgd]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgdo] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgso]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgbo] @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[capbd]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xsw.msky130_fd_pr__nfet_01v8[gds]
+ @m.xhigh.xcore.xsw.msky130_fd_pr__nfet_01v8[capbd] @m.xhigh.xcore.xsw.msky130_fd_pr__nfet_01v8[cgdo]
+ @m.xhigh.xcore.xsw.msky130_fd_pr__nfet_01v8[cgd]
+ @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gmbs]
+ @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgs]
+ @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgso] @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[capbs]
+ @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgd] @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgdo]
+ @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[capbd]
+ @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[gds] @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgd]
+ @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgdo] @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[capbd]
+ @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgs] @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgso]
+ @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[capbs]
+ @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgd] @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgdo]
+ @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[capbd] @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgs]
+ @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgso] @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[capbs]
op

* CORE DEVICE
* cgg and cgd are the intrinsic terms, so the overlaps come separately; cdb is the drain junction. BSIM4's
* cgd is the derivative dQg/dVd, so the intrinsic gate-drain capacitance is its negative.
let gm = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gds]
let cgg = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgg]
let cgd = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgd]
let cgdo = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgdo]
let cgso = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgso]
let cgbo = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[cgbo]
let cdb = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[capbd]
let id = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]

* BAND SWITCH
* BAND is low, so the switch is on with no DC across it: its gds is the on resistance in series with Cgs'.
let switch_gds = @m.xdut.xcore.xsw.msky130_fd_pr__nfet_01v8[gds]

* With BAND high the switch's gate is at VSS and its drain floats near it: the drain junction, the
* overlap and the intrinsic gate-drain term are in series with Cgs'.
let switch_off_f = @m.xhigh.xcore.xsw.msky130_fd_pr__nfet_01v8[capbd] + @m.xhigh.xcore.xsw.msky130_fd_pr__nfet_01v8[cgdo] - @m.xhigh.xcore.xsw.msky130_fd_pr__nfet_01v8[cgd]

* CASCODE
* Its gate is on VCAS and its body on VSS, both AC grounds, so X drives it through gm and gmbs alike.
* Cgs and the source junction load X; Cgd and the drain junction load RFOUT.
let gm_c = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gm]
let gmb_c = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gmbs]
let gds_c = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[gds]
let cgs_c = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgso] - @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgs]
let csb_c = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[capbs]
let cgd_c = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgdo] - @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[cgd]
let cdb_c = @m.xdut.xcore.xmc.msky130_fd_pr__nfet_01v8[capbd]

* STRING SWITCH
* The pfet joins the second Rf string (its drain) to FB (its source) with BAND high. Its gate and
* body are AC grounds, so each side carries its junction, overlap and intrinsic gate term as a shunt,
* on or off; there is no capacitance across the open switch.
let string_switch_gds = @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[gds]
let string_switch_on_f = @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[capbd] + @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgdo] - @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgd]
let fb_switch_on_f = @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[capbs] + @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgso] - @m.xhigh.xcore.xswf.msky130_fd_pr__pfet_01v8[cgs]
let string_switch_off_f = @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[capbd] + @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgdo] - @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgd]
let fb_switch_off_f = @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[capbs] + @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgso] - @m.xdut.xcore.xswf.msky130_fd_pr__pfet_01v8[cgs]

let unit_ohm = 1 / abs(i(vunit))
let big_ohm = 1 / abs(i(vbig))
print gm gds cgg cgd cgdo cgso cgbo cdb id switch_gds switch_off_f unit_ohm big_ohm
print gm_c gmb_c gds_c cgs_c csb_c cgd_c cdb_c
print string_switch_gds string_switch_on_f fb_switch_on_f string_switch_off_f fb_switch_off_f

* CAPACITANCE AT 1 GHZ
ac lin 1 1e9 1e9
let omega = 2 * pi * 1e9
let unit_end_f = abs(imag(i(vunit))) / omega
let big_end_f = abs(imag(i(vbig))) / omega
let mim_small_f = abs(imag(i(vmim_small))) / omega
let mim_large_f = abs(imag(i(vmim_large))) / omega
print unit_end_f big_end_f mim_small_f mim_large_f
.endc
.end
