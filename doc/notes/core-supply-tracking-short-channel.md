# gm*Rf over supply with the short core device

To make room for the 2.4 GHz match, M1 moved from 100 fingers of 6.4 um at 3.1 uA/um to 100 fingers of 2.5 um at about 10 uA/um, still at L = 0.15 um, with MR and MD on the same finger.

## What failed

benches/vdd_sweep.sp on the leaf schematics (with estimated wire loads) gave a change of gm*Rf of 5.11 % at fast_cold over 1.62 to 1.98 V, past the 5 % of row supply_gm_tracking. It had been 3.59 % with the old core. slow_cold read 4.24 %.

## Cause

The replica holds MR and M1 at the same drain voltage and density, so the core current tracked the bias within 1.4 %. gm/ID itself moved: at fast_cold it read 16.71 per volt at VDD = 1.62 V (Vds 1.15 V) and 17.37 at 1.98 V (Vds 1.51 V), 3.9 %, because at this density and L the current at a given gate voltage depends on Vds, and at fixed current a higher Vds lowers the overdrive. The old core, three times less dense, moved half as much. Finger widths from 2.5 to 3.2 um changed nothing (5.01 to 5.16 %). L = 0.18 um read 5.47 %.

## Fix

M1, MR and MD are at L = 0.2 um. The sweep then reads 1.78 % at worst (slow_cold, core current) and 1.4 % for gm*Rf, and L from 0.19 to 0.25 um gave 2.65 % or less. The longer channel costs about 0.5 dB of 2.4 GHz gain and 0.4 dB of 1 GHz noise figure at slow_hot. The fingers went to 2.6 um to hold gm*Rf at 47 or more at fast_cold, and the 2.4 GHz coil from 5.7 to 5.5 nH to re-centre S11.

Note that these runs go through `signoff sim`, whose ngspice start-up file sets ngbehavior=hsa. A deck run by hand without it reads another bin of the kit's model for these devices: at fast_cold it gave 51.7 mS of gm for M1 where signoff's run gave 46.7 mS.
