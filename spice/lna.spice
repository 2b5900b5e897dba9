.subckt lna RFIN RFOUT EN VDD VSS
xbias IREF ITAIL EN VDD VSS lna_bias
xreplica VBIAS VBIAS IREF ITAIL EN VDD VSS lna_replica
xgate RFIN GATE VBIAS VSS lna_gate_bias
xcore GATE RFOUT VDD VSS lna_core

* WIRE LOADS
* Estimates for the first floorplan: about 0.1 fF/um of metal 2 over field, routes of 100 to 400 um.
cwire_rfin RFIN VSS 30f
cwire_gate GATE VSS 20f
cwire_rfout RFOUT VSS 25f
cwire_vbias VBIAS VSS 15f
cwire_iref IREF VSS 20f
cwire_itail ITAIL VSS 20f
.ends lna
