# Long nfet fails at ss

A single sky130_fd_pr__nfet_01v8 of w = 0.42 um and l = 20 um, gate at VDD, makes ngspice fail its transient initial point ("Timestep too small") at both ss corners of the sign-off, at 105 C and at -40 C. The same device runs at tt and ff. A device of l = 8 um runs at every corner.

We use four devices of w = 0.42 um and l = 8 um in series for the weak pull-down of the lna_bias start-up sense, in place of one long device. Other blocks should avoid nfets longer than about 10 um for the same reason.
