# Antenna ratio of the EN run on met4

EN drives six small gates and no diffusion: the enable inverter and one pull-up in lna_replica and in lna_bias, 0.75 um2 in all. The top cell carried it on one met4 run of 185 um from the replica's riser past the bias block's riser to the pin at the right edge.

## What failed

`make antenna` reported EN on metal4 at a ratio of 417.8 against the kit's limit of 400. While met4 is etched, the run's sidewall, about 313 um2, charges those gates with nothing to drain it.

## Fix

Each riser now stops on a met4 pad 2.6 um below the run and reaches the run through a short met5 jumper, so the gates meet the run only when met5 is etched. The pin stays on the run. Both ends need a jumper, because the replica's gates and the bias block's gates would each see the whole run through the other riser.

The first jumpers stacked via3 under via4 on the pad. Magic counts the stacked pair as 2.56 um2 of via4, more than six times the 0.375 um2 of gates at each end, and the check failed at 455 against 400 on metal4 contact. Via3 now lands 1.4 um from via4 on a longer pad.

Magic judges each net once, from the first gate it meets, which for EN is in lna_bias. Its run on the whole lna reported only one of the two stacked ends. With a jumper at the bias block alone it reported nothing, though the replica's three gates then see the whole run at 841 against 400. `make antenna` therefore checks each metal on a copy of lna cut above that metal's upper via, which found both.
