* The leaf blocks joined as in spice/lna.spice, with the replica gate RGATE brought out so that a
* deck can break the loop there, and the wire loads estimated for the schematic. Decks that probe
* devices by their schematic names use this, because the drawn lna is renumbered by extraction.
.subckt lna_joined RFIN RFOUT EN BAND VDD VSS VBIAS RGATE
xbias IREF ITAIL VCAS EN VDD VSS lna_bias
xreplica VBIAS RGATE IREF ITAIL VCAS EN VDD VSS lna_replica
xgate RFIN GATE VBIAS VSS lna_gate_bias
xcore GATE RFOUT VCAS BAND VDD VSS lna_core

* WIRE LOADS
* about 0.1 fF/um of metal 2 over field, routes of 100 to 400 um
cwire_rfin RFIN VSS 30f
cwire_gate GATE VSS 20f
cwire_rfout RFOUT VSS 25f
cwire_vbias VBIAS VSS 15f
cwire_iref IREF VSS 20f
cwire_itail ITAIL VSS 20f
cwire_vcas VCAS VSS 20f
.ends lna_joined
