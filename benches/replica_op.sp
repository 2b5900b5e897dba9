lna_bias and lna_replica operating point with the gate feed and the core
.include ../spice/lna_bias.spice
.include ../spice/lna_replica.spice
.include ../spice/lna_gate_bias.spice
.include ../spice/lna_core.spice

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
vidd_rep vdd vdd_rep 0
vidd_core vdd vdd_core 0
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd})
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k

* BIAS
* The tail current is read in series with the ITAIL pin. Its design value is MT over MB1 (0.24) times IB.
xbias iref itail_sink vcas en vdd 0 lna_bias
vitail itail itail_sink 0

* DEVICE, GATE FEED AND CORE
xdut vbias vbias iref itail vcas en vdd_rep 0 lna_replica
xgate rfin gate vbias 0 lna_gate_bias
rsource rfin 0 50
xcore gate rfout vcas band vdd_core 0 lna_core
xload rfout 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

.control
set num_threads=1
save vdd vbias iref itail rfout xdut.drain i(vidd_rep) i(vidd_core) i(vitail)
+ @m.xdut.xmr.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xma.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xma.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xmpb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xbias.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xmc.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xmc.msky130_fd_pr__nfet_01v8[vdsat] vcas
tran 10n 40u 0 20n
let last = length(time) - 1

* CURRENT WITH EN LOW
meas tran i_off find i(vidd_rep) at=1.9u
let i_off_ua = abs(i_off) * 1e6

* OPERATING POINT AT THE END
let d_v = v(vdd)[last] - v(xdut.drain)[last]
let d_err_mv = (v(iref)[last] - v(xdut.drain)[last]) * 1e3
let d_core_v = v(vdd)[last] - v(rfout)[last]
let i_core_ma = i(vidd_core)[last] * 1e3
let i_rep_ua = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[id][last] * 1e6
let i_md_ua = @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id][last] * 1e6
let i_block_ua = i(vidd_rep)[last] * 1e6
let vbias_v = v(vbias)[last]
let itail_ua = i(vitail)[last] * 1e6
let itail_pct = 100 * i(vitail)[last] / (0.24 * @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id][last])
let tail_v = v(itail)[last]

* OTA HEADROOM
* The kit reports vds and vdsat of a pfet as magnitudes, so one expression serves both types.
let margin = vector(5)
let margin[0] = @m.xdut.xma.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xma.msky130_fd_pr__nfet_01v8[vdsat][last]
let margin[1] = @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds][last] - @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat][last]
let margin[2] = @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[vds][last] - @m.xdut.xmpa.msky130_fd_pr__pfet_01v8[vdsat][last]
let margin[3] = @m.xdut.xmpb.msky130_fd_pr__pfet_01v8[vds][last] - @m.xdut.xmpb.msky130_fd_pr__pfet_01v8[vdsat][last]
let margin[4] = @m.xbias.xmt.msky130_fd_pr__nfet_01v8[vds][last] - @m.xbias.xmt.msky130_fd_pr__nfet_01v8[vdsat][last]
let ota_margin_mv = vecmin(margin) * 1e3
let margin_pair_ref_mv = margin[0] * 1e3
let margin_pair_rep_mv = margin[1] * 1e3
let margin_mirror_mv = margin[2] * 1e3
let margin_out_mv = margin[3] * 1e3
let margin_tail_mv = margin[4] * 1e3

* CORE HEADROOM
let m1_margin_mv = (@m.xcore.xm1.msky130_fd_pr__nfet_01v8[vds][last] - @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat][last]) * 1e3
let mc_margin_mv = (@m.xcore.xmc.msky130_fd_pr__nfet_01v8[vds][last] - @m.xcore.xmc.msky130_fd_pr__nfet_01v8[vdsat][last]) * 1e3
let m1_vds_v = @m.xcore.xm1.msky130_fd_pr__nfet_01v8[vds][last]
let vcas_v = v(vcas)[last]

* SETTLED CHECK
meas tran vbias_early find v(vbias) at=35u
let vbias_drift_mv = abs(vbias_v - vbias_early) * 1e3

print d_v d_err_mv d_core_v i_core_ma i_rep_ua vbias_v itail_ua ota_margin_mv i_md_ua
print itail_pct tail_v i_block_ua i_off_ua vbias_drift_mv
print margin_pair_ref_mv margin_pair_rep_mv margin_mirror_mv margin_out_mv margin_tail_mv
print m1_margin_mv mc_margin_mv m1_vds_v vcas_v
.endc
.end
