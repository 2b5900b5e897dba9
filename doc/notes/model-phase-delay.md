# Model output hidden behind its phase delay

The first cut of model/lna.sv carried the 1 GHz phase of the gain as a delay, with every output value assigned through `rf_out <= #(delay) value`. At tt the delay was 782 ps.

## What failed

With EN unknown from time zero, the model computed NaN at once, but rf_out held its initial 0.0 until the delayed assignment landed. A sample taken 10 ps into the run read 0.0, which is what a disabled amplifier gives, so the unknown EN went unseen for most of a period. By the same delay, a value computed before EN fell would land after it.

## Fix

The output now follows the input and EN in the same time step, and carries the gain's magnitude only. The phase is reported as phase_deg beside the gain by the model bench. model/lna_tb.sv checks that every sample is NaN while EN is unknown from time zero, while EN is X later, and while EN floats.
