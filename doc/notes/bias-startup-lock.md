# lna_bias start-up lock

The beta multiplier in lna_bias has a zero-current state, and a start-up branch pulls the pfet mirror gate VP down until the loop carries current.

## What failed

The first start-up sensed VN and kicked with a device from VP to VN. At ss, 1.62 V and -40 C the loop settled at 0.4 uA instead of 60 uA. The kick held VP and VN together, so the pfet diode and MB1 formed one stack that needs more than 1.62 V at that corner. VN stayed too low to turn the sense device on, so the kick never released.

Once MB1 was made a cascoded diode (gate on the drain of MC1), a second false state appeared in trials with short MB1. VN was left high by coupling during the supply ramp while VC, and so MC1, were still off. A sense on VN then reported a running bias with no current anywhere.

## Fix

We now sense the pfet current. xss, a one-fifth copy of the mirror pfets, pulls S high against a weak stack of four nfets (w = 0.42 um, l = 8 um) once VP is low enough to carry current. A NOR of S and ENB drives the kick xsk, which pulls VP to VSS. The kick is released as soon as the pfets conduct, whatever VN and VC do, and it is held off while EN is low so that it cannot fight xep.

| check | result |
| --- | --- |
| start from all-zero, 10 us ramp of VDD and EN | IREF within 1 % after 7.8 to 8.4 us at every corner |
| restart after EN low for 5 us | 0.46 to 1.14 us |
| xsk removed | IREF stays under 25 nA for the 70 us window at every corner |
| start-up current once started | 0.9 to 3.5 uA |
