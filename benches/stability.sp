lna stability: Edwards-Sinsky mu and reverse isolation of the chip two-port in both bands
.include ../spice/lna.spice

* PORTS
* Port 1 drives the pad, port 2 takes RFOUT through a DC block so that it leaves the drain's
* operating point alone. Both are 50 ohm.
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 out_port 0 dc 0 ac 0 portnum 2 z0 50
cblock2 rfout out_port 1u

* SUPPLY, ENABLE AND BAND
.param band=0
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 {band * vdd}
rband band_drive band 1k

xdut rfin rfout en band vdd 0 lna

.control
set num_threads=1

* 1 GHZ BAND
sp dec 40 100meg 20g
let det = S_1_1 * S_2_2 - S_1_2 * S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - det * s11_conj) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
meas sp s12_at_band find vdb(S_1_2) at=1e9
meas sp mu_at_band find mu at=1e9
let mu_1g = mu_min
let s12_1g_db = s12_at_band
let mu_at_1g = mu_at_band

* 2.4 GHZ BAND
alterparam band=1
reset
sp dec 40 100meg 20g
let det = S_1_1 * S_2_2 - S_1_2 * S_2_1
let s11_conj = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - det * s11_conj) + mag(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
meas sp s12_at_band find vdb(S_1_2) at=2.4e9
meas sp mu_at_band find mu at=2.4e9
let mu_2g4 = mu_min
let s12_2g4_db = s12_at_band
let mu_at_2g4 = mu_at_band

let mu_1g = sp1.mu_1g
let s12_1g_db = sp1.s12_1g_db
let mu_at_1g = sp1.mu_at_1g
print mu_1g mu_2g4 s12_1g_db s12_2g4_db mu_at_1g mu_at_2g4
.endc
.end
