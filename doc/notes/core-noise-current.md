# Core current for the noise figure

The first cut of lna_core ran M1 at 1.0 mA in 128 um (20 fingers of 6.4 um), with Ro of 527 ohm and Rf of 1.05 kohm. The plan expected gm near 18.5 mS from it.

## What failed

With the gate held by an ideal replica and the real gate feed, coil and mixer load, the noise figure at 1 GHz was 4.6 dB at tt and 5.7 dB at slow_hot, over the 5 dB limit. Gain was 16.8 dB at tt and S11 -18 dB. The output noise split about 30 % M1 channel noise, 13 % Rf, 8 % coil loss and 7 % M1 flicker noise, against 38 % from the source.

## Cause

nfet_01v8 at L = 0.15 um and 7.8 uA/um gives gm/ID of about 14.8 per volt in the kit, so gm was 14.8 mS. The 13 dB of core gain at Rp = 200 ohm asks for about 35 mS at 1 GHz once the drain capacitance is counted, and the noise of M1 and Rf referred to the gate falls with gm.

## Fix

sizing/size.py now chooses the core from the fitted EKV parameters at 1 GHz: 640 um in 100 fingers at IC 1.0 (gm 37 mS), Ro of four units in parallel (264 ohm), Rf of twelve units (1.41 kohm) and Cgs' of 0.69 pF. The replica ratio N went from 10 to 20 so that IREF stays near 100 uA and the core carries 2.0 mA. `signoff run signoff/lna.toml` on the schematic gives 2.68 dB at tt and 3.49 dB at slow_hot, with the supply current at 2.39 mA.
