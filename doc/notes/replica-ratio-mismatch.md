# Replica ratio and the core current's mismatch

The cascode core kept the replica at N = 20: MR was five of M1's fingers, now 5 um at L = 0.15 um.

## What failed

core_current_spread, sigma over mean of the core current in 20 mismatch samples of replica_op on the leaf schematics, read 4.76 % at slow_cold and 4.29 % at fast_cold, over the row's 4 %.

## Cause

At the new density M1's gm/ID is 15 to 17 per volt, against 12 before, so each millivolt of MR's threshold offset moves the core current more. MR's 25 um x 0.15 um gives about 2.6 mV of threshold sigma. A pair of twice the area in the OTA (24/2 um) left the spread at 4.70 %, and an MRC of twice the width at 4.72 %, so neither the OTA nor the cascode copy was the cause.

## Fix

N went to 10: MR is ten fingers (50 um), MRC four of MC's fingers, the replica load two units in series, and the reference string is unchanged, so the replica carries twice IREF and the core the same 20 times IREF. The spread met the row at all four corners, 3.81 % at slow_cold. The supply current at tt rose by the replica's extra 0.1 mA to 2.55 mA.
