# Source temperature in the noise bench

The noise figure is defined against a 50 ohm source at 290 K, while ngspice simulates every resistor at the corner's temperature (378 K at slow_hot). Left alone, the bench would divide by a source that is too noisy and print a figure that is too low. At slow_hot a true 5.8 dB would read as 5.0 dB.

## What failed

Setting the source resistor's own temperature (`rsrc emf coil_in 50 temp=16.85`) made its output noise 5.6 % higher than at 27 C, where 290 K should give 3.4 % less. `dtemp=-10.15` gave the right density at 27 C, but it is relative to the corner's temperature, which the deck does not know.

## Fix

benches/noise.sp takes the whole output noise, removes the source resistor's own contribution (onoise_rsrc, from a noise run with one point per summary) and adds 4kTR at 290 K through the same gain (onoise over inoise). The coil loss and the circuit stay at the corner's temperature.
