# Supply sweep read a transient as drift

The vdd_sweep bench starts the bias at the corner's supply and then moves VDD over 1.62 to 1.98 V in one transient, so that every point follows from a running bias.

## What failed

The first deck dropped VDD from 1.98 V to 1.62 V in 10 us and began the sweep at once. At fast_cold gm of M1 read 6.2 % off its value at 1.98 V, over the 5 % row. The steady values over the sweep differed by only 2 %. The excess was the gate node and the replica loop still settling from the fast drop, which takes several Rbig*Cgate time constants of about 0.7 us.

## Fix

VDD now rests at 1.62 V for 10 us before the slow walk up to 1.98 V, and the window starts after the rest. gm of M1 then moves by 3.6 % at most over the four corners.
