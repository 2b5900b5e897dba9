# lna_replica tail headroom at slow_hot

The error amplifier of lna_replica is an nfet pair whose common source node is the ITAIL pin, sunk by lna_bias. The pair's common mode is the reference node at VDD - D, so the tail sink gets VDD - D - Vgs of the pair.

## What failed

The first pair was 16/0.5 um. At slow_hot the replica_op testbench puts D at 0.78 V, because its ideal IREF rises with absolute temperature and the resistors are at their high corner. The common mode was then 0.84 V and the copy of the lna_bias tail mirror (8/1 um at the time) had 15 mV of Vds - Vdsat and carried 91 % of its current.

## Fix

We widened the pair to 48/0.5 um (six fingers) so that it runs in weak inversion. Its Vgs at 105 C fell by about 45 mV. The cold corners, where the pair's own Vds is the limit, lost about 30 mV of a margin that was above 150 mV.

| corner | least Vds - Vdsat, 16 um pair | least Vds - Vdsat, 48 um pair |
| --- | --- | --- |
| slow_hot | 15 mV | 64 mV (102 mV with the present 14.4 um tail) |
| slow_cold | 156 mV | 130 mV |
| fast_cold | 181 mV | 154 mV |

In a check of the whole LNA with the real lna_bias (ss, 1.62 V, 105 C, typical resistors) D was 0.63 V and the tail node sat at 0.37 V, so the testbench with its ideal IREF is the harder case.
