.subckt lna RFIN RFOUT EN BAND VDD VSS
xbias IREF ITAIL VCAS EN VDD VSS lna_bias
xreplica VBIAS VBIAS IREF ITAIL VCAS EN VDD VSS lna_replica
xgate RFIN GATE VBIAS VSS lna_gate_bias
xcore GATE RFOUT VCAS BAND VDD VSS lna_core
.ends lna
