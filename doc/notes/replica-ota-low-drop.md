# Replica OTA at the cascode core's lower drop

The cascode core runs M1 at a lower density, so its gm/ID rises and D = gm*Ro/(gm/ID) falls: 0.42 V at tt and 0.34 V at slow_cold against 0.55 and 0.45 V before.

## What failed

With the OTA as it was (pair 48/0.5 um, pfet stage 40/0.18 um), replica_op on the leaf schematics gave 36 mV of Vds - Vdsat on the replica side of the pair at slow_cold, under the ota_headroom row's 50 mV.

## Cause

The pair's drain on the replica side is the OTA output, which sits one pfet-stage |Vgs| below VDD, while its source sits one pair Vgs below VDD - D. The pair's Vds is then D + Vgs(pair) - |Vgs(stage)|, which loses the whole fall of D.

## Fix

The pair became 12/1 um (two fingers), which raises its Vgs, and the pfet stage 120/0.18 um (30 fingers), which lowers its |Vgs|. At slow_cold the least margin rose to 99 mV. The tail, which loses what the pair's Vgs gains, keeps 286 mV at slow_hot, and the loop's phase margin at slow_cold went from 76 to 82 degrees. Narrowing the pair alone reached 57 to 64 mV, and widening the stage alone 78 mV.
