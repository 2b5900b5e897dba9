# Model's gate-drain capacitance read with the wrong sign

With its BAND input, the model read the extracted lna's 2.4 GHz gain 0.18 to 0.23 dB low at the four corners, while the 1 GHz gain agreed within 0.08 dB.

## What failed

The model bench took M1's gate-drain capacitance as cgdo plus BSIM4's intrinsic cgd probe. That probe is the derivative dQg/dVd, which is the negative of a capacitance, so the sum was 67 fF at tt where the device has 61 fF. The same slip put 1.7 fF too little on the open band switch. We found it by comparing the model's node ratios with the extracted lna's at 2.4 GHz (the pad voltage was 0.4 dB low, the drain gain 0.2 dB high), then driving a lone copy of M1 at its operating point in an ac run at 2.4 GHz. Its gate-drain admittance gave 61.0 fF (cgdo less the probe), its gate admittance 391 fF (cgg with both overlaps, unchanged), and the open switch's drain 82.9 fF against 82.6 fF from capbd, cgdo and the probe with its sign turned.

At 1 GHz the extra 6 fF of Miller feedback cost about 0.06 dB at tt, inside the former agreement.

## Fix

benches/model/params.py takes Cgd as cgdo less the probe, and benches/model/blocks.sp subtracts it for the switch. The model bench then reads 0.002 to 0.023 dB at 1 GHz and 0.054 to 0.085 dB at 2.4 GHz over the four corners. tests/test_model_params.py holds the sign with a block-run fixture whose cgd probe is not zero. The remaining 2.4 GHz difference includes M1's forward transcapacitance (about 73 fF beyond Cgd in the same ac run), which the model does not carry, because its probe did not match that ac run within 10 fF.
