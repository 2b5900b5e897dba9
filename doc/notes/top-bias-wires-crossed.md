# IREF and ITAIL shorted in the first top cell

The replica block brings out IREF below ITAIL on its right edge, and the bias block brings out ITAIL below IREF on its left edge. The first top cell joined each pair with a met3 wire that jogged in the gap between the blocks.

## What failed

The two jogs crossed on met3, so IREF and ITAIL became one net. DRC passed. LVS reported one net in the layout where the schematic has IREF, ITAIL and the replica drain.

## Fix

ITAIL now climbs to met4 as it leaves the replica and crosses IREF there, landing on the met4 that the bias block already carries under its pin. The same slip is kept as the planted fault bias_pins_swapped, which LVS must catch.
