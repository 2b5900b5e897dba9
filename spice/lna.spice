.subckt lna RFIN RFOUT EN BAND VDD VSS
xbias IREF ITAIL EN VDD VSS lna_bias
xreplica VBIAS VBIAS IREF ITAIL EN VDD VSS lna_replica
xgate RFIN GATE VBIAS VSS lna_gate_bias
xcore GATE RFOUT BAND VDD VSS lna_core
.ends lna
