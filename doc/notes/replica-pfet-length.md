# lna_replica load pfet length

The load mirror and the pfet stage of lna_replica must be short, because the pair's Vds at the cold corners is D + Vgs,n - |Vgs,p|. The pfet_01v8 threshold falls steeply below L = 0.25 um, so L sets |Vgs,p| almost alone.

## What failed

At L = 0.15 um the load pfets had an output conductance of 9 to 20 uS at 10 uA, and the amplifier gain was 5 to 10. The pfet stage carries 17 to 57 uA over the corners against a fixed tail, so OUT moves up to 140 mV away from the mirror node. At fast_cold this left the replica drain 28 mV (7 % of D) above the reference node.

## Fix

We use L = 0.18 um for the mirror and the pfet stage. |Vgs,p| rises by about 60 mV, the gain is 15 to 20, and the worst error of D is 3 mV at fast_cold. The pfet stage is sized at 2.5 times a load pfet, so OUT sits on the mirror node at the typical MD current. L = 0.25 um gave a gain near 25 but cost another 80 mV of the cold margin.
