# Undamped package ringing on every edge: on-die decoupling added

**Seen:** the first whole-circuit runs spent most of their time points in bursts after each carrier and
bridge edge: the die rails rang at sub-millivolt level for tens of ns, and the first wake-up run (80 us)
did not finish in 20 minutes.

**Cause:** each supply pin's 1 nH saw only the blocks' own few tens of pF, a resonance near 1 GHz with
Q above 100 (50 mohm). Every edge rang it, and the time step followed the ringing.

**Fix:** a damped decoupling cell, `decap` (10 pF cap_cmim with about 33 ohm of rppd in series), placed
by `analog`: 10 units on PVDD-PGND (100 pF, 3.3 ohm against sqrt(1n/100p) = 3.2 ohm), 5 on AVDD-AVSS,
1 on DVDD-AVSS. The ringing now dies within a few periods. It did not by itself make the runs fast
enough: see `whole-circuit-speed.md`.
