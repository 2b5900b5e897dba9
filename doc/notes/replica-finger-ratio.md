# lna_replica finger ratio

MR must be the same device as the core's M1, cut down by the ratio of the loads, so that VBIAS gives the core N times IREF at the same drop D.

## What failed

The first MR was two fingers of 6.4 um, against a core of 20 fingers. The core was then resized to 100 fingers (2.0 mA) with a load of four units in parallel, which is one twentieth of the replica load. With two fingers the replica_op testbench showed 3.7 mA in the core and a core drop of 0.98 V against 0.53 V in the replica.

## Fix

MR is now five fingers (32 um), one twentieth of M1, which matches the load ratio of 20. At tt the core carries 2.00 mA and its drop equals the replica's to within 0.1 mV. MR now runs at a lower current density, so VBIAS fell to 0.65 V and a single-finger MD carried only 12 uA. MD is therefore two fingers (24 uA at tt), and the pfet stage was narrowed from 56 to 40 um to keep its density at that of the load mirror.
