# 'Timestep too small' at the package node between 50 mohm and 1 nH

**Seen:** the driver bench (two drivers, the bridge, 32 ohm + 30 uH, each supply pin through 1 nH and
50 mohm) stopped at 8.37 us, tt, with `Timestep too small ... trouble with node "pv1"`; the step had
fallen from 0.2 ns to 4 fs at a PWL breakpoint of the input while every node moved by less than 1 mV.
The carrier bench stopped the same way at its package node.

**Cause:** the node between the package resistor and inductor carried no capacitance. Once the step falls
(a breakpoint, a fast edge), the on-die decoupling's C/dt grows to kilo-siemens and its voltage is set by
the difference of two large currents; a microvolt of solver noise on the die rail becomes milliamps in
50 mohm and the node never meets reltol. Recovery needs a capacitance there.

**Fix:** the package model in every bench has the lead's (or ball's) 0.5 pF to the board's ground plane
between its 50 mohm and 1 nH (`benches/board.spice`, `benches/driver.sp`, `benches/carrier.sp`). With it
the driver bench runs to its end at tt (run `dx/c05` of the development folder: eff_pct 93.9); 5 pF gave
the same figures.
