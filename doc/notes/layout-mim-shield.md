# Coupling between Cfb and Cgs' in the redrawn core

The redrawn lna_core puts Cfb and Cgs' side by side above the resistor row, so that neither stands between M1's drain band and the heads of Ro and Rf.

## What failed

The first drawing left the two MIMs 2.8 um apart with nothing between them. Magic's extraction gave 1.65 fF between FB and CSW, the bottom plates of Cfb and Cgs'. The model bench then stopped with "the model has no branch for a capacitor between xcore_csw and xcore_fb", because benches/model/params.py refuses any capacitance that its node solution has no place for.

## Cause

The model has a node for FB and one for the switch's drain, but no branch between them: both are inner nodes of two series branches at the gate. Weaker shields still left 2 to 13 aF between the plates, and the reader refuses those too.

## Fix

A VDD line on met2 and met3 runs between the two MIMs. The extraction now has no capacitance between FB and CSW; CSW's other neighbours (BANDB, VDD, BAND and VBIAS, 6 fF in all) are AC grounds, and the model reads them into the switch node's shunt. The shield costs 1 um of the core's width.
